* ============================================================================
* droq_detector.spice : peak amplitude detector and boost latch
* ============================================================================

.subckt droq_detector vdd vss zd_i zd_q iref2 ibb ibd err ibc vr pd joined

* Each zd input is held near vr by a class-AB current follower. Its PMOS
* output carries the negative half of the zd current and its NMOS output the
* positive half, and each half is copied at 1/4 into its own peak hold. The
* four holds (positive and negative of I and of Q) are summed against iref2,
* so the reading is (A_i + A_q)/2 taken peak to peak. A DC offset on an input
* adds to one half and subtracts from the other, so it cancels without a DC
* loop, and quadrature does not matter because each phase is held on its own.
* Every ratioed device is a repeated unit of one geometry: nf fingers and
* mixed widths move the ratio by up to 16 % between the sign-off corners.

* ----------------------------------------------------------------------------
* Power-down complement
* ----------------------------------------------------------------------------

XPDP   pdb   pd    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ L 0.35 for pA leakage
XPDN   pdb   pd    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Local reference
* ----------------------------------------------------------------------------

* The follower and cascode gates load vr through their gate capacitance,
* and their sources swing with the rectified signal. Fed straight from vr
* they put 3 mV of 2 MHz ripple on the transconductors' reference, which
* cost a degree of quadrature, so they sit on this filtered copy.
XRVD   vr    vrd   vss   sky130_fd_pr__res_high_po W=0.35 L=200                                         $ 190 kohm
XCVD   vrd   vss   sky130_fd_pr__cap_mim_m3_1 W=40 L=40                                                $ 3.2 pF

* ----------------------------------------------------------------------------
* Bias from ibd
* ----------------------------------------------------------------------------

* ibd diode, four units of 2.5 uA
XB0A   ibd   ibd   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58   $ NMOS unit, 2.5 uA
XB0B   ibd   ibd   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XB0C   ibd   ibd   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XB0D   ibd   ibd   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XB0Z   ibd   pd    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ parks the bias line in power-down

* PMOS bias line, six units of 0.42 uA
XBPN   pbs   ibd   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XBPA   pbs   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58   $ PMOS unit, L 2 against channel-length modulation
XBPB   pbs   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XBPC   pbs   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XBPD   pbs   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XBPE   pbs   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XBPF   pbs   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XBPZ   pbs   pdb   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fold gate bias
XBCN   vcp   ibd   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=4    ad=0.122 as=0.122 pd=1.42 ps=1.42   $ about 0.3 uA
XBCP   vcp   vcp   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak diode puts the fold nodes 0.25 to 0.35 V below vdd

* Droop bias, four units into sixteen diodes, 25 nA for each droop device.
* A quarter of this droop left the holds far above a falling amplitude after
* an overshoot, and the AGC then pulled the oscillation down to half its
* target.
XBDP1  ndr   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=8    ad=0.29  as=0.29  pd=2.58 ps=2.58
XBDP2  ndr   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=8    ad=0.29  as=0.29  pd=2.58 ps=2.58
XBDP3  ndr   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=8    ad=0.29  as=0.29  pd=2.58 ps=2.58
XBDP4  ndr   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=8    ad=0.29  as=0.29  pd=2.58 ps=2.58
XBD01  ndr   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42   $ same geometry as the droop device
XBD02  ndr   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XBD03  ndr   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XBD04  ndr   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XBD05  ndr   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XBD06  ndr   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XBD07  ndr   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XBD08  ndr   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XBD09  ndr   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XBD10  ndr   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XBD11  ndr   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XBD12  ndr   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XBD13  ndr   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XBD14  ndr   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XBD15  ndr   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XBD16  ndr   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XBDZ   ndr   pd    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ a floating ndr stops the slow_cold operating point

* ----------------------------------------------------------------------------
* Input follower, I
* ----------------------------------------------------------------------------

