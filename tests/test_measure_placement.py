"""Delay-line code placement and phase spacing"""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.placement import choose_code, main, phase_spacing, place_phase, read_table
from test_measure_signals import UI, VDD, LaneSpec, lane_columns, lane_waves, write_waves

CASES = Path(__file__).parent / "cases"
PS = 1e-12
LINEAR = 100.0 + 10.0 * np.arange(64)
CROSSINGS = 1.0e-9 + np.arange(-2, 3) * UI


def test_edge_moved_onto_a_crossing():
    placement = choose_code(LINEAR, 0.9e-9, 32, CROSSINGS)
    assert (placement.code, placement.residual_ps) == (42, pytest.approx(0.0, abs=1e-6))


def test_measured_code_sets_the_reference():
    placement = choose_code(LINEAR, 0.9e-9, 22, CROSSINGS)
    assert placement.code == 32


@pytest.mark.parametrize("shift, residual", [(3 * PS, 3.0), (-3 * PS, -3.0)])
def test_residual_sign_is_edge_minus_crossing(shift, residual):
    placement = choose_code(LINEAR, 0.9e-9 + shift, 32, CROSSINGS[2:])
    assert placement.code == 42
    assert placement.residual_ps == pytest.approx(residual, abs=1e-6)


def test_nearest_crossing_may_lie_earlier():
    placement = choose_code(LINEAR, 1.2e-9, 32, CROSSINGS)
    assert placement.code == 12
    assert placement.residual_ps == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("tied, chosen", [((10, 36), 36), ((28, 50), 28), ((31, 33), 31)])
def test_tie_goes_to_the_code_nearest_mid_range(tied, chosen):
    table = 1000.0 + 10.0 * np.arange(64)
    table[list(tied)] = 500.0
    placement = choose_code(table, 1.0e-9, 0, [1.0e-9 - 500 * PS])
    assert placement.code == chosen


def test_flat_table_chooses_mid_range():
    placement = choose_code(np.full(64, 200.0), 1.0e-9, 5, [1.1e-9])
    assert (placement.code, placement.residual_ps) == (32, pytest.approx(-100.0))


@pytest.mark.parametrize("table, code, crossings, message", [
    (LINEAR[:63], 32, CROSSINGS, "64 delays"),
    (np.append(LINEAR[:63], np.nan), 32, CROSSINGS, "not finite"),
    (LINEAR, 64, CROSSINGS, "measured code"),
    (LINEAR, 32, [], "no DQ crossing"),
])
def test_bad_inputs_raise(table, code, crossings, message):
    with pytest.raises(MeasureError, match=message):
        choose_code(table, 1e-9, code, crossings)


def test_table_files():
    assert read_table(CASES / "measure_dcdl_linear.txt") == pytest.approx(LINEAR)
    with pytest.raises(MeasureError, match="64 delays"):
        read_table(CASES / "measure_dcdl_63_codes.txt")
    with pytest.raises(MeasureError, match="in order"):
        read_table(CASES / "measure_dcdl_codes_out_of_order.txt")
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(CASES / "measure_dcdl_missing.txt")


def test_command_line(capsys):
    status = main(["--table", str(CASES / "measure_dcdl_linear.txt"), "--t45", "0.9e-9",
                   "--code", "32", "--crossings", str(CASES / "measure_crossings.txt")])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == ["dcw = 42", "dcw_residual_ps = 0.00"]


def test_command_line_from_waves(tmp_path, capsys):
    # Bit 10 falls after two ones, so it crosses VREF rise/14 (5 ps) after its boundary
    spec = LaneSpec(delay=150 * PS, bits=40)
    assert spec.sent[8:11].tolist() == [1, 1, 0]
    columns, _ = lane_columns(spec)
    path = write_waves(tmp_path / "lane.txt", columns)
    t45 = 150 * PS + 10 * UI + 5 * PS - 201 * PS
    status = main(["--table", str(CASES / "measure_dcdl_linear.txt"), "--t45", repr(t45),
                   "--code", "32", "--waves", str(path)])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == ["dcw = 52", "dcw_residual_ps = -1.00"]


