"""Corner parameters from block runs"""

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import ModelError
from model.corner import CASES, PHASES, load
from model.extract import (AGGRESSOR_FALL_BIT, AGGRESSOR_RISE_BIT, FALL_BIT, LAUNCH_PS, RISE_BIT,
                           UI_PS, dcdl_table, dqs45_table, extract, lock_code, main, steps)
from model.tables import main as tables_main

CASES_FOLDER = Path(__file__).parent / "cases"
TAU_PS = 80.0
DELAY_PS = 300.0


def edge(time, start, rising):
    step = np.where(time > start + DELAY_PS, 1.0 - np.exp(-(time - start - DELAY_PS) / TAU_PS), 0.0)
    return step if rising else -step


def write_pulse_run(folder):
    """A pulse run whose pads follow one RC edge and a small aggressor step."""
    folder.mkdir()
    time = np.arange(0.0, 14300.0, 1.0)
    bit = lambda number: LAUNCH_PS + number * UI_PS
    victim = 0.4 * (edge(time, bit(RISE_BIT), True) + edge(time, bit(FALL_BIT), False))
    aggressor = 0.02 * (edge(time, bit(AGGRESSOR_RISE_BIT), True) + edge(time, bit(AGGRESSOR_FALL_BIT), False))
    columns = [time * 1e-12] + [victim + aggressor] * len(CASES)
    header = "time " + " ".join(f"v(rx_{case})" for case in CASES)
    np.savetxt(folder / "pulse_waves.txt", np.column_stack(columns), header=header, comments="")
    crossing = DELAY_PS + TAU_PS * np.log(2.0)
    log = [f"delay_{sense}_{case}_ps = {crossing:.4f}" for case in CASES for sense in ("rise", "fall")]
    (folder / "run.log").write_text("\n".join(log) + "\n")
    (folder / "run.sp").write_text("* pulse\n.param vdd=1.2\n.param vddq=0.4\n")


def write_runs(root):
    write_pulse_run(root / "pulse")
    strobe = root / "strobe"
    strobe.mkdir()
    lines = ["ccw = 32", "flight_ps = 375", "settle_change_ps = 0.01"]
    lines += [f"delay_{phase}_ps = {1900 + 10 * index}" for index, phase in enumerate(PHASES)]
    lines += [f"transmit_{phase}_ps = {2300 + 195.3 * index}" for index, phase in enumerate(PHASES)]
    (strobe / "run.log").write_text("\n".join(lines) + "\n")
    dcdl = root / "dcdl"
    dcdl.mkdir()
    (dcdl / "dcdl_table.txt").write_text("".join(f"{code} {800 + 9 * code}\n" for code in range(64)))
    (dcdl / "run.log").write_text("range_ps = 567\n")
    dqs45 = root / "dqs45"
    dqs45.mkdir()
    (dqs45 / "dqs45_table.txt").write_text(
        "".join(f"{code} {100 + 3 * code} {6 * (code - 30) + 1}\n" for code in range(0, 64, 2)))
    (dqs45 / "run.log").write_text("ccw = 30\n")
    sampler = root / "sampler"
    sampler.mkdir()
    (sampler / "run.log").write_text("aperture_ps = 45\naperture_rise_ps = 40\naperture_fall_ps = 50\n")
    offsets = root / "offsets"
    offsets.mkdir()
    (offsets / "run.log").write_text("".join(f"offset{index}_mv = {index - 1.5}\n" for index in range(5)))
    return offsets


def arguments(root):
    return ["--corner", "tt", "--pulse", str(root / "pulse"), "--strobe", str(root / "strobe"),
            "--dcdl", str(root / "dcdl"), "--dqs45", str(root / "dqs45"), "--sampler", str(root / "sampler")]


