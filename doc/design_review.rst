DROQ plan review
================

1. First review
---------------

The plan was reviewed before any circuit was designed. Each case below is
given with its severity, the fix that went into the plan or the circuit, and
the run that covers it, with its state in the first transistor-level step.
Section 3 gives the later states where the circuit has since changed.
Severity H fails a row at every corner, M fails a row at one corner or a plan
budget. All figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 4 30 25 25 25

   * - ID
     - Sev
     - Failing case
     - Fix
     - Covered by
     - State
   * - R1
     - H
     - Rectified I and Q summed into one peak hold regulate peak(|I|+|Q|)
       and settle near 14 uA.
     - Four separate peak holds (positive and negative of I and of Q), each
       equal to the amplitude. Their held currents are averaged rather than
       maximised, which also cancels a DC offset at the inputs.
     - detector bench, row detector_error; amplitude rows
     - Closed: -2.0 %, -2.3 %, -1.9 % at the three corners.
   * - R2
     - H
     - Excess phase of each integrator path adds gm sin(phi) of growth.
     - gL sized for the parasitic and excess-phase terms with authority to
       spare; balance at I_C near 1.2 uA.
     - cdta_loop prints the path phases; wakeup prints the AGC control node.
     - Closed at the corners: path phases 2.8 to 4.5 deg, and the AGC
       control node settles at 0.44 V, 0.71 V and 0.99 V (slow_cold, typical,
       fast_hot) with I_C near its balance, far below the AGC ceiling.
   * - R3
     - M
     - The p and n paths differ by one inversion, which adds systematic
       quadrature error.
     - Each main transconductor drives both p and n of the next CDTA, so each
       integrator path uses both halves and their 1.1 deg difference does not
       reach the quadrature. Dummy gate loads on the n loop match the p loop.
     - cdta_loop path phases; phase_error and phase_error_mismatch rows
     - Closed: phase error 0.41 to 0.47 deg at the corners.
   * - R4
     - H
     - Headroom at slow_cold with an NMOS pair and a PMOS leg sourcing z.
     - vr from a replica of the input device and its tail (1.19 V to 1.24 V);
       regulated PMOS inputs whose level is one Vsg above ground; single PMOS
       copies into z and cascoded NMOS copies with their gates on vr.
     - Operating points at slow_cold, printed by the block benches of bias,
       detector and AGC.
     - Open in part: the core has no printed margin table yet. The AGC
       output sink loses saturation above 3.5 uA of I_C and the detector's
       copy cascodes idle with 20 mV of margin, both outside the operating
       point.
   * - R5
     - M
     - A frequency DAC that scales I_F alone moves the z swing and THD.
     - Transconductor built of unit tail cells; the DAC switches cells and
       copy ratios together.
     - Later stage
     - Not built yet (pending frequency_dac).
   * - R6
     - H
     - A boost preset on C_agc is removed only at the integrator's slew rate.
     - I_B is a separate current steered by the detector; the integrator is
       held until ready and preset below balance.
     - wakeup row; unboosted run (runs/unboosted.toml)
     - Closed for the wake-up row: 2.45 us, 5.61 us, 4.11 us.
   * - R7
     - M
     - A voltage preset gives a different growth at each corner.
     - Preset I_C from a replica at a current ratio of iba (1.0 uA); boost
       I_B as a ratio of iref.
     - wakeup row at slow_cold and fast_hot
     - Closed.
   * - R8
     - M
     - A strong proportional path overshoots and removes the unboosted
       comparison.
     - AGC OTA tail cut to 25 nA, so the integrator cannot wind up during the
       boost; the boost is tapered over the amplitude range from about a third
       of the target up to the target.
     - agc_step row; peak envelope printed by wakeup
     - Closed for the row: agc_overshoot 3.8 %, 26.6 % and 4.5 % (CI run on
       a1b87de). The step-phase dependence is open (C3).
   * - R9
     - H
     - A gated iref path lets the bench source push the pin into a junction.
     - iref flows into an ungated NMOS diode.
     - powerdown prints the iref pin voltage
     - Closed: 0.66 V, 0.70 V, 0.63 V.
   * - R10
     - M
     - Storage nodes drift in a long power-down.
     - Peak holds reset in power-down; vr held by a 4.8 Mohm divider; z
       clamped to vr.
     - powerdown row; rewake bench
     - Closed: 0.456 uA at fast_hot; second wake-up 2.68 us, 1.31 us and
       3.66 us at typical, slow_cold and fast_hot (CI run on a1b87de).
   * - R11
     - M
     - A clipped or still-moving envelope reports a false wake-up.
     - The final amplitude counts only if the settled envelope moves less
       than 2 % peak to peak; otherwise wakeup_us is not printed and the row
       fails.
     - tests/test_measure.py and tests/test_post.py (clipped sine, slow
       ramp)
     - Closed.
   * - R12
     - M
     - Seven class-A units and a folded transconductor exceed the CDTA budget.
     - Supply measured on the whole circuit.
     - supply_current row
     - Closed: 454 uA at typical. The bias, detector and AGC block benches
       print their own currents; the wakeup bench prints only the total.
   * - R13
     - M
     - CI time of about 141 runs.
     - agc_step steps iref inside its own wake-up run; the unboosted run is
       outside CI.
     - CI wall time
     - The longest run (wakeup, 20 us) takes about 45 s of CPU. A whole CI
       run took 7.5 min on 8 cores.

