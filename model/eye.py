"""Peak-distortion eye and sampling-centre budget"""

import argparse
import sys

import numpy as np

from . import ModelError
from .corner import PHASES, load
from .pda import crosstalk_levels, victim_levels

NOISE_V = 2e-3
JITTER_S = 2e-12
Q_1E12 = 7.034
GRID_S = 0.5e-12
AGGRESSOR_PHASES = 16
FUTURE_BITS = 3
PHASE_UI = {"dqs0": 0.0, "dqs45": 0.5, "dqs90": 1.0, "dqs180": 2.0, "dqs270": 3.0}


class Eye:
    """Worst-case levels of one bit at times after its transmit edge."""

    def __init__(self, times, worst_one, worst_zero, vref):
        self.times = times
        self.worst_one = worst_one
        self.worst_zero = worst_zero
        self.vref = vref
        self.left, self.right = open_interval(times, worst_one, worst_zero, vref)
        self.width = self.right - self.left
        self.centre = (self.left + self.right) / 2
        self.height = self.opening_at(self.centre)

    def opening_at(self, time):
        return float(np.interp(time, self.times, self.worst_one - self.worst_zero))


def open_interval(times, worst_one, worst_zero, vref):
    """Longest span where the worst one is above VREF and the worst zero below it."""
    inside = (worst_one > vref) & (worst_zero < vref)
    if not inside.any():
        return 0.0, 0.0
    edges = np.diff(np.concatenate(([0], inside.astype(np.int8), [0])))
    starts = np.flatnonzero(edges == 1)
    ends = np.flatnonzero(edges == -1) - 1
    longest = int(np.argmax(ends - starts))
    first, last = starts[longest], ends[longest]
    margin = np.minimum(worst_one - vref, vref - worst_zero)
    return _crossing(times, margin, first - 1, first), _crossing(times, margin, last, last + 1)


def _crossing(times, margin, before, after):
    if before < 0 or after >= len(times):
        return float(times[min(max(before, 0), len(times) - 1)])
    step = margin[after] - margin[before]
    fraction = 0.0 if step == 0 else -margin[before] / step
    return float(times[before] + fraction * (times[after] - times[before]))


def peak_distortion_eye(corner, route="long", strength="strong", crosstalk=True):
    """Worst eye at VREF over every bit sequence and, with crosstalk, every aggressor sequence and phase."""
    response = corner.response(route, strength)
    ui = corner.ui
    times = np.arange(0.0, FUTURE_BITS * ui, GRID_S)
    memory = int(np.ceil(response.length_s / ui)) + 1
    worst_one, worst_zero = victim_levels(response, times, ui, memory, FUTURE_BITS)
    if not crosstalk:
        return Eye(times, worst_one, worst_zero, corner.vref)

    # Take the worst aggressor phase at every instant, as its phase to the victim is not held
    down = np.full_like(times, np.inf)
    up = np.full_like(times, -np.inf)
    for phase in np.arange(AGGRESSOR_PHASES) * ui / AGGRESSOR_PHASES:
        phase_down, phase_up = crosstalk_levels(response, times, ui, phase, memory + 1, FUTURE_BITS)
        down = np.minimum(down, phase_down)
        up = np.maximum(up, phase_up)
    return Eye(times, worst_one + down, worst_zero + up, corner.vref)


def crossing_delay(corner, route, strength):
    """Mean of the rising and falling pad crossings at VREF after the transmit edge."""
    response = corner.response(route, strength)
    level = corner.vref - response.low
    return (_first_crossing(response.rise, response.step_s, level)
            + _first_crossing(response.fall, response.step_s, level - response.swing)) / 2


def edge_slope(corner, route, strength):
    """Smaller of the rising and falling slopes at VREF, in volts a second."""
    response = corner.response(route, strength)
    level = corner.vref - response.low
    slopes = []
    for table, target in ((response.rise, level), (-response.fall, response.swing - level)):
        index = int(np.argmax(table >= target))
        slopes.append((table[index + 1] - table[index - 1]) / (2 * response.step_s))
    return min(slopes)


def _first_crossing(table, step, level):
    above = table >= level if level > 0 else table <= level
    if not above.any():
        raise ModelError("an edge response never crosses VREF")
    index = int(np.argmax(above))
    fraction = (level - table[index - 1]) / (table[index] - table[index - 1])
    return (index - 1 + fraction) * step


