Data slice datasheet
====================

The data slice receives HBM-style data on a base die in IHP SG13G2. Each pin takes one single-ended,
unterminated DQ bit at 2.56 Gb/s (UI = 390.625 ps), and sixteen pins share one forwarded differential
strobe at 1.28 GHz, over a short (1 mm) or long (6 mm) silicon-interposer route. One design serves both
routes. The core runs from 1.2 V and the DQ and strobe signalling from a 0.4 V VDDQ.

Four samplers take DQ at the pad at quarter rate, against a VREF of VDDQ/2 from a resistor ladder. Each
is a PMOS-input StrongARM behind its own static PMOS preamplifier, which keeps the StrongARM's kick off
the pad and VREF. They are clocked by four strobe phases one UI apart (DQS0, DQS90, DQS180 and
DQS270), which the strobe receiver and an IQ divider make from the strobe at 640 MHz. A deserialiser
turns their decisions into an 8-bit word at 320 MHz, and the slice logic joins two words into 16 bits at
160 MHz. The transmit side of a pin is a quarter-rate 4:1 serialiser and an N-over-N DQ driver at VDDQ
with a strong and a weak strength code.

The slice trains itself. A fifth sampler takes DQ on a 45-degree phase (DQS45), which falls on the bit
boundary when the other four sit at the bit centres. DQS45 comes from a NAND delay line whose two-line
replica the logic locks to the DQS0-DQS90 span with the replica code (CCW). The edge sampler's early and
late votes then move each pin's five delay lines with the pin's delay code (DCW) until DQS45 decides on
the DQ crossing. The votes count only while DQ toggles, so the codes hold while DQ idles. After training
both loops keep tracking through a dead band, which follows drift without making the codes dither.

Training runs in the states of the sequencer:

.. list-table::
   :header-rows: 1

   * - State
     - Value
     - Action
   * - RESET
     - 0
     - The codes sit at their start values.
   * - REPLICA
     - 1
     - CCW steps once every 8 cycles toward the DQS45 block's ``early`` level until four reversals.
   * - DESKEW
     - 2
     - Each pin steps DCW by one code for each 8 net votes at every visit of the shared filter, until a
       pass over the pins finds every one with four reversals or a quiet lock window.
   * - ALIGN
     - 3
     - The expected-word generator slips through the PRBS7 phases. Each pin takes the alignment delay that
       brings its word to the median pin's UIs, and pins beyond reach are found.
   * - CHECK
     - 4
     - Every pin's aligned word is checked against PRBS7 for CHECK_TIME ticks of 16 cycles.
   * - DONE
     - 5
     - Both loops track, and bit errors are counted.
   * - FAIL
     - 6
     - The codes hold, and STATUS gives the cause and the first pin concerned.

To train, release reset with the far end sending PRBS7 (x\ :sup:`7` + x\ :sup:`6` + 1) on every pin
and the strobe running. Write UI_CODES with one UI in delay-line codes, then write 1 to the train bit of
CONTROL and poll STATUS until the state reads DONE or FAIL. A pin more than 3 bits from the median pin
is beyond reach, and training then fails with cause 4. Skews up to 2.4 UI from the other pins are
within reach. The failure causes are listed with the registers below. After DONE the ``data`` port
carries every pin's 16-bit word, aligned to the median pin's UIs.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Core supply ``vdd``
     - 1.2 V within 5 % (1.14 to 1.26 V)
   * - Signalling supply ``vddq``
     - 0.4 V within 5 % (0.38 to 0.42 V)
   * - Temperature
     - -10 to 105 C
   * - Data rate per pin
     - 2.56 Gb/s, UI = 390.625 ps
   * - Strobe
     - 1.28 GHz, differential, forwarded
   * - Logic clock
     - 160 MHz, DQS0 divided by four
   * - Routes
     - 50 ohm, 1 mm with 1 dB or 6 mm with 3 dB of loss at 1.28 GHz, -25 dB near-end coupling to one
       aggressor
   * - DQ-to-strobe skew in the lanes
     - 0.3 UI

Every result below is taken at three corners of the kit's models:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Resistors, capacitors and HBTs
     - ``vdd``
     - ``vddq``
     - Temperature
   * - tt
     - typical
     - typical
     - 1.2 V
     - 0.4 V
     - 27 C
   * - slow
     - ss
     - wcs
     - 1.14 V
     - 0.38 V
     - 105 C
   * - fast
     - ff
     - bcs
     - 1.26 V
     - 0.42 V
     - -10 C

