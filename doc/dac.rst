DROQ frequency DAC
==================

1. Circuit
----------

This DAC is designed and reviewed, but it is held out of the netlist in
spice/, because with it the rows agc_overshoot and, with the filter that
mended that row, wakeup and powerup_wakeup failed at slow_cold
(doc/failures.rst, 8.4 and 8.5). Its netlist and benches stand on commit
bbedd0b, and every figure below comes from that commit. frequency_dac
stands in signoff/pending.

The DAC scales I_F, the bias of the main transconductors, so the oscillation
frequency follows a 3-bit code. It sits in droq_bias and leaves the core as
drawn. The composite I_F (three pgate units less the XTK copy, plus I_P,
less the falling slope current I_N) flows on fsum into a bank of thirty
equal NMOS units, each W/L 0.42/6.3 at a thirtieth of the current, which is
the current density of the core's I_F diode. Sixteen fixed legs and
switched groups of four, two and one leg of the same unit sink from a PMOS
diode of two units (W/L 16/4), and three copies of that unit return the
current into ibf. I_F is therefore (16 + code) / 20 of the composite, and
code 4 gives the I_F of the circuit before the DAC.

Each ratio is built from whole, equal instances, and the units of each
ratio see equal drain voltages. The bank and the legs share the cascode
gate ncas, which a narrow diode on an eighth of a mirror unit places so
that the bank and leg drains sit near 0.26 V at slow_cold. The PMOS diode
and its copies share the cascode gate pcas, which a long triode head on an
iref copy places about 0.33 V below their source at slow_cold. Each switched group is switched
above its cascode, so every leg gate stays on fsum and the bank's load does
not change with the code. The code pins drive the switches through two
inverters each.

In power-down the PMOS source switch is open and the bias feet of ncas and
pcas are cut, so the DAC draws only leakage. The gate lines are parked at
taps of the vr divider: ncas at half of vdd, dgate at a quarter and pcas
at a sixth.

2. Pins and codes
-----------------

The table gives the pins that the DAC adds to the droq subcircuit, which
appends them to its port list as code2, code1 and code0.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Use
   * - code2
     - input
     - CMOS, vss or vdd
     - most significant bit, high is 1
   * - code1
     - input
     - CMOS, vss or vdd
     - middle bit
   * - code0
     - input
     - CMOS, vss or vdd
     - least significant bit

The code table gives I_F at 27 C for a composite of 10 uA, the nominal
frequency that the dac_sweep figures are held to, and the frequency that
the dac_sweep bench measured at typical (commit d18f7fb, drawn core
extracted, the other blocks schematic). The nominal frequency is
2.0 MHz x ((16 + code) / 20)^0.64, where 0.64 is the slope of frequency
against I_F from 8 uA to 12 uA in the forced-I_F runs of the DAC plan.
Every sign-off row other than the DAC's own runs at code 4.

.. list-table::
   :header-rows: 1

   * - Code
     - I_F
     - Nominal
     - Measured
   * - 0
     - 8.0 uA
     - 1.734 MHz
     - 1.715 MHz
   * - 1
     - 8.5 uA
     - 1.802 MHz
     - 1.796 MHz
   * - 2
     - 9.0 uA
     - 1.870 MHz
     - 1.866 MHz
   * - 3
     - 9.5 uA
     - 1.935 MHz
     - 1.932 MHz
   * - 4
     - 10.0 uA
     - 2.000 MHz
     - 1.994 MHz
   * - 5
     - 10.5 uA
     - 2.063 MHz
     - 2.054 MHz
   * - 6
     - 11.0 uA
     - 2.126 MHz
     - 2.111 MHz
   * - 7
     - 11.5 uA
     - 2.187 MHz
     - 2.166 MHz

The smallest step between neighbouring codes is 2.60 %, and the code
furthest from its nominal is code 0 at -1.08 %. Each frequency is fitted
over the last 1.5 us of its code's segment, which lasts 2.5 us from code 1
on. The run took 121.6 s of CPU at typical, with its post script.