def wrap(time, ui):
    """Fold a time into (-ui/2, ui/2]."""
    return time - ui * np.round(time / ui)


def strobe_flight_shift(corner, route):
    """Strobe flight over the route less its flight over the long route of the strobe_delay run.

    The strobe lines are uncoupled copies of the route driven by the same transmitter at the strong
    code, so the DQ pad crossings of the two routes give the difference.
    """
    return crossing_delay(corner, route, "strong") - crossing_delay(corner, "long", "strong")


def pin_instants(corner, ccw, dcw, extra=0.0, route="long"):
    """Clock pin crossings of the five phases after the strobe group's transmit edge."""
    shift = (corner.dcdl[dcw] - corner.dcdl[corner.strobe_dcw] + extra
             + strobe_flight_shift(corner, route))
    instants = corner.transmit + shift
    instants[PHASES.index("dqs45")] += corner.dqs45_offset[ccw] - corner.dqs45_offset[corner.strobe_ccw]
    return instants


def dqs45_offset(corner, ccw, dcw, skew_ui, route="long", strength="strong", extra=0.0):
    """DQS45 sampling instant, pin crossing plus aperture, less the nearest DQ crossing."""
    index = PHASES.index("dqs45")
    instant = pin_instants(corner, ccw, dcw, extra, route)[index] + corner.aperture()[index]
    crossing = skew_ui * corner.ui + crossing_delay(corner, route, strength)
    return float(wrap(instant - crossing, corner.ui))


def centre_errors(corner, eye, ccw, dcw, skew_ui, extra=0.0, route="long"):
    """Signed distance of each data sampling instant from the eye centre."""
    instants = pin_instants(corner, ccw, dcw, extra, route) + corner.aperture()
    errors = wrap(instants - (skew_ui * corner.ui + eye.centre), corner.ui)
    return np.delete(errors, PHASES.index("dqs45"))


def lock_ccw(corner):
    """Code where the replica search reverses, the nearer of the two."""
    code = 32
    previous = None
    for _ in range(64):
        early = corner.replica_gap[code] < 0
        if previous is not None and early != previous[1]:
            nearer = previous[0] if abs(corner.replica_gap[previous[0]]) < abs(corner.replica_gap[code]) else code
            return nearer
        previous = (code, early)
        code += 1 if early else -1
        if not 0 <= code <= 63:
            raise ModelError("the replica search ran off the code range")
    raise ModelError("the replica search did not reverse within 64 steps")


def choose_dcw(corner, ccw, skew_ui, route="long", strength="strong"):
    """Code where the edge votes reverse, walking from mid-code as the skew filter does."""
    code = 32
    previous = None
    for _ in range(64):
        offset = dqs45_offset(corner, ccw, code, skew_ui, route, strength)
        early = offset < 0
        if previous is not None and early != previous[1]:
            return previous[0] if abs(previous[2]) < abs(offset) else code
        previous = (code, early, offset)
        code += 1 if early else -1
        if not 0 <= code <= 63:
            raise ModelError(f"the edge loop ran off the code range at {skew_ui} UI of skew")
    raise ModelError("the edge loop did not reverse within 64 steps")


def budget(corner, ccw, route="long", strength="strong"):
    """Systematic and random terms of the sampling-centre budget, in seconds."""
    ui = corner.ui
    pins = pin_instants(corner, ccw, corner.strobe_dcw)
    slope = edge_slope(corner, route, strength)
    steps = np.diff(corner.dcdl)
    neighbours = corner.dqs45_offset[max(ccw - 1, 0):min(ccw + 2, 64)]
    aperture = corner.aperture()
    spacing = [abs(pins[PHASES.index(phase)] - pins[0] - PHASE_UI[phase] * ui)
               for phase in ("dqs90", "dqs180", "dqs270")]
    systematic = {
        "dqs45_quantisation_ps": np.mean(np.abs(np.diff(neighbours))) / 2,
        "dqs45_error_ps": abs(pins[1] - (pins[0] + pins[2]) / 2),
        "strobe_delay_allowance_ps": 5e-12,
        "dcdl_step_ps": steps.max(),
        "code_switch_allowance_ps": steps.max() / 2,
        "phase_spacing_ps": max(spacing),
    }
    random = {
        "dqs45_mismatch_allowance_ps": 8e-12,
        "dcdl_mismatch_allowance_ps": 7e-12,
        "aperture_spread_ps": np.max(np.abs(aperture - aperture[PHASES.index("dqs45")])),
        "arbiter_offset_allowance_ps": 5e-12,
        "edge_offset_ps": abs(corner.offset[PHASES.index("dqs45")]) / slope,
    }
    if corner.spread_spacing is not None:
        random["strobe_spacing_mismatch_ps"] = np.std(corner.spread_spacing, ddof=1)
    return systematic, random


