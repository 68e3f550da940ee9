"""Captured word table of the logic bench"""

from pathlib import Path

import pytest

from logic import LogicError
from logic.words import net_votes, read_words, prbs7_bits, prbs7_word_index

CASES = Path(__file__).parent / "cases"


def test_example_table_reads_in_time_order():
    table = read_words(CASES / "logic_words_example.txt")
    assert len(table["early"]) == 4 and len(table["late"]) == 4
    # 01100101 is q0=0, q1=1, q2=1, q3=0, q4=0, q5=1, q6=0, q7=1
    assert table["early"][0] == (0b10100110, 0b00)
    assert table["early"][1] == (0b01011001, 0b11)


def test_early_words_vote_up_and_late_words_down():
    # Each word has q0 != q1 and q4 != q5, so each edge bit is one vote.
    # Early: e0 = q0 and e1 = q4 in every word, eight votes up.
    table = read_words(CASES / "logic_words_example.txt")
    assert net_votes(table["early"]) == 8
    assert net_votes(table["late"]) == -8


def test_vote_sign_follows_the_earlier_bit():
    # q0=1, q1=0: an edge bit of 1 equals the earlier bit (early), 0 the later (late).
    assert net_votes([(0b01, 0b01)]) == 1
    assert net_votes([(0b01, 0b00)]) == -1
    # q0 == q1: no vote whatever the edge bit.
    assert net_votes([(0b11, 0b01), (0b00, 0b01)]) == 0


def test_garbled_table_fails():
    with pytest.raises(LogicError, match=":2:"):
        read_words(CASES / "logic_words_garbled.txt")


def test_table_without_late_set_fails():
    with pytest.raises(LogicError, match="late"):
        read_words(CASES / "logic_words_one_set.txt")


def test_missing_table_fails():
    with pytest.raises(LogicError, match="cannot read"):
        read_words(CASES / "logic_words_missing.txt")


def test_prbs7_word_index_of_known_windows():
    bits = prbs7_bits()
    first = sum(bits[k] << k for k in range(16))
    second = sum(bits[k + 1] << k for k in range(16))
    wrapped = sum(bits[(120 + k) % 127] << k for k in range(16))
    assert prbs7_word_index(first) == 0
    assert prbs7_word_index(second) == 1
    assert prbs7_word_index(wrapped) == 120


def test_prbs7_word_index_refuses_other_words():
    bits = prbs7_bits()
    reversed_word = sum(bits[15 - k] << k for k in range(16))
    assert prbs7_word_index(0) is None
    assert prbs7_word_index(0xFFFF) is None
    assert prbs7_word_index(reversed_word) is None
