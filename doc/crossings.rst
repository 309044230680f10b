DROQ at the corner crossings
============================

1. Run
------

The sign-off corners pair slow transistors with cold and high passives, and
fast transistors with hot and low passives. `make crossings` runs each
block's shortest bench once at five further corners that the operating range
also allows, outside CI. The figures below come from one run of
runs/crossings.toml on commit 9c2307c,
with the drawn core extracted and the bias, detector and AGC schematic with
estimated wire loads. No typical corner is part of this run.

The table gives the five corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and MIM
   * - slow_cold_passives_low
     - ss
     - 1.62 V
     - -20 C
     - low
   * - slow_hot_passives_high
     - ss
     - 1.62 V
     - 85 C
     - high
   * - fast_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
   * - fast_hot_low_supply_passives_high
     - ff
     - 1.62 V
     - 85 C
     - high
   * - fast_cold_passives_low
     - ff
     - 1.98 V
     - -20 C
     - low

2. Blocks
---------

Every block works at every crossing, in the sense that its bench runs to the
end with the block in its intended operating state. The table gives the
main figure of each block bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input loop margin (cdta_loop)
     - Detector reading at 20 uA (detector)
     - AGC preset and its settling (agc_block)
     - I_F and ready delay (bias_block)
   * - slow_cold_passives_low
     - 54.1 deg
     - 2.53 %
     - 1.39 uA, 0.24 us
     - 5.82 uA, 0.57 us
   * - slow_hot_passives_high
     - 54.4 deg
     - 6.10 %
     - 1.42 uA, 0.27 us
     - 11.78 uA, 0.72 us
   * - fast_hot_low_supply
     - 56.0 deg
     - 4.94 %
     - 1.43 uA, 0.22 us
     - 11.62 uA, 0.51 us
   * - fast_hot_low_supply_passives_high
     - 56.0 deg
     - 5.37 %
     - 1.43 uA, 0.26 us
     - 12.49 uA, 0.63 us
   * - fast_cold_passives_low
     - 55.7 deg
     - 1.91 %
     - 1.46 uA, 0.23 us
     - 7.48 uA, 0.39 us

The detector's held peak reads 18.78 uA and 18.93 uA for a 20 uA pair with
the resistors high at 85 C, an error of 6.10 % and 5.37 %, beyond the 5 %
that the detector_error row allows at the sign-off corners. Section 5 gives
the reading after the hold copies were resized.
I_F spans 5.8 uA to 12.5 uA across these corners, against its 10 uA at
typical. Its temperature slope and the resistor corner both act on it, and
the sign-off corners pair them differently.

3. Whole circuit
----------------

The wakeup bench gives the figures below for the whole circuit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up
     - Frequency
     - Phase error
     - Amplitude I and Q
     - THD I and Q
   * - slow_cold_passives_low
     - 3.02 us
     - 1.679 MHz
     - 0.53 deg
     - 19.36 uA, 19.55 uA
     - -30.1 dBc, -29.8 dBc
   * - slow_hot_passives_high
     - 8.35 us
     - 1.727 MHz
     - 0.11 deg
     - 20.15 uA, 20.22 uA
     - -41.8 dBc, -42.5 dBc
   * - fast_hot_low_supply
     - 5.08 us
     - 2.225 MHz
     - 0.21 deg
     - 19.74 uA, 19.88 uA
     - -41.9 dBc, -42.1 dBc
   * - fast_hot_low_supply_passives_high
     - 7.57 us
     - 1.838 MHz
     - 0.07 deg
     - 20.14 uA, 20.18 uA
     - -42.6 dBc, -42.7 dBc
   * - fast_cold_passives_low
     - 5.64 us
     - 2.139 MHz
     - 0.29 deg
     - 19.14 uA, 19.28 uA
     - -35.5 dBc, -35.1 dBc

Four figures fall outside the specification's limits, and each is listed in
signoff/pending.

- At slow_cold_passives_low the frequency is 1.679 MHz, below 1.70 MHz, and
  THD is -30.1 dBc and -29.8 dBc against -34 dBc. I_F is at its lowest
  (5.8 uA), so the z swing that carries 20 uA at the output is largest
  against the headroom of the main pair.
- At slow_hot_passives_high and fast_hot_low_supply_passives_high the
  wake-up is 8.35 us and 7.57 us. The envelope reaches the target at about
  2.6 us, then falls to about 15 uA and recovers only on the integrator's
  creep, because the AGC preset sits below the balance of I_C at 85 C and
  1.62 V.
- The detector reading is off by more than 5 % at the same two corners
  (section 2).

4. Wake-up after the preset change
----------------------------------

The AGC preset now follows the balance of I_C over temperature, supply and
process (doc/failures.rst, 2.4). The wakeup and agc_block benches of
runs/crossings.toml were run again on that commit, with the drawn core
extracted and the other blocks schematic. The cdta_loop, detector and
bias_block benches were not run again. The table gives the wake-up at each
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up
     - Before the change
   * - slow_cold_passives_low
     - 2.10 us
     - 3.02 us
   * - slow_hot_passives_high
     - 2.90 us
     - 8.35 us
   * - fast_hot_low_supply
     - 2.47 us
     - 5.08 us
   * - fast_hot_low_supply_passives_high
     - 2.98 us
     - 7.57 us
   * - fast_cold_passives_low
     - 2.60 us
     - 5.64 us

Frequency, amplitude and THD read within 0.2 % of section 3 and the phase
error within 0.01 deg, so the frequency and THD at slow_cold_passives_low stay outside the limits
(pending crossings_slow_cold_passives_low). With iba and ibs fixed by the
bench, the agc_block bench gives a preset of 1.53 uA to 1.58 uA, settled
within 0.23 us to 0.27 us of the bias coming up, at the five corners.

5. Detector and the low-passive corner on the final sizing
----------------------------------------------------------

The hold copies of the detector were resized for area to bring each hold
path within 2 % under mismatch (doc/failures.rst, 5.8). On that commit
(7df3fd2) the detector bench was run again at the two corners where its
reading had been off, with the detector schematic. The table gives the
reading.

.. list-table::
   :header-rows: 1

   * - Corner
     - Detector reading at 20 uA
     - Before the resize
   * - slow_hot_passives_high
     - 2.04 %
     - 6.10 %
   * - fast_hot_low_supply_passives_high
     - 1.80 %
     - 5.37 %

Slow process at 85 C and 1.62 V with high resistors is also reached by the
slow_cold corner at its crossings, so the row detector_error_crossings of
signoff/droq.toml now holds this case in CI. Fast process with high
resistors is not reached by a sign-off corner and stays a record of this run.

The wakeup bench was run again at slow_cold_passives_low on the same
commit, with the drawn core extracted and the other blocks schematic. It
reads a wake-up of 2.08 us, 1.680 MHz, 0.49 deg of phase error, 19.31 uA
and 19.51 uA, and THD of -29.9 dBc and -29.7 dBc. The frequency and THD
stay outside the limits there (pending crossings_slow_cold_passives_low).

