* ============================================================================
* droq_detector.spice : peak-to-peak amplitude detector and boost steering
* ============================================================================

.subckt droq_detector vdd vss zd_i zd_q iref2 ibb ibd err ibc vr pd

* Each zd input is held near vr by a class-AB current follower. Its PMOS
* output carries the negative half of the zd current and its NMOS output the
* positive half, and each half is copied at 1/4 into its own peak hold. The
* four holds (positive and negative of I and of Q) are summed against iref2,
* so the reading is (A_i + A_q)/2 taken peak to peak. A DC offset on an input
* adds to one half and subtracts from the other, so it cancels without a DC
* loop, and quadrature does not matter because each phase is held on its own.
* Every ratioed device is a repeated unit of one width: nf fingers and mixed
* widths move the ratio by up to 16 % between the sign-off corners.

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

* Droop bias, four units shared by sixteen droop devices. A quarter of this
* droop left the holds far above a falling amplitude after an overshoot, and
* the AGC then pulled the oscillation down to half its target.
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
XDXI   dxi   dxi   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58   $ NMOS mirror unit
XDRI   dri   dri   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58

* positive half, eight units under a cascode at vr
XNCI1  nki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58   $ x8, 34 uA maximum
XNCI2  nki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCI3  nki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCI4  nki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCI5  nki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCI6  nki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCI7  nki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCI8  nki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKI1  zd_i  vrd    nki   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58   $ cascode gives the copy the same drain voltage
XNKI2  zd_i  vrd    nki   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKI3  zd_i  vrd    nki   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKI4  zd_i  vrd    nki   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKI5  zd_i  vrd    nki   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKI6  zd_i  vrd    nki   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKI7  zd_i  vrd    nki   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKI8  zd_i  vrd    nki   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58

* negative half, x2 then x4 through a PMOS diode
XEXIA  pgi   dxi   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XEXIB  pgi   dxi   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XPGI   pgi   pgi   vdd   vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.5  ad=0.798 as=0.798 pd=6.08 ps=6.08   $ carries 1/4 of the output, keeps its pole high
XPGIZ  pgi   pdb   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPSIA  zd_i  pgi   vdd   vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.5  ad=0.798 as=0.798 pd=6.08 ps=6.08   $ x4, 0.35 V of Vsd is enough at slow_cold
XPSIB  zd_i  pgi   vdd   vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.5  ad=0.798 as=0.798 pd=6.08 ps=6.08
XPSIC  zd_i  pgi   vdd   vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.5  ad=0.798 as=0.798 pd=6.08 ps=6.08
XPSID  zd_i  pgi   vdd   vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.5  ad=0.798 as=0.798 pd=6.08 ps=6.08

* Loop compensation. The input node integrates on the MIM capacitor, and the
* series resistor adds the zero that damps the low-current mirror poles.
XCCI   cci   vss   sky130_fd_pr__cap_mim_m3_1 W=40 L=40                                                $ 3.2 pF
XRCI   zd_i  cci   vss   sky130_fd_pr__res_high_po W=0.69 L=2                                           $ 1.5 kohm
CWZI   zd_i  vss   50f                                                                                  $ estimated wire load

* quarter copies for the two holds
XCNI   vni   pgi   vdd   vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.5  ad=0.798 as=0.798 pd=6.08 ps=6.08   $ 1/4 of the negative half
XCPIA  cki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58   $ 1/4 of the positive half
XCPIB  cki   dri   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XCKIA  pfi   vrd    cki   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XCKIB  pfi   vrd    cki   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XPFIA  pfi   pfi   vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58   $ wide and long so the flip holds 1 %
XPFIB  pfi   pfi   vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XPFIC  pfi   pfi   vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XPFID  pfi   pfi   vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XPFIZ  pfi   pdb   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFCIA  vpi   pfi   vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XFCIB  vpi   pfi   vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XFCIC  vpi   pfi   vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XFCID  vpi   pfi   vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58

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
XDXQ   dxq   dxq   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XDRQ   drq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58

XNCQ1  nkq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCQ2  nkq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCQ3  nkq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCQ4  nkq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCQ5  nkq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCQ6  nkq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCQ7  nkq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCQ8  nkq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKQ1  zd_q  vrd    nkq   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKQ2  zd_q  vrd    nkq   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKQ3  zd_q  vrd    nkq   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKQ4  zd_q  vrd    nkq   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKQ5  zd_q  vrd    nkq   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKQ6  zd_q  vrd    nkq   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKQ7  zd_q  vrd    nkq   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNKQ8  zd_q  vrd    nkq   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58

