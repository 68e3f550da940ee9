Studies of the lane
===================

These runs sit outside the sign-off, in ``studies/lane.toml``, ``studies/crossed.toml`` and
``studies/tables.toml``, and each has a make target. Every figure here is from the schematic.

Crossed corners
---------------

The block benches were run once, without mismatch samples, at four crossings of the specification's
ranges (``make crossed``, ``studies/crossed.toml``). Slow and cold is ss at 1.14 V and -10 C. Fast, hot
and low is ff at 1.14 V, 105 C and a VDDQ of 0.38 V. The two passive crossings put slow transistors with
fast resistors and capacitors (ss, 1.14 V, 105 C) and fast transistors with slow ones (ff, 1.26 V,
-10 C).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, -10 C
     - fast, 105 C, 1.14 V
     - ss, fast passives
     - ff, slow passives
   * - DQS45 error (CCW)
     - 0.61 ps (10)
     - 1.79 ps (32)
     - 1.27 ps (4)
     - 0.97 ps (56)
   * - DQS45 mean step, excess at code 0
     - 2.30, 172.3 ps
     - 2.61, 112.1 ps
     - 2.81, 183.2 ps
     - 1.96, 85.5 ps
   * - Delay-line step max, min, range
     - 10.7, 6.7, 575 ps
     - 10.7, 6.9, 567 ps
     - 12.7, 5.8, 674 ps
     - 8.1, 4.8, 425 ps
   * - Return loss, weak code (worst of both levels)
     - 18.1 dB
     - above 18.1 dB
     - above 18.1 dB
     - above 18.1 dB
   * - Strobe duty and I-to-Q error
     - 2.1, under 0.05 ps
     - under 2.1, under 0.05 ps
     - 1.3, 0.05 ps
     - 0.5, 0.01 ps
   * - Sampler resolve at 10 mV, aperture delay
     - 468, 65 ps
     - 278, 34 ps
     - 455, 59 ps
     - 227, 32 ps
   * - Sampler offset and history
     - 0.5, 0 mV
     - 0.8, 0 mV
     - 0.5, 0.6 mV
     - 0.8, 0 mV
   * - Sampler kick on the pad and on VREF
     - 1.5, 0.9 mV
     - 1.9, 1.7 mV
     - 1.4, 1.1 mV
     - 2.4, 1.6 mV
   * - Deserialiser retime slack, wrong words of 17
     - 196.2 ps, 0
     - 479.1 ps, 0
     - 226.5 ps, 0
     - 525.9 ps, 0

The two DQS45 rows come from the extracted delay pair and replica on commit 6cd122c, from ``signoff sim
studies/crossed.toml dqs45 --corner slow_cold,fast_hot_low,slow_fast_passives,fast_slow_passives
--samples 0 -j 2`` and the same command for ``dqs45_table``. The replica locks at CCW 4 to 56, outside the
8 to 55 that it needs for margin, at slow transistors with fast passives and at fast transistors with
slow passives; the design failures list the terms behind the spread. At fast, 105 C and 1.14 V the table
bench gave no fine-step figure, because its check code 31 lay 1.52 ps from its reconstruction against
the 1.5 ps that ``model.tables`` accepts.

Every block row held at every crossing except the sampler's resolve time, which is already open at the
three corners. The strong code's return loss was at least 19.5 dB. The sampler and deserialiser rows
come from later runs of those benches alone (``signoff sim studies/crossed.toml sampler --corner NAME``
and the same for ``deser``), with the sampler's static preamplifier of commit a96cb0e. The sampler's
nominal offset, history and kickback rows held at every crossing, and its resolve time stayed within the
476 ps that the former sampler took at slow. The deserialiser read no wrong word at any crossing, where
the former sampler gave 11 of 17 at fast transistors with slow passives, and its retime slack held.

The long-route lane ran once at slow and -10 C (``signoff sim studies/crossed.toml lane_long --corner
slow_cold``) on commit 09d0edb's circuits, with the VREF ladder's fast-settle path, the 5 ps step and
the aggressor at 0.25 UI. Training on that corner's model reached DONE in 809 cycles at CCW 13 and
DCW 46, and the transistor lane, 2,167 transistors, carried 0 errors in 136 compared bits.

