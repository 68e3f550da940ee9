"""Figures read from the stock flow's reports"""

import shutil
from pathlib import Path

import pytest

from flow.reports import (ReportError, cell_usage, figures, main, read_text, route_violations,
                          synth_usage, worst_slack)

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def reversed_paths(text):
    blocks = text.split("Startpoint:")
    return "".join("Startpoint:" + block for block in reversed(blocks[1:]))


def flow_folders(tmp_path):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    for corner in ("slow", "fast"):
        setup = case("flow_setup_slow.rpt").replace("Corner: slow", f"Corner: {corner}")
        hold = case("flow_hold_fast.rpt").replace("Corner: fast", f"Corner: {corner}")
        (reports / f"6_setup_{corner}.rpt").write_text(setup)
        (reports / f"6_hold_{corner}.rpt").write_text(hold)
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_final_report.log", logs / "6_report.log")
    shutil.copy(CASES / "flow_synth_stat.txt", reports / "synth_stat.txt")
    return reports, logs


def test_worst_setup_slack_is_the_violated_one_in_both_orders():
    text = case("flow_setup_slow.rpt")
    print("setup paths: 1.7435 MET and -1.3690 VIOLATED")
    assert worst_slack(text, "max", "slow") == pytest.approx(-1.3690, abs=1e-6)
    assert worst_slack(reversed_paths(text), "max", "slow") == pytest.approx(-1.3690, abs=1e-6)


def test_worst_hold_slack_in_both_orders():
    text = case("flow_hold_fast.rpt")
    assert worst_slack(text, "min", "fast") == pytest.approx(0.1121, abs=1e-6)
    assert worst_slack(reversed_paths(text), "min", "fast") == pytest.approx(0.1121, abs=1e-6)


def test_slack_of_another_side_or_corner_fails():
    with pytest.raises(ReportError):
        worst_slack(case("flow_setup_slow.rpt"), "min", "slow")
    with pytest.raises(ReportError):
        worst_slack(case("flow_setup_slow.rpt"), "max", "fast")


def test_slack_whose_sign_contradicts_its_mark_fails():
    text = case("flow_hold_fast.rpt").replace("0.1121   slack (MET)", "-0.1121   slack (MET)")
    with pytest.raises(ReportError):
        worst_slack(text, "min", "fast")


def test_garbled_or_empty_path_report_fails():
    for name in ("flow_paths_garbled.rpt", "flow_paths_none.rpt"):
        print(f"reading {name}")
        with pytest.raises(ReportError):
            worst_slack(case(name), "max", "slow")
    with pytest.raises(ReportError):
        worst_slack("", "max", "slow")


def test_violations_are_those_of_the_last_route():
    assert route_violations(case("flow_route.log")) == 2
    clean = case("flow_route.log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert route_violations(clean) == 0


def test_garbled_or_missing_violation_count_fails():
    with pytest.raises(ReportError):
        route_violations(case("flow_route_garbled.log"))
    with pytest.raises(ReportError):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_cell_usage_leaves_fill_cells_out():
    count, area = cell_usage(case("flow_final_report.log"))
    assert count == 56291
    assert area == pytest.approx(646286.31, abs=0.01)


def test_cell_usage_without_total_fails():
    text = "\n".join(line for line in case("flow_final_report.log").splitlines()
                     if "Total" not in line)
    with pytest.raises(ReportError):
        cell_usage(text)
    with pytest.raises(ReportError):
        cell_usage("")


def test_synthesis_cells_and_area():
    cells, area = synth_usage(case("flow_synth_stat.txt"))
    assert cells == 7883
    assert area == pytest.approx(154891.66, abs=0.01)


def test_synthesis_statistics_of_another_design_or_garbled_fail():
    with pytest.raises(ReportError):
        synth_usage(case("flow_synth_stat.txt"), design="other")
    with pytest.raises(ReportError):
        synth_usage(case("flow_synth_stat.txt").replace("7883 1.55E+05 cells", "7x83 1.55E+05 cells"))
    with pytest.raises(ReportError):
        synth_usage("")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        read_text(tmp_path / "6_setup_slow.rpt")


def test_figures_of_a_whole_run(tmp_path):
    reports, logs = flow_folders(tmp_path)
    found = figures(reports, logs, ["slow", "fast"])
    print(f"figures: {found}")
    assert found["setup_slack_slow_ns"] == pytest.approx(-1.3690, abs=1e-6)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.1121, abs=1e-6)
    assert found["drc_violations"] == 2
    assert found["cells"] == 56291
    assert found["synth_cells"] == 7883


def test_main_prints_figures_and_fails_on_a_missing_corner(tmp_path, capsys):
    reports, logs = flow_folders(tmp_path)
    arguments = ["--reports", str(reports), "--logs", str(logs), "--corners", "slow", "fast"]
    assert main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_slow_ns = -1.3690" in lines
    assert "drc_violations = 2" in lines
    assert "synth_cells = 7883" in lines
    assert main(["--reports", str(reports), "--synth-only"]) == 0
    assert capsys.readouterr().out.splitlines() == ["synth_cells = 7883", "synth_area_um2 = 154891.6614"]
    (reports / "6_hold_fast.rpt").unlink()
    assert main(arguments) == 1
    assert capsys.readouterr().out == ""
