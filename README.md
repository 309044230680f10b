# DROQ

DROQ is a current-mode quadrature sine source for a wearable bioimpedance
chip on SKY130. It delivers 2 MHz I and Q output currents of 20 uA peak into
an electrode load of 2 kohm in series with 10 nF, and settles within 6 us of
its enable edge, so the chip can duty-cycle it between measurements. It runs
from 1.62 V to 1.98 V over -20 C to 85 C and uses only nfet_01v8, pfet_01v8,
cap_mim_m3_1 and res_high_po.

The oscillator is a loop of two current differencing transconductance
amplifiers (CDTAs), each integrating on a grounded MIM capacitor. The
frequency is set by the main transconductance against the capacitor, and the
oscillation condition by a separate condition current I_C, so the two can be
moved independently. At enable the ready edge kicks the first z node, a boost
current I_B is added to I_C so the amplitude grows at a fixed rate, and a peak
detector steers the boost off as the amplitude approaches 2 x iref. A slow AGC
integrator then trims I_C to hold the amplitude.

## 1. Block diagram

The diagram shows the signal paths. Every block also has vdd, vss and the
power-down controls from droq_bias.

                 en, boost_dis, iref
                         |
                   +-----v-----+   I_F, vr, pd, ready, kick
                   | droq_bias +--------------------------+
                   +-----+-----+                          |
                         | 2 x iref, I_B  +---------------v-------+
                   +-----v---------+ zd_i | droq_core             |
                   | droq_detector |<-----+ CDTA1 x ---> CDTA2    +--> iout_i
                   |               |<-----+ CDTA1 <--- x CDTA2    +--> iout_q
                   +-----+---------+ zd_q | C1 on z1, C2 on z2    |
                         | err, boost     +---------------^-------+
                   +-----v-----+   I_C                    |
                   | droq_agc  +--------------------------+
                   +-----------+

The blocks are one hand-written SPICE subcircuit each, in spice/. The top
level, spice/droq.spice, holds instances only. doc/blocks.rst gives the ports
and the interface currents.

## 2. Results

The figures below come from the sign-off benches on the schematic, with
estimated wire loads, run by `signoff sim` at each corner. No layout is drawn
yet, so no figure is from an extracted layout. The mismatch figure comes from
30 fixed-seed samples of the wakeup bench at typical.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Wake-up | at most 6 us | 2.45 us | 5.61 us | 4.11 us | wakeup |
| Quadrature phase error | at most 2 deg | 0.44 deg | 0.41 deg | 0.47 deg | wakeup |
| Phase error under mismatch, mean and 3 sigma | within 3 deg | -0.79 to -0.08 deg | | | wakeup, 30 samples |
| Peak output current, I | 17 to 23 uA | 18.7 uA | 18.1 uA | 19.1 uA | wakeup |
| Peak output current, Q | 17 to 23 uA | 18.6 uA | 18.0 uA | 19.0 uA | wakeup |
| THD of I | at most -34 dBc | -41.5 dBc | -40.9 dBc | -42.4 dBc | wakeup |
| THD of Q | at most -34 dBc | -40.2 dBc | -38.9 dBc | -42.2 dBc | wakeup |
| Settled supply current | at most 500 uA | 454 uA | | | wakeup |
| Power-down current | at most 1 uA | | | 0.456 uA | powerdown |
| Frequency | 1.94 to 2.06 MHz at typical, 1.70 to 2.30 MHz | 2.026 MHz | 1.977 MHz | 2.073 MHz | wakeup |
| Input loop phase margin | at least 45 deg | 58.6 deg | 57.8 deg | 80.6 deg | cdta_loop |
| AGC overshoot | at most 30 % | 11 % | 48 % | 66 % | agc_step |
| Second wake-up | at most 6 us | 4.24 us | 5.87 us | 4.11 us | rewake |
| Detector reading at 20 uA | within 5 % | -2.0 % | -2.3 % | -1.9 % | detector |

The AGC overshoot row is not met and stands in signoff/pending with the
parts that are not built yet (the Verilog-A model, the core layout and the
frequency DAC). The frequency spread is a stretch row and is met at all
three corners.

## 3. Getting started

The machine needs ngspice 45, the `signoff` command, GNU make and Python 3.11
with pip. `signoff` is the project's sign-off tool: only a run whose last
line is SIGNOFF PASS is signed off. The SKY130 kit is read from $PDK_ROOT.

Run the wakeup bench at typical and print its figures:

    make sim

Run the tests (the measurement tests, then `signoff run` on every
configuration in signoff/):

    make test

Both commands install the Python packages in requirements.txt first.
`make unboosted` runs the 40 us wake-up with boost_dis high at the three
corners, outside CI.

## 4. Repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level |
| benches/ | ngspice decks, one a sign-off bench, and the block benches |
| droq/ | the measurements (frequency, phase, amplitude, THD, wake-up, overshoot) run as bench post scripts |
| tests/ | measurement tests on synthetic waveforms, and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| runs/ | design runs outside CI |
| doc/ | block interfaces, the plan review and the design notes |
