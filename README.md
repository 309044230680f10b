# DROQ

DROQ is a current-mode quadrature sine source for a wearable bioimpedance
chip on SKY130. It delivers 2 MHz I and Q output currents of 20 uA peak into
an electrode load of up to 2 kohm in series with 10 nF, and settles within
6 us of its enable edge, so the chip can duty-cycle it between measurements.
It runs from 1.62 V to 1.98 V over -20 C to 85 C and uses only nfet_01v8,
pfet_01v8, cap_mim_m3_1 and res_high_po.

The oscillator is a loop of two current differencing transconductance
amplifiers (CDTAs), each integrating on a grounded MIM capacitor. The
frequency is set by the main transconductance, biased by I_F, against the
capacitor. The oscillation condition is set by a separate condition current
I_C against the loss current, so the two can be moved independently. I_F
carries a temperature slope that holds the main transconductance over
temperature. At enable the ready edge kicks the first z node, and the
detector adds a boost current I_B to I_C so that the amplitude grows at a
fixed rate. The detector compares the four held peaks of I and Q with
2 x iref, steers the boost off as the amplitude reaches the target and
latches it off. The AGC integrator then trims I_C to hold the amplitude.

## 1. Block diagram

The diagram follows spice/droq.spice. Every block also has vdd, vss and the
power-down controls pd and ready from droq_bias.

                 en, boost_dis, iref
                         |
                   +-----v-----+  I_F, vr, pd, ready, kick
                   | droq_bias +---------------------------+
                   +--+-----+--+                           |
     iref2, ibb, ibd  |     | iba, ibs          +----------v----------+
                      |     +-------+           | droq_core           +--> iout_i
              +-------v-------+     |    zd_i   | CDTA1 x ---> CDTA2  +--> iout_q
              | droq_detector |<----|-----------+ CDTA1 <--- x CDTA2  |
              |               |<----|-----------+ C1 on z1, C2 on z2  |
              +--+---------+--+     |    zd_q   +----------^----------+
                 | err,    | I_B    |                      |
                 | joined  |        |                      |
              +--v-------+ |        |                      |
              | droq_agc |<|--------+                      |
              +----+-----+ |                               |
                   | I_C   |                               |
                   +-------+------------ ibc --------------+

The blocks are one hand-written SPICE subcircuit each, in spice/. The top
level, spice/droq.spice, holds instances only. The detector's boost and the
AGC's I_C meet on the ibc line into the core's condition mirror. The
output DC resistors in droq_bias return iout_i and iout_q to vo.
doc/blocks.rst gives the block ports and the interface currents.

## 2. Pins

The table gives each pin of the droq subcircuit with what it needs.

| Pin | Direction | Level | Needs |
|---|---|---|---|
| vdd | supply | 1.62 V to 1.98 V | about 464 uA settled at typical; a ramp from 0 V with en high restarts as an enable edge once a supply-good detector trips (about 1.56 V at ss and -20 C) |
| vss | supply | 0 V | substrate and ground |
| en | input | CMOS, vss or vdd | high runs, low powers down; ready rises 0.39 us to 0.72 us after the rising edge (bias_block in make crossings) |
| boost_dis | input | CMOS, vss or vdd | low for normal use; high removes the boost for the unboosted comparison |
| iref | input | 0.63 V to 0.70 V at 10 uA (powerdown bench at the three corners, schematic) | 10 uA sunk into an NMOS diode that is never gated, so the pin never floats up into a junction; the source must drive it before vdd is up and hold it in power-down |
| iout_i | output | DC at vo, near vr (1.12 V to 1.30 V over the crossings) | in-phase current, 20 uA peak |
| iout_q | output | DC at vo, near vr (1.12 V to 1.30 V over the crossings) | quadrature current, 20 uA peak, lagging iout_i by 90 deg |

Each output returns its DC through 51 kohm to vo, a filtered copy of vr
(21 kohm and 20 pF). The output copies stay in saturation from 0.45 V to
1.58 V at typical (output_offset bench). With the output DC level, its swing
and the mismatch of the output copies, the room left to that compliance is
at least 200 mV at the three corners and 186 mV at three sigma under the
30-sample run at typical (rows output_headroom and output_headroom_mismatch).

