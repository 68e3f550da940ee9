Slice logic: the stock OpenROAD flow
====================================

The slice logic goes from its SystemVerilog to a routed layout through the kit's stock
OpenROAD-flow-scripts (ORFS) on the ``ihp-sg13g2`` platform, at 160 MHz with a 5% derate, timed at
the slow and fast corners. One Tcl script, ``flow/slice_logic.tcl``, writes the design's
configuration, constraints and hooks into a build folder, runs
``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=...`` there, and prints the routed design's figures.
Nothing of ORFS or the kit is copied into the repository.

How it runs
-----------

The script is the ``flow`` bench of ``signoff/lane.toml``, a command bench without corners whose five
rows hold the routed design's slack at slow and fast and its detailed-route violations. It works in the
bench's own run folder. ``make flow`` runs the same script by hand in ``build/flow``. It empties the
flow's ``results``, ``logs``, ``reports`` and ``objects`` first, so that every run starts from the RTL.

``flow/reports.py`` reads the figures from the flow's own files of the final, routed design:

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - ``setup_slack_slow_ns``, ``setup_slack_fast_ns``
     - worst slack over the ``report_checks`` paths of ``6_setup_slow.rpt`` and ``6_setup_fast.rpt``
   * - ``hold_slack_slow_ns``, ``hold_slack_fast_ns``
     - the same from ``6_hold_slow.rpt`` and ``6_hold_fast.rpt``
   * - ``drc_violations``
     - the last ``Number of violations`` of the detailed router in ``5_2_route.log``
   * - ``cells``, ``area_um2``
     - the cell usage report of ``6_report.log``, fill cells left out
   * - ``flow_cpu_s``, ``flow_wall_s``
     - ``/usr/bin/time`` around ``make``

The four path reports are written by a hook at the end of the final report (``POST_FINAL_REPORT_TCL``),
one ``report_checks`` for each corner and side on the extracted parasitics of the routed design. A
missing report, a report without a timed path, a slack that contradicts its MET or VIOLATED mark, a
path of the wrong corner or side, or a log without a count makes the bench exit non-zero without
figures. ``tests/test_flow_reports.py`` covers each case.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - Yosys reads the SystemVerilog with its built-in ``read_slang``
   * - ``SYNTH_HIERARCHICAL``, ``ABC_AREA``
     - 0, 1
     - flat synthesis with ABC's area script gives 19,940 cells in 51 CPU s
   * - ``CORNERS``
     - ``slow fast``, with ``SLOW_LIB_FILES`` and ``FAST_LIB_FILES``
     - the flow repairs and reports both corners (1.08 V 125 C and 1.32 V -40 C)
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - hold is repaired on placement parasitics only, so the margin covers the routed wires
   * - ``TNS_END_PERCENT``
     - 5
     - repair works on the worst endpoints, which set the reported figures
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, hook
     - the hook sets ``clock_tree_built``, sources the constraints again so that the port budgets
       move onto the built tree, repairs setup and hold, and legalises
   * - ``SKIP_INCREMENTAL_REPAIR``, ``SETUP_SLACK_MARGIN``
     - 0, 0.2 ns
     - the stock flow repairs timing again on global-route parasitics and runs no repair after
       detailed routing, so the repair aims 0.2 ns past zero to leave room for what the routed wires
       add. A run with no margin closed too (see Results), so the margin costs nothing today
   * - ``PRE_GLOBAL_ROUTE_TCL``
     - hook
     - asks pin access for one access point a pin, and bounds the repair after global routing at
       300 iterations by wrapping ``repair_timing_helper``, because no flow variable bounds it and its
       stock call runs until no path improves. It converged after 150 iterations in the bench's run
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the tree's leaves, and the root needs a buffer distance
   * - ``MAKE_TRACKS``
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid, so pin access sees 1,727 unique instances
       instead of 87 and finds no valid pattern for some of them
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.75 on Metal2, 0.3 on Metal3 to Metal5
     - every Metal2 track crosses an access via in each cell column, so global routing keeps long
       vertical wires on Metal4. With 0.3 on Metal2 the detailed router's first pass left 10,945
       violations, most of them Metal2 shorts at access vias, and now leaves about 4,500
   * - ``DETAILED_ROUTE_ARGS``
     - one access point a pin, at most 20 passes of the detailed router
     - pin access with the default of three took 952 s of wall time in global routing and 838 s
       in detailed routing on the former 58,000-cell logic, and with one it takes 36 s on the present
       logic. ``DETAILED_ROUTE_END_ITERATION`` is not read once ``DETAILED_ROUTE_ARGS`` is set, so
       the bound is ``-droute_end_iter``
   * - ``SKIP_ANTENNA_REPAIR_POST_DRT``
     - 1
     - each antenna pass after routing runs the detailed router again. Global routing's antenna
       repair stays, and the router's own check (``drt_antennas.log``) is still written
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1 sg13g2_fill_2``
     - no decap cells
   * - ``PWR_NETS_VOLTAGES``, ``GND_NETS_VOLTAGES``
     - empty
     - the final report skips its IR-drop analysis, which no figure reads
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 50%, 0.65
     - a square core of about 0.74 mm a side
   * - ``GPL_TIMING_DRIVEN``
     - 1
     - global placement weights the critical nets, so the paths that cross the core start shorter.
       Placed by wire length alone, the routed design missed setup at slow by 0.317 ns on 72edf6d
   * - ``SKIP_REPORT_METRICS``
     - 1
     - no timing reports between the steps, which cost 100 to 180 CPU s on each placement step; the
       figures come from the final reports
   * - ``NUM_CORES``, ``OR_SEED``
     - 2, 17
     - the CPU budget of a CI bench, and a fixed router seed

