# DQS45 bench control code

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench" / "dqs45.sp"
TABLE = ROOT / "bench" / "dqs45_table.sp"
WEIGHTS = ROOT / "bench" / "dqs45_weights.sp"
FIXTURE = ROOT / "bench" / "dqs45_fixture.spice"
STAND_IN = ROOT / "tests" / "cases" / "dqs45_stand_in.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_bench(tmp_path, bench=BENCH, **settings):
    """Run a bench deck on the stand-in block and return its exit code, figures, log and table."""
    stand_in = STAND_IN.read_text()
    for name, value in settings.items():
        stand_in, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", stand_in, flags=re.M)
        assert count == 1, f"the stand-in has no parameter {name}"
    # The stand-in replaces the block, so the deck's includes of the block's levels go.
    lines = bench.read_text().replace(".include spice/dqs45_phases.spice\n", "")
    lines = lines.replace(".include spice/dqs45.spice\n", "")
    lines = lines.replace(".include bench/dqs45_fixture.spice", FIXTURE.read_text())
    lines = lines.splitlines()
    deck = "\n".join([lines[0], ".param vdd=1.2", stand_in] + lines[1:]) + "\n"
    (tmp_path / "bench.sp").write_text(deck)
    print(f"running the bench on the stand-in with {settings or 'its defaults'}")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    table = tmp_path / "dqs45_table.txt"
    rows = [line.split() for line in table.read_text().splitlines()] if table.exists() else None
    return result.returncode, figures, log, rows


def lead(code, lead0=100.0, step=3.0, odd=0.0):
    return lead0 + step * code + odd * (code % 2)


def test_lock_on_nearer_code_below(tmp_path):
    # gap(c) = 6c - 200 ps: -2 at 33 and +4 at 34
    status, figures, log, rows = run_bench(tmp_path)
    assert status == 0, log
    assert figures["ccw"] == 33
    assert figures["error_ps"] == pytest.approx(1.0, abs=0.1)
    assert figures["step_ps"] == pytest.approx(3.0, abs=0.1)
    assert figures["span_ps"] == pytest.approx(400.0, abs=0.2)
    assert figures["search_runs"] <= 8
    assert "no reversal" not in log


def test_lock_on_nearer_code_above(tmp_path):
    # gap(c) = 6c - 203 ps: -5 at 33 and +1 at 34
    status, figures, log, _ = run_bench(tmp_path, span="403p")
    assert status == 0, log
    assert figures["ccw"] == 34
    assert figures["error_ps"] == pytest.approx(0.5, abs=0.1)


@pytest.mark.parametrize("lead0, lock", [("30p", 57), ("171p", 10)])
def test_lock_far_from_the_first_code(tmp_path, lead0, lock):
    # gap(c) = 6c + 2 lead0 - 400 ps: -4 ps one code below the lock and +2 ps at it
    status, figures, log, _ = run_bench(tmp_path, lead0=lead0)
    assert status == 0, log
    assert figures["ccw"] == lock
    assert figures["search_runs"] <= 5
    assert "no reversal" not in log


def test_table_rows_and_signs(tmp_path):
    status, figures, log, rows = run_bench(tmp_path, TABLE)
    assert status == 0, log
    assert rows is not None and len(rows) == 64
    for code, row in enumerate(rows):
        assert len(row) == 3
        assert int(row[0]) == code
        assert float(row[1]) == pytest.approx(lead(code), abs=0.2)
        assert float(row[2]) == pytest.approx(2 * lead(code) - 400.0, abs=0.2)
    assert float(rows[0][2]) < 0 < float(rows[63][2])


def test_time_step_check(tmp_path):
    status, figures, log, rows = run_bench(tmp_path)
    assert status == 0, log
    assert rows is None
    assert figures["timestep_shift_ps"] < 0.3


@pytest.mark.parametrize("odd", [1.0, -1.0])
def test_step_extremes_in_both_orders(tmp_path, odd):
    status, figures, log, _ = run_bench(tmp_path, TABLE, lead_odd=f"{odd}p", span="401p")
    assert status == 0, log
    assert figures["step_max_ps"] == pytest.approx(4.0, abs=0.5)
    assert figures["step_min_ps"] == pytest.approx(2.0, abs=0.5)


