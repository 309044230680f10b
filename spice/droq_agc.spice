* ============================================================================
* droq_agc.spice : AGC integrator setting the condition current
* ============================================================================

.subckt droq_agc vdd vss err ibc iba ibs vr ready joined pd

* ----------------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------------

* pdb = not pd
XMI1P pdb    pd     vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ L 0.35 for power-down leakage
XMI1N pdb    pd     vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold = not ready
XMI2P hold   ready  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI2N hold   ready  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* readyd, one stage later
XMI3P readyd hold   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI3N readyd hold   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The preset holds until joined, 0.4 to 0.6 us after the boost latch, not
* only until ready, so I_C stays at its preset through the boosted growth.
* Released at ready, the wake-up read 4.69 us at slow_cold and 3.64 us at
* fast_hot, against 2.97 us and 3.40 us.

* preset = not joined, then joinedd and presetd one and two stages later
XMI5P preset  joined  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI5N preset  joined  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI6P joinedd preset  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI6N joinedd preset  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI7P presetd joinedd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI7N presetd joinedd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Bias from iba
* ----------------------------------------------------------------------------

* iba diode, four units
XMBA   iba    iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 1.25 uA a unit
XMBB   iba    iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMBC   iba    iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMBD   iba    iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMB2   iba    pd     vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42  $ holds every mirror off in power-down

* top bias, one unit into five PMOS units
XMB3   vbp    iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMB41  vbp    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 0.25 uA a unit
XMB42  vbp    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMB43  vbp    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMB44  vbp    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMB45  vbp    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMB5   vbp    pdb    vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12  as=0.12  pd=1.42  ps=1.42

* cascode bias, narrow long diode
XMB6   vcp    iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMB71  vcp    vcp    vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=5    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ Vsg 0.3 V above the cascodes, also sets the I_C ceiling
XMB72  vcp    vcp    vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=5    ad=0.122 as=0.122 pd=1.42  ps=1.42
XMB8   vcp    pdb    vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12  as=0.12  pd=1.42  ps=1.42

* ibs diode, one long unit, so that ibs sits 0.2 V or more above tref and
* XTF2 in droq_bias stays saturated
XMBS1  ibs    ibs    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 3.4 uA near 27 C
XMBS2  ibs    pd     vss    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

* tail reference, one PMOS unit into five tail units
XMB9   tref   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMT01  tref   tref   vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 50 nA a unit
XMT02  tref   tref   vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMT03  tref   tref   vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMT04  tref   tref   vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMT05  tref   tref   vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29  as=0.29  pd=2.58  ps=2.58

* fold source bias, three tail units into four PMOS units
XMF1   vbf    tref   vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMF2   vbf    tref   vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMF3   vbf    tref   vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMG1   vbf    vbf    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 37.5 nA a unit
XMG2   vbf    vbf    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=8    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMG3   vbf    vbf    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=8    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMG4   vbf    vbf    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=8    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMGZ   vbf    pdb    vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12  as=0.12  pd=1.42  ps=1.42

* The tail and fold lines carry tens of nA on about 0.5 pF each, which
* would take microseconds to settle from power-down. Until ready, four
* more PMOS units feed the tail line and four iba units pull the fold line.
XMTB1  tb     vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMTB2  tb     vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMTB3  tb     vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMTB4  tb     vbp    vdd    vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMTS   tref   readyd tb     vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMFB1  fbs    iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMFB2  fbs    iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMFB3  fbs    iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMFB4  fbs    iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMFS   vbf    hold   fbs    vss  sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* OTA, folded cascode
* ----------------------------------------------------------------------------

* The fold sources carry 0.75 of the 50 nA tail, so their mismatch counts
* for little against the input pair. The inputs sit near 1.2 V, which
* leaves no room for a mirror load on the input drains at 1.62 V.

* input pair, weak inversion
XM0    tail   tref   vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ one tail unit, 50 nA
XM1    fa     vr     tail   vss  sky130_fd_pr__nfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ area for offset
XM2    fb     err    tail   vss  sky130_fd_pr__nfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

* fold sources and cascodes
XM3    fa     vbf    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=8    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ long, low gm/Id
XM4    fb     vbf    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=8    ad=0.58  as=0.58  pd=4.58  ps=4.58
XM5    fc     vcp    fa     vdd  sky130_fd_pr__pfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
XM6    ctl    vcp    fb     vdd  sky130_fd_pr__pfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58  ps=2.58

* The bottom mirror returns to vcp instead of vss, so ctl cannot fall below
* vcp. vcp sits a little more than one PMOS Vsg below vdd at every corner,
* which caps I_C well above its balance without integrator wind-up. Its
* devices are small because they run at 12 nA and their pole must stay well
* above the loop crossover.
XM7    fc     fc     vcp    vss  sky130_fd_pr__nfet_01v8 W=0.5  L=2    ad=0.145 as=0.145 pd=1.58  ps=1.58
XM8    ctl    fc     vcp    vss  sky130_fd_pr__nfet_01v8 W=0.5  L=2    ad=0.145 as=0.145 pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Integrator and output
* ----------------------------------------------------------------------------

