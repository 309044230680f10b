DROQ design failures
====================

Each failure met while building DROQ is kept here with its cause and its
fix. Each was seen in ngspice, on the schematic unless the entry names the
extracted core.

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

1.5 Loss tail in triode at slow_cold
   The loss pair ran at W/L 1/4 and Vov near 0.4 V on two tail units, which
   left its tail 13 mV below Vdsat at slow_cold, so the loss current moved
   with the z swing and THD of Q was -38.9 dBc. The pair is now W/L 2/4 at
   Vov near 0.2 V on one tail unit, which leaves 0.15 V over Vdsat
   (core_margins run, slow_cold) and -40.7 dBc.

1.6 MIM overlap on the extracted core
   With a full top-plate contact, extraction adds about 0.1 pF of metal4 to
   metal3 overlap to each capacitor unit, 0.47 pF on each z node, and the
   typical frequency fell to 1.925 MHz. The top-plate contact now covers a
   tenth of the plate (14 fF for each unit) and the frequency is 1.997 MHz.
   Whether the overlap exists in silicon is not known, so it is kept as a
   frequency risk.

1.7 Gate lines of the extracted core
   The input-loop gate lines gp, gn and gm carry 60 fF to 100 fF each on the
   extracted core, mostly inside the generated devices. The added phase
   raised the growth rate, and the slow_cold wake-up rose to 6.17 us. The
   loss pair length was set to 4 um, which raises gL by 11 % and gives
   5.80 us. Doubling the input-loop bias (6.17 us, 45 uA more) and a 6 um
   loss pair (6.41 us) were tried first.

1.8 Kick line coupling
   The drawn kick line adds about 20 fF from kick to z1, and the second
   wake-up at slow_cold rose to 6.12 us. The kick capacitor is now 5.1 um
   square (5.92 us).

1.9 Core bench loads returned to vr
   Returning the detector copies of the core bench to its vr source moved
   vr by about 0.5 V, and the core relaxed at about 360 kHz. The detector
   copies now return to a separate bench source.

1.10 Frequency low with the temperature slope on the extracted core
   With I_F given its temperature slope and the core extracted, the
   frequency read 1.916 MHz at typical, 1.641 MHz at slow_cold and
   2.198 MHz at fast_hot (wakeup bench), so the typical row and the
   slow_cold row both missed. Most of the drop came from the ripple that
   the output resistors put on vr (4.13). Once that was filtered, the z
   capacitor units went from 34.1 um to 33.84 um square to centre the
   frequency.

1.11 Main pair distortion at ff, 1.62 V, -20 C
   Held at the crossings, the THD rows missed at ff with its low passives,
   1.62 V and -20 C. iout_i read -33.4 dBc and iout_q -33.0 dBc (wakeup
   bench on commit 31f18db, drawn core extracted, other blocks schematic).
   There I_F is 6.6 uA and the five main tail units carry 16.5 uA, of
   which the z swing for a 20 uA output takes 10 uA peak, so the main
   pair's third harmonic dominated. Each output copies the capacitor
   current, which raises harmonic k of z by k. The table gives the changes
   that were run, each on an uncommitted copy of commit 1c30a67 with the
   drawn core extracted unless the schematic is named.

   .. list-table::
      :header-rows: 1

      * - Change
        - Result
      * - output and detector copies of three units, with a PMOS feed
        - THD -39.5 dBc at the failing crossing, but the balance I_C fell
          28 % and the wake-up read 7.5 us to 8.8 us. With 33 preset copies
          it read 2.67 us, 4.95 us and 6.37 us, the last at the failing
          crossing.
      * - main pair W 1.33 L 0.5 on six tail units, with a feed
        - Worst THD -36.0 dBc on the schematic, but 1.708 MHz on the
          schematic and about 1.68 MHz extracted at ss, 1.62 V, 85 C.
      * - main pair W 3.55 L 1.5 on six tail units, with a feed
        - Worst THD -35.9 dBc, but gm_temperature 2.34 % against 2 %. With
          the slope cell's units at 2.78 um and 2.5 um it read 1.70 %, and
          the power-up wake-up at typical 6.78 us against 6 us.
      * - the same, with I_B of 2.5 units or 25 preset copies
        - Power-up wake-up 6.19 us and 7.23 us.
      * - the same, with I_B of two units
        - Power-up wake-up 5.44 us.

   The last is built, with C_agc at 4.9 pF (2.5). The sign-off run on
   commit 4f6e721 reads THD -36.3 dBc and -36.1 dBc at the failing
   crossing and -38.2 dBc and -37.9 dBc at worst over the corners,
   gm_temperature 1.70 %, the frequency 1.713 MHz at its lowest crossing,
   powerup_wakeup 5.24 us and wakeup_mismatch 5.79 us at three sigma.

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

