* ============================================================================
* droq_bias.spice : bias mirror bank, vr replica, enable and ready
* ============================================================================

.subckt droq_bias vdd vss en boost_dis iref ibf ibb iref2 ibd iba ibs vr pd ready kick iout_i iout_q

* ----------------------------------------------------------------------------
* Enable logic
* ----------------------------------------------------------------------------

* run = en and good, then pd
XL1P runb  en    vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ L 0.35 keeps power-down leakage at pA
XL1Q runb  good  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL1N runb  en    nand vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL1M nand  good  vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL2P run   runb  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL2N run   runb  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL3P pd    run   vdd vdd sky130_fd_pr__pfet_01v8 W=2    L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives every block
XL3N pd    run   vss vss sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost enable, high with run and boost_dis low
XL4P bor   boost_dis vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
XL5P bon   runb  bor vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
XL4N bon   boost_dis vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL5N bon   runb  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Ready delay, an eighth of a mirror unit charging a MIM capacitor. The small
* device keeps the drain swing of the delay node from kicking pgate. Size the
* capacitor for the early tail under mismatch, not for typical. At 0.46 pF one
* sample in thirty released the clamps 50 ns before typical, z rose 57 mV
* above vr within 50 ns and the envelope rang from 29.6 uA to 14.2 uA.
XDP  delay pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2    L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.6 uA, stops once delay reaches vdd
XDC  delay vss   sky130_fd_pr__cap_mim_m3_1 W=17 L=17                                             $ 0.59 pF
XDN  delay runb  vss vss sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reset in power-down

* ready gate, falls with en at once
XL7P delayb delay vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL7N delayb delay vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL8P rdor  delayb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
XL9P rdy   runb  rdor vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
XL8N rdy   delayb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL9N rdy   runb  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ready buffer
XL10P readyb rdy  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL10N readyb rdy  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL11P ready readyb vdd vdd sky130_fd_pr__pfet_01v8 W=2    L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL11N ready readyb vss vss sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kick buffer, separate so the kick edge does not load ready
XL12P kickb rdy   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL12N kickb rdy   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL13P kick  kickb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
XL13N kick  kickb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* settle window, from enable until ready has risen
XL14P stor  ready vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
XL15P settle runb  stor vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
XL14N settle ready vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL15N settle runb  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Supply-good detector
* ----------------------------------------------------------------------------

* run is held low until vdd is high enough for the core, so a supply ramp
* with en already high starts like an enable edge, with the holds, clamps and
* AGC preset all reset first. XGD compares 13/18 of vdd with its own Vsg at
* the current of an iref copy, which the bench feeds before vdd is up. The
* trip is about 1.56 V at ss and -20 C and 1.29 V at ff and 85 C. At sf and
* -20 C it lies above 1.62 V, so the block stays powered down at the lowest
* supply there. The divider only draws with en high.
* It is kept near 0.85 Mohm, because a 3.3 Mohm divider added 55 ns to the
* ready delay of every enable.
XGEP enb   en    vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGEN enb   en    vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* divider, eighteen 47 kohm segments, 2 uA with en high
XGR1  vdd   gd1   vss sky130_fd_pr__res_high_po W=0.35 L=50
XGR2  gd1   gd2   vss sky130_fd_pr__res_high_po W=0.35 L=50
XGR3  gd2   gd3   vss sky130_fd_pr__res_high_po W=0.35 L=50
XGR4  gd3   gd4   vss sky130_fd_pr__res_high_po W=0.35 L=50
XGR5  gd4   gd5   vss sky130_fd_pr__res_high_po W=0.35 L=50
XGR6  gd5   gd6   vss sky130_fd_pr__res_high_po W=0.35 L=50
XGR7  gd6   gd7   vss sky130_fd_pr__res_high_po W=0.35 L=50
XGR8  gd7   gd8   vss sky130_fd_pr__res_high_po W=0.35 L=50
XGR9  gd8   gd9   vss sky130_fd_pr__res_high_po W=0.35 L=50
XGR10 gd9   gd10  vss sky130_fd_pr__res_high_po W=0.35 L=50
XGR11 gd10  gd11  vss sky130_fd_pr__res_high_po W=0.35 L=50
XGR12 gd11  gd12  vss sky130_fd_pr__res_high_po W=0.35 L=50
XGR13 gd12  gtap  vss sky130_fd_pr__res_high_po W=0.35 L=50
XGR14 gtap  gd14  vss sky130_fd_pr__res_high_po W=0.35 L=50
XGR15 gd14  gd15  vss sky130_fd_pr__res_high_po W=0.35 L=50
XGR16 gd15  gd16  vss sky130_fd_pr__res_high_po W=0.35 L=50
XGR17 gd16  gd17  vss sky130_fd_pr__res_high_po W=0.35 L=50
XGR18 gd17  gfoot vss sky130_fd_pr__res_high_po W=0.35 L=50
XGF   gfoot en    vss vss sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold sense against an iref copy, and buffer
XGD   gsense gtap vdd vdd sky130_fd_pr__pfet_01v8 W=1    L=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XGK   gsense iref vss vss sky130_fd_pr__nfet_01v8 W=2    L=8    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 0.6 uA
XGIP  gsenseb gsense vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGIN  gsenseb gsense vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGJP  good  gsenseb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGJN  good  gsenseb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Reference mirror, NMOS side
* ----------------------------------------------------------------------------

