"""Bench cases of the slice logic around the model"""

import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

from model.corner import load
from model.eye import lock_ccw
from model.plant import Slice

from . import LogicError
from .figures import code_changes, changes_per_10us, worst_magnitude
from .harness import (CAUSES, CHECK, CLEAR, CONTROL, COUNT, CYCLE_S, DELAY, DONE, ERRORS, FAIL,
                      HOPS, PIN, PINS, QUARTER_PS, STATES, TRACK, TRAIN, UI_S, Bench, hold_in_reset,
                      record, spread_skews, ui_in_codes)
from .words import prbs7_word_index
from .trace import write_trace
from .words import read_words

ROOT = Path(os.environ.get("LOGIC_ROOT", Path(__file__).resolve().parent.parent))
CASES = ROOT / "tests" / "cases"
CENTRE_LIMIT_S = 50e-12
SETTLE_CYCLES = 128
DATA_CYCLES = 64
REACH_INSIDE_UI = 2.4
REACH_BEYOND_UI = 4.6
END_PLUS_UI = 2.4
END_MINUS_UI = -3.0
END_DELAYS = [1, 7]
REACH_PIN_PLUS = 5
REACH_PIN_MINUS = 10
TRACE_NAME = "training_trace.txt"
HOP_LATENCIES = (1, 2, 3)
HOP_BITS = (0, 5, 10, 15)
SPREAD_SLOW_UI = 2.25
DRIFT_SLOW_DCW = 36
DRIFT_SLOW_SPAN_UI = 0.1
DRIFT_SLOW_S = -100e-12
DRIFT_SLOW_CYCLES = 3200


def corner(name):
    return load(str(CASES / f"model_{name}.json"))


def run_folder():
    """Folder of this bench run, or the build folder when the bench runs outside signoff."""
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else Path(os.environ["LOGIC_RESULTS"]).parent


def say(message):
    cocotb.log.info(message)


def describe(outcome):
    state, cause, pin, cycles = outcome
    return f"{STATES.get(state, state)} cause {CAUSES.get(cause, cause)} pin {pin} after {cycles} cycles"


async def start(dut, parameters, skews, start_state=0, seed=1, **latency):
    plant = Slice(corner(parameters), skews, seed=seed, start_state=start_state, route="long",
                  handover="measured", **latency)
    bench = Bench(dut, plant)
    await bench.reset()
    return bench, ui_in_codes(plant)


def worst_centre(bench):
    ccw, dcws = bench.codes()
    return worst_magnitude([bench.plant.sampling_error_s(pin, ccw, dcws[pin]) for pin in range(PINS)])


async def record_words(bench, cycles, during=None):
    """Data words of every cycle, and the (cycle, pin) words that a hop leaves unchecked."""
    rows = []
    skip = set()
    previous = bench.codes()[1]
    for step in range(cycles):
        if during is not None:
            during(step)
        await bench.cycle()
        dcws = bench.codes()[1]
        for pin in range(PINS):
            if abs(dcws[pin] - previous[pin]) > 1:
                # The landing word reaches the data register a cycle after it is taken
                first = len(rows) + bench.hop_word + 1
                skip.update((first + offset, pin) for offset in range(2))
        previous = dcws
        rows.append(bench.data_words())
    return rows, skip


async def data_check(bench, cycles=DATA_CYCLES):
    """Pins whose data word is not the PRBS7 word that the median pin carries, in any cycle.

    Every pin carries the same PRBS7, so aligned words of the same UIs are equal, and each must be
    a 16-bit window of the sequence that advances by 16 bits a cycle. The two words that the logic
    leaves unchecked at a hop are left out.
    """
    return check_words(*await record_words(bench, cycles))