2. Second review
----------------

A second reading of the plan and the specification gave the cases below.
Each was run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 25

   * - Case
     - Failing case
     - Finding and fix
     - State
   * - 1
     - With the output resistors opened in power-down the electrode capacitor
       drifts, and at first power-up it sits at 0 V.
     - The output resistors stay connected in power-down, to the held vr
       through the output filter node vo. The wakeup and rewake benches start
       from the operating point in power-down, which is the state after a
       long sleep at that corner.
     - Long sleep handled. First power-up is stated in the README from the
       first-power-up run and stays open (pending first_power_up).
   * - 2
     - Rows specified as extracted are judged only on the schematic.
     - The core is drawn (layout/droq_core.tcl) and every row of the whole
       circuit runs on the extracted core, including the crossing and
       mismatch rows. The other blocks are schematic with estimated wire
       loads.
     - Closed: droq_core signs off with zero DRC errors, an LVS match and
       core_phase_error met at the three corners.
   * - 3
     - Output offset current through the output resistor moves the output
       out of saturation over many bursts.
     - The resistor was cut to 51 kohm and returns to a filtered copy of vr,
       so the mismatch of the output copies moves the DC level by tens of
       millivolts only.
     - Closed: output_headroom_mismatch 186 mV of room at three sigma (output_offset, 30 samples at typical, drawn core extracted).
   * - 4
     - The boost path has little phase margin, and an overshoot given as a
       share of the envelope hides it.
     - The agc_step figure is the overshoot as a share of the amplitude step,
       for a step up and a step down. The boost is latched off once the
       target is first reached, and the vr replica is fed through a 2.6 us
       filter so that the iref step does not kick the oscillation.
     - Met at the bench's step time: 3.8 %, 26.6 % and 4.5 % (CI run on a1b87de, drawn core extracted). The figure depends on the phase of the step, up to 40.9 % at slow_cold (row agc_overshoot_phase, pending).
   * - 5
     - The frequency holds only because the corners pair temperature with the
       capacitor corner.
     - I_F carries a temperature slope, and frequency, wake-up and amplitude
       rows run at the temperature and supply crossings of each corner.
     - Frequency met at every crossing (1.714 to 2.288 MHz). wakeup_crossings met, 2.47 to 3.73 us, with the AGC preset tracked to the balance of I_C (failures 2.4).

3. Review of the first transistor-level circuit
-----------------------------------------------

The first whole circuit was read block by block and run at the corners, at
the crossings, under mismatch and in mode changes. Each finding below is
given with its fix, the run that covers it and its state. Severity H fails a
row at every corner or under mismatch, M fails a row at one corner or a plan
budget.