XEXQA  pgq   dxq   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XEXQB  pgq   dxq   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XPGQ   pgq   pgq   vdd   vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.5  ad=0.798 as=0.798 pd=6.08 ps=6.08
XPGQZ  pgq   pdb   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPSQA  zd_q  pgq   vdd   vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.5  ad=0.798 as=0.798 pd=6.08 ps=6.08
XPSQB  zd_q  pgq   vdd   vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.5  ad=0.798 as=0.798 pd=6.08 ps=6.08
XPSQC  zd_q  pgq   vdd   vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.5  ad=0.798 as=0.798 pd=6.08 ps=6.08
XPSQD  zd_q  pgq   vdd   vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.5  ad=0.798 as=0.798 pd=6.08 ps=6.08

XCCQ   ccq   vss   sky130_fd_pr__cap_mim_m3_1 W=40 L=40
XRCQ   zd_q  ccq   vss   sky130_fd_pr__res_high_po W=0.69 L=2
CWZQ   zd_q  vss   50f                                                                                  $ estimated wire load

XCNQ   vnq   pgq   vdd   vdd sky130_fd_pr__pfet_01v8 W=2.75 L=0.5  ad=0.798 as=0.798 pd=6.08 ps=6.08
XCPQA  ckq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XCPQB  ckq   drq   vss   vss sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XCKQA  pfq   vrd    ckq   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XCKQB  pfq   vrd    ckq   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XPFQA  pfq   pfq   vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XPFQB  pfq   pfq   vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XPFQC  pfq   pfq   vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XPFQD  pfq   pfq   vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XPFQZ  pfq   pdb   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFCQA  vpq   pfq   vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XFCQB  vpq   pfq   vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XFCQC  vpq   pfq   vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XFCQD  vpq   pfq   vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Peak holds
* ----------------------------------------------------------------------------

* The hold device sinks from the cell node and the PMOS common gate passes
* only the excess into the hold capacitor. The common gate sits at vss with
* its body at vdd, so it stays off in reverse with 0.25 V to spare at
* fast_hot. The hold device is eight narrow units to keep its gate area, and
* so the triode-region kick into the hold, small.

* positive half, I
XHPI1  vpi   hpi   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42   $ hold unit, 0.62 uA at 20 uA
XHPI2  vpi   hpi   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHPI3  vpi   hpi   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHPI4  vpi   hpi   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHPI5  vpi   hpi   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHPI6  vpi   hpi   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHPI7  vpi   hpi   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHPI8  vpi   hpi   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XQPI   hpi   vss   vpi   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ one-way charger
XCHPI  hpi   vss   sky130_fd_pr__cap_mim_m3_1 W=31 L=31                                                $ 2 pF
XDPI   hpi   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42   $ droop about 25 nA, follows a 15 % drop in 1 us
XZPI   hpi   pd    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ reset
XOPI   err   hpi   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42   $ 1/8 of the hold into err

* negative half, I
XHNI1  vni   hni   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHNI2  vni   hni   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHNI3  vni   hni   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHNI4  vni   hni   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHNI5  vni   hni   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHNI6  vni   hni   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHNI7  vni   hni   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHNI8  vni   hni   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XQNI   hni   vss   vni   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XCHNI  hni   vss   sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XDNI   hni   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XZNI   hni   pd    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XONI   err   hni   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42

* positive half, Q
XHPQ1  vpq   hpq   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHPQ2  vpq   hpq   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHPQ3  vpq   hpq   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHPQ4  vpq   hpq   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHPQ5  vpq   hpq   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHPQ6  vpq   hpq   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHPQ7  vpq   hpq   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHPQ8  vpq   hpq   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XQPQ   hpq   vss   vpq   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XCHPQ  hpq   vss   sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XDPQ   hpq   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XZPQ   hpq   pd    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XOPQ   err   hpq   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42

* negative half, Q
XHNQ1  vnq   hnq   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHNQ2  vnq   hnq   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHNQ3  vnq   hnq   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHNQ4  vnq   hnq   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHNQ5  vnq   hnq   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHNQ6  vnq   hnq   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHNQ7  vnq   hnq   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XHNQ8  vnq   hnq   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XQNQ   hnq   vss   vnq   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XCHNQ  hnq   vss   sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XDNQ   hnq   ndr   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42
XZNQ   hnq   pd    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XONQ   err   hnq   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Comparison with iref2
* ----------------------------------------------------------------------------

