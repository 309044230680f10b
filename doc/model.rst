DROQ Verilog-A model
====================

1. Model
--------

The model, models/droq.va, is a continuous-time behavioural description of
the whole of DROQ in Verilog-A. Its module droq_model has the seven pins of
the droq subcircuit, so it drops into the same benches and loads. Every
switch in it is smoothed with tanh or a hyperbolic smooth maximum, and it
uses none of cross, timer, transition, idtmod or absdelay, which OpenVAF
compiles but ngspice then runs wrongly. ``make model`` compiles it with
OpenVAF into build/model/droq.osdi on every call, and ``make signoff`` calls
it first. signoff/droq.toml names the result under [spice] osdi, and a deck
loads it with ``pre_osdi``. Its parameters come from block benches at the
corner being simulated (section 4), so one parameter set stands for one
corner at the bench reference of 10 uA.

The table gives the pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Model
   * - vdd, vss
     - supply sense. The enable threshold is half of vdd and the kick swing
       is vdd. The model draws no supply current.
   * - en
     - enable, smoothed over 50 mV about vdd/2. Low clamps both z nodes,
       clears the latch and the timers, presets the holds and the AGC.
   * - boost_dis
     - high removes I_B and sets the latch once armed, as in droq_detector
   * - iref
     - 65 kohm to vss, the reference diode's 0.65 V at 10 uA
   * - iout_i, iout_q
     - a_out times the z current of CDTA1 and CDTA2, sourced, with r_out to
       v_r

2. Equations
------------

The two integrators carry z_i and z_q, the z voltages about vr. Each z node
sums the main path from the other node, its own loss pair and its own
condition pair. The main path carries its excess phase as a first-order
delay tau = tan(phi) / (2 pi f_phi), written as a transcapacitance so that
it holds for a lead as well as a lag::

    i_zi = -i_m tanh(gm_qi z_q / i_m) + gm_qi tau_qi dz_q/dt
           - i_l tanh(g_l z_i / i_l) + I_C tanh(z_i / v_c)
    i_zq = +i_m tanh(gm_iq z_i / i_m) - gm_iq tau_iq dz_i/dt
           - i_l tanh(g_l z_q / i_l) + I_C tanh(z_q / v_c)

    c_z_i dz_i/dt = i_zi - g_p z_i - g_clamp (1 - ready) z_i + c_kick vdd d(ready)/dt
    c_z_q dz_q/dt = i_zq - g_p z_q - g_clamp (1 - ready) z_q

    iout_i = a_out i_zi,  iout_q = a_out i_zq

With equal nodes and no compression the loop obeys
(s c_z + G)^2 + gm^2 e^(-2 j phi) = 0, so it oscillates at
gm cos(phi) / c_z and grows at (gm sin(phi) - G) / c_z, where
G = g_p + g_l - g_C. The condition pair runs in moderate inversion, so its
gC rises more slowly than I_C. Its tanh law keeps

    g_C(I_C) = g_c (I_C / i_c_pre)^alpha_c,  v_c = I_C / g_C(I_C)

and compresses with amplitude, which is what limits the oscillation before
the AGC trims it.

The detector holds the four rectified half-waves of the detector copies
(a_out i_zi and a_out i_zq, positive and negative) on their own, as
droq_detector does, and reads their mean. Each hold charges within t_hold,
droops at r_droop, and sits at h_pre until the latch is armed. The reading
D is the mean of the holds scaled by r_droop T / (1 - exp(-r_droop T)) over
a period T, so that D equals the amplitude once settled.

The boost I_B is added to I_C until the latch sets. The latch is armed
t_arm after the enable edge, sets once armed when D reaches a_trip or when
boost_dis is high, and is held clear until armed. err joins the AGC t_join
after the latch. The AGC holds I_C at its preset until then, and afterwards
integrates::

    err  = joined g_det (D - a_0)
    ota  = v_ota tanh((err - v_os) / v_ota),  v_ota = v_ota_up or v_ota_down by the sign
    dq/dt = k_i ota,  I_C = q + k_p ota + I_B (1 - latch)

