droq_detector block bench
* ============================================================================
* detector.sp : droq_detector amplitude law and boost latch
* ============================================================================

.param vdd=1.8
.param amp=20u step=0 offi=2u offq=0
.csparam vddval={vdd}

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

* The bench legs and bias sources run from vbench so that i(vdd) is the
* detector alone.
Vdd    vdd    0   {vdd}
Vbench vbench 0   {vdd}
Vr     vr     0   1.2
Rpd    pds    pd  1k
Vpd    pds    0   pwl(0 {vdd} 0.2u {vdd} 0.205u 0)

* droq_bias outputs: iref2 and ibd sourced, I_B sunk through an NMOS output.
* iref2 leaves a PMOS mirror, as in droq_bias, so the comparison line cannot
* rise above the supply. The mirror is large so that its own mismatch stays
* near 0.4 %.
Iref2  rfd    0     20u
XRF1   rfd    rfd   vbench vbench sky130_fd_pr__pfet_01v8 W=64 L=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XRF2   iref2  rfd   vbench vbench sky130_fd_pr__pfet_01v8 W=64 L=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
Ibd    vbench ibd   10u
Ibb    vbench bbd   5u
XBB1   bbd    bbd   0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBB2   ibb    bbd   0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core NMOS diode at ibc
Vibc   ibc    ibcd  0
XIBC   ibcd   ibcd  0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Class-A legs of the core
* ----------------------------------------------------------------------------

* Each leg is a transistor mirror carrying 28 uA with half of the signal, so
* the net zd current is amp in quadrature plus the offsets offi and offq.
* step lowers the amplitude from 8 us on, in whole cycles. The legs are
* large so that their own mismatch stays near 0.3 % of the amplitude.
Ipi    pdi 0 dc {28u+offi} sin({28u+offi} {amp/2} 2meg 0 0 0)
Ipi2   pdi 0 dc 0 sin(0 {-step/2} 2meg 8u 0 0)
XLPI1  pdi  pdi vbench vbench sky130_fd_pr__pfet_01v8 W=96 L=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
XLPI2  zd_i pdi vbench vbench sky130_fd_pr__pfet_01v8 W=96 L=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
Ini    vbench ndi dc 28u sin(28u {-amp/2} 2meg 0 0 0)
Ini2   vbench ndi dc 0 sin(0 {step/2} 2meg 8u 0 0)
XLNI1  ndi  ndi 0 0 sky130_fd_pr__nfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XLNI2  zd_i ndi 0 0 sky130_fd_pr__nfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

Ipq    pdq 0 dc {28u+offq} sin({28u+offq} {amp/2} 2meg 0 0 -90)
Ipq2   pdq 0 dc 0 sin(0 {-step/2} 2meg 8u 0 -90)
XLPQ1  pdq  pdq vbench vbench sky130_fd_pr__pfet_01v8 W=96 L=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
XLPQ2  zd_q pdq vbench vbench sky130_fd_pr__pfet_01v8 W=96 L=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
Inq    vbench ndq dc 28u sin(28u {-amp/2} 2meg 0 0 -90)
Inq2   vbench ndq dc 0 sin(0 {step/2} 2meg 8u 0 -90)
XLNQ1  ndq  ndq 0 0 sky130_fd_pr__nfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XLNQ2  zd_q ndq 0 0 sky130_fd_pr__nfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ----------------------------------------------------------------------------
* Block and its AGC load
* ----------------------------------------------------------------------------

XDET   vdd 0 zd_i zd_q iref2 ibb ibd err ibc vr pd joined droq_detector
XAGCIN agcd err agcs 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Iagc   agcs 0 2u
Vagcd  agcd 0 {vdd}

.control
set num_threads=1

* amplitude law, 20 uA first
let amps = vector(6)
let amps[0] = 20
let amps[1] = 15
let amps[2] = 17
let amps[3] = 18.5
let amps[4] = 21
let amps[5] = 23
let errs = vector(6)
let boosts = vector(6)
let peaks = vector(6)
let holdpi = vector(6)
let holdni = vector(6)
let holdpq = vector(6)
let holdnq = vector(6)
let idds = vector(6)
let zimaxs = vector(6)
let zimins = vector(6)
let zqmaxs = vector(6)
let zqmins = vector(6)
let k = 0
while k < 6
  let a = amps[k]
  let ae = a*1e-6
  alterparam amp = $&ae
  reset
  save err vr zd_i zd_q i(vibc) i(vdd) i(vr) @m.xdet.xopi.msky130_fd_pr__nfet_01v8[id] @m.xdet.xoni.msky130_fd_pr__nfet_01v8[id] @m.xdet.xopq.msky130_fd_pr__nfet_01v8[id] @m.xdet.xonq.msky130_fd_pr__nfet_01v8[id]
  tran 5n 8u
  meas tran errm avg v(err) from=7u to=8u
  meas tran vrm avg v(vr) from=7u to=8u
  meas tran ibcm avg i(vibc) from=7u to=8u
  meas tran h1 avg @m.xdet.xopi.msky130_fd_pr__nfet_01v8[id] from=7u to=8u
  meas tran h2 avg @m.xdet.xoni.msky130_fd_pr__nfet_01v8[id] from=7u to=8u
  meas tran h3 avg @m.xdet.xopq.msky130_fd_pr__nfet_01v8[id] from=7u to=8u
  meas tran h4 avg @m.xdet.xonq.msky130_fd_pr__nfet_01v8[id] from=7u to=8u
  meas tran zimax max v(zd_i) from=6u to=8u
  meas tran zimin min v(zd_i) from=6u to=8u
  meas tran zqmax max v(zd_q) from=6u to=8u
  meas tran zqmin min v(zd_q) from=6u to=8u
  meas tran iddm avg i(vdd) from=7u to=8u
  let errs[k] = (errm - vrm)*1000
  let holdpi[k] = h1*1e6
  let holdni[k] = h2*1e6
  let holdpq[k] = h3*1e6
  let holdnq[k] = h4*1e6
  let boosts[k] = ibcm*1e6
  let peaks[k] = (h1 + h2 + h3 + h4)*1e6
  let e = errs[k]
  let b = boosts[k]
  let p = peaks[k]
  echo "amp_ua = $&a"
  echo "  err_mv = $&e"
  echo "  boost_ua = $&b"
  echo "  held_sum_ua = $&p"
  let idds[k] = -iddm*1e6
  let zimaxs[k] = (zimax - vrm)*1000
  let zimins[k] = (zimin - vrm)*1000
  let zqmaxs[k] = (zqmax - vrm)*1000
  let zqmins[k] = (zqmin - vrm)*1000
  let k = k + 1
