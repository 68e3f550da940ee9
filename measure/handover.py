"""Word hand-over timing"""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .waves import crossings, read_waves

HALF_CYCLE = 3.125e-9
CCW_SPLIT = HALF_CYCLE / 2
WORD_GAP = 1e-9
LEAST_EDGES = 4
LEAST_WORDS = 2
LEAST_CAPTURES = 4
LEAST_CCW_CAPTURES = 2
LEAST_PARITY_SAMPLES = 4

REGISTER = ("code0", "code1", "code2", "code3", "top1", "top2", "top3")
DATA_BITS = tuple(f"q{index}" for index in range(8))
REQUIRED = ("ck160", "parity", "parity_clock", "capture", "ccw_capture", "dcw0",
            *REGISTER, *DATA_BITS)


@dataclass
class Word:
    code: int
    edge: float
    first: float
    last: float


def picoseconds(seconds):
    return f"{seconds * 1e12:.1f}"


def nanoseconds(seconds):
    return f"{seconds * 1e9:.3f} ns"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.handover",
                                     description="Print the word hand-over figures of one "
                                                 "word_timing run.")
    parser.add_argument("--waves", help="wrdata file of the run (default waves.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="core supply, volts (default $SIGNOFF_VDD)")
    return parser.parse_args(argv)


def resolve_inputs(arguments):
    """Wave file and supply, from the options or else from the sign-off environment."""
    path = arguments.waves
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no --waves given and SIGNOFF_DIR is not set")
        path = os.path.join(folder, "waves.txt")

    text = arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("no --vdd given and SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"vdd must be a voltage in volts, not {text!r}") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"vdd must be a positive voltage, not {text!r}")
    return path, vdd


def latest_edge(edges, times):
    """Index of the latest edge at or before each time, -1 where there is none."""
    return np.searchsorted(edges, times, side="right") - 1


def code_step(waves, level):
    """DCW step time and the first and last code register output move after it."""
    steps = crossings(waves.time, waves["dcw0"], level, "either")
    if steps.size != 1:
        raise MeasureError(f"dcw0 crosses {steps.size} times, not exactly once")
    step = float(steps[0])

    moves = []
    for name in REGISTER:
        times = crossings(waves.time, waves[name], level, "either")
        times = times[times > step]
        if times.size != 1:
            raise MeasureError(f"{name} crosses {times.size} times after the DCW step at "
                               f"{nanoseconds(step)}, not exactly once")
        moves.append(float(times[0]))
    return step, min(moves), max(moves)


def group_changes(waves, level):
    """Crossings of q0 to q7 in groups split at gaps over WORD_GAP, as (times, bits) pairs."""
    times = []
    bits = []
    for bit, name in enumerate(DATA_BITS):
        found = crossings(waves.time, waves[name], level, "either")
        times.append(found)
        bits.append(np.full(found.size, bit))
    times = np.concatenate(times)
    bits = np.concatenate(bits)
    if times.size == 0:
        raise MeasureError("no q line crosses mid-supply")
    order = np.argsort(times, kind="stable")
    times = times[order]
    bits = bits[order]

    breaks = np.flatnonzero(np.diff(times) > WORD_GAP) + 1
    return list(zip(np.split(times, breaks), np.split(bits, breaks)))


def measure_words(waves, level, edges, moved, steady):
    """Code-0 and code-63 words against the ck160 edges, with the groups left out."""
    words = []
    skipped = []
    for times, bits in group_changes(waves, level):
        first = float(times[0])
        last = float(times[-1])

        # Keep groups in which every q line moves exactly once
        if not np.array_equal(np.sort(bits), np.arange(len(DATA_BITS))):
            lines = " ".join(DATA_BITS[bit] for bit in bits)
            skipped.append(f"{nanoseconds(first)} (not a full word: {lines})")
            continue

        # Skip the outputs' power-up move, which comes before the divider runs
        if first < edges[0]:
            skipped.append(f"{nanoseconds(first)} (before the first ck160 edge)")
            continue
        if last < moved:
            code = 0
        elif first > steady:
            code = 63
        else:
            skipped.append(f"{nanoseconds(first)} (during the code step)")
            continue
        edge = float(edges[latest_edge(edges, first)])
        words.append(Word(code, edge, first - edge, last - edge))

    for code in (0, 63):
        count = sum(word.code == code for word in words)
        if count < LEAST_WORDS:
            noun = "word" if count == 1 else "words"
            raise MeasureError(f"{count} full {noun} at DCW {code}, at least {LEAST_WORDS} needed")
    return words, skipped


def unwrap(words):
    """Move the code-63 words a half cycle on if they appear to change earlier than code 0."""
    low = np.mean([word.first for word in words if word.code == 0])
    high = np.mean([word.first for word in words if word.code == 63])
    if high >= low:
        return words, None
    moved = [Word(word.code, word.edge, word.first + HALF_CYCLE, word.last + HALF_CYCLE)
             if word.code == 63 else word for word in words]
    note = (f"DCW 63 words change {picoseconds(low - high)} ps earlier after their edge than "
            f"DCW 0 words, so they have passed a capturing edge and {picoseconds(HALF_CYCLE)} ps "
            f"is added to them")
    return moved, note


def after_edges(waves, name, level, edges, lead=0.0):
    """Falling crossings of a register clock, each from the latest ck160 edge at least lead before it."""
    times = crossings(waves.time, waves[name], level, "falling")
    times = times[times > edges[0] + lead]
    return times - edges[latest_edge(edges, times - lead)]


def parity_margins(waves, level):
    """Distance of each parity_clock rising edge from the nearest parity change around it."""
    samples = crossings(waves.time, waves["parity_clock"], level, "rising")
    changes = crossings(waves.time, waves["parity"], level, "either")
    following = np.searchsorted(changes, samples, side="right")
    inside = (following > 0) & (following < changes.size)
    samples = samples[inside]
    following = following[inside]
    margins = np.minimum(samples - changes[following - 1], changes[following] - samples)
    if margins.size < LEAST_PARITY_SAMPLES:
        raise MeasureError(f"{margins.size} parity_clock rising edges between parity changes, "
                           f"at least {LEAST_PARITY_SAMPLES} needed")
    return margins


def measure(arguments):
    """Every figure and log line of the run, or an error before any is printed."""
    path, vdd = resolve_inputs(arguments)
    waves = read_waves(path, required=REQUIRED)
    level = vdd / 2

    # Find the ck160 edges
    edges = crossings(waves.time, waves["ck160"], level, "either")
    if edges.size < LEAST_EDGES:
        raise MeasureError(f"ck160 crosses {edges.size} times, at least {LEAST_EDGES} needed")

    # Time the code step
    step, earliest_move, settled = code_step(waves, level)

    # Place the words
    words, skipped = measure_words(waves, level, edges, earliest_move, settled + HALF_CYCLE)
    words, note = unwrap(words)
    low = [word for word in words if word.code == 0]
    high = [word for word in words if word.code == 63]
    low_first = min(word.first for word in low)
    low_last = max(word.last for word in low)
    high_first = min(word.first for word in high)
    high_last = max(word.last for word in high)

    # Time the register captures
    # The code register's captures straddle a ck160 edge at slow, so each is counted from the
    # latest edge at least a DQS0 cycle before it.
    captures = after_edges(waves, "capture", level, edges, CCW_SPLIT)
    if captures.size < LEAST_CAPTURES:
        raise MeasureError(f"{captures.size} capture falls after the first ck160 edge, "
                           f"at least {LEAST_CAPTURES} needed")
    ccw = after_edges(waves, "ccw_capture", level, edges)
    early = ccw[ccw < CCW_SPLIT]
    late = ccw[ccw >= CCW_SPLIT]
    for label, group in (("early", early), ("late", late)):
        if group.size < LEAST_CCW_CAPTURES:
            raise MeasureError(f"{group.size} {label} ccw_capture falls (split at "
                               f"{picoseconds(CCW_SPLIT)} ps), at least {LEAST_CCW_CAPTURES} needed")

    # Check the parity sampling
    margins = parity_margins(waves, level)

    figures = [
        f"code_spread_ps = {picoseconds(settled - earliest_move)}",
        f"word_first_dcw0_ps = {picoseconds(low_first)}",
        f"word_last_dcw0_ps = {picoseconds(low_last)}",
        f"word_first_dcw63_ps = {picoseconds(high_first)}",
        f"word_last_dcw63_ps = {picoseconds(high_last)}",
        f"word_change_earliest_ps = {picoseconds(min(low_first, high_first))}",
        f"word_change_latest_ps = {picoseconds(max(low_last, high_last))}",
        f"words_dcw0 = {len(low)}",
        f"words_dcw63 = {len(high)}",
        f"code_capture_earliest_ps = {picoseconds(captures.min())}",
        f"code_capture_latest_ps = {picoseconds(captures.max())}",
        f"ccw_capture_early_ps = {picoseconds(early.max())}",
        f"ccw_capture_late_ps = {picoseconds(late.min())}",
        f"parity_margin_ps = {picoseconds(margins.min())}",
    ]
    log = [f"{edges.size} ck160 edges from {nanoseconds(edges[0])}, crossings at {level:.3f} V",
           f"DCW step at {nanoseconds(step)}, code register outputs move from "
           f"{nanoseconds(earliest_move)} to {nanoseconds(settled)}"]
    log += [f"word at DCW {word.code}: ck160 edge at {nanoseconds(word.edge)}, "
            f"first {picoseconds(word.first)} ps, last {picoseconds(word.last)} ps"
            for word in words]
    if skipped:
        log.append("q crossing groups left out at " + ", ".join(skipped))
    if note:
        log.append(note)
    log.append("code captures after ck160 edge, ps: "
               + ", ".join(picoseconds(value) for value in captures))
    log.append("CCW captures after ck160 edge, ps: "
               + ", ".join(picoseconds(value) for value in ccw))
    log.append("parity margins, ps: " + ", ".join(picoseconds(value) for value in margins))
    return figures, log


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        figures, log = measure(arguments)
    except MeasureError as error:
        print(f"handover: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures + log))
    return 0


if __name__ == "__main__":
    sys.exit(main())
