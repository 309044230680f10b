droq_agc block bench
* ============================================================================
* agc_block.sp : preset, ramp, step and range of droq_agc
* ============================================================================

.param vdd=1.8
.param vref=1.2

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------

Vdd   vdd   0  {vdd}
* vr through the replica's output resistance and the core's decoupling.
* Driven straight from a source onto the input gate, the run stopped at
* the +300 mV err edge at ss, 1.62 V, -20 C with low passives.
Vvr   vrs   0  {vref}
Rvr   vrs   vr   14k
Cvr   vr    0    20p

* err steps: +50 mV, -50 mV, +5 mV, -5 mV, then +300 mV with two returns to vr
Verr  errs  0  PWL(0 {vref}
+                  3.000u {vref}       3.005u {vref+0.050}
+                  5.000u {vref+0.050} 5.005u {vref-0.050}
+                  7.000u {vref-0.050} 7.005u {vref+0.005}
+                  7.600u {vref+0.005} 7.605u {vref-0.005}
+                  8.200u {vref-0.005} 8.205u {vref+0.300}
+                 11.000u {vref+0.300} 11.005u {vref}
+                 11.500u {vref}       11.505u {vref+0.300}
+                 20.000u {vref+0.300} 20.005u {vref}
+                 20.500u {vref}       20.505u {vref+0.300}
+                 24.000u {vref+0.300} 24.005u {vref})
Rerr  errs  err  10k

* pd falls at 2 us, ready rises 0.2 us later and joined, which ends the
* preset, 0.4 us later, all fall back at 24 us
Vpd   pds   0  PWL(0 {vdd} 2.000u {vdd} 2.005u 0 24.100u 0 24.105u {vdd})
Rpd   pds   pd  1k
Vrdy  rdys  0  PWL(0 0 2.200u 0 2.205u {vdd} 24.000u {vdd} 24.005u 0)
Rrdy  rdys  ready  1k
Vjn   jns   0  PWL(0 0 2.400u 0 2.405u {vdd} 24.000u {vdd} 24.005u 0)
Rjn   jns   joined  1k

* iba and ibs from the bench, off in power-down
Iba   0     iba  PWL(0 0 2.000u 0 2.050u 5u 24.100u 5u 24.150u 0)
Ibs   0     ibs  PWL(0 0 2.000u 0 2.050u 3.4u 24.100u 3.4u 24.150u 0)

* I_C into a core-like NMOS diode
Vic   ibc   ibcd  0
XMD   ibcd  ibcd  0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Block
* ----------------------------------------------------------------------------

Xagc  vdd 0 err ibc iba ibs vr ready joined pd droq_agc

.control
set num_threads=1
save i(Vic) i(Vdd) v(err) v(xagc.ctl) v(xagc.cap) @m.xagc.xm0.msky130_fd_pr__nfet_01v8[id] @m.xagc.xm3.msky130_fd_pr__pfet_01v8[id] @m.xagc.xm4.msky130_fd_pr__pfet_01v8[id]
option method=gear
tran 2n 27u

let ic = i(Vic)*1e6
let idd = -i(Vdd)

* preset and release
meas tran ic_preset  avg ic from=2.35u to=2.39u
meas tran t_preset   when ic=0.95*ic_preset cross=1 from=2.0u
meas tran ic_early   find ic at=2.20u
meas tran ic_rel     find ic at=2.50u
meas tran ic_flat    find ic at=2.95u

* ramp up, ramp down
meas tran ic_pre_up  find ic at=2.995u
meas tran ic_up1     find ic at=3.20u
meas tran ic_up2     find ic at=4.60u
meas tran ic_pre_dn  find ic at=4.995u
meas tran ic_dn1     find ic at=5.20u
meas tran ic_dn2     find ic at=6.60u

* small signal, +5 mV then -5 mV
meas tran ic_sp1     find ic at=7.15u
meas tran ic_sp2     find ic at=7.55u
meas tran ic_sm1     find ic at=7.75u
meas tran ic_sm2     find ic at=8.15u