def test_round_trip_keeps_the_edges_and_tables(tmp_path):
    samples = write_runs(tmp_path)
    data = extract("tt", tmp_path / "pulse", tmp_path / "strobe", tmp_path / "dcdl", tmp_path / "dqs45",
                   tmp_path / "sampler", samples, "a test")
    out = tmp_path / "corner.json"
    out.write_text(json.dumps(data))
    corner = load(out)
    response = corner.response("long", "strong")
    assert response.swing == pytest.approx(0.4, abs=1e-5)
    assert response.rise_at(np.array([(DELAY_PS + TAU_PS) * 1e-12]))[0] == pytest.approx(0.4 * (1 - np.exp(-1)), abs=1e-4)
    assert response.fall_at(np.array([(DELAY_PS + TAU_PS) * 1e-12]))[0] == pytest.approx(-0.4 * (1 - np.exp(-1)), abs=1e-4)
    assert np.max(response.aggressor_rise) == pytest.approx(0.02, abs=1e-4)
    assert corner.dqs45_offset[31] * 1e12 == pytest.approx(193.0)
    assert corner.offset * 1e3 == pytest.approx([-1.5, -0.5, 0.5, 1.5, 2.5])
    assert corner.aperture_rise * 1e12 == pytest.approx([40.0] * 5)
    assert corner.aperture_fall * 1e12 == pytest.approx([50.0] * 5)
    assert corner.transmit[2] * 1e12 == pytest.approx(2690.6)


def test_missing_dqs45_table_fails_with_its_name(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "dqs45" / "dqs45_table.txt").unlink()
    with pytest.raises(ModelError, match="dqs45_table.txt are missing"):
        dqs45_table(tmp_path / "dqs45")


def test_short_dqs45_row_fails(tmp_path):
    folder = tmp_path / "dqs45"
    folder.mkdir()
    shutil.copy(CASES_FOLDER / "model_dqs45_table_short_row.txt", folder / "dqs45_table.txt")
    with pytest.raises(ModelError, match=":2: expected 3 values"):
        dqs45_table(folder)


def test_garbled_dcdl_table_fails(tmp_path):
    folder = tmp_path / "dcdl"
    folder.mkdir()
    shutil.copy(CASES_FOLDER / "model_dcdl_table_garbled.txt", folder / "dcdl_table.txt")
    with pytest.raises(ModelError, match=":3: cannot read"):
        dcdl_table(folder)


def test_dcdl_table_with_a_missing_code_fails(tmp_path):
    folder = tmp_path / "dcdl"
    folder.mkdir()
    (folder / "dcdl_table.txt").write_text("".join(f"{code} {800 + 9 * code}\n" for code in range(63)))
    with pytest.raises(ModelError, match="codes 0 to 63"):
        dcdl_table(folder)


def test_missing_figure_and_missing_folder_fail(tmp_path, capsys):
    write_runs(tmp_path)
    log = tmp_path / "strobe" / "run.log"
    log.write_text(log.read_text().replace("transmit_dqs90_ps", "transmit_dqs91_ps"))
    assert main(["--out", str(tmp_path / "out.json")] + arguments(tmp_path)) == 1
    assert "prints no transmit_dqs90_ps" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()
    shutil.rmtree(tmp_path / "sampler")
    with pytest.raises(ModelError, match="does not exist"):
        extract("tt", *(tmp_path / name for name in ("pulse", "strobe", "dcdl", "dqs45", "sampler")))


def test_missing_aperture_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "sampler" / "run.log").write_text("offset_mv = 3\n")
    with pytest.raises(ModelError, match="aperture_rise_ps"):
        extract("tt", *(tmp_path / name for name in ("pulse", "strobe", "dcdl", "dqs45", "sampler")))


def test_waves_that_disagree_with_the_log_fail(tmp_path):
    write_runs(tmp_path)
    log = tmp_path / "pulse" / "run.log"
    log.write_text(log.read_text().replace("delay_fall_short_weak_ps = ", "delay_fall_short_weak_ps = 1"))
    with pytest.raises(ModelError, match="short_weak fall crosses"):
        extract("tt", *(tmp_path / name for name in ("pulse", "strobe", "dcdl", "dqs45", "sampler")))


