"""Word hand-over timing"""

import os
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import pytest

from measure.handover import main
from printed import figures
from test_measure_signals import VDD, write_waves

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
STOP = 30 * NS
RAMP = 10e-12
CK160 = tuple(3.0 + 3.125 * index for index in range(9))
PARITY = tuple(3.2 + 3.125 * index for index in range(9))
REGISTER = ("code0", "code1", "code2", "code3", "top1", "top2", "top3")


@dataclass
class Run:
    """Edge times in ns. Words are (ck160 edge index, first, last) with q0 first and q7 last."""
    words: tuple = ((1, 1.0, 1.07), (2, 1.0, 1.07), (4, 1.7, 1.77), (5, 1.4, 1.47), (6, 1.4, 1.47))
    dropped: tuple = ()
    dcw_step: float = 12.7
    code_moves: tuple = tuple(14.0 + 0.02 * index for index in range(7))
    extra_moves: dict = field(default_factory=dict)
    captures: tuple = (2.40, 2.35, 2.42, 3.38)
    ccw_early: tuple = (0.60, 0.62, 0.58, 0.61)
    ccw_late: tuple = (2.16, 2.14, 2.18, 2.17)
    parity_offsets: tuple = (1.0, 1.0, 0.7, 1.0, 2.6, 1.0, 1.0, 1.0)
    ck160: tuple = CK160


def pulses(falls, width):
    """Edges of a clock that is high at rest and low for width after each fall."""
    return [edge for fall in falls for edge in (fall, fall + width)]


def line_edges(run):
    """Times, in ns, at which every column changes state."""
    lines = {"ck160": list(run.ck160), "parity": list(PARITY)}

    # Place the words, after a power-up move and a start-up move of q0 alone
    for bit in range(8):
        lines[f"q{bit}"] = [0.5] + ([2.0] if bit == 0 else [])
    for number, (edge, first, last) in enumerate(run.words):
        for bit in range(8):
            if (number, bit) not in run.dropped:
                lines[f"q{bit}"].append(CK160[edge] + first + (last - first) * bit / 7)

    # Step the code, with a power-up glitch on top1 before the step
    lines["dcw0"] = [] if run.dcw_step is None else [run.dcw_step]
    for name, move in zip(REGISTER, run.code_moves):
        lines[name] = [move] + run.extra_moves.get(name, [])
    lines["top1"] += [0.3, 0.4]

    # Clock the registers, each with one fall before ck160 starts
    lines["capture"] = pulses([2.0] + [CK160[1 + index] + delay
                                       for index, delay in enumerate(run.captures)], 0.4)
    falls = [2.2] + [CK160[1 + index] + delay for index, delay in enumerate(run.ccw_early)]
    falls += [CK160[1 + index] + delay for index, delay in enumerate(run.ccw_late)]
    lines["ccw_capture"] = pulses(falls, 0.4)

    # Sample parity, once before its first change and once after its last
    rises = [PARITY[index] + offset for index, offset in enumerate(run.parity_offsets)]
    lines["parity_clock"] = [edge for rise in [3.0, *rises, 28.3] for edge in (rise, rise + 0.39)]
    return {name: sorted(edges) for name, edges in lines.items()}


def write_run(directory, run, drop=()):
    """Write waves.txt with ramps of RAMP centred on each edge, every knot on the time grid."""
    lines = line_edges(run)
    # Snap the grid to whole femtoseconds so that no two points print alike
    knots = [round((edge * NS + side * RAMP / 2) * 1e15) for edges in lines.values()
             for edge in edges for side in (-1, 1)]
    time = np.union1d(np.arange(0, round(STOP * 1e15), 50_000), knots) * 1e-15
    columns = {"time": time}
    high_at_rest = ("capture", "ccw_capture")
    for name, edges in lines.items():
        level = 1 if name in high_at_rest else 0
        knot_time = [0.0]
        knot_value = [level * VDD]
        for edge in edges:
            knot_time += [edge * NS - RAMP / 2, edge * NS + RAMP / 2]
            knot_value += [level * VDD, (1 - level) * VDD]
            level = 1 - level
        columns[name] = np.interp(time, knot_time, knot_value)
    for name in drop:
        del columns[name]
    return write_waves(directory / "waves.txt", columns)


