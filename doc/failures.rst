Design failures
===============

Each entry is a failure met while designing the slice, with its cause and the fix that was kept. The
figures are from the schematic, in the block's own bench or a scratch run of it at the time of the failure,
and at tt unless a corner is named.

Channel
-------

No ``pi`` in parameters
  The route decks stopped with an error because ngspice has no ``pi`` in ``.param`` expressions. The skin
  branches now take their corners as time constants (39.8 ps and 7.96 ps).

Vectors named after constants
  Vectors named ``c`` and ``e`` printed ngspice's built-in constants. The bench uses longer names.

Transmitter
-----------

Pattern-dependent serialiser delay
  The first 4:1 mux stacked three transistors per branch on one shared node. Charge left on the inner
  nodes moved the output edge by 30 to 40 ps with the earlier bits. Each window is now decoded from two
  clocks, gated with its bit, and drives the output through a single transistor pair, which leaves under
  0.3 ps.

Overlapping mux windows
  Neighbouring windows fought for about 45 ps at every transition. The devices that close each window were
  made stronger, so the windows hand over near threshold.

Slow, lopsided transmit path
  The first predriver took 320 to 380 ps with rise and fall 40 to 60 ps apart. The stages were re-tapered
  against a fanout-of-four delay of about 56 ps at tt, and rise and fall were balanced.

Output resistance off target
  The first leg sizes gave 37 to 54 ohm. The NMOS widths were resized for 42 and 55 ohm at tt.

Floating stack nodes in the weak code
  In the weak code the PMOS that enables each boost leg's gate driver is off, and the node between it
  and the data PMOS below is left with no path to either rail. In the pulse deck at tt, started from
  the supply ramp, the pull-up leg's node sat at 0.77 V and the pull-down leg's drifted from 0.58 to
  0.34 V over 12 ns, so a run's weak-code edges depended on how it started. A minimum NMOS to ground,
  gated by the inverted strength bit, now holds each node at 0 V in the weak code and is off in the
  strong code. In scratch runs of the pulse bench at tt on 6d923bf, the strong cases' pad crossings
  moved by less than 0.05 ps and the weak cases' by 0.9 to 1.2 ps later.

Sampler
-------

Single-stage StrongARM too slow
  A PMOS-input StrongARM with four stacked devices at 1.2 V took 400 to 510 ps to resolve at tt, because
  its latch regenerates near mid-rail where both device types are barely on. The sampler was then made a
  two-stage dynamic comparator, which is not the StrongARM that the specification names, and it missed its
  own speed, offset and power targets. It has been replaced by a StrongARM again (see below).

StrongARM still slow at 10 mV
  The second StrongARM resolves 10 mV in 379 ps at tt and 540 ps at slow against a 250 ps target. At the
  start of evaluation the strongly-on device is the latch PMOS, whose sources hang on the input pair in
  triode at a 0.2 V input, and the latch regenerates from about 10 mV at a 0.55 V common mode where both
  pairs are near threshold (about 45 ps time constant at tt and 58 ps at slow). Wider latch pairs, a larger
  or a starved tail and larger output drivers each moved the slow figure by less than 25 ps. This is open.

NAND output latch too slow
  An SR latch of two NAND gates took 125 ps after the StrongARM had decided, because the second gate waits
  for the first to swing fully. Separate set and clear drivers with weak keepers replaced it.

Offset set by the latch PMOS
  Perturbing one device at a time showed that a latch PMOS threshold shift reaches the input one for one,
  while a latch NMOS shift is divided by three. Longer latch PMOS and input devices slowed the slow corner
  to 697 ps, so they were not kept, and the offset sigma is 10.8 mV over 30 samples.

Kick dummies raised the offset
  A dummy on ``ref`` switched by the inverted clock raised the fast-corner offset from 7.9 to 10.7 mV. The
  dummies were removed. The remaining offset comes from the ladder's 7.5 kohm against the pad's 50 ohm.

Redirection inside ``let``
  ``>`` inside a ``let`` is output redirection in ngspice, so a vector was left unset and the aperture
  search walked to one end of its window. The bench uses ``gt``.

Direct pull-downs from the latch nodes
  Two inverters between each latch node and its output pull-down cost two gate delays on the falling
  edge. Each latch node now drives its pull-down directly, with a weaker first-inverter PMOS that puts the
  threshold above the latch common mode. Slow resolve fell from 540 to 476 ps and the offset sigma from
  10.8 to 9.5 mV. The pull-downs conduct a little at the latch common mode, and a steady input 10 mV off
  the trip point droops the high output to 1.07 V at slow without flipping it.

Five seeded runs for five offsets
  The model first took each sampler's offset from a seeded run of the whole sampler bench, five runs of
  about a minute in every lane bench. One seeded run of five samplers, each with its own input and a
  shared ladder, then gave all five offsets in about 36 s, with a transient of four decisions for
  each of the eight search steps. The search now runs as one transient that stops after each judged
  decision (next entry).

Offset search in one transient
  The ``sampler_offsets`` deck holds its first level for four decisions and each later level for one,
  and sets the next level on an idle source while the transient is stopped. It gives the five offsets
  of seed 1 unchanged at fast, and moves the DQS45 sampler's by one 0.31 mV step at tt (-0.78 to
  -0.47 mV) and at slow (-2.03 to -2.34 mV), in about a third of the CPU. A search of 12 steps in the
  former runs put that trip level at tt 0.01 mV below the boundary that it crossed. Seed 2 at tt moved
  the same sampler by a step as well, and seed 3 kept all five. Two decisions at each level, the first
  to settle it, gave the same trip levels at tt for 63 % more timepoints, so the step does not come
  from the last decision's history. A clock from a B source moved the DQS45 sampler by a step at fast
  for 6 % fewer timepoints, and judging the first level on its first decision as well moved the
  DQS270 sampler by a step at fast. None of these was kept.

Tail kick on VREF
  The clocked tail stepped the reference by about 6 mV, which the 7.5 kohm ladder holds only weakly. Dummy
  channels on ``in`` and ``ref``, switched by their own clock inverter, cancel the kick. The systematic
  offset at tt fell from 3.3 mV to about 1 mV.

Latch fired before the input stage integrated
  A latch enabled straight from the clock decided too early, and took memory from the output drivers'
  state-dependent gate load, so decisions alternated at a constant 40 mV input. The input stage's drains
  now start the latch through series NMOS feet, and matched inverters isolate the latch nodes.

Drain-gated pull-downs destroyed the decision
  NMOS pull-downs gated straight by the drains discharged both sides once the drains reached vdd and drew
  static current. The feet now sit in series with the cross-coupled NMOS.

Half-reset latch
  A weak drain reset left the latch at 0.97 V with about 96 uA flowing at the next edge. The reset devices
  were enlarged, and the bench checks that reset completes.

Output inverters fired on the common-mode dip
  High-threshold output inverters pulled ``q`` to 0.7 V at a 2 mV input. Their NMOS went from 0.3 um to
  1 um.

Coarse time step moved the seeded offsets
  To cut the benches' cost, the five-sampler offset bench was run on the lane's seeded mismatch header at
  maximum steps of 1, 5, 10 and 20 ps. At 1 and 5 ps the five trip levels were the same, but 10 ps moved
  the 21.4 mV one to 17.3 mV and the -15.5 mV one by a search step, and 20 ps moved three of them by 1.3
  to 3.8 mV. Only the samplers with offsets above 15 mV moved. A nominal sampler bench at 20 ps had
  kept its trip level, so the nominal run alone would have hidden this. Both sampler benches then
  stepped at 5 ps at most, which matched 1 ps. With the preamplifier ahead of the StrongARM they step at
  10 ps again. The sampler bench kept its trip levels against 2 ps, and two seeded runs of the
  five-sampler bench moved two of their ten trip levels by one 0.3 mV search step against 5 ps.

Kick through the input pair
  The StrongARM's input pair hung straight on the pad and on VREF. In a scratch run at fast with the
  input held at VREF, the tail rose from 0.5 to 1.2 V within 60 ps of each edge and kicked the pad by
  11.4 mV and VREF by 8 mV through the pair's gate capacitance. The pad's 50 ohm took its part away
  within 70 ps, but the ladder's 1 pF held VREF's part through the regeneration, so a common-mode kick
  reached the decision as a difference between ``in`` and ``ref``. The pins now drive a static
  preamplifier instead (next entry), and with the kick taken off them the nominal offset at fast fell
  from 9.1 to 0.8 mV and the deserialiser's wrong words at fast from 11 to none.

Static preamplifier ahead of the StrongARM
  The sampler's first stage is now a PMOS pair with rppd loads that runs all the time, so its sources
  and drains hold still while the StrongARM behind it switches, and the pins see only the pair's gate
  overlap of the latch's kick. The design was reached one change at a time in the sampler bench, in
  scratch runs at tt unless a corner is named. Every row but the last reads VREF's kick over the whole
  run and the last over one cycle at a constant input, both as five times one sampler's kick.

  .. list-table::
     :header-rows: 1

     * - Change
       - Result
     * - Preamplifier (8 um pair, 1.6 kohm loads) ahead of the StrongARM with 4 um inputs, output
         pull-downs on the latch nodes
       - offset -0.3 mV, history 3.4 mV, kick 4.4 mV on VREF and 1.6 mV on the pad, resolve 369 ps
     * - Pull-downs driven by a second inverter from the set and clear inverters
       - history 0.3 mV, but 2.8 mV and 541 ps at slow
     * - Latch and drain equalisers through reset
       - history 0.3 mV at slow
     * - Cascodes with their gates at vss on the pair's drains
       - kick 2.0 mV on VREF and 0.1 mV on the pad, but a gain of 0.6 and 552 ps at slow. Not kept.
     * - An NMOS StrongARM behind loads of 5.4 kohm (0.5 V output)
       - latch nodes still at 1.02 and 0.76 V 500 ps after the edge. Not kept.
     * - StrongARM inputs of 8 um at 0.13 um, a 12 um tail, 3 um output drivers, 16 um pair
       - 302 ps, 433 ps at slow, but kick 10.4 mV on VREF and 3.1 mV on the pad
     * - Pair back to 8 um, VREF capacitor from 784 to 1,600 um2
       - kick 1.4 mV on VREF and 1.8 mV on the pad, 315 ps, 453 ps at slow (kept, with the 15 fF route
         wire on the pad)

  The history came from the output pull-downs, whose gate load on the latch nodes followed q, and at
  slow from the tail. While the clock is low the tail discharges through the latch into the reset
  devices, and at slow its current left the latch nodes 10 mV apart in the last decision's direction
  100 ps before the next edge. The equalisers bring this to 0.03 mV. The cascodes starved the pair, whose
  drains they held 0.15 V below its sources at slow. In an NMOS StrongARM fed at 0.5 V the input pair is
  barely above threshold. The VREF kick grew with the pair's width through its gate overlap, and the pad
  kick at fast peaks 80 ps after the edge, when the StrongARM's tail has risen. The pair's static
  current costs power. The sampler bench gives 1.93 mW for a pin's five samplers at tt (1.42 mW at slow,
  2.63 mW at fast), where a scratch run of the former sampler on the same input gave 0.60 mW, so the pin
  spends about 0.52 pJ more a bit at 2.56 Gb/s. A long-route lane at tt on the circuits of commit
  a96cb0e measured 3.14 pJ/bit against the 2.53 pJ/bit of the sign-off run of f265149, with 0 errors in
  144 bits and 0.6 mV of VREF drift. Each sampler loads the pad with about 11.7 fF at 1 GHz in both
  clock states, against 6.6 fF in reset and 15.8 fF in evaluation before.

