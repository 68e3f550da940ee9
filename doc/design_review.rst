Design review
=============

The architecture was reviewed before design work by reviewers who had only the requirements and the plan.
They worked cases by hand from the kit's Liberty and model files and simulated nothing. Each finding below
changed the plan. A second round, also by reading, added cases S1 to S4. The last column names the run that
covers each case today, or says plainly that it is not run yet and what it waits for. Its figures are from
the schematic, in the sign-off run that the README's results name.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sampling-centre budget used typical values. At slow it sums to 62 ps against the 50 ps limit,
       and a 30 mV edge-sampler offset over a 1.75 mV/ps DQ slope is 17 ps.
     - high
     - Budgets worked at slow, DQS45 fine step of 4 ps, strobe duty and I-to-Q error of 5 ps each, freeze on
       the nearer dither code, random terms added in quadrature. New total 36 ps.
     - ``lane_long`` prints the centre error at every corner (row ``sample_centre``). The budget terms beside
       it need the model and are not printed yet.
   * - R2
     - A flop as the replica phase detector puts the lock point 84 ps before Q, so DQS45 is 42 ps early.
     - high
     - Symmetric SR-latch arbiter with identical input buffers.
     - ``dqs45`` bench, three corners and 16 mismatch samples (rows ``dqs45_error``, ``dqs45_error_mismatch``).
   * - R3
     - DCW changes while edges are in flight. 31 to 32 flips all six bits and can move an edge by 403 ps.
     - high
     - Per-pin ``code_reg`` at the lines, clocked by the pin's own phase.
     - ``dcdl_switch`` bench toggles 31/32 and 47/48 through ``code_reg`` with clocks running (row
       ``dcdl_code_switch``). Still open: 21.3 ps at tt against an 8.75 ps step, because every line always
       carries a rising edge somewhere, so no clock edge of the register is quiet.
   * - R4
     - Reach judged against a fixed latency fails 3 of 8 power-ups at 0.3 UI skew, and lets a 5 UI pin pass.
     - high
     - One word parity for all pins from ``clkdiv``, reach judged against the median rotation of 16 pins.
     - Not run yet. It waits for the logic and its bench over every divider start state.
   * - R5
     - Retiming every decision on DQS0 leaves the DQS270 decision -80 ps of setup at slow.
     - high
     - Two-stage retiming, DQS180 and DQS270 decisions on the next DQS90, then all on DQS0.
     - ``deser`` bench with five real samplers at 10 mV, printing each retime stage's slack at every
       corner (row ``deser_retime_slack``). The worst is 188 ps at slow.
   * - R6
     - ``logic.unreachable_missed`` reads 0 when no such case runs, and the lane could use codes from a
       failed training.
     - medium
     - Row ``logic_unreachable_cases`` of at least one case. The lane prints no figure unless training
       reached DONE.
     - The locked rows. The lane's codes come from a written rule until the logic exists, so the DONE
       condition is not exercised yet.
   * - R7
     - 40 start-up bits plus 127 leave about 111 compared bits after retiming and the 4:8 latency.
     - medium
     - At least 150 compared bits after start-up.
     - ``lane_long`` and ``lane_short`` print ``bits`` (rows ``prbs_*_bits``), and the measurement refuses a
       run with fewer than 150.
   * - R8
     - With MIM loads the DCDL's slow step is 15 ps and its fast range 389 ps.
     - medium
     - MOS-gate unit loads, stage edges near 100 ps, thermometer top bit.
     - ``dcdl`` bench, three corners and 16 mismatch samples.
   * - R9
     - -25 dB NEXT on the 1 mm route needs k = 0.94, and crosstalk at the sampler was under-budgeted.
     - medium
     - Distributed coupling plus a lumped receive-end capacitance, crosstalk budgets of 75 and 100 mV.
     - ``channel`` bench (rows ``channel_next_*``), and the lane runs with the aggressor driven.
   * - R10
     - N-over-N spread puts both strength codes at the edge of the 10 dB return-loss row.
     - medium
     - An rppd in series in each leg, 42 and 55 ohm targets.
     - ``driver`` bench at three corners, both levels (rows ``return_loss_*``).
   * - R11
     - The model's error in the 1 ns strobe-path delay lands one for one on the sampling point.
     - medium
     - The model takes the strobe-path delay from one transistor run of the whole strobe path.
     - The lane prints the DQS45 offset from the DQ crossing predicted by its placement run and measured in
       the lane, for example -2.6 and +2.8 ps on the long route at tt. The model's own prediction waits for
       the model.
   * - R12
     - The DQS0 line also clocks the deserialiser and arrives 20 to 25 ps late.
     - medium
     - The deserialiser clocks through its own buffer, and the other lines carry equal dummy loads.
     - The lane prints each phase's centre error and the spacing of the four data phases at the sampler
       clock pins. At slow the spacings are +3.7, +2.1, +0.6 and -6.6 ps from one UI.
   * - R13
     - Two routes in series in one run exceed the run time-out at 5 s a bit.
     - low
     - Separate ``lane_long`` and ``lane_short`` benches, each with its minutes set from the measured cost.
     - Both lane benches print ``cpu_seconds_per_bit``. The lane costs 13 to 15 CPU seconds a bit, so each
       route and corner is its own run of about 65 minutes.
   * - S1
     - The skew and replica loops freeze at lock, so a die trained at the fast corner and then taken to
       the slow one drifts by about 60 ps with nothing to correct it.
     - high
     - Both loops keep running after DONE, and the skew filter holds only while there are no votes.
     - Not built yet. It waits for the logic, whose bench gets a case with strobe delay drifting after DONE.
   * - S2
     - Pins one bit apart straddle rotation 15 and 0, and are reported beyond reach or misaligned by a word.
     - high
     - Find each pin's full bit offset from the PRBS, judge reach on those offsets, and give each pin a
       selectable one-word delay.
     - Not built yet. It waits for the logic, whose bench runs from every divider start state.
   * - S3
     - The arbiter's output is valid only while both inputs are high, and the 160 MHz clock samples it at a
       corner-dependent phase, so CCW can run to a rail.
     - high
     - The arbiter output is captured in a flop clocked by Ib, which rises one UI after Q while both inputs
       are high, and that flop drives ``early``.
     - ``dqs45`` bench reads ``early`` as a static level at every step of its replica search, and the row
       ``dqs45_lock_inside`` requires the reversal inside the code range.
   * - S4
     - The order of q0 to q7 was undefined, so the logic could compare the wrong bits for its votes.
     - medium
     - q0 to q7 are in time order, q0 the DQS0 decision of the word's first 640 MHz cycle. e0 and e1 are the
       DQS45 decisions between q0 and q1 and between q4 and q5. The table is in the deserialiser's source.
     - The lane checks data in this order and prints the vote balance. Replaying the lane's words through
       the RTL waits for the logic.
