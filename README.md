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
| vdd | supply | 1.62 V to 1.98 V | about 488 uA settled at typical (sign-off run on 4f6e721); a ramp from 0 V with en high restarts as an enable edge once a supply-good detector trips (about 1.56 V at ss and -20 C), for a ramp of 10 us. At sf and -20 C the detector trips above 1.62 V, so the block stays powered down at the lowest supply there (skewed corner, not signed off) |
| vss | supply | 0 V | substrate and ground |
| en | input | CMOS, vss or vdd | high runs, low powers down; ready rises 0.48 us to 0.86 us after the rising edge over the crossings (bias_block in make crossings on commit 4f6e721), and 0.75 us to 0.80 us after the supply-good trip in the powerup bench (sign-off run on 4f6e721) |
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

The figures below come from `signoff run signoff/droq.toml` on the sources
of commit 4f6e721, with the
drawn core extracted
from build/layout/droq_core.gds and the bias, detector and AGC schematic
with estimated wire loads. Each figure is the worst over the corners or
samples that the row runs, with the range over them. The mismatch rows use
30 fixed-seed samples at typical, the crossing rows run each corner at
-20 C and 85 C and at 1.62 V and 1.98 V, and agc_overshoot_phase moves the
reference step 0.15 us, 0.30 us and 0.45 us later at each corner. Rows
marked pending stand in signoff/pending (section 5).

| Row | Limit | Worst figure | Range | State |
|---|---|---|---|---|
| wakeup | at most 6 us | 3.39 us at typical | 2.18 to 3.39 us | met |
| phase_error | at most 2 deg | 0.193 deg at fast_hot | 0.124 to 0.193 deg | met |
| phase_error_mismatch | -3 to 3 deg | -0.527 deg at typical, 3sigma of 30 samples | -0.527 to 0.216 deg | met |
| amplitude_i | 17 to 23 uA | 18.8 uA at fast_hot | 18.8 to 19.2 uA | met |
| amplitude_q | 17 to 23 uA | 19.0 uA at fast_hot | 19.0 to 19.3 uA | met |
| thd_i | at most -34 dBc | -38.2 dBc at slow_cold | -44.6 to -38.2 dBc | met |
| thd_q | at most -34 dBc | -37.9 dBc at slow_cold | -45.7 to -37.9 dBc | met |
| supply_current | at most 500 uA at typical | 488 uA at typical |  | met |
| powerdown_current | at most 1 uA at fast_hot | 0.456 uA at fast_hot |  | met |
| frequency_typical | 1.94 to 2.06 MHz at typical | 1.992 MHz at typical |  | met |
| frequency | 1.7 to 2.3 MHz | 1.725 MHz at slow_cold | 1.725 to 2.255 MHz | met |
| frequency_spread (stretch) | 1.88 to 2.12 MHz | 1.725 MHz at slow_cold | 1.725 to 2.255 MHz | missed, gates nothing |
| input_loop_margin | at least 45 deg | 52.2 deg at slow_cold | 52.2 to 79.4 deg | met |
| agc_overshoot | at most 30 % | 6.78 % at slow_cold | 4.77 to 6.78 % | met |
| model_frequency | at most 3 % | 0.325 % at fast_hot | 0.178 to 0.325 % | met |
| dac_logic_bench | at most 0 failures | 0 failures |  | met |
| dac_reset | at most 0 outputs | 0 outputs |  | met |
| dac_route | at most 0 violations | 0 violations |  | met |
| dac_slack_slow | at least 0 ns | 0.570 ns |  | met |
| dac_slack_fast | at least 0 ns | 0.170 ns |  | met |
| rewake | at most 6 us | 2.57 us at slow_cold | 1.76 to 2.57 us | met |
| detector_error | -5 to 5 % | 1.85 % at fast_hot | 1.41 to 1.85 % | met |
| output_headroom | at least 0 mV | 198 mV at slow_cold | 198 to 452 mV | met |
| output_headroom_mismatch | at least 0 mV | 152 mV at typical, 3sigma of 30 samples | 152 to 436 mV | met |
| frequency_crossings | 1.7 to 2.3 MHz | 1.713 MHz at slow_cold temp=85 vdd=1.62 | 1.713 to 2.255 MHz | met |
| wakeup_crossings | at most 6 us | 4.48 us at fast_hot temp=-20 vdd=1.98 | 1.75 to 4.48 us | met |
| amplitude_i_crossings | 17 to 23 uA | 18.8 uA at fast_hot temp=-20 vdd=1.98 | 18.8 to 19.6 uA | met |
| amplitude_q_crossings | 17 to 23 uA | 18.9 uA at fast_hot temp=-20 vdd=1.98 | 18.9 to 19.7 uA | met |
| thd_i_crossings | at most -34 dBc | -36.3 dBc at fast_hot temp=-20 vdd=1.62 | -44.6 to -36.3 dBc | met |
| thd_q_crossings | at most -34 dBc | -36.1 dBc at fast_hot temp=-20 vdd=1.62 | -45.7 to -36.1 dBc | met |
| detector_error_crossings | -5 to 5 % | 2.77 % at fast_hot temp=85 vdd=1.62 | 1.28 to 2.77 % | met |
| gm_temperature | at most 2 % at typical | 1.70 % at typical |  | met |
| follower_i_loop_margin | at least 45 deg | 0.311 deg at typical | 0.311 to 2.71 deg | missed (pending) |
| follower_q_loop_margin | at least 45 deg | 0.311 deg at typical | 0.311 to 2.71 deg | missed (pending) |
| follower_i_loop_margin_crossings | at least 45 deg | -3.17 deg at fast_hot temp=-20 vdd=1.62 | -3.17 to 9.91 deg | missed (pending) |
| follower_q_loop_margin_crossings | at least 45 deg | -3.17 deg at fast_hot temp=-20 vdd=1.62 | -3.17 to 9.91 deg | missed (pending) |
| slope_loop_margin | at least 45 deg | 83.5 deg at fast_hot | 83.5 to 84.9 deg | met |
| bias_startup | -3 to 3 % | -0.894 % at fast_hot | -0.894 to 0.784 % | met |
| slope_startup | -3 to 3 % | 0.015 % at typical | 0.000 to 0.015 % | met |
| if_mismatch | at most 2 % sigma/mean | 1.3 % at typical, sigma/mean of 30 samples |  | met |
| powerup_wakeup (10 us ramp) | at most 6 us | 5.24 us at typical | 0.791 to 5.24 us | met |
| reenable_wakeup | at most 6 us | 3.55 us at typical | 2.25 to 3.55 us | met |
| short_enable_wakeup | at most 6 us | 3.34 us at typical | 2.15 to 3.34 us | met |
| agc_overshoot_phase | at most 30 % | 28.0 % at slow_cold step_at=10.3u | 4.60 to 28.0 % | met |
| agc_loop_margin | at least 45 deg | 46.3 deg at slow_cold | 46.3 to 50.3 deg | met |
| detector_error_mismatch | -5 to 5 % | 3.72 % at typical, 3sigma of 30 samples | -1.32 to 3.72 % | met |
| amplitude_i_mismatch | 17 to 23 uA | 17.7 uA at typical, 3sigma of 30 samples | 17.7 to 20.2 uA | met |
| amplitude_q_mismatch | 17 to 23 uA | 17.8 uA at typical, 3sigma of 30 samples | 17.8 to 20.3 uA | met |
| wakeup_mismatch | at most 6 us | 5.79 us at typical, 3sigma of 30 samples | -0.085 to 5.79 us | met |
| agc_offset | at most 10 mV sigma | 4.71 mV at typical, sigma of 30 samples |  | met |

