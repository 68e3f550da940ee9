"""Corner parameters"""

import json

import numpy as np

from . import ModelError

PHASES = ("dqs0", "dqs45", "dqs90", "dqs180", "dqs270")
DATA_PHASES = ("dqs0", "dqs90", "dqs180", "dqs270")
CASES = ("long_strong", "long_weak", "short_strong", "short_weak")
SETTLED_V = 20e-6
HANDOVER_FIGURES = ("first_dcw0_ps", "last_dcw0_ps", "first_dcw63_ps", "last_dcw63_ps")


class Response:
    """Rising and falling edge responses at the receive pad, and the aggressor's at the same pad."""

    def __init__(self, step_s, rise, fall, aggressor_rise, aggressor_fall):
        self.step_s = step_s
        self.low = float(rise[0])
        self.high = float(fall[0])
        self.swing = self.high - self.low
        self.rise = np.asarray(rise, dtype=float) - self.low
        self.fall = np.asarray(fall, dtype=float) - self.high
        self.aggressor_rise = np.asarray(aggressor_rise, dtype=float)
        self.aggressor_fall = np.asarray(aggressor_fall, dtype=float)
        self.length_s = step_s * (len(self.rise) - 1)
        self.settled_s = step_s * self._settled_index(SETTLED_V)

    def _settled_index(self, tolerance):
        """Index after which every response stays within tolerance of its final value."""
        moving = np.zeros(len(self.rise), dtype=bool)
        for table in (self.rise, self.fall, self.aggressor_rise, self.aggressor_fall):
            moving |= np.abs(table - table[-1]) > tolerance
        return int(np.flatnonzero(moving)[-1]) + 1 if moving.any() else 1

    def rise_at(self, tau):
        return table_at(self.rise, self.step_s, tau)

    def fall_at(self, tau):
        return table_at(self.fall, self.step_s, tau)

    def aggressor_rise_at(self, tau):
        return table_at(self.aggressor_rise, self.step_s, tau)

    def aggressor_fall_at(self, tau):
        return table_at(self.aggressor_fall, self.step_s, tau)


class Handover:
    """First and last change of a pin's word after the ck160 edge before it, at DCW 0 and 63."""

    def __init__(self, data, path):
        values = {name: _number(data, name, path) * 1e-12 for name in HANDOVER_FIGURES}
        self.first = np.array([values["first_dcw0_ps"], values["first_dcw63_ps"]])
        self.last = np.array([values["last_dcw0_ps"], values["last_dcw63_ps"]])
        self.source = _field(data, "source", str, path)
        if np.any(self.last < self.first):
            raise ModelError(f"{path}: a last change lies before its first")
        if np.any(np.diff(self.first) <= 0) or np.any(np.diff(self.last) <= 0):
            raise ModelError(f"{path}: the changes do not grow from DCW 0 to DCW 63")