def test_garbled_waves_fail(tmp_path):
    write_runs(tmp_path)
    waves = tmp_path / "pulse" / "pulse_waves.txt"
    lines = waves.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    waves.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="not a number"):
        extract("tt", *(tmp_path / name for name in ("pulse", "strobe", "dcdl", "dqs45", "sampler")))


def test_truncated_or_incomplete_corner_file_fails(tmp_path):
    with pytest.raises(ModelError, match="not valid JSON"):
        load(CASES_FOLDER / "model_corner_truncated.json")
    with pytest.raises(ModelError, match="cannot read"):
        load(tmp_path / "absent.json")
    data = json.loads((CASES_FOLDER / "model_tt.json").read_text())
    del data["sampler"]["aperture_fall_ps"]
    path = tmp_path / "incomplete.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match="aperture_fall_ps is missing"):
        load(path)


def test_offsets_need_all_five_samplers(tmp_path):
    offsets = write_runs(tmp_path)
    (offsets / "run.log").write_text("".join(f"offset{index}_mv = 1\n" for index in range(4)))
    with pytest.raises(ModelError, match="offset4_mv"):
        extract("tt", tmp_path / "pulse", tmp_path / "strobe", tmp_path / "dcdl", tmp_path / "dqs45",
                tmp_path / "sampler", offsets)


# Tables from weights
DQS45_CODES = (0, 1, 2, 4, 8, 16, 32, 63, 31, 42)
DCDL_CODES = (0, 1, 2, 4, 5, 8, 15, 16, 26, 31, 32, 37, 47, 48, 58, 63)


def lead(code):
    return 100.0 + 3.0 * code + 0.25 * (code & 1) + 0.002 * code ** 2


def write_dqs45_weights(folder, shift=None):
    """A line with 3 ps a code, 0.25 ps more on odd codes and a square term, and twice that gap."""
    folder.mkdir(exist_ok=True)
    lines = []
    for code in DQS45_CODES:
        value = lead(code) + (shift or {}).get(code, 0.0)
        lines.append(f"{code} {value} {2 * value - 400.0}\n")
    (folder / "dqs45_weights.txt").write_text("".join(lines))
    return folder


def dcdl_delay(code):
    segment, low = divmod(code, 16)
    return 800.0 + 150.0 * segment + 9.0 * low * (1.0 + 0.05 * segment)


def write_dcdl_weights(folder, shift=0.0):
    folder.mkdir(exist_ok=True)
    rows = [f"{code} {dcdl_delay(code) + (shift if code == 37 else 0.0)}\n" for code in DCDL_CODES]
    (folder / "dcdl_weights.txt").write_text("".join(rows))
    return folder


def test_dqs45_table_from_weights(tmp_path):
    table = dqs45_table(write_dqs45_weights(tmp_path / "lines"))
    assert table["measured_code"] == sorted(DQS45_CODES)
    assert table["dqs45_minus_dqs0_ps"] == pytest.approx([lead(code) for code in range(64)])
    assert table["replica_gap_ps"][45] == pytest.approx(2 * lead(45) - 400.0)


def test_dcdl_table_from_segments_and_low_bits(tmp_path):
    delays = dcdl_table(write_dcdl_weights(tmp_path / "line"))
    print(f"dcdl from weights: code 0 {delays[0]}, 37 {delays[37]}, 63 {delays[63]}")
    assert delays == pytest.approx([dcdl_delay(code) for code in range(64)])


def test_check_code_outside_its_tolerance_fails(tmp_path):
    write_dqs45_weights(tmp_path / "lines", {31: 1.1})
    with pytest.raises(ModelError, match="code 31 lies \\+1.10 ps"):
        dqs45_table(tmp_path / "lines")
    write_dcdl_weights(tmp_path / "line", -4.5)
    with pytest.raises(ModelError, match="code 37 lies -4.50 ps"):
        dcdl_table(tmp_path / "line")


