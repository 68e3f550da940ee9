"""Delay-code hop in the logic's words"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .errors import DATA_BITS, handover
from .eye import DATA_CLOCKS, LEAST_AGREEMENT
from .prbs import PERIOD, first_break, read_bits
from .waves import edges, read_waves

CODE_BITS = tuple(f"dcw{index}" for index in range(6))
D_INPUTS = tuple(f"dcw{index}_d" for index in range(6))
REGISTER = ("code0", "code1", "code2", "code3", "top1", "top2", "top3")
REQUIRED = ("rx_in", "vref", *DATA_CLOCKS, "ck160", "ck320", *DATA_BITS, *CODE_BITS,
            *D_INPUTS, *REGISTER)
PHASES = ("DQS0", "DQS90", "DQS180", "DQS270")
WORD_BITS = 16
HALF_BITS = 8

# Fewest whole logic words before the hop edge and after the hop
WORDS_BEFORE = 2
WORDS_AFTER = 2

# An instant further than this from both codes' places is reported as between them
BETWEEN_UI = 0.1

# An instant this close to half a UI from both codes' places may have taken either bit
BOUNDARY_UI = 0.15

# DQS0 cycles before start from which the data clocks' edges are counted
REFERENCE_CYCLES = 6


@dataclass
class RegisterStep:
    edge: float
    d_change: float
    d_margin: float
    first_move: float
    clock_to_q: float
    cycle: float


@dataclass
class RegisterTake:
    clock_fall: float
    setup: float
    hold: float
    first_output: float
    last_output: float
    glitches: int


@dataclass
class Capture:
    index: np.ndarray
    times: np.ndarray
    bits: np.ndarray
    words: np.ndarray
    setup: float
    hold: float

    @property
    def places(self):
        """Place of every captured bit in the deserialiser's stream, eight bits a word."""
        return (HALF_BITS * (np.repeat(self.words, HALF_BITS) - self.words[0])
                + np.tile(np.arange(HALF_BITS), self.words.size))

    @property
    def slips(self):
        """Captured halves whose deserialiser word is not the one after the previous half's."""
        jumps = np.diff(self.words)
        return [(half + 1, int(jump) - 1) for half, jump in enumerate(jumps) if jump != 1]


@dataclass
class Hop:
    direction: int
    word: int
    bit: int
    position: int
    bits_after: int
    allowed: tuple
    data_range: tuple
    offsets_ui: np.ndarray
    between: list
    size_error_ui: float


def code_levels(code):
    """Levels of the code register's outputs for a code: the low bits, then the thermometer."""
    low = [(code >> bit) & 1 for bit in range(4)]
    four = (code >> 4) & 1
    five = (code >> 5) & 1
    return low + [four | five, five, four & five]


def bit_levels(code):
    return [(code >> bit) & 1 for bit in range(6)]


def level_at(waves, name, vdd, time):
    return int(np.interp(time, waves.time, waves[name]) > vdd / 2)


def check_codes(first, second):
    for code in (first, second):
        if not 0 <= code <= 63:
            raise MeasureError(f"a delay code runs from 0 to 63, not {code}")
    if first == second:
        raise MeasureError(f"both codes are {first}, so there is no hop")


def register_step(waves, vdd, first, second, change, start):
    """The ck160 rising edge that moves the kit's flops from the first code to the second."""
    level = vdd / 2
    rising = edges(waves, "ck160", level, "rising", start=start)
    if rising.size < 2:
        raise MeasureError(f"fewer than two ck160 rising edges after {start:.6g} s")
    cycle = float(np.median(np.diff(rising)))

    # Find the D inputs' change
    moves = []
    for name, old, new in zip(D_INPUTS, bit_levels(first), bit_levels(second)):
        moves.extend(code_bit_crossings(waves, name, old, new, level, vdd, start))
    d_change = max(moves)
    if abs(d_change - change) > cycle / 4:
        raise MeasureError(f"the D inputs change at {d_change:.6g} s, not near the {change:.6g} s "
                           f"asked for")
    later = rising[rising > d_change]
    earlier = rising[rising <= min(moves)]
    if later.size == 0 or earlier.size == 0:
        raise MeasureError(f"the D inputs change at {d_change:.6g} s, outside the ck160 edges "
                           f"after {start:.6g} s")
    edge = float(later[0])
    d_margin = min(edge - d_change, min(moves) - float(earlier[-1]))

    # Check that the flops move on that edge alone
    outputs = []
    for name, old, new in zip(CODE_BITS, bit_levels(first), bit_levels(second)):
        times = code_bit_crossings(waves, name, old, new, level, vdd, start)
        if times.size and not edge < times[0] < edge + cycle / 4:
            raise MeasureError(f"{name} moves at {times[0]:.6g} s, not within a quarter cycle after "
                               f"the ck160 rising edge at {edge:.6g} s")
        outputs.extend(times)
    return RegisterStep(edge, d_change, d_margin, min(outputs), max(outputs) - edge, cycle)