2.2 Reference step moved vr and kicked the oscillation
   The vr replica was fed straight from the PMOS gate line, so a 5 % step
   of iref moved vr within about 0.3 us, by 11 mV at slow_cold and fast_hot.
   vr sets the DC level of both z nodes, and a quick shift of that level
   acts on the oscillation like a charge injected on z, about 12 % of the
   z amplitude at a phase set by the step. The agc_step overshoot read
   2.5 %, 56 % and 33 % (typical, slow_cold, fast_hot, extracted core).
   In a diagnostic copy of the netlist, an ideal sink that cancelled the
   step of the replica's feed brought slow_cold to 28 % and fast_hot to
   5 %. The replica is now fed from a copy of the gate line
   filtered by 440 kohm and 4.5 pF (about 2.6 us), bypassed from enable
   until ready, so vr drifts to its new level without exciting the
   oscillation. The overshoot reads 3.5 %, 14.0 % and 4.8 %. A filter of
   880 kohm read 3.0 %, 16.5 % and 3.9 %, so the remainder is not set by
   vr.

2.3 Overshoot depends on the phase of the step
   With the vr filter in place, moving the iref steps of agc_step later by
   0.15 us, 0.30 us and 0.45 us at slow_cold gives 22 %, 35 % and 29 %
   against 14 % at the bench's own timing. The step changes I_F, and with
   it gm and the loss pair, within about 0.6 us, while I_C stays where the
   integrator holds it. The frequency, and so the current amplitude at a
   fixed z swing, moves 5.5 % at slow_cold and 3.1 % at fast_hot against a
   5 % target, and the balance between gL and gC moves with it, so the
   integrator must carry a step of the balance that it corrects over about
   3 us. After the AGC preset change (2.4) and the resized detector holds
   (5.8) the same steps read 22.2 %, 34.6 % and 36.8 % (commit 7df3fd2,
   agc_step bench, drawn core extracted, the other blocks schematic). The
   row agc_overshoot_phase now runs these step times at every corner and
   stands in signoff/pending.

   A copy of the bench with the iref step spread over a 1.5 us ramp read
   12 % at 0.30 us and 0.45 us. Three filters that spread the step inside
   droq_bias were then tried at slow_cold. The table gives the largest
   overshoot of the up and down steps at the bench's own step time and at
   the three later ones.

   .. list-table::
      :header-rows: 1

      * - Filter, each bypassed from enable until ready
        - Overshoot
        - Side effects
      * - 440 kohm and 2.25 pF on the gates of the feed leg XF1 and XF2
        - 15.4 % to 17.7 %
        - wake-up 4.99 us at slow_cold against 3.12 us, powerup wake-up
          5.60 us at typical against 5.17 us
      * - 440 kohm to a line of its own for the PMOS copies of I_F, the
          slope cell, iref2, ibd, iba and ibs
        - 33.2 % to 36.9 %
        - powerup wake-up 5.17 us at typical
      * - the same, with the vr replica's feed filter taken from that line
        - 24.8 % to 30.8 %
        - misses agc_overshoot itself at the bench's own step time

   A fresh review of the first filter (doc/design_review.rst, section 6)
   showed that its bypass, an NMOS passing the 0.7 V gate line, hardly
   conducts at the lowest supply that starts the core at -20 C. The feed
   leg's turn-on then leaves the feed current 27 % high at ready, decaying
   with the filter. None of the three was kept.

   The filters also changed the wake-up that comes before the step. With
   the line for the PMOS copies the envelope was still at 27 uA 3.3 us
   after enable and moved by 0.2 uA between 7 us and 10 us, where the
   unfiltered circuit holds within 0.1 uA from 8 us on (agc_step bench,
   slow_cold). The figures of the second and third filters therefore mix
   the step with a loop that had not settled. The phase dependence of the
   unfiltered circuit comes from the step itself. The next step is an I_C
   made as a fraction of an I_F-derived current steered by the AGC, so
   that an iref step rescales the balance at once.

