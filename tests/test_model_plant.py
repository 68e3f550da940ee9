"""Slice plant on the typical corner's parameters"""

from pathlib import Path

import numpy as np
import pytest

from model import ModelError
from model.corner import load
from model.eye import choose_dcw, lock_ccw
from model.plant import Slice, prbs7

CORNER = Path(__file__).parent / "cases" / "model_tt.json"
SKEW_UI = 0.3


@pytest.fixture(scope="module")
def corner():
    return load(CORNER)


@pytest.fixture(scope="module")
def codes(corner):
    ccw = lock_ccw(corner)
    return ccw, choose_dcw(corner, ccw, SKEW_UI)


def bits_and_votes(words, pin):
    """Data bits in time order, and the early and late votes, of one pin."""
    bits, early, late = [], 0, 0
    for word in words:
        for q, e in ((word[pin][0], word[pin][1]), (word[pin][2], word[pin][3])):
            data = [(q >> k) & 1 for k in range(8)]
            bits += data
            for edge, (first, second) in zip((e & 1, e >> 1), ((data[0], data[1]), (data[4], data[5]))):
                if first != second:
                    early += edge == first
                    late += edge == second
    return np.array(bits), early, late


def errors_against_prbs(bits):
    """Errors at the best rotation of the PRBS7 pattern."""
    pattern = prbs7(0x7F, 127)
    counts = [np.sum(bits != np.resize(np.roll(pattern, -shift), len(bits))) for shift in range(127)]
    return int(min(counts))


def test_data_is_error_free_at_the_model_codes(corner, codes):
    ccw, dcw = codes
    plant = Slice(corner, [SKEW_UI] * 16, seed=3)
    words = [plant.step(ccw, [dcw] * 16) for _ in range(300)]
    for pin in (0, 15):
        bits, early, late = bits_and_votes(words[4:], pin)
        print(f"pin {pin}: {len(bits)} bits, {early} early and {late} late votes")
        assert errors_against_prbs(bits) == 0
        assert early > 100 and late > 100


def test_votes_point_back_to_the_code(corner, codes):
    ccw, dcw = codes
    plant = Slice(corner, [SKEW_UI] * 16, seed=4)
    dcws = [dcw - 4] * 8 + [dcw + 4] * 8
    words = [plant.step(ccw, dcws) for _ in range(100)]
    _, early_low, late_low = bits_and_votes(words, 0)
    _, early_high, late_high = bits_and_votes(words, 15)
    assert early_low > 10 * max(late_low, 1)
    assert late_high > 10 * max(early_high, 1)


def test_skew_moves_the_bit_offset(corner, codes):
    ccw, dcw = codes
    skews = [SKEW_UI] * 16
    skews[7] = SKEW_UI + 2.0
    plant = Slice(corner, skews, seed=5)
    words = [plant.step(ccw, [dcw] * 16) for _ in range(60)]
    pattern = prbs7(0x7F, 127)

    def rotation(pin):
        bits, _, _ = bits_and_votes(words[4:], pin)
        return min(range(127), key=lambda shift: np.sum(bits[:127] != np.roll(pattern, -shift)))

    assert (rotation(0) - rotation(7)) % 127 == 2


def test_flip_inverts_exactly_the_count(corner, codes):
    ccw, dcw = codes
    clean = Slice(corner, [SKEW_UI] * 16, seed=6)
    flipped = Slice(corner, [SKEW_UI] * 16, seed=6)
    for _ in range(5):
        clean.step(ccw, [dcw] * 16)
        flipped.step(ccw, [dcw] * 16)
    flipped.flip(2, 21)
    differ = 0
    for _ in range(3):
        a, b = clean.step(ccw, [dcw] * 16), flipped.step(ccw, [dcw] * 16)
        for pin in range(16):
            for index in (0, 2):
                differ += bin(a[pin][index] ^ b[pin][index]).count("1") * (1 if pin == 2 else 100)
    assert differ == 21


def test_idle_line_gives_no_votes(corner, codes):
    ccw, dcw = codes
    plant = Slice(corner, [SKEW_UI] * 16, seed=7)
    plant.step(ccw, [dcw] * 16)
    plant.idle = True
    for _ in range(4):
        plant.step(ccw, [dcw] * 16)
    words = [plant.step(ccw, [dcw] * 16) for _ in range(20)]
    bits, early, late = bits_and_votes(words, 0)
    assert early == late == 0
    assert len(set(bits.tolist())) == 1


def test_stopped_strobe_repeats_words_and_early(corner, codes):
    ccw, dcw = codes
    plant = Slice(corner, [SKEW_UI] * 16, seed=8)
    last = plant.step(ccw, [dcw] * 16)
    level = plant.early(ccw)
    plant.strobe_running = False
    assert plant.step(ccw, [dcw] * 16) == last
    assert plant.early(0) == level and plant.early(63) == level
    plant.strobe_running = True
    assert plant.early(0) == 1 and plant.early(63) == 0


def test_extra_strobe_delay_moves_the_sampling_error(corner, codes):
    ccw, dcw = codes
    plant = Slice(corner, [SKEW_UI] * 16)
    before = plant.sampling_error_s(0, ccw, dcw)
    plant.strobe_extra_s = 80e-12
    after = plant.sampling_error_s(0, ccw, dcw)
    assert after - before == pytest.approx(80e-12, abs=1e-15)
    higher = plant.sampling_error_s(0, ccw, dcw + 1) - after
    assert higher == pytest.approx(corner.dcdl[dcw + 1] - corner.dcdl[dcw], abs=1e-15)


