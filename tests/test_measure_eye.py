"""Folded eye at the sampler input"""

import math

import numpy as np
import pytest

from measure import MeasureError
from measure.eye import describe, measure_eye
from measure.waves import Waves
from test_measure_signals import UI, VDD, LaneSpec, lane_waves

PS = 1e-12

# The synthetic NRZ crosses VREF on its bit boundary or rise/14 after it
RISE = LaneSpec().rise
SPREAD = RISE / 14


def eye_of(spec, start=None):
    waves, _ = lane_waves(spec)
    return measure_eye(waves, UI, VDD, spec.start if start is None else start)


def phase(eye, clock):
    return next(item for item in eye.phases if item.clock == clock)


def test_clean_eye():
    eye = eye_of(LaneSpec())
    for item in eye.phases:
        assert item.height == pytest.approx(0.300, abs=1e-6)
        assert item.width == pytest.approx(UI - SPREAD, abs=0.01 * PS)
        assert item.centre == pytest.approx(SPREAD / 2, abs=0.01 * PS)
        assert item.traces in (53, 54)
    assert eye.width_ui == pytest.approx(1 - SPREAD / UI, abs=1e-5)
    assert eye.centre_error == pytest.approx(SPREAD / 2, abs=0.01 * PS)


def test_late_clock_gives_negative_centre():
    eye = eye_of(LaneSpec(offsets={"ck90": 20 * PS}))
    assert phase(eye, "ck90").centre == pytest.approx(SPREAD / 2 - 20 * PS, abs=0.01 * PS)
    assert phase(eye, "ck0").centre == pytest.approx(SPREAD / 2, abs=0.01 * PS)
    assert "centre -17.5 ps" in describe(phase(eye, "ck90"), UI)


def test_early_clock_gives_positive_centre():
    eye = eye_of(LaneSpec(offsets={"ck270": -20 * PS}))
    assert phase(eye, "ck270").centre == pytest.approx(SPREAD / 2 + 20 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("offsets, worst_clock, worst", [
    ({"ck90": 20 * PS, "ck180": -30 * PS}, "ck180", 32.5 * PS),
    ({"ck90": -30 * PS, "ck180": 20 * PS}, "ck90", 32.5 * PS),
    ({"ck0": 40 * PS, "ck270": -10 * PS}, "ck0", 37.5 * PS),
])
def test_worst_centre_in_either_order(offsets, worst_clock, worst):
    eye = eye_of(LaneSpec(offsets=offsets))
    assert eye.centre_error == pytest.approx(worst, abs=0.01 * PS)
    assert abs(phase(eye, worst_clock).centre) == pytest.approx(worst, abs=0.01 * PS)


@pytest.mark.parametrize("droop, heights", [
    ({1: 0.02, 2: 0.08}, {"ck0": 0.30, "ck90": 0.28, "ck180": 0.22, "ck270": 0.30}),
    ({1: 0.08, 2: 0.02}, {"ck0": 0.30, "ck90": 0.22, "ck180": 0.28, "ck270": 0.30}),
])
def test_worst_height_in_either_order(droop, heights):
    eye = eye_of(LaneSpec(droop=droop))
    for clock, height in heights.items():
        assert phase(eye, clock).height == pytest.approx(height, abs=1e-6)
    assert eye.height == pytest.approx(0.22, abs=1e-6)


@pytest.mark.parametrize("late_rise, widths", [
    ({1: 20 * PS, 3: 10 * PS}, {"ck90": 20 * PS, "ck270": 10 * PS}),
    ({1: 10 * PS, 3: 20 * PS}, {"ck90": 10 * PS, "ck270": 20 * PS}),
])
def test_worst_width_in_either_order(late_rise, widths):
    eye = eye_of(LaneSpec(late_rise=late_rise))
    for clock in ("ck0", "ck180"):
        assert phase(eye, clock).width == pytest.approx(UI - SPREAD, abs=0.01 * PS)
    for clock, loss in widths.items():
        assert phase(eye, clock).width == pytest.approx(UI - SPREAD - loss, abs=0.01 * PS)
    assert eye.width == pytest.approx(UI - SPREAD - 20 * PS, abs=0.01 * PS)


def test_sampling_on_the_boundary_shows_a_closed_eye():
    eye = eye_of(LaneSpec(offsets={"ck180": UI / 2}))
    closed = phase(eye, "ck180")
    assert closed.width < 0.05 * UI
    assert closed.height < 0.05
    assert eye.width == closed.width and eye.height == closed.height


def test_vref_is_read_from_its_column():
    waves, _ = lane_waves(LaneSpec())
    moved = Waves("moved", dict(waves.columns, vref=np.full(waves.time.size, 0.37)))
    eye = measure_eye(moved, UI, VDD, LaneSpec().start)
    assert eye.height == pytest.approx(0.05, abs=1e-6)


def test_no_traces_is_reported_closed():
    waves, _ = lane_waves(LaneSpec())
    eye = measure_eye(waves, UI, VDD, waves.time[-1])
    for item in eye.phases:
        assert (item.traces, item.height, item.width) == (0, 0.0, 0.0)
        assert item.closed == "no traces"
    assert eye.width_ui == 0.0 and eye.centre_error == math.inf
    assert "closed, no traces" in describe(eye.phases[0], UI)


def test_data_on_one_side_of_vref_is_closed():
    waves, _ = lane_waves(LaneSpec())
    stuck = Waves("stuck", dict(waves.columns, rx_in=np.full(waves.time.size, 0.4)))
    eye = measure_eye(stuck, UI, VDD, LaneSpec().start)
    for item in eye.phases:
        assert item.closed.startswith("every trace above VREF")
        assert (item.height, item.width) == (0.0, 0.0)
    assert "=" not in describe(eye.phases[0], UI)


def test_missing_sampler_input_raises():
    waves, _ = lane_waves(LaneSpec())
    columns = dict(waves.columns)
    del columns["rx_in"]
    with pytest.raises(MeasureError, match="no column 'rx_in'"):
        measure_eye(Waves("cut", columns), UI, VDD, 0.0)


def test_bad_ui_raises():
    waves, _ = lane_waves(LaneSpec())
    with pytest.raises(MeasureError, match="UI"):
        measure_eye(waves, 0.0, VDD, 0.0)