def timing_margin(eye, systematic, random, slope):
    """One-sided margin of the sampling point at 1e-12 after noise, jitter and the budget."""
    sigma = np.hypot(JITTER_S, NOISE_V / slope)
    width = eye.width - 2 * Q_1E12 * sigma
    return width / 2 - sum(systematic.values()) - np.sqrt(sum(value ** 2 for value in random.values())), sigma


def report(corner, route, strength, ccw=None, dcw=None, skew_ui=0.3):
    """Figures of one route and strength as (name, value) pairs."""
    ui = corner.ui
    eye = peak_distortion_eye(corner, route, strength)
    ccw = lock_ccw(corner) if ccw is None else ccw
    dcw = choose_dcw(corner, ccw, skew_ui, route, strength) if dcw is None else dcw
    systematic, random = budget(corner, ccw, route, strength)
    slope = edge_slope(corner, route, strength)
    margin, sigma = timing_margin(eye, systematic, random, slope)
    errors = centre_errors(corner, eye, ccw, dcw, skew_ui, route=route)
    figures = [
        (f"eye_width_{route}_ui", eye.width / ui),
        (f"eye_height_{route}_mv", eye.height * 1e3),
        (f"eye_width_{route}_ps", eye.width * 1e12),
        (f"eye_centre_{route}_ps", eye.centre * 1e12),
        ("edge_slope_mv_per_ps", slope * 1e-9),
        ("random_timing_ps", sigma * 1e12),
    ]
    figures += [(name, value * 1e12) for name, value in systematic.items()]
    figures += [(name, value * 1e12) for name, value in random.items()]
    figures += [
        ("budget_systematic_ps", sum(systematic.values()) * 1e12),
        ("budget_random_ps", np.sqrt(sum(value ** 2 for value in random.values())) * 1e12),
        ("strobe_copies", 0 if corner.spread_duty is None else len(corner.spread_duty)),
    ]
    if corner.spread_duty is not None:
        figures += [
            ("strobe_duty_mismatch_ps", np.std(corner.spread_duty, ddof=1) * 1e12),
            ("strobe_duty_worst_ps", np.max(np.abs(corner.spread_duty)) * 1e12),
            ("strobe_spacing_worst_ps", np.max(np.abs(corner.spread_spacing)) * 1e12),
        ]
    figures += [
        ("ccw", ccw),
        ("dcw", dcw),
        ("predicted_dqs45_offset_ps", dqs45_offset(corner, ccw, dcw, skew_ui, route, strength) * 1e12),
        ("predicted_centre_error_ps", errors[np.argmax(np.abs(errors))] * 1e12),
    ]
    if route == "long":
        figures.append(("timing_margin_ui", margin / ui))
    else:
        figures.append((f"timing_margin_{route}_ui", margin / ui))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.eye",
                                     description="Peak-distortion eye and sampling-centre budget of one corner.")
    parser.add_argument("--params", required=True, help="corner parameters written by model.extract")
    parser.add_argument("--route", choices=("long", "short"), default="long")
    parser.add_argument("--strength", choices=("strong", "weak"), default="strong")
    parser.add_argument("--ccw", type=int, help="DQS45 code; the replica search's code if absent")
    parser.add_argument("--dcw", type=int, help="delay-line code; the edge loop's code if absent")
    parser.add_argument("--skew-ui", type=float, default=0.3)
    arguments = parser.parse_args(argv)
    for name in ("ccw", "dcw"):
        value = getattr(arguments, name)
        if value is not None and not 0 <= value <= 63:
            parser.error(f"--{name} must be 0 to 63")
    try:
        corner = load(arguments.params)
        print(f"eye: corner {corner.name}, {arguments.route} route, {arguments.strength} code", file=sys.stderr)
        figures = report(corner, arguments.route, arguments.strength,
                         arguments.ccw, arguments.dcw, arguments.skew_ui)
    except ModelError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
