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

* iba diode, five 1 uA units
XMB1  iba    iba    vss vss sky130_fd_pr__nfet_01v8 W=5    L=2    nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9  $ unit W/L 1/2
XMB2  iba    pd     vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ holds every mirror off in power-down

* top source bias, 1 uA into five 0.2 uA units
XMB3  vbp    iba    vss vss sky130_fd_pr__nfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4  vbp    vbp    vdd vdd sky130_fd_pr__pfet_01v8 W=5    L=2    nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9  $ unit W/L 1/2
XMB5  vbp    pdb    vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascode bias, narrow long diode at 2 uA
XMB6  vcp    iba    vss vss sky130_fd_pr__nfet_01v8 W=2    L=2    nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB7  vcp    vcp    vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=5    nf=3 ad=0.37 as=0.37 pd=3.4  ps=3.4  $ Vsg 0.3 V above the cascodes, also sets the I_C ceiling
XMB8  vcp    pdb    vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail reference, 0.2 uA into two 0.1 uA units
XMB9  tref   vbp    vdd vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB10 tref   tref   vss vss sky130_fd_pr__nfet_01v8 W=2    L=2    nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit W/L 1/2

* ----------------------------------------------------------------------------
* OTA, folded cascode
* ----------------------------------------------------------------------------

* The tail is only 25 nA, so the full output current is 25 nA and C_agc
* stays small. The inputs sit near 1.2 V, which leaves no room for a mirror
* load on the input drains at 1.62 V, hence the fold.

* input pair, weak inversion
XM0   tail   tref   vss vss sky130_fd_pr__nfet_01v8 W=0.5  L=4    ad=0.15 as=0.15 pd=1.58 ps=1.58  $ 25 nA, slow enough not to wind up during boost
XM1   fa     vr     tail vss sky130_fd_pr__nfet_01v8 W=4   L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ area for offset
XM2   fb     err    tail vss sky130_fd_pr__nfet_01v8 W=4   L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

* top sources and cascodes
XM3   fa     vbp    vdd vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.2 uA
XM4   fb     vbp    vdd vdd sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.2 uA
XM5   fc     vcp    fa  vdd sky130_fd_pr__pfet_01v8 W=1    L=1    ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small gate load on vcp
XM6   ctl    vcp    fb  vdd sky130_fd_pr__pfet_01v8 W=1    L=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

* The bottom mirror returns to vcp instead of vss, so ctl cannot fall below
* vcp. vcp sits a little more than one PMOS Vsg below vdd at every corner,
* which caps I_C well above its balance without integrator wind-up. XM8
* leaves saturation as ctl nears vcp, so the OTA gain falls off towards the
* ceiling.
XM7   fc     fc     vcp vss sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long L for output resistance
XM8   ctl    fc     vcp vss sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Integrator and output
* ----------------------------------------------------------------------------

* C_agc returns to vdd so that a supply step moves the gate with the source
XRZ   ctl    cap    vss sky130_fd_pr__res_high_po W=0.69 L=105                                       $ 50 kohm zero
XCA   cap    vdd        sky130_fd_pr__cap_mim_m3_1 W=41  L=41                                         $ 3.3 pF
XMP1  ctl    pdb    vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ I_C off in power-down

* I_C source, two 2/1 units
XMO   ibc    ctl    vdd vdd sky130_fd_pr__pfet_01v8 W=2    L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit, 6 uA at Vsg 1.35 V, slow_cold

* ----------------------------------------------------------------------------
* Preset replica
* ----------------------------------------------------------------------------

* The replica is 32 copies of XMO at 32 times the preset current,
* so it slews C_agc from vdd to the preset within about 0.25 us of iba.
* Preset I_C = iba x (sink units / iba units) x (output units / replica units)
*            = 5 uA x 32/5 x 1/32 = 1 uA, below the balance of about 1.2 uA.
XMR   rep    rep    vdd vdd sky130_fd_pr__pfet_01v8 W=64   L=1    nf=32 ad=18.6 as=18.6 pd=147 ps=147  $ 32 units of 2/1
XMS2  sink   iba    vss vss sky130_fd_pr__nfet_01v8 W=32   L=2    nf=32 ad=9.28 as=9.28 pd=82.6 ps=82.6 $ 32 units of 1/2

* The sink opens one inverter after the transmission gate, so the replica
* still carries its full current when C_agc is let go.
XMS1  rep    holdd  sink vss sky130_fd_pr__nfet_01v8 W=6    L=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ 32 uA at under 20 mV
XMTN  rep    hold   cap vss sky130_fd_pr__nfet_01v8 W=10   L=0.15 ad=2.9  as=2.9  pd=20.6 ps=20.6  $ wide, the slew current passes here
XMTP  rep    readyd cap vdd sky130_fd_pr__pfet_01v8 W=10   L=0.35 ad=2.9  as=2.9  pd=20.6 ps=20.6

* The small pair on ctl takes the OTA current during the hold, so the zero
* resistor carries none and I_C equals the preset whatever err does.
XMUN  rep    hold   ctl vss sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUP  rep    readyd ctl vdd sky130_fd_pr__pfet_01v8 W=1    L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------

CW1   err    vss    20f  $ estimated wire load
CW2   vr     vss    20f  $ estimated wire load
CW3   ibc    vss    30f  $ estimated wire load
CW4   iba    vss    20f  $ estimated wire load
CW5   ready  vss    10f  $ estimated wire load
CW6   pd     vss    10f  $ estimated wire load
CW7   vbp    vss    10f  $ estimated wire load
CW8   vcp    vss    10f  $ estimated wire load

.ends droq_agc