Pins
----

The transistor blocks are SPICE subcircuits. Bus bits are separate pins, least significant bit first.
The DQ pins and the strobe pins carry the kit's ESD diodes to ``vdd`` and ``vss`` and are loaded to
150 fF with the bump.

Transmit slice (``tx_slice``), one for each DQ pin:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``d0`` to ``d3``
     - in
     - Four data bits of one 640 MHz cycle. ``d0`` is sent in the UI after the rising edge of ``ck0``,
       ``d1`` after ``ck90``, ``d2`` after ``ck180`` and ``d3`` after ``ck270``.
   * - ``ck0``, ``ck90``, ``ck180``, ``ck270``
     - in
     - Transmit clocks at 640 MHz, one UI apart
   * - ``strong``
     - in
     - Strength code, high for the strong code
   * - ``pad``
     - out
     - DQ pad
   * - ``vdd``, ``vddq``, ``vss``
     - supply
     - Core supply, driver supply and ground

Receive slice (``rx_slice``), one for each DQ pin. Its hand-over instants against ``ck160`` are from
the schematic, in the ``word_timing`` bench on the circuit of 0aff734 at tt, slow and fast; the
logic's clock tree adds its insertion delay on the logic's side (Slice logic flow, Clock tree).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``pad``
     - in
     - DQ pad
   * - ``dqs0``, ``dqs45``, ``dqs90``, ``dqs180``, ``dqs270``
     - in
     - Strobe phases from the strobe path
   * - ``dcw0`` to ``dcw5``
     - in
     - Delay code of the pin's five delay lines, taken on one falling edge of the pin's delayed DQS0 a
       word, 2.43 to 3.53 ns after a ``ck160`` edge at the divider
   * - ``parity``
     - in
     - Word parity at 320 MHz from the strobe path
   * - ``rst``
     - in
     - Reset, active high
   * - ``settle``
     - in
     - Fast settling of VREF while high, from the logic's ``vref_settle``
   * - ``q0`` to ``q7``
     - out
     - Word at 320 MHz. ``q0`` to ``q3`` are the DQS0 to DQS270 decisions of one 640 MHz cycle and
       ``q4`` to ``q7`` those of the next. The word changes 1.75 to 2.98 ns after a ``ck160`` edge at
       the divider, over DCW 0 to 63.
   * - ``e0``, ``e1``
     - out
     - Edge decisions on DQS45, ``e0`` between ``q0`` and ``q1`` and ``e1`` between ``q4`` and ``q5``
   * - ``ck320``
     - out
     - Word clock at 320 MHz, its falling edge in the middle of the word
   * - ``vdd``, ``vddq``, ``vss``
     - supply
     - Core supply, VREF ladder supply and ground

Strobe path (``strobe_path``), one for sixteen pins:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``pad_t``, ``pad_c``
     - in
     - True and complement strobe pads
   * - ``rst``
     - in
     - Reset of the IQ divider and the word clock divider, active high
   * - ``ccw0`` to ``ccw5``
     - in
     - Replica code, taken on the falling edge of DQS270
   * - ``dqs0``, ``dqs45``, ``dqs90``, ``dqs180``, ``dqs270``
     - out
     - Strobe phases to the sixteen receive slices
   * - ``early``
     - out
     - Static level of the DQS45 block's capture flop, which tells the logic which way to step CCW
   * - ``ck160``
     - out
     - Logic clock at 160 MHz, divided from DQS90
   * - ``parity``
     - out
     - Word parity at 320 MHz to every receive slice
   * - ``vdd``, ``vss``
     - supply
     - Core supply and ground

DQS45 phase generator (``dqs45``), inside the strobe path:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``i``, ``q``, ``ib``, ``qb``
     - in
     - Quadrature phases at 640 MHz from the IQ divider
   * - ``ccw0`` to ``ccw5``
     - in
     - Replica code from the code register
   * - ``dqs0``, ``dqs45``, ``dqs90``, ``dqs180``, ``dqs270``
     - out
     - Strobe phases, each through an equal buffer
   * - ``early``
     - out
     - Static level of the capture flop behind the arbiter
   * - ``vdd``, ``vss``
     - supply
     - Core supply and ground

