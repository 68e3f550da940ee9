"""Figures of the logic bench"""

import pytest

from logic import LogicError
from logic.bench import build_folder, complete, figures_of
from logic.figures import changes_per_10us, code_changes, summarise, worst_magnitude
from logic.harness import spread_skews, ui_in_codes

UI = 390.625e-12


def test_code_changes_counts_each_pin():
    history = [[1, 2, 3], [1, 3, 3], [2, 2, 3], [2, 2, 3]]
    assert code_changes(history) == 3


def test_code_changes_needs_rows_of_one_length():
    with pytest.raises(LogicError):
        code_changes([[1, 2], [1]])
    with pytest.raises(LogicError):
        code_changes([])


def test_changes_per_10us_scales_by_pins_and_time():
    # 32 changes over 16 pins in 1,600 cycles of 6.25 ns (10 us) is 2 a pin.
    assert changes_per_10us(32, 1600, 16, 6.25e-9) == pytest.approx(2.0)
    assert changes_per_10us(32, 3200, 16, 6.25e-9) == pytest.approx(1.0)
    with pytest.raises(LogicError):
        changes_per_10us(1, 0, 16, 6.25e-9)


def test_worst_magnitude_in_both_orders():
    assert worst_magnitude([10e-12, -30e-12]) == -30e-12
    assert worst_magnitude([-30e-12, 10e-12]) == -30e-12
    assert worst_magnitude([30e-12, -10e-12]) == 30e-12


def test_summary_sums_failed_pins_and_keeps_worst_cycles():
    results = [
        {"name": "a", "kind": "pass", "failed_pins": 0, "train_cycles": 400},
        {"name": "b", "kind": "pass", "failed_pins": 3, "train_cycles": 900},
        {"name": "c", "kind": "pass", "failed_pins": 0, "train_cycles": 520},
        {"name": "d", "kind": "unreachable", "reported": True},
        {"name": "e", "kind": "unreachable", "reported": False},
        {"name": "r", "kind": "reset", "unknowns": 0},
    ]
    figures = summarise(results)
    assert figures["train_failures"] == 3
    assert figures["train_cycles"] == 520
    assert figures["unreachable_missed"] == 1
    assert figures["unreachable_cases"] == 2
    assert summarise(list(reversed(results)))["train_cycles"] == 520


def test_summary_adds_wrong_data_and_hop_errors():
    results = [
        {"name": "a", "kind": "pass", "failed_pins": 1, "data_wrong": [3], "hop_errors": 0},
        {"name": "b", "kind": "pass", "failed_pins": 2, "hop_data_wrong": [0, 5], "hop_errors": 7},
        {"name": "c", "kind": "pass", "failed_pins": 16, "hop_errors": None},
        {"name": "r", "kind": "reset", "unknowns": 0},
    ]
    for order in (results, list(reversed(results))):
        figures = summarise(order)
        assert figures["data_wrong_pins"] == 3
        assert figures["hop_errors"] == 7


def test_summary_with_garbled_data_or_hop_counts_fails():
    reset = {"name": "r", "kind": "reset", "unknowns": 0}
    for bad in ({"data_wrong": 3}, {"hop_errors": -1}, {"hop_errors": "2"}):
        with pytest.raises(LogicError):
            summarise([{"name": "a", "kind": "pass", "failed_pins": 0, **bad}, reset])


def test_summary_without_reset_result_fails():
    with pytest.raises(LogicError):
        summarise([{"name": "a", "kind": "pass", "failed_pins": 0, "train_cycles": 1}])


def test_summary_rejects_garbled_pin_count():
    with pytest.raises(LogicError):
        summarise([{"name": "a", "kind": "pass", "failed_pins": 17},
                   {"name": "r", "kind": "reset", "unknowns": 0}])


def test_cases_without_result_count_as_misses():
    figures = figures_of(complete([]))
    # 8 start states, 3 reach cases, drift, the slow spread and drift, 12 rail hops, balanced votes
    # and idle burst
    assert figures["train_failures"] == 28 * 16
    assert figures["unreachable_missed"] == 2
    assert figures["unreachable_cases"] == 0
    assert figures["reset_unknowns"] == 9
    assert figures["replay_misses"] == 2
    assert figures["strobe_stop_missed"] == 1


class LinePlant:
    """Sampling error that rises by a fixed step a code and wraps at the UI."""

    def __init__(self, step_s, start_s=0.0):
        self.step_s = step_s
        self.start_s = start_s

    def sampling_error_s(self, pin, ccw, dcw):
        error = self.start_s + dcw * self.step_s
        return error - UI * round(error / UI)


def test_ui_in_codes_from_a_known_step():
    assert ui_in_codes(LinePlant(8.75e-12)) == 45
    assert ui_in_codes(LinePlant(7.0e-12, start_s=-150e-12)) == 56


class FourPhasePlant(LinePlant):
    """Mean of four phases one UI apart that each wrap, as the plant gives it."""

    def sampling_error_s(self, pin, ccw, dcw):
        errors = []
        for phase in range(4):
            error = self.start_s + dcw * self.step_s + phase * 0.3e-12
            errors.append(error - UI * round(error / UI))
        return sum(errors) / 4


def test_ui_in_codes_through_quarter_jumps():
    assert ui_in_codes(FourPhasePlant(8.75e-12, start_s=-190e-12)) == 45


def test_ui_in_codes_rejects_a_falling_line():
    with pytest.raises(LogicError):
        ui_in_codes(LinePlant(-8.75e-12))


def test_ui_in_codes_rejects_a_step_too_small_to_hop():
    with pytest.raises(LogicError):
        ui_in_codes(LinePlant(4.375e-12))


def test_spread_skews_span_and_order():
    skews = spread_skews(3)
    assert len(skews) == 16
    assert min(skews) == pytest.approx(-0.3) and max(skews) == pytest.approx(0.3)
    assert skews == spread_skews(3)
    assert skews != spread_skews(4)


def test_build_lands_in_the_run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert build_folder() == tmp_path / "icarus"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert build_folder().parts[-3:] == ("build", "logic", "bench")