def register_take(waves, vdd, first, second, step):
    """The DQS0 falling edge on which the pin's code register takes the new code."""
    level = vdd / 2
    moved = []
    glitches = 0
    for name, old, new in zip(REGISTER, code_levels(first), code_levels(second)):
        times = edges(waves, name, level, "either", start=step.edge)
        if level_at(waves, name, vdd, step.edge) != old or level_at(waves, name, vdd, waves.time[-1]) != new:
            raise MeasureError(f"code register output {name} does not go from {old} to {new}")
        if times.size < (old != new):
            raise MeasureError(f"code register output {name} never moves after the hop edge")
        glitches += times.size - int(old != new)
        moved.extend(times)
    falling = edges(waves, "ck0", level, "falling", start=step.edge + step.clock_to_q)
    taken = falling[falling < min(moved)]
    if taken.size == 0:
        raise MeasureError("no DQS0 falling edge between the new DCW and the code register's change")
    clock_fall = float(taken[-1])
    previous = edges(waves, "ck0", level, "falling", stop=step.first_move)
    if previous.size == 0:
        raise MeasureError("no DQS0 falling edge before DCW moves")
    return RegisterTake(clock_fall, clock_fall - (step.edge + step.clock_to_q),
                        step.first_move - float(previous[-1]), min(moved) - clock_fall,
                        max(moved) - clock_fall, glitches)


def capture(waves, vdd, start, edge):
    """The logic's 16-bit words: q at each ck160 falling edge, then at the next rising edge."""
    level = vdd / 2
    rising = edges(waves, "ck160", level, "rising", start=start)
    falling = edges(waves, "ck160", level, "falling", start=start)
    launch = edges(waves, "ck320", level, "rising")
    if launch.size == 0:
        raise MeasureError("ck320 never rises, so no word was launched")

    # Pair each rising edge with the falling edge before it
    pairs = []
    for second in rising:
        before = falling[falling < second]
        if before.size and (pairs == [] or before[-1] > pairs[-1][1]):
            pairs.append((float(before[-1]), float(second)))
    if not pairs:
        raise MeasureError(f"no whole ck160 cycle after {start:.6g} s")
    times = np.array(pairs)
    matches = np.flatnonzero(times[:, 1] == edge)
    if matches.size != 1:
        raise MeasureError(f"the hop edge at {edge:.6g} s is not a rising edge of ck160 after start-up")
    index = np.arange(times.shape[0]) - int(matches[0])

    # Find the word launch behind each half
    flat = times.reshape(-1)
    behind = np.searchsorted(launch, flat, side="right") - 1
    if np.any(behind < 0):
        raise MeasureError(f"the capture at {flat[np.argmax(behind < 0)]:.6g} s comes before the "
                           f"first word launch")
    jumps = np.diff(behind)
    if np.any((jumps < 0) | (jumps > 2)):
        place = int(np.argmax((jumps < 0) | (jumps > 2)))
        raise MeasureError(f"the captures at {flat[place]:.6g} and {flat[place + 1]:.6g} s lie "
                           f"{jumps[place]} deserialiser words apart")

    # Refuse a half taken before all its bits have settled
    crossed = {name: edges(waves, name, level, "either") for name in DATA_BITS}
    for half, moment in enumerate(flat):
        following = launch[behind[half] + 1] if behind[half] + 1 < launch.size else math.inf
        for name, times_crossed in crossed.items():
            late = times_crossed[(times_crossed > moment) & (times_crossed < following)]
            if late.size:
                raise MeasureError(f"{name} settles {(late[-1] - moment) * 1e12:.0f} ps after the "
                                   f"capture at {moment:.6g} s, so the logic takes a mixed word")
    margins = handover(waves, flat, vdd, flat[0], flat[-1])
    values = np.stack([waves.at(name, flat) for name in DATA_BITS], axis=1)
    bits = (values > level).astype(np.uint8).reshape(-1, WORD_BITS)
    return Capture(index, times, bits, behind, margins.setup, margins.hold)