.. list-table::
   :header-rows: 1
   :widths: 5 4 28 28 20 25

   * - ID
     - Sev
     - Failing case
     - Fix
     - Covered by
     - State
   * - C1
     - H
     - The AGC OTA offset was 45 mV sigma referred to err, and 4 of 40
       instances never reached zero output.
     - Fold sources at 37.5 nA against a 50 nA tail, long (W 2, L 8), with
       the input pair in weak inversion (W 4, L 2).
     - agc_offset row, 30 samples
     - Closed: 4.04 mV sigma.
   * - C2
     - H
     - Single small copies of the detector holds gave about 15 % sigma each
       hold path and about 9 % for the detector reading.
     - Whole-unit 1:1 hold copies, no nf ratios.
     - detector_error_mismatch row, 30 samples; amplitude_i_mismatch and
       amplitude_q_mismatch rows
     - Closed: with the hold copies resized for area (failures 5.8), detector_error_mismatch spans -1.32 to 3.72 % and the amplitude rows 17.8 to 20.5 uA under mismatch (CI run on a1b87de).
   * - C3
     - H
     - The amplitude loop overshot 48 % at slow_cold and 66 % at fast_hot
       after an iref step, and the slow_cold wake-up dipped on a preset below
       balance.
     - Zero below crossover, boost latched off at the target, preset at
       balance, vr replica fed through a filter.
     - agc_overshoot and agc_loop_margin rows at every corner
     - Closed for the rows: agc_overshoot 3.8, 26.6 and 4.5 %, agc_loop_margin 49.4 to 51.6 deg, and wakeup_crossings 2.50 to 4.05 us with the preset tracked to the balance (failures 2.4), all from the CI run on a1b87de. The step-phase dependence stays open (row agc_overshoot_phase, pending).
   * - C4
     - H
     - With I_F flat in temperature the frequency left 1.70 to 2.30 MHz at
       the crossings.
     - I_F carries a temperature slope from a self-biased slope cell, with
       its start-up and its loop margin shown by rows.
     - gm_temperature, slope_startup, slope_loop_margin, frequency_crossings,
       wakeup_crossings and amplitude crossing rows
     - Closed: gm_temperature 1.20 %, slope_loop_margin 83.4 deg worst (CI run on a1b87de), slope_startup within 0.02 % with the slope cell parked at vdd (failures 4.15), frequency_crossings met, wakeup_crossings met with the preset tracked to the balance (failures 2.4).
   * - C5
     - H
     - A supply ramp with en already high did not settle.
     - A supply-good detector holds run low until vdd is high enough for the
       core, so every hold, clamp and preset restarts as at an enable edge.
     - powerup_wakeup, reenable_wakeup and short_enable_wakeup rows
     - Closed: powerup_wakeup 5.89 us at typical, 5.42 us at slow_cold and 1.56 us at fast_hot, and bias_startup -0.72 % to 0.79 %, with the feed cascode biased off vr and the longer ready delay (failures 4.14 to 4.17); reenable_wakeup and short_enable_wakeup met, all from the CI run on a1b87de.
   * - C6
     - M
     - The loss-pair tail at slow_cold had less than its Vdsat across it.
     - Tail resized for 100 mV above Vdsat at slow_cold.
     - make margins (core_margins, slow_cold, schematic); THD rows
     - Closed: the loss tail keeps 166 mV above Vdsat through the wake-up at slow_cold; THD -36.1 and -35.5 dBc there.
   * - C7
     - M
     - nf ratios in the AGC tail reference moved the tail by 10 % at the
       corners.
     - Whole unit instances only. No netlist in spice/ uses nf.
     - agc_block bench in make crossings; agc_offset row
     - Closed: the AGC preset, from whole units of iba and ibs, is 1.18 to 1.86 uA over the corners and crossings (agc_preset bench).
   * - C8
     - M
     - The settled amplitude was 5 to 10 % low at the corners.
     - The comparison trim became two stacks of three ibd units.
     - amplitude_i and amplitude_q rows
     - Closed: 19.40 to 19.54 uA at the corners.
   * - C9
     - M
     - The README left out pending items, pins and instantiation, and drew
       the boost through droq_agc.
     - README rewritten from the pending list and the netlist.
     - Read against signoff/pending and spice/droq.spice at each change
     - Closed for this state of the pending list.

4. Review of the changed plan
-----------------------------