* reference diode, never gated so the bench source, not vdd, feeds it in power-down
XR1  iref  iref  vss vss sky130_fd_pr__nfet_01v8 W=16   L=8    ad=4.64 as=4.64 pd=32.58 ps=32.58  $ two 5 uA units, L 8 for I_F matching
XR2  iref  iref  vss vss sky130_fd_pr__nfet_01v8 W=16   L=8    ad=4.64 as=4.64 pd=32.58 ps=32.58

* Legs are gated by drain switches, so iref keeps its gate charge through
* power-down and the mirror starts without a dip on the reference.

* PMOS feed leg, 10 uA. The cascode XCF holds the feed drains still, so the
* mirror no longer gains 2 % between 1.62 V and 1.98 V. XCB bypasses it
* until ready, while its gate line starts.
XSF  pgate run   fcas   vss sky130_fd_pr__nfet_01v8 W=2  L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCF  fcas  cgate fdrain vss sky130_fd_pr__nfet_01v8 W=4  L=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB  fcas  settle fdrain vss sky130_fd_pr__nfet_01v8 W=2  L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF1  fdrain iref vss vss sky130_fd_pr__nfet_01v8 W=16   L=8    ad=4.64 as=4.64 pd=32.58 ps=32.58
XF2  fdrain iref vss vss sky130_fd_pr__nfet_01v8 W=16   L=8    ad=4.64 as=4.64 pd=32.58 ps=32.58

* I_B sink, one unit against the two of I_F, off with boost_dis or in power-down
XSB  ibb   bon   bdrain vss sky130_fd_pr__nfet_01v8 W=2   L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1  bdrain iref vss vss sky130_fd_pr__nfet_01v8 W=16  L=8    ad=4.64 as=4.64 pd=32.58 ps=32.58

* ----------------------------------------------------------------------------
* Reference mirror, PMOS side
* ----------------------------------------------------------------------------

* PMOS diode and its power-down pull-up (unit W/L 16/4 at 5 uA)
XP1  pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58  $ L 4, not 2, halves this mirror's share of the I_F mismatch
XP2  pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XSP1 pgate run   vdd vdd sky130_fd_pr__pfet_01v8 W=1    L=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

* Feed cascode gate, from pgate and not from vr. On vr it starved the feed
* after a supply ramp, when ready rose with vr still at 0.67 V at slow_cold.
XCQ  cgate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2    L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.6 uA, an eighth of a unit
XCD  cgate cgate vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=15   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 1.08 to 1.14 V, keeps I_F within 0.6 % of the vr gate

