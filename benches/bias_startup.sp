DROQ bias start-up bench
* ============================================================================
* bias_startup.sp : droq_bias on a supply ramp with en tied high
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

* 0 to vdd in 10 us, starting at 0.2 us
Vdd    vdd     0 pwl(0 0 0.2u 0 10.2u {vdd})
Vload  vddload 0 pwl(0 0 0.2u 0 10.2u {vdd})

* the check level, 1.62 V or the final supply if lower
Vfloor floor   0 {0.999*min(1.62, vdd)}

* 10 uA reference with 10 Mohm in parallel, returned to its own node
Iref   0       iref 10u
Rref   iref    0    10Meg

* en tied to the supply through 1 kohm
Ren    vdd     en   1k
Vbd    bdsrc   0    0
Rbd    bdsrc   boost_dis 1k

Xbias vdd 0 en boost_dis iref ibf ibb iref2 ibd iba ibs vr pd ready kick iout_i iout_q droq_bias

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* NMOS diodes of the receiving blocks, I_F through an ammeter
Vmf    ibf    ibfl   0
XLF1   ibfl   ibfl   0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF2   ibfl   ibfl   0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2    iref2  iref2  0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLD    ibd    ibd    0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA    iba    iba    0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLS    ibs    ibs    0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB    ibb    ibb    vddload vddload sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* core gate load on ibf, vr decoupling of the core, output DC paths
Cibf   ibf    0      0.2p
Cvr    vr     0      19p
Rdi    iout_i vr     1G
Rdq    iout_q vr     1G

.control
set num_threads=1
save v(vdd) v(floor) v(pd) v(ready) v(xbias.tref) i(Vmf)
tran 5n 20.2u 0 5n
meas tran t_floor when v(vdd)=v(floor) rise=1
meas tran t_run when v(pd)=0.5 fall=1
meas tran run_vdd_v find v(vdd) at=t_run
meas tran t_ready when v(ready)=0.9 rise=1
let t_check = t_floor + 1u
meas tran if_check find i(Vmf) at=$&t_check
meas tran tref_check find v(xbias.tref) at=$&t_check
meas tran if_settled avg i(Vmf) from=18u to=20u
meas tran tref_settled avg v(xbias.tref) from=18u to=20u
let ready_after_floor_us = 1e6 * (t_ready - t_floor)
let if_ua = 1e6 * if_settled
let if_error_pct = 100 * (if_check / if_settled - 1)
let tref_error_pct = 100 * (tref_check / tref_settled - 1)
echo "if_ua = $&if_ua"
echo "if_error_pct = $&if_error_pct"
echo "tref_error_pct = $&tref_error_pct"
echo "ready_after_floor_us = $&ready_after_floor_us"
.endc

.end
