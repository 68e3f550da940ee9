# Data slice

This is an HBM-style base-die data slice in IHP SG13G2. It receives one single-ended, unterminated DQ bit
at 2.56 Gb/s (UI = 390.625 ps) and its forwarded differential strobe at 1.28 GHz over a silicon-interposer
route, with a 1.2 V core and a 0.4 V VDDQ. One bit and its strobe are built as transistors. Four
dynamic samplers (a PMOS-input integrating stage and a latch) take DQ directly at the pad at quarter rate, and a fifth samples the bit boundary
on a 45-degree strobe phase (DQS45). Its early and late votes move six-bit delay lines in the pin's strobe
phases until DQS45 sits on the DQ crossing, which puts DQS0 to DQS270 at the bit centres. The DQS45 phase
comes from a NAND delay line whose replica is locked to the DQS0-DQS90 span.

```
 transmitter                        route                    receive slice
 d[3:0] -> ser4 -> dq_driver -> pad_esd == DQ ==> pad_esd -+-> sampler x4 (DQS0..270) -+-> deser 4:8 -> q[7:0], e[1:0]
 1010   -> ser4 -> dq_driver x2 -> pads == DQS_t/c ==> pads |   sampler (DQS45, edge) --+      at 320 MHz
                 aggressor (testbench) == NEXT == DQ         vref_ladder -+
 strobe_rx -> iq_divider -> dqs45 -> 5 x dcdl (code_reg) -> sampler clocks
                             +-> clkdiv -> 160 MHz clock and word parity
```

## Results

The figures below come from one `signoff run signoff/lane.toml`, the one that `make test` ran in a fresh
clone of commit 4c4eb94 at the typical, slow and fast corners. Every figure is from the schematic,
simulated with the kit's transistors, junction areas and estimated wire loads. No block has a layout
yet. The worst figure over the corners is given, with its corner.

| Row of the specification | Limit | Worst figure | Where |
|---|---|---|---|
| PRBS7 errors, long route, 0.3 UI skew | 0 | 0 in 176 to 184 bits | every corner |
| PRBS7 errors, short route, 0.3 UI skew | 0 | 0 in 176 bits | every corner |
| Long-route eye height at the sampler input | at least 150 mV | 290.4 mV | slow |
| Long-route eye width at the sampler input | at least 0.55 UI | 0.894 UI | slow |
| Sampling point from the eye centre | at most 50 ps | 16.5 ps | slow, long route |
| Energy per DQ pin, strobe path shared by 16 | at most 3.6 pJ/bit | 1.42 pJ/bit | tt, long route |
| DQS45 edge from the DQS0-DQS90 midpoint | at most 30 ps | 3.4 ps, 8.8 ps over 16 mismatch samples | slow, tt |
| Delay-line step | at most 14 ps | 12.2 ps, 11.6 ps over 16 samples | slow, tt |
| Delay-line range | at least 400 ps | 441.9 ps | fast |
| Delay-line smallest step (monotonic) | at least 0 ps | 6.2 ps | fast |
| DQ driver return loss, strong and weak code | at least 10 dB | 16.5 dB and 16.3 dB | fast, slow |
| Insertion loss, long and short route at 1.28 GHz | 3 and 1 dB, each +-0.15 dB | 2.998 and 1.000 dB | channel model |
| Near-end coupling, long and short route | -25 +-1 dB | -24.997 and -24.989 dB | channel model |
| Untrimmed sampler offset (stretch) | at most 30 mV | 14.8 mV over 30 samples | tt |
| Model eye width, model agreement, timing margin | | not measured, the model is not built | |
| Logic training, reach, reset, flow slack and DRC | | not measured, the logic is not built | |