2.4 Preset off balance at the crossings
   The AGC preset was a fixed ratio of iba, 28 sink units into 24 copies of
   the output device. The wake-up took 7.19 us at typical, -20 C and 1.98 V
   and 8.35 us at slow_cold, 85 C and 1.62 V (wakeup bench, drawn core
   extracted, the other blocks schematic). Copies of the same runs with an
   ammeter on the AGC output showed two causes.

   - At typical, -20 C and 1.98 V the boost latch set 34 ns after the
     enable edge, long before ready (0.48 us) and with its set input low, in
     one 2 ns step of the run as bp rose. That run had no boost, the loop
     joined 0.8 us after the edge with the amplitude near zero, and the
     preset, far above balance, carried the growth.
   - At slow_cold, 85 C and 1.62 V the preset gave 1.38 uA against a
     balance of 1.86 uA, the settled I_C. Over the corners and crossings
     the balance runs from 1.17 uA (fast_hot, -20 C) to 1.86 uA, rises 21
     to 33 % from -20 C to 85 C and is about 20 % higher at ss than at ff,
     while iba, a copy of iref, has no temperature slope of its own.

   The latch is now held clear until armed. The replica sinks 14 iba units
   and 6 units of ibs, a new output of droq_bias made of two reference
   units less half of the XTRC current, which rises with temperature and
   with the resistor corner as the balance does. XMO and its 24 copies are
   W/L 4/2 and cascoded by devices with their gates at vss, and the replica
   holds C_agc until joined, 0.4 to 0.6 us after the boost latch, instead
   of until ready. This is the first attempt recorded against
   wakeup_crossings, and it meets the row: 2.47 us to 3.73 us over the
   twelve crossing points, the worst at slow_cold, 85 C and 1.98 V, and
   2.85 us, 2.97 us and 3.40 us at typical, slow_cold and fast_hot (wakeup
   bench, drawn core extracted). The preset lies within -2 % and +13 % of
   the balance, highest at 1.98 V, because the preset rises 3 to 4 % from
   1.62 V to 1.98 V (agc_preset bench) while the balance falls by up to 6 %
   at 85 C. The preset spreads 3.0 % sigma over mean under 30 fixed seeds
   of droq_bias and droq_agc alone (agc_preset bench, typical). With the
   replica released at ready instead of joined, the wake-up read 4.69 us at
   slow_cold and 3.64 us at fast_hot. The ibs leg adds about 10 uA to the
   settled supply current, 464 uA at typical.

2.5 Loop margin after the linear main pair
   With the main pair at W 3.55 L 1.5 (1.11), the sign-off run read
   agc_loop_margin at 44.6 deg at slow_cold against 45 deg, where it had
   read 49.4 deg. The more linear pair compresses less with amplitude, so
   the envelope moves more for a change of I_C and the crossover rose to
   186 kHz to 217 kHz. The same run read agc_overshoot_phase at 20.9 % at
   worst. C_agc sets both figures in opposite ways, as the table shows
   (agc_loop and agc_step at slow_cold, signoff sim on copies of the
   sources of commit ec3af95 with each C_agc, drawn core extracted).

   .. list-table::
      :header-rows: 1

      * - C_agc
        - Loop margin
        - Step overshoot, own time and 0.15, 0.30, 0.45 us later
      * - 4.5 pF, two 2.25 pF units
        - 44.6 deg
        - 3.6, 5.7, 20.9 and 16.1 %
      * - 4.9 pF, two 2.46 pF units
        - 46.3 deg
        - 6.8, 11.3, 28.0 and 23.2 %
      * - 5.4 pF, two 2.69 pF units
        - 47.7 deg
        - 12.7, 17.7, 35.8 and 31.0 %
      * - 6.75 pF, three 2.25 pF units
        - 50.9 deg
        - 31.3, 37.0, 59.4 and 55.1 %

   C_agc is 4.9 pF, and agc_overshoot_phase (2.3) is met with it.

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

3.5 Block bench stopped at the err edge again
   With the cascoded output and the ibs preset, the agc_block run at ss,
   1.62 V, -20 C with low passives (make crossings) stopped with "timestep
   too small" on the vr source branch at the +300 mV err edge. The bench
   drove vr straight from an ideal source onto the input gate. It now feeds
   vr through 14 kohm, the output resistance of the vr replica, decoupled
   by 20 pF as in the core, and all five crossing corners run to the end
   with the preset and its settling unchanged within 0.1 %.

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

4.6 Slope cell parked at the wrong level
   With the slope cell's gate line parked at vdd in power-down, its follower
   took all of I_F for 0.5 us after enable and the typical wake-up rose from
   2.45 us to 5.02 us. Parked at 0 V, the falling branch led the rising one
   and starved I_F around ready. The gate line is now parked at the held vr,
   and the copy that subtracts the cell's own bias (XTK) only conducts once
   the cell is up.

4.7 First supply detector
   An NMOS at 0.1 uA against 4/9 of vdd tripped below 0.8 V at 85 C, and a
   pfet of W/L 0.42/20 failed the ss model's parameter check. The detector
   is now a PMOS comparing 13/18 of vdd with its own Vsg at an iref copy.
   Its 3.3 Mohm divider added 55 ns to every ready delay, so it was cut to
   0.85 Mohm and draws only while en is high.