def test_step_is_one_batched_evaluation(corner, codes):
    # Count the level evaluations rather than time them: a step must take every pin and sampler
    # of its cycle in one batched call, which is what keeps the logic bench fast.
    ccw, dcw = codes
    plant = Slice(corner, [SKEW_UI] * 16)
    evaluate = plant._levels
    shapes = []

    def counted(instants):
        shapes.append(np.shape(instants))
        return evaluate(instants)

    plant._levels = counted
    for _ in range(200):
        plant.step(ccw, [dcw] * 16)
    assert len(shapes) == 200
    assert all(shape == shapes[0] and shape[0] == 16 for shape in shapes)


def test_bad_arguments_fail(corner):
    with pytest.raises(ModelError):
        Slice(corner, [0.3] * 15)
    with pytest.raises(ModelError):
        Slice(corner, [0.3] * 16, start_state=8)
    plant = Slice(corner, [0.3] * 16)
    with pytest.raises(ModelError):
        plant.step(32, [64] * 16)


def plain_levels(plant, times):
    """Sampler input levels by the direct superposition, one bit age on the last axis."""
    ui = plant.ui
    origin = plant.corner.launch + plant.skews[:, None] * ui
    newest = np.floor((times - origin) / ui).astype(np.int64)
    bits = newest[..., None] - np.arange(plant.memory + 1)
    tau = times[..., None] - (origin[..., None] + bits * ui)
    index = bits - plant.line_base

    def edges(tables, tau, change):
        length = tables.shape[1]
        position = np.clip(tau / plant.response.step_s, 0.0, length - 1.0)
        low = np.minimum(position.astype(np.int64), length - 2)
        weight = position - low
        flat = tables.ravel()
        low = low + length * (change < 0)
        value = flat[low] * (1.0 - weight) + flat[low + 1] * weight
        return np.sum(value * (change != 0), axis=-1)

    change = plant.line[index] - plant.line[index - 1]
    start = plant.line[index[..., -1] - 1]
    level = plant.response.low + plant.response.swing * start + edges(plant.victim_tables, tau, change)
    change = plant.aggressor[bits % 127] - plant.aggressor[(bits - 1) % 127]
    return level + edges(plant.aggressor_tables, tau - 0.25 * ui, change)


def test_step_levels_equal_the_plain_superposition(corner, codes):
    # Run past several shifts of the line buffer, an idle stretch and a strobe ramp, and compare
    # bit for bit, because a last-bit difference can flip a sampler near VREF.
    ccw, dcw = codes
    plant = Slice(corner, np.linspace(-0.3, 0.3, 16), seed=9, start_state=5)
    evaluate = plant._levels
    compared = []

    def checked(times):
        levels = evaluate(times)
        assert np.array_equal(levels, plain_levels(plant, times))
        compared.append(levels.shape)
        return levels

    plant._levels = checked
    for step in range(260):
        plant.idle = 100 <= step < 140
        plant.strobe_extra_s = 0.5e-12 * step
        plant.step(ccw, [dcw - 3 + step // 50] * 16)
    print(f"{len(compared)} steps compared, line base now {plant.line_base}")
    assert len(compared) == 260
    assert plant.line_base > 0


def test_codes_and_strobe_delay_reach_the_next_step(corner, codes):
    ccw, dcw = codes
    held = Slice(corner, [SKEW_UI] * 16, seed=10)
    fresh = Slice(corner, [SKEW_UI] * 16, seed=10)
    for step in range(40):
        extra = 2e-12 * (step % 4)
        dcws = [dcw + step // 10] * 16
        held.strobe_extra_s = fresh.strobe_extra_s = extra
        fresh.base_key = fresh.instants_key = None
        assert held.step(ccw - step // 20, dcws) == fresh.step(ccw - step // 20, dcws)
    assert held.sampling_error_s(3, ccw, dcw) == pytest.approx(
        Slice(corner, [SKEW_UI] * 16).sampling_error_s(3, ccw, dcw) + extra, abs=1e-15)


def first_new_position(corner, latency, bit, change_step=5, steps=12):
    """Earliest sampler position, in bits from the first step, that uses a code driven at change_step."""
    plant = Slice(corner, [SKEW_UI] * 16, seed=3, dcw_latency=latency, dcw_bit=bit)
    seen = []
    original = plant._sampler_codes

    def record(dcws):
        codes = original(dcws)
        seen.append(codes[0].copy())
        return codes

    plant._sampler_codes = record
    for step in range(steps):
        plant.step(32, [40 if step >= change_step else 20] * 16)
    positions = [16 * step + 4 * group + plant.positions[phase]
                 for step, codes in enumerate(seen)
                 for group in range(codes.shape[0]) for phase in range(codes.shape[1])
                 if codes[group, phase] == 40]
    return min(positions), change_step


@pytest.mark.parametrize("latency,bit", [(1, 0), (1, 13), (2, 5), (3, 10), (3, 15)])
def test_new_code_lands_in_its_word_at_its_bit(corner, latency, bit):
    first, change = first_new_position(corner, latency, bit)
    print(f"latency {latency} word, bit {bit}: first sampler with the new code at bit {first}")
    assert first == 16 * (change + latency - 1) + bit


def test_latency_and_bit_are_not_swapped(corner):
    assert first_new_position(corner, 1, 2)[0] != first_new_position(corner, 2, 1)[0]


def test_edge_sampler_between_bits_follows_its_position(corner):
    # The edge sampler sits half a bit after the first data sampler of its group
    first, change = first_new_position(corner, 1, 1)
    assert first == 16 * change + 1


def test_bad_latency_or_bit_fails(corner):
    for latency, bit in ((0, 0), (1.5, 0), (1, 16), (1, -1)):
        with pytest.raises(ModelError):
            Slice(corner, [SKEW_UI] * 16, dcw_latency=latency, dcw_bit=bit)