.. list-table::
   :header-rows: 1

   * - Figure of the lane at slow, -10 C
     - Value
   * - Eye height and width at the sampler input
     - 309.7 mV, 0.908 UI
   * - Sampling centre error
     - 2.0 ps
   * - DQS45 error at the sampler clock pins
     - 0.6 ps
   * - VREF over the compared bits, cycle-averaged
     - 190.8 to 190.3 mV
   * - Model eye width, agreement with the lane
     - 0.863 UI, 4.9 %
   * - Energy per bit
     - 2.61 pJ/bit
   * - Timepoints and CPU seconds a bit
     - 117.7, 8.25

Its bench took 37.2 CPU minutes beside other runs. Every lane row held at this crossing except the lane
bench's CPU, which is open at tt too.

Lanes with the kit's mismatch
-----------------------------

``make lane-mismatch`` runs the long-route lane at tt and slow with the kit's mismatch sections on the
whole transistor deck, at seeds 1, 2 and 3 (``LANE_MISMATCH_SEED``, benches ``mismatch_1`` to
``mismatch_3`` of ``studies/lane.toml``). The model's block runs stay nominal, so each lane runs on the
codes that the logic found on the nominal model of its corner (CCW 32 and DCW 19 at tt, CCW 7 and DCW 25
at slow). The runs below are of commit 6d923bf, on the schematic with the extracted DQS45 leaf. Every
lane carried its compared bits (136 at tt, 128 at slow) without error.

.. list-table::
   :header-rows: 1

   * - Corner, seed
     - Centre error
     - Centres of DQS0, 90, 180, 270
     - Spacings from one UI, DQS0 to 90, 90 to 180, 180 to 270, 270 to 0
     - DQS45 error
     - Eye
   * - tt, 1
     - 20.3 ps
     - +20.3, -9.7, +14.3, -17.3 ps
     - +30.5, -24.6, +28.6, -34.5 ps
     - 0.5 ps
     - 313.5 mV, 0.927 UI
   * - tt, 2
     - 7.7 ps
     - -6.2, +7.7, +1.7, -0.6 ps
     - -12.0, +5.0, +0.2, +6.8 ps
     - 10.6 ps
     - 323.8 mV, 0.941 UI
   * - tt, 3
     - 8.5 ps
     - +1.8, -4.2, -8.5, -5.0 ps
     - +5.0, +5.3, -5.0, -5.3 ps
     - 1.3 ps
     - 327.0 mV, 0.932 UI
   * - slow, 1
     - 34.7 ps
     - +34.7, -15.4, +22.3, -17.3 ps
     - +47.3, -36.9, +42.6, -53.0 ps
     - 0.2 ps
     - 289.3 mV, 0.862 UI
   * - slow, 2
     - 13.7 ps
     - -6.9, +13.7, -1.3, +10.7 ps
     - -22.6, +12.8, -7.0, +16.8 ps
     - 23.1 ps
     - 303.0 mV, 0.882 UI
   * - slow, 3
     - 13.4 ps
     - +5.1, -1.3, -13.4, -6.3 ps
     - +6.4, +9.4, -6.4, -9.5 ps
     - 4.9 ps
     - 312.0 mV, 0.870 UI

A centre is the middle of that phase's eye at VREF against its sampling instant, positive where the
sampler decides ahead of the eye centre. The spacings of seed 1 alternate in sign, long from DQS0 to DQS90 and short from
DQS90 to DQS180, which is the pattern of a duty error of the receiver passed on to the divider's I-to-Q
spacing: up to 53 ps at slow, where the nominal slow lane of the same commit gave at most 5.2 ps
(``signoff sim signoff/lane.toml lane_long --corner slow``). No training removes it, because one DCW
moves all four data phases. Over 16 samples at slow the 50 ps row of the specification is likely to be
crossed, so the strobe path's mismatch rows stay open (``signoff/pending``). Seed 2 shows the DQS45
line mismatch instead, 23.1 ps at slow against the specification's 30. VREF moved by 2.15 and 2.21 mV
over the compared bits with seed 3, above the 2 mV of the nominal lanes' own rows. Three seeds show
the spread's shape and prove no yield.