Aperture step smaller than two seeded offsets
  The aperture search steps the data 20 mV either side of VREF. Over 30 seeded samples at tt, two
  samplers with offsets of -17.7 and -18.9 mV never flipped inside the search span, so the run printed
  no aperture figure and the spread row could not be judged. The step now goes 40 mV either side, and
  the mean of both polarities still leaves the offset out (aperture sigma 0.89 ps over the 30 samples).

Breakpoint-free sources moved the aperture
  To cut the aperture decks' cost, their sources were made B sources, which set no breakpoints. In the
  ``sampler_aperture`` deck at tt, B-source data steps moved the falling aperture by 0.9 ps, beyond
  the search's 0.78 ps. In the sampler bench a B-source clock of the same trapezoid moved the falling
  aperture by 0.59 ps, beyond the search's 0.5 ps, and the pad's kick by 0.07 mV. Both keep their
  pulse and pwl sources. Stepping the ``sampler_aperture`` deck at 8 ps moved the rising aperture by
  0.7 ps at fast, so it steps at 7 ps.

Sampler bench steps
  Three coarser steps were tried in the sampler bench against its own runs at tt and slow. The trip
  search at 15 or 20 ps moved the trip level after a high decision at slow by one 0.31 mV step. The
  resolve and kick run at 7 ps moved the resolve time by 0.14 ps and the pad's kick by 0.05 mV at
  tt. None was kept. Starting every run 300 ps sooner and dropping the step source's idle corners
  moved the trip level after a high decision by one step in seeded samples 19 and 24 of 30 at tt,
  and either change alone did the same, so only the aperture runs start sooner.

Strobe receiver and divider
---------------------------

Unequal reset gates
  A NOR in one reset path and a NAND in the other loaded the latch nodes unequally and gave 1 to 2.6 ps of
  I-to-Q error. Every path now uses the same pair of NAND gates, which leaves 0.07 ps.

State lost while the strobe is parked
  Resetting only the slave latch left the divider's state unknown. Both latches are reset.

Skewed receiver outputs
  The two mirrored outputs of the input stage were 13 to 22 ps apart. Three cross-coupled inverter pairs
  pull them back into step.

Two-stage phase buffers
  Tying each phase to the PMOS clock edge raised the I-to-Q error to 1.8 ps. Three stages were kept, so every
  phase rises on the NMOS clock edge.

Mismatch through the receiver's NMOS mirrors
  With the kit's mismatch on, 16 samples give up to 77.0 ps of duty error and 76.9 ps of I-to-Q error at
  tt (sigma 18.9 and 18.8 ps), and up to 107.7 and 108.9 ps at slow, where 3 of the 16 samples stop
  with the phases not held through reset. To find the cause, each transistor of the receiver and the
  divider was given in turn a threshold shift of one Pelgrom sigma of the kit (3.9 mV um for NMOS,
  2.2 mV um for PMOS, over the root of its area) by a source in series with its gate, with every other
  device nominal, in scratch copies of the ``strobe`` bench at tt on 6cd122c. The devices that carry
  the error are:

  ============================================  =========  ==============================
  Device                                        Sigma      Duty and I-to-Q per sigma
  ============================================  =========  ==============================
  ``XN1``, ``XN2`` (receiver branch diodes)     8.8 mV     10.9 ps
  ``XN3`` to ``XN6`` (receiver NMOS mirrors)    8.8 mV     7.4 to 8.0 ps
  ``XP3`` to ``XP6`` (receiver PMOS mirrors)    3.5 mV     2.8 to 3.4 ps
  ``XNA1``, ``XNB1`` (first restoring NMOS)     15.3 mV    1.8 to 2.0 ps
  ``XM1``, ``XM2`` (input pair)                 3.1 mV     1.9 ps
  ``XNA2``, ``XNB2`` of each divider latch      10.8 mV    1.4 ps on the I-to-Q spacing only
  ``XNP2``, ``XNN2`` of each divider latch      9.9 mV     1.2 ps on the I-to-Q spacing only
  ============================================  =========  ==============================

  Every other device gives under 1.2 ps. Added as a root sum of squares, the receiver's devices give
  23.0 ps of duty and I-to-Q sigma and the divider's 3.0 ps of I-to-Q sigma, so the receiver's six NMOS
  diodes and mirrors carry almost all of the error. The duty error lands one for one on the I-to-Q
  spacing. The mirrors' output nodes slew for 150 to 200 ps, and a mirror's current error is
  integrated over that slew, so 8.8 mV of threshold becomes about 10 ps, while the input pair, whose
  error is a voltage against a strobe crossing of 7.5 mV/ps, gives under 2 ps. The redesigns that were
  tried are listed under the recorded attempts below, and none was kept.

Spread run stopped by the planted pad fault
  The planted 2.9 pF pad of the ``model_pulse_slip`` fault loads the strobe pads as well, and in the
  ``.ci/run`` of bee5f9a one seeded copy of the ``strobe_spread`` run missed a ck edge at tt. The run
  stops on a missing edge, so the model bench ended before it judged ``model_eye_width`` and the fault
  was not caught as a row going from pass to fail. Not fixed yet; the fault stands in ``signoff/pending``.

DQS45 block
-----------

Arbiter flop sampled too early at slow
  The capture flop sampled before the arbiter had settled. Its clock now passes two fixed paths plus the
  arbiter's input buffer.

Bits out of binary ratio
  Merging a bit's units into one wide device changed its weight. Each bit is now n identical devices in
  parallel.

Alternating steps
  A unit on the falling node weighed more than one on the rising node, giving steps of 4.7 and 2.9 ps. Every
  bit is split over both nodes, and the LSB is one smaller, trimmed capacitor.

Slow first edge
  The loads start fully charged from the operating point, so the first edge after start-up was about 16 ps
  slow per line. The bench starts with ``i`` falling, so the first measured rise matches later cycles.

No room for coarse taps
  A NAND tap pair is about 100 ps at slow and a 4-bit fine section at 4 ps bridges only 60 ps. The lines are
  all fine section, 63 steps of about 3.5 ps, with two always-on steps to centre the range.

Entry stages worsened mismatch
  Extra entry stages against edge-rate dependence raised the mismatch sigma to 4.2 and 6.3 ps. They were
  removed, because the dependence without them is 1.7 ps.

First drawing of the delay pair failed DRC and LVS
  The kit's deck found wells 0.27 um from the last capacitor of a bank (NW.d), taps of 0.09 um2 (Act.d,
  pSD.k), tap implant 0.27 um from gates (pSD.j), the two gate contacts of a stage closer than the poly
  spacing (Gat.b) and enable strips 0.2 um apart (M2.b); LVS found the always-on units' vdd wire crossing
  the trunk's jog into the third stage, a short of vdd to the second node. Wells start 0.35 um from a
  bank, taps are 1.0 x 0.3 um and stand clear of the gates, each stage's gate pair is joined in poly, the
  strips end 0.25 um apart, and the vdd wire runs inside the units.

Drawn lines locked below the code range at slow
  The first drawing of the delay pair and replica put 12.5 fF of wiring on each loaded node of a line,
  7.1 fF of it coupling to the units' plates, which run beside the node's trunk 0.235 um away. With it the
  dqs45 bench locked at CCW 22 at tt (39 on the schematic) and at CCW 0 at slow, outside the range. The unit
  rows now stand 0.5 um further off a trunk of 0.2 um, which left 8.8 and 9.1 fF; the lines stay slower than
  the schematic's by about 17 codes at tt. Each fixed path now carries a trim capacitor of five unit
  capacitors on its middle node, which moved the locks on the extracted lines to CCW 6, 33 and 55 at slow,
  tt and fast (dqs45 bench, runs of signoff/dqs45.toml). Ten units overshot to CCW 63 at fast.

Code set by alter reached only the DC value
  To drop the reload of every search run, the dqs45 bench set the code with ``alter @$source[pulse]``
  inside a ``foreach``. ngspice read ``$source[pulse]`` as an indexed variable, so ``alter`` set each
  source's DC value, which a transient ignores, and every run kept the first code. The bench writes
  ``alter $source pulse = [...]``.

Constant code pulses added breakpoints
  The altered code sources first started their constant pulses at 0 with a 2 ns period, which put
  breakpoints into every run and moved the span by 0.13 ps against runs after ``reset``. The pulses now
  start after the run, and the figures match the runs after ``reset`` exactly.

Line table still two cycles a code
  Read at slow on its first edge after each change, the line table came out up to 18.5 ps early at CCW
  16, 7.4 ps at 8 and 3.2 ps at 4, and 0.2 to 0.5 ps off at codes without a carry, so one cycle a code
  would not hold the table within 0.5 ps. A 20 ps step moved leads by up to 0.84 ps and replica gaps by
  2 ps, a 12.5 ps step moved the gap at CCW 0 by 0.57 ps at fast, and KLU left the run at 740 CPU s
  against 765. The table keeps 128 cycles at 10 ps.

Replica search above 30 CPU s
  The dqs45 bench took 67 CPU s at tt under ``signoff sim``: three search runs, four operating points
  and the time-step check over 2.8 ns at 3.125 ps. KLU (55 CPU s in a scratch run), the phase edges taken
  from the search runs and the check ended 100 ps after its DQS45 edge left 43.2 CPU s at tt and 52.9 at
  fast (five search runs). Every row's figure came out unchanged at tt, slow and fast, and the edge
  figure, which only the search runs' 12.5 ps step now measures, reads 0.85, 0.57 and 1.53 ps slower
  (44.96, 66.47 and 32.42 ps). The search runs themselves, about 9 CPU s each, are the rest, and a
  coarser search step would move the time-step check towards its 1 ps row (0.78 ps at fast).

  The search now ends when its bracket holds two neighbouring codes, which are the reversal and give
  the step, and no longer runs the found code's other neighbour, whose only use was a message on
  monotonicity. The time-step check stops 30 ps after its DQS45 edge. The bench of 9ff29c1 takes two
  search runs at tt against three, and four at slow and fast against five. At tt it needs 3,956 Newton
  iterations against 5,181 and took 36.4 CPU s against 42.4 beside a run of b45725f under ``signoff
  sim``, and about 35 against 43 in scratch copies run in turn. At slow it took 45.4 CPU s against 52.9
  and at fast 49.4 against 58.0. Every figure but ``search_runs`` is unchanged at tt, slow and fast and
  over the 16 mismatch samples at tt. It is still above the 25 CPU s aimed at. Three more attempts,
  each on scratch copies of the bench at tt, did not hold:

  1. Source stepping for the operating points (``.option gminsteps=0``): 115 iterations against 214,
     but the arbiter's flop came out in the other state at slow, fast and three crossed corners, and
     source stepping failed at slow_cold at codes 6 and 55.
  2. A gmin stepping factor of 100: gmin stepping failed at tt at code 33 and at two crossed corners.
  3. Each search run paused once DQS90 and DQS270 had ended the edges that the edge check takes, with
     source stepping: 25.7 CPU s against 25.6 without the pause, run side by side.

