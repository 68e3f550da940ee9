"""Port budgets of the flow script from the specification's rows"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "flow_spec.toml"
NAMES = ("word_delay_min_ns", "word_delay_max_ns", "dcw_delay_min_ns", "dcw_delay_max_ns")


def budgets(path):
    return subprocess.run(["tclsh", "flow/slice_logic.tcl", "budgets", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def broken(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new, 1))
    return budgets(path)


def test_known_budgets():
    found = figures(budgets(CASE))
    print(f"budgets: {found}")
    assert tuple(found) == NAMES
    assert found["word_delay_min_ns"] == pytest.approx(1.5, abs=1e-4)
    assert found["word_delay_max_ns"] == pytest.approx(2.9, abs=1e-4)
    assert found["dcw_delay_min_ns"] == pytest.approx(-0.225, abs=1e-4)
    assert found["dcw_delay_max_ns"] == pytest.approx(4.0, abs=1e-4)


def test_project_specification_gives_every_budget():
    found = figures(budgets(ROOT / "signoff" / "lane.toml"))
    print(f"budgets from the project's specification: {found}")
    assert tuple(found) == NAMES
    assert found["word_delay_min_ns"] < found["word_delay_max_ns"]
    assert -found["dcw_delay_min_ns"] < 6.25 - found["dcw_delay_max_ns"]


@pytest.mark.parametrize("old, new, cause", [
    ('name = "code_capture_latest"', 'name = "code_capture_last"', "no row code_capture_latest"),
    ("max = 2900  # settled\n", "", "no max limit"),
    ("min = 2.4e3", "min = 2.4e3x", "not a number"),
    ("min = 2.4e3", "min = 24OO", "not a number"),
    ("min = 2.4e3", 'min = "2400"', "not a number"),
    ("min = 2.4e3", "min = 0400", "not a number"),
    ("min = 2.4e3", "min =", "not a number"),
    ('unit = "ps"\n\n[[spec]]\nname = "code_capture_latest"',
     'unit = "ns"\n\n[[spec]]\nname = "code_capture_latest"', "not given in ps"),
    ('name = "parity_margin"', 'name = "word_change_latest"', "given twice"),
    ("max = 3300.0", "max = 3300.0\nmax = 3400", "given twice"),
    ('name = "parity_margin"', "", "without a name"),
])
def test_missing_or_garbled_row_fails(tmp_path, old, new, cause):
    print(f"replacing {old!r} with {new!r}")
    result = broken(tmp_path, old, new)
    assert result.returncode != 0
    assert result.stdout == ""
    assert cause in result.stderr


def test_missing_specification_fails(tmp_path):
    result = budgets(tmp_path / "absent.toml")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr
