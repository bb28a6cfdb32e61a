Logic flow
==========

The logic is taken from rtl/ to a routed and filled block by the OpenROAD flow scripts installed at ``FLOW_HOME``, on the platform ihp-sg13g2 and its sg13g2_stdcell library. ``make flow`` clears build/flow/orfs, runs the stock stages from synthesis to the final report, runs the platform's KLayout DRC deck on the final GDS and then prints the figures of the rows flow_setup_slack, flow_hold_slack and flow_violations. The bench flow in signoff/spot_sigma.toml runs the same target once, with no analog corner.

Use
---

.. code-block:: sh

   make flow
   signoff sim signoff/spot_sigma.toml flow --corner typical --out build/flow/sim

The top module is ``DESIGN_NAME`` in flow/config.mk, and every file in rtl/ is read, so a new top is a change of that line alone. The flow uses two cores (``NUM_CORES``) and writes its log to build/flow/orfs/flow.log.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Variable
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - SystemVerilog through Yosys's built-in read_slang.
   * - ``ABC_AREA``
     - 1
     - At 1 MHz the area script costs no slack, and it gave 18 % less cell area than the speed script on spot_sigma_seq (18,372 against 22,518 µm²).
   * - ``CORNERS``
     - slow fast
     - sg13g2_stdcell at 1.08 V and 125 °C, and at 1.32 V and −40 °C, the ends of the dvdd range. Every repair step then sees both corners.
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - Hold is repaired with margin at the fast corner.
   * - ``CORE_UTILIZATION``
     - 55 %
     - The platform's 17.5 µm core margin holds the power ring.
   * - ``MAKE_TRACKS``
     - flow/make_tracks.tcl
     - Tracks on the cells' grid, 0.48 µm across and 0.42 µm up, on Metal1 to Metal5.
   * - ``FASTROUTE_TCL``
     - flow/fastroute.tcl
     - Layer adjustment of 0.3 on Metal2 to Metal5. With the platform's own tracks and its adjustment of 0.05, routing spot_sigma_ctrl took 821 s in place of 372 s, and the detailed router's first pass left 2612 violations in place of 1315.
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 µm
     - The library's fanout limit of 8 also binds the clock tree.
   * - ``FILL_CELLS``
     - sg13g2_fill_1, sg13g2_fill_2
     - Decap cells break rule M1.b beside routed wires.
   * - ``POST_FINAL_REPORT_TCL``
     - flow/corners.tcl
     - Writes 6_corners.rpt, the worst setup and hold slack at each corner, since the stock report gives the worst over both corners only.

Constraints
-----------

flow/constraint.sdc constrains the logic as it sits in the macro.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - clk period
     - 1000 ns
   * - Clock uncertainty
     - 0.2 ns setup, 0.05 ns hold
   * - Derate, cells and nets
     - 0.95 early, 1.05 late
   * - bit_in
     - 0 to 10 ns after the rising edge of clk
   * - Other inputs
     - 0 to 200 ns after the rising edge of clk
   * - Outputs
     - 0 to 200 ns before the next rising edge of clk
   * - Inputs driven by
     - sg13g2_buf_4
   * - Output load
     - 10 fF
   * - Maximum fanout
     - 8

Figures
-------

spotsigma/flow_report.py reads the flow's reports of the one design under build/flow/orfs and fails when a report, a section or a number is missing or cannot be read.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Source
   * - setup_slack_ns
     - 6_corners.rpt, worst setup slack at the slow corner
   * - hold_slack_ns
     - 6_corners.rpt, worst hold slack at the fast corner
   * - violations
     - The sum of the slew, fanout, capacitance, setup and hold violation counts of 6_finish.rpt, the detailed router's DRC errors and antenna nets and pins (logs, 5_2_route.json), and the KLayout DRC count of 6_drc_count.rpt

The KLayout deck runs with ``densityRules=false``. The block is too small to hold the global density windows of Activ, GatPoly and the metals, which are judged on the chip after its fill.

Results
-------

Both runs were made with ``make flow`` on one machine with 8 cores, of which the flow used two. The spot_sigma_ctrl run used spot_sigma_seq.sv and spot_sigma_char.sv of commit 58d6d45, the engine with the trend windows, and the spot_sigma_ctrl.sv that reads its results at addresses 0 to 27.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - spot_sigma_seq
     - spot_sigma_ctrl
   * - Cells after synthesis
     - 1,532
     - 5,818
   * - Cell area after synthesis (µm²)
     - 18,372
     - 84,494
   * - Die (µm)
     - 218 × 218
     - 427 × 427
   * - Worst setup slack, slow corner (ns)
     - 792.47
     - 792.64
   * - Worst hold slack, fast corner (ns)
     - 0.096
     - 0.123
   * - Violations
     - 0
     - 0
   * - CPU time (s)
     - 318
     - 1,002
   * - Wall time (s)
     - 207
     - 566

In the spot_sigma_ctrl run, 804 flip-flops (sg13g2_dfrbpq_1) take 39,387 µm², 47 % of the cell area after synthesis, and 480 of them hold the engine's 24 results of 20 bits. The routed block holds 6,301 cells besides 17,025 fillers, 94,093 µm² or 62 % of the core, after buffering, the clock tree and 48 hold buffers. The worst setup slack at the fast corner is 797.00 ns and the worst hold slack at the slow corner 0.370 ns. The final report gives 110 µW at the slow corner and 164 µW at the fast corner at 1 MHz, with OpenSTA's default switching activity on every input and no activity from simulation, so the figures are an estimate of scale only.

Detailed routing takes most of the time (414 s of 566 s for spot_sigma_ctrl). The setup slack is set by the 200 ns port budgets, not by the logic.

Limits
------

- Input and output delays count from the clock at the port, so the port budgets do not follow the clock tree's latency.
- The flow's ``make lvs`` fails as installed and is not run.
- The bench needs OpenROAD, Yosys with read_slang, KLayout and the flow scripts at ``FLOW_HOME``, which come with the machine image.
