DROQ model parameters from droq_agc on droq_bias
* ============================================================================
* model_agc.sp : ready delay, I_C preset and AGC gains
* ============================================================================

* Filled in by droq.model with the corner's files and the err steps. The
* core and the detector are left out; their loads on the bias lines are
* bench devices of the same units.

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------

Vdd        vdd      0        {vdd}
Iref       0        iref     10u
Rref       iref     0        10Meg
Ven        en_src   0        pulse(0 {vdd} 0.2u 5n 5n 100u 200u)
Ren        en_src   en       1k
Vboost     boost_dis 0       0
Vjn        jns      0        pwl(0 0 @T_JOIN@ 0 @T_JOIN_EDGE@ {vdd})
Rjn        jns      joined   1k

* err about vr: a step up, a step down, and the same steps eight times larger
Verr       err_step 0        pwl(@ERR_STEPS@)
Eerr       err      err_step vr 0 1

* ----------------------------------------------------------------------------
* Blocks and bench loads
* ----------------------------------------------------------------------------

* droq_bias is placed as its ports stand before the frequency DAC. Any code
* inputs that the DAC adds to it take the default code 4 here.
Xbias      vdd 0 en boost_dis iref ibf ibb iref2 ibd iba ibs vr pd ready kick iout_i iout_q droq_bias
Xagc       vdd 0 err ibc_agc iba ibs vr ready joined pd droq_agc
Vmeter_ic  ibc_agc  ibc      0

* the core's I_F and I_C diodes, and its clamp gates on ready
XMF1       ibf      ibf      0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2       ibf      ibf      0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1       ibc      ibc      0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK1       vdd      ready    vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMK2       vdd      ready    vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6
Ckick      kick     0        0.1p

* detector bias lines, held near their levels in droq_detector
Vibb       ibb      0        {vdd-0.8}
Viref2     iref2    0        1.2
Vibd       ibd      0        0.7

* outputs held at vr
Eout_i     iout_i   0        vr 0 1
Eout_q     iout_q   0        vr 0 1

.control
set num_threads=1
save v(en) v(ready) i(vmeter_ic) v(err) v(vr)
tran 2n @T_STOP@ 0 2n
wrdata @OUTPUT@ v(en) v(ready) i(vmeter_ic) v(err) v(vr)
echo "agc_done = 1"
.endc

.end