* Sensing pair at vr and folded through PMOS common gates, because a
* mirror-loaded pair at vr has no headroom at 1.62 V. The fold sources are
* 0.4 uA above half the tail, so both outputs idle at about 3 uA.
XTIA   ti    ibd   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58   $ tail 7.5 uA
XTIB   ti    ibd   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XTIC   ti    ibd   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XXIA   fxi   zd_i  ti    vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16  as=1.16  pd=8.58 ps=8.58   $ weak inversion for gm
XXIB   fxi   zd_i  ti    vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16  as=1.16  pd=8.58 ps=8.58
XXIC   fxi   zd_i  ti    vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16  as=1.16  pd=8.58 ps=8.58
XXID   fxi   zd_i  ti    vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16  as=1.16  pd=8.58 ps=8.58
XRIA   fri   vrd    ti    vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16  as=1.16  pd=8.58 ps=8.58
XRIB   fri   vrd    ti    vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16  as=1.16  pd=8.58 ps=8.58
XRIC   fri   vrd    ti    vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16  as=1.16  pd=8.58 ps=8.58
XRID   fri   vrd    ti    vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16  as=1.16  pd=8.58 ps=8.58

* fold sources, ten PMOS units each
XFXI01 fxi   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58   $ 4.2 uA per side
XFXI02 fxi   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXI03 fxi   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXI04 fxi   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXI05 fxi   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXI06 fxi   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXI07 fxi   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXI08 fxi   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXI09 fxi   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXI10 fxi   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRI01 fri   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRI02 fri   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRI03 fri   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRI04 fri   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRI05 fri   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRI06 fri   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRI07 fri   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRI08 fri   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRI09 fri   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRI10 fri   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58

* Catch diodes hold a starved fold node about 0.75 V below vdd, so the side
* that is cut off recovers in a few ns at the next zero crossing.
XKXI   vdd   vdd   fxi   vss sky130_fd_pr__nfet_01v8 W=1    L=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
XKRI   vdd   vdd   fri   vss sky130_fd_pr__nfet_01v8 W=1    L=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58

* fold common gates
XGXIA  dxi   vcp   fxi   vdd sky130_fd_pr__pfet_01v8 W=4    L=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58   $ wide, low source impedance
XGXIB  dxi   vcp   fxi   vdd sky130_fd_pr__pfet_01v8 W=4    L=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58
XGRIA  dri   vcp   fri   vdd sky130_fd_pr__pfet_01v8 W=4    L=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58
XGRIB  dri   vcp   fri   vdd sky130_fd_pr__pfet_01v8 W=4    L=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58
XDXI   dxi   dxi   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58 ps=4.58   $ NMOS mirror unit, W 2 for headroom under pgi
XDRI   dri   dri   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58

* positive half, eight units under a cascode at vr
XNCI1  nki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58   $ x8, 34 uA maximum
XNCI2  nki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNCI3  nki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNCI4  nki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNCI5  nki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNCI6  nki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNCI7  nki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNCI8  nki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNKI1  zd_i  vrd    nki   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58   $ cascode gives the copy the same drain voltage
XNKI2  zd_i  vrd    nki   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNKI3  zd_i  vrd    nki   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNKI4  zd_i  vrd    nki   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNKI5  zd_i  vrd    nki   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNKI6  zd_i  vrd    nki   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNKI7  zd_i  vrd    nki   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNKI8  zd_i  vrd    nki   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58

* negative half, x2 then x4 through a PMOS diode
XEXIA  pgi   dxi   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58 ps=4.58   $ x2, XEXI keeps 0.14 V over Vdsat at slow_cold
XEXIB  pgi   dxi   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58 ps=4.58
XPGI   pgi   pgi   vdd   vdd sky130_fd_pr__pfet_01v8 W=5.5  L=3    ad=1.595 as=1.595 pd=11.58 ps=11.58   $ carries 1/4 of the output
XPGIZ  pgi   pdb   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPSIA  zd_i  pgi   vdd   vdd sky130_fd_pr__pfet_01v8 W=5.5  L=3    ad=1.595 as=1.595 pd=11.58 ps=11.58   $ x4, L 3 for matching, 0.25 V over Vdsat at slow_cold
XPSIB  zd_i  pgi   vdd   vdd sky130_fd_pr__pfet_01v8 W=5.5  L=3    ad=1.595 as=1.595 pd=11.58 ps=11.58
XPSIC  zd_i  pgi   vdd   vdd sky130_fd_pr__pfet_01v8 W=5.5  L=3    ad=1.595 as=1.595 pd=11.58 ps=11.58
XPSID  zd_i  pgi   vdd   vdd sky130_fd_pr__pfet_01v8 W=5.5  L=3    ad=1.595 as=1.595 pd=11.58 ps=11.58

