"""Folded eye at the sampler input"""

import math

import numpy as np
import pytest

from measure import MeasureError
from measure.errors import compare, read_words
from measure.eye import choose_count, describe, edge_counts, label_edges, measure_eye
from measure.prbs import PERIOD
from measure.waves import Waves
from test_measure_signals import UI, VDD, LaneSpec, lane_waves

PS = 1e-12

# The synthetic NRZ crosses VREF on its bit boundary or rise/14 after it
RISE = LaneSpec().rise
SPREAD = RISE / 14


def fold(spec):
    """Waves of a synthetic run and the sent bit of each sampling edge, from its own words."""
    waves, _ = lane_waves(spec)
    words = read_words(waves, VDD, spec.start)
    result = compare(words.bits, spec.sent, PERIOD - 1, 150)
    return waves, label_edges(waves, words, spec.sent, result.latency, VDD)


def eye_of(spec):
    waves, labels = fold(spec)
    return measure_eye(waves, labels, UI, spec.start)


def phase(eye, clock):
    return next(item for item in eye.phases if item.clock == clock)


def test_clean_eye():
    eye = eye_of(LaneSpec())
    for item in eye.phases:
        assert item.height == pytest.approx(0.300, abs=1e-6)
        assert item.width == pytest.approx(UI - SPREAD, abs=0.01 * PS)
        assert item.centre == pytest.approx(SPREAD / 2, abs=0.01 * PS)
        assert item.traces == 52
    assert eye.width_ui == pytest.approx(1 - SPREAD / UI, abs=1e-5)
    assert eye.centre_error == pytest.approx(SPREAD / 2, abs=0.01 * PS)


def test_late_clock_gives_negative_centre():
    eye = eye_of(LaneSpec(offsets={"ck90": 20 * PS}))
    assert phase(eye, "ck90").centre == pytest.approx(SPREAD / 2 - 20 * PS, abs=0.01 * PS)
    assert phase(eye, "ck0").centre == pytest.approx(SPREAD / 2, abs=0.01 * PS)
    assert "centre -17.5 ps" in describe(phase(eye, "ck90"), UI)