Time step
---------

``make step-study`` runs a 30-bit long-route lane at tt with CCW 31 and DCW 32 at a maximum step of 1, 5,
8, 10 and 12 ps, all on the same netlist of 2,493 transistors with the extracted DQS45 leaf.
``measure.step_study`` compares the rising crossings of the five sampling clocks, and the rising and
falling crossings of DQ at the sampler input, after 6.5 ns with the 1 ps run.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Timepoints
     - Worst clock crossing shift
     - Worst DQ crossing shift
   * - 1 ps
     - 15,981
     - reference
     - reference
   * - 5 ps
     - 4,230
     - 0.71 ps
     - 0.20 ps
   * - 8 ps
     - 3,308
     - 1.78 ps
     - 0.46 ps
   * - 10 ps
     - 2,970
     - 2.45 ps
     - 0.60 ps
   * - 12 ps
     - 2,842
     - 3.44 ps
     - 0.75 ps

The lanes run at 10 ps, which keeps every crossing within 1 % of a UI (3.9 ps) of the reference with
30 % fewer timepoints than 5 ps. 12 ps stays within that bound too, but saves only 4 % more at a
40 % larger clock shift. At 10 ps every clock crossing is 1.86 to 2.45 ps late, so the five sampling
instants move together and hardly move against the eye. The runs were made on the netlist of ea39060 with this study's
``make step-study``, five at once beside other simulations, so their CPU seconds (2,100 at 1 ps,
798 at 5 ps, 560 at 10 ps) are inflated by the load and are given only to compare them. An earlier
study on the schematic leaf had chosen 5 ps, with 1 ps as its bound on the clock shift.

The lane's sources are now B sources, which set no breakpoints, and the study was repeated on a 30-bit
deck of commit 4665347 at tt (CCW 31, DCW 32, 2,219 transistors) against a 1 ps run. The sampling-clock
crossings moved by 3.62, 4.95 and 6.86 ps at 10, 12 and 15 ps, and the DQ crossings by 1.07, 1.50 and
1.87 ps, so the lanes keep 10 ps. The entry "Time step without breakpoints" in the design failures has
the runs.

Aggressor phase
---------------

``make aggressor-sweep`` runs four 80-bit long-route lanes at tt, CCW 31 and DCW 19, with the aggressor at
0, 0.25, 0.5 and 0.75 UI from the victim's launch, and folds each eye at the pin crossings plus the tt
aperture delay of 60.9 ps over the 56 bits after 12.5 ns. The four ran together, before the VREF ladder's
fast-settle path and the 5 ps step went in (4 ps step, 2,160 transistors, 890 to 914 CPU seconds each).

.. list-table::
   :header-rows: 1

   * - Aggressor phase
     - Errors
     - Eye height
     - Eye width
     - Centre error
   * - 0 UI
     - 0 in 56
     - 338.2 mV
     - 0.948 UI
     - 4.5 ps
   * - 0.25 UI
     - 0 in 56
     - 320.5 mV
     - 0.942 UI
     - 5.7 ps
   * - 0.5 UI
     - 0 in 56
     - 379.8 mV
     - 0.929 UI
     - 8.1 ps
   * - 0.75 UI
     - 0 in 56
     - 370.0 mV
     - 0.930 UI
     - 7.4 ps

The phase moves the height by 59 mV and the width by 0.019 UI. At slow the long-route eye stands about
140 mV above its height limit and 0.34 UI above its width limit, so the 59 mV that 0.25 UI takes from the
height is the larger share of margin. The lanes now run at 0.25 UI. The first lane's 0.5 UI was the best of
the four phases for the height. The sweep ran at tt only.

Line tables from weights
------------------------

The model's DQS45 and delay-line tables are built from weights rather than swept over 64 codes. The
DQS45 weights run (``bench/dqs45_weights.sp``) puts copies of the drawn lines at codes 1, 2, 4, 8, 16, 32
and 63 and the check code 31 beside the whole DQS45 block at code 0, in one transient, and the
``dqs45_table`` bench's run adds the check code 42. Each copy carries the block's loads. The run starts
from rest with ``i`` high, ``i`` first falls 400 ps later, every edge is taken on the first rise of
``i``, and the run ends 50 ps after its latest edge. The table is code 0 plus the weights of the code's
bits, plus a term in the square of the code, less each bit's own share, fitted at code 63. The delay-line run (``bench/dcdl_weights.sp``) steps one line through 16 codes,
and its table is each segment's code 0 plus the low bits' weights at code 0, scaled to the segment's span
from its code 0 to its code 15. A check code further from its reconstruction than 1 ps on the DQS45 line,
1.5 ps on the replica gap or 4 ps on the delay line stops the run.

