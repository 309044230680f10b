DROQ frequency DAC code register
================================

The frequency DAC sets I_F, and with it the oscillation frequency, from a
3-bit code on its pins code2, code1 and code0. The code register,
droq_dac_code in rtl/droq_dac_code.sv, holds that code for an SoC bus. It is
three flip-flops with a load enable, reset to the default code 4, and its
outputs drive the DAC pins straight from the flip-flops. The DAC itself is
built in transistors (doc/dac.rst) but held out of the netlist, so the
register is judged on its own bench and flow.

1. Ports
--------

The register uses one rising-edge clock and an active-low reset. The reset
is asserted asynchronously, so the pins hold the default code as soon as
rst_n falls, even before the bus clock runs. It must be released
synchronously to clk, as a bus reset synchroniser does. The table lists the
ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - bus clock, rising edge
   * - rst_n
     - input
     - reset, active low, asserted asynchronously and released on clk
   * - load
     - input
     - strobe, active high, sampled at the rising edge of clk
   * - data[2:0]
     - input
     - code to be loaded
   * - code2, code1, code0
     - output
     - the held code, most significant bit first, to the DAC pins of the same
       names

2. Operation
------------

At every rising edge of clk with rst_n high and load high, the register
takes data. With load low it holds its code whatever data does. load may
stay high over consecutive edges, and each edge then takes the data present
at it. A strobe with unchanged data leaves the pins still. While rst_n is
low the register holds code 4 and ignores clk, load and data.

The DAC's law, I_F = 10 uA x (16 + code) / 20, and the nominal frequency
of each code are given in the code table of doc/dac.rst, section 2.

Every sign-off row of the oscillator runs at the default code 4. The other
codes have no transistor run in sign-off.

3. Timing
---------

The register is timed for a bus clock of 50 MHz. The constraints are in
flow/dac_code/constraint.sdc and are given below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - clock period
     - 20 ns
   * - clock uncertainty
     - 0.20 ns for setup, 0.05 ns for hold
   * - input delay of rst_n, load and data
     - 8 ns at most (40 % of the period), 0 ns at least
   * - output delay of code2, code1, code0
     - 4 ns at most (20 % of the period), 0 ns at least
   * - input driver
     - sky130_fd_sc_hd__buf_2
   * - output load
     - 10 fF
   * - derate
     - 0.95 early and 1.05 late, on cell and net delays of clock and data

rst_n is timed as data against clk, so its release is held to recovery and
removal checks. The outputs have no timing relation to the analog DAC, and
their delay only bounds the wire to the pins.

4. Verification
---------------

The testbench benches/dac/droq_dac_code_tb.sv drives the register and reads
its pins through a model of the DAC (benches/dac/droq_dac_model.sv), which
turns the code into I_F and the nominal frequency of the code table in
doc/dac.rst. An unknown code gives an unknown I_F in the model. After each
step the bench compares the pins with the code that it expects and the
model's I_F and frequency with its own copy of that table, to 1e-5 uA and
1e-5 MHz. It prints the number of failed
comparisons as failures. Inputs change on the falling edge of the 20 ns clock
and are checked 1 ns after the rising edge. The table lists the steps in
order.

.. list-table::
   :header-rows: 1

   * - Step
     - Stimulus
     - Expected code
   * - power-on reset
     - rst_n falls 5 ns into the run, no clock, load and data unknown
     - 4
   * - reset with clock
     - three edges with load and data unknown, then a strobe of code 7
     - 4
   * - release
     - rst_n rises on a falling edge, load low, data unknown
     - 4
   * - data without strobe
     - data steps through 0 to 7 with load low
     - 4
   * - single loads
     - each code in the order 3, 0, 7, 5, 1, 6, 2, 4, each held for two
       edges against changed data
     - the code loaded
   * - strobes without change
     - load high with the held code, once and then for three edges
     - unchanged
   * - back-to-back loads
     - load high for seven edges with codes 1 to 7, then 0, 7, 0, 7, then
       one edge with load low
     - each code in turn, then held
   * - reset between edges
     - code 7 loaded, rst_n falls 5 ns after an edge, two strobes of code 2
       during reset
     - 4 at once
   * - load at release
     - rst_n rises with load high and code 6 on the falling edge before an edge
     - 6

