"""Replay table from a lane run"""

import pytest

from measure.words import main
from test_measure_signals import LaneSpec, write_lane

CASES = __import__("pathlib").Path(__file__).parent / "cases"


@pytest.mark.parametrize("vote, label", [("early", "early"), ("late", "late")])
def test_words_and_edge_bits_in_time_order(tmp_path, capsys, vote, label):
    spec = LaneSpec(edge_vote=vote)
    waves, received = write_lane(tmp_path, spec)
    assert main(["--waves", str(waves), "--vdd", "1.2", "--start", repr(spec.start),
                 "--label", label, "--words", "4"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    for line, word in zip(lines, received):
        name, data, edges = line.split()
        assert name == label
        assert data == "".join(str(bit) for bit in word)
        chosen = (0, 4) if vote == "early" else (1, 5)
        assert edges == f"{word[chosen[0]]}{word[chosen[1]]}"


@pytest.mark.parametrize("change", [["--words", "3"], ["--words", "4000"],
                                    ["--waves", str(CASES / "measure_waves_no_ck0.txt")],
                                    ["--waves", str(CASES / "measure_waves_bad_number.txt")]])
def test_bad_input_fails(tmp_path, capsys, change):
    spec = LaneSpec()
    waves, _ = write_lane(tmp_path, spec)
    argv = ["--waves", str(waves), "--vdd", "1.2", "--start", repr(spec.start),
            "--label", "late", "--words", "4"]
    argv[argv.index(change[0]) + 1] = change[1]
    assert main(argv) == 1
    assert capsys.readouterr().err.startswith("words: ")