``python3 -m model.table_study`` compares each table with the 64-code sweep of the same corner, and
trains the logic (``python3 -m logic.train``, long route, 0.3 UI of skew) on one parameter file with
either pair of tables. The figures below are from the schematic with the extracted DQS45 leaf, and
from the weights run of that time, which took the second rise of ``i`` after an operating point. The
sweeps are the ``dqs45_table`` and ``dcdl`` block runs of a scratch model bench on e537c5b, before this
change (``signoff sim signoff/lane.toml model --corner C --samples 0 --out build/scratch/old_model_C``),
and the weights and the parameter file are the block runs of the same command on this change
(``--out build/scratch/new_model_C``). Each comparison was made with::

    python3 -m model.table_study --full-dqs45 build/scratch/old_model_C/spec/model/C/dqs45_table \
        --weights-dqs45 build/scratch/new_model_C/spec/model/C/dqs45_weights \
        --full-dcdl build/scratch/old_model_C/spec/model/C/dcdl \
        --weights-dcdl build/scratch/new_model_C/spec/model/C/dcdl_weights \
        --params build/scratch/new_model_C/spec/model/C/model/params.json

``make table-study`` makes the same comparison on runs of its own (``studies/tables.toml``), and was not
run in full here.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Worst DQS45 line difference (ps, at code)
     - -0.93 (30)
     - -0.64 (46)
     - 0.80 (15)
   * - Worst replica gap difference (ps, at code)
     - -0.56 (42)
     - -1.95 (48)
     - -1.07 (30)
   * - Largest DQS45 step, sweep and weights (ps)
     - 2.90, 2.98
     - 3.50, 3.69
     - 2.50, 2.35
   * - Replica lock code, sweep and weights
     - 33, 33
     - 6, 6
     - 55, 55
   * - Worst delay-line difference (ps, at code)
     - -3.03 (39)
     - -3.34 (58)
     - -2.29 (38)
   * - Largest delay-line step, sweep and weights (ps)
     - 9.72, 9.27
     - 12.74, 13.19
     - 8.05, 8.02
   * - CCW and DCW trained on the sweeps
     - 33, 16
     - 7, 22
     - 56, 26
   * - CCW and DCW trained on the weights
     - 33, 16
     - 7, 22
     - 56, 25

Every trained code stays within one step of the code trained on the sweeps. The DQS45 reconstruction
holds within 1 ps on the line and 2 ps on the replica gap, about a third of a code step, so the
``dqs45_table`` bench's fine-step row now reads the table built from its weights (2.98 ps at tt in
``signoff sim signoff/lane.toml dqs45_table --corner tt``, 129 CPU s against about 800 for the sweep).
Its largest step comes out 0.19 ps above the sweep's at slow. The delay-line table stays within 3.4 ps,
a third of its mean step. Its smallest step reads larger than the sweep's (7.50 against 5.58 ps at tt),
because the reconstruction smooths the alternation of the low bits' steps, so the ``dcdl`` bench's
step rows keep the full sweep.

The bench's other block runs changed as well: the sampler's aperture comes from a deck of its own with
both data steps in one transient, the strobe path runs without the deserialiser (its clock inputs stay as
capacitance) at an 8 ps step, and the pulse deck runs at 10 ps. With all of it the model bench's own
figures moved as below. CPU is from ``/usr/bin/time`` around ``signoff sim``, on a machine shared with
other runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Eye width, before and after (UI)
     - Timing margin, before and after (UI)
     - Lock code, before and after
     - Bench CPU, before and after (s)
   * - tt
     - 0.8960, 0.8958
     - 0.3129, 0.3173
     - 33, 33
     - 1,253, 340
   * - slow
     - 0.8497, 0.8498
     - 0.2718, 0.2762
     - 6, 6
     - 1,253, 342
   * - fast
     - 0.9185, 0.9187
     - 0.3365, 0.3375
     - 55, 55
     - 1,204, 368

