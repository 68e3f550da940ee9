"""Slice plant on the typical corner's parameters"""

from pathlib import Path

import numpy as np
import pytest

from model import ModelError
from model.corner import CASES, Corner, load
from model.eye import choose_dcw, lock_ccw
from model.plant import CAPTURE_S, FLOP_HOLD_S, FLOP_SETUP_S, TREE_MAX_S, TREE_MIN_S, Slice, prbs7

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
    plant = Slice(corner, [SKEW_UI] * 16, seed=3, handover="on-time")
    words = [plant.step(ccw, [dcw] * 16) for _ in range(300)]
    for pin in (0, 15):
        bits, early, late = bits_and_votes(words[4:], pin)
        print(f"pin {pin}: {len(bits)} bits, {early} early and {late} late votes")
        assert errors_against_prbs(bits) == 0
        assert early > 100 and late > 100


def test_votes_point_back_to_the_code(corner, codes):
    ccw, dcw = codes
    plant = Slice(corner, [SKEW_UI] * 16, seed=4, handover="on-time")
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
    plant = Slice(corner, skews, seed=5, handover="on-time")
    words = [plant.step(ccw, [dcw] * 16) for _ in range(60)]
    pattern = prbs7(0x7F, 127)

    def rotation(pin):
        bits, _, _ = bits_and_votes(words[4:], pin)
        return min(range(127), key=lambda shift: np.sum(bits[:127] != np.roll(pattern, -shift)))

    assert (rotation(0) - rotation(7)) % 127 == 2


def test_flip_inverts_exactly_the_count(corner, codes):
    ccw, dcw = codes
    clean = Slice(corner, [SKEW_UI] * 16, seed=6, handover="on-time")
    flipped = Slice(corner, [SKEW_UI] * 16, seed=6, handover="on-time")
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
    plant = Slice(corner, [SKEW_UI] * 16, seed=7, handover="on-time")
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
    plant = Slice(corner, [SKEW_UI] * 16, seed=8, handover="on-time")
    last = plant.step(ccw, [dcw] * 16)
    level = plant.early(ccw)
    plant.strobe_running = False
    assert plant.step(ccw, [dcw] * 16) == last
    assert plant.early(0) == level and plant.early(63) == level
    plant.strobe_running = True
    assert plant.early(0) == 1 and plant.early(63) == 0


