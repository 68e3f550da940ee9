"""Eye at the sampler input"""

import math
from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .waves import crossings, edges

DATA_CLOCKS = ("ck0", "ck90", "ck180", "ck270")
WORD_BITS = 8
MOST_EDGES = 8
LEAST_AGREEMENT = 0.9
HALVES = ("falling", "rising")


# Times are tau from the sampling instant. The centre is the midpoint of the opening at VREF,
# so a positive centre means the clock samples ahead of the eye centre. High is the lowest
# sent one and low the highest sent zero, both from VREF, so the height goes negative
# when the two overlap.
@dataclass
class PhaseEye:
    clock: str
    traces: int
    height: float
    width: float
    centre: float
    low: float = math.nan
    high: float = math.nan
    left: float = math.nan
    right: float = math.nan
    closed: str = ""


@dataclass
class Eye:
    ui: float
    phases: list

    @property
    def height(self):
        return min(phase.height for phase in self.phases)

    @property
    def width(self):
        return min(phase.width for phase in self.phases)

    @property
    def width_ui(self):
        return self.width / self.ui

    @property
    def centre_error(self):
        """Largest centre distance over the phases, infinite when a phase has no opening."""
        if any(phase.closed for phase in self.phases):
            return math.inf
        return max(abs(phase.centre) for phase in self.phases)


# Count 1 is the last rising edge of the clock before the word is read, 2 the one before it.
# Words read at the falling and the rising edges of ck160 get counts of their own, because the
# two edges can lie at different distances from the word change.
@dataclass
class EdgeCount:
    position: int
    clock: str
    half: str
    count: int
    agreement: float
    words: int


@dataclass
class Labels:
    counts: list
    instants: dict
    bits: dict


def sampling_instants(waves, clock, vdd, ui, start, stop=None):
    """Rising edges of one sampling clock that leave a full UI of trace on both sides."""
    first = max(start, waves.time[0] + ui)
    last = waves.time[-1] - ui if stop is None else min(stop, waves.time[-1] - ui)
    return edges(waves, clock, vdd / 2, "rising", start=first, stop=last)


def choose_count(decisions, bits, name, least=LEAST_AGREEMENT):
    """Candidate count whose decisions agree best with the word bits, and that agreement.

    Every candidate is judged on the same words. A best agreement under least, or one
    shared by two counts, leaves the mapping unknown and raises.
    """
    bits = np.asarray(bits, dtype=bool)
    agreements = {count: float(np.mean(np.asarray(values, dtype=bool) == bits))
                  for count, values in decisions.items()}
    ranked = sorted(agreements, key=lambda count: -agreements[count])
    best = ranked[0]
    if agreements[best] < least:
        raise MeasureError(
            f"{name} agrees with rx_in at best {agreements[best]:.1%} of {bits.size} words "
            f"(count {best}), under {least:.0%}, so its sampling edge is unknown")
    if len(ranked) > 1 and agreements[ranked[1]] == agreements[best]:
        raise MeasureError(
            f"{name} agrees equally well ({agreements[best]:.1%} of {bits.size} words) "
            f"at counts {best} and {ranked[1]}, so its sampling edge is unknown")
    return best, agreements[best]


def half_words(words, half):
    """Indices of the words read at one edge of ck160."""
    return np.flatnonzero(words.rising == (half == "rising"))


def edge_counts(waves, words, vdd, most=MOST_EDGES, least=LEAST_AGREEMENT, clocks=DATA_CLOCKS,
                aperture=0.0):
    """Edges back from the read at which each word position was sampled, found from the data.

    Each candidate decides rx_in at its clock pin crossing plus the aperture delay.
    """
    if most < 1:
        raise MeasureError(f"edge count search needs at least one candidate, not {most}")
    difference = waves["rx_in"] - waves["vref"]
    data = words.bits.reshape(-1, WORD_BITS)
    counts = []
    for position in range(WORD_BITS):
        clock = clocks[position % len(clocks)]
        rising = edges(waves, clock, vdd / 2, "rising")
        for half in HALVES:
            chosen = half_words(words, half)
            if chosen.size == 0:
                continue
            before = np.searchsorted(rising, words.times[chosen], side="left")

            # Keep words that every candidate can reach
            usable = before >= most
            if not np.any(usable):
                raise MeasureError(f"no word read at a {half} ck160 edge has {most} {clock} "
                                   f"rising edges before its read")

            # Decide rx_in at each candidate edge
            decisions = {count: np.interp(rising[before[usable] - count] + aperture, waves.time,
                                          difference) > 0
                         for count in range(1, most + 1)}
            count, agreement = choose_count(decisions, data[chosen[usable], position],
                                            f"q{position} read at {half} edges", least)
            counts.append(EdgeCount(position, clock, half, count, agreement,
                                    int(np.count_nonzero(usable))))
    return counts