* Loop compensation. The input node integrates on the MIM capacitor, and the
* series resistor adds the zero that damps the low-current mirror poles.
XCCI   cci   vss   sky130_fd_pr__cap_mim_m3_1 W=40 L=40                                                $ 3.2 pF
XRCI   zd_i  cci   vss   sky130_fd_pr__res_high_po W=0.69 L=2                                           $ 1.5 kohm
CWZI   zd_i  vss   50f                                                                                  $ estimated wire load

* Hold copies. One kit Vth sigma on each device in turn (detector bench at
* 20 uA, typical, schematic) put the first cut's hold paths at 3.2 % to
* 3.7 % from the detector alone. XCNI, one 5.5/1 unit against four, gave
* 3.1 %, the two XCPI units against eight 1.8 %, and each side of the 2/2
* PMOS flip 1.5 %. With the units below each path reads 1.4 % to 1.5 %, and
* the bench's own legs add about 1 %. The positive copy takes half the
* output and the flip halves it again, so the flip runs at twice the current
* density and a lower gm/Id for its area.
*
* Keep the mirror units on dri and pgi near this gate area. Both nodes sit
* in the follower loop: with 9 um2 units on dri or 27.5 um2 units on pgi,
* one sigma on the pbs bias line moved the holds by 1.0 % and 2.4 %.
XCNI   vni   pgi   vdd   vdd sky130_fd_pr__pfet_01v8 W=5.5  L=3    ad=1.595 as=1.595 pd=11.58 ps=11.58   $ 1/4 of the negative half, 1.1 % of its path, the largest term
XCPIA  cki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58   $ 1/2 of the positive half, 0.9 % of its path, the largest term
XCPIB  cki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XCPIC  cki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XCPID  cki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XCKIA  pfi   vrd    cki   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58   $ triode at the slow_cold peak, XCPI keeps 0.12 V over Vdsat
XCKIB  pfi   vrd    cki   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XCKIC  pfi   vrd    cki   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XCKID  pfi   vrd    cki   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XPFIA  pfi   pfi   vdd   vdd sky130_fd_pr__pfet_01v8 W=10   L=6    ad=2.9   as=2.9   pd=20.58 ps=20.58   $ W/L 1.67 holds pfi at 0.3 V at slow_cold, 0.4 % of the path
XPFIB  pfi   pfi   vdd   vdd sky130_fd_pr__pfet_01v8 W=10   L=6    ad=2.9   as=2.9   pd=20.58 ps=20.58
XPFIC  pfi   pfi   vdd   vdd sky130_fd_pr__pfet_01v8 W=10   L=6    ad=2.9   as=2.9   pd=20.58 ps=20.58
XPFID  pfi   pfi   vdd   vdd sky130_fd_pr__pfet_01v8 W=10   L=6    ad=2.9   as=2.9   pd=20.58 ps=20.58
XPFIZ  pfi   pdb   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFCIA  vpi   pfi   vdd   vdd sky130_fd_pr__pfet_01v8 W=10   L=6    ad=2.9   as=2.9   pd=20.58 ps=20.58   $ two of four, 0.5 % of the path
XFCIB  vpi   pfi   vdd   vdd sky130_fd_pr__pfet_01v8 W=10   L=6    ad=2.9   as=2.9   pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
* Input follower, Q
* ----------------------------------------------------------------------------

XTQA   tq    ibd   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XTQB   tq    ibd   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XTQC   tq    ibd   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XXQA   fxq   zd_q  tq    vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16  as=1.16  pd=8.58 ps=8.58
XXQB   fxq   zd_q  tq    vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16  as=1.16  pd=8.58 ps=8.58
XXQC   fxq   zd_q  tq    vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16  as=1.16  pd=8.58 ps=8.58
XXQD   fxq   zd_q  tq    vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16  as=1.16  pd=8.58 ps=8.58
XRQA   frq   vrd    tq    vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16  as=1.16  pd=8.58 ps=8.58
XRQB   frq   vrd    tq    vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16  as=1.16  pd=8.58 ps=8.58
XRQC   frq   vrd    tq    vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16  as=1.16  pd=8.58 ps=8.58
XRQD   frq   vrd    tq    vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16  as=1.16  pd=8.58 ps=8.58