async def judge_pins(bench, outcome):
    """Pins that did not lock and pass PRBS7 and the data check after a settle time."""
    if outcome[0] != DONE:
        return PINS, {}
    await bench.run(SETTLE_CYCLES)
    flags = await bench.error_flags()
    wrong = await data_check(bench)
    ccw, dcws = bench.codes()
    centres = [bench.plant.sampling_error_s(pin, ccw, dcws[pin]) for pin in range(PINS)]
    failed = sum(1 for pin in range(PINS)
                 if flags[pin] or pin in wrong or abs(centres[pin]) > CENTRE_LIMIT_S)
    detail = {"error_flags": flags, "data_wrong": wrong, "ccw": ccw, "dcw": dcws,
              "worst_centre_ps": worst_magnitude(centres) * 1e12}
    return failed, detail


async def passing_case(dut, name, skews, parameters="tt", start_state=0, start_code=32,
                       trace=False, after=None):
    bench, ui_codes = await start(dut, parameters, skews, start_state)
    rows = []
    if trace:
        bench.watch = lambda b, ccw, dcws: rows.append((b.cycles, b.status()[0], ccw, dcws))
    outcome = await bench.train(ui_codes, start_code=start_code)
    failed, detail = await judge_pins(bench, outcome)
    bench.watch = None
    if after is not None and outcome[0] == DONE:
        extra = await after(bench)
        failed = max(failed, extra.pop("failed", 0))
        detail.update(extra)
    say(f"{name}: {describe(outcome)}, {failed} pins failed, {detail}")
    record({"name": name, "kind": "pass", "failed_pins": failed, "train_cycles": outcome[3],
            "state": outcome[0], "cause": outcome[1], "pin": outcome[2], **detail})

    # Write the trace after the record, so that a trace that cannot be written costs no result
    if trace:
        path = write_trace(run_folder() / TRACE_NAME, rows,
                           f"case {name} of the logic bench, RTL on Icarus around the model plant "
                           f"of model_{parameters}.json")
        say(f"{name}: {len(rows)} cycles traced in {path}")
    return bench, outcome, failed


# Every divider start state at 0.3 UI of spread
@cocotb.test()
@cocotb.parametrize(start_state=list(range(8)))
async def start_state(dut, start_state):
    await passing_case(dut, f"start_state_{start_state}", spread_skews(start_state), "tt",
                       start_state, trace=start_state == 0)


# Skew at the edge of reach, with the data of pins at both ends checked
@cocotb.test()
@cocotb.parametrize(skew=[REACH_INSIDE_UI, -REACH_INSIDE_UI])
async def reach_inside(dut, skew):
    pin = REACH_PIN_PLUS if skew > 0 else REACH_PIN_MINUS
    skews = spread_skews(11)
    skews[pin] = skew
    await passing_case(dut, f"reach_inside_{skew:+.1f}", skews)


@cocotb.test()
async def reach_both_ends(dut):
    skews = spread_skews(13)
    skews[REACH_PIN_PLUS] = END_PLUS_UI
    skews[REACH_PIN_MINUS] = END_MINUS_UI

    # Check that the two pins sit at the ends of the alignment delay's range
    async def delays(bench):
        found = [await bench.pin_register(pin, DELAY) for pin in (REACH_PIN_PLUS, REACH_PIN_MINUS)]
        return {"end_delays": found, "failed": int(found != END_DELAYS)}

    await passing_case(dut, "reach_both_ends", skews, after=delays)


@cocotb.test()
@cocotb.parametrize(skew=[REACH_BEYOND_UI, -REACH_BEYOND_UI])
async def reach_beyond(dut, skew):
    pin = REACH_PIN_PLUS if skew > 0 else REACH_PIN_MINUS
    skews = spread_skews(11)
    skews[pin] = skew
    bench, ui_codes = await start(dut, "tt", skews)
    outcome = await bench.train(ui_codes)
    reported = outcome[0] == FAIL and outcome[1] == 4 and outcome[2] == pin
    say(f"reach_beyond_{skew:+.1f}: {describe(outcome)}, expected reach on pin {pin}: "
        f"{'reported' if reported else 'MISSED'}")
    record({"name": f"reach_beyond_{skew:+.1f}", "kind": "unreachable", "reported": reported,
            "state": outcome[0], "cause": outcome[1], "pin": outcome[2]})