def label_edges(waves, words, sent, latency, vdd, most=MOST_EDGES, least=LEAST_AGREEMENT,
                clocks=DATA_CLOCKS, aperture=0.0):
    """Sampling instants of each data clock that decided a word bit, with the bit sent there.

    A sampling instant is the clock pin's rising crossing plus the sampler's aperture delay.
    """
    sent = np.asarray(sent, dtype=np.uint8)
    counts = edge_counts(waves, words, vdd, most, least, clocks, aperture)
    rising = {clock: edges(waves, clock, vdd / 2, "rising") for clock in clocks}
    found = {clock: [] for clock in clocks}

    # Pair each word bit with its edge and its sent bit
    for item in counts:
        chosen = half_words(words, item.half)
        before = np.searchsorted(rising[item.clock], words.times[chosen], side="left")
        edge = before - item.count
        index = latency + WORD_BITS * chosen + item.position
        kept = (edge >= 0) & (index < sent.size)
        found[item.clock].append((edge[kept], sent[index[kept]]))

    # Refuse an edge claimed by two word positions
    instants = {}
    bits = {}
    for clock in clocks:
        edge = np.concatenate([pair[0] for pair in found[clock]])
        bit = np.concatenate([pair[1] for pair in found[clock]])
        if np.unique(edge).size < edge.size:
            raise MeasureError(f"two word positions map to the same {clock} edge")
        order = np.argsort(edge)
        instants[clock] = rising[clock][edge[order]] + aperture
        bits[clock] = bit[order]
    return Labels(counts, instants, bits)


def measure_eye(waves, labels, ui, start, stop=None):
    """Fold rx_in on each labelled sampling edge and measure every phase's opening."""
    if ui <= 0:
        raise MeasureError(f"UI must be positive, not {ui}")
    difference = waves["rx_in"] - waves["vref"]
    level_crossings = crossings(waves.time, difference, 0.0, "either")
    first = max(start, waves.time[0] + ui)
    last = waves.time[-1] - ui if stop is None else min(stop, waves.time[-1] - ui)
    phases = []
    for clock, instants in labels.instants.items():
        kept = (instants >= first) & (instants <= last)
        phases.append(_measure_phase(waves.time, difference, level_crossings, clock,
                                     instants[kept], labels.bits[clock][kept], ui))
    return Eye(ui, phases)


def _measure_phase(time, difference, level_crossings, clock, instants, bits, ui):
    if instants.size == 0:
        return PhaseEye(clock, 0, 0.0, 0.0, math.nan, closed="no traces")

    # Split the traces by the bit sent
    offsets = np.interp(instants, time, difference)
    ones = offsets[bits == 1]
    zeros = offsets[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        missing = "one" if ones.size == 0 else "zero"
        return PhaseEye(clock, instants.size, 0.0, 0.0, math.nan,
                        closed=f"no sent {missing} among the traces")
    high = float(ones.min())
    low = float(zeros.max())

    # Close the phase on any trace that the sampler decides wrongly
    wrong = int(np.count_nonzero(ones <= 0) + np.count_nonzero(zeros > 0))
    if wrong:
        return PhaseEye(clock, instants.size, high - low, 0.0, math.nan, low, high,
                        closed=f"{wrong} traces on the wrong side of VREF at the sampling instant")

    # Find the nearest VREF crossing on each side
    after = np.searchsorted(level_crossings, instants, side="right")
    before = after - 1
    padded = np.concatenate(([-math.inf], level_crossings, [math.inf]))
    left = padded[before + 1] - instants
    right = padded[after + 1] - instants
    left = left[left >= -ui]
    right = right[right <= ui]
    if left.size == 0 or right.size == 0:
        side = "before" if left.size == 0 else "after"
        return PhaseEye(clock, instants.size, high - low, 0.0, math.nan, low, high,
                        closed=f"no VREF crossing within one UI {side} the sampling instant")
    left_edge = float(left.max())
    right_edge = float(right.min())
    return PhaseEye(clock, instants.size, high - low, right_edge - left_edge,
                    (left_edge + right_edge) / 2, low, high, left_edge, right_edge)


def traces(waves, instants, ui, points=161):
    """rx_in and vref against tau from -UI to +UI around each instant."""
    tau = np.linspace(-ui, ui, points)
    times = instants[:, None] + tau[None, :]
    return tau, waves.at("rx_in", times), waves.at("vref", instants)


def describe(phase, ui):
    """One log line for a phase, written without an equals sign."""
    if phase.closed:
        return (f"phase {phase.clock}: closed, {phase.closed}, {phase.traces} traces, "
                f"height {phase.height * 1e3:.1f} mV, width 0 UI")
    centre_ps = round(phase.centre * 1e12, 1) + 0.0
    return (f"phase {phase.clock}: height {phase.height * 1e3:.1f} mV, "
            f"width {phase.width / ui:.3f} UI, centre {centre_ps:.1f} ps, {phase.traces} traces")