Mismatch rise not from the trim
  Over 16 mismatch samples at tt the extracted leaf reached 16.0 ps (sigma 3.93 ps), against 8.1 ps recorded
  with the schematic leaf before the fixed paths' trim. Runs of ``signoff sim signoff/lane.toml dqs45
  --corner tt --samples 16`` on scratch copies of 6cd122c, each with one change, gave the following.

  .. list-table::
     :header-rows: 1

     * - Variant
       - Lock (nominal)
       - Worst
       - Sigma
     * - Extracted leaf with the trim (as committed)
       - CCW 33
       - 16.0 ps
       - 3.93 ps
     * - Extracted leaf without the trim
       - CCW 22
       - 14.4 ps
       - 4.11 ps
     * - Schematic leaf (``--schematic``) with the trim
       - CCW 49
       - 17.6 ps
       - 4.78 ps
     * - Trim as five instances of one unit
       - CCW 33
       - 19.0 ps
       - 4.96 ps
     * - Extracted leaf, mismatch on the drawn lines alone
       - CCW 33
       - 9.7 ps
       - 2.28 ps

  The trim is not the cause. The kit scales the threshold and mobility draws of a device by
  ``1/sqrt(m w l)``, so one instance with ``m = 5`` draws them as five units would, and only its width and
  length draws, about 1 % of its area, are not averaged. Every variant lands between 14 and 19 ps, because
  a sample's draw follows the netlist's device order and any change of the netlist draws every sample
  afresh, and the 8.1 ps came from the bench and netlist of 09d0edb. The last row holds the devices of
  ``dqs45_phases`` at nominal with the kit's ``mm_ok=0``. The drawn lines then give a mean of 5.8 ps and
  a worst of 9.7 ps with a span sigma of 0.02 ps, and the schematic leaf adds the rest, a span
  (DQS0 to DQS90) sigma of about 4 ps among it. The trim stays one instance with ``m = 5``.

Replica lock too close to the ends of the code range
  The extracted leaf locks at CCW 6 at slow and 4 at slow transistors with fast passives, against the 8 to
  55 that the replica needs for margin at every corner and crossing, and over 16 mismatch samples at slow
  it reaches CCW 3. The lock code is the half UI (195.3 ps) less the line's excess over the fixed path at
  code 0, divided by the step. The ``dqs45_table`` bench on 6cd122c (extracted leaf, ``signoff sim
  studies/crossed.toml dqs45_table --corner ...``) gives these terms, the step as the mean over the 63
  codes and the excess as the DQS45 lead at code 0.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Mean step
       - Excess at code 0
       - Lock (``dqs45`` bench)
     * - slow_fast_passives
       - 2.81 ps
       - 183.2 ps
       - CCW 4
     * - slow
       - 2.81 ps
       - 178.3 ps
       - CCW 6
     * - slow_cold
       - 2.30 ps
       - 172.3 ps
       - CCW 10
     * - tt
       - 2.26 ps
       - 122.3 ps
       - CCW 33
     * - fast_hot_low
       - 2.61 ps
       - 112.1 ps
       - CCW 32
     * - fast
       - 1.96 ps
       - 87.8 ps
       - CCW 55
     * - fast_slow_passives
       - 1.96 ps
       - 85.5 ps
       - CCW 56

  The excess spreads the codes. It is the line's two extra stages and loads, and it grows 2.1 times from
  fast to slow, while the step grows only 1.4 times, because a unit's plate swings to one threshold below
  the switch's gate. With the excess held at its tt value the codes would still spread from 5 to 49; with
  the step held at its tt value they spread from 6 to 48. Attempts on scratch copies of 6cd122c, run with
  ``signoff sim studies/crossed.toml dqs45`` at the four extreme corners, did not give a design to keep:

  1. Ten trim units in place of five: each unit moves the lock by 2.3 codes at slow and 1.9 at fast, so
     CCW 18 at slow and past 63 at fast.
  2. Ten trim units and 16 always-on units on each line output: each output unit moves the lock by -1.3
     codes at slow and -1.1 at fast, which widens the spread, so CCW 0 at slow and 46 at fast.
  3. The fixed path's first stage starved by a series NMOS of 1.0/1.0 um and PMOS of 4/1.0 um, without the
     trim, with 11 always-on units on each line output and a 1.5 times wider output stage: CCW 13 at slow
     and 52 at fast. Its DQS45 error rose from 0.75 to 5.6 ps at slow, because the starved stage's slow
     edge reaches the phase buffers and not the arbiter's front end in the same way, its time-step figure
     rose to 0.97 ps at fast against the 1 ps row, and the phase falls at slow ended after the search
     run's 2.6 ns.

  The lock is still CCW 4 to 56 over the corners and crossings, and ``dqs45_lock_inside`` stays at 1 to
  62. A fix must slow the fixed paths more at slow than at fast without changing their output edge, or
  put more of the line's code-0 delay into always-on steps inside the drawn lines.

Delay line and code register
----------------------------

Switch threshold set the capacitor swing
  A switch between the node and the capacitor let its threshold set the swing, and the carry steps varied by
  1.4 to 2.5 ps over mismatch. The switch moved to the ground side, which leaves 0.5 to 1 ps.

Weak alternate steps
  Bit 0 as one unit on a rising node gave steps of 7.2 and 9.8 ps. It is now two half units on opposite
  edges.

Keeper fought the slave latch
  The code register's slave keeper was wired against the slave input, so ``q`` never loaded. Its pass gate
  moved to the keeper output.

Displacement at a code change
  Every line always carries a rising edge, so no register clock is quiet, and an edge that meets a change
  lands up to 21 ps from both codes' delays. The rebuilt line brought this to about one step (7.2 ps at
  tt), but not to half a step. A unit only counts while its bank line is below the node voltage less a
  threshold, so every bank transition passes through a moment where both codes' units are off. Slower bank
  edges made it worse, a weaker bank PMOS turned the error late, and delaying only the units that turn off
  left 0.56 to 1.05 steps. This is still open.

Delay spread set by channel length
  The first eight-stage line had 7.25 ps of delay sigma at code 32, and doubling every width only brought
  it to 6.0 ps. The kit draws channel length with a fixed sigma per instance that width and ``m`` do not
  average, and a slow edge turns threshold mismatch into time. Stage channels of 0.2 um, a second input
  stage and an output inverter sized as a stage give 4.70 ps, at about five times the line's power.

Large steps at the carries
  Small bank drivers for the low bits left their units weak, and the 15 to 16 and 31 to 32 steps reached 19
  to 20 ps. Bank drivers are now sized to their units, and the ``dcw2`` and ``dcw1`` units are 10 % and 7 %
  wider.

Switch bench took the wrong steady delay
  The switching bench took the steady delay after a change from the last edge before the next change, which
  picked up the next pair's delay. It now uses the first edge that enters a full cycle after the change.

Table bench reads the first edge after a change
  The ``dcdl`` bench measures each code on the first rising edge after the code settles, 350 ps before it,
  while the edge before it may still carry the old code. A scratch run with three cycles a code, read on
  the middle edge, gave steps up to 0.8 ps apart from the bench's at tt and 1.6 ps at slow (smallest step
  7.31 against 5.72 ps, largest 12.54 against 12.74 ps at slow). The bench errs on the pessimistic side of
  both step rows, and it is kept because the longer run costs half as much again.

Pulse phases cut the switch bench's time step
  Every corner of a pulse source is a breakpoint, and the five phases of ``dcdl_switch`` put twenty of them
  in each cycle. A 12 ns run at an 8 ps maximum step took 2,294 timepoints against 1,517 with smooth phase
  sources of the same mid-rail slope. The bench now drives the phases from those sources, which moved every
  reported delay by 7 to 12 ps (the edge shape) and the worst displacement by at most 0.008 steps.

Deserialiser
------------

Outputs switched before the word clock
  The word outputs fall faster than ``ck320`` rises, so they change up to 46 ps before it crosses mid-rail.
  The word is read on the falling edge of ``ck320``, 1.5 ns later.

Sampler repeats a one badly at fast
  At fast, and at fast with slow passives, the ``deser`` bench reads 11 of 17 words wrong; tt, slow and
  the other crossings read none. Its error count had no row. In the waves, every wrong bit is a +10 mV
  input decided low straight after the same sampler decided high (21 of 21 such cases at fast with slow
  passives); after a low decision every bit is right. The bench fed VREF through 100 ohm with no
  capacitance, so the samplers' kickback swung it by 25 mV during each decision. It now holds VREF on
  the ladder's 1 pF and loads DQ with the pad's 150 fF, as the slice and the sampler bench do, which left
  the count at 11. The three attempts recorded below, on the output stage, reset, keepers and clocks,
  left 9 to 15. With the clocked-inverter flops of commit 4665347 over 24 cycles, the fast deck still read
  7 of 11 words wrong, and in a scratch copy that writes the waves every word equals the samplers' own
  decisions at the found latency. The cause was the kick through the sampler's input pair (see the
  sampler entries). With the static preamplifier ahead of the StrongARM the bench reads no wrong word at
  tt, slow and fast, and the own row ``deser_errors`` holds.

Setup allowances of the former flops
  The bench subtracts each flop kind's setup time from the time to the next clock edge. When the flops
  became clocked-inverter flops on shared clock buffers, it still subtracted the former 70 and 150 ps. A
  scratch sweep at slow of a data edge against the clock, with the flop behind its own clock buffers,
  gave 152 ps for the plain flop and 197 ps for the word flop with its load mux at 10 % clock-to-q
  push-out. The bench now uses 160 and 200 ps, and its worst slack at slow is 229.6 ps.

Time step too small in flop characterisation
  A run with a 1 ps maximum step stopped with "timestep too small" at a clock edge. A coarser step ran
  through, and the bench now uses a 10 ps maximum step over 24 cycles. The root cause was not found.

Stray figures from measures
  ``meas`` inside ``.control`` prints ``name = value`` lines, which would be read as figures. Every measure
  writes to ``/dev/null`` and the figures are printed once with ``echo``.

Word hand-over moved with DCW
  Each pin's word register runs on its delayed DQS0, and ``ck160`` came from the undelayed DQS0, so the
  word change moved one for one with DCW against the logic's capturing edge: 2.62 to 3.37 ns after the
  ``ck160`` edge at the divider over DCW 0 to 63 at slow. Taken at the divider's edge, the words of pins
  above about DCW 43 arrived half a word late. The logic's clock tree delayed its flops by 0.80 to
  0.93 ns at slow (OpenSTA on the routed logic of ae10a89 at the slow Liberty, without the derate), so
  at the flops the same change lay 1.69 to 2.57 ns after the edge, inside the word. The
  ``word_timing`` bench, which steps DCW from 0 to 63 on one receive slice with a real divider and CCW
  register, found the faults that were real. The code register took DCW on every DQS0 fall, and at slow
  some of those falls met the logic's DCW launch. After the step to DCW 63 at slow the pin's DQS90 edge
  took the shared parity 112 ps from its change, and the deserialiser stopped. At tt the code captures
  spread from 1.92 to 4.50 ns after an edge, which no single SDC window holds. The divider now runs on
  DQS90, and the code register takes DCW once a word, on a NOR of its clock and a copy of the
  deserialiser's word load. The words change 1.75 to 2.98 ns after the edge, the parity sample lies
  at least 272 ps from a change, and the code is taken 2.43 to 3.53 ns after the edge, at every corner
  (``word_timing`` on the circuit of 0aff734). Rejected on the way: flipping the parity with the divider
  on DQS0 put the words on the register edge at slow; the divider on DQS180 broke the CCW capture at
  tt; a NAND gate after the clock inverter put the code change later in the edges' flight and raised
  the code-switch displacement from about one step to 2.2 to 2.7 steps, where the NOR gives 0.84 to
  0.95. The NOR takes the code 136 ps later at slow than the NAND did, 3.53 ns after the edge against
  the 3.5 ns first set on ``code_capture_latest``; the row was set to 3.6 ns before it was committed,
  and DCW must now hold until 0.525 ns after its launching edge. The logic bench's plant with the tree delay finds the former word timing on time up to about
  DCW 49 at slow, and the two slow cases trained at DCW 14 to 49 and tracked to DCW 46 on it without
  error.