Each timer (ready, arm, join) is a state that charges towards 1.5 and
crosses 1 after its delay, so it is continuous and resets with en.

3. Parameters
-------------

The table lists each parameter with the bench and the figure it is taken
from. The core bench (benches/model_core.sp) runs droq_bias, the extracted
droq_core and droq_agc in its preset, with z_q held at vr while z_i is
driven against vr, and the other way round. Its figures are taken at
10 kHz (low) and at f_phi = 2 MHz.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source
   * - gm_iq, gm_qi
     - main gm of each path
     - core bench, z current of the held node at 10 kHz, at the I_F that
       droq_bias gives at the corner
   * - phi_iq, phi_qi
     - excess phase of each path at f_phi
     - core bench, phase of the same current at 2 MHz against 10 kHz
   * - c_z_i, c_z_q
     - z capacitance
     - core bench, imaginary part of the driven node's admittance at 2 MHz,
       from the extracted netlist with its MIM units, wiring and devices
   * - g_l
     - loss pair gL
     - core bench, gm of the extracted loss device (W 2, L 4, gate on z1)
       at the operating point
   * - g_c, alpha_c
     - condition pair gC at the preset and its power law
     - core bench, gm of the extracted condition device (W 4, L 1, gate on
       z1), and the real part of the admittance at the preset I_C and
       1.5 uA above it
   * - g_p
     - rest of the z node's conductance
     - core bench, real part of the admittance at 2 MHz plus g_c less g_l
   * - i_m
     - main pair's large-signal limit
     - core bench, DC current of the held node with the driven node at
       vr +/- 80 mV
   * - i_l
     - loss pair's large-signal limit
     - core bench, DC current of the driven node at vr +/- 80 mV, less the
       model's g_p and condition pair
   * - c_kick
     - kick into z_i
     - core bench, current into the held z1 from a small signal on kick
   * - r_out, v_r
     - output DC path and vr
     - core bench, output admittance at 10 kHz and vr at the operating point
   * - i_c_pre
     - I_C preset
     - core bench, AGC output at the operating point
   * - i_b, a_trip, t_arm, t_join
     - boost, trip level and delays of the latch
     - detector bench (benches/model_detector.sp), quadrature legs growing
       at 0.07 omega0 from 3 uA to 20 uA. a_trip is the amplitude at which
       the latch sets, which holds the lag of the holds at that growth.
   * - g_det, a_0
     - detector gain and offset
     - detector bench, err against vr at 20 uA and at 21 uA
   * - k_i, k_p, v_os, v_ota_up, v_ota_down
     - AGC integral and proportional gains, input offset and linear range
     - AGC bench (benches/model_agc.sp), droq_bias and droq_agc with err
       stepped 0, +5, -5, 0, +60 and -60 mV about vr after joined
   * - t_ready
     - enable edge to ready
     - AGC bench, droq_bias with the core's loads on its lines
   * - a_out, h_pre, r_droop, t_hold, g_clamp, t_fast
     - output copy ratio, hold preset, droop, hold charge, clamp and the
       set and clear time constant
     - the schematics (2, 1.7 uA, 0.18 per us) and model choices (10 ns,
       0.5 mS, 20 ns), not measured

4. Model bench
--------------

The command bench model of signoff/droq.toml (``python3 -m droq.model
bench``, in droq/model.py) runs at each corner in $SIGNOFF_DIR. It writes its
own decks from the templates in benches/, each including $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, and runs them one after the other:

1. the core bench, which also gives the bias currents for the next one,
2. the detector bench, fed with those currents and vr,
3. the AGC bench,
4. the model for 20.2 us in the wakeup bench's loads, with its frequency
   taken over whole cycles from 12 us after the enable edge,
