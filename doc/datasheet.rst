DROQ datasheet
==============

1. Description
--------------

DROQ is a current-mode quadrature sine source for a wearable bioimpedance
chip on SKY130. It delivers I and Q output currents of 20 uA peak at 2 MHz
into electrode loads of up to 2 kohm in series with 10 nF, and settles
within 6 us of its enable edge, so the chip can duty-cycle it between
measurements. It runs from 1.62 V to
1.98 V over -20 C to 85 C and uses nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po only.

The oscillator is a loop of two current differencing transconductance
amplifiers (CDTAs), each integrating on a grounded MIM capacitor, so the
frequency is the main transconductance against the capacitor. A loss pair
biased from I_F and a condition pair biased from I_C set the growth rate
apart from the frequency. At enable a kick on the first z node and a boost
current added to I_C grow the amplitude at a fixed rate. The detector
compares the held peaks of I and Q with 2 x iref, steers the boost off and
latches it, and the AGC integrator then trims I_C.

A 3-bit frequency DAC on I_F, for spectroscopy from 1.7 MHz to 2.2 MHz, is
designed and reviewed but held out of this netlist (section 7), so the
frequency is fixed near 2 MHz. Its code register is built, and its bench
and flow rows are met (doc/dac_logic.rst).

The block diagram is in the README (section 1). The blocks are one
hand-written SPICE subcircuit each in spice/, and droq_core is drawn in
Magic from the kit's device generators.

2. Pins
-------

The table gives the pins of the droq subcircuit in port order.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Use
   * - vdd
     - supply
     - 1.62 V to 1.98 V
     - supply
   * - vss
     - supply
     - 0 V
     - ground and substrate
   * - en
     - input
     - CMOS, vss or vdd
     - high runs, low powers down
   * - boost_dis
     - input
     - CMOS, vss or vdd
     - low in use, high removes the boost for the unboosted comparison
   * - iref
     - input
     - 0.63 V to 0.70 V at 10 uA
     - 10 uA sunk into an NMOS diode that is never gated, fed before vdd
       rises and held in power-down
   * - iout_i
     - output
     - DC near vr
     - in-phase current, 20 uA peak
   * - iout_q
     - output
     - DC near vr
     - quadrature current, 20 uA peak, lagging iout_i by 90 deg

The DAC's netlist adds the code pins code2, code1 and code0 after iout_q
(doc/dac.rst). They are not pins of this netlist.

3. Operating conditions
-----------------------

Every figure in this datasheet is taken under the conditions below, unless
its row says otherwise.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - supply
     - 1.62 V to 1.98 V
   * - temperature
     - -20 C to 85 C
   * - reference
     - 10 uA into iref, from a source of 10 Mohm
   * - enable and boost_dis
     - 5 ns edges through 1 kohm
   * - load of each output
     - 2 kohm in series with 10 nF, plus 2 pF, with the electrode capacitor
       at its operating DC

The three corners of the sign-off are typical (tt, 1.80 V, 27 C),
slow_cold (ss, 1.62 V, -20 C, resistors and MIM high) and fast_hot (ff,
1.98 V, 85 C, resistors and MIM low). The crossing rows add -20 C and 85 C
at 1.62 V and 1.98 V to each corner.

4. Electrical characteristics
-----------------------------

The table gives the settled figures over the three corners and their
temperature and supply crossings. Each figure comes from the sign-off run of
signoff/droq.toml named in section 12, with droq_core extracted from its
drawn layout and droq_bias, droq_detector and droq_agc schematic with
estimated wire loads. Min and max are taken over the corners and crossings
that the row runs, and typical is the typical corner at 1.80 V and 27 C.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typical
     - Max
     - Limit
   * - frequency, corners and crossings
     - 1.713 MHz
     - 1.992 MHz
     - 2.255 MHz
     - 1.70 to 2.30 MHz
   * - wake-up from the enable edge
     - 1.75 us
     - 3.39 us
     - 4.48 us
     - 6 us
   * - peak current of iout_i
     - 18.78 uA
     - 19.00 uA
     - 19.58 uA
     - 17 to 23 uA
   * - peak current of iout_q
     - 18.91 uA
     - 19.09 uA
     - 19.65 uA
     - 17 to 23 uA
   * - quadrature error, corners
     - 0.124 deg
     - 0.148 deg
     - 0.193 deg
     - 2 deg
   * - THD of iout_i, corners
     - -44.6 dBc
     - -41.5 dBc
     - -38.2 dBc
     - -34 dBc
   * - THD of iout_q, corners
     - -45.7 dBc
     - -41.6 dBc
     - -37.9 dBc
     - -34 dBc
   * - supply current, settled
     -
     - 488 uA
     -
     - 500 uA at typical
   * - power-down current, fast, 1.98 V, 85 C
     -
     -
     - 0.456 uA
     - 1 uA
   * - detector reading of a 20 uA pair, corners and crossings
     - 1.28 %
     - 1.41 %
     - 2.77 %
     - -5 to 5 %
   * - output DC headroom to the copies' compliance, corners
     - 198 mV
     - 334 mV
     - 452 mV
     - 0 mV
   * - amplitude overshoot after a +5 % iref step, corners
     - 4.77 %
     - 4.77 %
     - 6.78 %
     - 30 %
   * - AGC loop phase margin, corners
     - 46.3 deg
     - 47.8 deg
     - 50.3 deg
     - 45 deg
   * - input loop phase margin, corners
     - 52.2 deg
     - 53.0 deg
     - 79.4 deg
     - 45 deg