* saturated steps at the +300 mV edge and the return to vr
meas tran ic_pre_f   find ic at=8.195u
meas tran ic_f1      find ic at=8.40u
meas tran ic_f2      find ic at=9.40u
meas tran ic_pre_r   find ic at=10.995u
meas tran ic_r1      find ic at=11.20u
meas tran ic_r2      find ic at=11.45u
meas tran ic_pre_h   find ic at=19.995u
meas tran ic_h1      find ic at=20.20u
meas tran ic_h2      find ic at=20.45u

* tail and fold sources while running
meas tran tail_run   avg @m.xagc.xm0.msky130_fd_pr__nfet_01v8[id] from=2.60u to=2.95u
meas tran fold_a_run avg @m.xagc.xm3.msky130_fd_pr__pfet_01v8[id] from=2.60u to=2.95u
meas tran fold_b_run avg @m.xagc.xm4.msky130_fd_pr__pfet_01v8[id] from=2.60u to=2.95u

* range and supply
let slope = deriv(ic)*1e-6
meas tran slope_top  max slope from=11.7u to=19.9u
meas tran ic_top     max ic from=20.5u to=24u
meas tran idd_hold   avg idd from=2.35u to=2.39u
meas tran idd_run    avg idd from=2.60u to=2.95u
meas tran idd_off    avg idd from=26.5u to=27u
meas tran ic_off     avg ic from=26.5u to=27u

let ramp_up   = (ic_up2 - ic_up1)/1.4
let ramp_dn   = (ic_dn2 - ic_dn1)/1.4
let step_up   = ic_up1 - ramp_up*0.2 - ic_pre_up
let step_dn   = ic_dn1 - ramp_dn*0.2 - ic_pre_dn
let gain_mv   = ((ic_sp2 - ic_sp1) - (ic_sm2 - ic_sm1))/0.4/10
let drift     = (ic_flat - ic_rel)/0.45
let ramp_full = (ic_f2 - ic_f1)/1.0
let step_full = ic_f1 - ramp_full*0.2 - ic_pre_f
let drift_r   = (ic_r2 - ic_r1)/0.25
let step_ret  = ic_r1 - drift_r*0.2 - ic_pre_r
let drift_h   = (ic_h2 - ic_h1)/0.25
let step_high = ic_h1 - drift_h*0.2 - ic_pre_h
let settle_us = (t_preset - 2.0e-6)*1e6

* a transient that stops early prints no figures
let tend = time[length(time)-1]
if tend < 26.9e-6
  echo "error: transient stopped at $&tend"
else
  echo "preset_ua = $&ic_preset"
  echo "preset_200ns_ua = $&ic_early"
  echo "preset_settle_us = $&settle_us"
  let release_ua = ic_rel - ic_preset
  echo "release_step_ua = $&release_ua"
  echo "drift_ua_per_us = $&drift"
  echo "ramp_ua_per_us = $&ramp_up"
  echo "ramp_down_ua_per_us = $&ramp_dn"
  echo "prop_step_ua = $&step_up"
  echo "prop_step_down_ua = $&step_dn"
  echo "gain_ua_per_us_per_mv = $&gain_mv"
  echo "ramp_full_ua_per_us = $&ramp_full"
  echo "prop_step_full_ua = $&step_full"
  echo "ic_at_return_ua = $&ic_pre_r"
  echo "prop_step_return_ua = $&step_ret"
  echo "ic_at_high_return_ua = $&ic_pre_h"
  echo "prop_step_high_ua = $&step_high"
  echo "ramp_full_max_ua_per_us = $&slope_top"
  echo "ic_max_ua = $&ic_top"
  let idd_ua = idd_run*1e6
  let idd_hold_ua = idd_hold*1e6
  let idd_pd_na = idd_off*1e9
  let ic_pd_na = ic_off*1e3
  echo "idd_ua = $&idd_ua"
  echo "idd_hold_ua = $&idd_hold_ua"
  echo "idd_pd_na = $&idd_pd_na"
  echo "ic_pd_na = $&ic_pd_na"
  let tail_na = tail_run*1e9
  let fold_a_na = abs(fold_a_run)*1e9
  let fold_b_na = abs(fold_b_run)*1e9
  echo "tail_na = $&tail_na"
  echo "fold_a_na = $&fold_a_na"
  echo "fold_b_na = $&fold_b_na"
end
.endc

.end
