* droq_bias block testbench
* ============================================================================
* bias_block.sp : droq_bias currents, vr, ready and supply current
* ============================================================================

.param vdd=1.8
.param vhold={vdd*2/3}

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

Vdd    vdd     0 {vdd}
Vload  vddload 0 {vdd}

* 10 uA reference with 10 Mohm in parallel, returned to its own node
Iref   irefret iref 10u
Rref   irefret iref 10Meg
Vret   irefret 0    0

* enable at 2 us, boost_dis at 7 us, disable at 10 us, all 5 ns edges
Ven    ensrc   0 PWL(0 0 2u 0 2.005u {vdd} 10u {vdd} 10.005u 0)
Ren    ensrc   en 1k
Vbd    bdsrc   0 PWL(0 0 7u 0 7.005u {vdd})
Rbd    bdsrc   boost_dis 1k

* ----------------------------------------------------------------------------
* Block
* ----------------------------------------------------------------------------

Xbias vdd 0 en boost_dis iref ibf ibb iref2 ibd iba ibs vr pd ready kick iout_i iout_q droq_bias

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* NMOS diodes of the receiving blocks, with series ammeters
Vmf    ibf    ibfl   0
XLF    ibfl   ibfl   0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vm2    iref2  iref2l 0
XL2    iref2l iref2l 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vmd    ibd    ibdl   0
XLD    ibdl   ibdl   0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vma    iba    ibal   0
XLA    ibal   ibal   0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vms    ibs    ibsl   0
XLS    ibsl   ibsl   0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detector PMOS diode for the boost sink, on its own supply
Vmb    ibbl   ibb    0
XLB    ibbl   ibbl   vddload vddload sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* electrode loads, capacitors at the held vr level as in duty-cycled use
Rei    iout_i ei     2k
Cei    ei     0      10n ic={vhold}
Cpi    iout_i 0      2p
Req    iout_q eq     2k
Ceq    eq     0      10n ic={vhold}
Cpq    iout_q 0      2p

* core kick capacitor and z clamps, the core's own devices
* vr and the z nodes start at the divider level that power-down holds
.ic v(vr)={vhold}
Cz1    z1     0      10p ic={vhold}
Cz2    z2     0      10p ic={vhold}
XCK    kick   z1     sky130_fd_pr__cap_mim_m3_1 W=5.1 L=5.1
XMK1   z1     ready  vr  vdd sky130_fd_pr__pfet_01v8 W=20 L=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMK2   z2     ready  vr  vdd sky130_fd_pr__pfet_01v8 W=20 L=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6

* pd fan-out into the other blocks
Cpd    pd     0      0.5p
Crdy   ready  0      0.2p

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(en) v(ready) v(kick) v(pd) v(vr) v(iref) i(Vdd) i(Vmf) i(Vmb) i(Vm2) i(Vmd) i(Vma) i(Vms)
tran 2n 120u uic

* edges are taken at 0.9 V, inside the full swing at every corner

meas tran t_en    when v(en)=0.9 rise=1
meas tran t_rdy   when v(ready)=0.9 rise=1
meas tran t_enf   when v(en)=0.9 fall=1
meas tran t_rdyf  when v(ready)=0.9 fall=1
meas tran t_kick  when v(kick)=0.9 rise=1
meas tran ibf_a   avg i(Vmf) from=6u to=7u
meas tran ibb_a   avg i(Vmb) from=6u to=7u
meas tran ibbd_a  avg i(Vmb) from=9u to=10u
meas tran iref2_a avg i(Vm2) from=6u to=7u
meas tran ibd_a   avg i(Vmd) from=6u to=7u
meas tran iba_a   avg i(Vma) from=6u to=7u
meas tran ibs_a   avg i(Vms) from=6u to=7u
meas tran vr_a    avg v(vr)  from=6u to=7u
meas tran idd_a   avg i(Vdd) from=6u to=7u
meas tran idd_p   avg i(Vdd) from=110u to=120u
meas tran vref_p  avg v(iref) from=110u to=120u
meas tran vr_p    avg v(vr)  from=110u to=120u
meas tran pd_hi   avg v(pd)  from=1u to=1.9u
meas tran pd_lo   avg v(pd)  from=6u to=7u
meas tran vr_rdy  find v(vr) at=t_rdy

let ibf_ua   = 1e6*ibf_a
let ibb_ua   = 1e6*ibb_a
let ibb_dis_ua = 1e6*ibbd_a
let iref2_ua = 1e6*iref2_a
let ibd_ua   = 1e6*ibd_a
let iba_ua   = 1e6*iba_a
let ibs_ua   = 1e6*ibs_a
let vr_v     = vr_a
let ready_delay_us = 1e6*(t_rdy - t_en)
let ready_fall_ns  = 1e9*(t_rdyf - t_enf)
let kick_skew_ns   = 1e9*(t_kick - t_rdy)
let idd_run_ua = -1e6*idd_a
let idd_own_ua = idd_run_ua - ibf_ua - iref2_ua - ibd_ua - iba_ua - ibs_ua
let idd_pd_ua  = -1e6*idd_p
let iref_pin_v = vref_p
let vr_pd_v    = vr_p
let vr_ready_error_mv = 1e3*(vr_rdy - vr_a)

echo "ibf_ua = $&ibf_ua"
echo "ibb_ua = $&ibb_ua"
echo "ibb_dis_ua = $&ibb_dis_ua"
echo "iref2_ua = $&iref2_ua"
echo "ibd_ua = $&ibd_ua"
echo "iba_ua = $&iba_ua"
echo "ibs_ua = $&ibs_ua"
echo "vr_v = $&vr_v"
echo "vr_pd_v = $&vr_pd_v"
echo "vr_ready_error_mv = $&vr_ready_error_mv"
echo "ready_delay_us = $&ready_delay_us"
echo "ready_fall_ns = $&ready_fall_ns"
echo "kick_skew_ns = $&kick_skew_ns"
echo "pd_high_v = $&pd_hi"
echo "pd_low_v = $&pd_lo"
echo "idd_run_ua = $&idd_run_ua"
echo "idd_own_ua = $&idd_own_ua"
echo "idd_pd_ua = $&idd_pd_ua"
echo "iref_pin_v = $&iref_pin_v"
.endc

.end
