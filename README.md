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
at 160 MHz on the model, and the transistor lane runs on the codes that the logic found.

```
 transmitter                        route                    receive slice
 d[3:0] -> ser4 -> dq_driver -> pad_esd == DQ ==> pad_esd -+-> sampler x4 (DQS0..270) -+-> deser 4:8 -> q[7:0], e[1:0]
 1010   -> ser4 -> dq_driver x2 -> pads == DQS_t/c ==> pads |   sampler (DQS45, edge) --+      at 320 MHz
                 aggressor (testbench) == NEXT == DQ         vref_ladder -+
 strobe_rx -> iq_divider -> dqs45 (ccw_reg) -> 5 x dcdl (code_reg) -> sampler clocks
                             +-> clkdiv -> 160 MHz clock and word parity
 slice_logic (rtl/, 16 pins): replica lock, skew filter, 8:16, PRBS7, sequencer, registers
```

## Results

The figures below come from the kit's transistors: the DQS45 delay pair and replica from their extracted
layout (capacitance only), every other block from its schematic with junction areas and estimated wire
loads, which is why signoff still calls the lane rows "met on the schematic". Rows marked "extracted
DQS45 leaf" are judged with the drawn leaf in the bench. They are from the sign-off run that `.ci/run`
made in a fresh clone of commit 7119302 (lanes on the codes that the logic found on each corner's model,
153 bits sent). The worst figure over the corners is given, with its corner, and the model's figures are
estimates from the model. The sign-off run of e3ee7c2, with the smaller logic, ended SIGNOFF OPEN with 48
of 57 items met, the same 9 open items failing (the five flow rows, the code-change displacement, the
two strobe mismatch rows and the sampler's resolve time), and SIGNOFF PASS on the DQS45 configuration.
Its figures are in the datasheet.

| Row of the specification | Limit | Worst figure | Where |
|---|---|---|---|
| PRBS7 errors, long route, 0.3 UI skew, codes from the logic on the model | 0 | 0 in 128 bits (136 at tt) | every corner |
| PRBS7 errors, short route, 0.3 UI skew, codes from the logic on the model | 0 | 0 in 128 bits (136 at tt and fast) | every corner |
| Long-route eye height at the sampler input | at least 150 mV | 310.8 mV, extracted DQS45 leaf | slow |
| Long-route eye width at the sampler input | at least 0.55 UI | 0.884 UI, extracted DQS45 leaf | slow |
| Sampling point from the eye centre, after training | at most 50 ps | 4.9 ps (short route 7.6 ps at slow) | tt, long route |
| Energy per DQ pin, strobe path shared by 16 | at most 3.6 pJ/bit | 3.10 pJ/bit | tt, long route |
| Model against transistors, long-route eye width | at most 20 % | 4.8 % | tt |
| DQS45 edge from the DQS0-DQS90 midpoint | at most 30 ps | 1.15 ps extracted DQS45 leaf (`signoff/dqs45.toml` and the lane's `dqs45` bench), 16.0 ps over 16 mismatch samples | fast, tt |
| Delay-line step | at most 14 ps | 12.7 ps, 9.9 ps over 16 samples | slow, tt |
| Delay-line range | at least 400 ps | 424 ps | fast |
| Delay-line smallest step (monotonic) | at least 0 ps | 4.8 ps | fast |
| DQ driver return loss, strong and weak code | at least 10 dB | 16.5 dB and 16.3 dB | fast, slow |
| Insertion loss, long and short route at 1.28 GHz | 3 and 1 dB, each +-0.15 dB | 2.998 and 1.000 dB | channel model |
| Near-end coupling, long and short route | -25 +-1 dB | -24.997 and -24.989 dB | channel model |
| Model eye width, long route | at least 0.55 UI | 0.850 UI | slow, model |
| Timing margin at 1e-12 (stretch), at 2 mV rms noise and 2 ps rms jitter | at least 0.25 UI | 0.277 UI | slow, model estimate |
| Untrimmed sampler offset (stretch) | at most 30 mV | 18.9 mV over 30 samples | tt |
| Logic training, beyond-reach cases, reset | 0 failures, at least 1 case | 0 failures, 2 cases missed 0, 0 unknowns | logic bench |
| Flow slack and DRC, slow and fast, 5% derate | no negative slack, no violation | not in the sign-off: -0.317 ns of setup slack at slow, +1.314 ns at fast, hold met, 0 route violations, in a run of the flow script on 72edf6d outside it | routed logic |

The own rows hold the repairs of the reviews, all from the same run. The sampler trips at most 0.78 mV
off VREF, its trip levels after a high and a low decision differ by at most 0.31 mV, and one decision
kicks the pad by at most 2.5 mV and VREF, counted for five samplers, by at most 1.9 mV (all at fast).
The deserialiser bench reads no wrong word at any corner, and its worst retime slack is 230 ps at slow.
The DQS45 fine step, from the line table built from bit weights, is at most 3.7 ps (slow), and the lock
ends inside the code range at CCW 6, 33 and 55, both on the extracted leaf. The delay line's sigma at
code 32 is 4.7 ps over 16 samples, and the sampler's aperture-delay sigma is 0.9 ps over 30. The strobe
receiver's duty and I-to-Q errors are under 1.3 ps at every corner through the long route. The lane's
DQS45 error at the sampler clock pins is at most 4.0 ps (short route, slow), and VREF moves by at most
1.77 mV over the compared bits (long route, fast). Open, and listed in `signoff/pending`: the
code-change displacement (1.09 steps at fast), the sampler's resolve time (453 ps at slow), the strobe
mismatch rows (77 ps) and the lane bench's CPU (18.6 minutes at tt).

At tt the long-route eye is 327.5 mV high and 0.941 UI wide with the aggressor a quarter UI after the
victim. The slow eye, folded at each clock pin crossing plus the aperture delay, is in
[doc/eye_long_slow.png](doc/eye_long_slow.png), drawn by `measure/plot_eye.py` from the waves of that
run's slow long-route lane, with the supply, start and aperture that the lane printed. The routes' loss
and coupling are in [doc/channel_loss.png](doc/channel_loss.png). A lane of 128 compared bits shows that
the lane carries data at each corner. It proves no low error rate, and ngspice's devices are silent in
transient.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, registers, operating conditions,
training time, area and every corner's figures for both routes and both strength codes. Its tables are
written by `make datasheet-doc` from the sign-off run of e3ee7c2 and from the weak code's lanes, which
`make datasheet` runs outside CI. Those were run on 2b39006, before the logic was made smaller, at every
corner, on the schematic with the extracted DQS45 leaf. They compared 128 to 136 bits on each route with no error, the long-route eye at slow was
272.7 mV and 0.874 UI, and the energy was 3.05 pJ/bit at tt and 3.89 at fast (the specification's limit of
3.6 is at the typical corner). The logic's routed area reads not run there, because the flow bench is not
in the sign-off. The model's bathtub at slow is in
[doc/bathtub_long_slow.png](doc/bathtub_long_slow.png) and a training trace of the logic bench in
[doc/training_trace.png](doc/training_trace.png), both drawn by `make plots` from the run of e3ee7c2.

## Drawn block

The DQS45 delay pair and replica (`dqs45_lines`: the half line and the two replica lines, 438 transistors)
are drawn in Magic by `layout/dqs45_lines.tcl` with the kit's device generators, one line cell placed
three times. The rest of the DQS45 block (`dqs45_phases`: fixed paths, arbiter, flop, phase buffers) stays
a schematic leaf, and `spice/dqs45.spice` joins the two. `signoff/dqs45.toml` holds the drawn leaf to zero
DRC errors in the kit's deck, an LVS match, and the specification's DQS45 limit on its extracted netlist
at every corner; every bench of `signoff/lane.toml`, the lanes included, simulates the extracted leaf.
The leaf is 190.2 x 16.1 um (3,067.9 um2, signoff's area figure in the sign-off run of 3207865). Its
extracted wiring puts 8.8 to 9.1 fF on each loaded node of a line, 1.9 fF on the third stage's input and
1.3 to 1.9 fF on the outputs (`make extract` on 3207865). On the `dqs45` bench the extracted leaf locks at
CCW 6, 33 and 55 at slow, tt and fast with a DQS45 error of 0.75, 0.10 and 1.15 ps (the sign-off run of
f265149, whose dqs45 bench aims its search at the replica gap's zero; 0.95, 0.13 and 1.01 ps with the
bisecting search in the run of 3207865); its schematic, without the wiring, locks
about 17 codes higher (3.02, 0.67 and 4.12 ps, and at the end of the range at fast; `signoff sim
signoff/dqs45.toml dqs45 --schematic` on bb0b609's circuits). A trim capacitor of five units on each fixed path centres the lock on the
drawn lines. Over 16 mismatch samples at tt the error reaches 16.0 ps against 8.1 ps with the schematic
leaf before the trim; the cause of the rise is not isolated. [doc/layout.rst](doc/layout.rst) has the drawing, the figures and the runs that made them,
and [doc/layout_dqs45.png](doc/layout_dqs45.png) the picture.

## Cost of the sign-off

Every bench makes the block runs that it uses in its own folder, and no bench reads another's. `make
cost` times each bench of `signoff/lane.toml` once at tt with `signoff sim` and scales it by its runs in
one sign-off: its corners, the mismatch samples of its rows and the reruns of its faults. The table is
its output on commit 279ebe2, measured with two benches at a time beside a whole `.ci/run` on 8 cores,
with the layout, the tests and the `signoff/dqs45.toml` run as CI runs them.

| Bench | CPU s a run at tt | Runs in CI | CPU minutes |
|---|---|---|---|
| lane_short | 897 | 3 | 44.8 |
| lane_long | 888 | 3 | 44.4 |
| dcdl | 53 | 22 (3 corners, 16 samples, 3 under the fault) | 19.4 |
| model | 176 | 6 (3 corners, 3 under the model fault) | 17.6 |
| dqs45 | 37 | 19 (3 corners, 16 samples) | 11.6 |
| dcdl_switch | 181 | 3 | 9.1 |
| deser | 139 | 3 | 7.0 |
| sampler | 11 | 33 (3 corners, 30 samples) | 6.2 |
| logic | 160 | 2 (once, once under the fault) | 5.3 |
| dqs45_table | 79 | 3 | 4.0 |
| strobe | 9 | 19 (3 corners, 16 samples) | 2.8 |
| driver, channel, layout | | | 0.9 |
| tests (pytest) | 53 | 1 | 0.9 |
| `signoff run signoff/dqs45.toml` | 129 | 1 | 2.1 |
| flow (reserved) | | | 20.0 |
| total | | | 196.1 |

A lane bench at tt spends about 2.6 CPU minutes on its block runs for the model, a few seconds on the
model and the training, and about 12 minutes on 153 bits of transistor lane at 43.6 timepoints a bit, for
2,274 PSP transistors at a 10 ps maximum step. In the sign-off run of 279ebe2 the `lane_long` bench at tt
took 14.6 CPU minutes, 2.64 of them block runs, and the lane 4.64 CPU seconds a bit. In a `model` bench
at tt on the same commit, run alone, the block runs took 2.20 CPU minutes: the DQS45 weights 51 CPU s,
the strobe path 42, the pulse deck 12, the delay-line weights 10, the sampler offsets 8 and the aperture
8. Each corner pays them three times, in `model`, `lane_long` and `lane_short`, and three more under the
model fault.

The whole `.ci/run` of e3ee7c2, with the smaller logic, timed with `/usr/bin/time` in a fresh clone alone
on the machine, took 170 CPU minutes of user and system time and 27 minutes on 8 cores, 190 with the
flow's 20. Its `lane_long` bench took 14.9 CPU minutes at tt, the lane 4.49 CPU seconds a bit, and the
lane benches' block runs 2.94 to 3.29 CPU minutes (3.28 and 3.18 at tt), against 2.20 for the `model`
bench's block runs run alone on 279ebe2. The flow itself, outside the sign-off, took 34 CPU minutes in
its run of 72edf6d ([doc/flow.rst](doc/flow.rst)), so the 20 reserved for it do not hold it yet.

The whole `.ci/run` of efdd737, timed with `/usr/bin/time` in a fresh clone alone on the machine, took
175 CPU minutes of user and system time and 28 minutes on 8 cores, 195 with the flow's 20. In that run
the `lane_long` bench took 15.0 CPU minutes at tt, at its limit, the lane 4.73 CPU seconds a bit, and
the lane benches' block runs 2.73 to 3.05 CPU minutes (2.79 and 3.01 at tt). The `.ci/run` of d65240d,
with the pulse deck started from its operating point, took 166 CPU minutes and gave 14.8 for the lane
bench. Both figures move by several percent with the load on the machine.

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
mismatch samples. `make logic` runs the logic bench. Runs land under `build/signoff/`. `make flow` takes the logic
through the kit's stock OpenROAD flow outside the sign-off, in `build/flow`. It routes with no violation
but takes 34 CPU minutes and misses setup at slow by 0.32 ns ([doc/flow.rst](doc/flow.rst)).

These targets run studies outside the sign-off, each recorded in [doc/studies.rst](doc/studies.rst):

| Target | What it runs |
|---|---|
| `make step-study` | the lane at 1, 5, 8, 10 and 12 ps of maximum step, compared on the sampling-clock and DQ crossings |
| `make aggressor-sweep` | short lanes with the aggressor at 0, 0.25, 0.5 and 0.75 UI from the victim's launch |
| `make lane-words` | two short lanes with DCW early and late, written as the logic bench's replay table |
| `make crossed` | the block benches at the crossed corners of `studies/crossed.toml` |
| `make model-cases` | the block benches at tt, slow and fast, written as the logic bench's model parameters |
| `make cost` | every bench of the sign-off once at tt, timed and scaled by its runs in CI (`build/cost/table.md`) |
| `make table-study` | the DQS45 and delay-line tables from weights against their 64-code sweeps at tt, slow and fast, with the codes that the logic trains on each |

## How the lane runs

`scripts/lane.tcl` serves the benches `lane_long`, `lane_short` and `model`. At the corner that `signoff`
gives it, and in its own run folder, it makes every block run that the model reads: `sampler_aperture`
(the sampler's aperture delay for both data steps), `sampler_offsets` (one seeded mismatch run of the
pin's five samplers), `dqs45_weights` (the DQS45 block at code 0 beside copies of its drawn lines at
their bit codes, code 63 and one check code), `dcdl_weights` (the delay line at its segment codes, bit codes and
check codes), `pulse` (edge responses of the transistor driver, route and pads) and `strobe_delay` (the
strobe path from the pads to one pin's sampler clock pins, at the lock code of the DQS45 table). The
`strobe_delay` deck wires the strobe path and the pin's delay lines itself, with the code and CCW
registers, the word-clock divider and the samplers reduced to the inverter on each clock input and a
capacitor for the gates behind it. A change to the wiring of `spice/strobe_path.spice` or
`spice/rx_slice.spice` must be made in that deck too, and `tests/test_block_decks.py` fails until it is. No bench
reads another bench's runs, and each bench counts only its own CPU. `python3 -m model.extract` builds the
64-code tables from the weights, fails when a check code lies outside its tolerance, and turns the runs
into the corner's parameters. `python3 -m model.eye` gives the model's eye, timing margin and budget. The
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
step. The first 28 bits are start-up, which leaves at least 128 compared bits. `measure/lane.py` reads the deserialiser's words at the 320 MHz word clock, finds the
latency, and counts errors over every compared bit. It folds the eye at the sampler input on each data
clock pin's crossing plus the sampler's aperture delay, which is where the sampler decides, and takes
energy per bit from the supply currents with the strobe path shared by 16 pins. It also prints the DQS45
error at the sampler clock pins, the measured DQS45 instant against the DQ crossing beside the model's
prediction, VREF averaged over the first and the last compared cycle, and the cost figures.

## Logic and model

The slice logic is in `rtl/` and is described in [rtl/README.md](rtl/README.md), with its ports,
registers, states and failure causes. It is about 20,000 cells in the stock flow. The sequencer ranks
the pins' positions one pin at a time through a shared multiplier, each pin's checker compares its words
with the pin's own PRBS7 copy, and every long computation is split over registered cycles, so training
took up to 1,888 cycles in the logic bench of the sign-off run of e3ee7c2 (RTL in Icarus on the model). Its bench (`python3 -m logic.bench`) is cocotb on Icarus around the
model's plant, with the model parameters of `tests/cases/model_*.json` (made by `make model-cases`). It
trains 16 pins from every divider start state, checks reach at 4.4 and 4.6 UI, drift and a rail hop after
DONE, the dead band at lock, an idle burst, a stopped strobe, injected errors, the replay of the lane's
words, and a reset test that fails on any unknown output.

The model is in `model/`. `model/pda.py` takes the worst-case eye by peak-distortion analysis of the
rising and falling edge responses and the aggressor's crosstalk. `model/eye.py` adds the sampling-centre
budget, each term from the corner's block runs or, where the term is not measured yet, an allowance that
is named as one. The timing margin at 1e-12 is an estimate at 2 mV rms noise and 2 ps rms jitter.
`model/plant.py` serves the logic bench cycle by cycle: it superposes the edge responses for the bits sent
and decides every sampler, edge and data alike, at its clock pin crossing plus its aperture delay.

## Known limits

The figures below are from the schematic with the extracted DQS45 leaf, in the sign-off run of 7119302
unless another run is named.

- The sampler resolves 10 mV in 453 ps at slow against 250 ps, after the attempts recorded in
  [doc/failures.rst](doc/failures.rst). The deserialiser's retime slack holds with it. Its static
  preamplifiers draw 1.9 mW for the five samplers at tt, which brought the energy from 2.53 to
  3.10 pJ/bit against 3.6.
- The strobe receiver meets its duty and I-to-Q rows at every corner, but with the kit's mismatch 16
  samples give up to 77 ps, against 10 ps. This is the largest open term of the sampling-centre budget.
- An edge in flight when DCW changes lands about one step from both codes' delays, against half a step.
- The VREF capacitor is twice its former size, and the lane's VREF drift over the compared bits rose from
  0.64 to 1.77 mV at fast, against 2 mV.
- The sign-off took 175 CPU minutes in the `.ci/run` of efdd737, and `make cost` adds up to 196.1 with
  the flow's 20 reserved (see "Cost of the sign-off"). The lane bench sits at its 15 CPU minutes, and a
  lane bench's block runs at about 3.
- The stock flow routes the slice logic (22,543 cells) with no violation, but takes 34 CPU minutes
  against the 20 that CI has for it and misses setup at slow by 0.32 ns, on the register read's
  selection across the 16 pins, so its bench is not in the sign-off ([doc/flow.rst](doc/flow.rst)).
  The logic must come to about 8,000 cells before the flow fits, and the 16 skew filters are its
  largest part.
- In the weak code the stack nodes of the driver's boost legs float, so their voltage depends on how a
  run starts. In the `pulse` deck a supply ramp left one at 1.03 V where the operating point puts it at
  0.41 V, which moved the weak code's samples by up to 0.7 mV (scratch runs at slow on b630977).
- ngspice 45 in batch mode exits with status 0 after `quit 1`. A deck that stops on a failed measure
  is still caught, because its figures are missing and the script or `signoff` fails on that.
- The five delay lines draw about 5 mW a pin at tt, five times the first lines, because their delay spread
  at code 32 needed 0.2 um channels and wider stages.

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
| `flow/` | the stock OpenROAD flow script for the logic and its report reader |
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
