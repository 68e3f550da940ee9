"""Replay table from a lane run"""

import pytest

from measure.words import main
from test_measure_signals import LaneSpec, word_reads, write_lane

CASES = __import__("pathlib").Path(__file__).parent / "cases"


@pytest.mark.parametrize("vote, label", [("early", "early"), ("late", "late")])
def test_words_and_edge_bits_in_time_order(tmp_path, capsys, vote, label):
    spec = LaneSpec(edge_vote=vote)
    waves, received = write_lane(tmp_path, spec)
    assert main(["--waves", str(waves), "--vdd", "1.2", "--start", repr(spec.start),
                 "--label", label, "--words", "4"]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert len(lines) == 4

    # Skip the first word, read at a rising edge, so that the table starts on an earlier half
    _, first, _ = word_reads(spec)
    assert first % 2 == 1
    for line, word in zip(lines, received[1:]):
        name, data, edges = line.split()
        assert name == label
        assert data == "".join(str(bit) for bit in word)
        chosen = (0, 4) if vote == "early" else (1, 5)
        assert edges == f"{word[chosen[0]]}{word[chosen[1]]}"


@pytest.mark.parametrize("falling, rising", [(0.5e-9, 2e-9), (2e-9, 0.5e-9)])
def test_table_starts_on_the_first_falling_edge(tmp_path, capsys, falling, rising):
    spec = LaneSpec(read_falling=falling, read_rising=rising)
    waves, received = write_lane(tmp_path, spec)
    reads, first, _ = word_reads(spec)

    # Start just before a rising and then a falling read
    tables = []
    for skip in (0, 1):
        start = float(reads[first + skip]) - 1e-12
        begin = skip + (first + skip) % 2
        assert main(["--waves", str(waves), "--vdd", "1.2", "--start", repr(start),
                     "--label", "early", "--words", "6"]) == 0
        data = [line.split()[1] for line in capsys.readouterr().out.splitlines()]
        tables.append(f"start {start * 1e9:.3f} ns: table from word {begin} after start-up")
        assert data == ["".join(str(bit) for bit in word) for word in received[begin:begin + 6]]
    print("\n".join(tables))


@pytest.mark.parametrize("change", [["--words", "3"], ["--words", "4000"],
                                    ["--waves", str(CASES / "measure_waves_no_ck0.txt")],
                                    ["--waves", str(CASES / "measure_waves_no_ck160.txt")],
                                    ["--waves", str(CASES / "measure_waves_bad_number.txt")]])
def test_bad_input_fails(tmp_path, capsys, change):
    spec = LaneSpec()
    waves, _ = write_lane(tmp_path, spec)
    argv = ["--waves", str(waves), "--vdd", "1.2", "--start", repr(spec.start),
            "--label", "late", "--words", "4"]
    argv[argv.index(change[0]) + 1] = change[1]
    assert main(argv) == 1
    assert capsys.readouterr().err.startswith("words: ")
