"""Bit errors, latency and edge votes"""

import numpy as np
import pytest

from measure import MeasureError
from measure.errors import Words, compare, count_votes, read_words
from measure.prbs import prbs7
from measure.waves import Waves
from test_measure_signals import VDD, LaneSpec, lane_waves


@pytest.fixture(scope="module")
def lanes():
    """Two synthetic runs, one voting early with three flipped bits and one voting late."""
    built = {}
    for name, spec in (("early", LaneSpec(flips=(0, 77, 150))),
                       ("late", LaneSpec(edge_vote="late", latency=52))):
        waves, received = lane_waves(spec)
        built[name] = (spec, waves, received)
    return built


def test_clean_copy_gives_its_latency():
    sent = prbs7(0x11, 300)
    result = compare(sent[37:237], sent, 100, 150)
    assert (result.errors, result.bits, result.latency) == (0, 200, 37)


def test_flipped_bits_are_counted():
    sent = prbs7(0x11, 300)
    received = sent[20:220].copy()
    received[[0, 5, 199]] ^= 1
    result = compare(received, sent, 60, 150)
    assert (result.errors, result.bits, result.latency) == (3, 200, 20)


def test_inverted_stream_is_all_errors():
    sent = prbs7(0x11, 300)
    result = compare(1 - sent[20:220], sent, 60, 150)
    assert result.errors > 80


def test_a_full_period_later_ties_and_the_smaller_latency_wins():
    sent = prbs7(0x22, 3 * 127)
    result = compare(sent[137:287], sent, 140, 150)
    assert (result.errors, result.latency) == (0, 10)


def test_bits_stop_at_the_end_of_the_sent_stream():
    sent = prbs7(0x22, 220)
    received = prbs7(0x22, 400)[30:330]
    result = compare(received, sent, 50, 150)
    assert (result.errors, result.bits, result.latency) == (0, 190, 30)


def test_too_few_bits_raise():
    sent = prbs7(0x11, 300)
    with pytest.raises(MeasureError, match="only 149 bits can be compared"):
        compare(sent[:149], sent, 10, 150)
    with pytest.raises(MeasureError, match="only 140 bits can be compared"):
        compare(sent[:200], sent[:140], 5, 150)


@pytest.mark.parametrize("latency, bits", [(-1, 10), (5, 0)])
def test_bad_limits_raise(latency, bits):
    with pytest.raises(MeasureError):
        compare([0, 1], [0, 1], latency, bits)


def test_words_skip_start_up_and_find_latency(lanes):
    spec, waves, received = lanes["late"]
    words = read_words(waves, VDD, spec.start)
    assert words.bits.tolist() == [int(bit) for word in received for bit in word]
    result = compare(words.bits, spec.sent, 126, 150)
    assert (result.errors, result.latency) == (0, 52)
    assert result.bits == min(words.bits.size, spec.bits - 52)


def test_flipped_words_are_counted(lanes):
    spec, waves, _ = lanes["early"]
    words = read_words(waves, VDD, spec.start)
    result = compare(words.bits, spec.sent, 126, 150)
    assert (result.errors, result.latency) == (3, spec.latency)


def test_words_are_read_on_the_falling_edge(lanes):
    # On the rising edge the old word would be read, one word off.
    spec, waves, received = lanes["late"]
    flipped = Waves(waves.path, dict(waves.columns, ck320=VDD - waves["ck320"]))
    words = read_words(flipped, VDD, spec.start)
    assert words.bits[8:16].tolist() != list(received[1])


def _expected_votes(received):
    return sum(int(word[0] != word[1]) + int(word[4] != word[5]) for word in received)


def test_early_votes(lanes):
    spec, waves, received = lanes["early"]
    votes = count_votes(read_words(waves, VDD, spec.start))
    assert (votes.early, votes.late) == (_expected_votes(received), 0)
    assert votes.balance > 0


def test_late_votes(lanes):
    spec, waves, received = lanes["late"]
    votes = count_votes(read_words(waves, VDD, spec.start))
    assert (votes.early, votes.late) == (0, _expected_votes(received))
    assert votes.balance < 0


def test_votes_by_hand():
    bits = np.array([1, 0, 0, 0, 0, 1, 1, 1,
                     0, 0, 1, 1, 1, 1, 0, 0,
                     0, 1, 0, 0, 1, 0, 0, 0], dtype=np.uint8)
    edge_bits = np.array([[1, 1], [1, 0], [1, 0]], dtype=np.uint8)
    votes = count_votes(Words(np.zeros(3), bits, edge_bits))
    assert (votes.early, votes.late) == (1, 3)


def test_no_word_after_start_raises(lanes):
    _, waves, _ = lanes["late"]
    with pytest.raises(MeasureError, match="no ck320 falling edge"):
        read_words(waves, VDD, waves.time[-1] + 1e-9)


def test_missing_data_bit_raises(lanes):
    _, waves, _ = lanes["late"]
    columns = dict(waves.columns)
    del columns["q3"]
    with pytest.raises(MeasureError, match="no column 'q3'"):
        read_words(Waves("cut", columns), VDD, 0.0)
