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
rows hold the routed design's slack at slow and fast and its detailed-route violations, and whose own
row ``logic_cells`` holds the cells after synthesis at 8,000. It works in the bench's own run folder.
``make flow`` runs the same script by hand in ``build/flow``, and ``make logic-cells`` runs it with the
argument ``synth``, which stops after synthesis in ``build/logic_cells``. It empties the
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
   * - ``synth_cells``, ``synth_area_um2``
     - Yosys's statistics after synthesis, ``synth_stat.txt``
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
     - flat synthesis with ABC's area script gives 7,478 cells in 9 CPU s. The speed script gave 8,548
       on an earlier form of the same logic, 1,077 of them buffers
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

The clock port is driven by ck160, straight from the word-clock divider in the strobe path, and the
pins hand over their words and take their codes at instants fixed against the ck160 edge at that
port. The ``word_timing`` bench measures those instants, and its four rows in ``signoff/lane.toml``
hold them. ``flow/budgets.py`` reads the rows' limits by name, so the figures are given once, and the word
and code delays are set with ``-clock clk`` and no reference pin. STA therefore adds the insertion
delay of the built tree to every register that launches or captures them.

.. list-table::
   :header-rows: 1

   * - Ports
     - Delay
     - Value
     - Derived from
   * - ``q``, ``e``, after the rising and after the falling edge
     - input, min and max
     - 1.6 ns and 3.05 ns
     - ``word_change_earliest`` and ``word_change_latest``
   * - ``dcw``, after the rising edge
     - output, min
     - -0.525 ns
     - ``code_capture_latest`` - 3.125 ns + 0.05 ns hold, negated
   * - ``dcw``, after the rising edge
     - output, max
     - 4.15 ns
     - 6.25 ns - (``code_capture_earliest`` - 0.15 ns setup)
   * - ``address``, ``write_data``, ``write_enable``
     - input, min and max
     - 0 and 1.25 ns
     - 20% of the period, from the mean clock arrival
   * - every other output (``ccw``, ``strength``, ``vref_settle``, ``data``, ``read_data``,
       ``state``, ``cause``, ``pin``)
     - output, min and max
     - 0 and 1.25 ns
     - 20% of the period, from the mean clock arrival

Each pin hands over a new 8-bit word and its two edge bits after every ck160 edge, and they change
between 1.6 and 3.05 ns after that edge. The half present at the falling edge is taken by a
falling-edge flop and the other half at the rising edge (``rtl/deser_8to16.sv``), so every word port
carries the same delays from both edges. Either capture thus has 3.125 - 3.05 = 0.075 ns plus the
insertion delay at its flop for the path from the port and the flop's setup, and 1.6 ns less that
insertion delay for its hold.

The code register takes DCW between 2.25 ns (``code_capture_earliest``) and 3.6 ns
(``code_capture_latest``) after a ck160 edge at least 1.5625 ns before the capture. A code launched
on a rising edge is taken by the capture 2.25 to 3.6 ns after that edge, and the capture before it,
which belongs to the falling edge before, can come up to 3.6 - 3.125 = 0.475 ns after the launching
edge. The register's setup of 0.15 ns and hold of 0.05 ns are allowances of ``flow/budgets.py`` for its DCW
decoder and flop, not measured figures, because the bench gives only the capture instant. DCW must
therefore not change before 0.525 ns and must be settled by 2.1 ns after the launching edge at the
port. OpenSTA requires an output by the next capture edge less its max delay and after the launching
edge less its min delay, so the window is written as a max delay of 6.25 - 2.1 = 4.15 ns and a min
delay of -0.525 ns.

The host port and the other outputs keep budgets of 20% of the period (1.25 ns) at most and 0 at
least, counted from the mean clock arrival at the registers with ``at_mean_arrival`` of signoff's
``sdc.tcl``. That gives ``-clock clk`` before the tree and adds a reference pin after it, and all of
them count from the rising edge. The word ports are kept out of the host's input delays and
``dcw`` out of the other outputs' delays, because signoff's ``sdc.tcl`` refuses to replace an input
delay that was set with a reference pin.

