# Slice logic

The slice logic serves 16 DQ pins and their shared strobe path at 160 MHz. It locks the replica line
(CCW), trains each pin's delay lines (DCW) on the edge sampler's votes, finds each pin's bit offset
from the PRBS7 that it carries, aligns every pin's word to the median pin and hands the words out on
a registered port, checks PRBS7, and keeps both loops tracking after training. Every flop has an
asynchronous active-low reset, and CCW, DCW and the data words leave the logic straight from
registers.

Work that is the same for every pin is done once. Each pin keeps its capture, its alignment delay,
its data word, its DCW and a sum of the votes since the filter last visited it. One filter datapath
visits one pin a cycle with that pin's state from a rotating register file, one PRBS7 generator gives
the expected word of every pin, and one bit counter serves the pin that a register selects.

| Module | Function |
|---|---|
| `slice_logic` | top level, 16 pins, one strobe path, register port |
| `deser_8to16` | both-edge capture of a pin's words, its alignment delay of 0 to 7 bits, its data word, its comparison with the expected word |
| `skew_filter` | each pin's vote sum, the datapath that visits the pins in turn, DCW, hops |
| `replica_lock` | synchroniser on `early`, one CCW step per 8 cycles, dead-band tracking after lock |
| `prbs7_gen` | the expected word, x^7 + x^6 + 1 on 16-bit words, one bit more or less a cycle while the phase search slips it |
| `prbs7_check` | sticky error flag of each pin, saturating bit counter of the selected pin |
| `train_seq` | RESET, REPLICA, DESKEW, ALIGN, CHECK, DONE and FAIL |
| `regs` | mode, strength, codes, time-outs, status, flags and the counter |
| `select16` | 16-way selection from the kit's 4:1 mux cells |

The alignment shift and the 16-way selections instantiate the kit's `sg13g2_mux4_1` and `sg13g2_mux2_1`
cells. The flow's area mapping splits each 2:1 selection into three or four NAND-type cells, and with
the shift and selections written as plain RTL the logic took 10,470 cells after synthesis instead of
8,168. Simulation therefore reads the kit's Verilog models of the standard cells from `$PDK_ROOT`.

## Ports

| Port | Width | Direction | Meaning |
|---|---|---|---|
| `clk` | 1 | in | 160 MHz logic clock |
| `rst_n` | 1 | in | asynchronous reset, active low |
| `q` | 128 | in | each pin's 8-bit word, pin p in bits 8p to 8p+7, q0 in the lowest bit |
| `e` | 32 | in | each pin's edge bits, pin p in bits 2p (e0) and 2p+1 (e1) |
| `early` | 1 | in | static level of the DQS45 block's capture flop |
| `ccw` | 6 | out | replica code |
| `dcw` | 96 | out | each pin's delay-line code, pin p in bits 6p to 6p+5 |
| `strength` | 1 | out | DQ driver strength code |
| `vref_settle` | 1 | out | the VREF ladders' fast-settle switches, high through reset and the first cycle after it |
| `data` | 256 | out | each pin's aligned 16-bit word, pin p in bits 16p to 16p+15, the earliest bit lowest |
| `address`, `write_data`, `write_enable` | 8, 16, 1 | in | register write, taken on the rising edge |
| `read_data` | 16 | out | register read, two cycles after the address |
| `state`, `cause`, `pin` | 3, 3, 4 | out | sequencer state, failure cause and pin |

The half word present at a falling edge of `clk` is taken on that edge, and the pin's 16-bit word
joins it with the half present at the next rising edge, in that time order, on the rising edge. Edge
bit k of the word lies between data bits 4k and 4k+1. After DONE every pin's `data` word holds the
same UIs as the median pin's, one cycle after the word was captured.

## Registers