end

* Below the latch threshold err rests at vr, so the gain is taken from 20 to
* 21 uA, both above it, and the R1 figures at 20 uA.
let gain_mv_per_ua = (errs[0] - errs[4])/1
let err_mv = errs[0]
let err_ua = err_mv/gain_mv_per_ua
let r1_error_pct = 100*err_ua/20
let detected_peak_ua = 20 - err_ua
let boost_ua = boosts[0]
let boost_at_17_ua = boosts[2]
let boost_at_23_ua = boosts[5]
let idd_ua = idds[0]
let zd_i_max_mv = zimaxs[0]
let zd_i_min_mv = zimins[0]
let zd_q_max_mv = zqmaxs[0]
let zd_q_min_mv = zqmins[0]
let zd_max_at_23_mv = zqmaxs[5]
let zd_min_at_23_mv = zqmins[5]
echo "gain_mv_per_ua = $&gain_mv_per_ua"
let hold_pi_ua = holdpi[0]
let hold_ni_ua = holdni[0]
let hold_pq_ua = holdpq[0]
let hold_nq_ua = holdnq[0]
echo "hold_pi_ua = $&hold_pi_ua"
echo "hold_ni_ua = $&hold_ni_ua"
echo "hold_pq_ua = $&hold_pq_ua"
echo "hold_nq_ua = $&hold_nq_ua"
echo "err_mv = $&err_mv"
echo "err_ua = $&err_ua"
echo "r1_error_pct = $&r1_error_pct"
echo "detected_peak_ua = $&detected_peak_ua"
echo "boost_ua = $&boost_ua"
echo "boost_at_17_ua = $&boost_at_17_ua"
echo "boost_at_23_ua = $&boost_at_23_ua"
echo "idd_ua = $&idd_ua"
echo "zd_i_max_mv = $&zd_i_max_mv"
echo "zd_i_min_mv = $&zd_i_min_mv"
echo "zd_q_max_mv = $&zd_q_max_mv"
echo "zd_q_min_mv = $&zd_q_min_mv"
echo "zd_max_at_23_mv = $&zd_max_at_23_mv"
echo "zd_min_at_23_mv = $&zd_min_at_23_mv"

* amplitude step 20 -> 19 uA at 8 us
alterparam amp = 20u
alterparam step = 1u
reset
tran 5n 12u
meas tran before avg v(err) from=7u to=8u
meas tran after avg v(err) from=11.5u to=12u
let target = before + 0.9*(after - before)
meas tran t90 when v(err)=target rise=1 from=8u
let step_err_change_mv = (after - before)*1000
let step_follow_us = (t90 - 8e-6)*1e6
echo "step_err_change_mv = $&step_err_change_mv"
echo "step_follow_us = $&step_follow_us"

* power-down current, every bias source off as droq_bias leaves it
alterparam step = 0
alterparam amp = 0
reset
alter @Iref2[dc] = 0
alter @Ibd[dc] = 0
alter @Ibb[dc] = 0
alter @Vpd[pwl] = [ 0 $&vddval 1u $&vddval ]
alter @Ipi[dc] = 0
alter @Ipi[sin] = [ 0 0 2meg 0 0 0 ]
alter @Ini[dc] = 0
alter @Ini[sin] = [ 0 0 2meg 0 0 0 ]
alter @Ipq[dc] = 0
alter @Ipq[sin] = [ 0 0 2meg 0 0 -90 ]
alter @Inq[dc] = 0
alter @Inq[sin] = [ 0 0 2meg 0 0 -90 ]
tran 20n 10u
meas tran ipd avg i(vdd) from=9u to=10u
let idd_pd_na = -ipd*1e9
echo "idd_pd_na = $&idd_pd_na"
.endc

.end