A file that is not TOML, a missing row or limit, a row in a unit other than ps, or a limit that is
not a number stops the script before the flow starts. ``python3 -m flow.budgets signoff/lane.toml``
prints the four delays of the pins' ports without running the flow, and ``tests/test_flow_budgets.py``
covers the reader and each failing case.

Before the tree is built the clock is ideal, with no insertion delay, so the half-cycle word paths
fall short of setup during placement (-0.30 ns at slow on placement parasitics in the run below).
The repair on the floorplan only resizes cells and changed none of them, and they close once the
tree is built.

The reset ``rst_n`` and the replica detector's level ``early`` are asynchronous. Each is bounded to
one period by ``set_max_delay -ignore_clock_latency``, and their removal and hold are left untimed.

Results
-------

The figures below come from a run of the script on commit 0d58838 with ``SIGNOFF_DIR`` outside the
repository, on two cores of an 8-core machine beside six lane runs, from the RTL to the final reports
and the GDS, and ``flow/reports.py`` read every figure. A run on 0aff734, the logic of ae10a89 with
these constraints, gave 9,286 routed cells, setup +0.361 and +0.344 ns and hold +0.232 and +0.093 ns at
slow and fast, and a run of it with a DCW minimum delay of -0.425 ns gave the same. The last column gives the
``flow`` bench of the sign-off run of ae10a89, whose budgets counted every word and output from the
mean clock arrival with 0 to 1.25 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - 0d58838
     - ae10a89
     - Where it was read
   * - Cells after synthesis
     - 7,455, 156,760 um\ :sup:`2`
     - 7,478, 156,771 um\ :sup:`2`
     - ``synth_stat.txt``
   * - Cells of the routed design, fill left out
     - 9,269, 185,381 um\ :sup:`2`
     - 9,443, 188,269 um\ :sup:`2`
     - ``6_report.log``
   * - Worst setup slack, slow and fast
     - +0.338 ns and +0.379 ns
     - +0.663 ns and +1.372 ns
     - ``6_setup_slow.rpt``, ``6_setup_fast.rpt``
   * - Worst hold slack, slow and fast
     - +0.240 ns and +0.097 ns
     - +0.230 ns and +0.095 ns
     - ``6_hold_slow.rpt``, ``6_hold_fast.rpt``
   * - Detailed-route violations
     - 0 (1,648, 137, 83 and 0 after the four passes)
     - 0 (1,775, 115, 75 and 0 after the four passes)
     - ``5_2_route.log``
   * - CPU and wall time
     - 346 CPU s, 244 s
     - 693 CPU s, 442 s
     - ``/usr/bin/time`` around ``make``

The routed design holds 25 hold buffers (``hold*`` instances of ``6_final.v``) and 174 fewer cells
than that of ae10a89, whose word ports asked for hold from 0 after the mean clock arrival, against
the built tree.

Clock tree
~~~~~~~~~~

OpenSTA (``sta`` 3.1) on the final netlist, SDC and SPEF of the run above, one of the kit's Liberty
corners at a time with the SDC's derate and driving cells and propagated clocks, gives the tree's
insertion delay at the flops and the worst slack of the pins' ports, in ns:

.. list-table::
   :header-rows: 1

   * - Liberty
     - Insertion delay
     - ``q``, ``e`` setup
     - ``q``, ``e`` hold
     - ``dcw`` setup
     - ``dcw`` hold
   * - typical, 1.20 V, 25 C
     - 0.58 to 0.80
     - +0.513
     - +0.891
     - +0.961
     - +0.409
   * - slow, 1.08 V, 125 C
     - 0.89 to 1.22
     - +0.718
     - +0.525
     - +0.338
     - +0.925
   * - fast, 1.32 V, -40 C
     - 0.41 to 0.56
     - +0.390
     - +1.103
     - +1.321
     - +0.122