* I_F, 15 uA less the XTK copy of XTC (5 uA), so 10 uA near 27 C
XO1  ibf   pgate vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XO2  ibf   pgate vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XO10 ibf   pgate vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58

* ----------------------------------------------------------------------------
* I_F temperature slope
* ----------------------------------------------------------------------------

* I_F is 10 uA from iref plus I_P - I_C. At fixed current the main loop gm
* falls about 0.2 %/K, so I_F must rise about 0.42 %/K. I_C (about 14 uA)
* is the weak-inversion Vgs of XTC across the XTRC string and falls with
* temperature. I_P (about 13.6 uA) is the Vgs difference of XTC and the eight
* XTP units across the XTRP string and rises. Both scale as 1/R, so the
* resistor corner scales the slope but not I_F near 27 C, where they cancel.

* I_C loop: XTC holds tref at its own Vgs through the follower XTF
XTQ   tgate pgate vdd  vdd sky130_fd_pr__pfet_01v8 W=16 L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58  $ one unit, 5 uA
XTC   tgate tref  vss  vss sky130_fd_pr__nfet_01v8 W=20 L=1    ad=5.8  as=5.8  pd=40.58 ps=40.58  $ weak inversion, about -0.7 mV/K
XTF   ibf   tgate tref vss sky130_fd_pr__nfet_01v8 W=40 L=0.5  ad=11.6 as=11.6 pd=80.58 ps=80.58  $ sinks I_C from ibf, low Vgs for headroom at 1.62 V
XTCC  tgate vss   sky130_fd_pr__cap_mim_m3_1 W=34 L=34                                                $ 2.3 pF, loop dominant pole
* Park tgate at vdd. The follower then overshoots tref for about 0.1 us at
* enable and XTC pulls tgate down to its level. Parked through a PMOS at vr,
* tgate stayed near 0 V at slow_cold, where vr is too low to pass, and the
* slope cell took 0.6 us to start.
XTPR  tgate run   vdd  vdd sky130_fd_pr__pfet_01v8 W=1  L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks tgate at vdd

* XTK copies XTC's 5 uA out of ibf. It stays off until tref is up, so I_C,
* which leads I_P while tref rises, never starves ibf at enable.
XTK   ibf   tref  vss  vss sky130_fd_pr__nfet_01v8 W=20 L=1    ad=5.8  as=5.8  pd=40.58 ps=40.58

* I_C resistor, thirty-two units. The 2.78 um units here and the 2.5 um
* units of XTRP set the slope that the L 1.5 main pair needs; their ratio
* keeps I_F near 10 uA at 27 C.
XTRC1  tref  tc1   vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC2  tc1   tc2   vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC3  tc2   tc3   vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC4  tc3   tc4   vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC5  tc4   tc5   vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC6  tc5   tc6   vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC7  tc6   tc7   vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC8  tc7   tc8   vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC9  tc8   tc9   vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC10 tc9   tc10  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC11 tc10  tc11  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC12 tc11  tc12  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC13 tc12  tc13  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC14 tc13  tc14  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC15 tc14  tc15  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC16 tc15  tc16  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC17 tc16  tc17  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC18 tc17  tc18  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC19 tc18  tc19  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC20 tc19  tc20  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC21 tc20  tc21  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC22 tc21  tc22  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC23 tc22  tc23  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC24 tc23  tc24  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC25 tc24  tc25  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC26 tc25  tc26  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC27 tc26  tc27  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC28 tc27  tc28  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC29 tc28  tc29  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC30 tc29  tc30  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC31 tc30  tc31  vss sky130_fd_pr__res_high_po W=1 L=2.78
XTRC32 tc31  vss   vss sky130_fd_pr__res_high_po W=1 L=2.78