def run_handover(tmp_path, capsys, run, drop=()):
    waves = write_run(tmp_path, run, drop)
    status = main(["--waves", str(waves), "--vdd", repr(VDD)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return status, captured


def test_clean_run_gives_known_figures(tmp_path, capsys):
    status, captured = run_handover(tmp_path, capsys, Run())
    assert status == 0
    expected = {
        "code_spread_ps": 120.0,
        "word_first_dcw0_ps": 1000.0, "word_last_dcw0_ps": 1070.0,
        "word_first_dcw63_ps": 1400.0, "word_last_dcw63_ps": 1470.0,
        "word_change_earliest_ps": 1000.0, "word_change_latest_ps": 1470.0,
        "words_dcw0": 2, "words_dcw63": 2,
        "code_capture_earliest_ps": 2350.0, "code_capture_latest_ps": 3380.0,
        "ccw_capture_early_ps": 620.0, "ccw_capture_late_ps": 2140.0,
        "parity_margin_ps": 525.0,
    }
    found = figures(captured.out)
    assert found.keys() == expected.keys()
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.5), name
    assert "passed a capturing edge" not in captured.out
    assert "before the first ck160 edge" in captured.out
    assert "during the code step" in captured.out


def test_word_past_an_edge_is_unwrapped(tmp_path, capsys):
    words = ((1, 2.6, 2.67), (2, 2.6, 2.67), (4, 1.7, 1.77), (5, 0.2, 0.27), (6, 0.2, 0.27))
    status, captured = run_handover(tmp_path, capsys, Run(words=words))
    assert status == 0
    found = figures(captured.out)
    assert found["word_first_dcw63_ps"] == pytest.approx(3325, abs=0.5)
    assert found["word_last_dcw63_ps"] == pytest.approx(3395, abs=0.5)
    assert found["word_change_earliest_ps"] == pytest.approx(2600, abs=0.5)
    assert found["word_change_latest_ps"] == pytest.approx(3395, abs=0.5)
    assert "passed a capturing edge" in captured.out


@pytest.mark.parametrize("low, high, earliest, latest", [
    (((1.0, 1.07), (1.5, 2.0)), ((0.9, 0.97), (1.7, 1.77)), 900, 2000),
    (((1.0, 1.07), (1.5, 1.57)), ((1.1, 1.17), (1.6, 1.9)), 1000, 1900),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_picks_in_either_order(tmp_path, capsys, low, high, earliest, latest, reverse):
    order = (lambda values: tuple(reversed(values))) if reverse else tuple
    low, high = order(low), order(high)
    words = ((1, *low[0]), (2, *low[1]), (5, *high[0]), (6, *high[1]))
    run = Run(words=words, captures=order(Run.captures), ccw_early=order(Run.ccw_early),
              ccw_late=order(Run.ccw_late), parity_offsets=order(Run.parity_offsets))
    status, captured = run_handover(tmp_path, capsys, run)
    assert status == 0
    found = figures(captured.out)
    assert found["word_first_dcw0_ps"] == pytest.approx(min(word[0] for word in low) * 1e3, abs=0.5)
    assert found["word_last_dcw0_ps"] == pytest.approx(max(word[1] for word in low) * 1e3, abs=0.5)
    assert found["word_first_dcw63_ps"] == pytest.approx(min(word[0] for word in high) * 1e3, abs=0.5)
    assert found["word_last_dcw63_ps"] == pytest.approx(max(word[1] for word in high) * 1e3, abs=0.5)
    assert found["word_change_earliest_ps"] == pytest.approx(earliest, abs=0.5)
    assert found["word_change_latest_ps"] == pytest.approx(latest, abs=0.5)
    assert found["code_capture_earliest_ps"] == pytest.approx(2350, abs=0.5)
    assert found["code_capture_latest_ps"] == pytest.approx(3380, abs=0.5)
    assert found["ccw_capture_early_ps"] == pytest.approx(620, abs=0.5)
    assert found["ccw_capture_late_ps"] == pytest.approx(2140, abs=0.5)
    assert found["parity_margin_ps"] == pytest.approx(525, abs=0.5)


def test_group_missing_a_line_is_left_out(tmp_path, capsys):
    words = ((0, 1.0, 1.07),) + Run.words
    status, captured = run_handover(tmp_path, capsys, Run(words=words, dropped=((0, 3),)))
    assert status == 0
    assert figures(captured.out)["words_dcw0"] == 2
    assert "not a full word: q0 q1 q2 q4 q5 q6 q7" in captured.out


@pytest.mark.parametrize("run, message", [
    (Run(dropped=((1, 3),)), "1 full word at DCW 0, at least 2 needed"),
    (Run(dropped=((4, 5),)), "1 full word at DCW 63, at least 2 needed"),
    (Run(extra_moves={"code2": [14.5]}), "code2 crosses 2 times after the DCW step"),
    (Run(dcw_step=None), "dcw0 crosses 0 times, not exactly once"),
    (Run(captures=(2.40, 2.35, 2.42)), "3 capture falls after the first ck160 edge"),
    (Run(ccw_late=(2.16,)), "1 late ccw_capture falls"),
    (Run(ck160=CK160[:1]), "ck160 crosses 1 times, at least 4 needed"),
])
def test_broken_run_fails(tmp_path, capsys, run, message):
    status, captured = run_handover(tmp_path, capsys, run)
    assert status == 1
    assert captured.out == ""
    assert captured.err.startswith("handover: ")
    assert message in captured.err


def test_missing_column_fails(tmp_path, capsys):
    status, captured = run_handover(tmp_path, capsys, Run(), drop=("ccw_capture",))
    assert status == 1
    assert captured.err.startswith("handover: ")
    assert "no column 'ccw_capture'" in captured.err


def test_garbled_number_fails(tmp_path, capsys):
    waves = write_run(tmp_path, Run())
    lines = waves.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    waves.write_text("\n".join(lines) + "\n")
    assert main(["--waves", str(waves), "--vdd", repr(VDD)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("handover: ")
    assert "cannot read" in error


@pytest.mark.parametrize("arguments, message", [
    (["--waves", "absent.txt", "--vdd", "1.2"], "cannot read waveform file"),
    (["--waves", "waves.txt", "--vdd", "high"], "vdd must be a voltage"),
    (["--waves", "waves.txt", "--vdd", "-1.2"], "vdd must be a positive voltage"),
])
def test_bad_options_fail(tmp_path, capsys, monkeypatch, arguments, message):
    write_run(tmp_path, Run())
    monkeypatch.chdir(tmp_path)
    assert main(arguments) == 1
    assert message in capsys.readouterr().err


def test_missing_environment_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main(["--vdd", "1.2"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    assert main(["--waves", str(write_run(tmp_path, Run()))]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


def test_post_script_reads_the_run_folder(tmp_path):
    write_run(tmp_path, Run())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=repr(VDD))
    result = subprocess.run([sys.executable, "-m", "measure.handover"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert figures(result.stdout)["parity_margin_ps"] == pytest.approx(525, abs=0.5)

    # Check that the options win over the environment
    result = subprocess.run([sys.executable, "-m", "measure.handover", "--vdd", "3.0"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("handover: ")