@pytest.mark.parametrize("phase", ["edge0", "edge270"])
def test_worst_edge_in_both_orders(tmp_path, phase):
    status, figures, log, _ = run_bench(tmp_path, **{phase: "100p"})
    assert status == 0, log
    assert figures["edge_ps"] == pytest.approx(60.0, abs=1.0)


def test_default_edges(tmp_path):
    status, figures, log, _ = run_bench(tmp_path)
    assert status == 0, log
    assert figures["edge_ps"] == pytest.approx(24.0, abs=1.0)


@pytest.mark.parametrize("settings, rail", [({"lead0": "250p"}, 0), ({"lead_step": "1p"}, 63)])
def test_search_on_a_rail_reports_the_rail(tmp_path, settings, rail):
    status, figures, log, _ = run_bench(tmp_path, **settings)
    assert status == 0, log
    assert figures["ccw"] == rail
    assert "no reversal inside the code range" in log


def test_missing_edge_fails(tmp_path):
    status, figures, log, _ = run_bench(tmp_path, stuck45=1)
    assert status != 0
    assert "an edge is missing" in log
    assert "error_ps" not in figures


def test_early_between_rails_fails(tmp_path):
    status, figures, log, _ = run_bench(tmp_path, early_mid=1)
    assert status != 0
    assert "early is between the rails" in log
    assert "ccw" not in figures


def weights_table(tmp_path):
    rows = (tmp_path / "dqs45_weights.txt").read_text().splitlines()
    return {int(row.split()[0]): [float(value) for value in row.split()[1:]] for row in rows}


def test_weights_rows_and_reconstruction(tmp_path):
    status, figures, log, _ = run_bench(tmp_path, WEIGHTS, lead_odd="0.5p")
    assert status == 0, log
    measured = weights_table(tmp_path)
    print(f"weights run measured codes {sorted(measured)}")
    assert sorted(measured) == [0, 1, 2, 4, 8, 16, 31, 32, 42, 63]
    for code, (lead_ps, gap_ps) in measured.items():
        assert lead_ps == pytest.approx(lead(code, odd=0.5), abs=0.2)
        assert gap_ps == pytest.approx(2 * lead(code, odd=0.5) - 400.0, abs=0.3)
    assert figures["end_margin_ps"] > 50
    result = subprocess.run([sys.executable, "-m", "model.tables", "dqs45", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(printed["lock_ccw"]) == 33
    assert float(printed["step_max_ps"]) == pytest.approx(3.5, abs=0.1)
    assert float(printed["step_min_ps"]) == pytest.approx(2.5, abs=0.1)


def test_weights_model_run_checks_one_code(tmp_path):
    deck = tmp_path / "weights.sp"
    deck.write_text(WEIGHTS.read_text().replace(".param checks=2\n", ".param checks=1\n"))
    status, figures, log, _ = run_bench(tmp_path, deck, lead_odd="0.5p")
    assert status == 0, log
    measured = weights_table(tmp_path)
    print(f"model's weights run measured codes {sorted(measured)}")
    assert sorted(measured) == [0, 1, 2, 4, 8, 16, 31, 32, 63]
    result = subprocess.run([sys.executable, "-m", "model.tables", "dqs45", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "code 31" in result.stderr and "code 42" not in result.stderr


def test_weights_run_ends_after_its_latest_edge(tmp_path):
    # The replica of code 63 rises 819 ps after the first rise of i and is the latest edge, and
    # the run goes on until 50 ps after it has passed 80 % of vdd.
    status, figures, log, _ = run_bench(tmp_path, WEIGHTS, lead_odd="0.5p")
    assert status == 0, log
    print(f"the run ends {figures['end_margin_ps']:.1f} ps after its latest edge")
    assert 50 < figures["end_margin_ps"] < 100


def test_weights_copy_without_an_edge_fails(tmp_path):
    status, figures, log, _ = run_bench(tmp_path, WEIGHTS, stuck_line=16)
    assert status != 0
    assert "an edge of copy xw5 is missing" in log
    assert "lead0_ps" not in figures


def test_weights_block_without_an_edge_fails(tmp_path):
    status, figures, log, _ = run_bench(tmp_path, WEIGHTS, stuck45=1)
    assert status != 0
    assert "an edge of the block is missing" in log