After the first power-up the electrode capacitors charge from 0 V through the
output resistors. The first-power-up run at typical (make first-power-up,
drawn core extracted, recorded with commit 5408e42 before the bias and
preset changes) gives 0.6 V at 15.4 ms,
0.9 V at 30.9 ms and 1.1 V at 55.4 ms. An enable with the electrodes at 0.9 V
settles in 5.20 us, and at 0.6 V in 8.98 us. From 0 V the outputs sit against
vss and no oscillation forms. The first enable must therefore wait about
31 ms after the first power-up (pending first_power_up).

## 3. Using DROQ in a netlist

DROQ is instantiated as one subcircuit. Include the kit's models and the five
block files, then the top level:

    .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
    .include spice/droq_bias.spice
    .include spice/droq_cdta.spice
    .include spice/droq_core.spice
    .include spice/droq_detector.spice
    .include spice/droq_agc.spice
    .include spice/droq.spice

    Xdroq vdd vss en boost_dis iref iout_i iout_q droq

Feed iref from a 10 uA current source with a high source impedance (the benches
use 10 Mohm in parallel), and en and boost_dis from CMOS logic. Each output
expects a load returned to a potential near vr, such as an electrode
capacitor, and must stay inside the compliance of section 2. For the drawn
core, use the netlist that Magic extracts from build/layout/droq_core.gds in
place of spice/droq_core.spice.

## 4. Results

The figures below come from one `signoff run signoff/droq.toml` on commit
9c2307c, and the CI run on 5408e42 printed the same figures, with the drawn core
extracted from build/layout/droq_core.gds and the bias, detector and AGC
schematic with estimated wire loads. Each figure is the worst over the
corners or samples that the row runs, with the range over them. The
mismatch rows use 30 fixed-seed samples at typical, and the crossing rows
run each corner at -20 C and 85 C and at 1.62 V and 1.98 V.

| Row | Limit | Worst figure | Range | State |
|---|---|---|---|---|
| wakeup | at most 6 us | 5.40 us at slow_cold | 2.31 to 5.40 us | met |
| phase_error | at most 2 deg | 0.20 deg at fast_hot | 0.15 to 0.20 deg | met |
| phase_error_mismatch | within 3 deg | -0.62 deg | -0.62 to 0.21 deg | met |
| amplitude_i | 17 to 23 uA | 19.40 uA at fast_hot | 19.40 to 19.47 uA | met |
| amplitude_q | 17 to 23 uA | 19.50 uA at typical | 19.50 to 19.54 uA | met |
| thd_i | at most -34 dBc | -36.1 dBc at slow_cold | -43.7 to -36.1 dBc | met |
| thd_q | at most -34 dBc | -35.5 dBc at slow_cold | -44.2 to -35.5 dBc | met |
| supply_current | at most 500 uA at typical | 454 uA | | met |
| powerdown_current | at most 1 uA at fast_hot | 0.456 uA | | met |
| frequency_typical | 1.94 to 2.06 MHz at typical | 1.997 MHz | | met |
| frequency | 1.70 to 2.30 MHz | 2.288 MHz at fast_hot | 1.714 to 2.288 MHz | met |
| frequency_spread (stretch) | 1.88 to 2.12 MHz | 2.288 MHz at fast_hot | 1.714 to 2.288 MHz | missed, gates nothing |
| input_loop_margin | at least 45 deg | 54.1 deg at slow_cold | 54.1 to 80.5 deg | met |
| agc_overshoot | at most 30 % | 21.3 % at slow_cold | 3.3 to 21.3 % | met |
| agc_loop_margin | at least 45 deg | 49.0 deg at slow_cold | 49.0 to 50.2 deg | met |
| agc_offset | at most 10 mV sigma | 4.04 mV | | met |
| rewake | at most 6 us | 5.07 us at slow_cold | 1.31 to 5.07 us | met |
| reenable_wakeup | at most 6 us | 1.45 us at fast_hot | 0.99 to 1.45 us | met |
| short_enable_wakeup | at most 6 us | 5.30 us at slow_cold | 2.25 to 5.30 us | met |
| powerup_wakeup | at most 6 us | 6.36 us at typical | 3.22 to 6.36 us | missed |
| detector_error | within 5 % | 3.75 % at fast_hot | 2.87 to 3.75 % | met |
| detector_error_mismatch | within 5 % | 7.20 % | -3.15 to 7.20 % | missed (pending) |
| amplitude_i_mismatch | 17 to 23 uA | 18.18 uA | 18.18 to 21.05 uA | met |
| amplitude_q_mismatch | 17 to 23 uA | 18.23 uA | 18.23 to 21.23 uA | met |
| wakeup_mismatch | at most 6 us | 4.69 us | | met |
| output_headroom | at least 0 mV | 200 mV at slow_cold | 200 to 451 mV | met |
| output_headroom_mismatch | at least 0 mV | 186 mV | | met |
| frequency_crossings | 1.70 to 2.30 MHz | 2.288 MHz | 1.714 to 2.288 MHz | met |
| wakeup_crossings | at most 6 us | 8.35 us at slow_cold, 85 C, 1.62 V | 1.80 to 8.35 us | missed (pending) |
| amplitude_i_crossings | 17 to 23 uA | 19.14 uA | 19.14 to 20.15 uA | met |
| amplitude_q_crossings | 17 to 23 uA | 19.27 uA | 19.27 to 20.22 uA | met |
| gm_temperature | at most 2 % | 1.27 % at typical | | met |
| slope_loop_margin | at least 45 deg | 83.4 deg at fast_hot | 83.4 to 84.8 deg | met |
| bias_startup | within 3 % | -99.8 % at slow_cold | -99.8 to -0.2 % | missed |
| slope_startup | within 3 % | -73.5 % at slow_cold | -73.5 to -0.03 % | missed |
| if_mismatch | at most 2 % sigma/mean | 1.64 % | | met |