4.8 Feed leg moved with the supply
   The iref feed leg's mirror gained 2.1 % from 1.62 V to 1.98 V, which
   spread the frequency crossings and put fast process, 85 C and 1.98 V at
   2.33 MHz. A cascode on vr (XCF) removes it. On vr alone it starved the
   feed after a supply ramp, because vr starts near 0 V, so XCB bypasses it
   until ready. Its gate later moved off vr (4.14).

4.9 End resistance of short resistor units
   Each res_high_po unit carries about 0.38 kohm of end resistance, so a
   string of 3.125 um units came out 13 % above its sheet value. The unit
   counts of the slope strings were retuned to 32 and 7.

4.10 Shorter ready delay
   Cutting the ready capacitor from 0.46 pF to 0.34 pF helped the slow_cold
   wake-up but raised ready before I_F had settled. The 0.46 pF was kept.

4.11 Output DC out of the copies' compliance
   The output copies carry about 28 uA of class-A current each, so their
   mismatch leaves 1.1 uA sigma of DC current at the output (output_offset,
   30 samples, typical). Through the 240 kohm output resistors this moved the
   settled DC level by 262 mV sigma, and mean less three sigma left -506 mV
   of room to the copies' compliance. The resistors are now about 51 kohm,
   which leaves 130 mV.

4.12 I_F mismatch from the reference mirrors
   I_F read 2.6 % sigma over mean under 30 fixed seeds of droq_bias alone
   (bias_startup, typical), against 2 %. A sum of each device's kit Vth and
   resistor mismatch times its sensitivity gave 2.5 %. Half came from the
   PMOS reference mirror (the diode and the three I_F legs at W/L 16/2 and
   gm/Id near 12), whose 15 uA reaches a 10 uA I_F, and most of the rest from
   the I_P mirror, the XTK copy and the NMOS iref mirror. The XTC and XTP
   units gave under 0.3 %. Every PMOS unit on the gate line is now W/L 16/4
   (its eighth-size copies W/L 2/4), the I_P mirror is W/L 16/8, and the iref
   diode, feed and boost units with their small copies are L 8. The sum is
   1.6 % and the 30-seed run reads 1.64 %. The longer units cost about 1 %
   of I_F, which the I_C resistor units won back at 3.16 um. The larger gate
   line adds about 0.1 us to the ready delay.

4.13 Output resistors loaded vr at 2 MHz
   With the output DC resistors cut to 51 kohm and returned into vr, their
   2 MHz current of about 0.75 uA each put 3 mV of ripple on vr. At typical
   the quadrature error rose from 0.30 deg to 1.69 deg and the frequency
   fell from 2.038 MHz to 1.994 MHz (wakeup bench, extracted core, the same
   run with 240 kohm and with 51 kohm). The resistors now return to vo, a
   node held at vr through 21 kohm and decoupled by 20 pF, which gave
   0.15 deg and 2.045 MHz in the same run.

4.14 Feed cascode starved after a supply ramp
   With the 20 pF of the vo filter (4.13) on vr through 21 kohm, vr was only
   0.67 V when ready rose in the bias_startup bench at slow_cold, against
   1.2 V settled. The feed cascode XCF had its gate on vr, so once its
   bypass opened at ready the feed drains fell to 9 mV, the feed current
   fell to a fraction of a unit and I_F collapsed (bias_startup -99.8 %,
   slope_startup -73.5 %). A trace of the gate line, the feed drain and vr
   on copies of the bench showed this path. An earlier trial that bypassed
   XCF through an inverter on vr had missed it, because the inverter tripped
   below 0.67 V. XCF's gate now comes from a diode of its own, XCD at 0.6 uA
   from an eighth of a mirror unit, which sits at 1.08 V to 1.14 V over the
   corners without vr. I_F moves by 0.6 % or less against the gate on vr.

4.15 Slope cell parked below its level at slow_cold
   With the cascode mended, bias_startup at slow_cold still read -6.2 %. The
   PMOS that parks the slope cell's gate line at vr cannot pass vr there,
   so tgate started near 0 V and took 0.6 us to reach 1.39 V, and I_P
   lagged I_C across the check. tgate is now parked at vdd. At enable the
   follower takes most of ibf until XTC pulls tgate to its level, about
   0.2 us in the slow_cold ramp trace.
   Halving the loop capacitor instead gave -0.20 % but cut the slope loop
   margin to 78.5 deg and read 2.36 us at typical against 2.30 us for the
   park at vdd (wakeup bench, typical, extracted core). With both changes
   bias_startup reads 0.15 %, 0.80 % and -0.93 % at slow_cold, typical and
   fast_hot, and slope_startup within 0.02 % (schematic). Note 4.6 found a
   park at vdd slow before XTK was added; with XTK the typical wake-up is
   2.30 us.

