"""Sign-off cost by bench"""

import sys

import pytest

from measure import MeasureError
from measure.cost import cpu_seconds, read_config, runs_in_ci, table

ROOT = __import__("pathlib").Path(__file__).parent.parent


def plan_of(name="tests/cases/cost_config.toml"):
    return runs_in_ci(read_config(name, ROOT))


def test_runs_count_corners_samples_and_faults():
    missing, plan = plan_of()
    assert missing == ["flow"]
    assert plan["amp"] == {"runs": 3 + 30 + 3, "corners": 3, "samples": 30, "faults": 3,
                           "no_corners": False}
    assert plan["lane"]["runs"] == 1
    assert plan["logic"] == {"runs": 2, "corners": 1, "samples": 0, "faults": 1, "no_corners": True}
    assert plan["unused"]["runs"] == 0


@pytest.mark.parametrize("first, second", [(16, 30), (30, 16)])
def test_the_larger_sample_count_of_a_bench_is_taken_in_either_order(tmp_path, first, second):
    text = (ROOT / "tests/cases/cost_limits.toml").read_text()
    text = text.replace("samples = 16", "samples = FIRST").replace("samples = 30", "samples = SECOND")
    (tmp_path / "limits.toml").write_text(text.replace("FIRST", str(first)).replace("SECOND", str(second)))
    (tmp_path / "config.toml").write_text((ROOT / "tests/cases/cost_config.toml").read_text()
                                          .replace("tests/cases/cost_limits.toml", "limits.toml"))
    _, plan = runs_in_ci(read_config("config.toml", tmp_path))
    assert plan["amp"]["samples"] == 30


def test_table_sorts_by_minutes_and_adds_the_reserve():
    _, plan = plan_of()
    text, total = table(plan, {"amp": 10.0, "lane": 600.0, "logic": 60.0}, {"tests": 120.0}, 20.0)
    lines = text.splitlines()
    assert lines[2].startswith("| lane | 600 | 1 ")
    assert lines[3].startswith("| amp | 10 | 36 ")
    assert total == pytest.approx(10.0 + 6.0 + 2.0 + 2.0 + 20.0)
    assert lines[-2] == "| reserved | | | 20.0 |"
    assert lines[-1] == f"| total | | | {total:.1f} |"
    text, total = table(plan, {"amp": 10.0, "lane": 600.0, "logic": 60.0}, {"tests": 120.0}, 0.0)
    assert "reserved" not in text
    assert total == pytest.approx(10.0 + 6.0 + 2.0 + 2.0)


def test_cpu_seconds_counts_the_children():
    busy = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"
    command = [sys.executable, "-c",
               f"import subprocess, sys; subprocess.run([sys.executable, '-c', {busy!r}]); "
               f"subprocess.run([sys.executable, '-c', {busy!r}])"]
    seconds, code = cpu_seconds(command, "/dev/null")
    assert code == 0
    assert 0.55 < seconds < 1.5


@pytest.mark.parametrize("text", ["include = 'nowhere.toml'\n", "[[bench\nname = 'x'\n",
                                  "[[spec]]\nname = 'bare'\nfigure = 'nodot'\n"])
def test_garbled_config_fails(tmp_path, text):
    (tmp_path / "config.toml").write_text(text)
    with pytest.raises(MeasureError):
        runs_in_ci(read_config("config.toml", tmp_path))
