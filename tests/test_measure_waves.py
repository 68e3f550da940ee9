"""Waveform reading and crossings"""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.waves import canonical_name, crossings, edges, read_waves, run_figures

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("name, message", [
    ("measure_waves_missing.txt", "cannot read"),
    ("measure_waves_empty.txt", "empty"),
    ("measure_waves_header_only.txt", "no data rows"),
    ("measure_waves_no_header.txt", "first line must name"),
    ("measure_waves_bad_number.txt", ":3: cannot read '0.2x'"),
    ("measure_waves_short_row.txt", ":3: row has 2 values"),
    ("measure_waves_time_repeats.txt", ":4: time does not increase"),
    ("measure_waves_time_back.txt", ":4: time does not increase"),
    ("measure_waves_repeated_name.txt", "more than once"),
    ("measure_waves_nan.txt", ":3: value is not finite"),
])
def test_garbled_file_raises(name, message):
    with pytest.raises(MeasureError, match=message.replace("(", r"\(")):
        read_waves(CASES / name)


def test_missing_column_raises():
    with pytest.raises(MeasureError, match="no column 'ck0'"):
        read_waves(CASES / "measure_waves_no_ck0.txt", required=("rx_in", "ck0"))


def test_branch_spellings_name_one_source():
    branch = read_waves(CASES / "measure_waves_branch.txt")
    current = read_waves(CASES / "measure_waves_current.txt")
    for waves in (branch, current):
        for spelling in ("vdd_tx", "i(vdd_tx)", "vdd_tx#branch"):
            assert waves.current(spelling).tolist() == [-1e-3, -1e-3]
        assert waves["rx_in"].tolist() == [0.1, 0.3]


def test_canonical_names():
    assert canonical_name("VDD_TX#branch") == "i(vdd_tx)"
    assert canonical_name("v(rx_in)") == "rx_in"
    assert canonical_name("v(a,b)") == "v(a,b)"


def test_both_spellings_of_one_source_are_refused(tmp_path):
    path = tmp_path / "both.txt"
    path.write_text("time i(vdd_tx) vdd_tx#branch\n0 -1e-3 -1e-3\n1e-9 -1e-3 -1e-3\n")
    with pytest.raises(MeasureError, match="more than once"):
        read_waves(path)


def test_crossings_interpolate_on_uneven_grid():
    time = np.array([0.0, 1.0, 3.0, 3.5, 7.0, 8.0])
    values = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(time, values, 0.25, "rising") == pytest.approx([1.5])
    assert crossings(time, values, 0.25, "falling") == pytest.approx([3.5 + 0.75 * 3.5])
    assert crossings(time, values, 0.25, "either") == pytest.approx([1.5, 6.125])


def test_crossings_against_a_moving_level():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 1.0])
    level = np.array([0.0, 0.5, 2.0])
    assert crossings(time, values - level, 0.0, "falling") == pytest.approx([4 / 3])


def test_crossings_refuse_unknown_direction():
    with pytest.raises(MeasureError, match="direction"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_edges_keep_window():
    waves = read_waves(CASES / "measure_waves_current.txt")
    assert edges(waves, "rx_in", 0.2, "rising") == pytest.approx([0.5e-9])
    assert edges(waves, "rx_in", 0.2, "rising", start=0.6e-9).size == 0
    assert edges(waves, "rx_in", 0.2, "falling").size == 0


def test_run_figures_reads_each_name_once(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("lane: aperture 81.8 ps\naperture_ps = 81.8\nvdd_v = 1.14\nstart_s = 1.35e-08\n")
    assert run_figures(log, ("vdd_v", "start_s", "aperture_ps")) == {
        "vdd_v": 1.14, "start_s": 1.35e-08, "aperture_ps": 81.8}


@pytest.mark.parametrize("text, message", [
    ("vdd_v = 1.14\n", "prints aperture_ps 0 times"),
    ("aperture_ps = 81.8\naperture_ps = 60.9\n", "prints aperture_ps 2 times"),
    ("aperture_ps = 81.8ps\n", "is not a number"),
    ("aperture_ps = nan\n", "is not a number"),
])
def test_run_figures_fail_on_a_missing_repeated_or_garbled_figure(tmp_path, text, message):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(MeasureError, match=message):
        run_figures(log, ("aperture_ps",))


def test_run_figures_fail_without_the_log(tmp_path):
    with pytest.raises(MeasureError):
        run_figures(tmp_path / "none.log", ("aperture_ps",))
