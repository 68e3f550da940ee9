Design failures
===============

Each entry is a failure met while designing the slice, with its cause and the fix that was kept.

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

Sampler
-------

Single-stage StrongARM too slow
  A PMOS-input StrongARM with four stacked devices at 1.2 V took 400 to 510 ps to resolve at tt, because
  its latch regenerates near mid-rail where both device types are barely on. The sampler is now a two-stage
  dynamic comparator, a PMOS-input integrating stage followed by an NMOS latch that its drains start.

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

Lane
----

Lane run time
  The first whole lane, about 2,700 PSP transistors, took about 40 CPU seconds for each nanosecond
  simulated (16 s a bit), where the plan assumed one second a bit. Solver options do not help, because
  about 245 timepoints a nanosecond are set by the edges in flight. The cost scales with device count.