* I_P, eight units of XTC on seven resistor units, copied 1:2 into ibf
XTP1  ptat  tref  psrc vss sky130_fd_pr__nfet_01v8 W=20 L=1    ad=5.8  as=5.8  pd=40.58 ps=40.58
XTP2  ptat  tref  psrc vss sky130_fd_pr__nfet_01v8 W=20 L=1    ad=5.8  as=5.8  pd=40.58 ps=40.58
XTP3  ptat  tref  psrc vss sky130_fd_pr__nfet_01v8 W=20 L=1    ad=5.8  as=5.8  pd=40.58 ps=40.58
XTP4  ptat  tref  psrc vss sky130_fd_pr__nfet_01v8 W=20 L=1    ad=5.8  as=5.8  pd=40.58 ps=40.58
XTP5  ptat  tref  psrc vss sky130_fd_pr__nfet_01v8 W=20 L=1    ad=5.8  as=5.8  pd=40.58 ps=40.58
XTP6  ptat  tref  psrc vss sky130_fd_pr__nfet_01v8 W=20 L=1    ad=5.8  as=5.8  pd=40.58 ps=40.58
XTP7  ptat  tref  psrc vss sky130_fd_pr__nfet_01v8 W=20 L=1    ad=5.8  as=5.8  pd=40.58 ps=40.58
XTP8  ptat  tref  psrc vss sky130_fd_pr__nfet_01v8 W=20 L=1    ad=5.8  as=5.8  pd=40.58 ps=40.58
XTRP1  psrc  pc1   vss sky130_fd_pr__res_high_po W=1 L=2.5
XTRP2  pc1   pc2   vss sky130_fd_pr__res_high_po W=1 L=2.5
XTRP3  pc2   pc3   vss sky130_fd_pr__res_high_po W=1 L=2.5
XTRP4  pc3   pc4   vss sky130_fd_pr__res_high_po W=1 L=2.5
XTRP5  pc4   pc5   vss sky130_fd_pr__res_high_po W=1 L=2.5
XTRP6  pc5   pc6   vss sky130_fd_pr__res_high_po W=1 L=2.5
XTRP7  pc6   vss   vss sky130_fd_pr__res_high_po W=1 L=2.5
XTD   ptat  ptat  psup vdd sky130_fd_pr__pfet_01v8 W=16 L=8    ad=4.64 as=4.64 pd=32.58 ps=32.58  $ L 8, its Vth mismatch reaches I_F twice over
XTO1  ibf   ptat  psup vdd sky130_fd_pr__pfet_01v8 W=16 L=8    ad=4.64 as=4.64 pd=32.58 ps=32.58
XTO2  ibf   ptat  psup vdd sky130_fd_pr__pfet_01v8 W=16 L=8    ad=4.64 as=4.64 pd=32.58 ps=32.58

* ptat is parked near its level in power-down, with the mirror's supply cut,
* so I_P follows tref within tens of ns at enable. Left to float near
* vdd - Vt, it lagged I_C by 0.1 to 0.2 us and starved ibf around ready.
XTS   psup  pd    vdd  vdd sky130_fd_pr__pfet_01v8 W=8  L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 19 uA at about 10 mV
XTPP  ptat  pd    dv8  vss sky130_fd_pr__nfet_01v8 W=1  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a third of vdd from the vr divider

* iref2, 20 uA
XO3  iref2 pgate vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XO4  iref2 pgate vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XO5  iref2 pgate vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XO6  iref2 pgate vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58

* ibd, 10 uA
XO7  ibd   pgate vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XO8  ibd   pgate vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58

* iba, 5 uA
XO9  iba   pgate vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58

* ----------------------------------------------------------------------------
* Slope copy for the AGC preset
* ----------------------------------------------------------------------------

* ibs is two reference units less the tref2 string current, about 3.4 uA
* near 27 C. It rises with temperature and is higher at the high resistor
* corner, as the balance I_C of the condition pairs is, and the AGC presets
* I_C from it and from iba.
XO11 ibs   pgate vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XO12 ibs   pgate vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58

* tref2 string current: a second follower near the current density of XTF
* holds tref2 at tref. Its own string keeps the copy off tref, so I_F and
* the slope loop do not see it.
XTF2  ibs   tgate tref2 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5  ad=5.8  as=5.8  pd=40.58 ps=40.58  $ half of XTF, 6.4 uA

