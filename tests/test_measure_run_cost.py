"""Cost of a sign-off run by bench"""

import os

import pytest

from measure import MeasureError
from measure.run_cost import bench_costs, main, run_cost, table


def deck_run(folder, start, end):
    """A deck bench's run folder: command file at start, log written last at end."""
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start - 1), ("run.log.cmd", start), ("run.log", end)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (when, when))
    return folder


def command_run(folder, text, start=1000.0, end=1010.0):
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("tclsh lane.tcl\n")
    os.utime(folder / "command.log.cmd", (start, start))
    (folder / "command.log").write_text(text)
    os.utime(folder / "command.log", (end, end))
    return folder


def test_a_deck_run_costs_its_wall_span(tmp_path):
    print("command file at 1000 s, log at 1100 s: 100 s of wall")
    assert run_cost(deck_run(tmp_path / "bench" / "tt", 1000.0, 1100.0)) == (pytest.approx(100.0), "wall")


def test_printed_cpu_wins_over_the_wall_span(tmp_path):
    print("a lane bench that printed 14.3 CPU minutes over 10 s of files")
    folder = command_run(tmp_path / "lane_long" / "tt", "errors = 0\nbench_cpu_minutes = 14.3\n")
    assert run_cost(folder) == (pytest.approx(858.0), "cpu")
    folder = command_run(tmp_path / "flow" / "tt", "flow_cpu_s = 1726.2\ncells = 21079\n")
    assert run_cost(folder) == (pytest.approx(1726.2), "cpu")


def test_runs_add_up_by_bench(tmp_path):
    print("two sampler runs of 100 and 30 s, one strobe run of 20 s")
    deck_run(tmp_path / "sampler" / "tt", 1000.0, 1100.0)
    deck_run(tmp_path / "sampler" / "tt_sample_1", 2000.0, 2030.0)
    deck_run(tmp_path / "strobe" / "slow", 3000.0, 3020.0)
    costs = bench_costs(tmp_path)
    assert costs["sampler"] == {"cpu": 0.0, "wall": pytest.approx(130.0), "runs": 2}
    assert costs["strobe"] == {"cpu": 0.0, "wall": pytest.approx(20.0), "runs": 1}


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_the_table_puts_the_largest_bench_first_in_both_orders(order):
    seconds = {"small": 60.0, "large": 600.0}
    costs = {name: {"cpu": 0.0, "wall": seconds[name], "runs": 1} for name in order}
    text, total = table(costs, {})
    rows = text.splitlines()[2:]
    print("\n".join(rows))
    assert rows[0].startswith("| large |") and rows[1].startswith("| small |")
    assert total == pytest.approx(11.0)


def test_fault_reruns_stand_apart(tmp_path):
    text, total = table({"dcdl": {"cpu": 0.0, "wall": 120.0, "runs": 3}},
                        {"dcdl": {"cpu": 0.0, "wall": 60.0, "runs": 3}})
    print(text)
    assert "| dcdl under the faults | 3 | 0.0 | 1.0 | 1.0 |" in text
    assert total == pytest.approx(3.0)


def test_a_run_without_its_log_fails(tmp_path):
    print("a command file with no log: the run did not end")
    folder = deck_run(tmp_path / "dcdl" / "tt", 1000.0, 1100.0)
    (folder / "run.log").unlink()
    with pytest.raises(MeasureError, match="did not end"):
        run_cost(folder)


def test_a_garbled_cpu_figure_fails(tmp_path):
    folder = command_run(tmp_path / "lane_long" / "tt", "bench_cpu_minutes = many\n")
    with pytest.raises(MeasureError, match="bench_cpu_minutes"):
        run_cost(folder)
    folder = command_run(tmp_path / "model" / "tt", "bench_cpu_minutes = -3\n")
    with pytest.raises(MeasureError, match="bench_cpu_minutes"):
        run_cost(folder)


def test_a_post_step_counts_inside_its_run(tmp_path):
    print("deck run from 1000 to 1100 s, then its post step writes at 1130 s")
    folder = deck_run(tmp_path / "channel" / "tt", 1000.0, 1100.0)
    for name, when in (("post.log.cmd", 1101.0), ("post.log", 1130.0)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (when, when))
    assert run_cost(folder) == (pytest.approx(130.0), "wall")


def test_a_folder_without_a_command_file_fails(tmp_path):
    folder = tmp_path / "deser" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log.cmd").write_text("python3\n")
    with pytest.raises(MeasureError, match="no command file"):
        run_cost(folder)


def test_a_missing_or_empty_run_folder_fails(tmp_path, capsys):
    assert main(["--run", str(tmp_path / "none")]) == 1
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    assert main(["--run", str(tmp_path / "empty")]) == 1
    print(capsys.readouterr().err)


def test_the_command_line_prints_the_total(tmp_path, capsys):
    deck_run(tmp_path / "run" / "spec" / "sampler" / "tt", 1000.0, 1120.0)
    deck_run(tmp_path / "run" / "faults" / "slip" / "run" / "spec" / "sampler" / "tt", 1000.0, 1060.0)
    assert main(["--run", str(tmp_path / "run")]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "| sampler | 1 | 0.0 | 2.0 | 2.0 |" in out
    assert "| sampler under the faults | 1 | 0.0 | 1.0 | 1.0 |" in out
    assert "bench_minutes = 3.0" in out
