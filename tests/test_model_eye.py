"""Peak-distortion eye and the model's loops"""

import math

import numpy as np
import pytest

from model import ModelError
from model.corner import CASES, Corner
from model.eye import (budget, choose_dcw, dqs45_offset, lock_ccw, peak_distortion_eye, report,
                       timing_margin)

UI_PS = 390.625
STEP_PS = 1.0
WINDOW_PS = 7 * UI_PS


def single_pole(tau_ps, delay_ps=0.0, swing=0.4):
    """Rising and falling edges of a one-pole RC response starting delay_ps after the transmit edge."""
    time = np.arange(0.0, WINDOW_PS, STEP_PS)
    step = np.where(time > delay_ps, 1.0 - np.exp(-(time - delay_ps) / tau_ps), 0.0)
    return swing * step, swing * (1.0 - step)


def one_tap(tap, swing=0.4, delay_ps=100.0, ramp_ps=20.0):
    """Edges that reach (1 - tap) of the swing within ramp_ps and the rest one UI later."""
    time = np.arange(0.0, WINDOW_PS, STEP_PS)
    first = np.clip((time - delay_ps) / ramp_ps, 0.0, 1.0)
    second = np.clip((time - delay_ps - UI_PS) / ramp_ps, 0.0, 1.0)
    step = (1.0 - tap) * first + tap * second
    return swing * step, swing * (1.0 - step)


def make_corner(rise, fall, aggressor=None, aperture_ps=40.0, dcdl_step_ps=10.0, spread=None):
    """Corner whose four cases share the given edges, with linear code tables."""
    quiet = [0.0] * len(rise) if aggressor is None else list(aggressor)
    case = {"rise_v": list(rise), "fall_v": list(fall),
            "aggressor_rise_v": quiet, "aggressor_fall_v": [-value for value in quiet]}
    codes = np.arange(64)
    data = {
        "corner": "synthetic", "vdd": 1.2, "vddq": 0.4, "ui_ps": UI_PS, "launch_ps": 1000.0,
        "edges": {"step_ps": STEP_PS, **{name: case for name in CASES}},
        "dcdl_delay_ps": (800.0 + dcdl_step_ps * codes).tolist(),
        "dqs45": {"code": codes.tolist(), "dqs45_minus_dqs0_ps": (100.0 + 3.0 * codes).tolist(),
                  "replica_gap_ps": (6.0 * (codes - 40) + 1.0).tolist()},
        "sampler": {"aperture_rise_ps": [aperture_ps] * 5, "aperture_fall_ps": [aperture_ps] * 5,
                    "offset_mv": [0.0] * 5},
        "strobe": {"ccw": 32, "dcw": 32,
                   "transmit_ps": {"dqs0": 2000.0, "dqs45": 2195.3, "dqs90": 2390.6,
                                   "dqs180": 2781.3, "dqs270": 3171.9}},
    }
    if spread is not None:
        data["strobe_spread"] = spread
    return Corner(data)


def test_single_pole_width_matches_closed_form():
    # The worst one after a run of zeros and the worst zero after a run of ones cross VREF at
    # tau ln 2 and at T + tau ln(2 (1 - exp(-T/tau))), so the width is T + tau ln(1 - exp(-T/tau)).
    for tau in (0.5 * UI_PS, UI_PS):
        print(f"single pole, tau {tau} ps")
        eye = peak_distortion_eye(make_corner(*single_pole(tau)), crosstalk=False)
        expected = UI_PS + tau * math.log(1.0 - math.exp(-UI_PS / tau))
        assert eye.width * 1e12 == pytest.approx(expected, abs=0.5)


def test_single_pole_height_at_centre():
    tau = 0.5 * UI_PS
    eye = peak_distortion_eye(make_corner(*single_pole(tau)), crosstalk=False)
    centre = eye.centre * 1e12
    worst_one = min(1 - math.exp(-centre / tau),
                    math.exp(-(centre - UI_PS) / tau) - math.exp(-centre / tau))
    assert eye.height * 1e3 == pytest.approx(0.4e3 * (2 * worst_one - 1), abs=0.5)


def test_doubling_the_tap_doubles_the_closure():
    heights = {}
    for tap in (0.05, 0.10):
        print(f"one post-cursor tap of {tap}")
        heights[tap] = peak_distortion_eye(make_corner(*one_tap(tap)), crosstalk=False).height
    closure = {tap: 0.4 - height for tap, height in heights.items()}
    assert closure[0.05] == pytest.approx(2 * 0.05 * 0.4, abs=1e-4)
    assert closure[0.10] / closure[0.05] == pytest.approx(2.0, rel=0.01)


