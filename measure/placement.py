"""Delay-line code placement"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .eye import DATA_CLOCKS
from .waves import crossings, edges, read_waves

CODES = 64
MID_CODE = 32

# Codes closer than this are equally near a crossing
TIE_SECONDS = 1e-15


@dataclass
class Placement:
    code: int
    residual_ps: float


@dataclass
class Spacing:
    first: str
    second: str
    mean: float
    error: float
    count: int


def check_table(table_ps):
    table = np.asarray(table_ps, dtype=float)
    if table.shape != (CODES,):
        raise MeasureError(f"delay-line table must hold {CODES} delays, not {table.size}")
    if not np.all(np.isfinite(table)):
        raise MeasureError("delay-line table holds a value that is not finite")
    return table


def choose_code(table_ps, t45, measured_code, dq_crossings):
    """Code that puts the DQS45 edge nearest a DQ crossing, and its residual.

    The residual is the predicted edge time minus the crossing, so it is positive when the
    edge lands late.
    """
    table = check_table(table_ps)
    if not 0 <= measured_code < CODES:
        raise MeasureError(f"measured code must be 0 to {CODES - 1}, not {measured_code}")
    targets = np.sort(np.asarray(dq_crossings, dtype=float))
    if targets.size == 0:
        raise MeasureError("no DQ crossing to place the DQS45 edge on")

    # Predict the edge at every code
    predicted = t45 + (table - table[measured_code]) * 1e-12

    # Find each prediction's nearest crossing
    after = np.searchsorted(targets, predicted)
    residual_before = predicted - targets[np.clip(after - 1, 0, targets.size - 1)]
    residual_after = predicted - targets[np.clip(after, 0, targets.size - 1)]
    residual = np.where(np.abs(residual_before) <= np.abs(residual_after),
                        residual_before, residual_after)

    # Break ties toward mid-range
    distance = np.abs(residual)
    tied = np.flatnonzero(distance <= distance.min() + TIE_SECONDS)
    code = int(min(tied, key=lambda candidate: (abs(candidate - MID_CODE), candidate)))
    return Placement(code, float(residual[code]) * 1e12)


def fold(times, ui):
    """Times folded into (-UI/2, UI/2] about zero."""
    return np.asarray(times, dtype=float) - ui * np.round(np.asarray(times, dtype=float) / ui)


def circular_mean(times, ui):
    """Mean position of times within one UI, in (-UI/2, UI/2]."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasureError("no times to average")
    phasor = np.mean(np.exp(2j * np.pi * times / ui))
    if abs(phasor) < 0.5:
        raise MeasureError(f"times spread over the UI (phasor {abs(phasor):.2f}), no common phase")
    return float(np.angle(phasor) / (2 * np.pi) * ui)


def place_phase(table_ps, edges45, measured_code, dq_crossings, ui):
    """Code that moves the DQS45 edges onto the DQ crossing phase, and the residual.

    PRBS data crosses at only some UI boundaries, so the crossings are folded into one UI
    and averaged, and the edges are placed on that phase rather than on the nearest crossing.
    Where the range spans more than a UI, two codes can each land on the phase, and the one
    nearer mid-range is taken.
    """
    table = check_table(table_ps)
    if not 0 <= measured_code < CODES:
        raise MeasureError(f"measured code must be 0 to {CODES - 1}, not {measured_code}")
    edges45 = np.asarray(edges45, dtype=float)
    if edges45.size == 0:
        raise MeasureError("no DQS45 edge to place")
    if np.asarray(dq_crossings).size == 0:
        raise MeasureError("no DQ crossing to place the DQS45 edge on")

    # Offset of the edges from the crossing phase
    phase = circular_mean(dq_crossings, ui)
    offset = circular_mean(edges45 - phase, ui)

    # Predict the offset at every code
    residual = fold(offset + (table - table[measured_code]) * 1e-12, ui)
    distance = np.abs(residual)

    # Keep the best code of each landing, then the landing nearest mid-range
    step = np.max(np.abs(np.diff(table))) * 1e-12
    padded = np.concatenate(([np.inf], distance, [np.inf]))
    local = (distance <= padded[:-2]) & (distance <= padded[2:]) & (distance <= step)
    landings = np.flatnonzero(local)
    if landings.size == 0:
        landings = np.flatnonzero(distance <= distance.min() + TIE_SECONDS)
    code = int(min(landings, key=lambda candidate: (abs(candidate - MID_CODE), candidate)))
    return Placement(code, float(residual[code]) * 1e12)