At tt the long-route eye is 385 mV high and 0.914 UI wide, with the sampling points 9.4 ps from its centre
([doc/eye_long_tt.png](doc/eye_long_tt.png), drawn by `measure/plot_eye.py` from that run's waveforms). The
routes' loss and coupling are in [doc/channel_loss.png](doc/channel_loss.png), drawn by
`channel/plot_loss.py` from the `channel` bench. A lane of 176 compared bits shows that the lane carries
data at each corner. It proves no low error rate, and ngspice's devices are silent in transient.

The project's own rows hold the design-review cases whose parts are built. The deserialiser's worst retime
slack is 188 ps at slow, and the replica search ends at CCW 9, 32 and 50 at slow, tt and fast. The worst
edge displacement while the delay-line code changes is 21.3 ps against an 8.75 ps step, which is still
open. Every item not met or not built stands in `signoff/pending` with its reason.

## Commands

You need the `signoff` command, which is installed on the design machines. It is the project's sign-off
tool: it runs every bench at the typical, slow and fast corners, holds each figure to the specification's
rows, and ends with one verdict line. Only `SIGNOFF PASS` is signed off. While items stand in
`signoff/pending` the run ends `SIGNOFF OPEN`.

Run the long-route lane at the typical corner with

    make lane

and the measurement tests followed by the whole sign-off with

    make test

`make lane CORNER=slow` picks another corner, and `make dcdl`, `make dqs45` and the other bench names run
one block bench. The lane writes its decks, logs and waveforms under `build/signoff/lane.sim.lane_long/`.
`make plots` redraws the PNG files in `doc/` from the last runs.

## How the lane runs

`scripts/lane.tcl` serves the benches `lane_long` and `lane_short`. At the corner that `signoff` gives it,
it first runs the `dqs45` bench, whose replica search gives the code CCW, and the `dcdl` bench, whose code
table it keeps. A short run of the whole lane at DCW 32 then measures where the DQS45 edges land against the
DQ crossings at the sampler input. A written rule (`measure/placement.py`) folds the crossings into one UI,
and picks the DCW that moves the DQS45 edges onto that crossing phase, preferring codes near mid-range. The logic that will find both codes on the model is not
built yet, so these two codes stand in for its result.

The lane itself sends 214 bits of PRBS7 (x^7 + x^6 + 1) through the transmitter, the route and the pads,
with 0.3 UI of DQ-to-strobe skew and an aggressor driven from the receiving end. The first 40 bits are
start-up. `measure/lane.py` reads the deserialiser's words at the 320 MHz word clock, finds the latency, and
counts errors over every compared bit. It also folds the eye at the sampler input on the four data sampling
clocks as they arrive at the samplers, and takes energy per bit from the supply currents with the strobe
path shared by 16 pins.

A lane run costs about 15 CPU seconds a bit (13.2 at slow, 14.7 at tt and 15.3 at fast), for about 2,700
PSP transistors. A corner's lane bench takes about 65 minutes: 4 minutes of block benches, 10 minutes of
placement run and 50 minutes of lane. `signoff` runs the six lanes in parallel with the block benches, and
the whole of `.ci/run` took 75 minutes on 8 cores, of which the lanes took 71. That is well over the
30 minutes that CI aims at, and a machine with fewer cores will take longer.

## Known limits

These were met in the block benches, on the schematic, and are not rows of the specification.

- The strobe receiver and divider hold duty-cycle and I-to-Q error under 1.3 ps at every corner (`make
  strobe`), but with the kit's mismatch on, four samples (`signoff sim signoff/lane.toml strobe --samples 4`)
  gave up to 30 ps of each. The sampling-centre budget allows 5 ps.
- The sampler resolves 10 mV in 291 ps at slow against a 250 ps target (`make sampler CORNER=slow`), its
  offset sigma over the 30 samples of the sign-off run is about 6.8 mV against 5 mV, and five samplers draw
  about 1.3 mW at tt in a scratch run of the sampler bench. The lane's energy still meets its row.
- The delay lines' code-0 delay varies by 6 ps (one sigma) over the 16 mismatch samples of the `dcdl` bench,
  against 5 ps in the budget.
- An edge in flight when the delay-line code changes can land 21 ps from both codes' delays (`dcdl_switch`
  bench in the sign-off run).

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one SPICE subcircuit per block, and the upper levels `tx_slice`, `rx_slice` and `strobe_path` |
| `channel/` | the interposer routes as RLGC ladders, with the pulse check and the loss plot |
| `bench/` | ngspice testbenches of the blocks and the channel |
| `scripts/` | the lane script |
| `measure/` | measurement code of the lane (eye, errors, energy, code placement) |
| `tests/` | measurement tests, their inputs in `tests/cases/`, and deliberate faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the specification's locked rows, and the pending list |
| `doc/` | design review, design failures and plots |

## Tools and packages

The project uses ngspice 45 with the kit's compiled models, Tcl 8.6, Python 3.11 and `signoff`. Python
packages are pinned in `requirements.txt`. `.ci/run` installs them and Debian's `tcl` and `make` where they
are missing, then runs `make test`.