XFXQ01 fxq   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXQ02 fxq   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXQ03 fxq   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXQ04 fxq   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXQ05 fxq   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXQ06 fxq   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXQ07 fxq   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXQ08 fxq   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXQ09 fxq   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXQ10 fxq   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRQ01 frq   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRQ02 frq   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRQ03 frq   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRQ04 frq   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRQ05 frq   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRQ06 frq   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRQ07 frq   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRQ08 frq   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRQ09 frq   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRQ10 frq   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58

XKXQ   vdd   vdd   fxq   vss sky130_fd_pr__nfet_01v8 W=1    L=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
XKRQ   vdd   vdd   frq   vss sky130_fd_pr__nfet_01v8 W=1    L=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58

XGXQA  dxq   vcp   fxq   vdd sky130_fd_pr__pfet_01v8 W=4    L=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58
XGXQB  dxq   vcp   fxq   vdd sky130_fd_pr__pfet_01v8 W=4    L=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58
XGRQA  drq   vcp   frq   vdd sky130_fd_pr__pfet_01v8 W=4    L=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58
XGRQB  drq   vcp   frq   vdd sky130_fd_pr__pfet_01v8 W=4    L=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58
XDXQ   dxq   dxq   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58 ps=4.58
XDRQ   drq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58

XNCQ1  nkq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNCQ2  nkq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNCQ3  nkq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNCQ4  nkq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNCQ5  nkq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNCQ6  nkq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNCQ7  nkq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNCQ8  nkq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNKQ1  zd_q  vrd    nkq   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNKQ2  zd_q  vrd    nkq   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNKQ3  zd_q  vrd    nkq   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNKQ4  zd_q  vrd    nkq   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNKQ5  zd_q  vrd    nkq   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNKQ6  zd_q  vrd    nkq   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNKQ7  zd_q  vrd    nkq   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XNKQ8  zd_q  vrd    nkq   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58

XEXQA  pgq   dxq   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58 ps=4.58
XEXQB  pgq   dxq   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58 ps=4.58
XPGQ   pgq   pgq   vdd   vdd sky130_fd_pr__pfet_01v8 W=5.5  L=3    ad=1.595 as=1.595 pd=11.58 ps=11.58
XPGQZ  pgq   pdb   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPSQA  zd_q  pgq   vdd   vdd sky130_fd_pr__pfet_01v8 W=5.5  L=3    ad=1.595 as=1.595 pd=11.58 ps=11.58
XPSQB  zd_q  pgq   vdd   vdd sky130_fd_pr__pfet_01v8 W=5.5  L=3    ad=1.595 as=1.595 pd=11.58 ps=11.58
XPSQC  zd_q  pgq   vdd   vdd sky130_fd_pr__pfet_01v8 W=5.5  L=3    ad=1.595 as=1.595 pd=11.58 ps=11.58
XPSQD  zd_q  pgq   vdd   vdd sky130_fd_pr__pfet_01v8 W=5.5  L=3    ad=1.595 as=1.595 pd=11.58 ps=11.58

XCCQ   ccq   vss   sky130_fd_pr__cap_mim_m3_1 W=40 L=40
XRCQ   zd_q  ccq   vss   sky130_fd_pr__res_high_po W=0.69 L=2
CWZQ   zd_q  vss   50f                                                                                  $ estimated wire load

XCNQ   vnq   pgq   vdd   vdd sky130_fd_pr__pfet_01v8 W=5.5  L=3    ad=1.595 as=1.595 pd=11.58 ps=11.58
XCPQA  ckq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XCPQB  ckq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XCPQC  ckq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XCPQD  ckq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=3    ad=0.58  as=0.58  pd=4.58 ps=4.58
XCKQA  pfq   vrd    ckq   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XCKQB  pfq   vrd    ckq   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XCKQC  pfq   vrd    ckq   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XCKQD  pfq   vrd    ckq   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XPFQA  pfq   pfq   vdd   vdd sky130_fd_pr__pfet_01v8 W=10   L=6    ad=2.9   as=2.9   pd=20.58 ps=20.58
XPFQB  pfq   pfq   vdd   vdd sky130_fd_pr__pfet_01v8 W=10   L=6    ad=2.9   as=2.9   pd=20.58 ps=20.58
XPFQC  pfq   pfq   vdd   vdd sky130_fd_pr__pfet_01v8 W=10   L=6    ad=2.9   as=2.9   pd=20.58 ps=20.58
XPFQD  pfq   pfq   vdd   vdd sky130_fd_pr__pfet_01v8 W=10   L=6    ad=2.9   as=2.9   pd=20.58 ps=20.58
XPFQZ  pfq   pdb   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFCQA  vpq   pfq   vdd   vdd sky130_fd_pr__pfet_01v8 W=10   L=6    ad=2.9   as=2.9   pd=20.58 ps=20.58
XFCQB  vpq   pfq   vdd   vdd sky130_fd_pr__pfet_01v8 W=10   L=6    ad=2.9   as=2.9   pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
* Return buffer for err
* ----------------------------------------------------------------------------

