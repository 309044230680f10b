* ============================================================================
* droq_agc.spice : AGC integrator setting the condition current
* ============================================================================

.subckt droq_agc vdd vss err ibc iba vr ready pd

* ----------------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------------

* pdb = not pd
XMI1P pdb    pd     vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ L 0.35 for power-down leakage
XMI1N pdb    pd     vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold = not ready
XMI2P hold   ready  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI2N hold   ready  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* readyd, holdd: one and two stages later
XMI3P readyd hold   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI3N readyd hold   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI4P holdd  readyd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI4N holdd  readyd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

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

* The zero sits near 0.5 Mrad/s, half the amplitude loop crossover.
* C_agc returns to vdd so that a supply step moves the gate with the source.
XRZ    ctl    cap    vss  sky130_fd_pr__res_high_po W=0.35 L=440                                          $ 440 kohm
XCA1   cap    vdd         sky130_fd_pr__cap_mim_m3_1 W=33.5 L=33.5                                        $ 2.25 pF unit
XCA2   cap    vdd         sky130_fd_pr__cap_mim_m3_1 W=33.5 L=33.5
XMP1   ctl    pdb    vdd    vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12  as=0.12  pd=1.42  ps=1.42  $ I_C off in power-down

* I_C source
XMO    ibc    ctl    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ one unit, 6 uA at Vsg 1.35 V, slow_cold

* ----------------------------------------------------------------------------
* Preset replica
* ----------------------------------------------------------------------------

* Twenty-eight sink units from the iba line into twenty-four copies of XMO,
* so the preset I_C is 28/24 of an iba unit, 1.46 uA. The balance is 1.29
* to 1.47 uA over the corners, and the replica reads about 10 % low at
* slow_cold. The 35 uA slews C_agc from vdd to the preset within 0.15 us.
XMS01  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 35 uA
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
XMS15  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS16  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS17  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS18  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS19  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS20  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS21  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS22  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS23  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS24  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS25  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS26  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS27  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS28  sink   iba    vss    vss  sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMR01  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ copies of XMO
XMR02  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR03  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR04  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR05  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR06  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR07  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR08  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR09  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR10  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR11  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR12  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR13  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR14  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR15  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR16  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR17  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR18  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR19  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR20  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR21  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR22  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR23  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR24  rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58

* The sink opens one inverter after the transmission gate, so the replica
* still carries its full current when C_agc is let go.
XMS1   rep    holdd  sink   vss  sky130_fd_pr__nfet_01v8 W=6    L=0.15 ad=1.74  as=1.74  pd=12.6  ps=12.6   $ 30 uA at under 30 mV
XMTN   rep    hold   cap    vss  sky130_fd_pr__nfet_01v8 W=10   L=0.15 ad=2.9   as=2.9   pd=20.6  ps=20.6   $ wide, the slew current passes here
XMTP   rep    readyd cap    vdd  sky130_fd_pr__pfet_01v8 W=10   L=0.35 ad=2.9   as=2.9   pd=20.6  ps=20.6

* The small pair on ctl takes the OTA current during the hold, so the zero
* resistor carries none and I_C equals the preset whatever err does.
XMUN   rep    hold   ctl    vss  sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMUP   rep    readyd ctl    vdd  sky130_fd_pr__pfet_01v8 W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

CW1    err    vss    20f
CW2    vr     vss    20f
CW3    ibc    vss    30f
CW4    iba    vss    20f
CW5    ready  vss    10f
CW6    pd     vss    10f
CW7    vbp    vss    10f
CW8    vcp    vss    10f
CW9    vbf    vss    10f

.ends droq_agc