4.16 Power-up wake-up at typical
   With 4.14 and 4.15 mended, powerup_wakeup still read 6.31 us at typical
   (powerup bench, drawn core extracted). A trace of the run showed the
   boosted growth about twice as fast as at an enable on a settled supply
   (85 mV of z amplitude 0.5 us after ready, against 48 mV), so the boost
   latch set with the output at 25 uA. The integrator, released at ready,
   then took I_C down and the amplitude fell to 13.5 uA before it
   recovered. Halving the slope cell's loop capacitor gave 6.32 us and
   6.33 us, with tgate parked at vr or at vdd. The preset held until
   joined (2.4) keeps I_C at its preset through the landing, and the same
   bench reads 5.17 us at typical, 3.28 us at slow_cold and 1.37 us at
   fast_hot.

4.17 Wake-up tail under mismatch
   The CI run on commit b4d2f2a read wakeup_mismatch at 6.27 us against
   6 us, three sigma over 30 samples at typical (wakeup bench, drawn core
   extracted, the other blocks schematic). Sample 10 took 7.24 us and the
   other 29 took 2.41 us to 4.80 us. In a copy of that sample's deck ready
   rose 50 ns earlier than at typical, z rose 57 mV above vr within 50 ns
   of the release (19 mV at typical), and the first half cycle already
   reached 24 uA. The boost ran on until the latch, the envelope peaked at
   29.6 uA, and the integrator took it down to 14.2 uA before it
   recovered. The table gives the copies of the sample-10 deck that were
   run, with the wake-up counted against the level from 7 us to 12 us.

   .. list-table::
      :header-rows: 1

      * - Change
        - Wake-up of sample 10
      * - none
        - 7.12 us
      * - detector of commit 6405bc6, before the hold resize
        - 6.57 us
      * - I_B of two units instead of three
        - 5.72 us
      * - latch trip 1.25 uA or 2.5 uA earlier
        - 7.70 us and 6.13 us
      * - AGC OTA tail and fold sources doubled
        - 9.01 us
      * - AGC zero resistor doubled
        - 6.49 us
      * - ready capacitor 0.59 pF instead of 0.46 pF
        - 2.29 us

   The ready capacitor is now 17 um square (0.59 pF). The 30-sample run
   then reads 4.75 us at three sigma, and the powerup bench at typical
   reads 5.89 us against 5.58 us in the CI run on b4d2f2a, because the
   clamps open 0.14 us later during the supply ramp. The wake-up at
   typical in a copy of the nominal deck moved from 2.90 us to 2.93 us.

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

5.7 Reading off at hot crossings with high resistors
   In make crossings the detector's held peak read 18.78 uA for a 20 uA
   pair at ss, 1.62 V, 85 C (r1_error 6.10 %) and 18.93 uA at ff, 1.62 V,
   85 C (5.37 %), both with high resistors, against 5 % at the sign-off
   corners. The hold copies resized in 5.8 bring the same runs to 2.04 %
   and 1.80 % (detector bench, commit 7df3fd2, schematic). Which term of
   the old sizing moved at these corners was not traced. The row
   detector_error_crossings now holds the slow case in CI.

5.8 Hold paths over 2 % under mismatch
   The detector reading spanned -3.15 % to 7.20 % at three sigma over 30
   fixed seeds at typical, against 5 %. One kit Vth sigma on each device
   in turn put the hold paths at 3.2 % to 3.7 %, led by XCNI, one unit
   against four (3.1 %), the two XCPI units against eight (1.8 %) and each
   side of the PMOS flip (1.5 %). The hold copies, the flip and the hold
   devices were resized for area where these terms came from, and the trim
   was set to five sixths of an ibd unit. The span is now -1.32 % to
   3.72 % (detector bench, 30 samples, typical, schematic), detector_error
   is 1.41 % at typical, and the wake-up at slow_cold reads 3.12 us with
   the crossings within 3.85 us (wakeup bench, extracted core).

