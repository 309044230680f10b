droq_agc offset bench
* ============================================================================
* agc_offset.sp : input offset of droq_agc alone
* ============================================================================

.param vdd=1.8
.param vref=1.2

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vdd   vdd   0  {vdd}
Vvr   vr    0  {vref}
Verr  errs  0  {vref}
Rerr  errs  err  10k

* running, past ready
Vpd   pd    0  0
Vrdy  ready 0  {vdd}

* iba and ibs from the bench with their own 10 Mohm
Iba   0     iba  5u
Rba   iba   0    10Meg
Ibs   0     ibs  3.4u
Rbs   ibs   0    10Meg

* I_C into a core-like NMOS diode
Vic   ibc   ibcd  0
XMD   ibcd  ibcd  0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Block
* ----------------------------------------------------------------------------

Xagc  vdd 0 err ibc iba ibs vr ready ready pd droq_agc

.control
set num_threads=1
let vrv = 1.2

* The control node has no DC path but the OTA, so it swings from the
* ceiling to the floor as err passes vr plus the offset. The offset is read
* where I_C crosses its 1.25 uA preset; a sample whose OTA never gets there
* within 300 mV of vr fails its measure.
dc Verr 0.9 1.5 0.5m
let ic = i(Vic)*1e6
meas dc err_zero when ic=1.25 cross=1
let vbf = v(xagc.vbf)
meas dc vbf_v find vbf at=1.2
let tref = v(xagc.tref)
meas dc tref_v find tref at=1.2
meas dc ic_low   find ic at=0.91
meas dc ic_high  find ic at=1.49
let offset_mv = (err_zero - vrv)*1000
echo "offset_mv = $&offset_mv"
echo "ic_floor_ua = $&ic_low"
echo "ic_ceiling_ua = $&ic_high"
.endc

.end
