DROQ blocks and interfaces
==========================

1. Blocks
---------

Each block is one hand-written subcircuit in spice/. The top level,
spice/droq.spice, connects the leaf blocks and holds no devices. The ports
below differ from the first plan in the places given with their reasons in
section 3.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Ports
   * - droq (top)
     - instances only
     - vdd vss en boost_dis iref iout_i iout_q
   * - droq_cdta
     - regulated p and n inputs (flipped voltage followers), Z stage with z, a
       2x output copy and a 2x detector copy, main, loss and condition
       transconductors, a PMOS feed that returns the main tail's sixth unit
     - vdd vss p n z zo zd x xb vr ibf ibc pd
   * - droq_core
     - CDTA1, CDTA2, C1, C2, kick capacitor, z clamps, I_F and I_C mirror
       diodes, vr decoupling
     - vdd vss iout_i iout_q zd_i zd_q vr ibf ibc pd ready kick
   * - droq_detector
     - class-AB input followers on zd_i and zd_q held at vr, four peak holds
       reset in power-down with whole-unit 1:1 copies, comparison with
       2 x iref, boost steering, the boost latch and the joined edge
     - vdd vss zd_i zd_q iref2 ibb ibd err ibc vr pd joined
   * - droq_agc
     - folded-cascode OTA, C_agc with its series zero, cascoded I_C output
       and its replica, preset from iba and ibs held until joined
     - vdd vss err ibc iba ibs vr ready joined pd
   * - droq_bias
     - iref mirror bank with the temperature slope of I_F and its copy ibs,
       I_B, vr replica
       with its filtered feed and its power-down divider, supply-good
       detector, output DC resistors returned to the filter node vo, enable,
       ready and kick
     - vdd vss en boost_dis iref ibf ibb iref2 ibd iba ibs vr pd ready kick
       iout_i iout_q

2. Interface signals
--------------------

Bias currents travel between blocks as currents. Inside droq_core the ibf
and ibc ports of the two CDTAs carry the gate lines of the core's own mirror
diodes, so both CDTAs share one mirror. The table gives the nominal values at
typical.

.. list-table::
   :header-rows: 1

   * - Net
     - From
     - To
     - Value and direction
   * - iref
     - bench
     - droq_bias
     - 10 uA into an NMOS diode that is never gated
   * - ibf
     - droq_bias
     - droq_core
     - I_F, 10 uA at 27 C sourced into the core's NMOS diode, rising with
       temperature so that the main gm holds within 2 %
   * - ibb
     - droq_bias
     - droq_detector
     - 5 uA sunk from the detector's PMOS diode, off with boost_dis or pd;
       the detector mirrors 0.2 of it as I_B = 1.0 uA
   * - iref2
     - droq_bias
     - droq_detector
     - 20 uA sourced
   * - ibd
     - droq_bias
     - droq_detector
     - 10 uA sourced, the detector's own bias
   * - iba
     - droq_bias
     - droq_agc
     - 5 uA sourced, the AGC's own bias and the flat part of its preset
   * - ibs
     - droq_bias
     - droq_agc
     - 3.4 uA sourced, two reference units less the tref2 string current of
       the slope cell; 2.0 uA to 4.5 uA over the crossings, higher at high
       temperature and with high resistors (agc_preset bench)
   * - ibc
     - droq_agc, droq_detector
     - droq_core
     - I_C, the AGC output plus the steered boost, sourced into the core's
       NMOS diode; balance 1.17 uA to 1.86 uA over the corners and
       crossings, preset from 14 iba and 6 ibs sink units into 24 copies of
       the output device, within -2 % and +13 % of the balance (copies of
       the wakeup bench with an ammeter on the AGC output)
   * - joined
     - droq_detector
     - droq_agc
     - full-swing logic; rises 0.4 us to 0.6 us after the boost latch sets
       and ends the preset
   * - vr
     - droq_bias
     - all
     - 1.19 V to 1.24 V over the corners in operation, held by a 4.8 Mohm
       divider in power-down, and follows iref through a 2.6 us filter after
       ready
   * - pd, ready, kick
     - droq_bias
     - all
     - full-swing logic; ready rises 0.48 us to 0.86 us after en over the
       crossings (bias_block in make crossings)
   * - zd_i, zd_q
     - droq_core
     - droq_detector
     - 2x copies of the z currents, 20 uA peak at the target amplitude
   * - err
     - droq_detector
     - droq_agc
     - vr plus about 30 mV for each uA that the held peak falls short of
       2 x iref

3. Changes from the first plan
------------------------------

The following ports were changed, each for the reason given.

.. list-table::
   :header-rows: 1

   * - Block
     - Change
     - Reason
   * - droq_cdta
     - x becomes x and xb
     - Both drains of the main pair drive the next CDTA, one into p and one
       into n. The tail current cancels in the difference and the full device
       gm reaches the next z node without a folding stage, and the p and n
       paths carry equal halves, so their phase difference does not reach the
       quadrature.
   * - droq_core
     - adds ready
     - The z clamps are released by ready, while kick only injects charge.
   * - droq_detector
     - adds ibd
     - The input followers and holds need a bias of their own.
   * - droq_agc
     - adds iba
     - The OTA and the preset replica need a bias of their own, and the preset
       is partly a ratio of it.
   * - droq_agc, droq_bias
     - adds ibs
     - The balance I_C moves with temperature and the resistor corner, which
       iba does not, so the rest of the preset comes from a copy of the
       slope cell's current.
   * - droq_agc, droq_detector
     - adds joined
     - Held until the loop joins instead of until ready, the preset carries
       I_C through the boosted growth, which shortened the wake-up at
       slow_cold from 4.69 us to 2.97 us.
