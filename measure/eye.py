"""Eye at the sampler input"""

import math
from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .waves import crossings, edges

DATA_CLOCKS = ("ck0", "ck90", "ck180", "ck270")


# Times are tau from the sampling instant. The centre is the midpoint of the opening at VREF,
# so a positive centre means the clock samples ahead of the eye centre.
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


def sampling_instants(waves, clock, vdd, ui, start, stop=None):
    """Rising edges of one sampling clock that leave a full UI of trace on both sides."""
    first = max(start, waves.time[0] + ui)
    last = waves.time[-1] - ui if stop is None else min(stop, waves.time[-1] - ui)
    return edges(waves, clock, vdd / 2, "rising", start=first, stop=last)


def measure_eye(waves, ui, vdd, start, stop=None, clocks=DATA_CLOCKS):
    """Fold rx_in on each sampling clock and measure every phase's opening."""
    if ui <= 0:
        raise MeasureError(f"UI must be positive, not {ui}")
    difference = waves["rx_in"] - waves["vref"]
    level_crossings = crossings(waves.time, difference, 0.0, "either")
    phases = []
    for clock in clocks:
        instants = sampling_instants(waves, clock, vdd, ui, start, stop)
        phases.append(_measure_phase(waves.time, difference, level_crossings, clock, instants, ui))
    return Eye(ui, phases)


def _measure_phase(time, difference, level_crossings, clock, instants, ui):
    if instants.size == 0:
        return PhaseEye(clock, 0, 0.0, 0.0, math.nan, closed="no traces")

    # Split the traces at the sampling instant
    offsets = np.interp(instants, time, difference)
    above = offsets[offsets > 0]
    below = offsets[offsets <= 0]
    if above.size == 0 or below.size == 0:
        side = "above" if below.size == 0 else "below"
        return PhaseEye(clock, instants.size, 0.0, 0.0, math.nan,
                        closed=f"every trace {side} VREF at the sampling instant")
    high = float(above.min())
    low = float(below.max())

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