5. the whole circuit in the same loads for 7.2 us with a 4 ns step, its
   frequency taken from 4 us after the enable edge.

It prints every parameter, the two frequencies and
freq_error_pct = 100 |f_model / f_transistors - 1|. It exits non-zero when
ngspice fails or prints an error, a value is missing or not finite, a fit
has no solution, or a sign is wrong (the loop, the boost turning off, the
amplitude loop). Each ngspice run sets num_threads=1, ignores any start-up
file, and gets ngbehavior=hsa on its command line, so it runs the same
under signoff and from make. The benches share nothing and leave no cache.

In a 20 us wakeup run at typical the transistors' frequency moved 0.04 %
between a 3 us window from 4.2 us and the window from 12.2 us, which is why
the whole-circuit run stops at 7.2 us.

5. Model frequency
------------------

The table gives the model_frequency figures. Each comes from one run of
the model bench in the sign-off run of signoff/droq.toml on the sources of
commit 4f6e721. The model frequency is from the model, the
transistor frequency from the whole circuit with droq_core extracted from
its drawn layout and the other blocks schematic, and the parameters from
the same extracted core and schematic blocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - model frequency (model)
     - 1.9948 MHz
     - 1.7308 MHz
     - 2.2609 MHz
   * - transistor frequency (extracted core)
     - 1.9913 MHz
     - 1.7260 MHz
     - 2.2536 MHz
   * - freq_error_pct (limit 3 %)
     - 0.178 %
     - 0.277 %
     - 0.325 %
   * - model amplitude of iout_i
     - 19.09 uA
     - 19.06 uA
     - 19.16 uA
   * - transistor amplitude of iout_i, settled from 4 us
     - 19.26 uA
     - 18.76 uA
     - 19.69 uA
   * - model wake-up
     - 2.54 us
     - 2.90 us
     - 2.37 us
   * - ngspice CPU of the bench
     - 69 s
     - 70 s
     - 69 s

The parameters of those runs follow.

.. list-table::
   :header-rows: 1

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
   * - I_F from droq_bias
     - 9.69 uA
     - 7.71 uA
     - 12.25 uA
   * - gm_iq, gm_qi
     - 121.3, 121.3 uS
     - 119.2, 119.1 uS
     - 121.2, 121.1 uS
   * - c_z_i, c_z_q
     - 9.581, 9.498 pF
     - 10.725, 10.632 pF
     - 8.496, 8.421 pF
   * - phi_iq, phi_qi
     - 4.54, 4.62 deg
     - 4.85, 4.92 deg
     - 4.48, 4.58 deg
   * - i_m
     - 41.5 uA
     - 31.2 uA
     - 54.9 uA
   * - g_p, g_l, i_l
     - 0.53 uS, 22.8 uS, 6.25 uA
     - 0.66 uS, 22.1 uS, 4.88 uA
     - 0.45 uS, 23.2 uS, 8.15 uA
   * - g_c, alpha_c, i_c_pre
     - 16.9 uS, 0.862, 1.534 uA
     - 18.1 uS, 0.861, 1.506 uA
     - 15.2 uS, 0.867, 1.542 uA
   * - c_kick, r_out, v_r
     - 68 fF, 56.6 kohm, 1.208 V
     - 77 fF, 60.4 kohm, 1.205 V
     - 61 fF, 51.2 kohm, 1.215 V
   * - i_b, a_trip
     - 1.00 uA, 16.4 uA
     - 0.94 uA, 16.5 uA
     - 1.04 uA, 16.5 uA
   * - g_det, a_0
     - -16.8 mV/uA, 19.75 uA
     - -18.2 mV/uA, 19.67 uA
     - -15.2 mV/uA, 19.88 uA
   * - k_i, k_p
     - 2.15 A/s/V, 4.42 uA/V
     - 2.28 A/s/V, 5.55 uA/V
     - 1.97 A/s/V, 3.29 uA/V
   * - v_os, v_ota_up, v_ota_down
     - 2.7, 52, 77 mV
     - 3.2, 32, 88 mV
     - 2.1, 104, 137 mV
   * - t_ready, t_arm, t_join
     - 0.65, 0.70, 0.41 us
     - 0.82, 0.74, 0.50 us
     - 0.57, 0.65, 0.36 us