3. Results at the codes
-----------------------

The wakeup bench was run at typical at codes 0, 4 and 7, and at slow_cold
at code 0 (commit d18f7fb, drawn core extracted, the other blocks
schematic). The table gives its settled figures.

.. list-table::
   :header-rows: 1

   * - Corner and code
     - Frequency
     - Wake-up
     - Amplitude I and Q
     - THD I and Q
   * - typical, 0
     - 1.720 MHz
     - 3.68 us
     - 19.18 uA, 19.29 uA
     - -36.4 dBc, -36.3 dBc
   * - typical, 4
     - 1.992 MHz
     - 2.93 us
     - 19.04 uA, 19.13 uA
     - -39.6 dBc, -39.5 dBc
   * - typical, 7
     - 2.164 MHz
     - 2.48 us
     - 18.93 uA, 19.02 uA
     - -41.3 dBc, -41.0 dBc
   * - slow_cold, 0
     - 1.436 MHz
     - 3.38 us
     - 19.48 uA, 19.58 uA
     - -31.7 dBc, -31.4 dBc

At slow_cold the lowest code misses the THD limit of -34 dBc and the
frequency floor of 1.70 MHz. The distortion rises as I_F falls, because
the z current that the AGC holds is fixed while the main pair's tail
follows I_F. Code 0 therefore meets the specification at typical but not
at slow_cold, and codes 1 to 3 were not run at slow_cold.

The supply current rises with the code, because the core's currents follow
I_F. The table gives the settled supply current at typical from the same
dac_sweep run, averaged over each code's window. The wakeup bench at code 4
reads 486.5 uA, against 470 uA before the DAC, and 528.1 uA at code 7.

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Supply
     - 433.0 uA
     - 445.1 uA
     - 458.0 uA
     - 471.0 uA
     - 485.2 uA
     - 499.5 uA
     - 512.6 uA
     - 526.6 uA

Codes 6 and 7 draw more than the specification's 500 uA at typical, and
code 5 is within 0.5 uA of it. The supply row holds at code 4 only.

4. Review findings
------------------

The plan's DAC section was reviewed before design (doc/design_review.rst,
section 7). The table gives each finding with what closes it. Figures marked
bias_startup come from that bench on droq_bias alone, schematic, at commit
d18f7fb against the same bench on commit aa74908 before the DAC. Figures
marked settle come from a scratch copy of that bench's loads with an enable
step on a settled supply, droq_bias schematic alone, which is not kept in
the repository.

.. list-table::
   :header-rows: 1
   :widths: 5 30 40 25

   * - ID
     - Finding
     - Closure
     - State
   * - 1
     - DAC branches add to the supply, over 490 uA at code 4.
     - Thirty bank units, so the PMOS diode carries half of I_F and the
       copies run at 1:1.5. The DAC adds the diode current, the new copy of
       I_F and two 0.6 uA bias branches.
     - Closed: 486.5 uA at code 4 (wakeup, typical). Codes 5 to 7 in
       section 3.
   * - 2
     - THD at -20 C at the low codes.
     - Not changed by this design.
     - Open: -31.7 dBc at code 0, slow_cold (section 3).
   * - 3
     - I_F not settled within 1 % at ready at slow_cold.
     - dgate, ncas and pcas are parked at divider taps in power-down.
       The composite itself arrives only 0.6 us after the enable edge at
       slow_cold, when the slope cell starts, and overshoots.
     - Open: at ready, I_F reads +4.8 % at codes 0, 4 and 7 against +2.4 %
       before the DAC (settle, slow_cold). At typical +13.8 % against
       +7.2 %, and at fast_hot +20.5 % against +10.6 %, both on the design
       before ncas got its final diode length. doc/failures.rst, 8.3.
   * - 4
     - Unequal drain voltages move I_F by -2.4 % to +2.7 % at code 4.
     - Wide-swing cascodes on the bank, the legs, the PMOS diode and its
       copies.
     - Closed: I_F at code 4 reads 9.620 uA, 7.806 uA and 11.992 uA against
       9.636 uA, 7.830 uA and 12.006 uA before the DAC (-0.17 %, -0.31 %,
       -0.12 %, bias_startup at typical, slow_cold, fast_hot).
   * - 5
     - A low-density bank lowers fsum by up to 0.26 V and the Vds of XTK
       and XTF with it.
     - Bank units at the core diode's current density.
     - Closed: fsum sits 10 mV above its old level at slow_cold (settle),
       and 2 mV and 13 mV below it at typical and fast_hot (settle, design
       before the final ncas diode).
   * - 6
     - I_B and the AGC preset stay on iref.
     - Not changed by this design.
     - Open: the wake-up at codes 0 and 7 holds at typical (section 3).
   * - 7
     - The vr replica does not follow the code.
     - Not changed by this design.
     - Open: phase error 0.20 deg at code 0 and 0.10 deg at code 7
       (wakeup, typical).
   * - 8
     - Code register leakage in power-down.
     - Outside this block.
     - Not run here. The DAC itself leaves powerdown at 0.457 uA at
       fast_hot (0.456 uA before).
   * - 9
     - I_C names two currents.
     - The falling slope current is named I_N in droq_bias.
     - Closed.