The drawn core signs off on its own in signoff/droq_core.toml (run on
commit 4f6e721), with zero DRC errors, an LVS match, core_phase_error
0.43 deg to 0.45 deg at the three corners, and an area of 90,378 um2. The last line of
that run is SIGNOFF PASS. The run of signoff/droq.toml ends in SIGNOFF
OPEN, because every row that it misses is on the pending list.

Two wake-up rows hold with little margin. powerup_wakeup reads 5.24 us at
typical. In that bench the clamps open while vdd is still ramping, and the
envelope overshoots after the boost and rings below the target before it
settles (doc/failures.rst, 4.16 and 4.17). wakeup_mismatch reads 5.79 us at
three sigma over 30 samples at typical. agc_overshoot_phase reads 28.0 % at
slow_cold against 30 %, and agc_loop_margin 46.3 deg there against 45 deg.
C_agc trades one against the other (doc/failures.rst, 2.5).

## 5. Open items

The items below stand in signoff/pending. Each is printed by CI and keeps the
sign-off from a release.

- frequency_dac. The bias-current DAC on I_F is designed and reviewed
  (doc/dac.rst), but it is held out of the netlist. With it the whole
  sign-off run on commit bbedd0b read agc_overshoot 44.1 % at slow_cold
  against 30 %, and the filter that brought that row to 25.8 % to 27.9 %
  made the slow_cold wake-up 6.22 us and left the powerup bench unsettled
  (doc/failures.rst, 8.4 and 8.5). Its code register is built, and its
  rows dac_logic_bench, dac_reset, dac_route, dac_slack_slow and
  dac_slack_fast are met.
- follower_i_loop_margin, follower_q_loop_margin and their crossing rows.
  The class-AB followers that hold zd_i and zd_q at vrd in droq_detector
  have almost no phase margin, from -3 deg to 10 deg over the corners and
  crossings against 45 deg (detector_loop bench). Seven compensations are
  recorded in doc/failures.rst, 5.9. The one that went furthest met 45 deg
  everywhere and every row of a sign-off run, but its wake-up passed 6 us
  at 1.62 V between 5 C and 27 C, so none was kept. The settled outputs
  meet their rows, because the follower there runs large-signal on the
  2 MHz current.