The frequency is the main transconductance against the z capacitance, so it
follows the MIM corner and the mobility. It reads 1.725 MHz at slow_cold and
2.255 MHz at fast_hot, and 1.713 MHz at its lowest crossing, inside the
1.70 MHz to 2.30 MHz row with little room at the low end. The untrimmed spread misses the stretch row of 1.88 MHz to
2.12 MHz, which gates nothing.

5. Wake-up with and without boost
---------------------------------

At enable the ready edge releases the z clamps and kicks the first z node,
and the boost current grows the amplitude at a fixed rate until the
detector latches it off. With boost_dis high the amplitude grows only on
the AGC preset and the integrator. The figure shows the outputs after the
enable edge at typical, from the transistors, with the boost (wakeup bench)
and with boost_dis high (unboosted bench, make datasheet).

.. image:: wakeup_boost.png

The table compares the wake-up of the transistors with that of the
Verilog-A model over 40 us at each corner (make records).

.. list-table::
   :header-rows: 1

   * - Wake-up
     - typical
     - slow_cold
     - fast_hot
     - Source
   * - with boost
     - 3.39 us
     - 3.30 us
     - 2.18 us
     - sign-off run, extracted core
   * - with boost_dis high
     - 6.27 us
     - 2.91 us
     - 8.24 us
     - unboosted bench in make datasheet, extracted core
   * - with boost, 40 us record
     - 2.54 us
     - 2.90 us
     - 2.37 us
     - model
   * - with boost_dis high, 40 us record
     - 7.98 us
     - 7.72 us
     - 7.90 us
     - model

.. image:: wakeup_model.png

The boost roughly halves the wake-up of the transistors at typical and
fast_hot. At slow_cold the AGC preset lies above balance, so the unboosted
start grows as fast and settles in 2.91 us. Without the boost the
specification's 6 us is missed at typical and fast_hot. With the boost the
model settles 0.85 us before the transistors at typical, and without boost
it settles later than they do, because its growth without boost rests on the
AGC preset and integrator alone (doc/model.rst, section 7).

6. Frequency and spectrum
-------------------------

The figure gives the settled frequency against temperature at each corner's
supply, from the wakeup bench run at -20 C, 5 C, 27 C, 55 C and 85 C (make
datasheet). I_F carries a temperature slope that holds the main
transconductance, so at typical the frequency stays within 1.941 MHz and
1.992 MHz over the range.

.. image:: frequency_temperature.png

The settled spectrum of iout_i at typical, from the wakeup bench, is shown
beside the model's long record. The transistors' third harmonic sets the
THD. The model's harmonics are lower, because its transconductors
compress as tanh and not as the drawn pairs do, so the model is not used
for distortion figures.

.. image:: spectrum.png

7. Frequency DAC
----------------

The frequency DAC scales I_F by (16 + code) / 20 through a bank of equal
NMOS units, switched legs and a PMOS return, and keeps the temperature slope
of I_F (doc/dac.rst). It was built on commit d18f7fb and run there at
typical with the drawn core extracted and the other blocks schematic. The
figure gives the frequency at each code from its dac_sweep bench, from
1.715 MHz at code 0 to 2.166 MHz at code 7, monotonic with at least 2.60 %
a step. The amplitude rows held at codes 0 and 7, and THD read -36.4 dBc at
code 0 and -41.3 dBc at code 7 at typical.

