"""Logic words, bit errors and edge votes"""

import math
from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .waves import edges

DATA_BITS = tuple(f"q{index}" for index in range(8))
EDGE_BITS = ("e0", "e1")
WORD_CLOCK = "ck160"

# Each edge bit and the two data bits around the boundary it samples
EDGE_PAIRS = ((0, 0, 1), (1, 4, 5))


# Rising marks the words taken at a rising edge of ck160, the later half of each logic word
@dataclass
class Words:
    times: np.ndarray
    bits: np.ndarray
    edge_bits: np.ndarray
    rising: np.ndarray


@dataclass
class Comparison:
    errors: int
    bits: int
    latency: int


@dataclass
class Handover:
    setup: float
    hold: float
    edges: int


@dataclass
class Votes:
    early: int
    late: int

    @property
    def balance(self):
        return self.early - self.late


def read_words(waves, vdd, start, stop=None):
    """Read q0..q7 and e0, e1 at every ck160 crossing from start on, as the logic takes them."""
    threshold = vdd / 2
    falling = edges(waves, WORD_CLOCK, threshold, "falling", start=start, stop=stop)
    rising = edges(waves, WORD_CLOCK, threshold, "rising", start=start, stop=stop)
    if falling.size + rising.size == 0:
        raise MeasureError(f"no {WORD_CLOCK} edge after {start:.6g} s")

    # Put both edges in time order
    times = np.concatenate((falling, rising))
    order = np.argsort(times, kind="stable")
    times = times[order]
    later = np.concatenate((np.zeros(falling.size, dtype=bool), np.ones(rising.size, dtype=bool)))

    # Decide each bit at vdd/2
    data = np.stack([waves.at(name, times) > threshold for name in DATA_BITS], axis=1)
    edge_bits = np.stack([waves.at(name, times) > threshold for name in EDGE_BITS], axis=1)
    return Words(times, data.reshape(-1).astype(np.uint8), edge_bits.astype(np.uint8),
                 later[order])


def compared_times(words, result):
    """Read instants of the words that hold the compared bits."""
    return words.times[:math.ceil(result.bits / 8)]


def handover(waves, times, vdd, start, stop):
    """Closest q0..q7 crossings before and after the given ck160 edges.

    Setup runs from the last crossing before an edge to the edge, and hold from the edge to the
    first crossing after it. A crossing exactly on an edge counts as before it, so it gives a
    setup of zero.
    """
    threshold = vdd / 2
    times = np.asarray(times, dtype=float)
    times = times[(times >= start) & (times <= stop)]
    if times.size == 0:
        raise MeasureError(f"no {WORD_CLOCK} edge between {start:.6g} and {stop:.6g} s")
    crossed = np.sort(np.concatenate([edges(waves, name, threshold, "either")
                                      for name in DATA_BITS]))
    inside = crossed[(crossed >= start) & (crossed <= stop)]
    if inside.size == 0:
        raise MeasureError(f"no q0..q7 crossing between {start:.6g} and {stop:.6g} s")

    # Pair each edge with its neighbouring crossings
    after = np.searchsorted(crossed, times, side="right")
    has_before = after > 0
    has_after = after < crossed.size
    if not np.any(has_before):
        raise MeasureError(f"no q0..q7 crossing before the {WORD_CLOCK} edges")
    if not np.any(has_after):
        raise MeasureError(f"no q0..q7 crossing after the {WORD_CLOCK} edges")
    setup = times[has_before] - crossed[after[has_before] - 1]
    hold = crossed[after[has_after]] - times[has_after]
    return Handover(float(setup.min()), float(hold.min()), int(times.size))


def compare(received, sent, max_latency, min_bits):
    """Errors, bits compared and latency of the best alignment of received on sent.

    Every latency from 0 to max_latency that leaves at least min_bits to compare is tried.
    The latencies are ranked on the same number of bits, so a short comparison does not
    win for having fewer chances to fail; ties go to the smaller latency.
    """
    received = np.asarray(received, dtype=np.uint8)
    sent = np.asarray(sent, dtype=np.uint8)
    if max_latency < 0:
        raise MeasureError(f"maximum latency must not be negative, not {max_latency}")
    if min_bits < 1:
        raise MeasureError(f"minimum bit count must be positive, not {min_bits}")

    # Keep latencies with enough bits
    counts = {latency: min(received.size, sent.size - latency)
              for latency in range(max_latency + 1)}
    usable = [latency for latency, count in counts.items() if count >= min_bits]
    if not usable:
        most = max(0, max(counts.values()))
        raise MeasureError(
            f"only {most} bits can be compared ({received.size} received, {sent.size} sent), "
            f"at least {min_bits} are needed")

    # Rank on a common length
    common = min(counts[latency] for latency in usable)

    def errors_over(latency, count):
        return int(np.count_nonzero(received[:count] != sent[latency:latency + count]))

    best = min(usable, key=lambda latency: (errors_over(latency, common), latency))
    return Comparison(errors_over(best, counts[best]), counts[best], best)


def count_votes(words):
    """Early and late votes of the edge bits against their data bits."""
    data = words.bits.reshape(-1, 8)
    early = 0
    late = 0
    for edge_column, first, second in EDGE_PAIRS:
        voting = data[:, first] != data[:, second]
        matches_first = words.edge_bits[:, edge_column] == data[:, first]
        early += int(np.count_nonzero(voting & matches_first))
        late += int(np.count_nonzero(voting & ~matches_first))
    return Votes(early, late)