class Corner:
    """One corner's block results in seconds and volts."""

    def __init__(self, data, path="corner parameters"):
        self.path = path
        self.name = _field(data, "corner", str, path)
        self.vdd = _number(data, "vdd", path)
        self.vddq = _number(data, "vddq", path)
        self.vref = self.vddq / 2
        self.ui = _number(data, "ui_ps", path) * 1e-12
        self.launch = _number(data, "launch_ps", path) * 1e-12

        # Edge responses
        edges = _field(data, "edges", dict, path)
        step = _number(edges, "step_ps", path) * 1e-12
        self.responses = {}
        for case in CASES:
            entry = _field(edges, case, dict, path)
            arrays = [_array(entry, name, path)
                      for name in ("rise_v", "fall_v", "aggressor_rise_v", "aggressor_fall_v")]
            if len({len(array) for array in arrays}) != 1 or len(arrays[0]) < 16:
                raise ModelError(f"{path}: responses of {case} differ in length or are too short")
            self.responses[case] = Response(step, *arrays)

        # Delay lines and DQS45
        self.dcdl = _array(data, "dcdl_delay_ps", path) * 1e-12
        if len(self.dcdl) != 64:
            raise ModelError(f"{path}: dcdl_delay_ps holds {len(self.dcdl)} codes, not 64")
        dqs45 = _field(data, "dqs45", dict, path)
        codes = _array(dqs45, "code", path)
        if len(codes) != 64 or np.any(codes != np.arange(64)):
            raise ModelError(f"{path}: the DQS45 table must list codes 0 to 63 in order")
        self.dqs45_offset = _array(dqs45, "dqs45_minus_dqs0_ps", path) * 1e-12
        self.replica_gap = _array(dqs45, "replica_gap_ps", path) * 1e-12

        # Samplers
        sampler = _field(data, "sampler", dict, path)
        self.aperture_rise = _array(sampler, "aperture_rise_ps", path) * 1e-12
        self.aperture_fall = _array(sampler, "aperture_fall_ps", path) * 1e-12
        self.offset = _array(sampler, "offset_mv", path) * 1e-3
        for name, array in (("aperture_rise_ps", self.aperture_rise),
                            ("aperture_fall_ps", self.aperture_fall), ("offset_mv", self.offset)):
            if len(array) != len(PHASES):
                raise ModelError(f"{path}: sampler {name} needs one value for each of the five samplers")

        # Strobe path
        strobe = _field(data, "strobe", dict, path)
        self.strobe_ccw = int(_number(strobe, "ccw", path))
        self.strobe_dcw = int(_number(strobe, "dcw", path))
        transmit = _field(strobe, "transmit_ps", dict, path)
        self.transmit = np.array([_number(transmit, phase, path) for phase in PHASES]) * 1e-12

        # Receiver and divider copies under mismatch, where the run made them
        self.spread_duty = None
        self.spread_spacing = None
        if "strobe_spread" in data:
            spread = _field(data, "strobe_spread", dict, path)
            self.spread_duty = _array(spread, "duty_error_ps", path) * 1e-12
            self.spread_spacing = _array(spread, "spacing_error_ps", path) * 1e-12
            if len(self.spread_duty) < 2 or len(self.spread_spacing) != 3 * len(self.spread_duty):
                raise ModelError(f"{path}: strobe_spread needs three spacings for each of two or more copies")

        # Word hand-over to the logic, where the run made a word_timing run
        self.handover = None
        if "handover" in data:
            self.handover = Handover(_field(data, "handover", dict, path), f"{path} handover")

    def response(self, route, strength):
        case = f"{route}_{strength}"
        if case not in self.responses:
            raise ModelError(f"no responses for route {route!r} and strength {strength!r}")
        return self.responses[case]

    def aperture(self):
        """Mean of both polarities for each sampler."""
        return (self.aperture_rise + self.aperture_fall) / 2


def table_at(table, step, tau):
    """Linear interpolation in a response table, flat before zero and after its end."""
    position = np.clip(np.asarray(tau, dtype=float) / step, 0.0, len(table) - 1.0)
    index = np.minimum(position.astype(np.int64), len(table) - 2)
    weight = position - index
    return table[index] * (1.0 - weight) + table[index + 1] * weight


def load(path):
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read corner parameters {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: corner parameters must be a JSON object")
    return Corner(data, str(path))


def _field(data, name, kind, path):
    if name not in data:
        raise ModelError(f"{path}: {name} is missing")
    if not isinstance(data[name], kind):
        raise ModelError(f"{path}: {name} has the wrong type")
    return data[name]


def _number(data, name, path):
    value = _field(data, name, (int, float), path)
    if isinstance(value, bool) or not np.isfinite(value):
        raise ModelError(f"{path}: {name} is not a finite number")
    return float(value)


def _array(data, name, path):
    values = _field(data, name, list, path)
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{path}: {name} holds a value that is not a number") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ModelError(f"{path}: {name} must be a flat list of finite numbers")
    return array
