DROQ AGC preset bench
* ============================================================================
* agc_preset.sp : I_C preset from droq_bias and droq_agc
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, reference and controls
* ----------------------------------------------------------------------------

Vdd    vdd     0 {vdd}
Vload  vddload 0 {vdd}

* 10 uA reference with 10 Mohm in parallel, returned to its own node
Iref   0       iref 10u
Rref   iref    0    10Meg

Ven    ensrc   0    pulse(0 {vdd} 0.2u 5n 5n 100u 200u)
Ren    ensrc   en   1k
Vbd    bdsrc   0    0
Rbd    bdsrc   boost_dis 1k

* joined stays low, so the replica holds I_C at the preset for the whole run
Vjn    jnsrc   0    0
Rjn    jnsrc   joined 1k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

Xbias  vdd 0 en boost_dis iref ibf ibb iref2 ibd iba ibsb vr pd ready kick iout_i iout_q droq_bias
Vms    ibsb    ibs  0
Xagc   vdd 0 err ibc iba ibs vr ready joined pd droq_agc

* err on vr, as the detector holds it until the loop joins
Verr   err     vr   0

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* NMOS diodes of the other receiving blocks
XLF1   ibf    ibf    0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF2   ibf    ibf    0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2    iref2  iref2  0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLD    ibd    ibd    0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB    ibb    ibb    vddload vddload sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* I_C into the core's ibc diode unit, through an ammeter
Vic    ibc    ibcd   0
XMD    ibcd   ibcd   0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core gate load on ibf, vr decoupling of the core, output DC paths
Cibf   ibf    0      0.2p
Cvr    vr     0      19p
Rdi    iout_i vr     1G
Rdq    iout_q vr     1G

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
save i(Vic) i(Vms) v(ibs) v(xbias.tref)
tran 5n 4u 0 5n

* the preset, with I_F and ibs settled
meas tran ic_avg    avg i(Vic)         from=3.0u to=3.5u
meas tran ibs_avg   avg i(Vms)         from=3.0u to=3.5u
meas tran ibs_v     avg v(ibs)         from=3.0u to=3.5u
meas tran tref_v    avg v(xbias.tref)  from=3.0u to=3.5u

let preset_ua   = 1e6*ic_avg
let ibs_ua      = 1e6*ibs_avg
let ibs_room_mv = 1e3*(ibs_v - tref_v)
echo "preset_ua = $&preset_ua"
echo "ibs_ua = $&ibs_ua"
echo "ibs_room_mv = $&ibs_room_mv"
.endc

.end
