"""Single training run for the transistor lane"""

import json
from pathlib import Path

import pytest

from logic.train import main

CASES = Path(__file__).parent / "cases"


def test_missing_parameters_fail(capsys):
    assert main(["--params", str(CASES / "model_nokit.json"), "--skew-ui", "0.3", "--handover", "on-time"]) == 1
    assert capsys.readouterr().out == ""


def test_handover_must_be_named(capsys):
    with pytest.raises(SystemExit):
        main(["--params", str(CASES / "model_tt.json"), "--skew-ui", "0.3"])
    assert "--handover" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        main(["--params", str(CASES / "model_tt.json"), "--skew-ui", "0.3", "--handover", "late"])


def test_measured_handover_without_its_data_fails(tmp_path, capsys):
    data = json.loads((CASES / "model_tt.json").read_text())
    data.pop("handover", None)
    params = tmp_path / "model_bare.json"
    params.write_text(json.dumps(data))
    assert main(["--params", str(params), "--skew-ui", "0.3", "--handover", "measured"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no word hand-over" in captured.err


def test_training_at_tt_reaches_done(capsys):
    assert main(["--params", str(CASES / "model_tt.json"), "--skew-ui", "0.3", "--route", "short",
                 "--handover", "on-time"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["state_done"] == "1"
    assert 0 <= int(lines["ccw"]) <= 63 and 0 <= int(lines["dcw"]) <= 63
    assert 0 < int(lines["train_cycles"]) < 6000


def test_training_on_a_measured_handover_reaches_done(tmp_path, capsys):
    # The tt corner file carries its word_timing run, on which every word is on time
    params = CASES / "model_tt.json"
    assert "handover" in json.loads(params.read_text())
    assert main(["--params", str(params), "--skew-ui", "0.3", "--route", "short", "--handover", "measured"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["state_done"] == "1"