The AGC preset now follows the balance of I_C (doc/failures.rst, 2.4). On
that commit the rows below were run again with `signoff sim`, one bench at
one corner at a time, with the drawn core extracted and the other blocks
schematic. The other rows of the table above were not run again on it, and
the powerup bench was not run.

| Row | Limit | Worst figure | Range | State |
|---|---|---|---|---|
| wakeup | at most 6 us | 3.40 us at fast_hot | 2.85 to 3.40 us | met |
| phase_error | at most 2 deg | 0.20 deg at fast_hot | 0.15 to 0.20 deg | met |
| amplitude_i | 17 to 23 uA | 19.38 uA at fast_hot | 19.38 to 19.46 uA | met |
| amplitude_q | 17 to 23 uA | 19.48 uA at typical | 19.48 to 19.53 uA | met |
| thd_i | at most -34 dBc | -36.0 dBc at slow_cold | -43.7 to -36.0 dBc | met |
| thd_q | at most -34 dBc | -35.4 dBc at slow_cold | -44.2 to -35.4 dBc | met |
| supply_current | at most 500 uA at typical | 464 uA | | met |
| powerdown_current | at most 1 uA at fast_hot | 0.456 uA | | met |
| frequency_typical | 1.94 to 2.06 MHz at typical | 1.997 MHz | | met |
| frequency | 1.70 to 2.30 MHz | 2.288 MHz at fast_hot | 1.714 to 2.288 MHz | met |
| agc_overshoot | at most 30 % | 22.6 % at slow_cold | 3.3 to 22.6 % | met |
| agc_loop_margin | at least 45 deg | 47.9 deg at slow_cold | 47.9 to 49.5 deg | met |
| agc_offset | at most 10 mV sigma | 4.71 mV | | met |
| rewake | at most 6 us | 3.46 us at fast_hot | 2.68 to 3.46 us | met |
| reenable_wakeup | at most 6 us | 3.54 us at fast_hot | 1.93 to 3.54 us | met |
| short_enable_wakeup | at most 6 us | 3.34 us at fast_hot | 2.78 to 3.34 us | met |
| detector_error | within 5 % | 3.75 % at fast_hot | 2.87 to 3.75 % | met |
| phase_error_mismatch | within 3 deg | -0.63 deg | -0.63 to 0.28 deg | met |
| amplitude_i_mismatch | 17 to 23 uA | 17.74 uA | 17.74 to 21.00 uA | met |
| amplitude_q_mismatch | 17 to 23 uA | 17.95 uA | 17.95 to 20.91 uA | met |
| wakeup_mismatch | at most 6 us | 4.24 us | | met |
| frequency_crossings | 1.70 to 2.30 MHz | 2.288 MHz | 1.714 to 2.288 MHz | met |
| wakeup_crossings | at most 6 us | 3.73 us at slow_cold, 85 C, 1.98 V | 2.47 to 3.73 us | met |
| amplitude_i_crossings | 17 to 23 uA | 19.12 uA | 19.12 to 20.16 uA | met |
| amplitude_q_crossings | 17 to 23 uA | 19.26 uA | 19.26 to 20.23 uA | met |
| slope_loop_margin | at least 45 deg | 83.4 deg at fast_hot | 83.4 to 84.8 deg | met |

