* ============================================================================
* droq_core.spice : two-CDTA quadrature oscillator with its capacitors
* ============================================================================

* Inside the core, the CDTAs' ibf and ibc ports carry the gate lines of the
* core's own mirror diodes, so both CDTAs share one common-centroid mirror.

.include droq_cdta.spice

.subckt droq_core vdd vss iout_i iout_q zd_i zd_q vr ibf ibc pd ready kick

* ----------------------------------------------------------------------------
* Bias mirror diodes
* ----------------------------------------------------------------------------

* I_F, 10 uA in, two units
XMF1   ibf  ibf  vss  vss  sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2   ibf  ibf  vss  vss  sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFO   ibf  pd   vss  vss  sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ line off in power-down

* I_C, one unit
XMC1   ibc  ibc  vss  vss  sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCO   ibc  pd   vss  vss  sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Integrators
* ----------------------------------------------------------------------------

* CDTA1 (I) drives CDTA2 directly, CDTA2 (Q) returns crossed for the inversion
XCDTA1 vdd vss x2b x2 z1 iout_i zd_i x1 x1b vr ibf ibc pd droq_cdta
XCDTA2 vdd vss x1 x1b z2 iout_q zd_q x2 x2b vr ibf ibc pd droq_cdta

* z capacitors, four 2.3 pF units each, sized to centre the frequency
XC11   z1   vss  sky130_fd_pr__cap_mim_m3_1 W=33.84 L=33.84
XC12   z1   vss  sky130_fd_pr__cap_mim_m3_1 W=33.84 L=33.84
XC13   z1   vss  sky130_fd_pr__cap_mim_m3_1 W=33.84 L=33.84
XC14   z1   vss  sky130_fd_pr__cap_mim_m3_1 W=33.84 L=33.84
XC21   z2   vss  sky130_fd_pr__cap_mim_m3_1 W=33.84 L=33.84
XC22   z2   vss  sky130_fd_pr__cap_mim_m3_1 W=33.84 L=33.84
XC23   z2   vss  sky130_fd_pr__cap_mim_m3_1 W=33.84 L=33.84
XC24   z2   vss  sky130_fd_pr__cap_mim_m3_1 W=33.84 L=33.84

* ----------------------------------------------------------------------------
* Reference decoupling
* ----------------------------------------------------------------------------

* The output DC resistors return the 2 MHz output swing into vr, and its
* 14 kohm source turned that into 2.7 mV of ripple on the transconductors'
* reference, worth a degree of quadrature. Eight units hold it near 0.8 mV.
XCR1   vr   vss  sky130_fd_pr__cap_mim_m3_1 W=34.8 L=34.8
XCR2   vr   vss  sky130_fd_pr__cap_mim_m3_1 W=34.8 L=34.8
XCR3   vr   vss  sky130_fd_pr__cap_mim_m3_1 W=34.8 L=34.8
XCR4   vr   vss  sky130_fd_pr__cap_mim_m3_1 W=34.8 L=34.8
XCR5   vr   vss  sky130_fd_pr__cap_mim_m3_1 W=34.8 L=34.8
XCR6   vr   vss  sky130_fd_pr__cap_mim_m3_1 W=34.8 L=34.8
XCR7   vr   vss  sky130_fd_pr__cap_mim_m3_1 W=34.8 L=34.8
XCR8   vr   vss  sky130_fd_pr__cap_mim_m3_1 W=34.8 L=34.8

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* Clamps hold z at vr until ready. At slow_cold the gate sees only 0.2 V of
* overdrive, and a 2 um clamp let the powering CDTAs pull z 60 mV away.
XMK1   z1   ready vr  vdd  sky130_fd_pr__pfet_01v8 W=20   L=0.35 ad=5.8  as=5.8  pd=40.6 ps=40.6   $ 2 kohm at slow_cold
XMK2   z2   ready vr  vdd  sky130_fd_pr__pfet_01v8 W=20   L=0.35 ad=5.8  as=5.8  pd=40.6 ps=40.6

* kick, about 15 % of the settled z swing from one full-swing edge. The
* drawn kick line adds about 20 fF to z1, so the unit is 5.1 um, not 5.6 um:
* at 5.6 um the second wake-up at slow_cold overshot and took 6.1 us.
XCK    kick z1   sky130_fd_pr__cap_mim_m3_1 W=5.1  L=5.1

.ends droq_core