Deserialiser bench lead too short for the divider on DQS90
  The bench drove the divider from a shared clock 600 ps ahead of the pin's, which stood for no real
  code: the pin's delay line alone is 0.80 to 1.32 ns at tt. With the divider on DQS90 that lead put the
  parity sample 36 ps from a change at tt, and at slow the deserialiser stopped. The bench now leads by
  1 ns, near code 32 at tt, and its worst retime slack is 239 ps at slow; the ``word_timing`` bench
  times the parity on the real lines at both ends of the code range.

Lane
----

DCW sources of the hop study ahead of their supply
  The study mode of the lane script drove the six flops' D inputs from sources that sat at the first
  code's levels from time zero, while the flops' supply ramped over 300 ps, so a D input could stand above
  its supply during the ramp. The sources now start at zero and rise to the first code when the supply
  has ramped. The runs of ``make hop-latency`` in ``doc/studies.rst`` were made before this change.

Lane run time
  The first whole lane, about 2,700 PSP transistors, took about 40 CPU seconds for each nanosecond
  simulated (16 s a bit), where the plan assumed one second a bit. Solver options do not help, because
  about 245 timepoints a nanosecond are set by the edges in flight. KLU took a quarter off, which leaves 13 to
  15 s a bit, and each lane bench's run limit is set from that.

Lane benches stopped at the default run limit
  The first runs of all six lanes were stopped after 30 minutes with no figure. The lane benches now carry
  their own limit, set from the measured cost.

Placement on the nearest crossing
  The first placement rule moved each DQS45 edge to its nearest DQ crossing. PRBS data crosses at only some
  boundaries, so at fast it chose DCW 0 with a 297 ps residual, and at slow it ran to DCW 62. The rule now
  folds the crossings into one UI and places the edges on that phase, taking the landing nearest
  mid-range. It chose DCW 42 at fast and 28 at slow, each within 6 ps of the crossing.

Duplicate timepoints in the waveform file
  At seven digits, two timepoints a few femtoseconds apart printed as the same time, and the reader refused
  the file. The lane writes twelve digits.

Too few compared bits at slow
  With 160 bits sent, the slow corner's longer strobe path left 16 words after start-up, 128 compared
  bits against the 130 that the measurement requires, and both slow lanes gave no figure in a sign-off
  run. The lane sends 168 bits, one word more.