def phase_spacing(waves, vdd, ui, start, stop=None, clocks=DATA_CLOCKS):
    """Mean spacing of each adjacent pair of data clocks at the sampler clock pins."""
    spacings = []
    for index, first in enumerate(clocks):
        second = clocks[(index + 1) % len(clocks)]
        starts = edges(waves, first, vdd / 2, "rising", start=start, stop=stop)
        ends = edges(waves, second, vdd / 2, "rising")

        # Pair each edge with the next edge of the following clock
        following = np.searchsorted(ends, starts, side="right")
        paired = following < ends.size
        gaps = ends[following[paired]] - starts[paired]
        gaps = gaps[gaps <= len(clocks) * ui]
        if gaps.size == 0:
            raise MeasureError(f"no {first} rising edge followed by a {second} rising edge")
        mean = float(gaps.mean())
        spacings.append(Spacing(first, second, mean, mean - ui, int(gaps.size)))
    return spacings


def read_numbers(path, what):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {what} file {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            rows.append([float(field) for field in text.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read {text!r} as numbers") from None
    if not rows:
        raise MeasureError(f"{path}: {what} file holds no numbers")
    return rows


def read_table(path):
    """Read a delay-line table, one delay in ps per code or code and delay per line."""
    rows = read_numbers(path, "delay-line table")
    widths = {len(row) for row in rows}
    if widths == {1}:
        return check_table([row[0] for row in rows])
    if widths == {2}:
        codes = [row[0] for row in rows]
        if codes != list(range(len(rows))):
            raise MeasureError(f"{path}: codes must run 0, 1, 2 and so on in order")
        return check_table([row[1] for row in rows])
    raise MeasureError(f"{path}: each line must hold a delay, or a code and a delay")


def read_crossings(path):
    rows = read_numbers(path, "crossing")
    return np.array([value for row in rows for value in row])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.placement",
        description="Choose the delay-line code DCW from the delay-line table.")
    parser.add_argument("--table", required=True, help="delay per code in ps, codes 0 to 63")
    parser.add_argument("--t45", type=float, default=None,
                        help="DQS45 rising edge at the sampler clock pin, seconds "
                             "(with --waves and --vdd, every ck45 edge after --start instead)")
    parser.add_argument("--vdd", type=float, default=None,
                        help="core supply, volts, to find the ck45 edges in --waves")
    parser.add_argument("--code", type=int, required=True, help="code at which t45 was measured")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--crossings", help="DQ crossing times at the sampler input, seconds")
    source.add_argument("--waves", help="lane waveform file giving rx_in and vref")
    parser.add_argument("--ui", type=float, default=390.625e-12, help="unit interval, seconds")
    parser.add_argument("--start", type=float, default=0.0,
                        help="ignore DQ crossings before this time with --waves")
    arguments = parser.parse_args(argv)

    try:
        table = read_table(arguments.table)
        if arguments.crossings:
            dq_crossings = read_crossings(arguments.crossings)
        else:
            waves = read_waves(arguments.waves, required=("rx_in", "vref"))
            dq_crossings = crossings(waves.time, waves["rx_in"] - waves["vref"], 0.0, "either")
            dq_crossings = dq_crossings[dq_crossings >= arguments.start]
        if arguments.t45 is not None:
            placement = choose_code(table, arguments.t45, arguments.code, dq_crossings)
        elif arguments.waves and arguments.vdd is not None:
            placement = place_phase(table, edges(waves, "ck45", arguments.vdd / 2, "rising",
                                                 start=arguments.start),
                                    arguments.code, dq_crossings, arguments.ui)
        else:
            raise MeasureError("give --t45, or --waves with --vdd")
    except MeasureError as error:
        print(f"placement: {error}", file=sys.stderr)
        return 1

    print(f"dcw = {placement.code}")
    print(f"dcw_residual_ps = {placement.residual_ps:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