def sampling_instants(waves, vdd, ui, start, captured, aperture):
    """Sampling instant of every captured bit, and its agreement with rx_in.

    The rising edges of the four data clocks, taken in turn from a DQS0 edge a few cycles before
    start, are the samples in the order the deserialiser delivers them. The offset between the
    captured bits' places and that sequence is the one whose decisions of rx_in agree best with
    the captured bits.
    """
    level = vdd / 2
    rising = {clock: edges(waves, clock, level, "rising") for clock in DATA_CLOCKS}
    first = rising["ck0"][rising["ck0"] >= start - REFERENCE_CYCLES * 4 * ui]
    if first.size == 0:
        raise MeasureError("DQS0 never rises after start-up")
    reference = float(first[0])

    # Interleave the four clocks' edges
    phases = []
    for phase, clock in enumerate(DATA_CLOCKS):
        phases.append(rising[clock][rising[clock] >= reference + (phase - 0.5) * ui])
    count = min(item.size for item in phases)
    sequence = np.stack([item[:count] for item in phases], axis=1).reshape(-1)

    # Find the offset of the captured bits in that sequence
    stream = captured.bits.reshape(-1)
    places = captured.places
    difference = waves["rx_in"] - waves["vref"]
    decided = (np.interp(sequence + aperture, waves.time, difference) > 0).astype(np.uint8)
    agreements = {}
    for offset in range(-int(places[0]), sequence.size - int(places[-1])):
        agreements[offset] = float(np.mean(decided[places + offset] == stream))
    if not agreements:
        raise MeasureError(f"the data clocks give {sequence.size} samples, too few for the "
                           f"{stream.size} captured bits")
    ranked = sorted(agreements, key=lambda offset: -agreements[offset])
    best = ranked[0]
    if agreements[best] < LEAST_AGREEMENT:
        raise MeasureError(f"the captured bits agree with rx_in at the data clocks' edges at best "
                           f"{agreements[best]:.1%}, under {LEAST_AGREEMENT:.0%}")
    if len(ranked) > 1 and agreements[ranked[1]] == agreements[best]:
        raise MeasureError(f"the captured bits agree with rx_in equally well ({agreements[best]:.1%}) "
                           f"at two sample offsets")
    return sequence[places + best] + aperture, agreements[best]