def test_check_code_inside_its_tolerance_passes(tmp_path):
    table = dqs45_table(write_dqs45_weights(tmp_path / "lines", {42: 0.7}))
    assert table["dqs45_minus_dqs0_ps"][42] == pytest.approx(lead(42))
    assert dcdl_table(write_dcdl_weights(tmp_path / "line", 3.5))[37] == pytest.approx(dcdl_delay(37))


def test_weights_without_a_needed_or_a_check_code_fail(tmp_path):
    folder = write_dqs45_weights(tmp_path / "lines")
    path = folder / "dqs45_weights.txt"
    rows = path.read_text().splitlines()
    path.write_text("\n".join(row for row in rows if not row.startswith("16 ")) + "\n")
    with pytest.raises(ModelError, match="codes \\[16\\] are needed"):
        dqs45_table(folder)
    path.write_text("\n".join(row for row in rows if row.split()[0] not in ("31", "42")) + "\n")
    with pytest.raises(ModelError, match="no check code"):
        dqs45_table(folder)
    path.write_text("\n".join(rows + [rows[1]]) + "\n")
    with pytest.raises(ModelError, match="measured twice"):
        dqs45_table(folder)
    folder = write_dcdl_weights(tmp_path / "line")
    path = folder / "dcdl_weights.txt"
    path.write_text("".join(row + "\n" for row in path.read_text().splitlines() if not row.startswith("47 ")))
    with pytest.raises(ModelError, match="codes \\[47\\] are needed"):
        dcdl_table(folder)


def test_garbled_weights_and_two_tables_fail(tmp_path):
    folder = write_dqs45_weights(tmp_path / "lines")
    path = folder / "dqs45_weights.txt"
    path.write_text(path.read_text().replace("16 ", "1б ", 1))
    with pytest.raises(ModelError, match="cannot read"):
        dqs45_table(folder)
    write_dqs45_weights(folder)
    (folder / "dqs45_table.txt").write_text("0 100 -200\n63 289 178\n")
    with pytest.raises(ModelError, match="both"):
        dqs45_table(folder)
    with pytest.raises(ModelError, match="are missing"):
        dcdl_table(folder)


@pytest.mark.parametrize("gap, code", [((-3.0, 1.0), 1), ((-1.0, 3.0), 0)])
def test_lock_code_nearest_zero_in_both_orders(gap, code):
    values = np.concatenate([[-50.0], gap, np.linspace(10.0, 300.0, 61)])
    assert lock_code(values) == code + 1


@pytest.mark.parametrize("values, largest, smallest", [([0, 4, 6], 4, 2), ([0, 2, 6], 4, 2)])
def test_steps_in_both_orders(values, largest, smallest):
    assert steps(values) == (largest, smallest)


def test_lock_code_and_steps_refuse_bad_tables():
    with pytest.raises(ModelError, match="64 finite"):
        lock_code([0.0] * 63)
    with pytest.raises(ModelError, match="64 finite"):
        lock_code([0.0] * 63 + [float("nan")])
    with pytest.raises(ModelError, match="no step"):
        steps([1.0])


