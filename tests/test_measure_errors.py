"""Bit errors, latency and edge votes"""

import numpy as np
import pytest

from measure import MeasureError
from measure.errors import Words, compare, compared_times, count_votes, handover, read_words
from measure.prbs import PERIOD, prbs7
from measure.waves import Waves
from test_measure_signals import UI, VDD, LaneSpec, lane_waves, word_reads

PS = 1e-12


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


def test_words_are_read_at_both_ck160_edges_in_turn(lanes):
    spec, waves, received = lanes["late"]
    words = read_words(waves, VDD, spec.start)
    reads, first, last = word_reads(spec)
    print(f"{words.times.size} words from {words.times[0] * 1e9:.3f} ns")
    assert words.times == pytest.approx(reads[first:last + 1], abs=0.01 * PS)
    assert words.rising.tolist() == [bool(word % 2) for word in range(first, last + 1)]
    assert words.bits.reshape(-1, 8).tolist() == [list(word) for word in received]


@pytest.mark.parametrize("falling, rising", [(0.5e-9, 0.5e-9), (2e-9, 2e-9), (0.5e-9, 2e-9),
                                             (2e-9, 0.5e-9), (50 * PS, 2825 * PS)])
def test_words_read_anywhere_after_the_change_give_the_sent_bits(falling, rising):
    spec = LaneSpec(read_falling=falling, read_rising=rising, latency=44)
    waves, received = lane_waves(spec)
    words = read_words(waves, VDD, spec.start)
    assert words.bits.tolist() == [int(bit) for word in received for bit in word]
    result = compare(words.bits, spec.sent, PERIOD - 1, 150)
    assert (result.errors, result.latency) == (0, 44)


def test_ck320_is_not_read(lanes):
    spec, waves, _ = lanes["late"]
    words = read_words(waves, VDD, spec.start)
    for level in (0.0, VDD):
        flat = Waves(waves.path, dict(waves.columns, ck320=np.full(waves.time.size, level)))
        assert read_words(flat, VDD, spec.start).bits.tolist() == words.bits.tolist()


def test_inverted_ck160_reads_the_same_words_as_the_other_half(lanes):
    # Each edge still reads one word, but the first word now counts as read on a rising edge
    spec, waves, _ = lanes["late"]
    words = read_words(waves, VDD, spec.start)
    inverted = Waves(waves.path, dict(waves.columns, ck160=VDD - waves["ck160"]))
    flipped = read_words(inverted, VDD, spec.start)
    assert flipped.bits.tolist() == words.bits.tolist()
    assert flipped.rising.tolist() == (~words.rising).tolist()


def test_word_change_after_its_edge_takes_the_previous_word():
    spec = LaneSpec(late={3: 1.6e-9})
    waves, received = lane_waves(spec)
    words = read_words(waves, VDD, spec.start).bits.reshape(-1, 8)
    assert words[3].tolist() == list(received[2])
    assert words[4].tolist() == list(received[4])
    assert np.delete(words, 3, axis=0).tolist() == [list(word) for word in np.delete(
        np.array(received), 3, axis=0)]
    result = compare(words.reshape(-1), spec.sent, PERIOD - 1, 150)
    differ = int(np.count_nonzero(np.array(received[2]) != np.array(received[3])))
    print(f"word 3 taken as word 2: {differ} bits differ")
    assert differ > 0
    assert (result.errors, result.latency) == (differ, spec.latency)


def test_every_later_half_taken_before_its_change_repeats_the_earlier_half():
    spec = LaneSpec(read_rising=-100 * PS)
    waves, _ = lane_waves(spec)
    words = read_words(waves, VDD, spec.start)
    data = words.bits.reshape(-1, 8)
    later = np.flatnonzero(words.rising[1:]) + 1
    assert data[later].tolist() == data[later - 1].tolist()
    result = compare(words.bits, spec.sent, PERIOD - 1, 150)
    print(f"later halves read early: {result.errors} errors in {result.bits} bits")
    assert result.errors > 20


@pytest.mark.parametrize("falling, rising, setup, hold", [
    (50, 2825, 50, 300), (2825, 50, 50, 300), (300, 3075, 300, 50), (3075, 300, 300, 50)])
def test_handover_takes_the_closest_change_on_each_side(falling, rising, setup, hold):
    spec = LaneSpec(read_falling=falling * PS, read_rising=rising * PS)
    waves, _ = lane_waves(spec)
    words = read_words(waves, VDD, spec.start)
    result = compare(words.bits, spec.sent, PERIOD - 1, 150)
    found = handover(waves, compared_times(words, result), VDD, spec.start, spec.stop)
    print(f"reads {falling} and {rising} ps after the change: setup {found.setup / PS:.2f} ps, "
          f"hold {found.hold / PS:.2f} ps over {found.edges} edges")
    assert result.errors == 0
    assert found.setup == pytest.approx(setup * PS, abs=1 * PS)
    assert found.hold == pytest.approx(hold * PS, abs=1 * PS)
    assert found.edges == int(np.ceil(result.bits / 8))


def test_change_on_an_edge_gives_no_setup(lanes):
    spec, waves, _ = lanes["late"]
    words = read_words(waves, VDD, spec.start)
    crossing = words.times[4] - spec.read_falling
    found = handover(waves, [crossing, words.times[5]], VDD, spec.start, spec.stop)
    assert found.setup == pytest.approx(0.0, abs=0.01 * PS)
    assert found.hold == pytest.approx(8 * UI - spec.read_rising, abs=0.01 * PS)


def test_handover_needs_an_edge_and_a_change(lanes):
    spec, waves, _ = lanes["late"]
    words = read_words(waves, VDD, spec.start)
    with pytest.raises(MeasureError, match="no ck160 edge between"):
        handover(waves, words.times, VDD, spec.stop + 1e-9, spec.stop + 2e-9)
    with pytest.raises(MeasureError, match="no ck160 edge between"):
        handover(waves, [], VDD, spec.start, spec.stop)
    still = Waves("still", dict(waves.columns, **{f"q{index}": np.zeros(waves.time.size)
                                                   for index in range(8)}))
    with pytest.raises(MeasureError, match="no q0..q7 crossing between"):
        handover(still, words.times, VDD, spec.start, spec.stop)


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
    votes = count_votes(Words(np.zeros(3), bits, edge_bits, np.array([False, True, False])))
    assert (votes.early, votes.late) == (1, 3)


def test_no_word_after_start_raises(lanes):
    _, waves, _ = lanes["late"]
    with pytest.raises(MeasureError, match="no ck160 edge after"):
        read_words(waves, VDD, waves.time[-1] + 1e-9)


@pytest.mark.parametrize("column", ["q3", "ck160"])
def test_missing_data_bit_or_word_clock_raises(lanes, column):
    _, waves, _ = lanes["late"]
    columns = dict(waves.columns)
    del columns[column]
    with pytest.raises(MeasureError, match=f"no column '{column}'"):
        read_words(Waves("cut", columns), VDD, 0.0)
