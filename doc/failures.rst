DROQ design failures
====================

Each failure met while building the first transistor-level DROQ is kept here
with its cause and its fix. All were seen on the schematic in ngspice.

1. Core
-------

1.1 n input loop at 41 degrees
   The regulated n input of each CDTA drives only two gates while the p input
   drives six, so its loop crossed over at 98 MHz with 41 deg of phase margin
   (cdta_loop, typical). Four dummy PMOS gates were added on the n loop's gate
   line, which gives both loops the same load and 58 deg or more at every
   corner.

1.2 Amplitude held at twice its target
   With the loss pair at W/L 1/2 and 5 uA, it compressed faster with amplitude
   than the condition pair, so the net loss fell as the amplitude rose. At the
   preset I_C the oscillator held about 2.3 times its target amplitude and
   decayed only through the AGC. The loss pair now runs at W/L 1/4 on 10 uA,
   the condition pair in weak inversion at W/L 4/1, and the FVF sinks were
   halved to pay for the loss current. Growth now falls with amplitude.

1.3 Clamps too weak at slow_cold
   The 2 um PMOS clamps see only about 0.2 V of overdrive with z near 1.1 V at
   slow_cold. While the CDTAs powered up, z1 moved 60 mV before ready and the
   oscillation started from an uncontrolled state. The clamps are now 20 um
   wide.

1.4 Ripple on vr cost a degree of quadrature
   The output DC resistors return the 2 MHz output swing into vr, and the
   detector's follower and cascode gates couple its rectified swing into it.
   On the 14 kohm vr source this gave 3 mV of ripple at 2 MHz on the
   transconductors' reference, 1.3 deg of phase error and -33 dBc of THD on
   Q. The detector's gates now sit on a filtered local copy of vr, and the
   core decouples vr with 19 pF of MIM. The ripple fell to 0.8 mV, the phase
   error to 0.44 deg and the THD to -40 dBc.

2. Amplitude loop
-----------------

2.1 Limit cycle after the first closed-loop run
   With I_B at 5 uA switched over 85 % to 100 % of the target, the boost loop
   crossed over far above the peak holds' response, and the holds drooped at
   only 3 mV/us. The amplitude overshot to twice its target, the AGC pulled
   I_C down while the holds still read high, and the oscillation collapsed and
   restarted every 4 us. The fix has four parts: the boost is spread over the
   amplitude range from about a third of the target up to the target, I_B is
   1.5 uA, the hold droop is four times faster and the AGC OTA tail is 25 nA.
   The err resistor was cut from 0.9 Mohm to 0.3 Mohm to keep err inside the
   steering range.

3. AGC
------

3.1 Slow preset
   A replica carrying the preset current alone would take about 2 us to pull
   C_agc down from vdd. The replica is 32 copies of the output device at 32
   times the preset current, on only during the hold.

3.2 Transmission gate too weak at slow_cold
   The preset reached only 1.75 uA of its 2 uA by the time ready rose. The
   gate was widened to 10 um.

3.3 I_C during hold followed err
   The OTA current flowed through the zero resistor during the hold and moved
   I_C by I R gm. A small transmission gate on the control node now takes
   the OTA current during the hold.

3.4 Run stopped at a fast err edge
   The default integration stopped with "timestep too small" at a 300 mV err
   edge in the block bench. The block bench uses gear integration and prints
   no figures if the run stops early.

4. Bias
-------

4.1 vr settled too slowly
   A single 25 uA replica has about 14 kohm of output impedance, a 280 ns
   time constant with the two 10 pF z nodes. Six more copies at the same
   current density drive vr between enable and ready.

4.2 Dip and bump on vr at enable
   The replica stack conducted before its feed current arrived, and the
   reverse at turn-off, giving -150 mV or +190 mV on vr. Each replica joins vr
   only once a current sense sees its feed up.

4.3 Leg switching kicked every output
   Switching a mirror leg's drain coupled about 3 mV into iref, a 5 % dip on
   all outputs. The settle feed's gate line is switched onto the PMOS gate
   line instead of having a leg of its own.

4.4 Delay charger kicked the gate line
   The 5 uA charging device's drain swing moved the PMOS gate line by 6 mV. It
   was replaced by a device of one eighth the size with a smaller capacitor.

4.5 Settle node leaked into vr
   After ready, the floating node of the settle copies was kicked to 2.2 V and
   its join switch, with its well at vr, conducted back into vr. The switch
   well is now at vdd and the node is discharged when the settle window ends.

5. Detector
-----------

5.1 Mirror ratios from nf or mixed widths
   An nf=8 device against a single finger of the same unit width was off by
   +16 % at fast_hot and -16 % at slow_cold in these models. Every ratioed
   device is a repeated plain instance of one width.

5.2 No headroom for a mirror-loaded pair at vr
   At slow_cold the PMOS diode node of a five-transistor OTA sat below the
   pair's source. The sensing pair is folded through PMOS common gates.

5.3 Large hold devices kicked the holds
   In triode their gate capacitance kicked the hold by millivolts as the cell
   node swung, and the reading drifted by corner. The hold devices are eight
   units of 0.42/1.

5.4 Singular operating point at slow_cold
   The floating long-channel droop-bias diodes stopped the operating point in
   power-down. The droop bias line is clamped in power-down and the droop
   devices are 8 um long.

5.5 Positive-half copy read low
   Its drain voltage differed from the output device's, and it read 5 % to
   8 % low. Both now sit under cascodes at vr.

5.6 Boost tail out of saturation at slow_cold
   It delivered 2.2 uA at full boost. The tail was widened and the level
   shifters lengthened.

6. Measurements
---------------

6.1 Step overshoot read at the wrong frequency
   I_F is mirrored from iref, so a 5 % step of iref moves the oscillation
   frequency by about 2.5 %. The agc_step envelope was fitted at the frequency
   measured before the step, and the one-period fit then beat against the new
   frequency, which read as 30 % to 40 % of overshoot. Each interval between
   steps now gets its envelope at its own frequency, and a test with a 2.5 %
   frequency step covers it.