* The held peaks read about 7 % low at typical (charge to lift a cell node
* and droop between peaks) and the AGC settles with err about 14 mV above
* vr, so the reference copy is trimmed to 0.9 of 1/8.
XRD1   iref2 iref2 vss   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58   $ eight units, 2.5 uA each
XRD2   iref2 iref2 vss   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XRD3   iref2 iref2 vss   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XRD4   iref2 iref2 vss   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XRD5   iref2 iref2 vss   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XRD6   iref2 iref2 vss   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XRD7   iref2 iref2 vss   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XRD8   iref2 iref2 vss   vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XRC    rp    iref2 vss   vss sky130_fd_pr__nfet_01v8 W=0.9  L=2    ad=0.261 as=0.261 pd=2.38 ps=2.38   $ droop and offset trim, 2.25 uA
XRPA   rp    rp    vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XRPB   rp    rp    vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XRPC   rp    rp    vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XRPD   rp    rp    vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XRPZ   rp    pdb   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XROA   err   rp    vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XROB   err   rp    vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XROC   err   rp    vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
XROD   err   rp    vdd   vdd sky130_fd_pr__pfet_01v8 W=2    L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58

* The difference current flows into vr through 0.3 Mohm, so err crosses vr
* at the target at every corner. vr carries at most about 0.5 uA, and only
* while the amplitude is far from the target.
XRE    err   vr    vss   sky130_fd_pr__res_high_po W=0.35 L=300                                         $ 0.3 Mohm, about 30 mV per uA of peak
CWER   err   vss   20f                                                                                  $ estimated wire load

* ----------------------------------------------------------------------------
* Boost steering
* ----------------------------------------------------------------------------

* I_B mirror at 0.3, so the boosted growth stays near 0.07 omega0
XBBD1  ibb   ibb   vdd   vdd sky130_fd_pr__pfet_01v8 W=8    L=1    ad=2.32  as=2.32  pd=16.58 ps=16.58 $ wide so the tail keeps saturation at slow_cold
XBBD2  ibb   ibb   vdd   vdd sky130_fd_pr__pfet_01v8 W=8    L=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XBBZ   ibb   pdb   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBBT   bst   ibb   vdd   vdd sky130_fd_pr__pfet_01v8 W=4.8  L=1    ad=1.39  as=1.39  pd=10.18 ps=10.18 $ 1.5 uA

* Level shifters. The vr shifter is stronger so the steering centre falls
* near err = vr + 220 mV, about 13 uA, and the boost is off at the target.
XSEF   vdd   err   sle   vss sky130_fd_pr__nfet_01v8 W=0.42 L=8    ad=0.122 as=0.122 pd=1.42 ps=1.42   $ long, drops 0.9 V for tail headroom
XSEI   sle   ibd   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=2    ad=0.122 as=0.122 pd=1.42 ps=1.42   $ 0.5 uA
XSRF1  vdd   vrd    slr   vss sky130_fd_pr__nfet_01v8 W=1.2  L=8    ad=0.348 as=0.348 pd=2.98 ps=2.98   $ three units against one
XSRF2  vdd   vrd    slr   vss sky130_fd_pr__nfet_01v8 W=1.2  L=8    ad=0.348 as=0.348 pd=2.98 ps=2.98
XSRF3  vdd   vrd    slr   vss sky130_fd_pr__nfet_01v8 W=1.2  L=8    ad=0.348 as=0.348 pd=2.98 ps=2.98
XSRI   slr   ibd   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=2    ad=0.122 as=0.122 pd=1.42 ps=1.42

* Steering pair, boost to ibc when err is high. The source resistors spread
* the steering from the target down to about a third of it, because a sharp
* boost edge and the peak holds' lag made the amplitude loop ring.
XSPE   vss   sle   bse   vdd sky130_fd_pr__pfet_01v8 W=40   L=0.35 ad=11.6  as=11.6  pd=80.58 ps=80.58
XSPR   ibc   slr   bsr   vdd sky130_fd_pr__pfet_01v8 W=40   L=0.35 ad=11.6  as=11.6  pd=80.58 ps=80.58
XRSE   bst   bse   vss   sky130_fd_pr__res_high_po W=1    L=45                                            $ 15 kohm
XRSR   bst   bsr   vss   sky130_fd_pr__res_high_po W=1    L=45

* estimated wire loads on the bias and reference nets
CWRF   iref2 vss   20f                                                                                  $ estimated wire load
CWBB   ibb   vss   20f                                                                                  $ estimated wire load
CWBD   ibd   vss   20f                                                                                  $ estimated wire load
CWBC   ibc   vss   20f                                                                                  $ estimated wire load
CWVR   vr    vss   20f                                                                                  $ estimated wire load

.ends droq_detector
