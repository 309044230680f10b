* ============================================================================
* droq_cdta.spice : current differencing transconductance amplifier
* ============================================================================

.subckt droq_cdta vdd vss p n z zo zd x xb vr ibf ibc pd

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

XMPDP  pdb  pd   vdd  vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ L for leakage
XMPDN  pdb  pd   vss  vss  sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* input loop gates to vdd in power-down
XMOFP  gp   pdb  vdd  vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFN  gn   pdb  vdd  vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* n-path mirror gate to vss in power-down
XMOFM  gm   pd   vss  vss  sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Regulated current-differencing inputs
* ----------------------------------------------------------------------------

* p input: flipped voltage follower holding p one Vsg above ground
XMP1   p    gp   vdd  vdd  sky130_fd_pr__pfet_01v8 W=30   L=1    ad=8.7  as=8.7  pd=60.6 ps=60.6   $ Vdsat 0.16 V at 22 uA, headroom at 1.62 V
XMP2   gp   vss  p    p    sky130_fd_pr__pfet_01v8 W=8    L=1    ad=2.32 as=2.32 pd=16.6 ps=16.6   $ sets p near vr, body on source
XMP3   gp   ibf  vss  vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half unit, 2.5 uA

* n input: same loop
XMN1   n    gn   vdd  vdd  sky130_fd_pr__pfet_01v8 W=30   L=1    ad=8.7  as=8.7  pd=60.6 ps=60.6
XMN2   gn   vss  n    n    sky130_fd_pr__pfet_01v8 W=8    L=1    ad=2.32 as=2.32 pd=16.6 ps=16.6
XMN3   gn   ibf  vss  vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Z stage
* ----------------------------------------------------------------------------

* p copies source into z, zo and zd
XMZP   z    gp   vdd  vdd  sky130_fd_pr__pfet_01v8 W=30   L=1    ad=8.7  as=8.7  pd=60.6 ps=60.6   $ 1x
XMOP1  zo   gp   vdd  vdd  sky130_fd_pr__pfet_01v8 W=30   L=1    ad=8.7  as=8.7  pd=60.6 ps=60.6   $ 2x output copy
XMOP2  zo   gp   vdd  vdd  sky130_fd_pr__pfet_01v8 W=30   L=1    ad=8.7  as=8.7  pd=60.6 ps=60.6
XMDP1  zd   gp   vdd  vdd  sky130_fd_pr__pfet_01v8 W=30   L=1    ad=8.7  as=8.7  pd=60.6 ps=60.6   $ 2x detector copy
XMDP2  zd   gp   vdd  vdd  sky130_fd_pr__pfet_01v8 W=30   L=1    ad=8.7  as=8.7  pd=60.6 ps=60.6

* n copy inverted through an NMOS mirror, the one extra pole of the n path
XMNC   gm   gn   vdd  vdd  sky130_fd_pr__pfet_01v8 W=30   L=1    ad=8.7  as=8.7  pd=60.6 ps=60.6

* dummies give gn the gate load of gp, so both input loops and both paths
* settle alike; with the n loop lighter its phase margin fell to 41 degrees
XMNX1  vdd  gn   vdd  vdd  sky130_fd_pr__pfet_01v8 W=30   L=1    ad=8.7  as=8.7  pd=60.6 ps=60.6
XMNX2  vdd  gn   vdd  vdd  sky130_fd_pr__pfet_01v8 W=30   L=1    ad=8.7  as=8.7  pd=60.6 ps=60.6
XMNX3  vdd  gn   vdd  vdd  sky130_fd_pr__pfet_01v8 W=30   L=1    ad=8.7  as=8.7  pd=60.6 ps=60.6
XMNX4  vdd  gn   vdd  vdd  sky130_fd_pr__pfet_01v8 W=30   L=1    ad=8.7  as=8.7  pd=60.6 ps=60.6
XMND   gm   gm   vss  vss  sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58   $ Vov 0.17 V at 22 uA

