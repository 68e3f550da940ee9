DQS45 delay pair and replica: layout
====================================

The DQS45 phase generator is the part of the slice whose accuracy rests on matching, so its three
delay lines are drawn. ``dqs45`` is now an upper level of two leaves:

* ``dqs45_lines``, drawn: the half line and the two-line replica, each four NAND stages with binary
  banks of switched gate-capacitor units on the two loaded nodes;
* ``dqs45_phases``, schematic: the code buffers, the fixed paths, the arbiter with its capture flop and
  the phase buffers.

The decks include ``spice/dqs45.spice``, which joins the two. Every bench of ``signoff/lane.toml`` and
``signoff/dqs45.toml`` simulates the extracted ``dqs45_lines`` (capacitance only); ``dqs45_phases``
keeps its estimated wire loads.

.. image:: layout_dqs45.png

The picture is drawn by ``layout/plot.py`` (``make plots``) from the GDS that ``make layout`` writes.

How it is drawn
---------------

``layout/dqs45_lines.tcl`` runs in Magic in batch (``make layout``). It makes each device once with the
kit's generators (``sg13g2::sg13_lv_nmos``, ``sg13g2::sg13_lv_pmos``, with metal1 only on their
terminals), reads each generated cell's terminal labels, places the devices by their terminals, and
paints the wires, vias and taps itself; substrate taps use the kit's ``sg13g2::subconn_draw``. It writes
``build/layout/dqs45_lines.gds``. ``make extract`` has signoff extract it with Magic, match it with
Netgen, and prints the wire capacitance of the line nets with ``layout/wiring.py``.

* One line cell, ``dqs45_lines_row``, is drawn once and placed three times. The half line is on the upper
  row; the two replica lines run end to end on the lower row, so that the first replica's output stub
  meets the second's input stub at the cell edge. Every line has the same input and output stubs.
* A stage is two NMOS in series sharing a diffusion and two PMOS sharing their drain; the signal input
  sits next to the output, and the second input is tied to vdd through both gates.
* A bank stands on its node's trunk (metal1, 0.2 um wide): a row of units above it and the same row
  mirrored below it. A unit is the switch, its own plate wire, and its gate capacitor 1.2 um to the
  right, on a 2.3 um pitch. The rows stand 0.5 um off the trunk (see Design failures, DQS45 block).
* Each code bit's units share one enable strip (metal2) over the bank's ground rail. The six code buses
  (metal3) run over both rows and meet on straps (metal2) above the block, where the ports ``c0`` to
  ``c5`` are labelled. The two always-on units of the second node take their enable strip to vdd.
* Supply spines on the left edge join the two rows' rails; all ports are labelled on metal in the top
  cell.

The layout fault ``tests/faults/layout_code_bus_slip.patch`` puts the ``c0`` bus on the ``c1`` track, a
slip of one offset in the script; signoff's LVS must then fail (``signoff/dqs45.toml``).

Figures
-------

Area: 3,067.9 um\ :sup:`2` (190.2 x 16.1 um), signoff's ``dqs45_lines.area_um2`` of the drawn leaf.
It holds 438 transistors (the schematic's 3 x 146, each unit a device of its own).

Wire capacitance from the extraction (``make extract``, typical corner of the extraction, fF), each
capacitor counted on both its nets:

.. list-table::
   :header-rows: 1

   * - Net
     - half line (line45)
     - first replica
     - second replica
   * - first loaded node n1
     - 8.78
     - 8.79
     - 8.77
   * - second loaded node n2
     - 9.13
     - 9.12
     - 9.13
   * - third stage input n3
     - 1.91
     - 1.91
     - 1.92
   * - output
     - 1.33
     - 1.90 (with the second replica's input stub)
     - 1.34

The input ``i`` carries 1.92 fF and the code buses 20.9 (``c0``) to 67.6 fF (``c5``).

DQS45 error of the ``dqs45`` bench, with the fixed paths' trim of five units (see below), from
``signoff sim signoff/dqs45.toml dqs45 --corner C`` on the extracted leaf and with ``--schematic`` on
its schematic, run on the commit that drew the block:

.. list-table::
   :header-rows: 1

   * - Corner
     - extracted: error, lock code
     - schematic: error, lock code
   * - slow
     - 0.95 ps, CCW 6
     - 3.02 ps, CCW 29
   * - tt
     - 0.13 ps, CCW 33
     - 0.67 ps, CCW 49
   * - fast
     - 1.01 ps, CCW 55
     - 4.12 ps, CCW 63 (end of range)

The limit is the specification's 30 ps. The schematic lines, without the drawn wiring, lock about 17
codes higher, and run out of codes at fast with this trim; the trim centres the drawn lines. The
sign-off run of 3207865 (``.ci/run`` in a fresh clone) met the row of ``signoff/dqs45.toml`` with the
same figures, 0.13 to 1.01 ps, with zero DRC errors in the kit's deck and an LVS match, and ended
``SIGNOFF PASS``. In ``signoff/lane.toml`` the same run gave 16.0 ps at tt over 16 fixed-seed mismatch
samples (row ``dqs45_error_mismatch``, limit 30 ps), against 8.1 ps with the schematic leaf before the
trim. The trim is not the cause. Without it the extracted leaf gives 14.4 ps, as five instances 19.0 ps,
and the schematic leaf with it 17.6 ps, because any change of the netlist draws every sample afresh (the
design failures hold the runs).

Re-centring on the drawn lines
------------------------------

The drawn wiring on each loaded node (about 9 fF) slows the lines against the fixed paths, which are
still schematic. The replica lock sets line = fixed path + T/8, so a slower line locks at a lower code:
CCW 22 at tt and 0 at slow before the trim. Each fixed path now carries five of the units' gate
capacitors on its middle node, always on. Every phase passes one or two fixed paths, so all of them move
together and only the lock code moves: to 6, 33 and 55 at slow, tt and fast.

The lane on the drawn leaf
--------------------------

A long-route lane at slow on the extracted leaf (``signoff sim signoff/lane.toml lane_long --corner slow``
on the commit that drew the block, and again in the sign-off run of 3207865) trained to CCW 6 and DCW 22 and carried
0 errors in 136 compared bits, with a 306.5 mV x 0.889 UI eye at the sampler input, the sampling point
4.3 ps from the eye centre, and a DQS45 error of 1.5 ps at the sampler clock pins. The lane had 2,493
transistors against 2,167 with the schematic leaf. The bench cost 59.2 CPU minutes in the first run, on a
shared machine, of which the DQS45 line table took 12.7; at tt in the sign-off run the bench took 54.4
CPU minutes and the table 13.7 (about 4.7 with the schematic leaf).
