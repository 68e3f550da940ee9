"""Logic words of a lane run, as a replay table for the logic"""

import argparse
import sys

import numpy as np

from . import MeasureError
from .errors import DATA_BITS, EDGE_BITS, WORD_CLOCK, read_words
from .waves import read_waves

COLUMNS = (WORD_CLOCK, *DATA_BITS, *EDGE_BITS)


def table_lines(waves, vdd, start, label, count):
    """One line per half word taken at a ck160 edge: the label, q0 to q7, then e0 and e1."""
    words = read_words(waves, vdd, start)

    # Start on a falling edge, so that each pair of lines is one 16-bit word of the logic
    falling = np.flatnonzero(~words.rising)
    if falling.size == 0:
        raise MeasureError(f"{waves.path}: no {WORD_CLOCK} falling edge after {start:.6g} s")
    first = int(falling[0])
    data = words.bits.reshape(-1, 8)[first:]
    edge_bits = words.edge_bits[first:]
    if data.shape[0] < count:
        raise MeasureError(f"{waves.path}: only {data.shape[0]} words from the first {WORD_CLOCK} "
                           f"falling edge after {start:.6g} s, {count} asked for")
    lines = []
    for bits, votes in zip(data[:count], edge_bits[:count]):
        lines.append(f"{label} {''.join(str(bit) for bit in bits)} "
                     f"{''.join(str(bit) for bit in votes)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.words",
                                     description="Write a lane run's words as a replay table.")
    parser.add_argument("--waves", required=True, help="wrdata file of the lane run")
    parser.add_argument("--vdd", type=float, required=True, help="core supply, volts")
    parser.add_argument("--start", type=float, required=True,
                        help="first word read, seconds, after start-up")
    parser.add_argument("--label", required=True, choices=("early", "late"),
                        help="where DCW put the sampling clocks in that run")
    parser.add_argument("--words", type=int, required=True, help="words to write, an even count")
    arguments = parser.parse_args(argv)
    try:
        if arguments.words < 2 or arguments.words % 2:
            raise MeasureError(f"word count must be even and at least 2, not {arguments.words}")
        waves = read_waves(arguments.waves, required=COLUMNS)
        lines = table_lines(waves, arguments.vdd, arguments.start, arguments.label,
                            arguments.words)
    except MeasureError as error:
        print(f"words: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
