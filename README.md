# Data slice

This is an HBM-style base-die data slice in IHP SG13G2. It receives one single-ended, unterminated DQ bit
at 2.56 Gb/s (UI = 390.625 ps) and its forwarded differential strobe at 1.28 GHz over a silicon-interposer
route, with a 1.2 V core and a 0.4 V VDDQ. One bit and its strobe are built as transistors. Four
StrongARM-type samplers take DQ directly at the pad at quarter rate, and a fifth samples the bit boundary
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

The table gives the figures of the runs named beside them. Every figure is from the schematic, simulated
with the kit's transistors, junction areas and estimated wire loads. No block has a layout yet.

RESULTS_TABLE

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
DQ crossings at the sampler input. A written rule (`measure/placement.py`) picks the DCW that moves them
onto a crossing, preferring codes near mid-range. The logic that will find both codes on the model is not
built yet, so these two codes stand in for its result.

The lane itself sends 214 bits of PRBS7 (x^7 + x^6 + 1) through the transmitter, the route and the pads,
with 0.3 UI of DQ-to-strobe skew and an aggressor driven from the receiving end. The first 40 bits are
start-up. `measure/lane.py` reads the deserialiser's words at the 320 MHz word clock, finds the latency, and
counts errors over every compared bit. It also folds the eye at the sampler input on the four data sampling
clocks as they arrive at the samplers, and takes energy per bit from the supply currents with the strobe
path shared by 16 pins.

LANE_COST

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
