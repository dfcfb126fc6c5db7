Logic
=====

ct_ctrl decodes the channel's configuration pins into the switch selects of the delay network and
the threshold DAC. It is purely combinational, with no clock and no state, and is written in
SystemVerilog (``rtl/ct_ctrl.sv``). ``rtl/netlist.py`` synthesises it with Yosys to 29 cells of
sky130_fd_sc_hd (96 transistors) in ``build/ct_ctrl.spice`` (``make logic``), and the channel's
transistor benches simulate that netlist.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - dly0, dly1
     - input
     - delay code, dly1 the MSB
   * - dly_en
     - input
     - delay path enable
   * - thr0 .. thr5
     - input
     - threshold code, thr5 the MSB
   * - tap1, tap2, tap3
     - output
     - delay capacitor selects of ct_dled
   * - byp, bypb
     - output
     - delay path bypass and its complement
   * - t0 .. t6, tb0 .. tb6
     - output
     - thermometer of thr5..thr3 and its complement, to the DAC's unary segments
   * - b0 .. b2, bb0 .. bb2
     - output
     - thr2..thr0 and their complements, to the DAC's binary segments

Function
--------

.. list-table::
   :header-rows: 1

   * - Inputs
     - Outputs
   * - dly_en low
     - tap1 to tap3 low, byp high, bypb low
   * - dly_en high, delay code 0
     - tap1 to tap3 low, byp low, bypb high
   * - dly_en high, delay code n of 1 to 3
     - tap n high and the other taps low, byp low, bypb high
   * - thr5..thr3 = k
     - t0 to t(k-1) high and the rest low, tb the complement of t
   * - thr2..thr0
     - b equal to them, bb the complement

Every output has a cell of its own, so b0 to b2, bypb and t3 are buffers of their inputs.

Testbench and reset test
------------------------

``rtl/ct_ctrl_tb.sv`` holds a reference model of ct_ctrl written as case tables from the function
above, apart from the RTL. It drives the inputs in the order below and reads every output 20 ns
after each change. An output that is x or z counts as an unknown, and a known output that differs
from the model counts as a failure.

.. list-table::
   :header-rows: 1

   * - Step
     - Inputs
     - Check
   * - power-up
     - every input x
     - at least one output is x, which shows that the run can see x
   * - reset
     - dly_en low, both codes 0
     - every output known and equal to the model
   * - default
     - every input x, then delay code 2 with dly_en high and threshold code 32
     - every output known and equal to the model
   * - sweep
     - all 512 input vectors in order
     - every output known and equal to the model

``python3 -m ct.ctrl_bench`` (bench ``ctrl_bench``) runs the testbench in Icarus twice. The first
run uses the RTL. The second uses a structural Verilog module that the command writes from
``build/ct_ctrl.spice`` itself, with the kit's cell models (``-DFUNCTIONAL -DUNIT_DELAY=#1``), so
it covers exactly the netlist that the transistor benches simulate. It prints ``failures`` and
``unknowns`` as the sums over both runs, and exits non-zero when a tool is missing, a run fails,
the netlist cannot be read or a result line is missing. The specification's rows logic_bench and
logic_reset hold both at 0.

Flow
----

``python3 flow/ctrl_flow.py`` (bench ``ctrl_flow``) takes ct_ctrl through the kit's stock
OpenROAD-flow-scripts flow on platform sky130hd, with ``flow/config.mk`` and
``flow/constraint.sdc``, in its run folder (``$SIGNOFF_DIR``, or ``build/ctrl_flow``). It uses
``NUM_CORES`` from the environment, 2 by default. The flow repairs at two Liberty corners that
bracket the specification's 1.71 to 1.89 V and -30 to 85 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
   * - slow
     - sky130_fd_sc_hd__ss_100C_1v60
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95

The codes are static between configuration writes, so a virtual clock (``config``, 10 ns) only
bounds how fast a new code settles. Every input has an input delay of 3 ns against it and every
output an output delay of 3 ns, which leaves 4 ns for the decoder. Inputs are driven by an inv_2
and every output carries 0.1 pF, more than the gate of the widest switch that an output drives
(tap3 and byp in ct_dled). The floorplan is a
fixed 50 um die with a 40 um core, and HOLD_SLACK_MARGIN is 0.1 ns.

After the flow, ``flow/report.tcl`` reads ``6_final.odb`` with its extracted ``6_final.spef``
twice, once with each Liberty alone, and applies a derate of 0.95 early and 1.05 late. It lists
the worst setup and hold path into every output and the worst path from every input. The script
fails when an output or an input has no timed path, when a slack reads 1e29 or more, when the
worst slack that OpenSTA gives is not that of the worst endpoint, or when a report is missing. It
prints ``slack_ns``, the worst of setup and hold at both corners, and ``violations``, the sum of
the routing DRC markers from ``check_drc``, the antenna violations from ``check_antennas`` and the
signal nets that have no wire. The specification's row logic_slack requires a slack of 0 or more,
and logic_routing requires no violation.

Results
-------

The figures below come from ``signoff sim signoff/channel.toml ctrl_bench`` and ``signoff sim
signoff/channel.toml ctrl_flow`` of 21 December 2026 on commit f87785b, with NUM_CORES = 2. The
flow took about one minute.

.. list-table::
   :header-rows: 1

   * - ctrl_bench run
     - Vectors
     - Failures
     - Unknowns
   * - RTL
     - 512
     - 0
     - 0
   * - ``build/ct_ctrl.spice`` (29 cells)
     - 512
     - 0
     - 0

.. list-table::
   :header-rows: 1

   * - ctrl_flow corner
     - Worst setup slack
     - Worst hold slack
   * - slow
     - 1.542 ns
     - 6.844 ns
   * - fast
     - 3.180 ns
     - 6.297 ns

All 25 outputs and 9 inputs were timed at both corners, so ``slack_ns`` is 1.5425. The routed
block has no DRC marker, antenna violation or unrouted net (``violations`` is 0). It holds 20 logic
cells, 34 buffers that the flow's repair added for the ports and the 0.1 pF loads, 16 taps and
fill, with 418 um\ :sup:`2` of cells in the core (28 %).

Note that the flow synthesises the RTL with its own Yosys script, so the routed block is not the
netlist in ``build/ct_ctrl.spice``. Its final netlist was not simulated in Icarus.

Planted faults
--------------

Each fault is a patch in ``tests/faults`` that signoff applies to a copy of the project.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - thermometer_off_by_one
     - the thermometer decoded from thr4..thr2, with the netlist rebuilt (``make logic``)
     - row logic_bench
   * - untimed_ports
     - the input and output delays left out of ``flow/constraint.sdc``, so that nothing is timed
     - ``python3 flow/ctrl_flow.py``, which must stop with "no endpoint is timed"

signoff counts a bench that stops as no catch, so the second fault runs the flow script as its own
test, which passes on a clean copy and must fail on the patched one with that message. In the whole
run ``.ci/run`` on commit de51e0f (21 December 2026), thermometer_off_by_one was caught by
logic_bench. untimed_ports, then written against the row logic_slack, stopped the bench and was not
counted. In its present form it was caught by ``signoff run --only faults`` on a configuration that
holds only that fault and the ctrl_flow bench (21 December 2026).