* A third follower, without hold copies, holds vrb at vrd. The comparison
* current returns through it instead of into vr: fed into vr, 1 uA of error
* moved vr by 14 mV and the iref steps of agc_step kicked the amplitude by
* 10 %.
XTBA   tb    ibd   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XTBB   tb    ibd   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XTBC   tb    ibd   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XXBA   fxb   vrb   tb    vss sky130_fd_pr__nfet_01v8 W=8    L=2    ad=2.32  as=2.32  pd=16.58 ps=16.58   $ offset lands on err, 0.2 % of the reading at 8/2
XXBB   fxb   vrb   tb    vss sky130_fd_pr__nfet_01v8 W=8    L=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XXBC   fxb   vrb   tb    vss sky130_fd_pr__nfet_01v8 W=8    L=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XXBD   fxb   vrb   tb    vss sky130_fd_pr__nfet_01v8 W=8    L=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XRBA   frb   vrd    tb    vss sky130_fd_pr__nfet_01v8 W=8    L=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XRBB   frb   vrd    tb    vss sky130_fd_pr__nfet_01v8 W=8    L=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XRBC   frb   vrd    tb    vss sky130_fd_pr__nfet_01v8 W=8    L=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XRBD   frb   vrd    tb    vss sky130_fd_pr__nfet_01v8 W=8    L=2    ad=2.32  as=2.32  pd=16.58 ps=16.58

XFXB01 fxb   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXB02 fxb   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXB03 fxb   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXB04 fxb   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXB05 fxb   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXB06 fxb   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXB07 fxb   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXB08 fxb   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXB09 fxb   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFXB10 fxb   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRB01 frb   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRB02 frb   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRB03 frb   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRB04 frb   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRB05 frb   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRB06 frb   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRB07 frb   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRB08 frb   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRB09 frb   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XFRB10 frb   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58

XKXB   vdd   vdd   fxb   vss sky130_fd_pr__nfet_01v8 W=1    L=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
XKRB   vdd   vdd   frb   vss sky130_fd_pr__nfet_01v8 W=1    L=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58

XGXBA  dxb   vcp   fxb   vdd sky130_fd_pr__pfet_01v8 W=4    L=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58
XGXBB  dxb   vcp   fxb   vdd sky130_fd_pr__pfet_01v8 W=4    L=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58
XGRBA  drb   vcp   frb   vdd sky130_fd_pr__pfet_01v8 W=4    L=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58
XGRBB  drb   vcp   frb   vdd sky130_fd_pr__pfet_01v8 W=4    L=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58
XDXB   dxb   dxb   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XDRB   drb   drb   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58

XNCB1  nkb   drb   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCB2  nkb   drb   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCB3  nkb   drb   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCB4  nkb   drb   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCB5  nkb   drb   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCB6  nkb   drb   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCB7  nkb   drb   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCB8  nkb   drb   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKB1  vrb   vrd    nkb   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKB2  vrb   vrd    nkb   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKB3  vrb   vrd    nkb   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKB4  vrb   vrd    nkb   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKB5  vrb   vrd    nkb   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKB6  vrb   vrd    nkb   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKB7  vrb   vrd    nkb   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKB8  vrb   vrd    nkb   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58