* The zero sits near 0.46 Mrad/s, a third of the amplitude loop crossover.
* Hold C_agc near 4.9 pF. At 4.5 pF the loop margin read 44.6 deg at
* slow_cold, and at 5.4 pF the step overshoot there read 36 %.
* C_agc returns to vdd so that a supply step moves the gate with the source.
XRZ    ctl    cap    vss  sky130_fd_pr__res_high_po W=0.35 L=440                                          $ 440 kohm
XCA1   cap    vdd         sky130_fd_pr__cap_mim_m3_1 W=35.1 L=35.1                                        $ 2.46 pF unit
XCA2   cap    vdd         sky130_fd_pr__cap_mim_m3_1 W=35.1 L=35.1
XMP1   ctl    pdb    vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12  as=0.12  pd=1.42  ps=1.42  $ I_C off in power-down

* I_C source. The cascode gives XMO the drain voltage of its copies, so the
* preset moves only 3 to 4 % from 1.62 V to 1.98 V. Its gate sits at vss,
* so the cascode's own Vsg, about 1.2 V at ss and -20 C, leaves XMO 0.4 V
* of Vsd at 1.62 V without a bias line that would have to settle inside
* the preset.
XMO    mo     ctl    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ W/L 4/2 for a 2 % copy, 3.6 uA ceiling at ss, 1.62 V, -20 C
XMOC   ibc    vss    mo     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ cascode

* ----------------------------------------------------------------------------
* Preset replica
* ----------------------------------------------------------------------------

* The balance I_C rises 21 to 33 % from -20 C to 85 C and is about 20 %
* higher at ss than at ff. Fourteen iba units give the flat part of the
* sink and six ibs units the part that follows the balance, together about
* 38 uA near 27 C into twenty-four cascoded copies of XMO. The preset then
* lies within -2 % and +13 % of the balance at the corners and crossings,
* highest at 1.98 V. A sink of iba units alone fell 26 % short of the
* balance at ss, 85 C and 1.62 V. The sink slews C_agc from vdd to the
* preset within about 0.27 us of the bias coming up.
XMS01  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 17.5 uA
XMS02  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS03  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS04  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS05  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS06  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS07  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS08  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS09  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS10  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS11  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS12  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS13  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS14  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQ01  sink   ibs    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 20 uA near 27 C
XMQ02  sink   ibs    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQ03  sink   ibs    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQ04  sink   ibs    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQ05  sink   ibs    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQ06  sink   ibs    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMR01  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ copies of XMO
XMR02  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR03  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR04  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR05  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR06  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR07  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR08  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR09  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR10  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR11  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR12  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR13  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR14  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR15  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR16  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR17  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR18  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR19  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR20  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR21  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR22  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR23  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMR24  rm     rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMRC01 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ copies of XMOC
XMRC02 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC03 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC04 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC05 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC06 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC07 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC08 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC09 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC10 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC11 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC12 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC13 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC14 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC15 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC16 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC17 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC18 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC19 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC20 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC21 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC22 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC23 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRC24 rep    vss    rm     vdd  sky130_fd_pr__pfet_01v8 W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* The sink opens one inverter after the transmission gate, so the replica
* still carries its full current when C_agc is let go.
XMS1   rep    presetd sink  vss  sky130_fd_pr__nfet_01v8 W=6    L=0.15 ad=1.74  as=1.74  pd=12.6  ps=12.6   $ 38 uA near 27 C
XMTN   rep    preset cap    vss  sky130_fd_pr__nfet_01v8 W=10   L=0.15 ad=2.9   as=2.9   pd=20.6  ps=20.6   $ wide, the slew current passes here
XMTP   rep    joinedd cap   vdd  sky130_fd_pr__pfet_01v8 W=10   L=0.35 ad=2.9   as=2.9   pd=20.6  ps=20.6

* The small pair on ctl takes the OTA current during the preset, so the
* zero resistor carries none and I_C equals the preset whatever err does.
XMUN   rep    preset ctl    vss  sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMUP   rep    joinedd ctl   vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

CW1    err    vss    20f
CW2    vr     vss    20f
CW3    ibc    vss    30f
CW4    iba    vss    20f
CW10   ibs    vss    20f
CW12   mo     vss    5f
CW13   rm     vss    20f
CW5    ready  vss    10f
CW14   joined vss    10f
CW6    pd     vss    10f
CW7    vbp    vss    10f
CW8    vcp    vss    10f
CW9    vbf    vss    10f

.ends droq_agc