6. Records
----------

``make records`` runs ``python3 -m droq.model records`` through
runs/records.toml at the three corners. It takes the parameters with the
same three benches as the model bench, runs the model for 40.2 us with
boost_dis low and high and for 240 us for the spectrum, and writes the files
below under build/records/. Each file's first line names the model and the
corner, and its second line the columns.

.. list-table::
   :header-rows: 1

   * - File
     - Columns
   * - wakeup_boost_CORNER.csv
     - time_s, iout_i_a, iout_q_a, from 0 s with the enable edge at 0.2 us
   * - wakeup_unboosted_CORNER.csv
     - the same with boost_dis high
   * - spectrum_CORNER.csv
     - frequency_hz, level_dbc: iout_i from 40 us on, over whole periods
       sampled 64 times a period, against its fundamental

The table gives the figures of the one ``make records`` run on the sources
of commit 4f6e721 (inside make datasheet), all from the model. The wake-up
is counted with the wakeup bench's rule from the enable edge.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - typical
     - slow_cold
     - fast_hot
   * - wake-up with boost
     - 2.54 us
     - 2.90 us
     - 2.37 us
   * - wake-up with boost_dis high
     - 7.98 us
     - 7.72 us
     - 7.90 us
   * - THD of iout_i, 10 harmonics
     - -45.3 dBc
     - -41.8 dBc
     - -48.4 dBc

The transistors were run on the same sources with droq_core extracted and
the other blocks schematic. At typical the sign-off run's wakeup bench gave
3.39 us with the boost, and the unboosted bench (``signoff sim
runs/unboosted.toml unboosted``, in make datasheet) gave 6.27 us with
boost_dis high. The model's boosted wake-up is 0.85 us shorter, and its
unboosted wake-up 1.71 us longer.

7. Differences from the transistors
-----------------------------------

The points below were seen by comparing the model's runs with the
transistor runs at typical, and are not mended.

- In the whole circuit the outputs carry a common transient of 12 uA to
  18 uA near 0.45 us after the enable edge, and the oscillation starts from
  about 5 uA before 0.8 us. The model starts from its kick alone, about
  3 uA, at 0.85 us (t_ready of 0.65 us from droq_bias with bench loads).
  In the records of commit 5c5bace its envelope ran about 0.5 us behind
  during the growth. On commit 4f6e721 the model settles 0.85 us before
  the transistors (section 6).
- Without the boost the model falls back more slowly after its overshoot
  (23.9 uA against 23.3 uA in the records of commit 5c5bace), so its
  unboosted wake-up is 7.98 us against 6.27 us.
- The detector of the plan holds the largest of the four rectified phases.
  droq_detector, and so the model, holds each of the four and reads their
  mean.
- The model draws no supply current, holds iref as a resistor, and its
  parameters hold for the 10 uA reference and for code 4 of the frequency
  DAC, whose code inputs the benches will give once the ports exist.

8. Planted fault
----------------

tests/faults/model_core_if_doubled.patch leaves a 10 uA source from the
core bench in the model's core bench, on top of droq_bias's I_F, while the
I_F that the bench prints is still droq_bias's. Its [[fault]] entry expects
spec:model_frequency to fail. It was checked by hand at typical only, with
``signoff sim`` on a patched copy of the sources of commit 5c5bace: gm_iq
read 173.9 uS, the model ran at 2.8958 MHz against 1.9940 MHz, and
freq_error_pct read 45.2 %. signoff's own fault check, which plants it at
every corner, was not run.