The plan was changed for C1 to C5 (summed holds replaced by whole-unit 1:1
copies, the boost latch, the temperature slope of I_F, the supply-good
detector and the output return). A fresh reading of the specification and
the changed plan gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 4 40 25 25

   * - ID
     - Sev
     - Failing case
     - Covered by
     - State
   * - D1
     - H
     - The plan text still summed the held peaks where the circuit needs each
       hold copied 1:1 and averaged.
     - Plan text and doc/blocks.rst; detector rows
     - Closed: the detector uses 1:1 copies.
   * - D2
     - M
     - The delay of the holds adds phase lag inside the amplitude loop.
     - agc_loop_margin row
     - Closed: 47.9 to 49.5 deg.
   * - D3
     - M
     - The wake-up budget must carry the growth term gm sin(phi) of the
       path phases at every corner.
     - wakeup and wakeup_crossings rows
     - Closed: wakeup 2.83 to 3.82 us and wakeup_crossings 2.50 to 4.05 us
       (CI run on a1b87de).
   * - D4
     - M
     - The planned slope of I_F (0.42 %/K) had to hold gm within 2 % over
       temperature.
     - gm_temperature row
     - Closed: 1.20 % (CI run on a1b87de).
   * - D5
     - M
     - The current subtracted in the slope cell must come from the same
       resistor type as the one it cancels.
     - bias_startup and gm_temperature rows
     - Closed as built.
   * - D6
     - M
     - The spread of the hold droop moves the detector reading.
     - detector_error and detector_error_mismatch rows
     - Closed: detector_error 1.85 % worst and detector_error_mismatch -1.32 to 3.72 % (CI run on a1b87de).
   * - D7
     - M
     - The third harmonic rises at cold, where the swing is largest against
       the headroom.
     - thd_i and thd_q rows
     - Closed at the corners: -35.2 dBc worst at slow_cold (CI run on a1b87de). At the crossing slow_cold_passives_low THD is -29.9 dBc (pending).
   * - D8
     - M
     - The output offset current through the output resistor moves the
       output DC level out of compliance.
     - output_headroom and output_headroom_mismatch rows
     - Closed: 51 kohm returned to vo, 186 mV of room at three sigma (output_offset, 30 samples at typical, drawn core extracted).

5. Review of the preset, feed cascode and slope-cell park
---------------------------------------------------------

Three changes went into the plan together. The AGC preset sinks iba and
ibs units and holds until the detector's joined edge. The feed cascode's
gate comes from a diode of its own. The slope cell's gate line is parked
at vdd. A fresh reading of the specification and these changes gave the
cases below, worked by hand and on small decks of the kit's devices. The
state column gives what was run on the built circuit in answer.

.. list-table::
   :header-rows: 1
   :widths: 5 4 40 25 25

   * - ID
     - Sev
     - Failing case
     - Covered by
     - State
   * - R1
     - H
     - With boost_dis high and the preset below balance (-2 % at one
       crossing, lower under mismatch), the kick decays, the latch never
       sets, joined never comes and the integrator stays in its preset, so
       the oscillation never forms.
     - The latch sets once armed when no boost current arrives, so joined
       follows about 0.4 us after arming with boost_dis high; unboosted
       design run (runs/unboosted.toml)
     - Closed where run: with boost_dis high the oscillation formed in
       7.03 us at slow_cold, 85 C, 1.62 V and in 1.04 us at fast_hot, 85 C,
       1.62 V (unboosted bench, extracted core). Mismatch samples with
       boost_dis high were not run.
   * - R2
     - M
     - With the cascode gate on its own diode instead of vr, the feed
       drains sit lower, and for a short feed leg the feed current would
       run 2 % to 7 % low, moving every copy of pgate and the amplitude.
     - The feed legs are W/L 16/8, whose output conductance is small;
       bias_startup and amplitude crossing rows
     - Closed as built: I_F within 0.6 % of the gate on vr at the three
       corners (bias_startup, schematic), amplitude_i_crossings 19.00 uA
       worst at fast_hot, -20 C, 1.98 V (wakeup bench, extracted core).
   * - R3
     - L
     - No failing case was found for the slope cell parked at vdd at power
       down, a short enable, a re-enable or an enable during a supply ramp.
     - powerdown_current, short_enable_wakeup, reenable_wakeup and
       powerup_wakeup rows
     - Closed: all four met at the three corners.

6. Review of the reference filter
---------------------------------