* n copies sink from z, zo and zd; cascodes on vr set the mirror Vds near
* the diode's Vgs, so the DC of each copy cancels its p twin
XMZN   zc   gm   vss  vss  sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMZC   z    vr   zc   vss  sky130_fd_pr__nfet_01v8 W=8    L=0.5  ad=2.32 as=2.32 pd=16.6 ps=16.6   $ wide, Vgs near Vth
XMON1  zoc  gm   vss  vss  sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMON2  zoc  gm   vss  vss  sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOC1  zo   vr   zoc  vss  sky130_fd_pr__nfet_01v8 W=8    L=0.5  ad=2.32 as=2.32 pd=16.6 ps=16.6
XMOC2  zo   vr   zoc  vss  sky130_fd_pr__nfet_01v8 W=8    L=0.5  ad=2.32 as=2.32 pd=16.6 ps=16.6
XMDN1  zdc  gm   vss  vss  sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN2  zdc  gm   vss  vss  sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDC1  zd   vr   zdc  vss  sky130_fd_pr__nfet_01v8 W=8    L=0.5  ad=2.32 as=2.32 pd=16.6 ps=16.6
XMDC2  zd   vr   zdc  vss  sky130_fd_pr__nfet_01v8 W=8    L=0.5  ad=2.32 as=2.32 pd=16.6 ps=16.6

* ----------------------------------------------------------------------------
* Transconductors
* ----------------------------------------------------------------------------

* Main, gm = omega0 C. x and xb are its two drains. droq_core routes them
* into the next CDTA's p and n inputs, so the tail current cancels in the
* difference and the full device gm reaches the next z node without a
* folding stage.
XMA1   x    z    sm   vss  sky130_fd_pr__nfet_01v8 W=3.55 L=1.5  ad=1.03 as=1.03 pd=7.68 ps=7.68   $ 123 uS at 14 uA, L 1.5 for HD3
XMA2   xb   vr   sm   vss  sky130_fd_pr__nfet_01v8 W=3.55 L=1.5  ad=1.03 as=1.03 pd=7.68 ps=7.68
XMAT1  sm   ibf  vss  vss  sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58 as=0.58 pd=4.58 ps=4.58   $ six units, 30 uA
XMAT2  sm   ibf  vss  vss  sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAT3  sm   ibf  vss  vss  sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAT4  sm   ibf  vss  vss  sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAT5  sm   ibf  vss  vss  sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAT6  sm   ibf  vss  vss  sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58 as=0.58 pd=4.58 ps=4.58

* Feed the sixth tail unit's 2.5 uA per drain back into p and n, so XMP1
* and XMN1, and with them the Z copies, keep the current of five units.
XMFN   fb   ibf  vss  vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half unit, 2.5 uA
XMFD   fb   fb   vdd  vdd  sky130_fd_pr__pfet_01v8 W=4    L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58   $ L 4 for matching
XMFP   p    fb   vdd  vdd  sky130_fd_pr__pfet_01v8 W=4    L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFQ   n    fb   vdd  vdd  sky130_fd_pr__pfet_01v8 W=4    L=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFU   fb   pdb  vdd  vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ feed off in power-down

* Loss gL, from I_F, into n. Keep this pair more linear than the condition
* pair: when it compressed first, the loss fell with amplitude and the
* oscillator held twice its target amplitude at the preset I_C. At Vov 0.4 V
* on two tail units the tail sat in triode at slow_cold and the loss moved
* with z. One unit at Vov near 0.2 V leaves the tail 0.15 V over Vdsat.
* L=4 sets gL 11 % above the old pair, which covers the extra phase that the
* extracted gate lines add; at the old gL the slow_cold wake-up took 6.2 us.
XML1   n    z    sl   vss  sky130_fd_pr__nfet_01v8 W=2    L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58   $ Vov near 0.2 V
XML2   p    vr   sl   vss  sky130_fd_pr__nfet_01v8 W=2    L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLT   sl   ibf  vss  vss  sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one unit, 5 uA

* condition gC, from I_C, into p
XMC1   p    z    sc   vss  sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58   $ weak inversion, compresses first
XMC2   n    vr   sc   vss  sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCT   sc   ibc  vss  vss  sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1:1 with the ibc diode

.ends droq_cdta
