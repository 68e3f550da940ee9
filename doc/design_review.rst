Design review
=============

The architecture was reviewed before design work by reviewers who had only the requirements and the plan.
They worked cases by hand from the kit's Liberty and model files and simulated nothing. Each finding below
changed the plan. A second round, also by reading, added cases S1 to S4. The first lane was then reviewed
by reading its netlists, benches and measurement code and by runs beyond the three corners, which gave
cases L1 to L14. The second lane was reviewed in the same way, with scratch runs of the deserialiser and
sampler benches at fast and of the ``dqs45`` bench at the crossed corners, which gave cases M1 to M8. The
logic and the sign-off's cost were reviewed in the same way, with the logic synthesised module by module
by the flow's own synthesis and long-route lanes run beyond the locked conditions, which gave cases N1
to N7; N8 came from a later bench of the word hand-over. The last column names the run that covers each case today, or says plainly what is still
open. Its figures are from the schematic, in the runs that the README's results name.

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
     - ``lane_long`` prints the centre error at every corner (row ``sample_centre``), with each term of the
       model's budget beside it (``model_*``).
   * - R2
     - A flop as the replica phase detector puts the lock point 84 ps before Q, so DQS45 is 42 ps early.
     - high
     - Symmetric SR-latch arbiter with identical input buffers.
     - ``dqs45`` bench, three corners and 16 mismatch samples (rows ``dqs45_error``, ``dqs45_error_mismatch``).
   * - R3
     - DCW changes while edges are in flight. 31 to 32 flips all six bits and can move an edge by 403 ps.
     - high
     - Per-pin ``code_reg`` at the lines, clocked by the pin's own phase.
     - ``dcdl_switch`` bench toggles 31/32, 47/48 and 15/16 through ``code_reg`` with clocks running (row
       ``dcdl_code_switch``, half a step at every corner). Still open at 0.87 to 1.09 steps, see L10.
   * - R4
     - Reach judged against a fixed latency fails 3 of 8 power-ups at 0.3 UI skew, and lets a 5 UI pin pass.
     - high
     - One word parity for all pins from ``clkdiv``, reach judged against the median rotation of 16 pins.
     - ``logic`` bench: 16 pins within 0.3 UI train from all eight divider start states, and pins at 4.6 UI
       (either sign) end in FAIL naming reach and the pin, while 4.4 UI passes.
   * - R5
     - Retiming every decision on DQS0 leaves the DQS270 decision -80 ps of setup at slow.
     - high
     - Two-stage retiming, DQS180 and DQS270 decisions on the next DQS90, then all on DQS0.
     - ``deser`` bench with five real samplers at 10 mV, printing each retime stage's slack at every
       corner (row ``deser_retime_slack``). The worst is 229.5 ps at slow.
   * - R6
     - ``logic.unreachable_missed`` reads 0 when no such case runs, and the lane could use codes from a
       failed training.
     - medium
     - Row ``logic_unreachable_cases`` of at least one case. The lane prints no figure unless training
       reached DONE.
     - The locked rows, met by the ``logic`` bench (two cases beyond reach). The lane script stops with no
       figure unless ``logic.train`` reports DONE.
   * - R7
     - 40 start-up bits plus 127 leave about 111 compared bits after retiming and the 4:8 latency.
     - medium
     - At least 150 compared bits after start-up.
     - ``lane_long`` and ``lane_short`` print ``bits`` (rows ``prbs_*_bits``). The plan's CPU table later set
       at least 130 compared bits after a settled start, and the measurement refuses a run with fewer.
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
     - The ``strobe_delay`` bench runs the strobe path from the pads to one pin's sampler clock pins at
       each corner for the model, with the registers, the word-clock divider and the samplers reduced to
       their clock inputs (within 0.14 ps of a copy with all of them, at tt, slow and fast), and a test
       holds its wiring to the netlists'. The lane,
       which runs every block, prints ``predicted_dqs45_offset_ps`` from the model beside
       ``measured_dqs45_offset_ps``.
   * - R12
     - The DQS0 line also clocks the deserialiser and arrives 20 to 25 ps late.
     - medium
     - The deserialiser clocks through its own buffer, and the other lines carry equal dummy loads.
     - The lane prints each phase's centre error and the spacing of the four data phases at the sampler
       clock pins. At slow the spacings are +3.3, +1.2, +0.7 and -5.2 ps from one UI.
   * - R13
     - Two routes in series in one run exceed the run time-out at 5 s a bit.
     - low
     - Separate ``lane_long`` and ``lane_short`` benches, each with its minutes set from the measured cost.
     - Both lane benches print ``cpu_seconds_per_bit`` and ``bench_cpu_minutes`` (see L4).
   * - S1
     - The skew and replica loops freeze at lock, so a die trained at the fast corner and then taken to
       the slow one drifts by about 60 ps with nothing to correct it.
     - high
     - Both loops keep running after DONE, and the skew filter holds only while there are no votes.
     - ``logic`` bench: the strobe delay drifts by 100 ps over 20 us after DONE with no PRBS error and at
       most 18.6 ps of sampling error on the tt model.
   * - S2
     - Pins one bit apart straddle rotation 15 and 0, and are reported beyond reach or misaligned by a word.
     - high
     - Find each pin's full bit offset from the PRBS, judge reach on those offsets, and give each pin a
       selectable one-word delay.
     - ``logic`` bench from every divider start state. Each pin's full offset is found from the PRBS with a
       one-word delay, and reach is judged on it.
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
     - The lane checks data in this order and prints the vote balance. ``logic`` bench replays words of two
       transistor lanes at tt, with DCW early and late, through the RTL (``tests/cases/logic_lane_words.txt``,
       made by ``make lane-words``).
   * - L1
     - The sampling instant was the clock pin's crossing, about 45 ps before the sampler decides at tt, so
       the centre error and eye were read at the wrong instant and every lane voted late.
     - high
     - The sampler bench measures its aperture delay by bisecting a data step, both polarities. The lane
       folds the eye at the pin crossing plus that delay, and DCW comes from the logic on the model.
     - ``sampler`` bench prints ``aperture_ps`` at every corner (43.7 ps at tt). ``measure.lane`` takes
       ``--aperture``, and a measurement test moves the centre by exactly the delay given.
   * - L2
     - The strobe receiver's 1.5/0.13 um mirrors give about 17 mV of offset, and mismatch gave 30 ps of
       duty and I-to-Q error, which no row saw.
     - high
     - Mirrors for about 2 mV, or another topology, and a strobe bench driven through ``line_long``.
     - ``strobe`` bench through the long route, rows ``strobe_duty`` and ``strobe_iq`` (met at every
       corner) and ``strobe_*_mismatch`` (open, up to 77 ps, four recorded attempts in the design failures).
   * - L3
     - The sampling-centre budget's random terms exceed their allowance where measured.
     - high
     - Rows for each term, and the model's budget from measured terms.
     - ``dcdl_delay_spread`` (4.67 ps at code 32 over 16 samples), ``sampler_aperture_spread`` (0.89 ps
       over 30 samples), ``strobe_*_mismatch`` (open). The model prints each term and names the ones that are still allowances.
   * - L4
     - The lane cost 13 to 15 CPU seconds a bit and CI took 75 minutes on 8 cores.
     - high
     - A maximum step from a convergence study, fewer devices, no placement run, and cost figures.
     - The lane prints ``devices``, ``timepoints_per_bit``, ``bench_timepoints``,
       ``cpu_seconds_per_bit`` and ``bench_cpu_minutes`` (rows ``lane_devices``, ``lane_timepoints``
       and ``lane_bench_timepoints``). 2,280 transistors, 43.5 timepoints and 3.42 CPU seconds a bit at tt,
       and 11.2 CPU minutes for the ``lane_long`` bench, in the sign-off run of c7ed98c. The whole
       ``.ci/run`` of that commit took 30 minutes on 8 cores.
   * - L5
     - The samplers were a two-stage comparator, not the StrongARM of the specification, and missed their
       targets.
     - high
     - A PMOS-input StrongARM with an SR-style output, sized for 250 ps at slow.
     - ``sampler`` bench, row ``sampler_resolve``: open at 453 ps at slow after the recorded attempts.
   * - L6
     - The aggressor ran at one fixed phase, which may not be the worst.
     - medium
     - A short sweep of the aggressor phase at one corner, and the lanes at the worst phase.
     - ``make aggressor-sweep`` at tt (four 80-bit lanes, in the studies): 0.25 UI took 59 mV more height
       than the best phase, so the lanes run at 0.25 UI.
   * - L7
     - Two wire estimates for the strobe phases, in the ``dqs45`` bench and in the lane.
     - medium
     - One estimate, used by the block, its bench and the lane.
     - The 190 fF phase wires are part of the ``dqs45`` block. The lane prints ``dqs45_error_ps`` at the
       sampler clock pins (rows ``lane_*_dqs45_error``).
   * - L8
     - The lane did not start at slow and -10 C, because its DC operating point failed.
     - high
     - Every lane deck starts from zero with ramped supplies and ``uic``.
     - Every lane deck and the ``strobe_delay`` bench. The long-route lane ran once at slow and -10 C
       (studies): 0 errors in 136 bits.
   * - L9
     - The lane script merged Python's standard error into the text read for figures.
     - low
     - Figures from standard output only.
     - ``scripts/lane.tcl`` passes Python's standard error through to its own.
   * - L10
     - The +-8 vote counter dithers at lock, and every DCW step passes ``code_reg`` with edges in flight.
     - high
     - A dead band after DONE and a code-change displacement under half a step.
     - ``logic`` bench counts DCW changes per 10 us with balanced votes (none in the sign-off run of
       c7ed98c). The displacement is open, row ``dcdl_code_switch``.
   * - L11
     - A pin trained near a rail runs into it when the strobe path slows after DONE.
     - high
     - A hop of one UI of codes with a shift of the bit offset in the same word.
     - ``logic`` bench on the fast model: a pin trained at code 5 with +80 ps of strobe delay over 20 us hops
       once, with no PRBS error and at most 9.6 ps of sampling error.
   * - L12
     - The model closed the edge loop at the clock pins.
     - high
     - Every sampler of the model decides at its clock plus its aperture delay.
     - ``tests/test_model_eye.py`` moves the chosen DCW by 20 ps of the code table for 20 ps more aperture.
       The lane prints predicted and measured DQS45 instants against the DQ crossing.
   * - L13
     - VREF started from zero and was 25 to 43 mV low at the first compared bit.
     - medium
     - VREF starts at its settled value by ``.ic``.
     - The lane sets both VREF and the capacitor's inner node by ``.ic``, and the ladder's fast-settle path,
       held by the logic through reset and one cycle, takes out the start-up kick. The lane prints
       ``vref_drift_mv`` from VREF averaged over one cycle at each end (rows ``lane_*_vref_drift``, at
       most 2 mV).
   * - L14
     - The trims left about 1,500 devices and 31 to 35 CPU minutes a lane bench.
     - high
     - Rebudget devices, step, bits and the block runs in the bench.
     - The delay lines went from 1,094 to 546 transistors a pin, the block benches are single transients
       where they can be, and the lane compares at least 130 bits. See L4.
   * - M1
     - The lane and model benches shared their block runs through a folder beside the bench folders, so a
       bench's figures rested on another bench's run and its CPU was no longer its own.
     - high
     - Every bench makes its own block runs in its own folder. The DQS45 and delay-line tables come from
       weights (code 0, each bit alone and a few check codes) rather than 64-code sweeps.
     - ``scripts/lane.tcl`` has no shared folder, and each lane bench prints ``block_cpu_minutes``. The
       table study in ``doc/studies.rst`` compares the tables from weights with the full sweeps (at most
       0.93 ps on the DQS45 line, 1.95 ps on the replica gap, 3.3 ps on the delay line) and finds the same
       CCW and DCW within one step. In the sign-off run of c7ed98c the lane benches' block runs took
       2.29 to 2.48 CPU minutes at every corner, against 3.
   * - M2
     - The slice logic is 57,760 cells after the clock tree, with -8.0 ns of setup slack at slow.
     - high
     - A window limited to the reach, one shared PRBS phase search and a ranked ALIGN search.
     - The sequencer ranks one pin at a time through a shared multiplier, four registered cycles a pin,
       each pin's checker compares against its own PRBS7 copy instead of a delayed word, the skew filter
       shares its training and tracking registers and registers its votes and step request, and the
       error counts and read address are registered. The logic was later shared across the pins (N1),
       and the ``flow`` bench routes its 7,478 cells of the flow's synthesis (9,443 routed) and meets its
       five rows and ``logic_cells`` in the sign-off run of ae10a89. The ``logic`` bench passes every
       case.
   * - M3
     - The strobe receiver and divider give up to 77 ps of duty and I-to-Q error over 16 mismatch samples.
     - high
     - Longer mirrors and no fighting pairs, or a duty-cycle corrector ahead of the divider.
     - Open. One device's threshold at a time in the ``strobe`` bench at tt (6cd122c) puts the error on
       the receiver's NMOS diodes and mirrors, 7.4 to 10.9 ps a sigma each, and the divider adds 3.0 ps of
       sigma (``doc/failures.rst``). Eight receivers are recorded as attempts and none was kept. Rows
       ``strobe_duty_mismatch`` and ``strobe_iq_mismatch`` at tt and their ``_slow`` rows stand in
       ``signoff/pending``. Every lane and model bench now runs eight seeded copies of the receiver and
       divider (``bench/strobe_spread.sp``) and carries their spacing sigma in the sampling-centre budget
       as ``strobe_spacing_mismatch_ps``, printed by the lane beside the other terms.
   * - M4
     - At fast the sampler tripped 9.1 mV off VREF and kicked VREF by 10.4 mV and the pad by 12.9 mV, so
       the deserialiser bench read 11 of 17 words wrong.
     - high
     - A static PMOS preamplifier ahead of each StrongARM, the latch halves shorted through reset, the
       output pull-downs one inverter away from the latch nodes, and twice the VREF capacitor.
     - ``sampler`` bench at every corner, rows ``sampler_offset_nominal`` (at most 2 mV),
       ``sampler_kick_pad`` and ``sampler_kick_ref`` (at most 3 mV) and ``deser_errors``, all met in the
       sign-off run of c7ed98c (0.78, 2.51 and 1.92 mV at worst, at fast). The ``deser`` bench at the four crossings reads no wrong word
       (``doc/studies.rst``).
   * - M5
     - The ``sampler`` bench could not see a trip level or a resolve time that depends on the last
       decision.
     - medium
     - Trip levels after a forced +100 mV and a forced -100 mV decision, and the resolve time as the worst
       with and against the last decision.
     - Row ``sampler_history`` (at most 1 mV) at every corner. The resolve row stays open at 453 ps at
       slow against 250.
   * - M6
     - The DQS45 replica locks at CCW 4 to 6 at slow and 55 to 56 at fast, with little range to spare.
     - medium
     - Centre the range between codes 8 and 55, isolate the mismatch rise, add 16 samples at slow.
     - Partly open. The mismatch rise is not the trim: 16 samples at tt of the extracted leaf without it,
       the schematic leaf with it and the trim as five instances give 14 to 19 ps (``doc/failures.rst``).
       Row ``dqs45_error_mismatch_slow`` runs 16 samples at slow (19.45 ps in a ``signoff sim`` run on
       6cd122c). ``dqs45_lock_inside`` now holds 8 to 55 and is open at slow (CCW 6) in
       ``signoff/pending``, after three recorded attempts. The crossings' locks, 4 to 56, are in
       ``doc/studies.rst``.
   * - M7
     - The whole ``.ci/run`` took 426 CPU minutes, and the lane 8.9 CPU seconds a bit.
     - high
     - Fewer devices, no breakpoints, fewer start-up bits, cheaper block runs and benches.
     - Rows ``lane_bench_timepoints``, ``lane_devices`` and ``lane_timepoints`` gate the lane bench by
       counts (N4). The README's cost table gives each bench's minutes from the sign-off run of
       ae10a89, whose whole ``.ci/run`` took 182 CPU minutes and 32 minutes on 8 cores, the ``flow``
       bench included (165 and 34 for 33e84fd, before the logic was shared).
   * - M8
     - ``lane_timepoints`` was held at 130 against 82.4 reached, and the eye plot's aperture was typed into
       the Makefile.
     - low
     - Rows at the value reached plus 10 %, and plots that read every figure from their run.
     - ``lane_timepoints`` at 49.4 (44.9 reached on commit 96175ab). ``make plots`` folds the eye on the
       supply, first compared instant and aperture that the lane printed in its own log.
   * - N1
     - The logic was about 20,000 cells after the flow's synthesis. The flow took 34 CPU minutes and
       missed setup at slow by 0.32 ns on a path across the core, because placement was not timing-driven
       and the repair after global routing was skipped, so the ``flow`` bench and five rows of the
       specification stood outside the sign-off.
     - high
     - The ``flow`` bench in the sign-off with timing-driven placement, the repair after global routing
       bounded at 300 iterations by a hook around ``repair_timing_helper``, and a 0.2 ns setup margin.
       Then at most 8,000 cells, by sharing what is the same for every pin.
     - The ``flow`` bench of ``signoff/lane.toml`` with its rows ``flow_setup_slow``, ``flow_hold_slow``,
       ``flow_setup_fast``, ``flow_hold_fast`` and ``flow_drc``, and the own row ``logic_cells`` (at most
       8,000). One filter datapath visits the pins in turn, one expected-word generator and one bit
       counter serve every pin, and the alignment shift and 16-way selections use the kit's mux cells.
       In the sign-off run of ae10a89: 7,478 cells after synthesis and 9,443 routed, setup +0.663 and
       +1.372 ns and hold +0.230 and +0.095 ns at slow and fast, no violation. ``doc/flow.rst`` gives
       each setting and the runs behind it.
   * - N2
     - The logic hands out no data. The pins' words feed the filters and checkers and never leave
       ``slice_logic``, and each pin's alignment delay is a count that delays nothing.
     - high
     - A registered ``data`` port of 16 words, each aligned to the median pin over the reach and hop range.
     - The registered ``data`` port of 256 bits, each pin's word delayed by 0 to 7 bits to the median
       pin's UIs. The reach narrowed to 3 bits from the median. The ``logic`` bench checks every pin's
       word against the median pin's and the PRBS7 in every case that reaches DONE, with two pins at
       the two ends of the delay range in ``reach_both_ends`` and across each hop of the ``rail_hop``
       cases. Own row ``logic_data_words`` (no pin wrong), met in the sign-off run of ae10a89.
   * - N3
     - A hop moves the pin's PRBS7 copy in the cycle after DCW changes, while the new code reaches the
       captured words one to three cycles later, so copy and data disagree for up to three words. The
       logic bench's plant applies a new DCW within the same cycle, so ``rail_hop`` cannot see it.
     - medium
     - Move the copy and the alignment at the word where the new code lands, with the latency measured on
       transistors, and give the plant that latency.
     - ``make hop-latency`` on 0aff734 (``doc/studies.rst``) finds every hop in word 2 after the change,
       at bits 0 to 3, and every word taken once. The logic moves the alignment at the word that
       HOP_WORD (2 after reset) names and leaves that word and the next unchecked. The plant lands a new
       code at word 2, bit 1, and the twelve ``rail_hop`` cases land it in words 1 to 3 at bits 0, 5, 10
       and 15 with HOP_WORD set to match. Own row ``logic_hop_errors`` (no bit error counted).
   * - N4
     - ``lane_cpu`` limited the lane bench by CPU seconds. With the same circuits and benches the
       ``lane_long`` bench at tt took 15.0 CPU minutes on one machine (efdd737) and 7.7 on another
       (c0c08c2), so a landing could pass or fail on the machine and its load.
     - medium
     - Count rows at tt at the value reached plus 10 %: the summed transient timepoints of every ngspice
       run of the bench, and the lane's transistors. CPU minutes are printed and recorded, ungated.
     - Rows ``lane_bench_timepoints`` (22,618, for 20,562 reached at tt on 6d923bf) and
       ``lane_devices`` (2,508, for 2,280), beside ``lane_timepoints``. ``lane_cpu`` is gone. The
       README's cost table gives each bench's minutes from the sign-off run of ae10a89 on 8 cores.
   * - N5
     - Long-route lanes with the kit's mismatch put the sampling point 13.6 to 36.1 ps from the eye
       centre at tt and 37.2 and 45.7 ps at slow, with the data phases up to 74 ps from one UI apart,
       because the strobe path's duty and I-to-Q errors pass to all four phases alike.
     - high
     - Duty and I-to-Q errors of the strobe path at most 10 ps over 16 samples at tt and slow.
     - Open, rows ``strobe_duty_mismatch`` and ``strobe_iq_mismatch`` and their ``_slow`` rows in
       ``signoff/pending`` (see M3). ``make
       lane-mismatch`` runs the lane study at three seeds at tt and slow (``doc/studies.rst``, commit
       6d923bf): no error, centre errors up to 20.3 ps at tt and 34.7 ps at slow, spacings up to
       53.0 ps from one UI.
   * - N6
     - The pulse deck loaded the DQ pad with 6 fF a sampler, the former sampler's input, against 11.7 fF
       for a preamplifier, so the model's DQ crossing was 1 to 2 ps early and DQS45 was trained early
       by as much.
     - low
     - The pulse deck loads each pad with the five samplers themselves.
     - ``bench/pulse.sp`` (one sampler instance with ``m=5``, clock held low, and its VREF ladder). In
       the sign-off run of c7ed98c the lanes' predicted and measured DQS45 offsets lie within
       4.9 ps (short route at slow; the long route within 2.6 ps) of each other at every corner.
   * - N7
     - Records contradicted each other or the runs: the README's results from an older run than the
       newest, the lane bench's CPU listed as open with no row behind it, the aperture spread given as
       3.7 ps and as 0.9 ps, a datasheet line on a hop that moves the word by one bit, a plant comment
       on the aggressor's phase, and generated results that named a scratch folder.
     - low
     - One sign-off run behind the README's table, the datasheet and this table, named by commit, and
       each line corrected.
     - The sign-off run of c7ed98c is behind the README's results, the datasheet's generated tables
       and this table. The plant now puts the aggressor a quarter UI after the victim, as the lanes do,
       and ``tests/test_model_plant.py`` holds it to that.
   * - N8
     - Words and DCW crossed from the pin's delayed DQS0 to ``ck160`` at instants that moved with DCW.
     - high
     - Divider on DQS90; code register gated to once a word.
     - ``word_timing`` rows at every corner; flow port delays from them.