A filter of 440 kohm and 2.25 pF on the gates of the feed leg was proposed
to spread an iref step over several cycles (doc/failures.rst, 2.3). Its
bypass, a transmission gate of W 2 um devices on settle, closed from enable
until ready. A fresh reading of the specification and this change gave the
cases below, worked by hand and on small decks of the kit's devices with
ideal logic levels and a fixed ready delay. The filter was not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 4 40 25 25

   * - ID
     - Sev
     - Failing case
     - Covered by
     - State
   * - F1
     - M
     - Supply ramp from 0 to 1.62 V in 20 us with en high, at fs and ss and
       -20 C. Closing the leg's drain switch at run lifts the filtered gate
       by 24 mV to 31 mV (40 % to 49 % of the feed current), and only the
       bypass can clear it. Its NMOS passes a 0.71 V node with body effect
       and measures 17 kohm at 1.62 V but 210 kohm at 1.50 V and 820 kohm
       at 1.45 V, and its PMOS never conducts. With run at 1.50 V the feed
       current is 27 % high at ready, 8.7 % at 2 us and 2.4 % at 4 us.
     - A supply-ramp row at fs and ss, -20 C, with run at the lowest
       supply-good trip, feed current within 2 % at ready
     - Closed by withdrawing the filter. Two further filters on the PMOS
       side, whose bypass passes a node 1.2 V below its gate, were tried and
       not kept for their agc_step figures.
   * - F2
     - L
     - Enable after a long power-down at 1.62 V and -20 C. The bypass
       measures 10 kohm at ss and 11 kohm to 24 kohm at fs under 24
       mismatch seeds, so the feed current is 0.8 % (ss) and up to 3.1 %
       (fs) off at ready and recovers with the filter.
     - Feed current within 1 % at ready at fs, -20 C, 1.62 V under
       fixed-seed mismatch
     - Closed by withdrawing the filter.

Charge injection at ready (0.24 % to 0.50 % of the feed current), leakage at
ff, 85 C and 1.98 V (0.21 uV on the gate), a re-enable during the boost, a
200 ns enable pulse, the filter's time constant (1.5 us to 1.6 us), kT/C
noise (34 uV rms), the reference present before vdd, and mismatch and
headroom were also worked, and no fault was shown in them.


7. Review of the frequency DAC plan
-----------------------------------

The plan first switched the transconductor's unit cells with the Zc copy
ratios. The drawn core has one main pair, so the change put a bias-current
DAC on I_F in droq_bias instead: the composite I_F into a bank of NMOS
units, code legs of the same unit into a PMOS diode, and PMOS copies into
ibf, with I_F = 10 uA x (12 + code) / 16 and code 4 as default. A fresh
reader given only the specification and the changed plan worked the cases
below by hand and on five scratch runs of small mirrors with an ideal
composite current. The design that followed raised the range to
I_F = 10 uA x (16 + code) / 20 (finding 2), used thirty bank units and a
1:1.5 PMOS copy (finding 1) and cascoded every ratio (finding 4). The runs
named in the last column are on commit d18f7fb, with the drawn core
extracted and the other blocks schematic, unless they say otherwise
(doc/dac.rst, sections 3 to 5). The whole sign-off run of that DAC then
missed agc_overshoot at slow_cold, a case that the review had not worked,
and the DAC was held out of the netlist (doc/failures.rst, 8.4 and 8.5), so
the states below describe the DAC's own netlist on that commit.