The reset test runs in the same simulation. At three points it notes each
register output that is unknown (x or z): after the reset with no clock,
after the edges in reset with unknown inputs, and after the release. It
prints the number of outputs found unknown at any of them as
unknown_outputs. scripts/dac_logic.sh compiles and runs the bench with
Icarus (iverilog -g2012) and fails when the compile or the run fails or
either count is missing. It is the command of the sign-off bench dac_logic.

The results below come from `signoff sim signoff/droq.toml dac_logic` on
commit 412b3a1, a simulation of the RTL with Icarus 13.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - checks
     - 60
     -
   * - failures
     - 0
     - dac_logic_bench
   * - unknown_outputs
     - 0
     - dac_reset

The planted fault tests/faults/dac_reset_synchronous.patch writes the reset
as a synchronous one. The register then stays unknown until the first edge
in reset. On commit 69763cd the fault check of signoff, run from a
configuration in build/ that holds only the dac_logic bench and this fault,
reported it caught by dac_reset with 3 unknown outputs. A run of the bench
by hand on the same change gave failures = 2 and unknown_outputs = 3. The
gate-level netlist was not simulated.

5. Layout
---------

scripts/dac_flow.sh runs the stock OpenROAD flow (OpenROAD-flow-scripts,
platform sky130hd) on the register from synthesis to the final database,
with the settings of flow/dac_code/config.mk. It works in build/dac_flow, or
in the bench folder when signoff runs it as the bench dac_flow, and uses at
most two cores. The table gives the settings.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - CORNERS
     - slow fast
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_n40C_1v60.lib
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95.lib
   * - HOLD_SLACK_MARGIN
     - 0.10 ns
   * - DIE_AREA
     - 0 0 60 60 (um)
   * - CORE_AREA
     - 5.52 5.44 54.74 54.40 (um)
   * - PLACE_DENSITY
     - 0.40
   * - NUM_CORES
     - nproc, at most 2

Both Liberty corners lie at -40 C, colder than DROQ's range. The first
delay entries of inv_1 and dfrtp_1 were compared between the libraries. At
1.60 V both cells are slower at -40 C than at 100 C. At 1.95 V the flip-flop
is faster at -40 C and the inverter at 100 C.

After the flow the script times the final database (6_final.odb) in a fresh
OpenROAD session for each corner, with only that corner's Liberty loaded,
the SDC of section 3 with its derate, clocks propagated, and the parasitics
that the flow extracted with OpenRCX (6_final.spef). That extraction has one
nominal RC corner, so neither corner is timed with its own RC extreme.
droq/dac_flow.py then reads the logs. route_violations is the detailed
router's violation count after its last iteration plus the nets that
check_antennas finds after routing. Each slack is the worst of setup, hold,
recovery and removal at that corner. A missing or unreadable report, a
Liberty of the wrong corner, or an endpoint left unconstrained fails the
bench.

The results below come from `signoff sim signoff/droq.toml dac_flow` on
commit 85f5634, on the routed and extracted layout. The register, the flow
settings and the scripts are unchanged since that commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - route_violations
     - 0
     - dac_route
   * - slack_slow_ns
     - 0.5699 ns, removal of rst_n at code[2] (setup 8.4395 ns, data[0] to
       code[0])
     - dac_slack_slow
   * - slack_fast_ns
     - 0.1695 ns, removal of rst_n at code[2] (setup 10.8338 ns, data[0] to
       code[0])
     - dac_slack_fast
   * - cells
     - 3 flip-flops, 3 mux2, 4 clock buffers, 16 buffers from timing repair,
       30 taps
     -
   * - utilization
     - 353 um2, 15 % of the core
     -

The 16 repair buffers are mostly hold delays on the inputs, because the
input delay is 0 ns at least. Under signoff the flow took 84 s of the
bench's 87 s of wall time on one core (nproc gave 1 there). A run by hand on
two cores, with the same sources before that commit, took 65 s. The flow
writes a GDS in the work folder, which is not committed.