def test_crosstalk_closes_the_eye_by_its_peak():
    rise, fall = one_tap(0.0)
    time = np.arange(0.0, WINDOW_PS, STEP_PS)
    spike = 0.03 * np.exp(-((time - 300.0) / 40.0) ** 2)
    clean = peak_distortion_eye(make_corner(rise, fall), crosstalk=False)
    coupled = peak_distortion_eye(make_corner(rise, fall, aggressor=spike))
    assert clean.height - coupled.height == pytest.approx(2 * 0.03, abs=2e-3)


def test_more_aperture_moves_the_chosen_code_down_by_the_same_time():
    rise, fall = single_pole(0.3 * UI_PS, delay_ps=200.0)
    for step_ps in (10.0, 5.0):
        codes = {}
        for aperture in (40.0, 60.0):
            corner = make_corner(rise, fall, aperture_ps=aperture, dcdl_step_ps=step_ps)
            ccw = lock_ccw(corner)
            codes[aperture] = choose_dcw(corner, ccw, 0.3)
            print(f"step {step_ps} ps, aperture {aperture} ps: CCW {ccw}, DCW {codes[aperture]}")
        assert (codes[40.0] - codes[60.0]) * step_ps == pytest.approx(20.0, abs=step_ps / 2 + 1e-9)
        assert codes[60.0] < codes[40.0]


def test_chosen_code_puts_dqs45_on_the_crossing():
    corner = make_corner(*single_pole(0.3 * UI_PS, delay_ps=200.0))
    ccw = lock_ccw(corner)
    dcw = choose_dcw(corner, ccw, 0.3)
    assert abs(dqs45_offset(corner, ccw, dcw, 0.3)) <= 5e-12 + 1e-15
    assert dqs45_offset(corner, ccw, dcw + 2, 0.3) > dqs45_offset(corner, ccw, dcw, 0.3)


def test_replica_search_stops_at_the_reversal():
    corner = make_corner(*single_pole(100.0))
    assert lock_ccw(corner) == 40
    corner.replica_gap = -corner.replica_gap
    with pytest.raises(ModelError):
        lock_ccw(corner)


def test_margin_falls_with_each_budget_term():
    eye = peak_distortion_eye(make_corner(*single_pole(100.0)), crosstalk=False)
    base, sigma = timing_margin(eye, {"a": 10e-12}, {"b": 3e-12, "c": 4e-12}, 2.0e9)
    assert sigma * 1e12 == pytest.approx(math.hypot(2.0, 1.0), rel=1e-6)
    assert base == pytest.approx(eye.width / 2 - 7.034 * sigma - 10e-12 - 5e-12, rel=1e-9)
    wider, _ = timing_margin(eye, {"a": 20e-12}, {"b": 3e-12, "c": 4e-12}, 2.0e9)
    assert base - wider == pytest.approx(10e-12, rel=1e-9)


SPREAD = {"duty_error_ps": [3.0, -1.0], "spacing_error_ps": [4.0, -4.0, 4.0, -2.0, 2.0, -4.0]}


def test_strobe_spread_enters_the_random_budget():
    rise, fall = single_pole(100.0)
    _, without = budget(make_corner(rise, fall), 32)
    _, random = budget(make_corner(rise, fall, spread=SPREAD), 32)
    assert "strobe_spacing_mismatch_ps" not in without
    assert random["strobe_spacing_mismatch_ps"] * 1e12 == pytest.approx(math.sqrt(72.0 / 5.0), rel=1e-9)
    assert {name: value for name, value in random.items() if name in without} == without


def test_report_prints_the_copies_and_worst_errors():
    rise, fall = single_pole(100.0)
    plain = dict(report(make_corner(rise, fall), "long", "strong", ccw=32, dcw=32))
    figures = dict(report(make_corner(rise, fall, spread=SPREAD), "long", "strong", ccw=32, dcw=32))
    assert plain["strobe_copies"] == 0 and "strobe_spacing_worst_ps" not in plain
    assert figures["strobe_copies"] == 2
    assert figures["strobe_duty_worst_ps"] == pytest.approx(3.0)
    assert figures["strobe_spacing_worst_ps"] == pytest.approx(4.0)
    assert figures["strobe_duty_mismatch_ps"] == pytest.approx(math.sqrt(8.0))
    assert figures["timing_margin_ui"] < plain["timing_margin_ui"]


def test_spread_without_three_spacings_a_copy_fails():
    rise, fall = single_pole(100.0)
    with pytest.raises(ModelError, match="three spacings"):
        make_corner(rise, fall, spread={"duty_error_ps": [3.0, -1.0], "spacing_error_ps": [4.0, -4.0]})