def test_extra_strobe_delay_moves_the_sampling_error(corner, codes):
    ccw, dcw = codes
    plant = Slice(corner, [SKEW_UI] * 16, handover="on-time")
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
    plant = Slice(corner, [SKEW_UI] * 16, handover="on-time")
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
        Slice(corner, [0.3] * 15, handover="on-time")
    with pytest.raises(ModelError):
        Slice(corner, [0.3] * 16, start_state=8, handover="on-time")
    plant = Slice(corner, [0.3] * 16, handover="on-time")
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
    plant = Slice(corner, np.linspace(-0.3, 0.3, 16), seed=9, start_state=5, handover="on-time")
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
    held = Slice(corner, [SKEW_UI] * 16, seed=10, handover="on-time")
    fresh = Slice(corner, [SKEW_UI] * 16, seed=10, handover="on-time")
    for step in range(40):
        extra = 2e-12 * (step % 4)
        dcws = [dcw + step // 10] * 16
        held.strobe_extra_s = fresh.strobe_extra_s = extra
        fresh.base_key = fresh.instants_key = None
        assert held.step(ccw - step // 20, dcws) == fresh.step(ccw - step // 20, dcws)
    assert held.sampling_error_s(3, ccw, dcw) == pytest.approx(
        Slice(corner, [SKEW_UI] * 16, handover="on-time").sampling_error_s(3, ccw, dcw) + extra, abs=1e-15)


def first_new_position(corner, latency, bit, change_step=5, steps=12):
    """Earliest sampler position, in bits from the first step, that uses a code driven at change_step."""
    plant = Slice(corner, [SKEW_UI] * 16, seed=3, dcw_latency=latency, dcw_bit=bit, handover="on-time")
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
            Slice(corner, [SKEW_UI] * 16, dcw_latency=latency, dcw_bit=bit, handover="on-time")


# Word hand-over on a hand-made corner
# The line's delay grows faster than its code, so an interpolation in code and not in delay is caught.
def line_delay_ps(code):
    return 800.0 + 8.0 * code + 0.1 * code ** 2


HANDOVER_PS = {"first_dcw0_ps": 2000.0, "last_dcw0_ps": 2100.0,
               "first_dcw63_ps": 4600.0, "last_dcw63_ps": 4700.0}
ON_TIME_CODE, MIXED_CODE, LATE_CODE = 10, 45, 63


def handmade_corner(handover=HANDOVER_PS):
    """One-pole edges of 0.4 V, flat samplers and a line of 8 ps a code and a square term."""
    step_ps = 2.0
    time = np.arange(0.0, 7 * 390.625, step_ps)
    rise = 0.4 * np.where(time > 100.0, 1.0 - np.exp(-(time - 100.0) / 60.0), 0.0)
    quiet = [0.0] * len(time)
    case = {"rise_v": rise.tolist(), "fall_v": (0.4 - rise).tolist(),
            "aggressor_rise_v": quiet, "aggressor_fall_v": quiet}
    codes = np.arange(64)
    data = {
        "corner": "handmade", "vdd": 1.2, "vddq": 0.4, "ui_ps": 390.625, "launch_ps": 1000.0,
        "edges": {"step_ps": step_ps, **{name: case for name in CASES}},
        "dcdl_delay_ps": [line_delay_ps(code) for code in codes],
        "dqs45": {"code": codes.tolist(), "dqs45_minus_dqs0_ps": (100.0 + 3.0 * codes).tolist(),
                  "replica_gap_ps": (6.0 * (codes - 40) + 1.0).tolist()},
        "sampler": {"aperture_rise_ps": [40.0] * 5, "aperture_fall_ps": [40.0] * 5, "offset_mv": [0.0] * 5},
        "strobe": {"ccw": 32, "dcw": 32,
                   "transmit_ps": {"dqs0": 2000.0, "dqs45": 2195.3, "dqs90": 2390.6,
                                   "dqs180": 2781.3, "dqs270": 3171.9}},
    }
    if handover is not None:
        data["handover"] = {**handover, "source": "word_timing run word_timing/handmade"}
    return Corner(data, "handmade corner")


@pytest.fixture(scope="module")
def handmade():
    return handmade_corner()


def fraction(code):
    return (line_delay_ps(code) - line_delay_ps(0)) / (line_delay_ps(63) - line_delay_ps(0))


def run_pair(corner, codes_of_step, steps, **options):
    """Words of the measured hand-over beside those of every word on time, on the same draws."""
    measured = Slice(corner, [0.1] * 16, seed=12, handover="measured", **options)
    on_time = Slice(corner, [0.1] * 16, seed=12, handover="on-time", **options)
    pairs = []
    for step in range(steps):
        codes = codes_of_step(step)
        pairs.append((measured.step(32, codes), on_time.step(32, codes)))
    return pairs


def halves(words, pin):
    """A pin's two (q, e) halves of a step, in the order the logic takes them."""
    return [(words[pin][0], words[pin][1]), (words[pin][2], words[pin][3])]


def test_window_interpolates_in_the_line_delay(handmade):
    plant = Slice(handmade, [0.1] * 16, handover="measured")
    first, last = plant.handover_window(np.array([0, 63, 20]))
    between = fraction(20)
    print(f"code 20 lies {between:.4f} of the line's range from code 0")
    assert first * 1e12 == pytest.approx([2000.0, 4600.0, 2000.0 + 2600.0 * between], abs=1e-6)
    assert last * 1e12 == pytest.approx([2100.0, 4700.0, 2100.0 + 2600.0 * between], abs=1e-6)
    assert first[2] * 1e12 == pytest.approx(2577.2, abs=0.1)
    assert last[2] * 1e12 == pytest.approx(2677.2, abs=0.1)


def test_codes_fall_on_time_mixed_and_late(handmade):
    plant = Slice(handmade, [0.1] * 16, handover="measured")
    first, last = plant.handover_window(np.arange(64))
    assert last[ON_TIME_CODE] <= CAPTURE_S + TREE_MIN_S - FLOP_SETUP_S
    assert first[ON_TIME_CODE] >= TREE_MAX_S + FLOP_HOLD_S
    assert first[LATE_CODE] >= CAPTURE_S + TREE_MAX_S + FLOP_HOLD_S
    assert last[MIXED_CODE] > CAPTURE_S + TREE_MIN_S - FLOP_SETUP_S
    assert first[MIXED_CODE] < CAPTURE_S + TREE_MAX_S + FLOP_HOLD_S
    assert plant.word_state[[ON_TIME_CODE, MIXED_CODE, LATE_CODE]].tolist() == [0, 2, 1]


def test_on_time_words_are_the_sampled_words(handmade):
    pairs = run_pair(handmade, lambda step: [ON_TIME_CODE] * 16, 30)
    assert all(measured == on_time for measured, on_time in pairs)


def after_the_first(pairs):
    """Each step's measured and on-time words, with the on-time words of the step before."""
    for step in range(1, len(pairs)):
        yield pairs[step][0], pairs[step][1], pairs[step - 1][1]


@pytest.fixture(scope="module")
def mixed_pairs(handmade):
    return run_pair(handmade, lambda step: [MIXED_CODE] * 16, 120)


def test_late_words_are_one_word_behind(handmade):
    pairs = run_pair(handmade, lambda step: [LATE_CODE] * 16, 30)
    for measured, on_time, before in after_the_first(pairs):
        for pin in (0, 9, 15):
            assert halves(measured, pin) == [halves(before, pin)[1], halves(on_time, pin)[0]]
    assert any(pairs[step][0] != pairs[step][1] for step in range(1, len(pairs)))


def test_mixed_words_take_every_bit_from_either_word(mixed_pairs):
    late_bits = differing = 0
    for measured, on_time, before in after_the_first(mixed_pairs):
        for pin in range(16):
            on = halves(on_time, pin)
            late = [halves(before, pin)[1], on[0]]
            for half, (q, e) in enumerate(halves(measured, pin)):
                value = q | e << 8
                on_value = on[half][0] | on[half][1] << 8
                late_value = late[half][0] | late[half][1] << 8
                assert value & ~(on_value | late_value) == 0 and ~value & (on_value & late_value) & 0x3FF == 0
                differ = on_value ^ late_value
                differing += bin(differ).count("1")
                late_bits += bin((value ^ on_value) & differ).count("1")
    share = late_bits / differing
    print(f"{differing} differing bits, {share:.3f} of them from the late word")
    assert differing > 2000
    assert 0.4 < share < 0.6


def test_mixed_edge_bits_come_from_either_word(mixed_pairs):
    from_late = from_on_time = 0
    for measured, on_time, before in after_the_first(mixed_pairs):
        for pin in range(16):
            late_e = halves(before, pin)[1][1]
            on_e = on_time[pin][1]
            changed = late_e ^ on_e
            from_late += bin(~(measured[pin][1] ^ late_e) & changed & 3).count("1")
            from_on_time += bin(~(measured[pin][1] ^ on_e) & changed & 3).count("1")
    print(f"edge bits of the first half: {from_late} from the late word, {from_on_time} on time")
    assert from_late > 50 and from_on_time > 50


def test_hand_over_follows_the_code_step_by_step(handmade):
    # The new code reaches every sampler of the step in which it is driven, from bit 0 of word 1
    def codes(step):
        code = LATE_CODE if 10 <= step < 20 else ON_TIME_CODE
        return [code] * 8 + [ON_TIME_CODE] * 8

    pairs = run_pair(handmade, codes, 30, dcw_latency=1, dcw_bit=0)
    for step, (measured, on_time) in enumerate(pairs):
        before = pairs[step - 1][1]
        for pin in range(16):
            if pin < 8 and 10 <= step < 20:
                assert halves(measured, pin) == [halves(before, pin)[1], halves(on_time, pin)[0]], step
            else:
                assert halves(measured, pin) == halves(on_time, pin), (step, pin)


def test_hand_over_takes_the_code_of_the_word_s_last_sampler(handmade):
    # A code landing at bit 13 reaches the second word's last samplers, and the first word keeps its own
    def codes(step):
        return [LATE_CODE if step >= 5 else ON_TIME_CODE] * 16

    pairs = run_pair(handmade, codes, 8, dcw_latency=1, dcw_bit=13)
    measured, on_time = pairs[5]
    assert halves(measured, 3) == [halves(on_time, 3)[0], halves(on_time, 3)[0]]


def test_measured_hand_over_needs_the_corner_s_data():
    bare = handmade_corner(handover=None)
    with pytest.raises(ModelError, match="no word hand-over"):
        Slice(bare, [0.1] * 16, handover="measured")
    Slice(bare, [0.1] * 16, handover="on-time")
    with pytest.raises(TypeError):
        Slice(bare, [0.1] * 16)
    with pytest.raises(ModelError, match="handover must be"):
        Slice(bare, [0.1] * 16, handover="late")


def test_tree_delay_widens_the_hand_over():
    # Code 0 ends its change 3.2 ns after the edge, on time only because the tree delays the
    # capture by at least 0.3 ns; code 63 starts 4.5 ns after it, mixed because the tree may delay
    # the capture by up to 1.3 ns. Without the tree they would be mixed and late.
    corner = handmade_corner({"first_dcw0_ps": 1500.0, "last_dcw0_ps": 3200.0,
                              "first_dcw63_ps": 4500.0, "last_dcw63_ps": 4600.0})
    plant = Slice(corner, [0.1] * 16, handover="measured")
    assert plant.word_state[[0, 63]].tolist() == [0, 2]


@pytest.mark.parametrize("change", [{"first_dcw0_ps": 1350.0}, {"last_dcw63_ps": 6400.0}])
def test_change_outside_the_modelled_hand_over_fails(change):
    corner = handmade_corner({**HANDOVER_PS, **change})
    with pytest.raises(ModelError, match="outside the hand-over"):
        Slice(corner, [0.1] * 16, handover="measured")