The bank and leg drains sit at 0.262 V and 0.254 V at slow_cold and code 4,
which leaves the legs 82 mV and their cascodes 58 mV above Vdsat (settle).
This is short of the plan's 100 mV, because the PMOS diode sits 1.24 V below
vdd there and leaves 0.37 V for a leg and its cascode.

5. Rows at code 4
-----------------

The benches that the DAC can move were run once at the three corners on
commit d18f7fb, and bias_startup once under 30 fixed seeds at typical. The
table gives their figures against those before the DAC. The wakeup,
powerup, gm_temperature and powerdown benches use the drawn core extracted
with the other blocks schematic, and bias_startup droq_bias schematic
alone.

.. list-table::
   :header-rows: 1

   * - Row
     - typical
     - slow_cold
     - fast_hot
     - Before the DAC
   * - wakeup
     - 2.93 us
     - 5.29 us
     - 3.79 us
     - 2.93 us at typical
   * - frequency
     - 1.992 MHz
     - 1.711 MHz
     - 2.282 MHz
     - 1.71 MHz and 2.28 MHz
   * - powerup_wakeup
     - 5.41 us
     - 5.46 us
     - 1.55 us
     - 5.89 us at typical
   * - bias_startup
     - 0.91 %
     - 0.01 %
     - -0.86 %
     - 0.79 %, -0.32 %, -0.72 %
   * - gm_temperature
     - 1.22 %
     - 2.28 %
     - 3.35 %
     - 1.20 % at typical
   * - powerdown
     - 0.377 uA
     - 0.314 uA
     - 0.457 uA
     - 0.456 uA at fast_hot
   * - if_mismatch
     - 1.85 %
     -
     -
     - 1.33 %

The gm_temperature row is held at typical only, and powerdown at fast_hot
only. Against 1.33 % before, the bank, the legs and the PMOS units add about
1.3 % sigma of I_F in root sum, so if_mismatch keeps 0.15 % of margin to
its 2 %. The wake-up at slow_cold reads 5.29 us, because the envelope dips to
17.30 uA after the boost, 0.07 uA inside the settling band's edge, and
stays outside it until 5.3 us. The same ring made that figure move between
2.8 us and 5.0 us before the DAC (doc/failures.rst, 2.3).

6. Runs not made
----------------

The mismatch rows of the wakeup bench, agc_step, agc_loop, rewake,
reenable, short_enable, slope_loop, cdta_loop and the crossing rows were
not run with the DAC in place. The
iref step of agc_step now reaches I_F through the bank and the PMOS diode,
and the mode-change benches start the parked gate lines, so those rows must
be read again in the next CI run.