5.9 Follower loops without phase margin
   The class-AB followers that hold zd_i and zd_q at vrd had 0.31 deg,
   2.71 deg and 1.22 deg of phase margin at typical, slow_cold and
   fast_hot, and -3.17 deg to 9.91 deg at the temperature and supply
   extremes (detector_loop bench, detector schematic, commit 6d537a3 with
   the bench added). Their dri and pgi mirrors idled at 0.4 uA, which put
   their poles at 3 MHz to 4 MHz, under a crossover of 8 MHz to 11.5 MHz
   set by 3.2 pF with 1.5 kohm on zd.

   The crossover cannot simply move down. The capacitor on zd takes the
   share of the 2 MHz current that the loop gain leaves, and zd swings
   about 65 mV at the 20 uA peak, so every picofarad and every kohm in
   series moves the reading, and moves it more where the swing differs.
   The table gives the changes that were run, on both followers alike. The
   first three ran on commit 6d537a3 with the bench added: the first, and
   the mismatch run of the second, in signoff sim, and the rest in ngspice
   on copies of signoff's run folders with the cell edited. The others ran
   on the detector_loop and detector decks that signoff sim wrote for
   commit 5ac21c5, with droq_detector edited in the run's copy and the loop
   read at zd_i by the bench's own method, all on the schematic.

   .. list-table::
      :header-rows: 1

      * - Change
        - Result
      * - eleven fold units a side, XDXI and XEXI at L 0.5,
          6.4 pF with 3.4 kohm, and the trim at thirteen twelfths of an
          ibd unit
        - 50.8 deg or more at every corner and crossing, but
          detector_error_mismatch -3.33 % to 5.22 % against 5 %, and the
          worst wake-up crossing 5.22 us against 4.05 us
      * - the same compensation on ten fold units with the old trim
        - 42.8 deg at typical, reading 4.35 % and 0.99 % to 7.56 % under
          mismatch
      * - 12.8 pF with 5.4 kohm
        - 60 deg or more, but the capacitor took the 2 MHz current off the
          outputs and the reading was 23 % to 29 % low
      * - ten fold units, 10 pF with 4.8 kohm, a zero on the mirror poles
        - 51.2 deg at worst, but the holds read 11 % lower and the reading
          15.0 % at typical, more than the trim can return
      * - mirror units on dri and pgi at half their W and L, with 10 pF and
          1.5 kohm
        - 48.0 deg at worst, but the reading moved to 13.7 % to 25.4 %
          over the corners and crossings
      * - twelve fold units, 6.5 pF with 2.4 kohm
        - 51.2 deg at worst, but with 1.2 uA of mirror idle the other half
          still conducts at the peak, and the reading at typical and -20 C
          was 0.70 % at 1.62 V and -5.74 % at 1.98 V
      * - eleven fold units, 8.2 pF with 2.4 kohm, old trim
        - 49.5 deg at worst, reading 3.12 % to 7.10 % over the corners and
          crossings and 0.29 % to 8.62 % under mismatch (signoff sim)

   The last went furthest, with the trim at seven sixths of an ibd unit,
   the latch sinks smaller by as much so that the latch trips at the same
   amplitude, and zd parked on vrd in power-down. Without the parking its
   whole-circuit run woke in 7.89 us at slow_cold, -20 C, 1.98 V (wakeup
   bench, signoff sim): charging the 8.2 pF from near 0 V at enable drove
   a pulse through the negative half that lifted its holds, and the latch
   set with the envelope at 6.5 uA. Parked, that crossing woke in 4.30 us,
   and a longer arm delay (0.4 pF on arm) instead read 5.08 us.

   With the parking, a sign-off run of signoff/droq.toml on commit 5ac21c5
   with this change and its pending rows removed (drawn core extracted,
   other blocks schematic, not merged) ended SIGNOFF PASS. The follower
   margins read 52.5 deg at worst over the corners and 49.5 deg over the
   crossings, detector_error_mismatch -4.40 % to 3.67 %,
   agc_overshoot_phase 23.8 % and wakeup_mismatch 5.51 us. But the wake-up
   lost much of its room. The table compares its wake-up rows with those
   of the sign-off run on commit 4f6e721.

   .. list-table::
      :header-rows: 1

      * - Row
        - Commit 4f6e721
        - With the change
      * - wakeup, worst corner
        - 3.39 us
        - 5.01 us
      * - wakeup_crossings
        - 4.48 us
        - 5.31 us
      * - powerup_wakeup
        - 5.24 us
        - 5.47 us
      * - reenable_wakeup
        - 3.55 us
        - 5.64 us
      * - short_enable_wakeup
        - 3.34 us
        - 4.97 us

   The temperature sweep of make datasheet on the changed sources found the
   wake-up past 6 us inside the operating range, 6.80 us at typical, 5 C,
   1.62 V, and 6.63 us and 6.76 us at fast_hot, 1.62 V, 5 C and 27 C
   (6.04 us at 55 C). The same decks with the detector of commit 5ac21c5
   read 5.20 us, 3.13 us and 4.97 us. With 0.8 uA of mirror idle the holds
   read the idle copy at small amplitudes, so the latch trips at a
   different point of the growth.
   In copies of those decks, latch sinks of 7.5 uA and 6.9 uA in place of
   8.1 uA brought fast_hot from 5.01 us to 4.41 us and 2.02 us, but left
   the 1.62 V cases at 6.2 us to 6.9 us, where the envelope overshoots to
   31 uA before the latch sets.

   None of the changes was kept, and the four follower rows stand in
   signoff/pending. Each change that met 45 deg either moved the reading
   past what the trim returns or cost the wake-up its room at 1.62 V. A
   fix needs the mirror poles above the crossover without the idle copy
   reaching the holds, which the present follower does not give.