.. image:: frequency_code.png

With the DAC in the netlist, the whole sign-off run on commit bbedd0b missed
agc_overshoot at slow_cold (44.1 % against 30 %), and a filter that mended
it made the slow_cold wake-up 6.22 us. The DAC is therefore held out of the
netlist, and frequency_dac stands in signoff/pending (doc/failures.rst, 8.4
and 8.5). Its code register, rtl/droq_dac_code.sv, resets to code 4, loads
on a strobe, and passes its bench, reset test and stock flow.

8. Amplitude and phase under mismatch
-------------------------------------

The mismatch rows run 30 fixed-seed samples of the kit's mismatch model at
typical, on the schematic blocks and the extracted core. The table gives
the mean less and plus three sigma of each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean - 3 sigma
     - Mean + 3 sigma
     - Limit
   * - quadrature error
     - -0.527 deg
     - 0.216 deg
     - -3 to 3 deg
   * - peak current of iout_i
     - 17.67 uA
     - 20.23 uA
     - 17 to 23 uA
   * - peak current of iout_q
     - 17.80 uA
     - 20.29 uA
     - 17 to 23 uA
   * - wake-up
     - -0.09 us
     - 5.79 us
     - 6 us
   * - detector reading
     - -1.32 %
     - 3.72 %
     - -5 to 5 %
   * - output DC headroom
     - 152 mV
     - 436 mV
     - 0 mV

The spread of I_F over 30 seeds of droq_bias alone is 1.32 % sigma over
mean, and the AGC input offset is 4.71 mV sigma.

9. Power-down
-------------

With en low every branch but the vr divider is gated, the clamps hold both
z nodes at vr, and the output DC resistors stay connected so that the
electrode capacitors keep their charge between bursts. The power-down
current at fast, 1.98 V and 85 C is 0.456 uA, most of it in the vr divider
of 4.8 Mohm. A second enable 1 us after a 12 us burst settles in 2.57 us
at worst over the corners, an enable dropped for 0.2 us during the boost in
3.55 us, and a 0.15 us enable pulse followed by an enable in 3.34 us.
A supply ramp from 0 V in 10 us with en high settles 5.24 us at worst after
vdd reaches 1.62 V. Faster ramps fail to settle within 6 us (1 us at
typical, 5 us at slow_cold), so en should rise after vdd is up.

10. Verilog-A model
-------------------

models/droq.va is a continuous Verilog-A model of the whole of DROQ, whose
parameters come from block benches of the extracted core, the detector and
the AGC at the same corner (doc/model.rst). The model bench compares its
frequency with a short run of the transistors in the same command. The
table gives the figures of the sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - freq_error_pct, model against transistors
     - 0.178 %
     - 0.277 %
     - 0.325 %
     - 3 %

11. Layout
----------

droq_core, the two CDTAs with their z capacitors, the kick capacitor, the vr
decoupling and the common-centroid bias mirrors, is drawn by layout/droq_core.tcl
from the kit's device generators in Magic. It measures 90,378 um2, with zero
DRC errors and an LVS match in its own sign-off (signoff/droq_core.toml), and
its quadrature error on bench bias after extraction is 0.426 deg to
0.447 deg over the corners (run on commit 4f6e721). The bias, detector and AGC blocks are not
drawn.

.. image:: droq_core_layout.png

12. Runs and open items
-----------------------

The figures of sections 4, 5, 8, 9 and 10 come from `signoff run
signoff/droq.toml` on the sources of commit 4f6e721, which ended SIGNOFF
OPEN with the four follower loop rows its only misses. The model records
come from make records, and the temperature sweep and the unboosted runs from
make datasheet, on the same sources.

The items below stand in signoff/pending, so the sign-off of
signoff/droq.toml ends open rather than passed:

- frequency_dac. The DAC of section 7 is held out of the netlist.
- follower_i_loop_margin, follower_q_loop_margin and their crossing rows.
  The class-AB followers on zd_i and zd_q in droq_detector have almost no
  phase margin (README, section 5).
- first_power_up. An enable within about 31 ms of the first power-up does
  not settle in 6 us while the electrode capacitors charge from 0 V
  (README, section 2).
- crossings_slow_cold_passives_low. At ss, 1.62 V and -20 C with low
  resistors and MIM, outside the sign-off corners' crossings, THD is
  -33.0 dBc (doc/crossings.rst).