# Strobe delay drifting after DONE
async def track_drift(bench, outcome, extra_s, ramp_cycles):
    """Ramp the strobe path's extra delay to extra_s over ramp_cycles while the logic tracks, hold
    it as long again, and return the worst sampling point from the eye centre, 0 without DONE."""
    worst = 0.0
    if outcome[0] == DONE:
        await bench.write(CONTROL, TRAIN | TRACK | COUNT | CLEAR)
        for step in range(2 * ramp_cycles):
            bench.plant.strobe_extra_s = extra_s * (min(step, ramp_cycles) / ramp_cycles)
            await bench.cycle()
            if step % 8 == 0:
                worst = max(worst, abs(worst_centre(bench)))
    return worst


@cocotb.test()
async def drift(dut):
    skews = spread_skews(21)
    bench, ui_codes = await start(dut, "tt", skews)
    outcome = await bench.train(ui_codes)
    start_codes = bench.codes()[1]
    worst = await track_drift(bench, outcome, 100e-12, int(round(20e-6 / CYCLE_S)))
    failed, detail = await judge_pins(bench, outcome)
    if worst > CENTRE_LIMIT_S:
        failed = PINS if failed == 0 else failed
    moved = [after - before for before, after in zip(start_codes, bench.codes()[1])]
    say(f"drift: {describe(outcome)}, worst centre {worst * 1e12:.1f} ps, codes moved {moved}, "
        f"{failed} pins failed")
    figures = {"drift_worst_centre_ps": round(worst * 1e12, 1)} if outcome[0] == DONE else {}
    record({"name": "drift", "kind": "pass", "failed_pins": failed, "train_cycles": outcome[3],
            "figures": figures, **detail})


# Slow corner, where the word change moves furthest with DCW against the logic's capturing edges
@cocotb.test()
async def spread_slow(dut):
    await passing_case(dut, "spread_slow", spread_skews(81, SPREAD_SLOW_UI / 2), "slow")


@cocotb.test()
async def drift_slow(dut):
    # Place the pins' eye centres at DCW 36, so that the strobe moving earlier walks them up
    probe = Slice(corner("slow"), [0.0] * PINS, seed=1, start_state=0, route="long", handover="measured")
    base = probe.sampling_error_s(0, lock_ccw(probe.corner), DRIFT_SLOW_DCW) / UI_S
    skews = [base + value for value in spread_skews(91, DRIFT_SLOW_SPAN_UI / 2)]
    bench, ui_codes = await start(dut, "slow", skews)
    outcome = await bench.train(ui_codes)
    trained = bench.codes()[1]
    worst = await track_drift(bench, outcome, DRIFT_SLOW_S, DRIFT_SLOW_CYCLES)
    failed, detail = await judge_pins(bench, outcome)
    if worst > CENTRE_LIMIT_S:
        failed = PINS if failed == 0 else failed
    centre = round(worst * 1e12, 1) if outcome[0] == DONE else None
    say(f"drift_slow: {describe(outcome)}, trained DCW {trained}, DCW at the end {bench.codes()[1]}, "
        f"worst centre while tracking {centre} ps, {failed} pins failed, {detail}")
    record({"name": "drift_slow", "kind": "pass", "failed_pins": failed, "train_cycles": outcome[3],
            "state": outcome[0], "cause": outcome[1], "pin": outcome[2], "trained_dcw": trained,
            "drift_worst_centre_ps": centre, **detail})


# A pin near the bottom rail hops one UI while the strobe path slows
# The new code reaches the samplers in the first to third word taken after the logic drives it, at a
# bit of each strobe group and each position in a group, and the logic is told the word.
HOP_RAMP_S = 10e-6