Sign-off over CI's time limit
  With the extracted DQS45 leaf, the landing CI of ea39060 was stopped at 7,200 s during the lane
  configuration's faults. Each lane bench and the model bench made its own block runs for the model,
  so every corner ran them three times (and three more under the model fault), 25.5 CPU minutes each
  time. The benches of one sign-off run were then made to share them: the first bench to claim a block
  run made it, the others waited and copied it, and a bench reported the CPU of the runs that it took as
  its own. That sharing was a cache between benches and has been removed (see the model's entries). The
  lanes also moved from a 5 ps to a 10 ps maximum step after the time-step study.

Start-up kick on VREF
  Started at its settled level by ``.ic``, VREF still rose by about 18 mV during the supply ramp and the
  samplers' first decisions, and the 7.5 kohm ladder with its 1 pF took about 20 ns to bring it back:
  the lanes read 4 to 14 mV of drift over the compared bits. The ladder now has a fast-settle path, a
  2.5 kohm copy of each leg in the ladder's own resistor units, switched at ``vref`` by two matched NMOS
  with a 4/3-size dummy for the switches' charge, held on by the logic through reset and its first
  cycle. In a scratch 60 ns bench of the ladder and five clocked samplers, the cycle-averaged VREF
  moved 0.1, 0.1 and 0.4 mV from 12.5 ns to the end at tt, slow and fast, against 8.7 mV at tt without
  the path. A dummy of the switches' own size left 1.0 mV at tt, half that size 2.3 mV.

VREF drift read across phases
  The lane first read VREF at the first and last compared sampling instants, which fall on different
  phases. The samplers' kickback makes VREF differ by up to 8 mV between the four data phases' instants,
  so a lane with no drift read 5.5 mV. VREF is now averaged over the 640 MHz cycle at each end.

Placement rule replaced
  The written placement rule put DQS45 on the DQ crossing by clock-pin timing, so every sampler decided an
  aperture delay late and every lane's edge sampler voted late. The lane now takes CCW and DCW from the
  logic's training on the model, and the eye is folded at each clock pin crossing plus the aperture delay.

Time step without breakpoints
  Pulse and pwl sources set a breakpoint at every corner, and after each one ngspice cuts the step to a
  tenth of the gap to the next. In a 48-bit lane at tt on commit e537c5b, two fifths of the timepoints
  after 8 ns were steps under 3 ps, most of them at the data transmitter's clock and data edges. The
  lane's clocks, data and aggressor now come from B sources, which set no breakpoints, and nearly every
  step runs at the maximum. A coarser maximum step was tried against a 1 ps run of the same 30-bit deck (``step_1ps`` to ``step_15ps`` of the study configuration, tt, CCW 31,
  DCW 32, 2,219 transistors, commit 4665347). The sampling-clock crossings moved by 3.62 ps at 10 ps,
  4.95 ps at 12 ps and 6.86 ps at 15 ps, and the DQ crossings by 1.07, 1.50 and 1.87 ps. Only 10 ps
  stays within 1 % of a UI, so the lanes keep it. At 10 ps every sampling clock is 3.1 to 3.6 ps late,
  where the pulse sources left 1.9 to 2.5 ps. The runs took 1,339, 209, 178 and 156 CPU s beside other
  simulations.

B-source pwl past its last corner
  The first whole lanes with B sources, at tt and slow on commit 002be05, each read one wrong bit, and
  that one trace closed the eye. A scratch run of the data transmitter and the long route at slow gave
  isolated ones held for two UI at bits 134 and 146. With pulse and pwl sources it gave none, with the B
  data and pulse clocks the same two, and with the B clocks and pwl data none. The pwl function of a B
  source extrapolates its last segment, so each serialiser input ran off below ground after its last
  change. Each list now ends on a flat point one second on, and the scratch run gives no wrong bit.

Model
-----

Pulse deck lost its waveform
  A scripted edit dropped the pulse deck's ``wrdata`` line, and the run still printed its figures. The
  model's extraction now fails when a file is missing or disagrees with the log's figures.

First pulse edge before start-up settled
  The first rising edge came before the weak driver had settled and sat 20 mV above its low level. The
  edges then started at bit 6 with windows of 7 UI, and the responses settle within 3 UI. With its
  transmit clocks running from the start, the deck's edges now start at bit 2. A start from the
  operating point was tried and dropped, because a long deck must not rest on one: from the ramp with
  ``uic`` the strong cases lie within 0.13 mV and 0.01 ps of the former deck at tt, slow and fast,
  and the weak cases within 0.7 mV and 0.21 ps, which was the spread that the weak driver's floating
  stack nodes gave before they were held (see "Floating stack nodes in the weak code").

Pulse deck loaded by the former sampler's input
  The pulse deck loaded each pad with five times 6 fF, the input of the sampler before its
  preamplifier was added, while a preamplifier's input is 11.7 fF in both clock states. The model's
  pad then carried about 29 fF less than the lane's, so its DQ crossing came early and DQS45 was
  trained early by as much. The deck now loads each pad with the sampler itself, one instance with
  ``m=5`` and its clock held low, and its own VREF ladder started at its settled level. In scratch
  runs of the pulse bench at tt on 6d923bf the long-route crossings moved 1.6 to 1.7 ps later and the
  short-route ones 0.9 to 1.2 ps. Five separate instances gave the same crossings within 0.01 ps at
  47 CPU s against 20.

Plant's aggressor half a UI after the victim
  The logic bench's plant added the aggressor's crosstalk half a UI after the victim's launch, while the
  lanes drive it a quarter UI after, the worst phase of the aggressor sweep, so the codes trained on the
  model met another crosstalk than the transistors. The plant now uses a quarter UI, and the plant test's
  own superposition is written with the same phase. The logic bench passed every case after the change,
  and the lanes of the sign-off run of c7ed98c trained the same CCW and DCW as those of 6d923bf.

Pulse deck without breakpoints
  To cut the pulse deck's cost, its sources were made B sources, which set no breakpoints. Against a
  run of the same deck at a 2 ps step at tt, the 10 ps deck's pad crossings lie 0.66 to 0.91 ps late.
  Clocks of the same trapezoid from B sources made that 1.2 to 1.6 ps, and clocks of tanh shape, as
  the lane has, 2.7 to 3.1 ps with samples up to 18 mV apart. A B-source aggressor put the crosstalk
  samples 4.4 mV from the 2 ps run, against 0.4 mV for the deck itself. The clocks, data and aggressor
  keep their pulse and pwl sources. A weak driver's serial input differs from a strong one's by
  0.8 mV, and one serialiser for all four cases moved the samples by up to 1.4 mV, where one for each
  code left every sample as it was, so each code keeps a serialiser of its own.

Strobe path longer than its periods
  The strobe path takes 1.9 to 2.6 ns, more than a strobe period, so tracing a crossing back to the last
  edge picked the wrong strobe edge. Each stage now follows its own edge sense, and the settled DQS0 edge is
  taken after 7.2 ns.

Strobe delay window could not open a period sooner
  Taken one period earlier, the strobe_delay group held a DQS45 pin edge 6 ps off at tt and 52 ps off at
  slow, because the code register takes CCW on the first DQS270 edge and the line needs a second edge
  after that. The transmit clocks now run from the start with delays one clock period early, which
  cleans the strobe at the pads 1.5 ns sooner, and the reset release and the window move 1.5625 ns
  earlier with it. A 5 ps step then moved the transmit figures at fast by up to 0.48 ps against 4 ps,
  so the bench runs at 4.5 ps (0.22 ps).

Strobe delay run held by its registers
  The ``strobe_delay`` deck took its group after 5.64 ns and ran to 8.5 ns, because the CCW register
  takes the code only on the first fall of DQS270 after the reset, the DQS45 line needs one more edge
  after that, and the pin's code register loads on the pin's own DQS0. The deck now holds CCW on the
  DQS45 block and DCW 32 on the delay lines at their sources from the start. Of the CCW register, the
  word-clock divider, the code register and the five samplers it keeps the inverter on each phase, with
  a capacitor for the gates behind it, so the strobe path has 808 devices instead of 928 and the pin 402
  instead of 721. The group is the second strobe cycle after the reset, the settle change is taken to
  the next cycle, and the run stops on that cycle's DQS0 pin edge, at 5.66 ns at tt.

  In the model bench on commit 8fd0ec7 (schematic with the extracted DQS45 leaf) every figure came within
  0.15 ps of the model bench on b45725f at tt, slow and fast, and both of the bench's rows held. A scratch
  copy of the deck with the real registers, divider, samplers, pad and VREF ladder as loads gave the same
  figures within 0.14 ps at the three corners.

  These attempts were not kept, each run in scratch copies of the model bench's deck at the lock code of
  each corner, on the circuits of b45725f:

  1. ``.ic`` on the CCW register's master and slave nodes, with the supplies ramped or stepped. The
     dynamic nodes lost their levels while the register's clock was low at power-up, the code read 0
     until the first fall of DQS270, and the DQS45 edge of the second strobe cycle stayed 3.3 to 4.6 ps
     early at tt.
  2. The reset released as the receiver's first clock pulse after 1 ns ends, so that the divider starts
     on the first clean strobe crossing, with the group on the first strobe cycle and the run ending at
     5.08 ns at tt. Every figure held within 0.41 ps at tt and fast, but at slow DQS0 came 2.1 ps late,
     DQS90 1.5 ps, and the settle change read -2.3 ps against -0.08. Of the DQS0 error, 1.3 ps is the
     delay line's first edge after the reset and 0.7 ps the first clean ck edge.
  3. The DQS45 block without the replica loop's second fixed paths, the loads on the replica outputs, the
     arbiter and its capture flop, 84 devices fewer and within 0.03 ps of the whole block. The netlist of
     the bench's own ``signoff sim`` run carries only the cells that the deck names, so the inner
     subcircuits of ``dqs45_phases`` were missing.
  4. Maximum steps of 8.5, 9 and 10 ps, with 4, 8 and 15 % fewer iterations, moved figures by up to 0.44,
     0.93 and 1.68 ps at fast. The deck stays at the 8 ps that it was compared at against a finer run.
  5. A 50 ps supply ramp with the transmit clocks 150 ps earlier ended the run 150 ps sooner, but the
     faster ramp cut the first steps, and the run took only 1.2 % fewer timepoints.
  6. ``.option minbreak=45p``, meant to merge the two corners of each transmit clock edge, left the 832
     timepoints at tt unchanged.

Aggressor phase chosen by the narrowest eye
  Choosing one aggressor phase by the narrowest eye picked an arbitrary phase where crosstalk did not move
  the width. The eye takes the worst phase at each instant.

Pad fault too small, then too large
  A pad capacitor ten times too large moved the model's eye only from 0.90 to 0.84 UI. A hundred times
  (9.7 pF) closed the eye but also stopped the strobe path, so the model bench could not run at all. The
  planted fault uses thirty times (2.9 pF), which gives 0.53 UI at tt with the strobe still running.

Shared block runs were a cache between benches
  The benches of one sign-off run shared the model's block runs through a folder beside the bench
  folders, so a bench's figures rested on another bench's runs, which the sign-off excludes. Made by the
  bench alone, the block runs of f265149 took 20.9 CPU minutes of a scratch model run at tt (1,253 CPU s,
  800 of them in the DQS45 line table), on a loaded machine. Each bench now makes every block run in its
  own folder, from tables built from weights and from lighter decks, and counts only its own CPU.

Bit weights alone missed the line's curvature
  Copies of the drawn lines at code 0, at each bit alone and at codes 31 and 63 read within 0.8 ps of the
  64-code sweep at the codes they measured, but the sum of the bits' weights fell short of code 63 by
  4.9 ps on the line and 7.9 ps on the replica at tt, since the delay grows a little faster than the
  load. The table adds a term in the square of the code, less each bit's own share, fitted at code 63,
  and codes 31 and 42 check it.

Line copies read high codes early at slow
  Taken on the first rise of i after the operating point, the copies read code 63 at slow 3.3 ps early on
  the line and 8.2 ps on the replica against the sweep, the reconstruction's largest step reached
  4.06 ps against the sweep's 3.50, beyond the fine-step row, and check code 31 lay 1.25 ps from its
  reconstruction, outside the 1 ps tolerance, which stopped the model bench. The loaded nodes' plates
  have not settled on that edge. Taken on the second rise, every measured code lies within 0.15 ps of
  the sweep on the line and 0.8 ps on the replica at slow, for 122 CPU s against 68. The run now starts
  from rest and takes the first rise again (next entry).

Plates charged by the operating point
  Scratch copies of the weights run of b45725f at slow, on the schematic with the extracted DQS45 leaf,
  compared each copy's first rise of i with its later ones. The later rises agreed within 0.01 ps, and
  the first read code 63 3.5 ps early on the line and 8.3 ps on the replica, and code 42 0.7 and
  1.8 ps. At the operating point the plates behind the switches of the nodes that rest high sit at
  0.99 V, where half a period of a running clock leaves them at 0.64 V, and at slow the replica is
  longer than half a period, so its last stages still hold that charge when the first rise reaches
  them. The run now starts from rest (``uic``), with i high for 400 ps before it first falls, and the
  first rise then reads codes 32, 42 and 63 within 0.15 ps on the line and 0.6 ps on the replica of
  their later rises at slow. These start-ups did not hold:

  1. i low from rest, with the first rise 500 or 800 ps after the start: code 32 read 16.7 and 3.5 ps
     early on the line at slow.
  2. i high from rest for 300 ps: code 63's replica read 1.34 ps late at slow, against 0.57 ps after
     400 ps.
  3. The operating point with the code off and the code switched on 10 ps into the run: code 32 read
     3.0 ps early on the line at slow with i falling at 100 ps. With i falling at 400 ps it matched the
     start from rest, at 1,131 Newton iterations against 1,041.

Delay-line bits not additive
  The delay line's segment codes plus its low bits' weights at code 0 missed codes 15, 31, 47 and 63 by
  1.8, -1.2, 4.6 and -6.1 ps at tt, because the low bits sit at different places along the line beside
  the segments' units. The table now scales the low bits' weights to each segment's own span from its
  code 0 to its code 15, and codes 5, 26, 37 and 58 check it, within 3.1 ps at tt against a tolerance
  of 4 ps, under half the sweep's smallest step of 5.6 ps.

Block runs above 3 CPU minutes
  A lane or model bench's own block runs are meant to take at most 3 CPU minutes at tt. The attempts
  below missed it, each measured with a model bench at tt on a machine shared with other runs:

  1. Ten copies of the DQS45 lines, a code-0 copy among them, with the block's code set by a reset:
     155 CPU s for the DQS45 weights alone, 127 under KLU.
  2. The block as the code-0 copy with its code set by ``alter``, KLU, the run ended after its last edge,
     the strobe path without the deserialiser at an 8 ps step (104 CPU s against 226), the pulse deck at
     10 ps (30 against 59), an aperture-only sampler deck (17 against 37) and 16 delay-line codes (13
     against 66): 4.71 CPU minutes, the DQS45 weights 76 CPU s.
  3. The DQS45 weights at a 20 ps step: 69 CPU s against 94 at 10 ps, rejected for accuracy (see the
     fixture's note). With the second rise of ``i`` that the slow corner needs, the weights take 128 CPU s
     and the block runs 5.58 CPU minutes at tt, 5.62 at slow and 6.05 at fast.
  4. The fixture's four phases from tanh-shaped B sources, which set no breakpoints, in place of pulse
     sources: the ``dqs45_table`` bench at tt took 106 CPU s against 111 with its largest step 0.15 ps
     lower, so the copies' devices and not the breakpoints set its cost. Not kept.
  5. The sampler offsets bisected in one transient, the aperture deck without its two end runs or
     reloads at a 7 ps step, and the pulse deck with its edges four UI sooner and a serialiser for each
     code instead of each case. In model benches on the decks of b630977 (``signoff sim`` beside
     other runs) the block runs took 4.33, 4.22 and 4.47 CPU minutes at tt, slow and fast, against
     6.09, 5.92 and 5.78 on b45725f, and the three decks 37, 37 and 34 CPU s against 93, 96 and 86.
     The DQS45 weights and the strobe path, 205 CPU s at tt, keep the block runs above 3 minutes.
  6. The strobe-delay deck with its codes held at their sources and only the clock inputs of its
     registers, divider and samplers (see the strobe delay entries of the model): 45 CPU s against 117
     for the former deck, and the block runs 4.63 CPU minutes against 6.2, in model benches at tt on
     8fd0ec7 and b45725f, each beside a second run.
  7. The DQS45 weights from rest on the first rise of i, ended 50 ps after their latest edge, with check
     code 31 alone in the model's own run (the ``dqs45_table`` bench keeps 31 and 42). In model benches
     of e73dfbb run beside those of b45725f, the weights took 63.9 CPU s against 116.4 at tt, 66.7
     against 117.8 at slow and 65.4 against 130.1 at fast, and the block runs 4.49, 4.43 and 4.70 CPU
     minutes against 5.71, 5.00 and 5.52. Of the model's figures only the DQS45 quantisation moved, by
     0.0006 ps at most, and the timing margin in its fifth decimal.

  Attempts 5 to 7 together met the aim: in a ``model`` bench at tt on 279ebe2, run alone, the block
  runs took 2.20 CPU minutes, and in the sign-off run of that commit the lane benches' block runs took
  2.52 to 2.71 CPU minutes at every corner, with other benches on the machine.

DQS45 weights above 50 CPU s
  The model's DQS45 weights run is meant to take at most 50 CPU s at tt. From rest it needs 979 Newton
  iterations over 262 timepoints for about 4,560 PSP devices, and about 10 CPU s go to reading the
  netlist, where each of the kit's transistor subcircuits carries its own parameter library. Each
  attempt below is a scratch copy of the run of e73dfbb at tt unless a corner is named, on the schematic
  with the extracted DQS45 leaf, held against the tables of b45725f within 1 ps on the line and 1.5 ps on
  the replica gap. Its iterations are counted up to the pause before the last 50 ps:

  1. A 12.5 ps step: 821 iterations against 959 with both check codes, but check code 31 lay 1.04 ps
     from its reconstruction on the line at fast, which stops the run, and the largest step came out
     0.36 ps lower at slow.
  2. Phases from tanh-shaped B sources with the pulses' 20-80 % edge, which set no breakpoints: 874
     iterations against 956, but leads up to 0.86 ps higher and the lock at code 32 in place of 33. A
     brace expression such as ``{first_rise+edge/2}`` inside the B source's expression came out 40 ps
     early, so such times were set on ``.param`` lines.
  3. Phases from B-source pwl waves with the pulses' own corners: 877 iterations against 959, but leads
     moved by up to 0.74 ps at tt and 0.81 ps at fast, and the largest step came out 0.40 ps lower at
     slow.
  4. A relative tolerance of 2e-3, or abstol 1e-10 with vntol 1e-5: 1,093 and 1,077 iterations against
     1,108 on an earlier copy, with every edge within 0.01 ps, which saves nothing.

Logic
-----

Reversal hold too long
  After DONE a step back to the code just left first needed the vote threshold passed in 32 windows in a
  row, and a pin held its code for about 10 us when drift turned. Eight windows leave 19.5 ps in the drift
  case.

UI in codes wrapped at the wrong width
  The plant's sampling error is a mean of four phases that each wrap at the UI, so it jumps by quarter UIs.
  Wrapping each code step at a whole UI gave 146 codes for one UI at one start state. Wrapping at a quarter
  UI gives 44 at every start state.

Deskew time-out at slow
  A pin with equal early and late votes never stepped and never made four reversals, and timed out. A pin
  now also counts as locked after 512 votes without a step.

False lock half a UI off
  At slow, one pin of the lane's training started at DCW 32 with its data samplers between the rising and
  falling crossings and its edge sampler mid-bit. Its votes came out balanced, so the rule that takes 512
  votes without a step as lock locked it there, and CHECK failed on PRBS errors. That balance is unstable,
  so a pin that has not yet stepped now takes one step instead of locking, and the votes carry it half a
  UI to the crossing.

Bottom-rail hop skips a bit
  A hop at the bottom rail moves sampling one UI later, so one bit is never sampled. The deserialiser first
  marked that bit as an erasure that the checker did not count. The pin's PRBS7 copy then stepped 17 bits
  in that word instead, and a register counts the hops.

Hop followed before the code landed
  The PRBS7 copy stepped 15 or 17 bits in the cycle after DCW changed, but the new code reaches the
  samplers through ``code_reg`` and the captured words later, on a strobe-group boundary. The logic bench's
  plant applied a new code in the same cycle, so its ``rail_hop`` case could not see the one to three
  words in which copy and data disagreed. The plant now applies a new code one to three steps later at a
  chosen strobe group, and the logic moves the pin's alignment by one bit at the captured word
  ``HOP_WORD`` that the latency gives, leaving that word and the next unchecked, because the repeated or
  lost bit lies in one of them after the alignment delay.

Logic too large for the flow
  The logic was 53,156 cells after synthesis and 57,760 after the clock tree, with -8.0 ns of setup slack
  at slow, and the stock flow's detailed router did not finish in two hours. The sequencer (10,464 cells
  alone in a flat synthesis at tt) ranked 16 positions, each a multiply and an add, against one another in
  one cycle. Each pin kept 48 bits of history with valid bits and a 32-way word select whose only reader
  was the checker. The sequencer now ranks one pin a pass through one shared multiplier, with each
  position registered before it is compared. Each pin's checker compares the word with the pin's own
  PRBS7 copy, which the phase search leaves in step, so the history, the select and the expected-sequence
  generator are gone. The skew filter's training and tracking registers are shared, since the two never
  run at once, and every DCW move goes through one adder. A flat synthesis at tt (Yosys and ABC on the
  typical Liberty) gives 15,887 cells with 2,187 flops. Every figure of the ``logic`` bench is unchanged
  except the training time, 1,384 cycles against 849, because ALIGN took about 600 cycles. CCW at DONE
  can differ by a step, because the replica loop keeps tracking through the longer ALIGN (10 against 9 in
  a ``logic.train`` run on the slow corner's model parameters, 32 against 31 at tt and 50 against 51 at
  fast, with the same DCW). The ``lane_long`` bench at slow on these codes met every row.

Slow-corner paths after the shrink
  The stock flow's repair after the clock tree still ended at -1.95 ns at slow, on the sequencer's pin
  scan (multiplexer, multiply and compare in one cycle), the error counters (compare, bit count and
  saturating sum in one cycle), the register read (address port to a 256-bit selection) and the skew
  filters. The scan now registers a pin's phase and DCW, its position and its comparisons in turn, four
  cycles a pin. Each word's error count is registered before it is summed, which gives the same two
  cycles from capture to ``error_now`` as the former aligned word. The read address is registered and the
  selection follows it. Training then took at most 1,992 cycles in the ``logic`` bench, and every other
  figure of the bench is unchanged. After that only the skew filters fail at slow (-2.24 ns after the
  repair), from the captured word through the votes, the window sum, the threshold compare and the DCW
  adder in one cycle. Computing the votes on the word ahead of its register put them on a half-cycle
  path from the falling-edge half word, and gained nothing, so it was undone.

Skew filter with one pipeline register
  Registering only the votes left the filter's longest path at slow at 5.29 ns, and registering only the
  step request left it at 5.72 ns, against 7.28 ns before (OpenSTA with a 5% late derate on a Yosys
  netlist of the filter alone). Neither halved the path, so the filter now registers both, which gives
  3.72 ns. The two cycles of added loop latency moved the trained DCW by one code in two of six
  ``logic.train`` runs on pin 0 (43 to 44 at tt and 60 to 59 at fast, both at -0.2 UI), and the ``logic``
  bench's worst centre in the drift case went from 19 ps to 21.6 ps at tt.

Shared logic still over 8,000 cells
  The first logic with one shared filter datapath, one expected-word generator and one bit counter took
  16,671 cells after the flow's synthesis (``make logic-cells``), against 19,940 before, although its
  flops fell to 2,081. Each pin spent 549 cells, 280 of them on a 16-position alignment shift with two
  extra bits and 86 on mixing the word in which a hop lands bit by bit, and the filter 5,043, most of it
  in each pin's vote logic and vote sum. The flow's ABC area script maps every 2:1 selection onto three
  or four NAND-type cells, so a 16-bit shift of 8 positions alone took 154 cells, against 45 with the
  speed script and 35 with the kit's mux cells. The shift now spans 8 positions (a reach of 3 bits), the
  hop's two uncertain words are left unchecked instead of mixed, the windows count passes over the pins
  instead of votes a pin, and the shift and the 16-way selections are built from the kit's
  ``sg13g2_mux4_1`` and ``sg13g2_mux2_1``. With ABC's speed script the same RTL gave 8,548 cells, 1,077
  of them buffers, so the flow keeps its area script. Each pin's flag of votes since its last visit was
  dropped as well, since a nonzero net vote at some visit shows the same transitions (7,859 to 7,464
  cells).

Half-cycle path through the shift
  To save ten flops a pin, the word first joined the half taken on a rising edge with the one taken on
  the next falling edge, so the newer half went from its falling-edge flop through the shift, the
  comparison and the counter's pin selection in half a cycle. The ``flow`` bench on that logic ended at
  -2.384 ns of setup slack at slow on that path (7,578 cells after synthesis, 10,562 routed). Both
  halves now leave on the rising edge as before, which costs 160 flops and took the logic from 7,578 to
  7,859 cells.

Inverters at the mux cells
  Each pin handed the bits that differ from the expected word to the counter's mux cells, and ABC, which
  builds the comparison from XNOR cells, put an inverter on each of the 16 bits, because it cannot push
  an inversion through a cell that it does not map. Each pin now hands out the bits that agree, and the
  counter inverts the one selected word, which took 16 cells a pin off (182 to 166 for one pin alone).

Setup at slow on the filter's writes and the search's count
  With both halves taken on the rising edge, the ``flow`` bench on 7,485 cells ended at -0.669 ns of
  setup slack at slow. The repair on global-route parasitics stopped at -0.851 ns with the filter's
  rotating state and the DCW registers of the pins as the worst endpoints, because one cycle carried the
  window sum, the step decision and the write to the 96 DCW registers across the core. After the tree
  the worst endpoint had been the phase search's median, at the end of the pins' comparison, the pin
  count and its compare. The write now passes through one more register, and the count is taken from
  the pins' found flags a cycle after their match. Stopping the repair after the tree at 150 iterations
  instead of 1,000 was tried first on the same logic and left -0.443 ns after global routing.

Long training steps overshoot
  Training stepped up to four codes a visit when a pin's sum reached 32 net votes. The edge votes
  saturate a few picoseconds from the crossing, so a pin still took four-code steps next to it. In the
  ``rail_hop`` case with the new code landing in word 2 at bit 15, pin 0 locked at code 1 instead of 4
  and hopped at once after DONE, 54.5 ps from its eye centre. Long steps now end at a pin's first
  reversal, and that case trains to code 4 with its worst centre at 11.3 ps.

Forced step at the start of DESKEW
  The lock windows of the filter counted passes from reset, so one could end in the first pass of
  DESKEW. In the weak-code lanes at slow (``make datasheet`` on 0eedfa1), pin 7 started at DCW 32 half a
  UI off with weakly one-sided votes. At its first visit the window ended, the pin took the one step that
  a pin without steps takes, and landed on code 33, where the edge sampler sat 3 ps from its bit centre and
  the votes were balanced (101 early and 102 late over 200 cycles of the plant). It then counted as locked,
  and ALIGN failed on PRBS errors of pin 7. The windows now start when training or tracking starts, so a
  pin votes through a whole window before it is judged, and the same training reaches DONE with pin 7 at
  code 14, 1.4 ps from its eye centre.

Pin naming through the visit counter
  Naming a failing pin with a 16-cycle pass over the visit counter, in place of a priority encoder, and
  lending the error counter's bit count to the phase search summed to 47 cells less over the modules
  synthesised apart, but raised the flat synthesis from 7,984 to 8,323 cells. Both were undone.

Reserved word as an instance name
  ``checker`` is a SystemVerilog keyword, and Icarus stopped on an instance of that name. It is now
  ``compare``.

Slice logic flow
----------------

Each run below is a scratch run of ``flow/slice_logic.tcl`` on the 21,067-cell logic, or a session of
the detailed router by hand on a database of such a run, on two threads.

Metal2 shorts at the access vias
  With a global-routing layer adjustment of 0.3 on Metal2 to Metal5, global routing put 40% of the wire
  on Metal2 and reported 48% of its capacity in use with no overflow. On the script of 69861cc (its
  first run), the detailed router's first pass by hand on its global routing left 10,945
  violations, 8,000 of them Metal2 shorts and spacing. Its second pass left 3,097, after 1,510 CPU s
  for the session, nearly all at the access vias of small cells (0.81 a cell on a221oi, 0.16 on nand2). Every
  Metal2 track crosses an access via in each cell column, so long vertical wires there run into them.
  Metal2 is now derated by 0.75: a first pass by hand on the same clock tree database left 4,311, with
  569 Metal2 shorts against 5,088, in 418 CPU s against 730.

Metal2 derated by 0.9
  On the same database, a first pass with 0.9 on Metal2 left 4,226 violations in 389 CPU s against
  4,311 in 418 with 0.75. Metal2 shorts fell from 569 to 281, but Metal3 and Metal4 rechecks and
  shorts rose, so 0.75 was kept.

One empty site beside each cell
  With ``set_placement_padding -global -right 1`` and ``detailed_placement`` on the same database
  (1.3 um of mean displacement), a first pass with Metal2 at 0.75 left 4,492 violations in 305 CPU s
  against 4,311 in 418. The violations lie inside the cells, at their own access vias, so room between
  cells does not remove them. Not kept.

Platform's own tracks
  With the platform's ``make_tracks.tcl`` (Metal2 at 0.42 um, Metal1 at 0.48 um) on the clock tree
  database of run 1, pin access found 1,727 unique instances against 87 on the cells' grid, and no valid
  access pattern for 81 of them. It was stopped in pin access after about 2 minutes.

More than one access point a pin
  With the router's default number of access points, pin access on the clock tree database of run 1
  had not finished its instance groups after 4 minutes on two threads, where one access point a pin
  takes 33 s for all of pin access. With two, it took about 3 minutes for 10,000 of the 11,782 groups.
  Both were stopped.

Flow over CI's CPU
  On the logic of about 20,000 cells the script took 2,227, 1,848 and 2,051 CPU s in its runs on 07c049e,
  235f877 and 72edf6d (``doc/flow.rst``), against 20 CPU minutes. Each run's detailed router made five
  passes of 4 to 7 CPU minutes, and the passes after the first cost about as much as the first. With
  timing-driven placement and the bounded repair after global routing the router needed four passes,
  and the bench now runs in the sign-off (1,203 CPU s in the sign-off run of c7ed98c). The plan's CPU
  budget is now held by counts, and the logic's size stays the lever on the flow's cost.

Long wires after routing at slow
  After the pipelining, the routed design missed setup at slow by about 0.3 ns on whichever path crossed
  the core: the UI register to the pins' DCW adders (-0.81 ns on 235f877), then the read selection of
  the pins' counters (-0.32 ns on 72edf6d), and, in a scratch variant with a third read stage, the
  sequencer's ``search_start`` to the pins' PRBS7 copies (-0.33 ns). The repair after the tree sees
  these paths as met on placement parasitics, and the repair after global routing was skipped, so weak
  cells stayed on long wires. The third read stage was not kept. Timing-driven placement and the repair
  on global-route parasitics, bounded at 300 iterations with a 0.2 ns margin, close it: +0.569 ns at
  slow in the sign-off run of c7ed98c, on the same logic.

Measurement
-----------

Lane CPU from ngspice's analysis time
  The lane's ``cpu_seconds_per_bit`` came from ngspice's "Total analysis time", which counts elapsed
  time, so the sign-off run of 7119302 printed 6.65 CPU seconds a bit at tt while eight runs shared the
  cores, where the bench's own kernel CPU gave about 4.9. The lane now takes its CPU from the kernel's
  counts of the script and the programs it waited for, as the bench total already did.

Run cost refused a bench with a post step
  ``measure.run_cost`` first took a run folder with more than one command file for a broken one, and
  stopped at the ``channel`` bench of the sign-off run of c7ed98c, whose post step writes
  ``post.log.cmd`` beside ``run.log.cmd``. A run now starts at its ``run.log.cmd`` or
  ``command.log.cmd`` and ends at the last file in its folder, the post step's included, and a test
  covers that case.

Eye plot refused the shorter lane
  ``make plots`` stopped on the slow lane of 7119302 because ``measure.plot_eye`` still needed 130
  compared bits, the former lane's floor, and the 153-bit lane compares 128 at slow. Its default is now
  the specification's 127.

Corner files made without the drawn leaf
  The three corners of ``make model-cases`` ran in parallel on a tree without ``build/layout``, and the
  ``strobe_delay`` and ``dqs45_table`` runs stopped on the missing GDS of the DQS45 leaf, so the
  extraction failed. The target now depends on the layout, as the sign-off does.

Hand-over figures read from the deck's log
  ``model.extract`` looked for the ``word_timing`` figures in ``run.log``, but they are printed by the
  bench's post script, which signoff keeps in ``post.log``; every corner failed with the figures
  missing. The extraction now reads ``post.log`` and fails without it, and a test covers a run whose
  figures stand only in ``run.log``.

Stale hand-over in a training test
  A training test carried hand-over figures from an earlier variant of the circuit, which the plant
  refused as outside the hand-over it models. The test now trains on the tt corner file, which carries
  its own ``word_timing`` run.

Recorded attempts
-----------------

These own rows stayed unmet after the attempts below, each run on the schematic in scratch copies of the
row's bench. Those still unmet are listed in ``signoff/pending`` with their best figures.

``sampler_resolve`` (10 mV within 250 ps at slow)
  1. The first StrongARM, sized for speed with wide latch pairs, a larger and a starved tail and larger
     output drivers: 540 ps, and every variant within 25 ps of it.
  2. Resizing of the first design (stronger output stage, twice the clock inverter, latch NMOS of 1 to
     6 um, a 12 um input pair, a weaker first-inverter PMOS): best 465 to 480 ps at 0.55 to 0.72 mW.
  3. Direct pull-downs from the latch nodes (kept): 476 ps at slow, 331 ps at tt. With 8 um inputs it
     reached 431 ps but 14.5 mV of offset sigma.
  4. The input pair beside the PMOS latch on the tail, its drains straight onto the latch nodes: 347 ps
     at slow, but 11.8 mV of offset sigma and more power, and no longer a stacked StrongARM. Rejected.
  5. The mirror arrangement with an NMOS tail, analysed by a DC sweep only: a PMOS with its gate at
     0.2 V passes current only with its source above about 0.7 V at slow, so the NMOS pair above it
     never turns fully on.
  6. The static preamplifier ahead of the StrongARM (kept, see the sampler entries), with inputs of
     8 um at 0.13 um behind it and the output latch buffered: 315, 453 and 225 ps at tt, slow and fast,
     the worst of the decisions with and against the last one. A 16 um pair with 2.6 kohm loads,
     about twice the gain of the kept 8 um pair with 1.6 kohm, saved only 20 ps at slow, so the time
     goes into the StrongARM's own integration and regeneration rather than into its input.
  7. A double-tail latch behind the kept preamplifier (schematic, scratch commit c4d5e24). The input
     pair keeps its drains reset low, but its tail shrinks from 12 to 5 um so that the drains rise
     slowly. Each drain gates a 9 um PMOS that holds one latch node at vdd, and a 10 um NMOS tail on
     ``ck`` starts a 6 um NMOS pair, so the latch regenerates from vdd rather than from 0.55 V. The
     q and qb pull-ups (2 um) hang straight on the latch nodes. In the sampler bench this gave 246.5,
     177.6 and 134.6 ps at slow, tt and fast, but 1.25 mV of history at tt (0.31 at slow and 0.94 at
     fast). It drew 1.89, 2.51 and 3.31 mW for five samplers against 1.42, 1.93 and 2.63, and put
     16 um of gate on ``ck`` against 6 um. It had 30 transistors against 34. With an inverter pair
     between each latch node and its pull-up, in a scratch run on 6cd122c that was not committed,
     history stayed at 0.31 mV but slow took 268 ps. Pull-ups of 6 um gave 5 to 7.5 mV of history,
     and a clock inverter of 1 and 2 um instead of 2 and 4 um gave 258 ps and 1.56 mV at slow. Not
     kept, and the ``sampler_offsets`` and ``deser`` benches were not run on it.

``dcdl_code_switch`` (half a step while the code changes)
  1. Both bank lines held at mid-rail: the static delay dips 84 ps below either code.
  2. Slower bank edges: 1.8 steps. A weaker bank PMOS: the error turns late, up to 1.2 steps.
  3. Matched bank timing, three times the bank drivers, and a follower pull-up to about 0.7 V: no gain.
  4. Delaying only the units that turn off by 30 to 60 ps: 0.56 to 1.05 steps. The kept line gives 1.05,
     0.88 and 1.10 steps at tt, slow and fast.
  5. Each bank line split in two by node parity, with half the driver on each (schematic, scratch
     commit a438fd5). The even nodes rise and the odd nodes fall on a rising edge, and a unit on a
     rising node counts only once its node is a threshold above the bank line. In the
     ``dcdl_switch`` bench the split gave 0.916, 0.973 and 0.865 steps at tt, slow and fast (8.7,
     14.8 and 8.2 ps), so slow got worse. The worst edges were still dips on the rising codes 31 to 32,
     47 to 48 and 15 to 16 on the DQS270 line. It costs 14 transistors a line, 70 in the lane. Not
     kept. Beforehand, a scratch deck of five lines driven from ideal code sources at fast showed the
     limits of a lag. A lag of 0, 20, 30, 40 and 60 ps on the bits that turn off gave 1.17, 0.71, 0.53,
     0.71 and 0.95 steps. The split with the even nodes' bits 30 ps later gave 0.84 once the change
     was moved over 160 ps in 40 ps steps.

``dcdl`` bench cost (an aim of 25 CPU seconds at tt, 58 today)
  Each run is a scratch copy of the bench at tt, compared code by code with the bench or with a 2 ps run.

  1. One rising edge a code at 640 MHz, the code settled 200 ps before it: steps moved by up to 2.2 ps at
     tt and 25 ps at slow, where the delay at code 63 (1.78 ns) is longer than a period, so a change always
     meets an edge in flight.
  2. One rising edge a code with each code's period stretched to its slow delay plus 0.56 ns: 43 CPU
     seconds, but delays moved by -1.7 to +4.0 ps and steps by 1.4 ps against the three-cycle run, because
     the falling edge behind the measured one came 1.2 ns after it instead of 781 ps.
  3. A 20 ps maximum step: 32 CPU seconds, delays +2.3 to +4.9 ps and steps within 1.2 ps of the 2 ps
     run. Reading the output crossing by cubic interpolation made the steps worse, so the error is in the
     integration. A truncation tolerance of 1 at 40 ps took 13,962 timepoints but rejected 4,795 and saved
     no time.

  The bench stays at two cycles a code and a 10 ps step.

``dcdl_switch`` bench cost (an aim of 90 CPU seconds at tt)
  The smooth phase sources and a start two cycles earlier brought the bench from 316 to 187 CPU seconds
  at tt on a loaded machine (1.045 steps against 1.051).

  1. Three cycles between changes: the first steady edge after a change ends too close to the next one at
     slow. Taken from the bench's own run at slow, it would end 67, 383, 78, 2, 444 and 366 ps before the
     next register change of the six judged changes.
  2. A 16 ps step: 115 to 130 CPU seconds, but the worst displacement moved by 0.03 steps at slow and fast
     against the 8 ps run of the same deck, and single edges at fast by up to 0.18 steps.
  3. Steps of 10 and 12 ps: the worst displacement moved by 0.03 and 0.07 steps at fast.
  4. The 47/48 and 15/16 pairs started three cycles after the jumps to 47 and 15 instead of four, which
     no edge is judged on, so the run ended 3.1 ns sooner with 33 edges a line (schematic, commit
     98bde82). The steady delays before those changes moved by up to 0.07 ps at tt, 0.03 ps at slow and
     0.08 ps at fast, and the worst displacement from 0.87476 to 0.87838 steps at slow and from 1.0883
     to 1.0844 at fast. The 8 ps step holds the displacement within 0.02 ps of a 2 ps run, so this is a
     change of measurement. Not kept.
  5. No separate operating point ahead of the transient, and the steady and judged edges of each change
     found by counting edge times instead of looping over every edge (schematic, commit 0c13f5b). In
     scratch runs at tt made side by side on a loaded machine, the bench took 168.2 CPU s against 190.0,
     and its reading after the transient 4.4 s against 16.0. Every delay that it reports and the worst
     displacement are unchanged at tt, slow and fast (1.04499, 0.87476 and 1.0883 steps). Kept, but the
     aim is missed. The run takes 7,107 timepoints at its 8 ps maximum step with 3.4 Newton iterations
     each, and every change keeps its four cycles.

``deser_errors`` (no wrong word in the ``deser`` bench at 10 mV)
  Each run is the bench's fast deck in a scratch copy, at fast with slow passives unless stated.

  1. The output pull-downs driven through an inverter from the set and clear inverters, so that no
     output state loads a latch node: 10 wrong words. Pull-downs at 3/0.26 um: 15.
  2. Reset devices four times wider: 11 (17 of 32 repeated ones decided low). Keepers at 0.15/1 um: 9.
  3. At fast with VREF on 1 pF: the deserialiser clocked from its own sources instead of the sampler
     clock pins: 11. The five clock sources at 20 ohm instead of 100: 11. Output pull-ups of 1 um
     instead of 4 um, a quarter of the state-dependent load on the set and clear inverters: 11.

  In the waves of a right and a wrong case with the same input, the latch nodes differ by under 0.5 mV
  until 40 ps after the clock, and the decision then follows that difference.

  4. The static preamplifier ahead of the StrongARM (kept, see the sampler entries): no wrong word at
     tt, slow and fast, and none at the four crossings of the studies. The row is met.

``lane_cpu`` (25 CPU minutes a long-route lane bench at tt)
  1. The first lane's 2,667 transistors cut to about 2,160 (delay lines of 8 stages with one decoder per
     pin, leaner deserialiser flops) and KLU: from 13 to 15 CPU seconds a bit to 8.4 to 9.5.
  2. The placement run dropped and the block measurements made single transients: 33.8 minutes at a
     4 ps step, 160 bits.
  3. The 5 ps step of the time-step study: 117.6 timepoints a bit instead of 138.9, but 37.3 minutes in
     the sign-off run of 09d0edb at 9.3 CPU seconds a bit, on a machine shared with two other runs. The
     block runs for the model take 12 of those minutes, the DQS45 line table 4.7 of them.
  4. With the drawn DQS45 leaf the bench rose to 54.4 minutes (run of 3207865). The benches of a corner
     now share the block runs, the lanes run at a 10 ps step (82.4 timepoints a bit) and the block decks
     at coarser steps: 44.8 minutes in the sign-off run of f265149, 19.4 of them block runs counted in
     full and about 25 the lane at 8.9 CPU seconds a bit, on a loaded machine.
  5. The deserialiser and the word-clock divider moved to clocked-inverter flops on shared clock buffers
     (564 to 314 and 68 to 48 transistors, 2,219 in the lane), the lane's clocks, data and aggressor to
     B sources without breakpoints, and the start-up from 32 to 28 bits in a run of 153 bits, which still
     leaves 16 words after start-up. In whole ``lane_long`` benches on commit 96175ab (scratch runs on the
     schematic with the extracted DQS45 leaf, beside other simulations) the lane took 729 CPU s at tt,
     4.77 s a bit at 44.9 timepoints a bit, and 667 CPU s at slow, 4.36 s a bit. The bench took 30.4
     minutes at tt, 17.9 of them block runs for the model, so it stays over 15 minutes until those runs
     are cut. The code registers were left as they are: ``code_reg`` sets the timing of the delay lines'
     code change, whose own row is still open.
  6. With every bench on its own block runs from weights and lighter decks (5.66 CPU minutes at tt) and
     the preamplified sampler (2,274 transistors, 43.6 timepoints a bit): 18.6 minutes at tt in the
     sign-off run of 7119302. That run printed 6.65 CPU seconds a bit from ngspice's analysis time,
     which counts elapsed time on a loaded machine; the lane now takes its CPU from the kernel.
  7. The block runs of attempts 5 to 7 above (2.64 CPU minutes at tt): 14.6 CPU minutes at tt in the
     sign-off run of 279ebe2, the lane at 4.64 CPU seconds a bit. The row is met.

  The row was later replaced by count rows, because the same bench took 15.0 CPU minutes on one
  machine and 7.7 on another: ``lane_bench_timepoints`` and ``lane_devices`` (see the design review's
  N4).