XEXBA  pgb   dxb   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XEXBB  pgb   dxb   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XPGB   pgb   pgb   vdd   vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.5  ad=0.798 as=0.798 pd=6.08 ps=6.08
XPGBZ  pgb   pdb   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPSBA  vrb   pgb   vdd   vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.5  ad=0.798 as=0.798 pd=6.08 ps=6.08
XPSBB  vrb   pgb   vdd   vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.5  ad=0.798 as=0.798 pd=6.08 ps=6.08
XPSBC  vrb   pgb   vdd   vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.5  ad=0.798 as=0.798 pd=6.08 ps=6.08
XPSBD  vrb   pgb   vdd   vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.5  ad=0.798 as=0.798 pd=6.08 ps=6.08

XCCB   ccb   vss   sky130_fd_pr__cap_mim_m3_1 W=40 L=40
XRCB   vrb   ccb   vss   sky130_fd_pr__res_high_po W=0.69 L=2
CWZB   vrb   vss   50f

* ----------------------------------------------------------------------------
* Peak holds
* ----------------------------------------------------------------------------

* The hold device sinks from the cell node and the PMOS common gate passes
* only the excess into the hold capacitor. The common gate sits at vss with
* its body at vdd, so it stays off in reverse with 0.25 V to spare at
* fast_hot. Until the latch is armed every hold sits on a replica of the hold
* unit at 0.42 uA, just above threshold, so the holds start close to their
* working level and follow the boosted growth within a cycle or two.

* Hold and copy are one 4/8 unit each, 0.4 % of each path apiece under the
* kit model. They keep the W/L of the first 2/4 units, so the hold levels and
* the reverse margin stay. Their gates add about 0.25 pF to each hold node,
* and the MIM is smaller by as much.

* hold preset
XHRP   hpre  pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58     $ 0.42 uA
XHRN   hpre  hpre  vss   vss sky130_fd_pr__nfet_01v8 W=4    L=8    ad=1.16  as=1.16  pd=8.58 ps=8.58     $ hold unit as a diode

* positive half, I
XHPI   vpi   hpi   vss   vss sky130_fd_pr__nfet_01v8 W=4    L=8    ad=1.16  as=1.16  pd=8.58 ps=8.58     $ hold unit, 5 uA at 20 uA
XQPI   hpi   vss   vpi   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42     $ one-way charger
XCHPI  hpi   vss   sky130_fd_pr__cap_mim_m3_1 W=29 L=29                                                  $ 1.7 pF, less the added gate area
XDPIA  hpi   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42     $ droop 2 x 25 nA, about 18 %/us of the held current
XDPIB  hpi   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XZPI   hpi   armb  hpre  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42     $ preset until armed
XOPI   iref2 hpi   vss   vss sky130_fd_pr__nfet_01v8 W=4    L=8    ad=1.16  as=1.16  pd=8.58 ps=8.58     $ 1:1 copy of the hold into the comparison node

* negative half, I
XHNI   vni   hni   vss   vss sky130_fd_pr__nfet_01v8 W=4    L=8    ad=1.16  as=1.16  pd=8.58 ps=8.58
XQNI   hni   vss   vni   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XCHNI  hni   vss   sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XDNIA  hni   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XDNIB  hni   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XZNI   hni   armb  hpre  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XONI   iref2 hni   vss   vss sky130_fd_pr__nfet_01v8 W=4    L=8    ad=1.16  as=1.16  pd=8.58 ps=8.58

* positive half, Q
XHPQ   vpq   hpq   vss   vss sky130_fd_pr__nfet_01v8 W=4    L=8    ad=1.16  as=1.16  pd=8.58 ps=8.58
XQPQ   hpq   vss   vpq   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XCHPQ  hpq   vss   sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XDPQA  hpq   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XDPQB  hpq   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XZPQ   hpq   armb  hpre  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XOPQ   iref2 hpq   vss   vss sky130_fd_pr__nfet_01v8 W=4    L=8    ad=1.16  as=1.16  pd=8.58 ps=8.58

* negative half, Q
XHNQ   vnq   hnq   vss   vss sky130_fd_pr__nfet_01v8 W=4    L=8    ad=1.16  as=1.16  pd=8.58 ps=8.58
XQNQ   hnq   vss   vnq   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XCHNQ  hnq   vss   sky130_fd_pr__cap_mim_m3_1 W=29 L=29
XDNQA  hnq   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XDNQB  hnq   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XZNQ   hnq   armb  hpre  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XONQ   iref2 hnq   vss   vss sky130_fd_pr__nfet_01v8 W=4    L=8    ad=1.16  as=1.16  pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Comparison with iref2
* ----------------------------------------------------------------------------