The block runs took 5.58, 5.62 and 6.05 CPU minutes at tt, slow and fast. At tt they split into the
DQS45 weights (128 CPU s), the strobe path (101), the sampler offsets (45), the pulse deck (31), the
delay-line weights (16) and the aperture (14). That is above the 3 CPU minutes that the bench aims at.

The DQS45 weights run now starts from rest and takes the first rise of ``i`` (commit e73dfbb), because
an operating point charges the plates of the nodes that rest high beyond a running clock's level. Its
tables were compared with those of the second-rise run of b45725f, each from ``signoff sim
signoff/lane.toml dqs45_table --corner C`` on the schematic with the extracted DQS45 leaf:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Worst DQS45 line difference (ps, at code)
     - -0.08 (4)
     - -0.09 (32)
     - 0.01 (53)
   * - Worst replica gap difference (ps, at code)
     - 0.24 (39)
     - 0.21 (63)
     - -0.46 (16)
   * - Largest DQS45 step, before and after (ps)
     - 2.98, 2.99
     - 3.69, 3.53
     - 2.35, 2.35
   * - Replica lock code, before and after
     - 33, 33
     - 6, 6
     - 55, 55
   * - Check code 31 off its reconstruction, line and gap (ps)
     - 0.50, 0.49
     - 0.49, 0.77
     - -0.23, 1.07
   * - Check code 42 off its reconstruction, line and gap (ps)
     - 0.27, 0.42
     - 0.34, 1.13
     - -0.06, 0.51

One corner of ``make table-study`` was run, at tt on 9ff29c1. Against the 64-code sweep the table from
rest lies within 1.01 ps on the line (code 30) and 0.57 ps on the replica gap (code 63), its largest
step reads 2.99 ps against the sweep's 2.90, both lock at code 33, and the logic trains CCW 33 on either
table, with DCW 19 on the weights and 18 on the sweep. Slow and fast were not run.

The model's own run keeps only the check code 31, and the ``dqs45_table`` bench, which holds the
table's row, checks both. In model benches of e73dfbb run beside those of b45725f, the DQS45 weights took
63.9, 66.7 and 65.4 CPU s at tt, slow and fast against 116.4, 117.8 and 130.1, and the block runs 4.49,
4.43 and 4.70 CPU minutes against 5.71, 5.00 and 5.52. Of the model's figures only the DQS45
quantisation moved, by 0.0006 ps at most, and the timing margin in its fifth decimal. The
``dqs45_table`` bench took 74.5 CPU s at tt against 108.7 beside it. The weights stay above the
50 CPU s aimed at, and the block runs above 3 CPU minutes.

Where a code hop lands in the words
-----------------------------------

After training, a pin whose DCW comes within two codes of a rail hops one UI of codes the other way, so
one bit is sampled twice or not at all. The logic moves the pin's alignment by one bit at the word that
its register HOP_WORD names and leaves that word and the next unchecked (Slice logic, section Tracking and
hops). ``make hop-latency`` measures where the hop lands on transistors, at tt, slow and fast, with one
hop up from code 3 and one down from code 60 at each corner.

Each of its six benches (``hop_up_tt`` to ``hop_down_fast`` in ``studies/lane.toml``) runs the
long-route lane at its own corner with DCW driven by six of the kit's ``sg13g2_dfrbpq_1`` flops on the
lane's ``ck160`` (``LANE_DCW_STEP``). Their D inputs change at 26.95 ns, at least 2.20 ns from either
neighbouring rising edge, and the next rising edge moves DCW by one UI of codes. That UI is 48 codes
at tt, 37 at slow and 58 at fast, from each corner's code table in the model parameters of the logic
bench, as the bench's ``ui_in_codes`` computes it. CCW is the logic's 32, 7 and 55. Each bench sets the
DQ skew (``LANE_SKEW_UI``) that puts the eye centre on its codes, as it lies when the logic hops near a
rail. That skew is the lanes' 0.3 UI plus the distance of the codes from the DCW that the logic trained
in the sign-off run of c7ed98c (19, 25 and 29), wrapped into one UI. At 0.3 UI both fast hops would
sample 0.45 UI from the eye centre at either code, and scratch runs of the fast benches at that skew
read wrong words before the hop.