``ci_cpu`` (the whole sign-off within 200 CPU minutes, 20 of them for the flow)
  ``make cost`` times each bench once at tt and scales it by its runs in CI (corners, mismatch samples
  and fault reruns).

  1. Block runs shared between the benches of a corner, the lanes at a 10 ps step and coarser block decks:
     426 CPU minutes for the whole ``.ci/run`` of f265149 (106 minutes on 8 cores), which broke the rule
     that every bench makes its own runs.
  2. Every bench on its own runs, with the DQS45 and delay-line tables from weights, lighter aperture,
     pulse and strobe-delay decks, clocked-inverter deserialiser flops, B sources in the lane, 153 lane
     bits, the ``dcdl_switch``, ``strobe``, ``driver`` and ``deser`` benches shortened, the sampler bench
     at 16 CPU s, and the logic bench from 328 to 182 CPU s: 248.5 CPU minutes with the flow's 20 in
     ``make cost`` on 7119302. The lanes take 111 of them and the model benches with their fault 35.
  3. B sources on the DQS45 fixture's phases (attempt 4 of the block runs above) and coarser steps on the
     ``dcdl`` bench (its cost attempts above): neither held its figures or saved enough to keep.
  4. Cheaper sampler and pulse block runs (attempt 5 of the block runs above), and a sampler bench
     that sets its inputs with ``alter`` rather than reloading the netlist for each of its 26 runs,
     whose every figure is unchanged at tt, slow, fast and over the 30 seeded samples. In scratch
     runs of the generated decks at tt, one at a time on the decks of 1b7b4aa against b45725f and
     the best of three each, the sampler bench took 8.3 CPU s against 14.0, the offsets 8.1 against
     26.4, the aperture 7.6 against 14.3 and the pulse deck 12.3 against 27.6.
  5. The ``deser`` bench with its operating point found by source stepping, gmin stepping off, and its
     six clocks, data and edge input as B sources that draw the same 40 ps edges without breakpoints,
     and the ``dcdl_switch`` bench as in its attempt 5 above. In scratch runs at tt made side by side
     on the generated schematic decks of 0c13f5b against e86da16, ``deser`` took 95.6 CPU s against
     135.7 (4,434 timepoints against 5,958, and 174 Newton iterations for the operating point against
     2,516) and ``dcdl_switch`` 168.2 against 190.0. The ``deser`` bench reads no wrong word and the
     same 11 words and latency at tt, slow and fast. Its worst setup slack moved from 377.93 to
     378.08 ps at tt, from 229.53 to 229.50 ps at slow and from 451.85 to 451.16 ps at fast, and no
     figure moved by more than 0.71 ps or 0.1 % of power.
  6. The DQS45 weights from rest and a replica search of fewer runs (their entries above): 63.9 CPU s
     against 116.4 for the weights in a model bench at tt, 36.4 against 42.4 for the ``dqs45`` bench at
     tt, and 74.5 against 108.7 for the ``dqs45_table`` bench at tt, each pair run side by side.

  With attempts 4 to 6 and the strobe-delay deck with only the clock inputs of its registers, divider and
  samplers, ``make cost`` on 279ebe2 (two benches at a time beside a whole ``.ci/run``) adds up to 196.1
  CPU minutes with the flow's 20. Each lane, model and model-fault run still repeats about 2.6 CPU
  minutes of block runs, about 31 minutes in all, because no bench may take another's runs.
  The whole ``.ci/run`` of d65240d in a fresh clone took 166 CPU minutes and 26 minutes on 8 cores,
  and that of efdd737, with the pulse deck back on a ramped start, 175 CPU minutes and 28 minutes, 195
  with the flow's reserve. The aim is met while the flow bench is not in the sign-off, with little room.

  With the ``flow`` bench in the sign-off, the whole ``.ci/run`` of c7ed98c took 151 CPU minutes and
  30 minutes on 8 cores, the flow's 20 included, and that of 33e84fd 165 and 34, the flow's 25 included.