.. list-table::
   :header-rows: 1
   :widths: 5 4 40 25 25

   * - ID
     - Sev
     - Failing case
     - Covered by
     - State
   * - K1
     - M
     - Supply at typical. The DAC's own branches add 1.5 I_F, which gives
       485 uA at code 4 and 502 uA to 537 uA at codes 5 to 7 of the
       reviewed range (hand).
     - supply_current row at code 4, and the dac_sweep supply at each code
     - Closed at code 4: 486.5 uA (wakeup, typical). Codes 6 and 7 draw
       513 uA and 527 uA (dac_sweep, typical). The 500 uA row applies at
       the default code, and doc/dac.rst states the higher codes.
   * - K2
     - H
     - THD at -20 C. The tail and the pair's linear range fall with I_F
       while the z swing stays, so code 0 of the reviewed range reads about
       -31.6 dBc at -20 C (hand).
     - wakeup at slow_cold and code 0, run once for the datasheet
     - Open. The range was raised to 8.0 uA at code 0, and the
       amplitude and THD rows at codes 0 and 7 hold at typical (-36.4 dBc
       at code 0). At slow_cold code 0 reads -31.7 dBc, so the lower codes
       meet the THD limit at typical only. No row holds it.
   * - K3
     - M
     - Settling at enable at ss, 1.62 V, -20 C. The bank and diode lines
       bring I_F to 98 % only 0.47 us to 0.54 us after enable, against
       0.05 us for the direct feed, so code 0 is 4.4 % short at ready (sim).
     - dac_settle_at_ready in signoff/pending, and the wake-up rows at
       code 4
     - Open. The new gate lines are parked at divider taps in power-down.
       At ready I_F reads +4.8 % at slow_cold against +2.4 % before the
       DAC (scratch enable bench of droq_bias, schematic), because the
       composite current itself starts with the slope cell and
       overshoots. Four start-up aids were tried and not kept
       (doc/failures.rst, 8.3).
   * - K4
     - M
     - Unequal drain voltages. At slow_cold the legs see 0.40 V against
       0.60 V on the bank and the PMOS diode 1.22 V against 0.83 V on the
       copy, so I_F at code 4 moves -2.4 % at slow_cold and +2.7 % at
       fast_hot (sim), and the frequency row at slow_cold (1.71 MHz against
       1.70 MHz) would fail.
     - bias_startup at the three corners, and the frequency row
     - Closed by wide-swing cascodes on the bank, the legs, the PMOS diode
       and its copies. I_F at code 4 moves -0.17 %, -0.31 % and -0.12 % at
       typical, slow_cold and fast_hot against the circuit before the DAC
       (bias_startup, droq_bias schematic).
   * - K5
     - M
     - The composite node falls from 0.78 V to 0.60 V at slow_cold with a
       low-density bank, and the XTK copy and the XTF follower lose 180 mV
       to 240 mV of Vds (sim).
     - scratch enable bench of droq_bias
     - Closed by bank units at the current density of the core's diode.
       fsum sits within +10 mV to -13 mV of its old level.
   * - K6
     - M
     - I_B and the AGC preset stay on iref, so the preset margin and the
       boosted growth rate change with the code.
     - wakeup at codes 0 and 7, typical (rows at those codes)
     - Accepted. The wake-up reads 3.68 us at code 0 and 2.48 us at code 7
       at typical. No row holds the wake-up at codes other than 4.
   * - K7
     - L
     - The vr replica does not follow the code, so at code 7 the main
       pair's Vgs sits about 18 mV above the replica (hand).
     - wakeup at codes 0 and 7, typical
     - Accepted. Phase error 0.20 deg at code 0 and 0.10 deg at code 7.
   * - K8
     - L
     - The code register's leakage is outside the power-down budget
       (about 0.08 uA from the fast Liberty corner, hand).
     - none
     - Accepted. The register sits in the chip's logic domain, outside
       droq, and was not simulated with it. The DAC leaves powerdown at
       0.457 uA at fast_hot.
   * - K9
     - L
     - I_C named both the AGC's condition current and the falling current
       of the slope cell.
     - reading of spice/droq_bias.spice
     - Closed. The falling current is I_N.

Headroom of the legs, switches and PMOS copies, the DAC's mismatch and
monotonicity, the temperature drift of its ratio, its power-down leakage and
the amplitude at codes 0 and 7 were also worked, and no fault was shown in
them. A code change while the oscillator runs and the composite generator
itself were not worked.

8. Findings on the signed-off circuit
-------------------------------------

The cases below were found after the sign-off run of section 7's circuit.
Severity H misses a row at every corner, M misses one at one corner, and L
misleads a user without missing a row.

.. list-table::
   :header-rows: 1
   :widths: 5 4 40 25 25

   * - ID
     - Sev
     - Failing case
     - Fix
     - State
   * - S1
     - M
     - THD of both outputs missed -34 dBc at ff, 1.62 V, -20 C, which no
       THD row held.
     - Main pair W 3.55 L 1.5 on six tail units with a feed, and THD rows
       at the crossings
     - Closed
   * - S2
     - H
     - The detector's input followers had -3 to 10 deg of phase margin over
       the corners and crossings, and no row measured them.
     - Follower loop rows added; seven compensations tried, none kept
       (reading or wake-up)
     - Open, pending
   * - S3
     - L
     - Power-up settling held only for a 10 us ramp, the register note gave
       an old DAC law, and the supply-good trip exceeds 1.62 V at sf and
       -20 C.
     - Documents and the register bench's DAC model corrected
     - Closed
