"""Strobe phase timing at the sampler clock pins"""

from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .eye import DATA_CLOCKS
from .waves import crossings, edges


@dataclass
class Spacing:
    first: str
    second: str
    mean: float
    error: float
    count: int


@dataclass
class Midpoint:
    error: float
    count: int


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


def dqs45_midpoint(waves, vdd, ui, start, stop=None):
    """Mean signed distance of each DQS45 edge from the midpoint of its DQS0 and DQS90 edges.

    Positive when DQS45 lies late. Each DQS0 edge is paired with the next DQS45 and DQS90
    edges within two UI.
    """
    first = edges(waves, "ck0", vdd / 2, "rising", start=start, stop=stop)
    middle = edges(waves, "ck45", vdd / 2, "rising")
    last = edges(waves, "ck90", vdd / 2, "rising")
    errors = []
    for edge in first:
        after45 = middle[middle > edge]
        after90 = last[last > edge]
        if after45.size == 0 or after90.size == 0:
            continue
        if after90[0] - edge > 2 * ui or after45[0] > after90[0]:
            continue
        errors.append(after45[0] - (edge + after90[0]) / 2)
    if not errors:
        raise MeasureError("no DQS0 edge followed by a DQS45 and a DQS90 edge within two UI")
    return Midpoint(float(np.mean(errors)), len(errors))


def edge_offset(waves, vdd, ui, aperture, start, stop=None):
    """DQS45 sampling instant less the DQ crossing phase at the sampler input, in one UI.

    PRBS data crosses VREF at only some boundaries, so the crossings are folded into one UI
    and averaged. Positive when the edge sampler decides after the crossing.
    """
    difference = waves["rx_in"] - waves["vref"]
    data = crossings(waves.time, difference, 0.0, "either")
    data = data[data >= start]
    if stop is not None:
        data = data[data <= stop]
    if data.size == 0:
        raise MeasureError("no DQ crossing in the window")
    instants = edges(waves, "ck45", vdd / 2, "rising", start=start, stop=stop) + aperture
    if instants.size == 0:
        raise MeasureError("no DQS45 edge in the window")
    phase = circular_mean(data, ui)
    return circular_mean(instants - phase, ui)
