"""Lane and eye plot command lines"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.lane import main
from measure.plot_eye import main as plot_main
from test_measure_signals import UI, LaneSpec, lane_columns, write_lane, write_waves

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SUPPLIES = ["--supply", "vdd_tx:1.2:1", "--supply", "vddq_tx:0.4:1",
            "--supply", "vdd_strobe:1.2:1/16"]
FIGURES = {"errors", "bits", "latency", "eye_height_mv", "eye_width_ui", "centre_error_ps",
           "energy_pj_per_bit", "votes_early", "votes_late", "handover_setup_ps",
           "handover_hold_ps", "dqs45_error_ps", "measured_dqs45_offset_ps", "vref_first_mv",
           "vref_last_mv", "vref_drift_mv"}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """A clean run, one with a late DQS90, a flipped bit and branch-named supplies, and one
    whose phase 1 ones after a zero sag under the zeros."""
    built = {}
    specs = {"clean": LaneSpec(),
             "skewed": LaneSpec(offsets={"ck90": 30e-12}, flips=(100,), branch_names=True,
                                edge_vote="late", latency=50),
             "closed": LaneSpec(droop={1: 0.32})}
    for name, spec in specs.items():
        directory = tmp_path_factory.mktemp(name)
        path, _ = write_lane(directory, spec)
        built[name] = (spec, path, directory / "sent.txt")
    return built


def arguments(spec, waves, sent, *extra, aperture=0.0):
    return ["--waves", str(waves), "--sent", str(sent), "--ui", repr(UI),
            "--start", repr(spec.start), "--vdd", "1.2", *SUPPLIES, "--min-bits", "150",
            "--aperture", repr(aperture), *extra]


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        if "=" in line:
            name, value = (part.strip() for part in line.split("="))
            figures[name] = float(value)
    return figures


def test_clean_run_from_the_command_line(runs):
    spec, waves, sent = runs["clean"]
    result = subprocess.run([sys.executable, "-m", "measure.lane", *arguments(spec, waves, sent)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert set(figures) == FIGURES
    assert figures["errors"] == 0 and figures["latency"] == spec.latency
    assert figures["bits"] == 27 * 8
    assert figures["eye_height_mv"] == pytest.approx(300.0)
    assert figures["eye_width_ui"] == pytest.approx(1 - 5e-12 / UI, abs=1e-3)
    assert figures["centre_error_ps"] == pytest.approx(2.5)
    assert figures["energy_pj_per_bit"] == pytest.approx(2.6e-3 * UI * 1e12, abs=1e-3)
    assert figures["votes_early"] > 0 and figures["votes_late"] == 0
    assert figures["handover_setup_ps"] == pytest.approx(1500.0, abs=1.0)
    assert figures["handover_hold_ps"] == pytest.approx(8 * UI * 1e12 - 1500.0, abs=1.0)
    assert "phase ck90: height 300.0 mV, width 0.987 UI, centre 2.5 ps" in result.stdout
    assert "handover over the 27 ck160 edges that read the compared words" in result.stdout
    assert ("sampling edges before the falling/rising ck160 read: q0 ck0 3/3, q1 ck90 3/3, "
            "q2 ck180 3/3, q3 ck270 3/3, q4 ck0 2/2, q5 ck90 2/2, q6 ck180 2/2, q7 ck270 2/2, "
            "worst agreement 100.0% over 13 words" in result.stdout)


def test_closed_eye_shows_a_negative_height(runs, capsys):
    spec, waves, sent = runs["closed"]
    assert main(arguments(spec, waves, sent)) == 0
    output = capsys.readouterr().out
    figures = figures_of(output)
    assert figures["errors"] > 0 and figures["latency"] == spec.latency
    assert figures["eye_height_mv"] == pytest.approx(-20.0)
    assert figures["eye_width_ui"] == 0.0
    assert figures["centre_error_ps"] == float("inf")
    assert "phase ck90: closed, 11 traces on the wrong side of VREF" in output


def test_skewed_run(runs, capsys):
    spec, waves, sent = runs["skewed"]
    assert main(arguments(spec, waves, sent)) == 0
    output = capsys.readouterr().out
    figures = figures_of(output)
    assert (figures["errors"], figures["latency"]) == (1, 50)
    assert figures["centre_error_ps"] == pytest.approx(27.5)
    assert figures["votes_early"] == 0 and figures["votes_late"] > 0
    assert figures["energy_pj_per_bit"] == pytest.approx(2.6e-3 * UI * 1e12, abs=1e-3)
    assert "centre -27.5 ps" in output
    assert "spacing ck90 to ck180: 360.6 ps" in output


def test_every_other_line_has_no_equals_sign(runs, capsys):
    spec, waves, sent = runs["clean"]
    assert main(arguments(spec, waves, sent)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines if "=" in line] == [
        "errors", "bits", "latency", "eye_height_mv", "eye_width_ui", "centre_error_ps",
        "energy_pj_per_bit", "votes_early", "votes_late", "handover_setup_ps", "handover_hold_ps",
        "dqs45_error_ps", "measured_dqs45_offset_ps", "vref_first_mv", "vref_last_mv",
        "vref_drift_mv"]
    assert sum(line.startswith("phase ") for line in lines) == 4
    assert sum(line.startswith("spacing ") for line in lines) == 4


@pytest.mark.parametrize("change", [
    {"--waves": CASES / "measure_waves_bad_number.txt"},
    {"--waves": CASES / "measure_waves_missing.txt"},
    {"--waves": CASES / "measure_waves_no_ck0.txt"},
    {"--waves": CASES / "measure_waves_no_ck160.txt"},
    {"--sent": CASES / "measure_sent_garbled.txt"},
    {"--sent": CASES / "measure_sent_not_prbs7.txt"},
    {"--min-bits": "1000"},
    {"--start": "1e-6"},
    {"--ui": "0"},
    {"--aperture": "nan"},
    {"--aperture": "1e-9"},
])
def test_bad_input_exits_non_zero_and_prints_no_figure(runs, capsys, change):
    spec, waves, sent = runs["clean"]
    argv = arguments(spec, waves, sent)
    for option, value in change.items():
        argv[argv.index(option) + 1] = str(value)
    assert main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("lane: ")


def test_missing_supply_exits_non_zero(runs, capsys):
    spec, waves, sent = runs["clean"]
    argv = arguments(spec, waves, sent, "--supply", "vdd_rx:1.2:1")
    assert main(argv) == 1
    assert "no column 'i(vdd_rx)'" in capsys.readouterr().err


def test_missing_option_exits_non_zero(runs):
    spec, waves, sent = runs["clean"]
    argv = arguments(spec, waves, sent)
    del argv[argv.index("--min-bits"):argv.index("--min-bits") + 2]
    with pytest.raises(SystemExit) as stop:
        main(argv)
    assert stop.value.code != 0


@pytest.mark.parametrize("falling, rising, setup, hold", [
    (50, 2825, 50, 300), (2825, 50, 50, 300), (300, 3075, 300, 50), (3075, 300, 300, 50)])
def test_handover_at_the_logic_edges(tmp_path, capsys, falling, rising, setup, hold):
    # The word change comes setup before one ck160 edge and hold after the other
    spec = LaneSpec(read_falling=falling * 1e-12, read_rising=rising * 1e-12)
    waves, _ = write_lane(tmp_path, spec)
    assert main(arguments(spec, waves, tmp_path / "sent.txt")) == 0
    output = capsys.readouterr().out
    figures = figures_of(output)
    print(f"reads {falling} and {rising} ps after the change: setup "
          f"{figures['handover_setup_ps']} ps, hold {figures['handover_hold_ps']} ps")
    assert (figures["errors"], figures["latency"]) == (0, spec.latency)
    assert figures["handover_setup_ps"] == pytest.approx(setup, abs=1.0)
    assert figures["handover_hold_ps"] == pytest.approx(hold, abs=1.0)
    assert figures["eye_height_mv"] == pytest.approx(300.0)
    assert figures["centre_error_ps"] == pytest.approx(2.5)


def test_word_change_after_its_edge_fails_the_prbs_row(tmp_path, capsys):
    # Word 3 changes 100 ps after the edge that reads it, so the logic takes word 2 twice and
    # never sees word 3
    spec = LaneSpec(late={3: 1.6e-9})
    waves, received = write_lane(tmp_path, spec)
    assert main(arguments(spec, waves, tmp_path / "sent.txt")) == 0
    figures = figures_of(capsys.readouterr().out)
    differ = sum(int(a != b) for a, b in zip(received[2], received[3]))
    assert differ > 0
    assert (figures["errors"], figures["latency"]) == (differ, spec.latency)
    assert figures["handover_hold_ps"] == pytest.approx(100.0, abs=1.0)
    assert figures["eye_height_mv"] == pytest.approx(300.0)


def test_every_later_half_taken_early_fails_with_its_errors(tmp_path, capsys):
    # Each rising edge comes 100 ps before its word changes and takes the falling edge's word
    # again. Its bits then sit on the falling words' sampling edges, so the eye has no labels.
    spec = LaneSpec(read_rising=-100e-12)
    waves, _ = write_lane(tmp_path, spec)
    assert main(arguments(spec, waves, tmp_path / "sent.txt")) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    assert captured.err.startswith("lane: ")
    assert "errors in 216 bits, handover setup" in captured.err
    assert "hold 100.0 ps" in captured.err


def test_waves_without_ck160_fail(tmp_path, capsys):
    spec = LaneSpec()
    columns, _ = lane_columns(spec)
    del columns["ck160"]
    waves = write_waves(tmp_path / "lane.txt", columns)
    (tmp_path / "sent.txt").write_text("".join(str(bit) for bit in spec.sent) + "\n")
    assert main(arguments(spec, waves, tmp_path / "sent.txt")) == 1
    assert "no column 'ck160'" in capsys.readouterr().err


def test_figures_do_not_rest_on_ck320(runs, tmp_path, capsys):
    spec, waves, sent = runs["skewed"]
    assert main(arguments(spec, waves, sent)) == 0
    before = capsys.readouterr().out
    columns, _ = lane_columns(spec)
    columns["ck320"] = columns["ck320"][::-1].copy()
    flipped = write_waves(tmp_path / "lane.txt", columns)
    assert main(arguments(spec, flipped, sent)) == 0
    assert capsys.readouterr().out == before


EARLY = {name: -30e-12 for name in ("ck0", "ck90", "ck180", "ck270")}


@pytest.mark.parametrize("aperture, centre", [(0.0, 32.5), (30e-12, 2.5), (45e-12, -12.5)])
def test_aperture_moves_the_centre_by_exactly_its_delay(tmp_path, capsys, aperture, centre):
    spec = LaneSpec(offsets=EARLY, edge_shift=-30e-12)
    waves, _ = write_lane(tmp_path, spec)
    assert main(arguments(spec, waves, tmp_path / "sent.txt", aperture=aperture)) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["errors"] == 0
    assert figures["centre_error_ps"] == pytest.approx(abs(centre), abs=0.05)
    assert figures["eye_height_mv"] == pytest.approx(300.0)


@pytest.mark.parametrize("shift, aperture, offset", [
    (0.0, 0.0, -2.5), (20e-12, 0.0, 17.5), (-20e-12, 0.0, -22.5), (-20e-12, 20e-12, -2.5)])
def test_dqs45_offset_from_the_crossing_follows_edge_and_aperture(tmp_path, capsys, shift,
                                                                   aperture, offset):
    # The synthetic crossings sit on the boundary or rise/14 after it, 2.5 ps on average
    spec = LaneSpec(edge_shift=shift)
    waves, _ = write_lane(tmp_path, spec)
    assert main(arguments(spec, waves, tmp_path / "sent.txt", aperture=aperture)) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["measured_dqs45_offset_ps"] == pytest.approx(offset, abs=0.3)
    assert figures["dqs45_error_ps"] == pytest.approx(abs(shift) * 1e12, abs=0.05)


@pytest.mark.parametrize("slope, drift", [(0.0, 0.0), (1e5, 7.9), (-1e5, 7.9)])
def test_vref_drift_over_the_compared_bits(tmp_path, capsys, slope, drift):
    # The compared instants span about 81 ns, from the first word after start-up to the last,
    # and the two averaging cycles' centres lie one cycle (0.16 mV of the slope) closer
    spec = LaneSpec(vref_slope=slope)
    waves, _ = write_lane(tmp_path, spec)
    assert main(arguments(spec, waves, tmp_path / "sent.txt")) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["vref_drift_mv"] == pytest.approx(drift, abs=0.1)
    assert figures["vref_last_mv"] - figures["vref_first_mv"] == pytest.approx(
        figures["vref_drift_mv"] * (1 if slope >= 0 else -1), abs=0.11)


def test_vref_kickback_ripple_is_not_drift(tmp_path, capsys):
    # A 10 mV peak-to-peak ripple repeating every cycle reads as up to 10 mV between two instants
    # of different phases, and as none once each end is averaged over a cycle
    spec = LaneSpec(vref_ripple=5e-3)
    waves, _ = write_lane(tmp_path, spec)
    assert main(arguments(spec, waves, tmp_path / "sent.txt")) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["vref_drift_mv"] < 0.2
    assert figures["vref_first_mv"] == pytest.approx(200.0, abs=0.2)


def test_eye_plot(runs, tmp_path, capsys):
    spec, waves, _ = runs["skewed"]
    out = tmp_path / "eye.png"
    title = "lane_long tt, schematic-level transistor lane"
    assert plot_main(["--waves", str(waves), "--ui", repr(UI), "--start", repr(spec.start),
                      "--vdd", "1.2", "--out", str(out), "--title", title]) == 0
    data = out.read_bytes()
    print(f"eye plot {len(data)} bytes")
    assert data.startswith(b"\x89PNG")
    assert len(data) < 150_000


def test_eye_plot_by_sent_bit(runs, tmp_path, capsys):
    spec, waves, sent = runs["closed"]
    out = tmp_path / "eye.png"
    assert plot_main(["--waves", str(waves), "--sent", str(sent), "--ui", repr(UI),
                      "--start", repr(spec.start), "--vdd", "1.2", "--out", str(out),
                      "--title", "closed phase"]) == 0
    assert out.read_bytes().startswith(b"\x89PNG")


def test_eye_plot_refuses_words_it_cannot_align(runs, tmp_path, capsys):
    spec, waves, _ = runs["clean"]
    out = tmp_path / "eye.png"
    status = plot_main(["--waves", str(waves), "--sent", str(CASES / "measure_sent_garbled.txt"),
                        "--ui", repr(UI), "--start", repr(spec.start), "--vdd", "1.2",
                        "--out", str(out), "--title", "x"])
    assert status == 1 and not out.exists()
    assert capsys.readouterr().err.startswith("plot_eye: ")


def test_eye_plot_by_sent_bit_needs_ck160(runs, tmp_path, capsys):
    _, _, sent = runs["clean"]
    out = tmp_path / "eye.png"
    status = plot_main(["--waves", str(CASES / "measure_waves_no_ck160.txt"), "--sent", str(sent),
                        "--ui", repr(UI), "--start", "0", "--vdd", "1.2", "--out", str(out),
                        "--title", "x"])
    assert status == 1 and not out.exists()
    assert "no column 'ck160'" in capsys.readouterr().err


def test_eye_plot_refuses_garbled_waves(tmp_path, capsys):
    out = tmp_path / "eye.png"
    status = plot_main(["--waves", str(CASES / "measure_waves_short_row.txt"), "--ui", repr(UI),
                        "--start", "0", "--vdd", "1.2", "--out", str(out), "--title", "x"])
    assert status == 1 and not out.exists()


def test_cycle_mean_of_a_ramp_and_a_window_outside():
    from measure.lane import cycle_mean
    from measure.waves import Waves
    time = np.array([0.0, 1e-9, 3e-9, 4e-9])
    waves = Waves("ramp", {"time": time, "vref": 0.1 + 0.05e9 * time})
    # A ramp's mean over [1, 3] ns is its value at 2 ns, and [0.5, 1.5] ns is cut inside a sample
    assert cycle_mean(waves, "vref", 1e-9, 3e-9) == pytest.approx(0.2)
    assert cycle_mean(waves, "vref", 0.5e-9, 1.5e-9) == pytest.approx(0.15)
    with pytest.raises(MeasureError):
        cycle_mean(waves, "vref", 3e-9, 5e-9)
    with pytest.raises(MeasureError):
        cycle_mean(waves, "vref", 2e-9, 2e-9)
