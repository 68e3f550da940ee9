"""PRBS7 sequence"""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.prbs import first_break, main, prbs7, read_bits

CASES = Path(__file__).parent / "cases"


def test_first_bits_from_seed_one():
    # Worked by hand: the state shifts left, the new bit is bit 6 xor bit 5 of the state.
    # 0000001 gives five zeros until 0100000, then 1 (1000001), 1 (0000011), four zeros
    # until 0110000, then 1 (1100001), 0 (1000010), 1 (0000101).
    expected = [0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1]
    assert prbs7(1, 14).tolist() == expected


def test_first_bits_from_seed_all_ones():
    # 1111111 gives 0 six times, shifting zeros in behind the ones until 1000000,
    # where bit 6 xor bit 5 is 1 and the state becomes 0000001.
    assert prbs7(0x7F, 8).tolist() == [0, 0, 0, 0, 0, 0, 1, 0]


def test_period_is_127():
    bits = prbs7(0x5A, 3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], bits[shift:shift + 127])
    assert int(bits[:127].sum()) == 64


def test_every_window_of_seven_is_a_distinct_state():
    bits = prbs7(3, 127 + 6)
    states = {tuple(bits[index:index + 7]) for index in range(127)}
    assert len(states) == 127 and (0,) * 7 not in states


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5, True])
def test_bad_seed_raises(seed):
    with pytest.raises(MeasureError, match="seed"):
        prbs7(seed, 10)


def test_first_break_finds_a_flipped_bit():
    bits = prbs7(9, 200)
    assert first_break(bits) is None
    bits[150] ^= 1
    assert first_break(bits) == 150


def test_read_bits_ignores_white_space(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0101 1\n10\t0\n")
    assert read_bits(path).tolist() == [0, 1, 0, 1, 1, 1, 0, 0]


@pytest.mark.parametrize("name, message", [
    ("measure_sent_garbled.txt", "bit 18 is 'x'"),
    ("measure_sent_empty.txt", "no bits"),
    ("measure_sent_missing.txt", "cannot read"),
])
def test_garbled_bits_raise(name, message):
    with pytest.raises(MeasureError, match=message):
        read_bits(CASES / name)


def test_written_file_that_is_not_prbs7():
    assert first_break(read_bits(CASES / "measure_sent_not_prbs7.txt")) == 16


def test_command_line(capsys):
    assert main(["--seed", "1", "--bits", "14"]) == 0
    assert capsys.readouterr().out.strip() == "00000110000101"
    assert main(["--seed", "0", "--bits", "14"]) == 1
