"""Single training run for the transistor lane"""

from pathlib import Path

from logic.train import main

CASES = Path(__file__).parent / "cases"


def test_missing_parameters_fail(capsys):
    assert main(["--params", str(CASES / "model_nokit.json"), "--skew-ui", "0.3"]) == 1
    assert capsys.readouterr().out == ""


def test_training_at_tt_reaches_done(capsys):
    assert main(["--params", str(CASES / "model_tt.json"), "--skew-ui", "0.3", "--route", "short"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["state_done"] == "1"
    assert 0 <= int(lines["ccw"]) <= 63 and 0 <= int(lines["dcw"]) <= 63
    assert 0 < int(lines["train_cycles"]) < 6000