Slice logic (``slice_logic``), one for sixteen pins, clocked by ``ck160``. Every flop has an
asynchronous reset.

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Function
   * - ``clk``
     - 1
     - in
     - Logic clock at 160 MHz
   * - ``rst_n``
     - 1
     - in
     - Asynchronous reset, active low
   * - ``q``
     - 128
     - in
     - Each pin's word, pin p in bits 8p to 8p+7 with ``q0`` lowest
   * - ``e``
     - 32
     - in
     - Each pin's edge bits, pin p in bits 2p (``e0``) and 2p+1 (``e1``)
   * - ``early``
     - 1
     - in
     - ``early`` of the strobe path
   * - ``ccw``
     - 6
     - out
     - Replica code
   * - ``dcw``
     - 96
     - out
     - Each pin's delay code, pin p in bits 6p to 6p+5
   * - ``strength``
     - 1
     - out
     - Strength code for the transmit slices' ``strong`` pins
   * - ``vref_settle``
     - 1
     - out
     - High through reset and the first cycle after it, for the receive slices' ``settle`` pins
   * - ``data``
     - 256
     - out
     - Each pin's aligned word, pin p in bits 16p to 16p+15 with the earliest bit lowest, registered
   * - ``address``, ``write_data``, ``write_enable``
     - 8, 16, 1
     - in
     - Register write, taken on the rising edge of ``clk``
   * - ``read_data``
     - 16
     - out
     - Register read, two cycles after the address
   * - ``state``, ``cause``, ``pin``
     - 3, 3, 4
     - out
     - Sequencer state, failure cause and the pin concerned

The logic takes the word present at a falling edge of ``clk`` on that edge and joins it with the word
present at the next rising edge, so that the two form 16 bits in time order on the rising edge.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Bits
     - Reset
     - Meaning
   * - 0x00 CONTROL
     - 0
     - 0
     - Train. Writing 1 starts training from RESET and writing 0 returns to RESET.
   * - 0x00 CONTROL
     - 1
     - 1
     - Track. Both loops keep tracking after DONE.
   * - 0x00 CONTROL
     - 2
     - 0
     - Code override. CCW is taken from its write register, and each DCW holds until the host writes it.
   * - 0x00 CONTROL
     - 3
     - 1
     - Count bit errors after DONE.
   * - 0x00 CONTROL
     - 4
     - 0
     - Strength code, 1 for the strong code.
   * - 0x00 CONTROL
     - 5
     - 0
     - Writing 1 clears the error flags and the counter. Reads 0.
   * - 0x01 STATUS, read only
     - 2:0
     - 0
     - Sequencer state
   * - 0x01 STATUS, read only
     - 5:3
     - 0
     - Failure cause. 1 is a replica time-out, 2 a deskew time-out (a pin without votes, or else the
       first pin not locked), 3 a pin's DCW at a rail, 4 a pin beyond reach and 5 PRBS7 errors.
   * - 0x01 STATUS, read only
     - 9:6
     - 0
     - Pin of the failure
   * - 0x01 STATUS, read only
     - 10, 11, 12
     - 0, 0, 0
     - Replica locked, CCW at a rail, a hop refused because the pin's alignment delay is at its limit
   * - 0x02 CCW
     - 5:0
     - 32
     - Reads the CCW in use. A write sets the override code (reset 32).
   * - 0x03 UI_CODES
     - 5:0
     - 45
     - One UI in delay-line codes, the size of a hop after DONE
   * - 0x04 START
     - 5:0, 13:8
     - 32, 32
     - DCW and CCW start codes
   * - 0x05 REPLICA_TIMEOUT
     - 7:0
     - 64
     - Ticks of 16 cycles allowed for REPLICA
   * - 0x06 DESKEW_TIMEOUT
     - 7:0
     - 128
     - Ticks allowed for DESKEW
   * - 0x07 CHECK_TIME
     - 3:0
     - 4
     - Ticks of PRBS7 check before DONE
   * - 0x08 HOPS, read only
     - 7:0, 15:8
     - 0, 0
     - Hops one UI earlier, and one UI later
   * - 0x09 PIN
     - 3:0
     - 0
     - The pin that DCW, DELAY and ERRORS read and whose bit errors the counter counts
   * - 0x0A DCW
     - 5:0
     - 32
     - Reads the selected pin's DCW in use. A write in override mode sets it.
   * - 0x0B DELAY, read only
     - 2:0
     - 4
     - The selected pin's alignment delay in bits, 4 at the median pin
   * - 0x0C ERRORS, read only
     - 15:0
     - 0
     - Bit errors of the selected pin, saturating at 65,535
   * - 0x0D ERROR_FLAGS, read only
     - 15:0
     - 0
     - One sticky flag a pin, set by any wrong bit
   * - 0x0E HOP_WORD
     - 2:0
     - 2
     - The word, counting the first taken after a DCW change as 1, in which a hop lands

