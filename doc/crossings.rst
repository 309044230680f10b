DROQ at the corner crossings
============================

1. Run
------

The sign-off corners pair slow transistors with cold and high passives, and
fast transistors with hot and low passives. `make crossings` runs each
block's shortest bench once at five further corners that the operating range
also allows, outside CI. The figures below come from one run of
runs/crossings.toml on commit 4f6e721,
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
     - 52.2 deg
     - 2.40 %
     - 1.53 uA, 0.26 us
     - 5.44 uA, 0.67 us
   * - slow_hot_passives_high
     - 52.5 deg
     - 2.04 %
     - 1.55 uA, 0.29 us
     - 12.01 uA, 0.86 us
   * - fast_hot_low_supply
     - 54.2 deg
     - 2.77 %
     - 1.56 uA, 0.25 us
     - 11.76 uA, 0.61 us
   * - fast_hot_low_supply_passives_high
     - 54.2 deg
     - 1.81 %
     - 1.56 uA, 0.28 us
     - 12.77 uA, 0.75 us
   * - fast_cold_passives_low
     - 54.0 deg
     - 1.28 %
     - 1.58 uA, 0.25 us
     - 7.21 uA, 0.48 us

I_F spans 5.4 uA to 12.8 uA across these corners, against its 10 uA at
typical. Its temperature slope and the resistor corner both act on it, and
the sign-off corners pair them differently. The agc_block bench sets iba
and ibs itself, so its preset does not follow the corner's ibs.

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
     - 3.80 us
     - 1.718 MHz
     - 0.48 deg
     - 19.18 uA, 19.37 uA
     - -33.0 dBc, -32.9 dBc
   * - slow_hot_passives_high
     - 2.51 us
     - 1.713 MHz
     - 0.09 deg
     - 19.58 uA, 19.65 uA
     - -42.3 dBc, -43.3 dBc
   * - fast_hot_low_supply
     - 1.75 us
     - 2.201 MHz
     - 0.19 deg
     - 19.11 uA, 19.24 uA
     - -42.6 dBc, -43.3 dBc
   * - fast_hot_low_supply_passives_high
     - 2.38 us
     - 1.813 MHz
     - 0.06 deg
     - 19.51 uA, 19.56 uA
     - -42.8 dBc, -43.1 dBc
   * - fast_cold_passives_low
     - 4.48 us
     - 2.142 MHz
     - 0.27 deg
     - 18.78 uA, 18.91 uA
     - -38.1 dBc, -38.0 dBc

Two figures fall outside the specification's limits, and both stand under
crossings_slow_cold_passives_low in signoff/pending. At ss, 1.62 V and
-20 C with low resistors and MIM, THD is -33.0 dBc and -32.9 dBc against
-34 dBc. I_F is at its lowest there (5.4 uA), so the z swing that carries
20 uA at the output is largest against the main pair's tail. The frequency
there is 1.718 MHz, inside the 1.70 MHz limit.

Slow process at 85 C and 1.62 V with high resistors is also reached by the
slow_cold corner at its crossings, so the rows of signoff/droq.toml hold
that case in CI. The other four corners are not reached by a sign-off
corner and stay a record of this run.