* The four hold copies sink from the iref2 line itself, so the comparison
* needs no reference mirror. Each hold carries a quarter of its half-wave
* peak, and the four together equal iref2 at the target amplitude.

* Until the boost is latched off the line is a current comparator of its
* own. It swings between the rails, err rests at vr and the AGC integrator
* stays at its preset. With the trim below, the extra sinks on the line trip
* the latch when the holds read 9.2 uA. Each hold sees its phase once a
* cycle, so during the boosted growth (about 0.09 omega0) the holds lag the
* amplitude, and in the wakeup bench at typical the latch set with the
* envelope near 22 uA, just past the target.
XPRE   iref2 pdb   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26     $ line high in power-down
XTS1   tsd   ibd   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58     $ 8.75 uA with XTS2 to XTS5, until the latch
XTS2   tsd   ibd   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XTS3   tsd   ibd   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XTS4   tsd   ibd   tsh   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58     $ two units in series, 1.25 uA
XTS5   tsh   ibd   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XTSW   iref2 doneb tsd   vss sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* The holds read about 12 % low at typical (kick of the hold gate as the
* cell node falls, and droop between peaks), and the output copy carries
* about 4 % more than the detector copy reads. Five sixths of an ibd unit
* leave the reading 1.4 % to 1.8 % low over the corners, so the spread of
* the mismatch run sits inside 5 % either way.
XTR1   iref2 ibd   trm1  vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58     $ stacks of two and three units, 2.08 uA
XTR2   trm1  ibd   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XTR3   iref2 ibd   trm2  vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XTR4   trm2  ibd   trm3  vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XTR5   trm3  ibd   vss   vss sky130_fd_pr__nfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58

* Until then err is tied to vr and the err resistor is open, since vrb
* follows vr only through the filter of vrd and lags it by tens of mV for
* about 2 us while vr settles after enable. The line
* joins err about 0.4 us after the latch sets, once every hold has
* seen its phase at the landed amplitude. Joined at once, the lagging holds
* read low and the AGC drove the amplitude 30 % past the target. The
* difference current then flows through 15 kohm into vrb, 15 mV for each uA
* of held peak.
XSW    iref2 joinb err   vdd sky130_fd_pr__pfet_01v8 W=4    L=0.35 ad=1.16  as=1.16  pd=8.58 ps=8.58     $ L 0.35 keeps its leakage off err
XSR    err   join  vr    vdd sky130_fd_pr__pfet_01v8 W=1    L=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58     $ err on vr until joined
XSE    err   joinb ere   vdd sky130_fd_pr__pfet_01v8 W=32   L=0.35 ad=9.28  as=9.28  pd=64.58 ps=64.58   $ R_e open until joined, wide so it adds under 1 kohm
XRE    ere   vrb   vss   sky130_fd_pr__res_high_po W=0.35 L=15                                          $ 15 kohm
CWER   err   vss   20f                                                                                  $ estimated wire load

* ----------------------------------------------------------------------------
* Boost latch
* ----------------------------------------------------------------------------

* The latch sets once armed, when the comparison line falls or when no
* boost current arrives (boost_dis), and clears only in power-down. The arm
* delay keeps start-up transients on the line from setting it.
XAR1   arm   pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58     $ 0.42 uA into 0.2 pF, armed about 0.4 us after pd falls
XCAR   arm   vss   sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XAR2   arm   pd    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XABP   armb  arm   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XABN   armb  arm   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* boost present, a unit copy of the I_B diode against a small sink
XBP1   bp    ibb   vdd   vdd sky130_fd_pr__pfet_01v8 W=1.6  L=1    ad=0.464 as=0.464 pd=3.78 ps=3.78     $ 0.5 uA with boost
XBP2   bp    ibd   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42     $ about 0.1 uA
XBP3   bp    pd    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