The drawn core signs off on its own in signoff/droq_core.toml with zero DRC
errors, an LVS match and core_phase_error met at the three corners, with an
area of 88,697 um2.

Three rows that were met before are missed in this state. bias_startup,
slope_startup and powerup_wakeup fail because the 20 pF filter capacitor of
the output return node vo loads vr during a supply ramp. vr is still near
0.67 V when ready rises at slow_cold, and I_F collapses for about 2 us
(doc/failures.rst, 4.14). They are not on the pending list, because a row
that was met must fail CI when it is missed, and CI fails on them until the
start-up is mended.

## 5. Open items

The items below stand in signoff/pending. Each is printed by CI and keeps the
sign-off from a release.

- The Verilog-A model and its model bench (row model_frequency), with the
  second planted circuit fault that must move a figure of the model
  (circuit_fault_model), are not built yet.
- The bias-current DAC for programmable frequency (frequency_dac) and its
  code register are not built yet, so the rows dac_logic_bench, dac_reset,
  dac_route, dac_slack_slow and dac_slack_fast have no bench.
- agc_overshoot_phase. The agc_overshoot row is met at the bench's own step
  time, but at slow_cold the same iref step moved 0.15 us, 0.30 us and
  0.45 us later reads 22.2 %, 34.6 % and 36.8 % against 30 % (agc_step
  bench on commit 7df3fd2, drawn core extracted). Three
  filters that spread the step inside droq_bias were tried and not kept
  (doc/failures.rst, 2.3).
- first_power_up. An enable within about 31 ms of the first power-up does
  not settle in 6 us while the electrodes charge (section 2). No row holds
  it yet.
- crossings_slow_cold_passives_low. In make crossings at ss, 1.62 V, -20 C
  with low resistors and MIM, the frequency is 1.680 MHz and THD is
  -29.9 dBc (wakeup bench on commit 7df3fd2, drawn core extracted,
  doc/crossings.rst). No sign-off corner reaches this crossing.

## 6. Getting started

The machine needs ngspice, Magic, the `signoff` command, GNU make and
Python 3 with pip. `signoff` is the project's sign-off tool: only a run whose
last line is SIGNOFF PASS is signed off. The SKY130 kit is read from
$PDK_ROOT.

Build the core layout and run the wakeup bench at typical:

    make sim

Run the tests (the measurement tests, then `signoff run` on every
configuration in signoff/):

    make test

Both commands install the Python packages in requirements.txt first.
A whole CI run (.ci/run, which calls `make test`) took 43 min 41 s of wall
time and about 11,500 s of CPU on 8 cores shared with other runs, most of it
in the 30-sample runs and the crossing rows of the wakeup bench.

## 7. Design runs outside CI

The make targets below run longer records outside CI.

| Target | Run | Record |
|---|---|---|
| make crossings | each block's shortest bench at slow and cold, fast and hot at 1.62 V, and passives against transistors | doc/crossings.rst |
| make first-power-up | electrode charge after the first power-up, and wake-up against the electrode voltage | section 2 of this file |
| make unboosted | the 40 us wake-up with boost_dis high at the three corners | run at typical only on the commit that tracks the AGC preset: 5.78 us, against 2.85 us with the boost |
| make margins | operating-point margins of the core at slow_cold | doc/design_review.rst, finding C6 |
| make preset | the AGC preset at the crossings, and its spread over 30 fixed seeds of droq_bias and droq_agc alone | doc/failures.rst, 2.4 |
| make plot-layout | the layout picture | doc/droq_core_layout.png |

## 8. Repository

The table lists the folders.

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level |
| layout/ | the Magic Tcl script that draws droq_core |
| benches/ | ngspice decks, the sign-off benches and the block benches |
| droq/ | the measurements (frequency, phase, amplitude, THD, wake-up, overshoot) run as bench post scripts |
| tests/ | measurement tests on synthetic waveforms, their cases, and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| runs/ | design runs outside CI |
| scripts/ | the layout picture |
| doc/ | block interfaces, the plan review, the design failures and the crossing runs |