6. Measurements
---------------

6.1 Step overshoot read at the wrong frequency
   I_F is mirrored from iref, so a 5 % step of iref moves the oscillation
   frequency by about 2.5 %. The agc_step envelope was fitted at the frequency
   measured before the step, and the one-period fit then beat against the new
   frequency, which read as 30 % to 40 % of overshoot. Each interval between
   steps now gets its envelope at its own frequency, and a test with a 2.5 %
   frequency step covers it.

6.2 Harmonics read as envelope ripple
   On the core bench, with I_C fixed and the amplitude near 35 uA, the
   harmonics made an envelope sampled every quarter period read a steady
   sine as 2 % ripple. The core post script samples the envelope once a
   period.

6.3 Second harmonic read as envelope ripple
   The envelope fitted a DC term, a linear drift and the fundamental over
   one period. The drift term is not orthogonal to the harmonics, so the
   second harmonic leaked into the fundamental by window phase, and at
   slow_cold a steady 20 uA sine read a zigzag of 1.5 uA peak to peak. The
   agc_step figure at slow_cold fell from 72 % to 56 % once the harmonics
   were fitted beside the fundamental. The core post script keeps its
   one-period stride.

7. Model
--------

7.1 Main pair sweep in gmin stepping
   The core bench first swept the driven z node from -150 mV to +150 mV in
   31 points to fit the main pair's law. Newton failed at most points and
   each fell back to gmin stepping, so the sweep alone took 47 s of a 56 s
   run at typical. The law is now fitted through three points at the
   settled swing of 80 mV, whose describing function at that swing is
   within 0.1 % of the full sweep's, and the core bench takes about 10 s.

7.2 Two-point linear AC analysis
   ``ac lin 2 10k 2meg`` in ngspice-45 returns one point only, so the
   reference-frequency values were missing. The benches use ``ac lin 3``
   and read the first and the last point.

7.3 Condition pair taken as weak inversion
   With gC taken as I_C / v_c and v_c from the AC slope of gC against I_C,
   the z node's conductance left for g_p came out near -2 uS at typical
   (worked by hand from the printed values of the first core bench run),
   because the condition pair runs in moderate inversion (gm/Id near 22 at
   0.76 uA). gC is now taken from the extracted device's gm at the preset
   and follows I_C to a power (0.86) set by the slope, which leaves g_p at
   +0.52 uS.

7.4 Loss pair limited at its tail
   With the loss pair's tanh limited at its tail current (4.7 uA at
   typical), the model's loss fell too fast with amplitude, its envelope
   came down from the boost peak at about half the transistors' rate, and
   its wake-up read 3.50 us against 2.93 us. The limit is now fitted to the
   z node's own DC current at 80 mV (6.2 uA), and the wake-up reads
   3.00 us.

7.5 Boost read after the latch from single samples
   Read point by point, the boost current into the idle ibc line of the
   detector bench alternated between +0.18 uA and -0.18 uA after the latch,
   a trapezoidal ringing on a node with almost no load. Its mean over 1 us
   is 0.3 nA. The bench judges the boost off from that mean.

7.6 AGC gain with the OTA offset left out
   The integral gain taken from the +5 mV and -5 mV ramps alone read
   1.15 A/s/V and 3.57 A/s/V at typical. The OTA's input offset (2.7 mV)
   shifts both, so the gain and the offset are now fitted together through
   the ramps at 0 and +/-5 mV (2.36 A/s/V).

8. Frequency DAC
----------------

The DAC of doc/dac.rst is held out of the netlist (8.4 and 8.5). Entries 8.1
to 8.3 were seen on droq_bias alone, schematic, in a scratch copy of the
bias_startup loads with an enable step on a settled supply. That bench is
not kept in the repository. Entries 8.4 and 8.5 come from whole-circuit runs
of the DAC's netlist on commit bbedd0b.

8.1 Leg cascodes in triode at slow_cold
   The first cut cascoded the legs from an ncas bias of its own, with the
   bank drains near 0.39 V. At slow_cold the PMOS diode sits 1.23 V below
   vdd, so dgate was 0.38 V to 0.40 V and the leg cascodes had 20 mV to
   30 mV of Vds. The bank and leg drains are now held near 0.26 V, which
   leaves the leg cascodes 58 mV above Vdsat there.

8.2 Bank drain tied to dgate missed at fast_hot
   A second cut left the legs uncascoded on dgate and set ncas one cascode
   Vgs above dgate, so the bank drain followed the legs. This matched them
   within 2 mV at slow_cold and 6 mV at typical, but at fast_hot dgate
   (0.85 V) rises above fsum (0.73 V), the bank cascode fell into triode
   with 15 mV of Vds, and the bank drain sat 0.137 V below the legs. I_F at
   code 4 read +0.65 % against the circuit before the DAC. Bank and legs
   are now both cascoded from an ncas of its own.