* tref2 string, sixty-four units of 3.16 um
XTRS01 tref2 s1    vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS02 s1    s2    vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS03 s2    s3    vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS04 s3    s4    vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS05 s4    s5    vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS06 s5    s6    vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS07 s6    s7    vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS08 s7    s8    vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS09 s8    s9    vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS10 s9    s10   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS11 s10   s11   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS12 s11   s12   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS13 s12   s13   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS14 s13   s14   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS15 s14   s15   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS16 s15   s16   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS17 s16   s17   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS18 s17   s18   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS19 s18   s19   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS20 s19   s20   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS21 s20   s21   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS22 s21   s22   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS23 s22   s23   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS24 s23   s24   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS25 s24   s25   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS26 s25   s26   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS27 s26   s27   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS28 s27   s28   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS29 s28   s29   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS30 s29   s30   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS31 s30   s31   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS32 s31   s32   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS33 s32   s33   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS34 s33   s34   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS35 s34   s35   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS36 s35   s36   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS37 s36   s37   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS38 s37   s38   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS39 s38   s39   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS40 s39   s40   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS41 s40   s41   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS42 s41   s42   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS43 s42   s43   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS44 s43   s44   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS45 s44   s45   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS46 s45   s46   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS47 s46   s47   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS48 s47   s48   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS49 s48   s49   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS50 s49   s50   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS51 s50   s51   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS52 s51   s52   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS53 s52   s53   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS54 s53   s54   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS55 s54   s55   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS56 s55   s56   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS57 s56   s57   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS58 s57   s58   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS59 s58   s59   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS60 s59   s60   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS61 s60   s61   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS62 s61   s62   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS63 s62   s63   vss sky130_fd_pr__res_high_po W=1 L=3.16
XTRS64 s63   vss   vss sky130_fd_pr__res_high_po W=1 L=3.16

* ----------------------------------------------------------------------------
* vr replica
* ----------------------------------------------------------------------------

* Two copies of the core's input device at 12.5 uA each halve the output
* impedance. The triode device under each takes the place of the core's tail
* at about 0.4 V, and its gate at vr cancels most of the threshold shift over
* the corners.
XV1  vmain pfeed vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 25 uA feed
XV2  vmain pfeed vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XV3  vmain pfeed vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XV4  vmain pfeed vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XV5  vmain pfeed vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XA1  vmain vmain tail vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2  vmain vmain tail vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1  tail  vmain foot vss sky130_fd_pr__nfet_01v8 W=1    L=3    ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2  tail  vmain foot vss sky130_fd_pr__nfet_01v8 W=1    L=3    ad=0.29 as=0.29 pd=2.58 ps=2.58
XVS  foot  run   vss  vss sky130_fd_pr__nfet_01v8 W=8    L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The replica is fed from a filtered copy of pgate. vr sets the DC level of
* the z nodes, and fed directly it moved 11 mV within 0.3 us on a 5 % step
* of iref, which kicked the oscillation like a charge on z of about 12 % of
* its amplitude. Through the filter (about 2.6 us) vr drifts to its new level
* without exciting the oscillation. The bypass is closed from enable until
* ready, so the feed starts with pgate.
XRFD pgate pfeed vss sky130_fd_pr__res_high_po W=0.35 L=440                                          $ 440 kohm
XCFD1 pfeed vdd  sky130_fd_pr__cap_mim_m3_1 W=33.5 L=33.5                                             $ 2.25 pF unit, to vdd like the sources
XCFD2 pfeed vdd  sky130_fd_pr__cap_mim_m3_1 W=33.5 L=33.5
XFBN pgate settle  pfeed vss sky130_fd_pr__nfet_01v8 W=2  L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ filter bypass until ready
XFBP pgate settleb pfeed vdd sky130_fd_pr__pfet_01v8 W=2  L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The replica joins vr only once its feed is up, so the held vr sees no dip
* or bump while the gate lines start.
XVJ  vr    senseb vmain vdd sky130_fd_pr__pfet_01v8 W=8  L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* feed sense, trips at about 65 % of the unit current
XFS1 sense pfeed vdd vdd sky130_fd_pr__pfet_01v8 W=2    L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS2 sense iref  vss vss sky130_fd_pr__nfet_01v8 W=1.3  L=8    ad=0.38 as=0.38 pd=3.18 ps=3.18
XFS3 sense runb  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL17P senseb sense vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL17N senseb sense vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Start-up pull-down. It drags pgate from vdd until the feed sense trips, so
* the long-channel gate line settles in tens of ns.
XK1  pgate senseb kmid  vss sky130_fd_pr__nfet_01v8 W=2    L=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2  kmid  run    vss   vss sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vr decoupling
XVC  vr    vss   sky130_fd_pr__cap_mim_m3_1 W=31 L=31   $ 2 pF, holds vr through the boost turn-off