The error flags and the counter also clear when the sequencer enters RESET. After DONE a pin within 2
codes of a rail hops one UI of codes the other way, which repeats or loses one bit, and HOPS counts the
hops. The logic leaves words HOP_WORD and HOP_WORD + 1 of that pin unchecked and moves its alignment
delay by one bit from the second of them on, so every later ``data`` word carries the stream in order.

Results
-------

.. include:: datasheet_results.rst
   :start-after: .. part provenance
   :end-before: .. end provenance

The lanes carry PRBS7 from the transmit slice through the route, the pads and the receive slice, with
every block of the data path as transistors and the DQS45 delay pair and replica as their extracted
layout (capacitance only). The other blocks are schematics with junction areas and estimated wire loads.
A lane sends 153 bits, of which the first 28 are start-up, with an aggressor on the coupled line a quarter
UI after the victim's launch. The lane runs on the codes that the slice logic found when trained on the
model of the same corner. A lane of this length shows that the slice carries data at each corner. It does
not show a low error rate, and ngspice's devices are silent in transient, so the timing margin at 1e-12
below is an estimate of the model at its stated noise and jitter.

The sign-off lanes run the strong code only. The weak code's lane and model figures come from the lanes
that ``make datasheet`` runs outside CI, here on commit 0637cbb, whose circuits, benches, model and logic
are those of the sign-off run's commit. In the weak code the slice draws 3.92 pJ/bit at fast (schematic
with the extracted DQS45 leaf), above the 3.6 that the specification sets at the typical corner, where it
draws 3.05. The Limit column gives the bound of the sign-off rows on the
figure, with the corner where a row holds at one corner only. Energy per bit counts the driver and
receiver of one pin and a sixteenth of the strobe path and its transmitter.

.. include:: datasheet_results.rst
   :start-after: .. part lane
   :end-before: .. end lane

The model takes each corner's pulse responses, delay-line table, DQS45 table and sampler offsets from
block runs of that corner, runs peak-distortion analysis and adds the budget of the sampling centre.
Its long-route figures come from the ``model`` bench on the codes that the model finds, and its
short-route figures from the short lane's own model run on the logic's codes. The agreement is the
difference between the model's eye width and the lane's, as a fraction of the lane's.

.. include:: datasheet_results.rst
   :start-after: .. part model
   :end-before: .. end model

The strong code's timing margin at 1e-12 in this table comes from the model of ae10a89's run, before the
model carried the strobe path's measured phase spacing. The model bench of 35f91f0 gives 0.236 UI at
slow (0.292 at tt and 0.322 at fast), under the specification's stretch row of 0.25 UI, an estimate at
2 mV rms noise and 2 ps rms jitter.

The delay-line figures are those of one line over its 64 codes. Return loss is taken with the pad
against a 50 ohm port returned to VDDQ/2, with the driver held high and held low, up to 1.28 GHz.

.. include:: datasheet_results.rst
   :start-after: .. part blocks
   :end-before: .. end blocks

Training time
-------------

The logic bench trains sixteen pins around the model in Icarus in each of its passing cases, among them
every start state of the strobe divider and a pin 4.4 UI away from the others. It counts the 160 MHz
cycles from the write of the train bit to DONE, and the table gives the longest training of these
cases.

.. include:: datasheet_results.rst
   :start-after: .. part training
   :end-before: .. end training

Area
----

Only the DQS45 delay pair and replica (``dqs45_lines``) are drawn so far. Their area is signoff's
figure of the drawn leaf. The slice logic's area and cells are those of the routed design in the
``flow`` bench of the sign-off run, fill cells left out. The other transistor blocks are not drawn, so their area is an estimate from the
devices of the long-route lane at tt. Each block's device area (transistor gates, resistor and capacitor
bodies, and the wells of the ESD diodes) is summed, and every transistor adds the area that a transistor
of the drawn leaf takes beyond its gate. The estimate assumes that the other blocks pack like the drawn
delay lines. The bumps are not included.

.. include:: datasheet_results.rst
   :start-after: .. part area
   :end-before: .. end area
