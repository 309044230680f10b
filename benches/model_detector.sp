DROQ model parameters from droq_detector
* ============================================================================
* model_detector.sp : boost, latch trip, gain and offset of the detector
* ============================================================================

* Filled in by droq.model with the corner's files, the bias currents that
* droq_bias gave in the core bench, and the envelope of the stimulus.

.include @HEADER@
.include @NETLIST@

.param fsig=@F_SIG@ sigma=@SIGMA@ astart=@A_START@ afinal=@A_FINAL@
.param tsig=@T_SIG@ tstep=@T_STEP@

* ----------------------------------------------------------------------------
* Supplies, vr and bias currents
* ----------------------------------------------------------------------------

* The bench legs and bias sources run from vbench, apart from the block.
Vdd    vdd    0   {vdd}
Vbench vbench 0   {vdd}
Vr     vr     0   @VR@
Rpd    pds    pd  1k
Vpd    pds    0   pwl(0 {vdd} 0.2u {vdd} 0.205u 0)

* iref2 from a PMOS mirror and I_B into an NMOS sink, as droq_bias gives them
Iref2  rfd    0     @IREF2@
XRF1   rfd    rfd   vbench vbench sky130_fd_pr__pfet_01v8 W=64 L=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XRF2   iref2  rfd   vbench vbench sky130_fd_pr__pfet_01v8 W=64 L=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
Ibd    vbench ibd   @IBD@
Ibb    vbench bbd   @IBB@
XBB1   bbd    bbd   0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBB2   ibb    bbd   0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core NMOS diode at ibc
Vibc   ibc    ibcd  0
XIBC   ibcd   ibcd  0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Class-A legs of the core
* ----------------------------------------------------------------------------

* Each leg carries 28 uA with half of the signal, so the net zd current is
* the envelope in quadrature. The envelope is off until tsig, grows at sigma
* up to afinal, and steps up 5 % at tstep.
Benv   env    0     V = (time < tsig) ? 0 : min(afinal * (1 + 0.05 * u(time - tstep)), astart * exp(sigma * (time - tsig)))
Bpi    pdi    0     I = 28u + 0.5 * v(env) * sin(2 * pi * fsig * (time - tsig))
XLPI1  pdi    pdi   vbench vbench sky130_fd_pr__pfet_01v8 W=96 L=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
XLPI2  zd_i   pdi   vbench vbench sky130_fd_pr__pfet_01v8 W=96 L=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
Bni    vbench ndi   I = 28u - 0.5 * v(env) * sin(2 * pi * fsig * (time - tsig))
XLNI1  ndi    ndi   0 0 sky130_fd_pr__nfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XLNI2  zd_i   ndi   0 0 sky130_fd_pr__nfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
Bpq    pdq    0     I = 28u - 0.5 * v(env) * cos(2 * pi * fsig * (time - tsig))
XLPQ1  pdq    pdq   vbench vbench sky130_fd_pr__pfet_01v8 W=96 L=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
XLPQ2  zd_q   pdq   vbench vbench sky130_fd_pr__pfet_01v8 W=96 L=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
Bnq    vbench ndq   I = 28u + 0.5 * v(env) * cos(2 * pi * fsig * (time - tsig))
XLNQ1  ndq    ndq   0 0 sky130_fd_pr__nfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XLNQ2  zd_q   ndq   0 0 sky130_fd_pr__nfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ----------------------------------------------------------------------------
* Block and its AGC load
* ----------------------------------------------------------------------------

XDET   vdd 0 zd_i zd_q iref2 ibb ibd err ibc vr pd joined droq_detector
XAGCIN agcd err agcs 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Iagc   agcs 0 2u
Vagcd  agcd 0 {vdd}

.control
set num_threads=1
save v(env) v(err) i(vibc) v(xdet.arm) v(xdet.done) v(joined) v(pd) v(ibc)
tran 5n @T_STOP@ 0 5n
wrdata @OUTPUT@ v(pd) v(env) v(err) i(vibc) v(xdet.arm) v(xdet.done) v(joined) v(ibc)
echo "detector_done = 1"
.endc

.end