@pytest.mark.parametrize("crossings", ["measure_crossings_garbled.txt",
                                       "measure_crossings_missing.txt"])
def test_command_line_refuses_garbled_crossings(crossings, capsys):
    status = main(["--table", str(CASES / "measure_dcdl_linear.txt"), "--t45", "0.9e-9",
                   "--code", "32", "--crossings", str(CASES / crossings)])
    assert status == 1
    assert capsys.readouterr().out == ""


def test_phase_spacing_shows_a_late_dqs0():
    waves, _ = lane_waves(LaneSpec(offsets={"ck0": 22 * PS}))
    spacings = {(item.first, item.second): item for item in
                phase_spacing(waves, VDD, UI, LaneSpec().start)}
    assert spacings[("ck0", "ck90")].error == pytest.approx(-22 * PS, abs=0.01 * PS)
    assert spacings[("ck270", "ck0")].error == pytest.approx(22 * PS, abs=0.01 * PS)
    assert spacings[("ck90", "ck180")].mean == pytest.approx(UI, abs=0.01 * PS)
    assert spacings[("ck180", "ck270")].error == pytest.approx(0.0, abs=0.01 * PS)


def test_phase_spacing_without_edges_raises():
    waves, _ = lane_waves(LaneSpec())
    with pytest.raises(MeasureError, match="no ck0 rising edge"):
        phase_spacing(waves, VDD, UI, waves.time[-1])


def test_sparse_crossings_still_give_the_phase():
    # Data crosses at only a few boundaries, none next to the edges, and the edges sit 0.3 UI late
    crossings = np.array([3, 4, 11, 19, 20, 33]) * UI + np.array([4, -4, 3, -3, 2, -2]) * PS
    edges45 = np.array([2, 4, 6, 8]) * 4 * UI + 0.3 * UI
    placement = place_phase(LINEAR, edges45, 32, crossings, UI)
    assert placement.code == 20
    assert placement.residual_ps == pytest.approx(0.3 * UI / PS - 120.0, abs=1e-6)


def test_early_edges_move_later():
    # Edges 72 ps before the crossing phase need about seven codes more
    crossings = np.arange(1, 30) * UI
    edges45 = np.array([2, 4, 6]) * 4 * UI - 72 * PS
    placement = place_phase(LINEAR, edges45, 32, crossings, UI)
    assert placement.code == 39
    assert placement.residual_ps == pytest.approx(-2.0, abs=1e-6)


def test_mid_range_solution_preferred():
    # A 41 ps late edge is met by four codes down or by 35 codes up, and the nearer to mid wins
    wide = 50.0 + 11.0 * np.arange(64)
    crossings = np.arange(1, 30) * UI
    edges45 = np.array([2, 4, 6]) * 4 * UI + 41 * PS
    placement = place_phase(wide, edges45, 32, crossings, UI)
    assert placement.code == 28
    assert placement.residual_ps == pytest.approx(-3.0, abs=1e-6)


def test_offset_across_the_fold():
    # Edges 0.49 UI late and 0.49 UI early are the same phase seen from either side
    crossings = np.arange(1, 30) * UI
    late = place_phase(LINEAR, np.array([8, 16]) * UI + 0.49 * UI, 32, crossings, UI)
    early = place_phase(LINEAR, np.array([8, 16]) * UI - 0.51 * UI, 32, crossings, UI)
    assert late.code == early.code


def test_crossings_with_no_common_phase_refused():
    crossings = np.array([0.0, 0.25, 0.5, 0.75]) * UI + 10 * UI
    with pytest.raises(MeasureError):
        place_phase(LINEAR, [3 * UI], 32, crossings, UI)


def test_edges_needed():
    with pytest.raises(MeasureError):
        place_phase(LINEAR, [], 32, CROSSINGS, UI)
    with pytest.raises(MeasureError):
        place_phase(LINEAR, [3 * UI], 32, [], UI)


def test_command_line_needs_an_edge_source(capsys):
    status = main(["--table", str(CASES / "measure_dcdl_linear.txt"), "--code", "32",
                   "--crossings", str(CASES / "measure_crossings.txt")])
    assert status == 1