| Address | Name | Access | Contents (reset value) |
|---|---|---|---|
| 0x00 | CONTROL | rw | bit 0 train (0), bit 1 track after DONE (1), bit 2 code override (0), bit 3 count errors after DONE (1), bit 4 strength (0), bit 5 clear the error flags and counter (write 1) |
| 0x01 | STATUS | r | bits 2:0 state, 5:3 cause, 9:6 pin, 10 replica locked, 11 CCW at a rail, 12 a hop refused for want of alignment room |
| 0x02 | CCW | rw | read: CCW, write: CCW override (32) |
| 0x03 | UI_CODES | rw | UI of the code table in codes (45) |
| 0x04 | START | rw | bits 5:0 DCW start (32), bits 13:8 CCW start (32) |
| 0x05 | REPLICA_TIMEOUT | rw | in 16-cycle ticks (64, 1,024 cycles) |
| 0x06 | DESKEW_TIMEOUT | rw | in ticks (128, 2,048 cycles) |
| 0x07 | CHECK_TIME | rw | ticks of PRBS7 check before DONE (4) |
| 0x08 | HOPS | r | bits 7:0 hops one UI earlier, bits 15:8 one UI later |
| 0x09 | PIN | rw | the pin that DCW, DELAY and ERRORS read and the counter counts (0) |
| 0x0A | DCW | rw | read: the selected pin's DCW, write: its code while override is set |
| 0x0B | DELAY | r | the selected pin's alignment delay in bits (4 at the median pin) |
| 0x0C | ERRORS | r | bit errors of the selected pin, saturating |
| 0x0D | ERROR_FLAGS | r | one sticky flag a pin, set by any wrong bit |
| 0x0E | HOP_WORD | rw | the word, counted from the first taken after a DCW change, in which a hop lands (2) |

Writing train = 1 starts training from RESET, and writing 0 returns to RESET. The flags and the
counter clear at RESET and on a write of bit 5. Setting override holds every code at its present value
until the host writes it.

## Training

| State | Action | Leaves for |
|---|---|---|
| RESET | codes at their start values | REPLICA when train is set |
| REPLICA | one CCW step per 8 cycles toward `early`, every pin's DCW loaded with the start code | DESKEW after four reversals, FAIL on time-out |
| DESKEW | each pin steps DCW on its votes at each visit | ALIGN when a pass over the pins finds every one locked |
| ALIGN | phase search, median, reach, delays | CHECK |
| CHECK | PRBS7 check of every pin for CHECK_TIME | DONE without errors |
| DONE | both loops track through their dead band, errors counted | |
| FAIL | codes hold their last values | |

| Cause | Meaning |
|---|---|
| 1 | replica time-out, with STATUS bit 11 set when CCW sits at a rail |
| 2 | deskew time-out, naming the first pin without votes (DQ idle) or else the first unlocked pin |
| 3 | deskew rail, naming the first pin whose DCW ran into a rail |
| 4 | reach, naming the first pin beyond reach |
| 5 | PRBS errors, naming the first pin without a PRBS phase in ALIGN or with errors in CHECK |

The filter visits pin p when the visit counter reads p, so each pin is visited every 16 cycles. While
training, a visit steps DCW by one code for each eight net votes in the pin's sum, up to four codes
away from the rails, and clears the sum. A pin locks after four reversals, or when a 16-pass lock window
goes by with votes and no step once it has stepped, because a pin whose crossings straddle a code gets
early and late votes in equal numbers. A pin that has voted through such a window without ever stepping
may sit half a UI off, so it takes one step and lets the votes decide.

ALIGN finds each pin's bit offset with the expected-word generator alone. All delays stand at 4. The
generator slips one bit a cycle until any pin matches, then 62 bits more, so that the pins lie in the
middle of the next pass. A first pass over all 127 phases marks the phase at which the eighth pin
matches, the median. A second pass sweeps the phases from four bits before the median to four after
it, and each pin takes the delay that its match phase gives (0 to 8, with 4 at the median). The
generator then steps back to the median phase, so that every aligned word matches it. A pin that did
not match in the sweep, or matched at either end of it, is more than 3 bits from the median and beyond
reach. ALIGN takes at most 458 cycles.

## Tracking and hops

After DONE a visit adds the pin's sum to its window and steps DCW by one code when the window's net
vote reaches 100. Windows last 32 passes over the pins (512 cycles, about 1,024 votes of PRBS7), are
common to all pins and start when tracking starts, as the lock windows of DESKEW start with DESKEW. A
pin without transitions keeps a sum of zero, so it holds its code. A step back to the code just left
needs the threshold passed in 8 windows in a row, so a crossing that lies between two codes does not
make the code dither.

A pin within 2 codes of a rail hops one UI of codes the other way. A hop toward earlier sampling
repeats one bit and one toward later sampling loses one, at the sampler where the new code first takes
effect. The logic follows one hop at a time. Counting the word taken at the first rising edge after DCW
moves as word 1, it leaves words HOP_WORD and HOP_WORD + 1 unchecked, because the repeated or lost bit
falls in one of them after the pin's alignment delay, and it moves the delay by one bit from the second
of them on. HOP_WORD resets to 2, the word in which every hop of the transistor study in
[doc/studies.rst](../doc/studies.rst) landed, at bits 0 to 3. A hop that would take the delay outside 0
to 7 is refused and sets STATUS bit 12. The `data` word in which a hop lands is one bit off on one side
of the landing bit, and every word after it carries the stream in order again.