def locate(captured, sent, instants, ui, first, second):
    """Where the repeated or skipped bit lands, from the sampling instants and the data.

    Each captured bit has a place in the deserialiser's stream, eight bits a word, so a word
    that the logic takes twice or misses keeps the bits after it in their places. An instant
    within BOUNDARY_UI of half a UI from both codes' places may have taken either bit, and
    there the data decide.
    """
    stream = captured.bits.reshape(-1)
    before = int(np.count_nonzero(captured.index <= 0)) * WORD_BITS
    if before < WORDS_BEFORE * WORD_BITS:
        raise MeasureError(f"{before // WORD_BITS} whole words before the hop edge, at least "
                           f"{WORDS_BEFORE} are needed")
    if stream.size - before < (WORDS_AFTER + 1) * WORD_BITS:
        raise MeasureError(f"{(stream.size - before) // WORD_BITS} whole words after the hop edge, "
                           f"at least {WORDS_AFTER + 1} are needed")
    places = captured.places

    # Find the direction from the last words' instants
    moved_ui = (instants - ui * places) / ui
    moved_ui -= np.median(moved_ui[:before])
    direction = int(np.rint(np.median(moved_ui[-WORDS_AFTER * WORD_BITS:])))
    if abs(direction) != 1:
        raise MeasureError(f"the last words' sampling instants lie {direction:+d} UI from their "
                           f"places before the hop, where a hop moves them by one")
    expected = 1 if second > first else -1
    if direction != expected:
        found = "later" if direction > 0 else "earlier"
        moved_code = "up" if second > first else "down"
        raise MeasureError(f"the sampling instants move one UI {found}, but DCW moved {moved_code} "
                           f"from {first} to {second}")

    # Bound the hop by the instants
    progress = moved_ui * direction
    outside = np.flatnonzero((progress < -BOUNDARY_UI) | (progress > 1 + BOUNDARY_UI))
    if outside.size:
        raise MeasureError(f"the sampling instant of bit {outside[0]} lies "
                           f"{moved_ui[outside[0]]:+.2f} UI from its place before the hop")
    taken_new = np.flatnonzero(progress >= 0.5 + BOUNDARY_UI)
    taken_old = np.flatnonzero(progress <= 0.5 - BOUNDARY_UI)
    clock_high = int(taken_new[0]) if taken_new.size else stream.size
    clock_low = int(taken_old[-1]) + 1 if taken_old.size else 0
    if clock_low > clock_high:
        raise MeasureError(f"the sampling instants move at bit {clock_high} and back at bit "
                           f"{clock_low - 1}")
    if clock_high < before:
        raise MeasureError(f"the sampling instants move at bit {clock_high}, in a word taken before "
                           f"the hop edge")

    # Align the words before the hop edge on the sent bits
    offsets = [offset for offset in range(PERIOD)
               if offset + places[before - 1] + 1 < sent.size
               and np.array_equal(stream[:before], sent[offset + places[:before]])]
    if len(offsets) != 1:
        raise MeasureError(f"the {before} bits before the hop edge follow the sent bits at "
                           f"{len(offsets)} offsets, not one")
    offset = offsets[0]
    last = offset + places[-1] + direction
    if last >= sent.size:
        raise MeasureError(f"the captured stream reaches sent bit {last}, beyond the "
                           f"{sent.size} sent")

    # Bound the hop by the data, and keep the place that both allow
    old = stream != sent[offset + places]
    new = stream != sent[offset + places + direction]
    data_low = int(np.flatnonzero(new)[-1]) + 1 if np.any(new) else 0
    data_high = int(np.flatnonzero(old)[0]) if np.any(old) else stream.size
    if data_low > data_high:
        wrong = min(int(np.count_nonzero(old[:place])) + int(np.count_nonzero(new[place:]))
                    for place in range(stream.size + 1))
        raise MeasureError(f"at least {wrong} captured bits differ from the sent bits besides the "
                           f"hop")
    low = max(clock_low, data_low)
    high = min(clock_high, data_high)
    if low > high:
        raise MeasureError(f"the sampling instants put the hop between bits {clock_low} and "
                           f"{clock_high}, the data between bits {data_low} and {data_high}")
    halfway = int(np.argmax(progress >= 0.5)) if np.any(progress >= 0.5) else stream.size
    position = min(max(halfway, low), high)
    if position < before:
        raise MeasureError(f"the hop lands at bit {position}, in a word taken before the hop edge")
    if position >= stream.size:
        raise MeasureError("the hop lands after the last captured word")

    between = [place for place in range(stream.size)
               if min(abs(progress[place]), abs(progress[place] - 1)) > BETWEEN_UI]
    settled = progress[position + WORD_BITS:] if stream.size > position + WORD_BITS else progress[position:]
    word = int(captured.index[position // WORD_BITS])
    return Hop(direction, word, position % WORD_BITS, position, stream.size - position,
               (low, high), (data_low, data_high), moved_ui, between,
               (float(np.median(settled)) - 1) * direction)


def code_bit_crossings(waves, name, old, new, level, vdd, start):
    """Crossings of one code bit after start, which must go once from its old level to its new one."""
    times = edges(waves, name, level, "either", start=start)
    if level_at(waves, name, vdd, start) != old or level_at(waves, name, vdd, waves.time[-1]) != new:
        raise MeasureError(f"{name} does not go from the first code's level {old} to the "
                           f"second's {new}")
    if times.size != (old != new):
        raise MeasureError(f"{name} crosses vdd/2 {times.size} times after {start:.6g} s, "
                           f"where the codes ask for {int(old != new)}")
    return times


def measure(arguments):
    if not (math.isfinite(arguments.ui) and arguments.ui > 0):
        raise MeasureError(f"UI must be a positive time, not {arguments.ui}")
    if not (math.isfinite(arguments.vdd) and arguments.vdd > 0):
        raise MeasureError(f"vdd must be a positive voltage, not {arguments.vdd}")
    if not (math.isfinite(arguments.aperture) and abs(arguments.aperture) < arguments.ui):
        raise MeasureError(f"aperture delay must be a time within one UI, not {arguments.aperture}")
    first, second = arguments.codes
    check_codes(first, second)
    waves = read_waves(arguments.waves, required=REQUIRED)
    if not waves.time[0] <= arguments.start < waves.time[-1]:
        raise MeasureError(f"start {arguments.start:.6g} s is outside the run")
    sent = read_bits(arguments.sent)
    broken = first_break(sent)
    if broken is not None:
        raise MeasureError(f"{arguments.sent}: bit {broken} does not follow PRBS7 x^7 + x^6 + 1")

    # Follow the code from the logic's flops to the pin's register
    step = register_step(waves, arguments.vdd, first, second, arguments.change, arguments.start)
    if step.d_margin < step.cycle / 4:
        raise MeasureError(f"the D inputs change {step.d_margin * 1e9:.2f} ns from a ck160 rising "
                           f"edge, within a quarter cycle")
    take = register_take(waves, arguments.vdd, first, second, step)

    # Capture the logic's words and find the hop in them
    captured = capture(waves, arguments.vdd, arguments.start, step.edge)
    instants, agreement = sampling_instants(waves, arguments.vdd, arguments.ui, arguments.start,
                                            captured, arguments.aperture)
    hop = locate(captured, sent, instants, arguments.ui, first, second)

    kind = "skip" if hop.direction > 0 else "repeat"
    figures = [
        f"hop_repeated_bits = {int(hop.direction < 0)}",
        f"hop_skipped_bits = {int(hop.direction > 0)}",
        f"hop_word = {hop.word}",
        f"hop_bit = {hop.bit}",
        f"hop_group_boundary = {int(hop.bit % 4 == 0)}",
        f"hop_word_boundary = {int(hop.bit == 0)}",
        f"hop_bits_before = {hop.position}",
        f"hop_bits_after = {hop.bits_after}",
        f"hop_instants_between = {len(hop.between)}",
        f"hop_size_error_ps = {hop.size_error_ui * arguments.ui * 1e12:.1f}",
        f"dcw_clock_to_q_ps = {step.clock_to_q * 1e12:.1f}",
        f"dcw_d_margin_ns = {step.d_margin * 1e9:.2f}",
        f"register_setup_ps = {take.setup * 1e12:.1f}",
        f"register_hold_ps = {take.hold * 1e12:.1f}",
        f"register_delay_ps = {take.last_output * 1e12:.1f}",
        f"register_spread_ps = {(take.last_output - take.first_output) * 1e12:.1f}",
        f"register_glitches = {take.glitches}",
        f"capture_setup_ps = {captured.setup * 1e12:.1f}",
        f"capture_hold_ps = {captured.hold * 1e12:.1f}",
        f"capture_slips = {len(captured.slips)}",
    ]
    sampled = PHASES[hop.bit % 4]
    log = [
        f"DCW {first} to {second} on the ck160 rising edge at {step.edge * 1e9:.3f} ns, D "
        f"{step.d_margin * 1e9:.2f} ns from the nearest rising edge",
        f"code register takes it on the DQS0 falling edge at {take.clock_fall * 1e9:.3f} ns, "
        f"{(take.clock_fall - step.edge) * 1e9:.3f} ns after the hop edge",
        f"one bit {'skipped' if kind == 'skip' else 'repeated'} in word {hop.word} at bit {hop.bit}, "
        f"a {sampled} sample",
        f"the instants and the data allow stream bits {hop.allowed[0]} to {hop.allowed[1]}, the data "
        f"alone {hop.data_range[0]} to {hop.data_range[1]}, and bit {hop.position} is bit {hop.bit} "
        f"of word {hop.word}",
        f"{hop.position} bits before and {hop.bits_after} from the hop follow the sent bits",
        f"the data clocks' edges decide rx_in as the captured bits do for {agreement:.1%} of them",
    ]
    for half, words in captured.slips:
        word = int(captured.index[half // 2])
        what = "takes the deserialiser's word again" if words < 0 else "misses a deserialiser word"
        log.append(f"the {'falling' if half % 2 == 0 else 'rising'} edge of word {word} {what}, "
                   f"{captured.times.reshape(-1)[half] * 1e9:.3f} ns")
    for place in hop.between:
        word = int(captured.index[place // WORD_BITS])
        log.append(f"{PHASES[place % 4]} instant of word {word} bit {place % WORD_BITS} lies "
                   f"{hop.offsets_ui[place]:+.2f} UI from its place before the hop, between the codes")
    return figures, log


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.hop",
                                     description="Find where a DCW hop lands in the logic's words.")
    parser.add_argument("--waves", required=True, help="wrdata file of the hop run")
    parser.add_argument("--sent", required=True, help="bits sent, as 0 and 1 characters")
    parser.add_argument("--ui", type=float, required=True, help="unit interval, seconds")
    parser.add_argument("--vdd", type=float, required=True, help="core supply, volts")
    parser.add_argument("--start", type=float, required=True,
                        help="first instant read, seconds, after start-up")
    parser.add_argument("--codes", type=int, nargs=2, required=True, metavar=("FIRST", "SECOND"),
                        help="DCW before and after the hop")
    parser.add_argument("--change", type=float, required=True,
                        help="time at which the flops' D inputs change, seconds")
    parser.add_argument("--aperture", type=float, default=0.0,
                        help="sampler aperture delay after the clock pin crossing, seconds")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        figures, log = measure(arguments)
    except MeasureError as error:
        print(f"hop: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures + log))
    return 0


if __name__ == "__main__":
    sys.exit(main())