The setup repair after the tree stops after 1,000 iterations. On the logic of 07c049e it ran all of
them, from -4.08 ns to -1.69 ns at the slow corner with 995 endpoints still failing. On 72edf6d it
went from -4.15 ns to -0.015 ns with one failing endpoint in a skew filter. The routed design then
misses on another path (see below), because the repair works on placement parasitics.

Constraints
-----------

The script writes the SDC. The clock ``clk`` has a period of 6.25 ns, and ``set_timing_derate``
gives 0.95 early and 1.05 late on cells and nets. Every input is driven by ``sg13g2_buf_4`` and every
output drives 10 fF.

Port budgets are 20% of the period (1.25 ns) at most and 0 at least, counted from the mean clock
arrival at the registers with ``at_mean_arrival`` of signoff's ``sdc.tcl``. That gives ``-clock
clk`` before the tree and adds a reference pin after it. The register port and all outputs count
from the rising edge. The pin words ``q`` and ``e`` count from both edges, because the first half
word is taken on the falling edge and the second on the rising edge.

The reset ``rst_n`` and the replica detector's level ``early`` are asynchronous. Each is bounded to
one period by ``set_max_delay -ignore_clock_latency``, and their removal and hold are left untimed.

Results
-------

The figures below come from one run of the script on commit 72edf6d,
``SIGNOFF_DIR=/tmp/fl7 tclsh flow/slice_logic.tcl``, on two cores of a machine that ran another flow and
the ``logic`` bench beside it. It ran from the RTL to the final reports and the GDS, and
``flow/reports.py`` read every figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Where it was read
   * - Cells after synthesis
     - 19,940, 278,700 um\ :sup:`2`
     - ``synth_stat.txt``
   * - Cells of the routed design, fill left out
     - 22,543, 326,853 um\ :sup:`2`
     - ``6_report.log``
   * - Worst setup slack, slow and fast
     - -0.317 ns and +1.314 ns
     - ``6_setup_slow.rpt``, ``6_setup_fast.rpt``
   * - Worst hold slack, slow and fast
     - +0.242 ns and +0.092 ns
     - ``6_hold_slow.rpt``, ``6_hold_fast.rpt``
   * - Detailed-route violations
     - 0 (4,250, 363, 260, 1 and 0 after the five passes)
     - ``5_2_route.log``
   * - CPU and wall time
     - 2,051 CPU s (34 minutes), 1,152 s
     - ``/usr/bin/time`` around ``make``

CPU and wall time of each step, from the step logs:

.. list-table::
   :header-rows: 1

   * - Step
     - CPU s
     - Wall s
   * - synthesis (Yosys, ABC)
     - 51
     - 49
   * - floorplan, tap cells, grid
     - 14
     - 12
   * - global placement (with the pass without pins)
     - 51
     - 38
   * - resizing, detailed placement
     - 50
     - 45
   * - clock tree and its repair
     - 125
     - 62
   * - global routing, antenna repair
     - 228
     - 122
   * - detailed routing
     - 1,435
     - 740
   * - fill cells, final report with extraction, GDS
     - 45
     - 37

The detailed router's five passes took 410, 422, 257 and 221 CPU s and under 1 for the last, more than
in the run of 07c049e because the machine was busier. The passes after the first cost about as much as
the first, although the third started from 363 violations.

Earlier runs of the script, each on two cores:

.. list-table::
   :header-rows: 1

   * - Commit
     - Logic
     - Setup slack, slow
     - Violations
     - CPU s
   * - b45725f
     - 57,760 cells after the tree, one-cycle median search
     - -8.0 ns after the tree
     - stopped after 2 hours in detailed routing
     - about 14,600 when stopped
   * - 07c049e
     - 21,067 cells after synthesis, median search over cycles, pins checked against their own PRBS7 copy
     - -2.184 ns, from a pin's captured word through its skew filter
     - 0
     - 2,227
   * - 235f877
     - pipelined scan, error counts and read address, skew filter votes and step request registered
     - -0.807 ns, from the UI register to a pin's DCW adder
     - 0
     - 1,848
   * - 72edf6d
     - step offset carried in the request, read data registered
     - -0.317 ns, from the read address through the 256-bit read selection
     - 0
     - 2,051

What stands open
----------------

The setup slack at the slow corner misses by 0.32 ns, on the register read's selection of one of
the 16 pins' counters, whose inputs lie across the whole core. The repair after the tree works on 5%
of the failing endpoints on placement parasitics, and the incremental repair after global routing is
skipped, so no step resizes the weak cells that drive its long wires. A scratch variant with a third
register stage in the read (every figure of the ``logic`` bench unchanged) took that path off, and the
routed design then missed by 0.326 ns on the next long wire, from the sequencer's ``search_start`` to the
16 pins' PRBS7 copies, in 1,565 CPU s with 0 violations. Paths that cross the core therefore need a
bounded repair on the routed wires rather than one more register each.

The flow takes 34 CPU minutes against CI's 20, so its bench stays out of the sign-off. Detailed
routing alone takes 24, in five passes of 4 to 7 minutes each, because the first pass still leaves
about 4,200 violations at the access vias of small cells with one access point a pin. The steps ahead of
it take 9 CPU minutes, of which global routing with its own pin access takes 4. The router's time
follows the cell count, so the logic must come to about half its size, near the 8,000 cells that the
plan aimed at, before the flow fits. The 16 skew filters are the largest part (426 cells each in a
flat synthesis at slow), then the pins' capture and PRBS7 copies (about 230 each) and their error
counters (about 200 each).
