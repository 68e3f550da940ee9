# Slice logic

The slice logic serves 16 DQ pins and their shared strobe path at 160 MHz. It locks the replica line
(CCW), trains each pin's delay lines (DCW) on the edge sampler's votes, finds each pin's word offset from
the PRBS7 it carries, checks PRBS7, and keeps both loops tracking after training. Every flop has an
asynchronous active-low reset, and CCW and DCW leave the logic straight from registers.

| Module | Function |
|---|---|
| `slice_logic` | top level, 16 pins, one strobe path, register port |
| `deser_8to16` | both-edge word capture, the pin's PRBS7 copy (phase search, then the expected word), alignment delay |
| `skew_filter` | per-pin vote filter, training steps, dead-band tracking and rail hops |
| `replica_lock` | synchroniser on `early`, one CCW step per 8 cycles, dead-band tracking after lock |
| `prbs7_gen` | x^7 + x^6 + 1 on 16-bit words, loadable, stepping 16 bits, 17 with slip, 15 with back |
| `prbs7_check` | bit errors of the pin's word against its PRBS7 copy |
| `train_seq` | RESET, REPLICA, DESKEW, ALIGN, CHECK, DONE and FAIL |
| `regs` | mode, strength, codes, time-outs, status and counters |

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
| `address`, `write_data`, `write_enable` | 8, 16, 1 | in | register write, taken on the rising edge |
| `read_data` | 16 | out | register read, two cycles after the address |
| `state`, `cause`, `pin` | 3, 3, 4 | out | sequencer state, failure cause and pin |

The word delivered in the first half of a cycle is taken on the falling edge of `clk`, and the second
on the rising edge, which joins both into 16 bits in time order. Edge bit k of that word lies between
data bits 4k and 4k+1. A DCW change reaches the words captured on the next rising edge, which is where
`deser_8to16` steps its PRBS7 copy by one bit more or less after a hop.

## Registers

| Address | Name | Access | Contents (reset value) |
|---|---|---|---|
| 0x00 | CONTROL | rw | bit 0 train (0), bit 1 track after DONE (1), bit 2 code override (0), bit 3 count errors after DONE (1), bit 4 strength (0), bit 5 clear error counters (write 1) |
| 0x01 | STATUS | r | bits 2:0 state, 5:3 cause, 9:6 pin, 10 replica locked, 11 CCW at a rail, 12 a pin's delay at its limit |
| 0x02 | CCW | rw | read: CCW, write: CCW override (32) |
| 0x03 | UI_CODES | rw | UI of the code table in codes (45) |
| 0x04 | START | rw | bits 5:0 DCW start (32), bits 13:8 CCW start (32) |
| 0x05 | REPLICA_TIMEOUT | rw | cycles (1,024) |
| 0x06 | DESKEW_TIMEOUT | rw | cycles (2,048) |
| 0x07 | CHECK_CYCLES | rw | cycles of PRBS7 check before DONE (64) |
| 0x08 | HOPS | r | bits 7:0 cycles in which a pin hopped one UI earlier, bits 15:8 one UI later |
| 0x10 + p | DCW p | rw | read: pin p's DCW, write: its override (32) |
| 0x20 + p | ERRORS p | r | pin p's bit errors, saturating |
| 0x30 + p | OFFSET p | r | bits 4:0 pin p's alignment delay in bits (16 at the median pin's offset), bits 14:8 its PRBS phase |

Writing train = 1 starts training from RESET, and writing 0 returns to RESET. Error counters clear at
RESET and on a write of bit 5.

## Training

| State | Action | Leaves for |
|---|---|---|
| RESET | codes at their start values | REPLICA when train is set |
| REPLICA | one CCW step per 8 cycles toward `early` | DESKEW after four reversals, FAIL on time-out |
| DESKEW | each pin steps DCW on 8 net votes | ALIGN when every pin has four reversals or 512 votes without a step |
| ALIGN | phase search, median, reach, delays | CHECK |
| CHECK | PRBS7 check of every pin for CHECK_CYCLES | DONE without errors |
| DONE | both loops track through their dead band, errors counted | |
| FAIL | codes hold their last values | |

| Cause | Meaning |
|---|---|
| 1 | replica time-out, with STATUS bit 11 set when CCW sits at a rail |
| 2 | deskew time-out, naming the first pin without votes (DQ idle) or else the first unlocked pin |
| 3 | deskew rail, naming the first pin whose DCW ran into a rail |
| 4 | reach, naming the first pin beyond reach |
| 5 | PRBS errors, naming the first pin with errors in CHECK or without a PRBS phase in ALIGN |

In ALIGN each pin slips a local PRBS7 copy one bit a cycle until it matches the pin's word, which
gives the pin's phase against a free-running reference. From then on the copy gives the word that the
pin should carry, and the pin's checker compares against it. Each pin's offset from pin 0, wrapped to
plus or minus 63 bits, is its full bit offset. Its position in codes is that offset times UI_CODES
plus its DCW. A pin more than 4.5 UI of codes from the median position (the mean of the 8th and 9th
smallest) is beyond reach. The half bit keeps the limit of 4 bits independent of where the strobe
path puts the sampling instant within a UI. Each pin's alignment delay, the bits that would bring its
word to the median pin's offset, is then loaded.

The search shares one multiplier and one comparator among the pins. Each pin of a pass takes four
cycles, which register in turn its phase and DCW, its position and its comparisons, and the median
takes 16 passes over the pins, one for each candidate. ALIGN therefore lasts about 1,300 cycles, and
training from RESET to DONE took at most 1,888 cycles (11.8 us) in the logic bench of the sign-off run of
e3ee7c2.

After DONE a pin steps only when the net vote since its last step or window start reaches 100, within
a window of 1,024 votes. A step back to the code just left needs the threshold passed in 8 windows in a
row, so a crossing that lies between two codes does not make the code dither. A pin within 2 codes of a
rail hops one UI of codes the other way and its alignment delay moves by one bit in the same word. A
hop toward earlier sampling repeats one bit, so the pin's PRBS7 copy steps 15 bits instead of 16. A
hop toward later sampling skips one bit that no sampler took, so the copy steps 17. A hop that would
take the delay beyond 0 or 31 bits is not followed and sets STATUS bit 12.

Each skew filter works in two register stages. A word's votes are registered first and enter the
sums in the next cycle. A step chosen from the sums is registered as a request (direction and hop),
which moves DCW through the shared adder in the following cycle, together with the pin's hop flag.
Two steps are never chosen in consecutive cycles, because every training step clears the sum and the
next needs 8 net votes at most 4 a cycle, and a tracking step needs a net vote of 100. Each decision
therefore sees the DCW of the step before it. A new code reaches the sums four cycles after its step
is chosen, so the sum after a training step holds the votes of up to three words taken on the old code.

The filter's longest register-to-register path at the slow corner (1.08 V, 125 C) with a 5% late
derate is 3.72 ns, from the vote register through the window sum and threshold compare to the vote
count, in OpenSTA on a Yosys netlist of `skew_filter` alone with its inputs taken as register
outputs. The same check on the filter before the two stages gave 7.28 ns, from the captured word
to DCW.