@cocotb.test()
@cocotb.parametrize(latency=list(HOP_LATENCIES), bit=list(HOP_BITS))
async def rail_hop(dut, latency, bit):
    name = f"rail_hop_{latency}_{bit}"
    fast = corner("fast")
    probe = Slice(fast, [0.0] * PINS, seed=1, start_state=0, route="long", handover="measured")
    ui_codes = ui_in_codes(probe)
    step_s = UI_S / ui_codes

    # Place pin 0's eye centre 0.2 of a step below code 4, the other pins later
    shift = probe.sampling_error_s(0, 32, 4) - 0.2 * step_s
    base = shift / UI_S
    skews = [base] + [base + value for value in np.linspace(0.02, 0.3, PINS - 1)]
    bench, _ = await start(dut, "fast", skews, dcw_latency=latency, dcw_bit=bit)

    # Start DCW at 20 so that pin 0 locks near code 4 and not on the crossing one UI above it
    # The word in which the plant lands the code is the latency in words
    outcome = await bench.train(ui_codes, start_code=20, hop_word=latency)
    trained = bench.codes()[1][0]
    worst = 0.0
    ramp_cycles = int(round(HOP_RAMP_S / CYCLE_S))
    hops = 0
    pin_hops = 0
    counted = None
    wrong = []
    if outcome[0] == DONE:
        await bench.write(PIN, 0)
        await bench.write(CONTROL, TRAIN | TRACK | COUNT | CLEAR)
        def ramp(step):
            bench.plant.strobe_extra_s = 80e-12 * min(step, ramp_cycles) / ramp_cycles

        def watch(b, ccw, dcws):
            nonlocal worst, pin_hops, previous
            worst = max(worst, abs(b.plant.sampling_error_s(0, ccw, dcws[0])))
            pin_hops += abs(dcws[0] - previous) > 1
            previous = dcws[0]

        previous = bench.codes()[1][0]
        bench.watch = watch
        words, skip = await record_words(bench, ramp_cycles + 256, during=ramp)
        bench.watch = None
        wrong = check_words(words, skip)
        hops = await bench.read(HOPS)
        counted = await bench.read(ERRORS)
    failed, detail = await judge_pins(bench, outcome)
    if worst > CENTRE_LIMIT_S or trained > 8 or pin_hops == 0 or counted != 0 or wrong:
        failed = max(failed, 1)
    say(f"{name}: {describe(outcome)}, pin 0 trained at code {trained}, worst centre "
        f"{worst * 1e12:.1f} ps, pin 0 hopped {pin_hops} times, hops earlier {hops & 255} later "
        f"{hops >> 8}, bit errors counted on pin 0 {counted}, pins with wrong data {wrong}, "
        f"{failed} pins failed")
    figures = {}
    if outcome[0] == DONE and latency == HOP_LATENCIES[0] and bit == HOP_BITS[-1]:
        figures = {"rail_hop_trained_code": trained,
                   "rail_hop_worst_centre_ps": round(worst * 1e12, 1),
                   "rail_hop_pin_hops": pin_hops}
    record({"name": name, "kind": "pass", "failed_pins": failed, "train_cycles": outcome[3],
            "figures": figures, "hop_errors": counted, "hop_data_wrong": wrong, **detail})


