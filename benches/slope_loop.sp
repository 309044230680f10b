DROQ slope cell loop bench
* ============================================================================
* slope_loop.sp : return ratio of the I_C loop in droq_bias
* ============================================================================

* XTC and the follower XTF hold tref at XTC's Vgs. The return ratio comes
* from Blackman's formula at tref: T = Z(loop killed) / Z(loop active) - 1,
* with the loop killed by 1 F from tgate to ground, altered in from a
* negligible value so the operating point is the same in both runs.

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

Vdd    vdd     0 {vdd}
Vload  vddload 0 {vdd}

* 10 uA reference with 10 Mohm in parallel, returned to its own node
Iref   0       iref 10u
Rref   iref    0    10Meg

* enabled, boost on
Ven    ensrc   0 {vdd}
Ren    ensrc   en 1k
Vbd    bdsrc   0 0
Rbd    bdsrc   boost_dis 1k

Xbias vdd 0 en boost_dis iref ibf ibb iref2 ibd iba ibs vr pd ready kick iout_i iout_q droq_bias

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* NMOS diodes of the receiving blocks
XLF1   ibf    ibf    0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF2   ibf    ibf    0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2    iref2  iref2  0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLD    ibd    ibd    0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA    iba    iba    0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLS    ibs    ibs    0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB    ibb    ibb    vddload vddload sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* core gate load on ibf and vr decoupling of the core
Cibf   ibf    0      0.2p
Cvr    vr     0      19p
Rdi    iout_i vr     1G
Rdq    iout_q vr     1G

* ----------------------------------------------------------------------------
* Injection and loop kill
* ----------------------------------------------------------------------------

Iinject 0      xbias.tref dc 0 ac 1
Ckill   xbias.tgate 0    1e-21

.control
set num_threads=1
ac dec 40 1k 1g
let zactive = v(xbias.tref)
alter ckill 1
ac dec 40 1k 1g
let ret = v(xbias.tref) / ac1.zactive - 1
let retmag = mag(ret)
let retphase = 180 / pi * cph(ret)
let retdb = db(ret)
meas ac loop_gain_db find retdb at=1k
meas ac ugf_hz when retmag=1 fall=1
meas ac phase_deg find retphase when retmag=1 fall=1
let phase_margin_deg = 180 + phase_deg
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