def test_early_clock_gives_positive_centre():
    eye = eye_of(LaneSpec(offsets={"ck270": -20 * PS}))
    assert phase(eye, "ck270").centre == pytest.approx(SPREAD / 2 + 20 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("offsets, worst_clock, worst", [
    ({"ck90": 20 * PS, "ck180": -30 * PS}, "ck180", 32.5 * PS),
    ({"ck90": -30 * PS, "ck180": 20 * PS}, "ck90", 32.5 * PS),
    ({"ck0": 40 * PS, "ck270": -10 * PS}, "ck0", 37.5 * PS),
])
def test_worst_centre_in_either_order(offsets, worst_clock, worst):
    eye = eye_of(LaneSpec(offsets=offsets))
    assert eye.centre_error == pytest.approx(worst, abs=0.01 * PS)
    assert abs(phase(eye, worst_clock).centre) == pytest.approx(worst, abs=0.01 * PS)


@pytest.mark.parametrize("droop, heights", [
    ({1: 0.02, 2: 0.08}, {"ck0": 0.30, "ck90": 0.28, "ck180": 0.22, "ck270": 0.30}),
    ({1: 0.08, 2: 0.02}, {"ck0": 0.30, "ck90": 0.22, "ck180": 0.28, "ck270": 0.30}),
])
def test_worst_height_in_either_order(droop, heights):
    eye = eye_of(LaneSpec(droop=droop))
    for clock, height in heights.items():
        assert phase(eye, clock).height == pytest.approx(height, abs=1e-6)
    assert eye.height == pytest.approx(0.22, abs=1e-6)


@pytest.mark.parametrize("late_rise, widths", [
    ({1: 20 * PS, 3: 10 * PS}, {"ck90": 20 * PS, "ck270": 10 * PS}),
    ({1: 10 * PS, 3: 20 * PS}, {"ck90": 10 * PS, "ck270": 20 * PS}),
])
def test_worst_width_in_either_order(late_rise, widths):
    eye = eye_of(LaneSpec(late_rise=late_rise))
    for clock in ("ck0", "ck180"):
        assert phase(eye, clock).width == pytest.approx(UI - SPREAD, abs=0.01 * PS)
    for clock, loss in widths.items():
        assert phase(eye, clock).width == pytest.approx(UI - SPREAD - loss, abs=0.01 * PS)
    assert eye.width == pytest.approx(UI - SPREAD - 20 * PS, abs=0.01 * PS)


def test_sampling_on_the_boundary_shows_a_closed_eye():
    eye = eye_of(LaneSpec(offsets={"ck180": UI / 2}))
    closed = phase(eye, "ck180")
    assert closed.width < 0.05 * UI
    assert closed.height < 0.05
    assert eye.width == closed.width and eye.height == closed.height


def test_vref_is_read_from_its_column():
    waves, labels = fold(LaneSpec())
    moved = Waves("moved", dict(waves.columns, vref=np.full(waves.time.size, 0.3)))
    eye = measure_eye(moved, labels, UI, LaneSpec().start)
    for item in eye.phases:
        assert (item.low, item.high) == pytest.approx((-0.25, 0.05), abs=1e-6)
    assert eye.height == pytest.approx(0.3, abs=1e-6)


def test_no_traces_is_reported_closed():
    waves, labels = fold(LaneSpec())
    eye = measure_eye(waves, labels, UI, waves.time[-1])
    for item in eye.phases:
        assert (item.traces, item.height, item.width) == (0, 0.0, 0.0)
        assert item.closed == "no traces"
    assert eye.width_ui == 0.0 and eye.centre_error == math.inf
    assert "closed, no traces" in describe(eye.phases[0], UI)


def test_data_on_one_side_of_vref_is_closed():
    waves, labels = fold(LaneSpec())
    stuck = Waves("stuck", dict(waves.columns, rx_in=np.full(waves.time.size, 0.4)))
    eye = measure_eye(stuck, labels, UI, LaneSpec().start)
    for item in eye.phases:
        assert item.closed.endswith("traces on the wrong side of VREF at the sampling instant")
        assert (item.height, item.width) == (0.0, 0.0)
    assert "=" not in describe(eye.phases[0], UI)


def test_missing_sampler_input_raises():
    waves, labels = fold(LaneSpec())
    columns = dict(waves.columns)
    del columns["rx_in"]
    with pytest.raises(MeasureError, match="no column 'rx_in'"):
        measure_eye(Waves("cut", columns), labels, UI, 0.0)


def test_bad_ui_raises():
    waves, labels = fold(LaneSpec())
    with pytest.raises(MeasureError, match="UI"):
        measure_eye(waves, labels, 0.0, 0.0)


@pytest.mark.parametrize("droop, height", [(0.32, -0.02), (0.38, -0.08)])
def test_one_pushed_under_the_zeros_gives_a_negative_height(droop, height):
    # A one after a zero on phase 1 settles at 0.35 V less the droop, under the 0.05 V zeros
    eye = eye_of(LaneSpec(droop={1: droop}))
    closed = phase(eye, "ck90")
    assert closed.height == pytest.approx(height, abs=1e-6)
    assert closed.width == 0.0
    assert closed.closed.endswith("traces on the wrong side of VREF at the sampling instant")
    assert eye.height == pytest.approx(height, abs=1e-6)
    assert eye.width == 0.0 and eye.centre_error == math.inf
    assert phase(eye, "ck0").height == pytest.approx(0.3, abs=1e-6)
    assert f"height {height * 1e3:.1f} mV" in describe(closed, UI)


def test_one_just_under_vref_closes_the_width_not_the_height():
    eye = eye_of(LaneSpec(droop={1: 0.16}))
    closed = phase(eye, "ck90")
    assert (closed.low, closed.high) == pytest.approx((-0.15, -0.01), abs=1e-6)
    assert closed.height == pytest.approx(0.14, abs=1e-6)
    assert closed.width == 0.0 and eye.centre_error == math.inf


def test_known_width_of_a_drooped_phase():
    # The drooped ones reach 0.25 V, so they cross VREF 21 ps late and leave it 17.5 ps early
    eye = eye_of(LaneSpec(droop={1: 0.1}))
    drooped = phase(eye, "ck90")
    assert drooped.left == pytest.approx(21 * PS - UI / 2, abs=0.01 * PS)
    assert drooped.right == pytest.approx(UI / 2 - 17.5 * PS, abs=0.01 * PS)
    assert drooped.width == pytest.approx(UI - 38.5 * PS, abs=0.01 * PS)
    assert drooped.centre == pytest.approx(1.75 * PS, abs=0.01 * PS)
    assert drooped.height == pytest.approx(0.2, abs=1e-6)
    assert eye.width == drooped.width


@pytest.mark.parametrize("depth, counts", [(1, (3, 2)), (2, (5, 4))])
def test_edge_counts_follow_the_word_depth(depth, counts):
    spec = LaneSpec(depth=depth)
    waves, _ = lane_waves(spec)
    found = edge_counts(waves, read_words(waves, VDD, spec.start), VDD)
    for half, words in (("falling", 13), ("rising", 14)):
        items = [item for item in found if item.half == half]
        assert [item.position for item in items] == list(range(8))
        assert [item.count for item in items] == [counts[0]] * 4 + [counts[1]] * 4
        assert [item.clock for item in items] == ["ck0", "ck90", "ck180", "ck270"] * 2
        assert all(item.agreement == 1.0 and item.words == words for item in items)


# The data clocks rise 180, 571, 961 and 1352 ps after the q crossing (ck0 to ck270), and ck0
# again at 1742 ps. A read 0.5 ns after the crossing counts one edge fewer on ck90 to ck270 than
# a read at 1.5 ns, and a read at 2 ns one more on ck0.
EARLY_READ = [3, 2, 2, 2, 2, 1, 1, 1]
LATE_READ = [4, 3, 3, 3, 3, 2, 2, 2]


@pytest.mark.parametrize("falling, rising, falling_counts, rising_counts", [
    (0.5e-9, 2e-9, EARLY_READ, LATE_READ), (2e-9, 0.5e-9, LATE_READ, EARLY_READ),
    (0.5e-9, 0.5e-9, EARLY_READ, EARLY_READ), (2e-9, 2e-9, LATE_READ, LATE_READ)])
def test_each_half_finds_its_own_edges(falling, rising, falling_counts, rising_counts):
    spec = LaneSpec(read_falling=falling, read_rising=rising)
    waves, labels = fold(spec)
    found = {half: [item.count for item in labels.counts if item.half == half]
             for half in ("falling", "rising")}
    print(f"reads {falling * 1e9} and {rising * 1e9} ns after the change: {found}")
    assert found == {"falling": falling_counts, "rising": rising_counts}

    # Check every labelled bit against the line stream and the eye against the clean one
    line = spec.sent[spec.latency - 32:]
    for phase_index, clock in enumerate(("ck0", "ck90", "ck180", "ck270")):
        bit_index = np.rint((labels.instants[clock] - spec.delay) / UI - 0.5).astype(int)
        assert np.all(bit_index % 4 == phase_index)
        assert labels.bits[clock].tolist() == line[bit_index].tolist()
    eye = measure_eye(waves, labels, UI, spec.start)
    assert eye.height == pytest.approx(0.300, abs=1e-6)
    assert eye.width == pytest.approx(UI - SPREAD, abs=0.01 * PS)


@pytest.mark.parametrize("flips, expected", [({2: 3, 3: 6}, 2), ({2: 6, 3: 3}, 3)])
def test_closest_two_counts_in_either_order(flips, expected):
    generator = np.random.default_rng(11)
    bits = generator.integers(0, 2, 100).astype(bool)
    decisions = {count: generator.integers(0, 2, 100).astype(bool) for count in (1, 4, 5)}
    for count, wrong in flips.items():
        decisions[count] = bits.copy()
        decisions[count][:wrong] ^= True
    assert choose_count(decisions, bits, "q0") == (expected, 0.97)


def test_equal_agreement_is_refused():
    bits = np.arange(40) % 3 == 0
    with pytest.raises(MeasureError, match="agrees equally well"):
        choose_count({2: bits, 3: bits.copy(), 4: ~bits}, bits, "q6")


def test_poor_agreement_is_refused():
    bits = np.arange(40) % 3 == 0
    decisions = bits.copy()
    decisions[:5] ^= True
    with pytest.raises(MeasureError, match="q2 agrees with rx_in at best 87.5% of 40 words"):
        choose_count({1: decisions, 2: ~bits}, bits, "q2")


def test_words_that_do_not_match_the_waveform_are_refused():
    spec = LaneSpec()
    waves, _ = lane_waves(spec)
    other, _ = lane_waves(LaneSpec(seed=0x33))
    swapped = Waves("swapped", dict(waves.columns, **{f"q{index}": other[f"q{index}"]
                                                       for index in range(8)}))
    words = read_words(swapped, VDD, spec.start)
    with pytest.raises(MeasureError, match="sampling edge is unknown"):
        label_edges(swapped, words, spec.sent, spec.latency, VDD)


def test_labels_follow_the_latency():
    spec = LaneSpec(latency=52)
    waves, labels = fold(spec)

    # Find the line stream, whose bit 32 is the first word's q0
    line = spec.sent[52 - 32:]
    for phase_index, clock in enumerate(("ck0", "ck90", "ck180", "ck270")):
        bit_index = np.rint((labels.instants[clock] - spec.delay) / UI - 0.5).astype(int)
        assert np.all(bit_index % 4 == phase_index)
        assert labels.bits[clock].tolist() == line[bit_index].tolist()