* ----------------------------------------------------------------------------
* vr settle boost
* ----------------------------------------------------------------------------

* Six more copies at the same current density, on only between enable and
* ready, move the two 10 pF z nodes to the replica level before the clamps
* open. Their feed gate line is switched onto pgate, not fed from a leg of its
* own, because a leg drain switching on iref kicked every mirror output. The
* unit joins vr with the main replica and is cut off by one switch as settle
* falls, so no current step reaches vr.
XSG  pgate settle pgs  vss sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass switch, gate line only
XSP2 pgs   settle vdd vdd sky130_fd_pr__pfet_01v8 W=4    L=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
XW1   vboost pgs  vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XW2   vboost pgs  vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XW3   vboost pgs  vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XW4   vboost pgs  vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XW5   vboost pgs  vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XW6   vboost pgs  vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XW7   vboost pgs  vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XW8   vboost pgs  vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XW9   vboost pgs  vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XW10  vboost pgs  vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XW11  vboost pgs  vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XW12  vboost pgs  vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XW13  vboost pgs  vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XW14  vboost pgs  vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XW15  vboost pgs  vdd vdd sky130_fd_pr__pfet_01v8 W=16   L=4    ad=4.64 as=4.64 pd=32.58 ps=32.58
XBA1 vboost vboost btail vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XBA2 vboost vboost btail vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XBA3 vboost vboost btail vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XBA4 vboost vboost btail vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XBA5 vboost vboost btail vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XBA6 vboost vboost btail vss sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XBT1 btail vboost bfoot vss sky130_fd_pr__nfet_01v8 W=1    L=3    ad=0.29 as=0.29 pd=2.58 ps=2.58
XBT2 btail vboost bfoot vss sky130_fd_pr__nfet_01v8 W=1    L=3    ad=0.29 as=0.29 pd=2.58 ps=2.58
XBT3 btail vboost bfoot vss sky130_fd_pr__nfet_01v8 W=1    L=3    ad=0.29 as=0.29 pd=2.58 ps=2.58
XBT4 btail vboost bfoot vss sky130_fd_pr__nfet_01v8 W=1    L=3    ad=0.29 as=0.29 pd=2.58 ps=2.58
XBT5 btail vboost bfoot vss sky130_fd_pr__nfet_01v8 W=1    L=3    ad=0.29 as=0.29 pd=2.58 ps=2.58
XBT6 btail vboost bfoot vss sky130_fd_pr__nfet_01v8 W=1    L=3    ad=0.29 as=0.29 pd=2.58 ps=2.58
XBS  bfoot settle vss  vss sky130_fd_pr__nfet_01v8 W=24   L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ same drop per copy as XVS

* boost join, on while settle is high and the feed is up
XL19P bjoinb settle vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL20P bjoinb sense  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL19N bjoinb settle bjm vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL20N bjm    sense  vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBJ  vr    bjoinb vboost vdd sky130_fd_pr__pfet_01v8 W=8  L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Discharge of the boost node once settle falls. Left floating, the node was
* kicked above vdd by the feed and the join edge, and the join switch leaked
* it back into vr.
XL21P settleb settle vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL21N settleb settle vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBD  vboost settleb vss vss sky130_fd_pr__nfet_01v8 W=1   L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* vr power-down divider (twelve 400 kohm segments, 4.8 Mohm)
* ----------------------------------------------------------------------------

