"""Deserialiser words, bit errors and edge votes"""

from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .waves import edges

DATA_BITS = tuple(f"q{index}" for index in range(8))
EDGE_BITS = ("e0", "e1")

# Each edge bit and the two data bits around the boundary it samples
EDGE_PAIRS = ((0, 0, 1), (1, 4, 5))


@dataclass
class Words:
    times: np.ndarray
    bits: np.ndarray
    edge_bits: np.ndarray


@dataclass
class Comparison:
    errors: int
    bits: int
    latency: int


@dataclass
class Votes:
    early: int
    late: int

    @property
    def balance(self):
        return self.early - self.late


def read_words(waves, vdd, start, stop=None):
    """Read q0..q7 and e0, e1 at every ck320 falling edge from start on."""
    threshold = vdd / 2
    times = edges(waves, "ck320", threshold, "falling", start=start, stop=stop)
    if times.size == 0:
        raise MeasureError(f"no ck320 falling edge after {start:.6g} s")

    # Decide each bit at vdd/2
    data = np.stack([waves.at(name, times) > threshold for name in DATA_BITS], axis=1)
    edge_bits = np.stack([waves.at(name, times) > threshold for name in EDGE_BITS], axis=1)
    return Words(times, data.reshape(-1).astype(np.uint8), edge_bits.astype(np.uint8))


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