def check_words(rows, skip=()):
    """Pins whose data word differs from the median pin's or from the PRBS7, over recorded cycles."""
    wrong = set()
    previous = None
    for cycle, words in enumerate(rows):
        reference = sorted(words)[PINS // 2]
        index = prbs7_word_index(reference)
        for pin, word in enumerate(words):
            if (cycle, pin) not in skip and (word != reference or index is None):
                wrong.add(pin)
        if index is not None and previous is not None and index != (previous + 16) % 127:
            wrong.update(range(PINS))
        previous = index
    return sorted(wrong)


# Code changes at lock, on the model's votes and on balanced votes
@cocotb.test()
async def balanced_votes(dut):
    bench, ui_codes = await start(dut, "tt", spread_skews(31))
    outcome = await bench.train(ui_codes)
    span = int(round(20e-6 / CYCLE_S))
    model_rate = balanced_rate = None
    if outcome[0] == DONE:
        history = []
        bench.watch = lambda b, ccw, dcws: history.append(dcws)
        await bench.run(span)
        model_rate = changes_per_10us(code_changes(history), span, PINS, CYCLE_S)
        history.clear()
        generator = np.random.default_rng(5)

        def balanced(words):
            edges = generator.integers(0, 4, size=(PINS, 2))
            return [(qa, int(edges[pin, 0]), qb, int(edges[pin, 1]))
                    for pin, (qa, _, qb, _) in enumerate(words)]

        bench.edge_override = balanced
        await bench.run(span)
        balanced_rate = changes_per_10us(code_changes(history), span, PINS, CYCLE_S)
        bench.edge_override = None
        bench.watch = None
    failed, detail = await judge_pins(bench, outcome)
    say(f"balanced_votes: {describe(outcome)}, DCW changes per pin per 10 us: model votes "
        f"{model_rate}, balanced votes {balanced_rate}")
    figures = {}
    if balanced_rate is not None:
        figures = {"dcw_changes_per_10us": round(balanced_rate, 3),
                   "dcw_changes_per_10us_model": round(model_rate, 3)}
    record({"name": "balanced_votes", "kind": "pass", "failed_pins": failed,
            "train_cycles": outcome[3], "figures": figures, **detail})


# DQ idle, then a burst
@cocotb.test()
async def idle_burst(dut):
    bench, ui_codes = await start(dut, "tt", spread_skews(41))
    outcome = await bench.train(ui_codes)
    changes = None
    burst_errors = None
    if outcome[0] == DONE:
        await bench.write(CONTROL, TRAIN | TRACK)
        before = bench.codes()
        bench.plant.idle = True
        bench.plant.strobe_extra_s = 30e-12
        history = []
        bench.watch = lambda b, ccw, dcws: history.append(dcws)
        await bench.run(int(round(10e-6 / CYCLE_S)))
        bench.watch = None
        changes = code_changes([before[1]] + history)
        bench.plant.idle = False
        bench.plant.strobe_extra_s = 0.0
        await bench.run(8)
        await bench.write(CONTROL, TRAIN | TRACK | COUNT | CLEAR)
        await bench.run(512)
        burst_errors = sum(await bench.error_flags())
    failed, detail = await judge_pins(bench, outcome)
    if changes != 0 or burst_errors != 0:
        failed = max(failed, 1)
    say(f"idle_burst: {describe(outcome)}, code changes while idle {changes}, burst errors "
        f"{burst_errors}, {failed} pins failed")
    record({"name": "idle_burst", "kind": "pass", "failed_pins": failed,
            "train_cycles": outcome[3],
            "figures": {} if changes is None else {"idle_code_changes": changes}, **detail})


# Strobe stopped before training
@cocotb.test()
async def strobe_stopped(dut):
    bench, ui_codes = await start(dut, "tt", spread_skews(51))
    bench.plant.strobe_running = False
    outcome = await bench.train(ui_codes)
    reported = outcome[0] == FAIL and outcome[1] == 1
    say(f"strobe_stopped: {describe(outcome)}, replica time-out "
        f"{'reported' if reported else 'MISSED'}")
    record({"name": "strobe_stopped", "kind": "expect", "missed": not reported,
            "figure": "strobe_stop_missed"})


# DQ idle through training
@cocotb.test()
async def idle_training(dut):
    bench, ui_codes = await start(dut, "tt", spread_skews(71))
    bench.plant.idle = True
    outcome = await bench.train(ui_codes)
    reported = outcome[0] == FAIL and outcome[1] == 2
    say(f"idle_training: {describe(outcome)}, deskew time-out "
        f"{'reported' if reported else 'MISSED'}")
    record({"name": "idle_training", "kind": "expect", "missed": not reported,
            "figure": "deskew_timeout_missed"})


# Injected PRBS errors, in CHECK and after DONE
@cocotb.test()
async def injected_errors(dut):
    bench, ui_codes = await start(dut, "tt", spread_skews(61))
    injected = []

    def inject(b, state):
        if state == CHECK and not injected:
            b.plant.flip(9, 3)
            injected.append(True)

    first = await bench.train(ui_codes, during=inject)
    in_check = first[0] == FAIL and first[1] == 5 and first[2] == 9
    await bench.write(CONTROL, TRACK | COUNT)
    second = await bench.train(ui_codes)
    counted = flags = None
    if second[0] == DONE:
        await bench.run(16)
        await bench.write(PIN, 4)
        await bench.write(CONTROL, TRAIN | TRACK | COUNT | CLEAR)
        bench.plant.flip(4, 5)
        await bench.run(64)
        counted = await bench.read(ERRORS)
        flags = await bench.error_flags()
    after_done = counted == 5 and flags is not None and flags == [int(pin == 4) for pin in range(PINS)]
    say(f"injected_errors: in CHECK {describe(first)} ({'reported' if in_check else 'MISSED'}), "
        f"after DONE counted {counted} on pin 4 with flags {flags} "
        f"({'right' if after_done else 'MISSED'})")
    record({"name": "injected_errors", "kind": "expect", "missed": not (in_check and after_done),
            "figure": "injected_missed"})


# Captured transistor-lane words replayed with DCW early and late
@cocotb.test()
async def lane_words(dut):
    path = CASES / "logic_lane_words.txt"
    misses = 2
    try:
        table = read_words(path)
    except LogicError as error:
        say(f"lane_words: {error}, both sets counted as missed")
        record({"name": "lane_words", "kind": "expect", "missed": True, "figure": "replay_misses",
                "count": misses})
        return
    misses = 0
    for name, words in table.items():
        moved = await replay(dut, words)
        right = moved > 0 if name == "early" else moved < 0
        say(f"lane_words: set {name}, DCW moved {moved:+d}, "
            f"{'right' if right else 'WRONG'} direction")
        misses += 0 if right else 1
    record({"name": "lane_words", "kind": "expect", "missed": misses > 0,
            "figure": "replay_misses", "count": misses})


class ReplayPlant:
    """Plays a word table on every pin, with a replica that locks at CCW 30."""

    def __init__(self, words):
        self.words = words[: len(words) // 2 * 2]
        self.index = 0

    def early(self, ccw):
        return int(ccw < 30)

    def step(self, ccw, dcws):
        first = self.words[self.index % len(self.words)]
        second = self.words[(self.index + 1) % len(self.words)]
        self.index += 2
        return [(first[0], first[1], second[0], second[1])] * PINS


async def replay(dut, words):
    bench = Bench(dut, ReplayPlant(words))
    await bench.reset()
    await bench.write(CONTROL, TRACK)
    await bench.write(CONTROL, TRACK | TRAIN)
    for _ in range(400):
        await bench.cycle()
        if bench.status()[0] != 1:
            break
    before = bench.codes()[1][0]
    await bench.run(max(64, len(words)))
    return bench.codes()[1][0] - before


# Reset leaves no unknown output
@cocotb.test()
async def reset_outputs(dut):
    outputs = ["ccw", "dcw", "strength", "vref_settle", "data", "read_data", "state", "cause", "pin"]
    hold_in_reset(dut)
    await Timer(QUARTER_PS, unit="ps")
    unknown = set()
    for phase in ("in reset", "after release"):
        for _ in range(2):
            dut.clk.value = 1
            await Timer(2 * QUARTER_PS, unit="ps")
            dut.clk.value = 0
            await Timer(2 * QUARTER_PS, unit="ps")
        for name in outputs:
            if not getattr(dut, name).value.is_resolvable:
                unknown.add(name)
                say(f"reset_outputs: {name} is {getattr(dut, name).value} {phase}")
        dut.rst_n.value = 1
    say(f"reset_outputs: {len(unknown)} outputs unknown")
    record({"name": "reset_outputs", "kind": "reset", "unknowns": len(unknown)})