* Left ungated on purpose. It is the one branch that holds vr, and with it the
* clamped z nodes, near the operating level between bursts.
XDV1  vdd  dv1  vss sky130_fd_pr__res_high_po W=0.35 L=400
XDV2  dv1  dv2  vss sky130_fd_pr__res_high_po W=0.35 L=400
XDV3  dv2  dv3  vss sky130_fd_pr__res_high_po W=0.35 L=400
XDV4  dv3  vr   vss sky130_fd_pr__res_high_po W=0.35 L=400
XDV5  vr   dv5  vss sky130_fd_pr__res_high_po W=0.35 L=400
XDV6  dv5  dv6  vss sky130_fd_pr__res_high_po W=0.35 L=400
XDV7  dv6  dv7  vss sky130_fd_pr__res_high_po W=0.35 L=400
XDV8  dv7  dv8  vss sky130_fd_pr__res_high_po W=0.35 L=400
XDV9  dv8  dv9  vss sky130_fd_pr__res_high_po W=0.35 L=400
XDV10 dv9  dv10 vss sky130_fd_pr__res_high_po W=0.35 L=400
XDV11 dv10 dv11 vss sky130_fd_pr__res_high_po W=0.35 L=400
XDV12 dv11 vss  vss sky130_fd_pr__res_high_po W=0.35 L=400

* ----------------------------------------------------------------------------
* Output DC level
* ----------------------------------------------------------------------------

* Kept connected in power-down, so the electrode capacitor stays near the held
* vr between bursts and the next burst starts without a DC step. The output
* copies' mismatch leaves about 1.1 uA sigma of DC current, so the resistor
* is held near 50 kohm to keep the settled level inside the copies'
* compliance; it takes about 2.5 % of the signal current.
XDI  iout_i vo  vss sky130_fd_pr__res_high_po W=0.35 L=50   $ 51 kohm at typical
XDQ  iout_q vo  vss sky130_fd_pr__res_high_po W=0.35 L=50

* Return the output resistors through a filter, not into vr. Their 2 MHz
* current of about 0.75 uA each put 3 mV of ripple on vr and 1.7 deg of
* quadrature error at typical. The filter takes it to a few tenths of a mV,
* and the output DC currents move vo by 30 mV sigma.
XRO  vr     vo  vss sky130_fd_pr__res_high_po W=0.35 L=20   $ 21 kohm
XCO1 vo     vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31         $ ten 2 pF units, 20 pF
XCO2 vo     vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XCO3 vo     vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XCO4 vo     vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XCO5 vo     vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XCO6 vo     vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XCO7 vo     vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XCO8 vo     vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XCO9 vo     vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31
XCO10 vo    vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

CW1   en     vss 20f   $ estimated wire load
CW2   iref   vss 20f   $ estimated wire load
CW3   pgate  vss 30f   $ estimated wire load
CW4   ibf    vss 50f   $ estimated wire load
CW5   ibb    vss 50f   $ estimated wire load
CW6   iref2  vss 50f   $ estimated wire load
CW7   ibd    vss 50f   $ estimated wire load
CW8  iba    vss 50f   $ estimated wire load
CW9  vr     vss 100f  $ estimated wire load
CW10 pd     vss 100f  $ estimated wire load
CW11 ready  vss 50f   $ estimated wire load
CW12 kick   vss 20f   $ estimated wire load
CW13 boost_dis vss 20f  $ estimated wire load
CW14 pgs    vss 20f   $ estimated wire load
CW15 tref   vss 30f   $ estimated wire load
CW16 ptat   vss 30f   $ estimated wire load
CW17 pfeed  vss 30f   $ estimated wire load
CW18 ibs    vss 50f   $ estimated wire load
CW19 tref2  vss 30f   $ estimated wire load

.ends droq_bias