* u = not (cmp and bp), with long devices on the analog line
XU1P   u     iref2 vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=1    ad=0.244 as=0.244 pd=2.26 ps=2.26
XU2P   u     bp    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XU1N   u     iref2 um    vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2N   um    bp    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* set = arm and u
XS1P   nset  arm   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS2P   nset  u     vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS1N   nset  arm   sm    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2N   sm    u     vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3P   set   nset  vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS3N   set   nset  vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* NOR latch, done = not (armb or doneb), doneb = not (set or done). It is
* held clear until armed, not only in power-down: released at the enable
* edge, it flipped on the edge of bp at typical, -20 C and 1.98 V in the
* 2 ns steps of the wakeup bench and dropped the boost.
XL1P   lm1   armb  vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL2P   done  doneb lm1   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL1N   done  armb  vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL2N   done  doneb vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL3P   lm2   set   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL4P   doneb done  lm2   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL3N   doneb set   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL4N   doneb done  vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* join delay, 0.42 uA into 0.2 pF from the latch edge
XJN1   jc    pbs   vdd   vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XJN2   join  doneb jc    vdd sky130_fd_pr__pfet_01v8 W=1    L=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
XCJN   join  vss   sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XJN3   join  doneb vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XJBP   joinb join  vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XJBN   joinb join  vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* joined, the AGC's preset release
XJOP   joined joinb vdd  vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XJON   joined joinb vss  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Boost
* ----------------------------------------------------------------------------

* I_B, two of ten units of the ibb diode. It flows into ibc until the latch
* sets and then stops. Keep it at two: with three, the envelope overshot
* further after the latch and the power-up wake-up missed 6 us.
XBB01  ibb   ibb   vdd   vdd sky130_fd_pr__pfet_01v8 W=1.6  L=1    ad=0.464 as=0.464 pd=3.78 ps=3.78     $ wide so the tail keeps saturation at slow_cold
XBB02  ibb   ibb   vdd   vdd sky130_fd_pr__pfet_01v8 W=1.6  L=1    ad=0.464 as=0.464 pd=3.78 ps=3.78
XBB03  ibb   ibb   vdd   vdd sky130_fd_pr__pfet_01v8 W=1.6  L=1    ad=0.464 as=0.464 pd=3.78 ps=3.78
XBB04  ibb   ibb   vdd   vdd sky130_fd_pr__pfet_01v8 W=1.6  L=1    ad=0.464 as=0.464 pd=3.78 ps=3.78
XBB05  ibb   ibb   vdd   vdd sky130_fd_pr__pfet_01v8 W=1.6  L=1    ad=0.464 as=0.464 pd=3.78 ps=3.78
XBB06  ibb   ibb   vdd   vdd sky130_fd_pr__pfet_01v8 W=1.6  L=1    ad=0.464 as=0.464 pd=3.78 ps=3.78
XBB07  ibb   ibb   vdd   vdd sky130_fd_pr__pfet_01v8 W=1.6  L=1    ad=0.464 as=0.464 pd=3.78 ps=3.78
XBB08  ibb   ibb   vdd   vdd sky130_fd_pr__pfet_01v8 W=1.6  L=1    ad=0.464 as=0.464 pd=3.78 ps=3.78
XBB09  ibb   ibb   vdd   vdd sky130_fd_pr__pfet_01v8 W=1.6  L=1    ad=0.464 as=0.464 pd=3.78 ps=3.78
XBB10  ibb   ibb   vdd   vdd sky130_fd_pr__pfet_01v8 W=1.6  L=1    ad=0.464 as=0.464 pd=3.78 ps=3.78
XBBZ   ibb   pdb   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBT1   bst   ibb   vdd   vdd sky130_fd_pr__pfet_01v8 W=1.6  L=1    ad=0.464 as=0.464 pd=3.78 ps=3.78     $ 1.0 uA
XBT2   bst   ibb   vdd   vdd sky130_fd_pr__pfet_01v8 W=1.6  L=1    ad=0.464 as=0.464 pd=3.78 ps=3.78
XSPR   ibc   done  bst   vdd sky130_fd_pr__pfet_01v8 W=4    L=0.35 ad=1.16  as=1.16  pd=8.58 ps=8.58     $ boost switch

* estimated wire loads on the bias and reference nets
CWRF   iref2 vss   20f                                                                                  $ estimated wire load
CWBB   ibb   vss   20f                                                                                  $ estimated wire load
CWBD   ibd   vss   20f                                                                                  $ estimated wire load
CWBC   ibc   vss   20f                                                                                  $ estimated wire load
CWVR   vr    vss   20f                                                                                  $ estimated wire load
CWJN   joined vss  10f                                                                                  $ estimated wire load

.ends droq_detector