8.3 I_F late at ready
   Before the DAC, I_F at slow_cold arrives 0.6 us after the enable edge,
   when the slope cell starts, overshoots by 9 % and reads +2.4 % at
   ready. The DAC's bank adds about 0.8 pF to fsum and its PMOS diode
   about 1.8 pF to dgate. With dgate parked at a quarter of vdd, the diode
   pulls dgate about 0.2 V above its level while the legs wait for the
   composite, and I_F read +5.2 % at ready. The table gives the start-up
   aids that were tried at slow_cold and code 4. None was kept, and the
   finding stays open with +4.8 % at ready.

   .. list-table::
      :header-rows: 1

      * - Aid
        - I_F at ready
        - Why not kept
      * - dgate held at pgate and the PMOS source switched on when a sense
          on fsum trips
        - +6.3 % to +8.0 %
        - switching the PMOS source kicked dgate 0.115 V up through the
          gate-source capacitance of the diode and copies
      * - the same hold with ncas and pcas parked at divider taps
        - +7.4 %
        - the same kick
      * - a pull-down on dgate while a leg copy outruns a PMOS copy
        - +33.7 %
        - the pull overshot dgate to 0.25 V and lifted pcas by 0.12 V
      * - the same pull with 2 pF from pcas to vdd
        - +8.2 %
        - the pull still overshot dgate, and pcas stayed 0.15 V above its
          level for more than 1 us

8.4 Reference step overshoot through the DAC's lag
   The first whole run with the DAC (signoff run of signoff/droq.toml on
   commit bbedd0b, drawn core extracted, the other blocks schematic) read
   44.1 % in agc_overshoot at slow_cold, against 26.6 % before the DAC, and
   47.1 % in agc_overshoot_phase. The down step dominated (15.4 % up). The
   I_F line follows the iref step about 30 ns later than before, and the
   step's effect on the amplitude hangs on the phase of the oscillation at
   which it lands, so the same small lag moved the bench's own step time to
   a worse phase. The attempts below were each run on copies of the
   slow_cold agc_step decks at the bench's own step time and at the three
   later ones. Only the last, a 440 kohm and 4.5 pF filter on the gate of
   the PMOS copies bypassed from enable until ready, met 30 % at slow_cold.
   With it the wakeup bench read 6.22 us at slow_cold and the powerup bench
   ended outside the settling band at every corner, because I_F then
   settles through the filter after ready. No attempt met every row, so
   the DAC was taken out of the netlist and frequency_dac stands in
   signoff/pending.

   .. list-table::
      :header-rows: 1

      * - Change
        - Overshoot at slow_cold
        - Other figure
      * - filter of 440 kohm and 2.25 pF
        - 31.9 % to 36.0 %
        -
      * - the same with the AGC zero resistor at 660 kohm or 880 kohm
        - 46 % to 56 %, and 94 % to 102 %
        -
      * - the same with the AGC zero resistor at 330 kohm
        - 30.9 % to 34.7 %
        -
      * - the same with the AGC zero resistor at 220 kohm
        - 27.5 % to 29.8 %
        - agc_loop margin 40.8 deg at typical and 43.9 deg at fast_hot
      * - 220 kohm on 9 pF of C_agc
        - 36.5 % to 41.4 %
        - 112 % to 202 % at fast_hot, wake-up 5.31 us at fast_hot
      * - filter of 440 kohm and 6.75 pF
        - 32.8 % to 36.3 %
        -
      * - filter of 440 kohm and 4.5 pF
        - 25.8 % to 27.9 %
        - wakeup 6.22 us at slow_cold, powerup unsettled at every corner

8.5 Slow_cold wake-up ring after the DAC
   The same run read wakeup 5.29 us at slow_cold, against 2.83 us before.
   The envelope rose to 27.4 uA by 1.5 us, where it had reached 23.4 uA at
   2 us before, and its ring after the boost dipped to 17.3 uA, just below
   the settling band. The core's ibf line stays near 0 V until 0.85 us after
   enable at slow_cold, because the DAC passes only the composite current,
   which arrives with the slope cell, and dgate follows it slowly at small
   currents. Before the DAC the core's diode took the small early composite
   directly and ibf rose from 0.45 us on. The core's bias therefore comes up
   only 0.15 us before ready, and its inner loops are still moving as the
   clamps open. A copy of the run with the ready capacitor at 19 um square
   instead of 17 um gave 2.78 us and a peak of 22.3 uA. It was not taken
   further, because the step overshoot of 8.4 held the DAC out of the
   netlist.
