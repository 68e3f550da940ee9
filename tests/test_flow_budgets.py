"""Port delays of the flow from the word_timing rows"""

from pathlib import Path

import pytest

from flow.budgets import NAMES, main

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "flow_spec.toml"


def run(path, capsys):
    status = main([str(path)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return status, captured


def figures(captured):
    found = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def broken(tmp_path, capsys, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new, 1))
    return run(path, capsys)


def test_known_budgets(capsys):
    status, captured = run(CASE, capsys)
    assert status == 0
    found = figures(captured)
    assert tuple(found) == NAMES
    assert found["word_delay_min_ns"] == pytest.approx(1.5, abs=1e-4)
    assert found["word_delay_max_ns"] == pytest.approx(2.9, abs=1e-4)
    assert found["dcw_delay_min_ns"] == pytest.approx(-0.225, abs=1e-4)
    assert found["dcw_delay_max_ns"] == pytest.approx(4.0, abs=1e-4)


def test_project_specification_gives_every_budget(capsys):
    status, captured = run(ROOT / "signoff" / "lane.toml", capsys)
    assert status == 0
    found = figures(captured)
    assert tuple(found) == NAMES
    assert found["word_delay_min_ns"] < found["word_delay_max_ns"]
    assert -found["dcw_delay_min_ns"] < 6.25 - found["dcw_delay_max_ns"]


@pytest.mark.parametrize("old, new, cause", [
    ('name = "code_capture_latest"', 'name = "code_capture_last"', "no row code_capture_latest"),
    ("max = 2900  # settled\n", "", "no max limit"),
    ("min = 2.4e3", "min = 2.4e3x", "not valid TOML"),
    ("min = 2.4e3", "min = 24OO", "not valid TOML"),
    ("min = 2.4e3", 'min = "2400"', "not a number"),
    ("min = 2.4e3", "min = true", "not a number"),
    ("min = 2.4e3", "min = 0400", "not valid TOML"),
    ("min = 2.4e3", "min =", "not valid TOML"),
    ('unit = "ps"\n\n[[spec]]\nname = "code_capture_latest"',
     'unit = "ns"\n\n[[spec]]\nname = "code_capture_latest"', "not given in ps"),
    ('name = "parity_margin"', 'name = "word_change_latest"', "given twice"),
    ("max = 3300.0", "max = 3300.0\nmax = 3400", "not valid TOML"),
    ('name = "parity_margin"', "", "without a name"),
])
def test_missing_or_garbled_row_fails(tmp_path, capsys, old, new, cause):
    status, captured = broken(tmp_path, capsys, old, new)
    assert status != 0
    assert captured.out == ""
    assert cause in captured.err


def test_missing_specification_fails(tmp_path, capsys):
    status, captured = run(tmp_path / "absent.toml", capsys)
    assert status != 0
    assert captured.out == ""
    assert "cannot read" in captured.err
