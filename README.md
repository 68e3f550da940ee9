# Data slice

This is an HBM-style base-die data slice in IHP SG13G2. It receives one single-ended, unterminated DQ bit
at 2.56 Gb/s (UI = 390.625 ps) and its forwarded differential strobe at 1.28 GHz over a silicon-interposer
route, with a 1.2 V core and a 0.4 V VDDQ. One bit and its strobe are built as transistors, and sixteen bits
are built in SystemVerilog and in a Python model.

Four samplers take DQ at the pad at quarter rate, and a fifth samples the bit boundary on a 45-degree
strobe phase (DQS45). Each sampler is a PMOS-input StrongARM behind its own static PMOS preamplifier,
which keeps the StrongARM's kick off the pad and VREF. Its early and late votes move the pin's six-bit delay lines
until DQS45 decides on the DQ crossing, which puts DQS0 to DQS270 at the bit centres. DQS45 comes from a
NAND delay line whose two-line replica is locked to the DQS0-DQS90 span. The slice logic closes both loops
at 160 MHz on the model, hands out every pin's 16-bit word aligned to the median pin, and the transistor
lane runs on the codes that the logic found.

```
 transmitter                        route                    receive slice
 d[3:0] -> ser4 -> dq_driver -> pad_esd == DQ ==> pad_esd -+-> sampler x4 (DQS0..270) -+-> deser 4:8 -> q[7:0], e[1:0]
 1010   -> ser4 -> dq_driver x2 -> pads == DQS_t/c ==> pads |   sampler (DQS45, edge) --+      at 320 MHz
                 aggressor (testbench) == NEXT == DQ         vref_ladder -+
 strobe_rx -> iq_divider -> dqs45 (ccw_reg) -> 5 x dcdl (code_reg) -> sampler clocks
                             +-> clkdiv (on DQS90) -> 160 MHz clock and word parity
 slice_logic (rtl/, 16 pins): replica lock, skew filter, 8:16, PRBS7, sequencer, registers -> data[255:0]
```

## Results

The figures below come from the kit's transistors: the DQS45 delay pair and replica from their extracted
layout (capacitance only), every other block from its schematic with junction areas and estimated wire
loads, which is why signoff calls the lane rows "met on the schematic". They are from the sign-off run
that `.ci/run` made in a fresh clone of commit ae10a89, with the lanes on the codes that the logic found
on each corner's model. The worst figure over the corners is given, with its corner, and the model's
figures are estimates from the model. That run ended SIGNOFF PASS on the DQS45 configuration and SIGNOFF
OPEN on the lane, with 60 of 64 items met and the four open items those of `signoff/pending` (the
code-change displacement, the sampler's resolve time and the two strobe mismatch rows). Every binding
row of the specification, the flow's included, is met. The stretch row of the timing margin at 1e-12 is
not, as its row in the table below gives.

| Row of the specification | Limit | Worst figure | Where |
|---|---|---|---|
| PRBS7 errors, long route, 0.3 UI skew, codes from the logic on the model | 0 | 0 in 128 bits (136 at tt) | every corner |
| PRBS7 errors, short route, 0.3 UI skew, codes from the logic on the model | 0 | 0 in 128 bits (136 at tt and fast) | every corner |
| Long-route eye height at the sampler input | at least 150 mV | 310.7 mV, extracted DQS45 leaf | slow |
| Long-route eye width at the sampler input | at least 0.55 UI | 0.884 UI, extracted DQS45 leaf | slow |
| Sampling point from the eye centre, after training | at most 50 ps | 7.1 ps (short route 7.5 ps at slow and fast) | fast, long route |
| Energy per DQ pin, strobe path shared by 16 | at most 3.6 pJ/bit | 3.10 pJ/bit | tt, long route |
| Model against transistors, long-route eye width | at most 20 % | 4.8 % | tt |
| DQS45 edge from the DQS0-DQS90 midpoint | at most 30 ps | 1.15 ps extracted DQS45 leaf (`signoff/dqs45.toml` and the lane's `dqs45` bench), 16.0 ps over 16 mismatch samples | fast, tt |
| Delay-line step | at most 14 ps | 12.7 ps, 9.9 ps over 16 samples | slow, tt |
| Delay-line range | at least 400 ps | 424 ps | fast |
| Delay-line smallest step (monotonic) | at least 0 ps | 4.8 ps | fast |
| DQ driver return loss, strong and weak code, pad against a 50 ohm port returned to VDDQ/2, driver held high and held low | at least 10 dB | 16.5 dB and 16.3 dB | fast, slow |
| Insertion loss, long and short route at 1.28 GHz | 3 and 1 dB, each +-0.15 dB | 2.998 and 1.000 dB | channel model |
| Near-end coupling, long and short route | -25 +-1 dB | -24.997 and -24.989 dB | channel model |
| Model eye width, long route | at least 0.55 UI | 0.849 UI | slow, model |
| Timing margin at 1e-12 (stretch), at 2 mV rms noise and 2 ps rms jitter | at least 0.25 UI | 0.236 UI, unmet, in the model bench of 35f91f0 | slow, model estimate |
| Untrimmed sampler offset (stretch) | at most 30 mV | 18.9 mV over 30 samples | tt |
| Logic training, beyond-reach cases, reset | 0 failures, at least 1 case | 0 failures, 2 cases missed 0, 0 unknowns | logic bench |
| Flow slack, slow and fast, 5% derate | no negative slack | setup +0.338 and +0.379 ns, hold +0.240 and +0.097 ns | routed logic, flow run of 0d58838 |
| Flow detailed-route violations | 0 | 0, on 9,269 routed cells | routed logic, flow run of 0d58838 |

The lanes of 0d58838, with the word-clock divider on DQS90 and the code register taking DCW once a word
(`signoff sim signoff/lane.toml lane_long lane_short` at tt, slow and fast, outside CI, on the schematic
with the extracted DQS45 leaf), carried 0 errors
in 128 to 136 compared bits on both routes at every corner, with the words read at both `ck160` edges
at the divider 563 ps or more before the capturing edge (slow) and 1.93 ns or more after the edge
before (fast). The long-route eye at slow was 310.7 mV and 0.884 UI, the sampling point lay within
6.9 ps of the eye centre on the long route and 7.9 ps on the short, the pin took 3.10 pJ/bit at tt, and
the model's eye width was within 4.9 % of the lane's.

The own rows hold the repairs of the reviews, from the sign-off run of ae10a89 where no other run is
named. The sampler trips at most 0.78 mV
off VREF, its trip levels after a high and a low decision differ by at most 0.31 mV, and one decision
kicks the pad by at most 2.5 mV and VREF, counted for five samplers, by at most 1.9 mV (all at fast).
The deserialiser bench reads no wrong word at any corner, and its worst retime slack is 239 ps at slow
(the `deser` bench on the schematic of 0aff734).
The DQS45 fine step, from the line table built from bit weights, is at most 3.5 ps (slow), and the lock
ends inside the code range at CCW 6, 33 and 55, all on the extracted leaf. The delay line's sigma at
code 32 is 4.7 ps over 16 samples, and the sampler's aperture-delay sigma is 0.9 ps over 30. The strobe
receiver's duty and I-to-Q errors are under 1.3 ps at every corner through the long route. The lane's
DQS45 error at the sampler clock pins is at most 4.0 ps (short route, slow), VREF moves by at most
1.77 mV over the compared bits (long route, fast), and the lanes' measured DQS45 instants lie within
4.9 ps of the model's predictions (short route, slow). Open, and listed in `signoff/pending`: the
code-change displacement (0.95 steps at slow, `dcdl_switch` on the schematic of 0aff734), the sampler's resolve time (453 ps at slow) and the
strobe mismatch rows (77 ps).

The logic's own rows come from the same run. The logic is 7,478 cells after the flow's synthesis, against
8,000. Training took at most 1,931 cycles in the lanes' training on their corner's model (long route,
slow) and 1,227 in the logic bench, against 4,096. In the logic bench (RTL in Icarus on the model) no
pin's data word differed from the median pin's PRBS7 word after DONE, and the twelve rail hops counted
no bit error. The drift case held the sampling point within
19.6 ps of the eye centre while the strobe path slowed by 100 ps over 20 us.

At tt the long-route eye is 327.6 mV high and 0.940 UI wide with the aggressor a quarter UI after the
victim. The slow eye, folded at each clock pin crossing plus the aperture delay, is in
[doc/eye_long_slow.png](doc/eye_long_slow.png), drawn by `make plots` from the waves of that run's slow
long-route lane, with the supply, start and aperture that the lane printed. The routes' loss and
coupling are in [doc/channel_loss.png](doc/channel_loss.png). A lane of 128 compared bits shows that
the lane carries data at each corner. It proves no low error rate, and ngspice's devices are silent in
transient.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, registers, operating conditions,
training time, area and every corner's figures for both routes and both strength codes. Its tables are
written by `make datasheet-doc` from the sign-off run of ae10a89 and from the weak code's lanes, which
`make datasheet` ran outside CI on the same commit. The weak-code lanes compared 128 to 136 bits on each
route at every corner with no error, the long-route eye at slow was 264.4 mV and 0.871 UI, and the
energy was 3.05 pJ/bit at tt and 3.92 at fast (the specification's limit of 3.6 is at the typical
corner). The logic's routed area is 185,381 um2 on 9,269 cells, from the flow run of 0d58838. The model's
bathtub at slow is in [doc/bathtub_long_slow.png](doc/bathtub_long_slow.png) and a training trace of the
logic bench in [doc/training_trace.png](doc/training_trace.png), both drawn by `make plots` from the run
of ae10a89.

Outside CI, `make lane-mismatch` ran the long-route lane with the kit's mismatch at three seeds at tt and
slow on 6d923bf, on the schematic with the extracted DQS45 leaf ([doc/studies.rst](doc/studies.rst)). Every lane carried its bits without error, but
the sampling point lay up to 34.7 ps from the eye centre at slow, with the four data phases up to 53 ps
from one UI apart, which is the strobe path's open mismatch.

## Drawn block

The DQS45 delay pair and replica (`dqs45_lines`: the half line and the two replica lines, 438 transistors)
are drawn in Magic by `layout/dqs45_lines.tcl` with the kit's device generators, one line cell placed
three times. The rest of the DQS45 block (`dqs45_phases`: fixed paths, arbiter, flop, phase buffers) stays
a schematic leaf, and `spice/dqs45.spice` joins the two. `signoff/dqs45.toml` holds the drawn leaf to zero
DRC errors in the kit's deck, an LVS match, and the specification's DQS45 limit on its extracted netlist
at every corner; every bench of `signoff/lane.toml`, the lanes included, simulates the extracted leaf.
The leaf is 190.2 x 16.1 um (3,067.9 um2, signoff's area figure in the sign-off run of ae10a89). Its
extracted wiring puts 8.8 to 9.1 fF on each loaded node of a line, 1.9 fF on the third stage's input and
1.3 to 1.9 fF on the outputs (`make extract` on 3207865). On the `dqs45` bench the extracted leaf locks at
CCW 6, 33 and 55 at slow, tt and fast with a DQS45 error of 0.75, 0.10 and 1.15 ps (the sign-off run of
ae10a89); its schematic, without the wiring, locks about 17 codes higher (3.02, 0.67 and 4.12 ps, and at
the end of the range at fast; `signoff sim signoff/dqs45.toml dqs45 --schematic` on bb0b609's circuits).
A trim capacitor of five units on each fixed path centres the lock on the drawn lines. Over 16 mismatch
samples the error reaches 16.0 ps at tt and 19.4 ps at slow (6cd122c). The trim is not the cause of the
rise from the 8.1 ps of the schematic leaf before it; every variant tried gives 14 to 19 ps at tt, as
[doc/failures.rst](doc/failures.rst) records. [doc/layout.rst](doc/layout.rst) has the drawing, the figures and the runs
that made them, and [doc/layout_dqs45.png](doc/layout_dqs45.png) the picture.

## Cost of the sign-off

Every bench makes the runs that it uses in its own folder, and no bench reads another's. The sign-off
gates the cost of the long-route lane bench by counts at tt, not by seconds, because a CPU second differs
by about two times between machines (the same `lane_long` bench took 15.0 CPU minutes on one machine on
efdd737 and 7.7 on another on c0c08c2):

| Row | Limit | Reached at tt in the run of ae10a89 |
|---|---|---|
| `lane_bench_timepoints`, transient timepoints of every ngspice run of the bench, block runs and lane | 22,618 | 20,562 |
| `lane_devices`, transistors of the lane deck | 2,508 | 2,280 |
| `lane_timepoints`, timepoints a bit of the lane | 49.4 | 43.5 |

The last `.ci/run`, of ae10a89, timed with `/usr/bin/time` in a fresh clone alone on a machine with 8
cores, took 182 CPU minutes of user and system time (10,818 s and 94 s) and 31.8 minutes, the `flow`
bench included. The results above come from its sign-off. The `.ci/run` of cff7b7c, after a clean-up
that left the logic's cells and every row's figure as they were, took 162 CPU minutes and 28.6 minutes
on the same machine. `make run-cost` reads the minutes of each
bench from the run's folders. Command benches that print their own CPU (`bench_cpu_minutes` of the lane
and model benches, `flow_cpu_s` of the flow) are taken as printed. The deck benches and the logic bench
print none, so their runs count the wall time from each run's command file to its last file, which on 8
cores with one thread a run stands for their CPU.

| Bench | Runs | Minutes in the run of ae10a89 |
|---|---|---|
| lane_short | 3 | 42.4 CPU |
| lane_long | 3 | 41.4 CPU |
| dcdl | 19 (3 corners, 16 samples) | 15.7 wall |
| dqs45 | 19 (3 corners, 16 samples) | 11.5 wall |
| flow | 1 | 11.5 CPU (442 s of wall on two threads) |
| logic | 1 | 9.8 wall |
| model | 3 | 8.2 CPU |
| dcdl_switch | 3 | 7.8 wall |
| model under its fault | 3 | 7.5 CPU |
| sampler | 33 (3 corners, 30 samples) | 5.9 wall |
| deser | 3 | 5.8 wall |
| dqs45_table | 3 | 3.8 wall |
| logic under its fault | 1 | 3.1 wall |
| strobe | 19 (3 corners, 16 samples) | 2.2 wall |
| dcdl under its fault | 3 | 1.9 wall |
| driver, channel | 4 | 0.7 wall |
| benches | | 179.3 |
| layout, tests, `signoff/dqs45.toml`, signoff's own work | | about 2 |

The row `dqs45_error_mismatch_slow` came after that run. It adds 16 runs of the `dqs45` bench at slow,
each with four search runs, and no sign-off run has timed it yet. The `word_timing` bench came after it
too: its three runs of the schematic of 0aff734 took 2.1 minutes of wall, counted as `measure.run_cost`
counts deck benches (1,297 to 1,703 timepoints on one receive slice with its divider and CCW register).
The logic bench's two slow cases took 28 s of its run, and the flow of 0aff734 took 350 CPU s against
693, so the plan stays under 200 CPU minutes.

In that run the `lane_long` bench took 13.4 CPU minutes at tt, 2.83 of them block runs, and the lane
4.02 CPU seconds a bit at 43.5 timepoints a bit on 2,280 PSP transistors at a 10 ps maximum step, against
11.8 and 3.64 on the same circuits and deck in the run of 33e84fd. The logic bench took 9.8 minutes
against 3.2, because it now runs twelve rail hops and checks the data port, and the flow 11.5 CPU
minutes against 25.2 on a logic of 9,443 routed cells instead of 21,079. Every figure in this table
moves with the machine and its load. On a machine with 2 cores the same CPU would take about 91 minutes
of CI's 120, with the flow's two threads and the longest lane bench (14.9 CPU minutes) as the tail.

## Commands

You need the `signoff` command, which is installed on the design machines. It is the project's sign-off
tool: it runs every bench at the typical, slow and fast corners, with the fixed-seed mismatch runs where a
row asks for them, holds each figure to the specification's rows, and ends with one verdict line. Only
`SIGNOFF PASS` is signed off. While items stand in `signoff/pending`, the run ends `SIGNOFF OPEN`.

Run the long-route lane at the typical corner with

    make lane

Draw the DQS45 delay pair and replica in Magic with `make layout` (it writes `build/layout/`), and have
signoff extract it with Magic and Netgen and print its wire capacitance with `make extract`. `make test`
draws it first.

and the tests followed by the whole sign-off with

    make test

Both first run `make setup`, which installs the pinned Python packages (pytest, cocotb, NumPy,
Matplotlib) and, where they are missing, Debian's `tcl` and `iverilog`, then checks for ngspice, Icarus and
`signoff`. `make lane CORNER=slow` picks another corner, `make lane_short` runs the short route, `make model` stops
after the model, and `make dcdl`, `make dqs45` and the other bench names run one block bench without its
mismatch samples. `make logic` runs the logic bench. Runs land under `build/signoff/`. `make flow` runs the
`flow` bench's script by hand, which takes the logic through the kit's stock OpenROAD flow in `build/flow`
([doc/flow.rst](doc/flow.rst)), and `make logic-cells` runs only the flow's synthesis in
`build/logic_cells` and prints the cells and area after it. After `make test`, `make run-cost` prints the minutes of each bench of the
sign-off run.

These targets run studies outside the sign-off, each recorded in [doc/studies.rst](doc/studies.rst):

| Target | What it runs |
|---|---|
| `make step-study` | the lane at 1, 5, 8, 10 and 12 ps of maximum step, compared on the sampling-clock and DQ crossings |
| `make aggressor-sweep` | short lanes with the aggressor at 0, 0.25, 0.5 and 0.75 UI from the victim's launch |
| `make lane-words` | two short lanes with DCW early and late, written as the logic bench's replay table |
| `make crossed` | the block benches at the crossed corners of `studies/crossed.toml` |
| `make model-cases` | the block benches at tt, slow and fast, written as the logic bench's model parameters |
| `make lane-mismatch` | the long-route lane at tt and slow with the kit's mismatch at seeds 1, 2 and 3, on codes from the nominal model |
| `make cost` | every bench of the sign-off once at tt, timed and scaled by its runs in CI (`build/cost/table.md`) |
| `make table-study` | the DQS45 and delay-line tables from weights against their 64-code sweeps at tt, slow and fast, with the codes that the logic trains on each |
| `make hop-latency` | lanes at tt, slow and fast that move DCW by one UI of codes through the kit's flops on the logic clock, and where the repeated or skipped bit lands in the logic's words |

## How the lane runs

`scripts/lane.tcl` serves the benches `lane_long`, `lane_short` and `model`. At the corner that `signoff`
gives it, and in its own run folder, it makes every block run that the model reads: `sampler_aperture`
(the sampler's aperture delay for both data steps), `sampler_offsets` (one seeded mismatch run of the
pin's five samplers), `strobe_spread` (eight copies of the strobe receiver and divider in one seeded
mismatch run, each fed the same long-route strobe), `dqs45_weights` (the DQS45 block at code 0 beside copies of its drawn lines at
their bit codes, code 63 and one check code), `dcdl_weights` (the delay line at its segment codes, bit codes and
check codes), `pulse` (edge responses of the transistor driver, route and pads, each pad loaded by the
five samplers) and `strobe_delay` (the
strobe path from the pads to one pin's sampler clock pins, at the lock code of the DQS45 table). The
`strobe_delay` deck wires the strobe path and the pin's delay lines itself, with the code and CCW
registers, the word-clock divider and the samplers reduced to the inverter on each clock input and a
capacitor for the gates behind it. A change to the wiring of `spice/strobe_path.spice` or
`spice/rx_slice.spice` must be made in that deck too, and `tests/test_block_decks.py` fails until it is. No bench
reads another bench's runs, and each bench counts only its own CPU. `python3 -m model.extract` builds the
64-code tables from the weights, fails when a check code lies outside its tolerance, and turns the runs
into the corner's parameters. `python3 -m model.eye` gives the model's eye, timing margin and budget. The
budget's random terms include `strobe_spacing_mismatch_ps`, the sigma of the copies' phase-spacing errors,
and the bench prints the copies' worst duty and spacing errors beside it. The
`model` bench stops there.

The lane benches then train the slice logic on the model in Icarus (`python3 -m logic.train`), with pin 0
at 0.3 UI of skew and the other fifteen spread within 0.3 UI. The script stops with no figure unless
training reached DONE, and takes pin 0's DCW and the CCW into the transistor lane.

The lane sends 153 bits of PRBS7 (x^7 + x^6 + 1) through the transmitter, the route and the pads, with
0.3 UI of DQ-to-strobe skew and an aggressor driven from the receiving end a quarter UI after the
victim's launch, the worst phase of the aggressor sweep. Every source ramps from zero with its supply and
the run starts with `uic` at a 10 ps maximum step, with VREF started at its settled level. The VREF
ladder's fast-settle path holds VREF through reset and the logic's first cycle, while the supplies and
the samplers' first decisions kick it. The transmit clocks, data and aggressor are B sources behind
their source resistors, because every corner of a pulse or pwl source is a breakpoint that cuts the
step. The first 28 bits are start-up, which leaves at least 128 compared bits. `measure/lane.py` reads the deserialiser's words at both edges of `ck160`, as the logic takes them, finds the
latency, and counts errors over every compared bit. It folds the eye at the sampler input on each data
clock pin's crossing plus the sampler's aperture delay, which is where the sampler decides, and takes
energy per bit from the supply currents with the strobe path shared by 16 pins. It also prints the DQS45
error at the sampler clock pins, the measured DQS45 instant against the DQ crossing beside the model's
prediction, VREF averaged over the first and the last compared cycle, and the cost figures: the lane's
transistors, its timepoints a bit, and `bench_timepoints`, the transient timepoints of every ngspice run
of the bench added up from each run's own `rusage` report.

`LANE_MISMATCH_SEED=N` runs the transistor lane with the kit's mismatch sections at seed N, while the block
runs and the model stay nominal, so the lane runs on the codes of the nominal model (`make lane-mismatch`).

## Logic and model

The slice logic is in `rtl/` and is described in [rtl/README.md](rtl/README.md), with its ports,
registers, states and failure causes. Work that is the same for every pin is done once: one filter
datapath visits the pins in turn with their state in a rotating register file, one generator gives
every pin's expected PRBS7 word, and one bit counter serves the pin that a register selects. Each pin
keeps its capture, its vote sum between visits, its DCW and an alignment delay of 0 to 7 bits, so that
its registered `data` word holds the median pin's UIs. The logic is 7,455 cells after the flow's
synthesis and 9,269 routed (flow run of 0d58838), and training took up to 1,739 cycles in the logic
bench on 0d58838 (RTL in Icarus on the model). Its bench (`python3 -m logic.bench`) is cocotb on Icarus around
the model's plant, with the model parameters of `tests/cases/model_*.json` (made by `make model-cases`)
and the kit's Verilog models of the mux cells that the logic instantiates. It trains 16 pins from every
divider start state, checks each pin's data word against the median pin's and the PRBS7 after DONE,
checks reach at 2.4 and 4.6 UI and two pins at the two ends of the alignment delay, drift, twelve rail
hops with the new code landing in words 1 to 3 at four bits of the word, the dead band at lock, an idle
burst, a stopped strobe, injected errors, the replay of the lane's words, and a reset test that fails
on any unknown output. The plant hands each pin's word over by the corner's `word_timing` figures at the
pin's code and the logic's clock-tree delay, taken as 0.3 to 1.3 ns; a word that is not on time at every
delay in that range is taken late or mixed. Two cases run at slow on it: 16 pins spread over 2.25 UI
reached DONE in 1,675 cycles at DCW 13 to 49, and 16 pins trained at DCW 34 to 37 tracked the strobe
100 ps earlier over 20 us to DCW 43 to 46 with the sampling point within 19.5 ps of the eye centre and
no error flag (logic bench on 0d58838).

The model is in `model/`. `model/pda.py` takes the worst-case eye by peak-distortion analysis of the
rising and falling edge responses and the aggressor's crosstalk. `model/eye.py` adds the sampling-centre
budget, each term from the corner's block runs or, where the term is not measured yet, an allowance that
is named as one. The timing margin at 1e-12 is an estimate at 2 mV rms noise and 2 ps rms jitter.
`model/plant.py` serves the logic bench cycle by cycle: it superposes the edge responses for the bits sent
and decides every sampler, edge and data alike, at its clock pin crossing plus its aperture delay. A new
DCW reaches its samplers at the word and bit where the transistor study of `make hop-latency` found it,
word 2 and bit 1 at tt.

## Known limits

The figures below are from the schematic with the extracted DQS45 leaf, in the sign-off run of ae10a89
unless another run is named.

- The sampler resolves 10 mV in 453 ps at slow against 250 ps, after the attempts recorded in
  [doc/failures.rst](doc/failures.rst). The deserialiser's retime slack holds with it. Its static
  preamplifiers draw 1.93 mW for the five samplers at tt (the `sampler` bench, recorded in the design
  failures), and the pin takes 3.10 pJ/bit against 3.6.
- The strobe receiver meets its duty and I-to-Q rows at every corner, but with the kit's mismatch 16
  samples give up to 77 ps at tt and 108 ps at slow, against 10 ps, and 3 of the 16 slow samples do not
  hold the phases through reset (schematic, sign-off run of bee5f9a). The receiver's NMOS diodes and mirrors carry the error (7.4 to 10.9 ps
  a sigma each, recorded in the design failures with the receivers tried). This is the largest term of
  the sampling-centre budget, which now carries it as measured (25.4 ps of spacing sigma over eight
  seeded copies at slow, from the schematic in the model bench of bee5f9a's sign-off run, which puts the
  model's timing margin at slow under its 0.25 UI stretch row, as the Results give), and lanes with the kit's mismatch put
  the sampling point up to 34.7 ps from the eye centre at slow (three seeds, `make lane-mismatch` on
  6d923bf).
- The DQS45 replica locks at CCW 6 at slow against the 8 to 55 of its own row (extracted leaf, sign-off
  run of bee5f9a), and at 4 to 56 at the crossed corners (`doc/studies.rst`), because the lines' excess over the fixed paths at code 0 grows faster toward slow
  than the step.
- An edge in flight when DCW changes lands about one step from both codes' delays, against half a step.
- The VREF capacitor is twice its former size, and the lane's VREF drift over the compared bits is
  1.77 mV at fast, against 2 mV.
- The word in which a DCW hop lands is left unchecked with the next one, and its `data` word is one
  bit off on one side of the landing bit. Every hop of `make hop-latency` on 0aff734 landed in word 2
  and was followed at tt, slow and fast ([doc/studies.rst](doc/studies.rst)).
- The CCW register takes CCW 1.25 to 1.40 ns and 2.81 to 2.96 ns after a `ck160` edge (`word_timing`
  on the schematic of 0aff734), while the logic's CCW port keeps the general budget of 0 to 1.25 ns from
  the mean clock arrival, so CCW is not yet timed against those captures; it stays open in
  `signoff/pending`.
- The reach is 3 bits from the median pin, narrower than the 4 of the plan, because the alignment
  shift spans 8 positions: skews up to 2.4 UI pass and 4.6 UI fail in the logic bench.
- ngspice 45 in batch mode exits with status 0 after `quit 1`. A deck that stops on a failed measure
  is still caught, because its figures are missing and the script or `signoff` fails on that.
- The receive slice draws 6.76 mW on its core supply at tt in the long-route lane, most of it in the five
  delay lines, whose delay spread at code 32 needed 0.2 um channels and wider stages.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one SPICE subcircuit per block, and the upper levels `tx_slice`, `rx_slice` and `strobe_path` |
| `channel/` | the interposer routes as RLGC ladders, with the pulse check and the loss plot |
| `bench/` | ngspice testbenches of the blocks and the channel |
| `rtl/` | the slice logic in SystemVerilog |
| `logic/` | the logic's cocotb bench and its training command |
| `model/` | the Python model |
| `scripts/` | the lane script |
| `flow/` | the stock OpenROAD flow script for the logic, its port budgets from the `word_timing` rows and its report reader |
| `measure/` | measurement code of the lane (eye, errors, energy, timing, studies) and the sign-off cost |
| `tests/` | tests, their inputs in `tests/cases/`, and deliberate faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the specification's locked rows, and the pending list |
| `studies/` | configurations of the studies outside sign-off |
| `doc/` | design review, design failures, studies and plots |

## Tools and packages

The project uses ngspice 45 with the kit's compiled models, Icarus Verilog 13, Tcl 8.6, Python 3.11 and
`signoff`. Python packages are pinned in `requirements.txt` (cocotb 2.1.0 for the logic bench). `.ci/run`
installs Debian's `make` where it is missing, runs `make setup`, then runs `make test`. Debian serves
Icarus 12 under `iverilog`; the design machines carry Icarus 13, which is what the logic bench has run on.