- first_power_up. An enable within about 31 ms of the first power-up does
  not settle in 6 us while the electrodes charge (section 2). No row holds
  it yet.
- crossings_slow_cold_passives_low. In make crossings at ss, 1.62 V, -20 C
  with low resistors and MIM, THD is -33.0 dBc and -32.9 dBc against
  -34 dBc (wakeup bench on commit 4f6e721, drawn core extracted,
  doc/crossings.rst). No sign-off corner reaches this crossing.

## 6. Getting started

The machine needs ngspice, Magic, OpenVAF, the `signoff` command, GNU make and
Python 3 with pip. `signoff` is the project's sign-off tool: only a run whose
last line is SIGNOFF PASS is signed off. The SKY130 kit is read from
$PDK_ROOT.

Build the core layout and run the wakeup bench at typical:

    make sim

Run the tests (the measurement tests, then `signoff run` on every
configuration in signoff/):

    make test

Both commands install the Python packages in requirements.txt first.
A whole CI run (.ci/run, which calls `make test`) on commit a1b87de took
24 min 28 s of wall time and 10,839 s of CPU (user and system) on 8 cores,
most of it in the 30-sample runs and the crossing rows of the wakeup bench.

## 7. Design runs outside CI

The make targets below run longer records outside CI.

| Target | Run | Record |
|---|---|---|
| make crossings | each block's shortest bench at slow and cold, fast and hot at 1.62 V, and passives against transistors | doc/crossings.rst |
| make first-power-up | electrode charge after the first power-up, and wake-up against the electrode voltage | section 2 of this file |
| make unboosted | the 40 us wake-up with boost_dis high at the three corners | 6.27 us, 2.91 us and 8.24 us at typical, slow_cold and fast_hot on commit 4f6e721, against 3.39 us, 3.30 us and 2.18 us with the boost (doc/datasheet.rst, section 5) |
| make records | the model's 40 us wake-up with and without the boost and its 240 us spectrum at the three corners, parameters from the block benches at each corner | build/records/, doc/model.rst, section 6 |
| make margins | operating-point margins of the core at slow_cold | doc/design_review.rst, finding C6 |
| make preset | the AGC preset at the crossings, and its spread over 30 fixed seeds of droq_bias and droq_agc alone | doc/failures.rst, 2.4 |
| make datasheet | the wakeup bench at typical and over temperature, the unboosted bench and the model records, then the datasheet's plots | doc/datasheet.rst and its PNG files |
| make plot-layout | the layout picture | doc/droq_core_layout.png |

## 8. Repository

The table lists the folders.

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level |
| layout/ | the Magic Tcl script that draws droq_core |
| models/ | the Verilog-A model, compiled by make model |
| rtl/ | the frequency DAC's code register in SystemVerilog |
| flow/ | the stock OpenROAD flow's settings and constraints for the code register |
| benches/ | ngspice decks, the sign-off benches and the block benches, and the code register's Icarus bench in benches/dac/ |
| droq/ | the measurements (frequency, phase, amplitude, THD, wake-up, overshoot) run as bench post scripts, and the model bench |
| tests/ | measurement tests on synthetic waveforms, their cases, and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| runs/ | design runs outside CI |
| scripts/ | the datasheet's plots, the layout picture, and the code register's bench and flow scripts |
| doc/ | the datasheet, block interfaces, the plan review, the model, the frequency DAC and its code register, the design failures and the crossing runs |

## 9. Frequency DAC code register

The frequency DAC's code register (rtl/droq_dac_code.sv) holds the 3-bit
code for the DAC's pins code2, code1 and code0 on an SoC bus, and resets to
code 4 (10 uA of I_F, 2.0 MHz). The DAC itself is held out of the netlist
(section 5), so no pin of droq takes the code yet.
doc/dac_logic.rst gives its ports, timing,
testbench and layout results. Its two sign-off benches run outside ngspice
and need Icarus Verilog (iverilog and vvp), and the stock OpenROAD flow in
$FLOW_HOME with yosys and openroad on the PATH.

| Target | Run |
|---|---|
| make dac-logic | the Icarus bench around the DAC model, with the reset test (bench dac_logic) |
| make dac-flow | the stock flow on sky130hd and the slack at its slow and fast Liberty corners (bench dac_flow), about 1.5 min |

In `signoff sim` of each bench the testbench gave 0 failures and 0 unknown
outputs (commit 412b3a1), and the routed register gave 0 route violations and
a worst slack of 0.5699 ns at the slow corner and 0.1695 ns at the fast one
(commit 85f5634, whose register and flow files are unchanged since).
The folders rtl/, benches/dac/ and flow/dac_code/ hold the register, its
bench and the flow's settings.
