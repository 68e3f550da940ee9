"""Lane figures from one transistor run"""

import argparse
import math
import sys

import numpy as np

from . import MeasureError
from .energy import energy_per_bit, parse_supply
from .errors import WORD_CLOCK, compare, compared_times, count_votes, handover, read_words
from .eye import DATA_CLOCKS, HALVES, describe, label_edges, measure_eye
from .prbs import PERIOD, first_break, read_bits
from .timing import dqs45_midpoint, edge_offset, phase_spacing
from .waves import read_waves, window_mean

REQUIRED = ("rx_in", "vref", *DATA_CLOCKS, WORD_CLOCK,
            *(f"q{index}" for index in range(8)), "e0", "e1")


def cycle_mean(waves, name, begin, end):
    """Mean of one column over [begin, end], from its samples and the interpolated ends."""
    if not end > begin:
        raise MeasureError(f"empty averaging window for {name}: {begin:.6e} to {end:.6e} s")
    if begin < waves.time[0] or end > waves.time[-1]:
        raise MeasureError(f"averaging window for {name} runs outside the waveform")
    return window_mean(waves.time, waves[name], begin, end)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.lane",
                                     description="Print the lane figures of one run.")
    parser.add_argument("--waves", required=True, help="wrdata file of the lane run")
    parser.add_argument("--sent", required=True, help="bits sent, as 0 and 1 characters")
    parser.add_argument("--ui", type=float, required=True, help="unit interval, seconds")
    parser.add_argument("--start", type=float, required=True,
                        help="end of start-up, seconds; earlier words and edges are ignored")
    parser.add_argument("--stop", type=float, default=None,
                        help="end of the measured window, seconds (default the end of the run)")
    parser.add_argument("--vdd", type=float, required=True, help="core supply, volts")
    parser.add_argument("--supply", action="append", required=True, metavar="NAME:VOLTS:SHARE",
                        help="supply source, its voltage and its share of one pin")
    parser.add_argument("--min-bits", type=int, required=True,
                        help="fewest compared bits that make a result")
    parser.add_argument("--aperture", type=float, required=True,
                        help="sampler aperture delay after the clock pin crossing, seconds")
    parser.add_argument("--max-latency", type=int, default=PERIOD - 1,
                        help="largest bit offset into the sent stream to try")
    return parser.parse_args(argv)