The logic bench's plant takes the insertion delay as 0.3 to 1.3 ns at every corner, wider than these.

CPU and wall time of the main steps of the run of 0d58838, from the step logs:

.. list-table::
   :header-rows: 1

   * - Step
     - CPU s
     - Wall s
     - CPU s, ae10a89
   * - synthesis (Yosys, ABC)
     - 6
     - 6
     - 9
   * - timing-driven global placement
     - 23
     - 18
     - 51
   * - clock tree and its repair
     - 10
     - 9
     - 22
   * - global routing, its repair and antenna repair
     - 52
     - 34
     - 116
   * - detailed routing
     - 198
     - 122
     - 400
   * - final report with extraction
     - 9
     - 8
     - 16

The repair after the tree found 12 endpoints below the 0.2 ns setup margin at slow. On global-route
parasitics 68 endpoints started below the margin, and the bounded repair ran within its 300
iterations. The routed design then closes with 0.338 ns to spare at slow. In the sign-off run of
ae10a89 the repair after the tree left +0.268 ns, and the bounded repair after global routing went
from -0.364 ns to +0.029 ns in 22 iterations.

A scratch run of the same script with no setup margin (``SETUP_SLACK_MARGIN = 0``) on commit 6d923bf,
the logic of 19,940 cells, left -0.128 ns on global-route parasitics after its repair, and the routed
design still closed at +0.536 ns at slow. Global-route parasitics overstate these paths, so the margin
stays as a guard for what the router adds on a changed logic. The same settings on 6d923bf, beside five
other simulations, took 1,726 CPU s for the same figures as its sign-off run, so the flow's CPU moves by
about 40 % with the load on the machine.

Runs of the script, each on two cores (placement by wire length alone and no repair after global
routing before c7ed98c). The two uncommitted runs were ``signoff sim`` runs of the working tree
while the logic was being shared:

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
   * - c7ed98c
     - the same logic, with timing-driven placement and the bounded repair after global routing
     - +0.569 ns
     - 0
     - 1,203
   * - uncommitted
     - shared filter datapath, checker and counter, data port, 7,578 cells after synthesis, the newer
       half word on a half-cycle path from its falling-edge flop
     - -2.384 ns, from a falling-edge half word through the shift, the comparison and the counter's
       pin selection
     - 0
     - 1,036
   * - uncommitted
     - both halves taken on the rising edge, 7,485 cells
     - -0.669 ns, from the filter's rotating state through its decision to the tail of that state and
       the pins' DCW registers
     - 0
     - 825
   * - bf93373
     - the filter's code writes and the search's pin count registered, 7,553 cells
     - +0.553 ns
     - 0
     - 809
   * - 0eedfa1
     - the same logic, in the sign-off run of its ``.ci/run``
     - +0.553 ns
     - 0
     - 872
   * - ae10a89
     - the filter's windows started with training and tracking, 7,478 cells, in the sign-off run of its
       ``.ci/run``
     - +0.663 ns
     - 0
     - 693
   * - 0aff734
     - the logic of ae10a89, with the word and DCW ports timed from the clock port against the
       ``word_timing`` rows
     - +0.361 ns, from a DCW register to its port
     - 0
     - 350
   * - 0d58838
     - HOP_WORD resetting to 2, 7,455 cells
     - +0.338 ns, from a DCW register to its port
     - 0
     - 346

What stands open
----------------

Detailed routing still takes about two thirds of the flow's CPU. In the run of 7,485 cells the repair
after the tree inserted 88 buffers over its last 169 iterations while its worst slack stayed at
-0.138 ns against the margin, and the routed design's worst path at slow ran through 41 buffers in
series. The bound of 1,000 iterations stays, because on the present logic the repair stops after 2.
