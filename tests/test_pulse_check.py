"""Tests of the channel pulse check."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from printed import figures

SCRIPT = Path(__file__).resolve().parents[1] / "channel" / "pulse_check.py"

# One-pole load of 100 ps behind a 50 ohm source, so S21 is 1/(1 + j w tau)
TAU = 100e-12
PEAK_MV = 488.31

# Trapezoid source of 1 V, one UI at the 50 % points, 30 ps edges
CORNERS = np.array([100e-12, 130e-12, 490.625e-12, 520.625e-12])
SLOPES = np.array([1.0, -1.0, -1.0, 1.0]) / 30e-12


def source_wave(time):
    return sum(slope * np.maximum(time - corner, 0) for slope, corner in zip(SLOPES, CORNERS))


def load_wave(time):
    # Sum the one-pole responses to the four ramps
    total = np.zeros_like(time)
    for slope, corner in zip(SLOPES, CORNERS):
        delay = np.maximum(time - corner, 0)
        total += slope * (delay - TAU * (1 - np.exp(-delay / TAU)))
    return 0.5 * total


def write_case(folder, scale=1.0):
    freq = 10e6 * np.arange(1, 4001)
    s21 = 1 / (1 + 2j * np.pi * freq * TAU)
    rows = np.column_stack([freq, s21.real, s21.imag, 2 * s21.real, 2 * s21.imag])
    np.savetxt(folder / "channel_ac.txt", rows, header="frequency s21_long s21_long s21_short s21_short", comments=" ")
    time = np.union1d(np.arange(0, 4001) * 1e-12, CORNERS)
    rows = np.column_stack([time, source_wave(time), scale * load_wave(time)])
    np.savetxt(folder / "channel_pulse.txt", rows, header="time v(long_source) v(long_rx)", comments=" ")


def run_check(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def test_one_pole_known_answer(tmp_path):
    write_case(tmp_path)
    result = run_check(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["pulse_error_pct"] < 0.2
    assert values["pulse_peak_mv"] == pytest.approx(PEAK_MV, abs=0.5)


def test_closed_form_peak():
    # Check the reference itself against the typed-in peak
    time = np.linspace(0, 2e-9, 200001)
    assert 1000 * load_wave(time).max() == pytest.approx(PEAK_MV, abs=0.01)


@pytest.mark.parametrize("scale, expected", [(1.05, 100 * 0.05 / 1.05), (0.95, 100 * 0.05 / 0.95)])
def test_error_in_both_directions(tmp_path, scale, expected):
    write_case(tmp_path, scale)
    values = figures(run_check(tmp_path).stdout)
    assert values["pulse_error_pct"] == pytest.approx(expected, abs=0.2)
    assert values["pulse_peak_mv"] == pytest.approx(scale * PEAK_MV, abs=0.5)


def test_doubled_pulse_is_caught(tmp_path):
    write_case(tmp_path, 2.0)
    values = figures(run_check(tmp_path).stdout)
    assert values["pulse_error_pct"] == pytest.approx(50, abs=0.5)


@pytest.mark.parametrize("name", ["channel_ac.txt", "channel_pulse.txt"])
def test_missing_file_fails(tmp_path, name):
    write_case(tmp_path)
    (tmp_path / name).unlink()
    result = run_check(tmp_path)
    assert result.returncode != 0
    assert "pulse_error_pct" not in result.stdout


def garble_text(path):
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def garble_column(path):
    path.write_text(path.read_text().replace("s21_long", "s21_other", 2))


def garble_grid(path):
    lines = path.read_text().splitlines()
    del lines[100]
    path.write_text("\n".join(lines) + "\n")


def garble_value(path):
    lines = path.read_text().splitlines()
    fields = lines[50].split()
    fields[2] = "nan"
    lines[50] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def truncate(path):
    path.write_text(path.read_text()[:40])


@pytest.mark.parametrize(
    "name, garble",
    [
        ("channel_ac.txt", garble_text),
        ("channel_ac.txt", garble_column),
        ("channel_ac.txt", garble_grid),
        ("channel_ac.txt", truncate),
        ("channel_pulse.txt", garble_value),
        ("channel_pulse.txt", truncate),
    ],
)
def test_garbled_file_fails(tmp_path, name, garble):
    write_case(tmp_path)
    garble(tmp_path / name)
    result = run_check(tmp_path)
    assert result.returncode != 0
    assert "pulse_error_pct" not in result.stdout


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