``strobe_duty_mismatch`` and ``strobe_iq_mismatch`` (10 ps over 16 samples)
  1. Larger mirrors (L 0.5 um at fifteen times the area, three times the tail current, with or without a
     16 um input pair): DC offset sigma from 19.4 to 3.8 mV, but transient duty error still up to 19 ps
     over four samples, with 115 ps more delay and 0.55 mW more. Not kept.
  2. Resistor feedback around the first restoring inverters: 0.09 ps nominal, up to 54 ps with mismatch,
     and no toggling at 4 kohm. Not kept.
  3. A resistor-loaded PMOS preamplifier in front of the comparator: one sample still gave 32 ps. A
     standing bias current in each mirror branch: 94 ps. Not kept.
  4. Two resistor-loaded PMOS gain stages in place of the mirrors, the load common mode set at the
     inverter threshold, and divider latches four times wider: up to 21.7 ps of duty and 18.9 ps of
     I-to-Q error over 16 samples at tt (sigma about 5 ps), 35 ps at slow, and 5.29 ps of nominal duty
     error at fast against the 5 ps row, at 2.1 mW. Not kept.
  5. Two resistor-loaded PMOS stages (a 16/0.3 um input pair, 240 uA each) ahead of two
     five-transistor converters, one for ck and one for ckb, with no cross-coupled pair: 0.04 ps of
     I-to-Q error but 78.1, 93.4 and 69.8 ps of nominal duty error at tt, slow and fast, because each
     converter's mirrored edge lags its direct edge by about 47 ps. Not run with mismatch. Not kept.
  6. The same input pair folded through 4/0.5 um NMOS mirrors onto inverter-threshold loads, with PMOS
     sources that cancel the mirrored standing current: 34.5 ps of nominal duty error at tt and
     17.4 ps at fast, and the phases not held through reset at slow. The folded nodes slew at only 1.3
     to 2.8 mV/ps. Not kept.
  7. The input pair on 1 kohm loads at 480 uA, each output coupled by a 7 x 7 um MIM capacitor onto an
     inverter self-biased by a 27 kohm resistor: up to 19.5 ps of duty and 15.9 ps of I-to-Q error over
     16 samples at tt (sigma 4.3 and 3.7 ps), against 77 ps, but 9.9 and 8.2 ps of nominal duty error
     at tt and fast. The self-biased inverter holds the mean of its output at its own threshold, so
     the duty follows that threshold over the supply, and its threshold mismatch becomes duty error.
     The coupled nodes also start late after power-up. Not kept.
  8. Attempt 7 with the self-biased inverter at 1.5/1 um: 3.95 and 1.50 ps of nominal duty error at tt
     and fast, but at slow the coupled nodes do not toggle for the first 1.5 ns and the reset does not
     hold the phases. Over 16 samples at tt it gave up to 11.5 ps of duty and 18.5 ps of I-to-Q error,
     and 2 samples did not hold the phases through reset. With 4/1.5 um at 0.4 um length the nominal
     duty error rose to 37.7 ps. Not kept.
  9. to 11. PMOS followers onto an NMOS pair with self-biased loads, and a common-mode loop referred to
     a replica inverter: best nominal duty errors of 9.2, 26.8 and 0.7 ps at tt, slow and fast. A
     one-sigma sweep of each device gave 5.5 ps of I-to-Q sigma, most of it from the restoring NMOS at
     3.1 ps a sigma. Not kept.
  12. A duty-cycle corrector ahead of the divider that compares the mean of ck and ckb with half the
      supply and trims the receiver, with the bench run for 27 to 40 ns: 1.38, 9.88 and 0.51 ps of
      nominal duty error at tt, slow and fast, and 7 of 16 samples at tt did not hold the phases through
      reset, with up to 17.6 ps of I-to-Q error. Not kept.
  13. The corrector of attempt 12 with more loop gain: it settles in about 25 ns at slow with 7 to 9 ps
      left, and over 16 samples at tt gave up to 23.7 ps of duty error (sigma 6.1 ps) and 19.8 ps of
      I-to-Q error (sigma 4.3 ps). Not kept.

  Attempts 5 to 13 were run on scratch copies of ``spice/strobe_rx.spice`` from 6cd122c with
  ``signoff sim signoff/lane.toml strobe``, the correctors in copies of the bench run for longer. The
  receiver of 6cd122c stays in place. What remains is a
  voltage-mode chain with fast edges whose single-ended conversion sits at its own threshold without a
  coupling capacitor, or the duty-cycle corrector ahead of the divider, whose loop would need settling
  time in the lanes. The divider's own 3.0 ps of I-to-Q sigma must also come down, from its clock
  NMOS and the first inverters of its output buffers.

Wide single-finger PMOS
  In the kit's model a single-finger PMOS wider than about 10 um draws far less current than its width
  says (9 uA at 52 um against 198 uA in eight fingers at the same bias), and the last inverter of the
  DQS45 phase buffers gave 82 ps rising edges against 43 ps falling. Wide devices are drawn in fingers of
  12.5 um or less.