``measure.hop`` takes q0 to q7 at every falling and rising crossing of ``ck160`` and joins each pair into
the logic's 16-bit word, bit 0 first in time. Word 1 is the word completed at the first rising edge
after the one that moved DCW. The measurement places every captured bit on the rising edge of the data
clock that sampled it, finds where the sampling instants move by one UI, and checks every other captured
bit against the sent PRBS7 in order. Where an instant lies near half a UI from both codes' places, the
data decide which bit it took.

The runs below are of commit 0aff734, made by ``make hop-latency`` on the schematic with the extracted
DQS45 leaf, with the word-clock divider on DQS90 and the code register taking DCW once a word. Every
hop of both directions was measured at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Direction
     - DCW
     - Skew (UI)
     - Word
     - Bit
     - Sampled by
     - On a group boundary
     - On the word boundary
   * - tt
     - skip
     - 3 to 51
     - -0.03
     - 2
     - 1
     - DQS90
     - no
     - no
   * - tt
     - repeat
     - 60 to 12
     - 0.15
     - 2
     - 2
     - DQS180
     - no
     - no
   * - slow
     - skip
     - 3 to 40
     - -0.29
     - 2
     - 2
     - DQS180
     - no
     - no
   * - slow
     - repeat
     - 60 to 23
     - 0.25
     - 2
     - 3
     - DQS270
     - no
     - no
   * - fast
     - skip
     - 3 to 61
     - -0.15
     - 2
     - 0
     - DQS0
     - yes
     - yes
   * - fast
     - repeat
     - 60 to 2
     - -0.17
     - 2
     - 1
     - DQS90
     - no
     - no

Every hop lands in word 2, at bits 0 to 3. The code register now takes DCW on the one falling edge of
its word, 2.31 to 3.21 ns after the hop edge, where it took the next falling edge, 0.48 to 1.74 ns
after it, before, so the code reaches the samplers one word later. Only the up hop at fast lands on a four-UI group boundary and on
the word boundary, at bit 0. HOP_WORD therefore resets to 2, and the logic bench's plant applies a new
code to the samplers from bit 1 of word 2, as the up hop at tt. Its ``rail_hop`` cases also land the
code in words 1 to 3 at bits 0, 5, 10 and 15, one in each strobe group and at each place in a group.
Apart from the hop, every captured bit followed the sent bits, 48 to 51 bits before it and 45 to 48
from it. After the hop the sampling instants lay within 7.1 ps of one UI from their places before it,
so the model's UI in codes holds on transistors to within a step.

The new code does not move the sampling instants at one edge. Edges in flight in the five lines land
between the two codes' delays, so the instants move over one to four samples, most at slow down
(-0.22, -0.43, -0.70 and -0.88 UI). The DQS90 sample at tt down lies 0.48 UI from its place, near half
a UI from both places, so there the landing bit can move by one with noise or mismatch.

The logic took every word once at every corner. ``measure.hop`` takes the words at the divider's
``ck160`` edges, and the last q crossing came at least 207.5 ps before a capturing edge (slow, down)
and the first at least 1.74 ns after the edge before (fast, down). The insertion delay of the logic's
clock tree adds to the first and takes from the second (Slice logic flow, Clock tree).

The kit's flops moved DCW 169 to 369 ps after the rising edge, with no glitch on any DCW bit. The code
register took the new code 2.13 to 2.85 ns after the first DCW bit moved, and the DQS0 fall before
it, whether or not the register took that edge, came 251 ps (slow, down) to 981 ps before the first
DCW bit moved. Its outputs moved over 0 to 205 ps, most in the down hop at slow, so the lines saw a
mixed code for that time.

Each run carried 144 bits on 2,476 transistors, the lane's with the six flops, at 6,032 to 6,829 timepoints, and took 347 to 392 CPU s on one ngspice thread. The
whole target, six runs at once on a machine with 8 cores beside two other lanes and the flow, took
36.7 CPU minutes.