def test_tables_command_prints_lock_and_steps(tmp_path, capsys):
    folder = write_dqs45_weights(tmp_path / "lines")
    assert tables_main(["dqs45", str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(f"tables printed {printed}")
    assert int(printed["lock_ccw"]) == 33
    assert float(printed["step_max_ps"]) == pytest.approx(3.5)
    assert float(printed["step_min_ps"]) == pytest.approx(2.756)
    write_dcdl_weights(tmp_path / "line", 5.0)
    assert tables_main(["dcdl", str(tmp_path / "line")]) == 1
    assert "code 37" in capsys.readouterr().err


# Strobe receiver and divider copies
def write_spread(folder, copies=3, drop=None):
    """Copies whose duty errors are 2, -4, 6 ps and whose spacings follow them with either sign."""
    folder.mkdir(exist_ok=True)
    lines = [f"copies = {copies}"]
    for copy in range(1, copies + 1):
        duty = 2.0 * copy * (-1) ** (copy + 1)
        lines += [f"duty_error_{copy}_ps = {duty}", f"spacing_iq_{copy}_ps = {duty + 0.5}",
                  f"spacing_qib_{copy}_ps = {-duty}", f"spacing_ibqb_{copy}_ps = {duty - 0.5}"]
    lines = [line for line in lines if drop is None or not line.startswith(drop)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def test_spread_reaches_the_corner_in_order(tmp_path):
    samples = write_runs(tmp_path)
    data = extract("tt", tmp_path / "pulse", tmp_path / "strobe", tmp_path / "dcdl", tmp_path / "dqs45",
                   tmp_path / "sampler", samples, spread=write_spread(tmp_path / "spread"))
    out = tmp_path / "corner.json"
    out.write_text(json.dumps(data))
    corner = load(out)
    assert corner.spread_duty * 1e12 == pytest.approx([2.0, -4.0, 6.0])
    assert corner.spread_spacing * 1e12 == pytest.approx([2.5, -2.0, 1.5, -3.5, 4.0, -4.5, 6.5, -6.0, 5.5])


def test_corner_without_a_spread_has_none(tmp_path):
    samples = write_runs(tmp_path)
    data = extract("tt", tmp_path / "pulse", tmp_path / "strobe", tmp_path / "dcdl", tmp_path / "dqs45",
                   tmp_path / "sampler", samples)
    assert "strobe_spread" not in data
    out = tmp_path / "corner.json"
    out.write_text(json.dumps(data))
    assert load(out).spread_spacing is None


@pytest.mark.parametrize("drop", ["spacing_qib_2_ps", "duty_error_3_ps", "copies"])
def test_spread_missing_a_figure_fails(tmp_path, drop):
    write_runs(tmp_path)
    with pytest.raises(ModelError, match=drop):
        extract("tt", tmp_path / "pulse", tmp_path / "strobe", tmp_path / "dcdl", tmp_path / "dqs45",
                tmp_path / "sampler", spread=write_spread(tmp_path / "spread", drop=drop))


def test_spread_of_one_copy_or_a_garbled_figure_fails(tmp_path):
    write_runs(tmp_path)
    runs = [tmp_path / name for name in ("pulse", "strobe", "dcdl", "dqs45", "sampler")]
    with pytest.raises(ModelError, match="no spread"):
        extract("tt", *runs, spread=write_spread(tmp_path / "one", copies=1))
    garbled = write_spread(tmp_path / "garbled")
    text = (garbled / "run.log").read_text().replace("spacing_iq_2_ps = -3.5", "spacing_iq_2_ps = -3.5.1")
    (garbled / "run.log").write_text(text)
    with pytest.raises(ModelError, match="-3.5.1"):
        extract("tt", *runs, spread=garbled)


# Word hand-over from a word_timing run
HANDOVER = {"word_first_dcw0_ps": 1060.0, "word_last_dcw0_ps": 1139.0,
            "word_first_dcw63_ps": 1734.0, "word_last_dcw63_ps": 1813.0}


def write_word_timing(root, drop=None, repeat=None):
    """A word_timing run of the slow corner in the folder layout that signoff sim writes."""
    folder = root / "word_timing" / "slow"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["word timing: 4 words compared"]
    lines += [f"{name} = {value}" for name, value in HANDOVER.items() if name != drop]
    if repeat:
        lines.append(f"{repeat} = 1")
    (folder / "run.log").write_text("Circuit: * word hand-over\n")
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    return folder


def test_handover_reaches_the_corner_in_order(tmp_path, capsys):
    write_runs(tmp_path)
    out = tmp_path / "corner.json"
    folder = write_word_timing(tmp_path)
    assert main(["--out", str(out), "--handover", str(folder)] + arguments(tmp_path)) == 0
    data = json.loads(out.read_text())
    print(data["handover"])
    assert data["handover"] == {"first_dcw0_ps": 1060.0, "last_dcw0_ps": 1139.0,
                                "first_dcw63_ps": 1734.0, "last_dcw63_ps": 1813.0,
                                "source": "word_timing run word_timing/slow"}
    corner = load(out)
    assert corner.handover.first * 1e12 == pytest.approx([1060.0, 1734.0])
    assert corner.handover.last * 1e12 == pytest.approx([1139.0, 1813.0])


def test_corner_without_a_handover_has_none(tmp_path):
    write_runs(tmp_path)
    out = tmp_path / "corner.json"
    assert main(["--out", str(out)] + arguments(tmp_path)) == 0
    assert "handover" not in json.loads(out.read_text())
    assert load(out).handover is None


@pytest.mark.parametrize("drop", list(HANDOVER))
def test_handover_missing_a_figure_fails(tmp_path, capsys, drop):
    write_runs(tmp_path)
    out = tmp_path / "corner.json"
    folder = write_word_timing(tmp_path, drop=drop)
    assert main(["--out", str(out), "--handover", str(folder)] + arguments(tmp_path)) == 1
    assert f"{drop} 0 times" in capsys.readouterr().err
    assert not out.exists()


def test_handover_repeated_garbled_or_absent_fails(tmp_path):
    write_runs(tmp_path)
    runs = [tmp_path / name for name in ("pulse", "strobe", "dcdl", "dqs45", "sampler")]
    with pytest.raises(ModelError, match="word_last_dcw63_ps 2 times"):
        extract("slow", *runs, handover=write_word_timing(tmp_path / "twice", repeat="word_last_dcw63_ps"))
    garbled = write_word_timing(tmp_path / "garbled")
    log = garbled / "post.log"
    log.write_text(log.read_text().replace("= 1139.0", "= 11.39.0"))
    with pytest.raises(ModelError, match="11.39.0"):
        extract("slow", *runs, handover=garbled)
    with pytest.raises(ModelError, match="no post.log"):
        extract("slow", *runs, handover=tmp_path / "absent")


@pytest.mark.parametrize("change, message", [
    ({"last_dcw0_ps": 1000.0}, "last change lies before its first"),
    ({"first_dcw63_ps": 1700.0, "last_dcw63_ps": 1100.0}, "last change lies before its first"),
    ({"first_dcw63_ps": 1050.0}, "do not grow"),
    ({"first_dcw63_ps": 1100.0, "last_dcw63_ps": 1139.0}, "do not grow"),
    ({"first_dcw0_ps": None}, "first_dcw0_ps is missing"),
    ({"source": None}, "source is missing"),
    ({"last_dcw0_ps": "1139"}, "last_dcw0_ps has the wrong type"),
])
def test_garbled_handover_in_a_corner_file_fails(tmp_path, change, message):
    data = json.loads((CASES_FOLDER / "model_tt.json").read_text())
    handover = {"first_dcw0_ps": 1060.0, "last_dcw0_ps": 1139.0, "first_dcw63_ps": 1734.0,
                "last_dcw63_ps": 1813.0, "source": "word_timing run word_timing/slow"}
    for name, value in change.items():
        if value is None:
            del handover[name]
        else:
            handover[name] = value
    data["handover"] = handover
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match=message):
        load(path)


def test_handover_figures_only_in_the_ngspice_log_fail(tmp_path):
    write_runs(tmp_path)
    runs = [tmp_path / name for name in ("pulse", "strobe", "dcdl", "dqs45", "sampler")]
    folder = write_word_timing(tmp_path)
    (folder / "run.log").write_text((folder / "post.log").read_text())
    (folder / "post.log").unlink()
    with pytest.raises(ModelError, match="no post.log"):
        extract("slow", *runs, handover=folder)
