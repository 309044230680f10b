DROQ detector follower loop bench
* ============================================================================
* detector_loop.sp : follower loop return ratio at zd_i and zd_q
* ============================================================================

* The loop is taken on droq_detector alone, biased as droq_bias and the
* core's detector copies deliver it at the circuit's equilibrium. The whole
* circuit's DC solution with en high lands off that equilibrium at
* slow_cold in the compatibility mode that signoff sets (z1 38 mV below vr,
* the I follower sinking 18 uA and sourcing 0.8 uA), and a nodeset of z1 and
* z2 did not move it, so it cannot give an idle follower at every corner.

* The sensing gates share the zd node inside the cell, so the deck cannot
* split them for an LC break. The return ratio is taken by Blackman's
* formula at the zd node instead, T = Z(loop killed) / Z(loop active) - 1,
* with the loop killed by 1 F from both fold nodes to vdd, altered in from a
* negligible value so the operating point is the same in both runs. On the
* whole circuit at typical, against a copy of the cell with its sensing
* gates split for a 1 GH, 1 GF break, the two methods agreed within 0.2 deg
* and 1 % of the crossover.

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

* bench legs and bias sources on vbench, as in the detector bench
Vdd        vdd      0        {vdd}
Vbench     vbench   0        {vdd}

* vr through the output resistance of the replica in droq_bias
Vvr        vr_src   0        1.2
Rvr        vr_src   vr       14k
Vpd        pd       0        0

* droq_bias outputs: iref2 from a PMOS mirror, ibd sourced, I_B sunk
Iref2      rfd      0        20u
XRF1       rfd      rfd      vbench   vbench   sky130_fd_pr__pfet_01v8 W=64 L=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XRF2       iref2    rfd      vbench   vbench   sky130_fd_pr__pfet_01v8 W=64 L=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
Ibd        vbench   ibd      10u
Ibb        vbench   bbd      5u
XBB1       bbd      bbd      0        0        sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBB2       ibb      bbd      0        0        sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core NMOS diode at ibc
XIBC       ibc      ibc      0        0        sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Detector copies of the core at equilibrium
* ----------------------------------------------------------------------------

* Each zd node is fed by a PMOS and an NMOS mirror carrying 28 uA with no
* signal, as the class-A legs of the detector bench. At the equilibrium the
* core's copies carry no net DC, but the legs differ by their Early effect,
* so a trim source takes out the difference before the loop is measured.
Ipi        pdi      0        28u
XLPI1      pdi      pdi      vbench   vbench   sky130_fd_pr__pfet_01v8 W=96 L=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
XLPI2      zd_i     pdi      vbench   vbench   sky130_fd_pr__pfet_01v8 W=96 L=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
Ini        vbench   ndi      28u
XLNI1      ndi      ndi      0        0        sky130_fd_pr__nfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XLNI2      zd_i     ndi      0        0        sky130_fd_pr__nfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

Ipq        pdq      0        28u
XLPQ1      pdq      pdq      vbench   vbench   sky130_fd_pr__pfet_01v8 W=96 L=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
XLPQ2      zd_q     pdq      vbench   vbench   sky130_fd_pr__pfet_01v8 W=96 L=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
Inq        vbench   ndq      28u
XLNQ1      ndq      ndq      0        0        sky130_fd_pr__nfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XLNQ2      zd_q     ndq      0        0        sky130_fd_pr__nfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

Itrim_i    0        zd_i     0
Itrim_q    0        zd_q     0

* ----------------------------------------------------------------------------
* Block and its AGC load
* ----------------------------------------------------------------------------

XDET       vdd      0        zd_i     zd_q     iref2    ibb      ibd      err      ibc      vr       pd       joined   droq_detector
XAGCIN     agcd     err      agcs     0        sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Iagc       agcs     0        2u
Vagcd      agcd     0        {vdd}

* ----------------------------------------------------------------------------
* Injections and loop kills
* ----------------------------------------------------------------------------

Iinject_i  0        zd_i     dc 0 ac 1
Iinject_q  0        zd_q     dc 0 ac 0
Ckill_xi   xdet.fxi vdd      1e-21
Ckill_ri   xdet.fri vdd      1e-21
Ckill_xq   xdet.fxq vdd      1e-21
Ckill_rq   xdet.frq vdd      1e-21

.control
set num_threads=1