def measure(arguments):
    """Every figure and log line of the run, or an error before any is printed."""
    if not (math.isfinite(arguments.ui) and arguments.ui > 0):
        raise MeasureError(f"UI must be a positive time, not {arguments.ui}")
    if not (math.isfinite(arguments.vdd) and arguments.vdd > 0):
        raise MeasureError(f"vdd must be a positive voltage, not {arguments.vdd}")
    if not (math.isfinite(arguments.aperture) and abs(arguments.aperture) < arguments.ui):
        raise MeasureError(f"aperture delay must be a time within one UI, not {arguments.aperture}")
    supplies = [parse_supply(text) for text in arguments.supply]
    waves = read_waves(arguments.waves, required=REQUIRED)
    for supply in supplies:
        waves.current(supply.name)
    stop = waves.time[-1] if arguments.stop is None else arguments.stop
    if not waves.time[0] <= arguments.start < stop <= waves.time[-1]:
        raise MeasureError(
            f"window {arguments.start:.6g} to {stop:.6g} s is not inside the run "
            f"({waves.time[0]:.6g} to {waves.time[-1]:.6g} s)")

    # Check the sent stream
    sent = read_bits(arguments.sent)
    broken = first_break(sent)
    if broken is not None:
        raise MeasureError(f"{arguments.sent}: bit {broken} does not follow PRBS7 x^7 + x^6 + 1")

    # Count errors in the words as the logic takes them
    words = read_words(waves, arguments.vdd, arguments.start, stop)
    result = compare(words.bits, sent, arguments.max_latency, arguments.min_bits)
    votes = count_votes(words)
    margins = handover(waves, compared_times(words, result), arguments.vdd, arguments.start, stop)

    # Fold the eye on the bits sent
    # A word taken twice or missed by the logic puts two word positions on one sampling edge, and
    # the labels fail. The error then carries the bit errors and the handover, because the lane
    # prints no figure.
    try:
        labels = label_edges(waves, words, sent, result.latency, arguments.vdd,
                             aperture=arguments.aperture)
    except MeasureError as error:
        if result.errors == 0:
            raise
        raise MeasureError(
            f"{result.errors} errors in {result.bits} bits, handover setup "
            f"{margins.setup * 1e12:.1f} ps and hold {margins.hold * 1e12:.1f} ps, "
            f"and the eye cannot be labelled: {error}") from None
    eye = measure_eye(waves, labels, arguments.ui, arguments.start, stop)

    # Read VREF at the first and last compared bit
    instants = np.concatenate(list(labels.instants.values()))
    instants = instants[(instants >= arguments.start) & (instants <= stop)]
    if instants.size == 0:
        raise MeasureError("no sampling instant inside the window")
    # Each is averaged over the 640 MHz cycle that starts at the first instant or ends at the
    # last, because the samplers' kickback repeats every cycle and differs between phases.
    cycle = 4 * arguments.ui
    vref_first = cycle_mean(waves, "vref", instants.min(), instants.min() + cycle)
    vref_last = cycle_mean(waves, "vref", instants.max() - cycle, instants.max())

    # Sum the supplies
    energy = energy_per_bit(waves, supplies, arguments.ui, arguments.start, stop)

    # Measure the data clock spacing
    spacings = phase_spacing(waves, arguments.vdd, arguments.ui, arguments.start, stop)
    midpoint = dqs45_midpoint(waves, arguments.vdd, arguments.ui, arguments.start, stop)
    offset = edge_offset(waves, arguments.vdd, arguments.ui, arguments.aperture,
                         arguments.start, stop)

    figures = [
        f"errors = {result.errors}",
        f"bits = {result.bits}",
        f"latency = {result.latency}",
        f"eye_height_mv = {eye.height * 1e3:.1f}",
        f"eye_width_ui = {eye.width_ui:.3f}",
        f"centre_error_ps = {eye.centre_error * 1e12:.1f}",
        f"energy_pj_per_bit = {energy.pj_per_bit:.3f}",
        f"votes_early = {votes.early}",
        f"votes_late = {votes.late}",
        f"handover_setup_ps = {margins.setup * 1e12:.1f}",
        f"handover_hold_ps = {margins.hold * 1e12:.1f}",
        f"dqs45_error_ps = {abs(midpoint.error) * 1e12:.1f}",
        f"measured_dqs45_offset_ps = {offset * 1e12:.1f}",
        f"vref_first_mv = {vref_first * 1e3:.1f}",
        f"vref_last_mv = {vref_last * 1e3:.1f}",
        f"vref_drift_mv = {abs(vref_last - vref_first) * 1e3:.2f}",
    ]
    log = [describe(phase, arguments.ui) for phase in eye.phases]
    log.append(f"handover over the {margins.edges} {WORD_CLOCK} edges that read the compared words")
    log.append(f"sampling edges before the falling/rising {WORD_CLOCK} read: " + ", ".join(
        f"q{position} {DATA_CLOCKS[position % 4]} " + "/".join(
            _count_text(labels.counts, position, half) for half in HALVES)
        for position in range(8))
        + f", worst agreement {min(item.agreement for item in labels.counts):.1%}"
        + f" over {min(item.words for item in labels.counts)} words")
    log += [f"spacing {spacing.first} to {spacing.second}: {spacing.mean * 1e12:.1f} ps, "
            f"{round(spacing.error * 1e12, 1) + 0.0:+.1f} ps from one UI over {spacing.count} edges"
            for spacing in spacings]
    log += [f"supply {supply.name}: {energy.milliwatts[supply.name]:.3f} mW at "
            f"{supply.volts:g} V, share {supply.share:.4g}" for supply in supplies]
    log.append(f"DQS45 {midpoint.error * 1e12:+.1f} ps from the DQS0-DQS90 midpoint "
               f"over {midpoint.count} edges, sampling instants {arguments.aperture * 1e12:.1f} ps "
               f"after the clock pins")
    log.append(f"vote balance {votes.balance:+d} over {len(words.times)} words")
    return figures, log


def _count_text(counts, position, half):
    found = [item.count for item in counts if item.position == position and item.half == half]
    return str(found[0]) if found else "-"


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        figures, log = measure(arguments)
    except MeasureError as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures + log))
    return 0


if __name__ == "__main__":
    sys.exit(main())