* leg difference trimmed out, twice
op
let trim_i = @itrim_i[dc] - 8 * @m.xdet.xnki1.msky130_fd_pr__nfet_01v8[id] + 4 * @m.xdet.xpsia.msky130_fd_pr__pfet_01v8[id]
let trim_q = @itrim_q[dc] - 8 * @m.xdet.xnkq1.msky130_fd_pr__nfet_01v8[id] + 4 * @m.xdet.xpsqa.msky130_fd_pr__pfet_01v8[id]
alter @itrim_i[dc] = $&trim_i
alter @itrim_q[dc] = $&trim_q
op
let trim_i = @itrim_i[dc] - 8 * @m.xdet.xnki1.msky130_fd_pr__nfet_01v8[id] + 4 * @m.xdet.xpsia.msky130_fd_pr__pfet_01v8[id]
let trim_q = @itrim_q[dc] - 8 * @m.xdet.xnkq1.msky130_fd_pr__nfet_01v8[id] + 4 * @m.xdet.xpsqa.msky130_fd_pr__pfet_01v8[id]
alter @itrim_i[dc] = $&trim_i
alter @itrim_q[dc] = $&trim_q

* idle state of both followers
op
let trim_i_ua   = 1e6 * @itrim_i[dc]
let trim_q_ua   = 1e6 * @itrim_q[dc]
let offset_i_mv = 1000 * (v(zd_i) - v(xdet.vrd))
let offset_q_mv = 1000 * (v(zd_q) - v(xdet.vrd))
let sink_i_ua   = 8e6 * @m.xdet.xnki1.msky130_fd_pr__nfet_01v8[id]
let source_i_ua = 4e6 * @m.xdet.xpsia.msky130_fd_pr__pfet_01v8[id]
let sink_q_ua   = 8e6 * @m.xdet.xnkq1.msky130_fd_pr__nfet_01v8[id]
let source_q_ua = 4e6 * @m.xdet.xpsqa.msky130_fd_pr__pfet_01v8[id]
echo "idle: leg trim $&trim_i_ua uA on zd_i, $&trim_q_ua uA on zd_q"
echo "idle: zd_i $&offset_i_mv mV, zd_q $&offset_q_mv mV from vrd"
echo "idle: I sinks $&sink_i_ua uA and sources $&source_i_ua uA"
echo "idle: Q sinks $&sink_q_ua uA and sources $&source_q_ua uA"

* A follower pulled from vrd or with an output cut off is not the loop at
* idle, so no figure is printed and the rows fail.
let idle_ok = 1
if abs(offset_i_mv) > 10 | abs(offset_q_mv) > 10
  let idle_ok = 0
end
if sink_i_ua < 1 | sink_i_ua > 12 | source_i_ua < 1 | source_i_ua > 12
  let idle_ok = 0
end
if sink_q_ua < 1 | sink_q_ua > 12 | source_q_ua < 1 | source_q_ua > 12
  let idle_ok = 0
end
set idle_ok = $&idle_ok

* I follower, loop active then killed
ac dec 40 10 10g
set active_plot = $curplot
let zactive = v(zd_i)
alter ckill_xi 1
alter ckill_ri 1
ac dec 40 10 10g
let ret = v(zd_i) / {$active_plot}.zactive - 1
let retmag = mag(ret)
let retphase = 180 / pi * cph(ret)
let retdb = db(ret)
meas ac i_gain_db find retdb at=10
meas ac i_ugf_hz when retmag=1 fall=1
meas ac i_phase_deg find retphase when retmag=1 fall=1
set i_plot = $curplot
alter ckill_xi 1e-21
alter ckill_ri 1e-21

* Q follower, loop active then killed
alter iinject_i acmag=0
alter iinject_q acmag=1
ac dec 40 10 10g
set active_plot = $curplot
let zactive = v(zd_q)
alter ckill_xq 1
alter ckill_rq 1
ac dec 40 10 10g
let ret = v(zd_q) / {$active_plot}.zactive - 1
let retmag = mag(ret)
let retphase = 180 / pi * cph(ret)
let retdb = db(ret)
meas ac q_gain_db find retdb at=10
meas ac q_ugf_hz when retmag=1 fall=1
meas ac q_phase_deg find retphase when retmag=1 fall=1

* both inputs, and the worse one
if $idle_ok > 0
  let i_margin_deg = 180 + {$i_plot}.i_phase_deg
  let q_margin_deg = 180 + q_phase_deg
  let phase_margin_deg = min(i_margin_deg, q_margin_deg)
  echo "i_margin_deg = $&i_margin_deg"
  echo "q_margin_deg = $&q_margin_deg"
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "follower not at idle, no figure printed"
end
.endc

.end
