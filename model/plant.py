"""Receive slice plant for the logic bench"""

import numpy as np

from . import ModelError
from .corner import PHASES
from .eye import NOISE_V, JITTER_S, peak_distortion_eye, pin_instants, wrap

PRBS_SEED = 0x7F
AGGRESSOR_SEED = 0x35
AGGRESSOR_PHASE_UI = 0.25
BUFFER_BITS = 4096
WORDS_PER_STEP = 2
GROUPS_PER_STEP = 4

# A new DCW first reaches the sampler of this bit of the word that the logic takes at this rising
# edge after the one that drives it, from the transistor hop runs of the receive slice at tt
# (Studies, hop latency: word 2, bit 1 up and bit 2 down)
DCW_LATENCY_WORDS = 2
DCW_LATENCY_BIT = 1

# Setup and hold of the logic's capture flops at the word hand-over
# The kit's slow Liberty (1.08 V, 125 C) gives sg13g2_dfrbpq_1 at most 0.191 ns of setup and 0.095 ns
# of hold for an 18.6 ps data edge and clock edges up to 0.52 ns. Both are rounded up here.
FLOP_SETUP_S = 0.2e-9
FLOP_HOLD_S = 0.1e-9

# The logic takes a pin's word at the ck160 edge one half cycle after the edge that precedes its change
CAPTURE_S = 3.125e-9

# Insertion delay of the logic's clock tree from its ck160 port to the flops
# OpenSTA on the routed logic gives 0.41 to 1.22 ns over the kit's fast, typical and slow Liberty
# (Slice logic flow, Clock tree). The plant takes the wider 0.3 to 1.3 ns at every corner, so a word
# counts as on time or late only if it is so at every tree delay in that range.
TREE_MIN_S = 0.3e-9
TREE_MAX_S = 1.3e-9

HANDOVER_MODES = ("measured", "on-time")
ON_TIME, LATE, MIXED = 0, 1, 2
HANDOVER_STREAM = 1

# Position of each sampler in the time order of its strobe group, in bits
PHASE_POSITION = {"dqs0": 0.0, "dqs45": 0.5, "dqs90": 1.0, "dqs180": 2.0, "dqs270": 3.0}

# Data samplers in time order within a strobe group
DATA_ORDER = (PHASES.index("dqs0"), PHASES.index("dqs90"), PHASES.index("dqs180"), PHASES.index("dqs270"))
EDGE_INDEX = PHASES.index("dqs45")
LAST_INDEX = PHASES.index("dqs270")


def prbs7(seed, count):
    """Bits of x^7 + x^6 + 1, each the feedback bit shifted into the state."""
    state = seed & 0x7F
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


class Slice:
    """Sixteen pins of DQ and their samplers, one 160 MHz cycle a step."""

    def __init__(self, corner, skews_ui, seed=1, start_state=0, route="long", strength="strong",
                 dcw_latency=DCW_LATENCY_WORDS, dcw_bit=DCW_LATENCY_BIT, *, handover):
        skews = np.asarray(skews_ui, dtype=float)
        if skews.shape != (16,):
            raise ModelError("skews_ui needs one value for each of the 16 pins")
        if not 0 <= start_state <= 7:
            raise ModelError("start_state must be 0 to 7")
        if not (isinstance(dcw_latency, int) and dcw_latency >= 1):
            raise ModelError("dcw_latency must be a whole number of words, 1 or more")
        if dcw_bit not in range(4 * GROUPS_PER_STEP):
            raise ModelError(f"dcw_bit must be 0 to {4 * GROUPS_PER_STEP - 1}")
        self.corner = corner
        self.ui = corner.ui
        self.route = route
        self.response = corner.response(route, strength)
        self.eye = peak_distortion_eye(corner, route, strength)
        self.skews = skews
        self.random = np.random.default_rng(seed)
        self.time_s = 0.0
        self.idle = False
        self.strobe_running = True
        self.strobe_extra_s = 0.0
        self.step_count = 0

        # Codes in flight to the samplers, as (first bit, codes) in the order they land
        # The words of the step in which the logic drives a code are taken at the next rising edge, so
        # word 1 is that step's and word n the one n - 1 steps later.
        self.dcw_delay_bits = 4 * GROUPS_PER_STEP * (dcw_latency - 1) + dcw_bit
        self.positions = np.array([PHASE_POSITION[phase] for phase in PHASES])
        self.driven = None
        self.landing = []
        self.sampled = None

        # Start state of the dividers, in UI and in strobe groups of four UI
        self.divider_ui = 2 * (start_state & 1)
        self.group_shift = ((start_state >> 1) & 1) + 2 * ((start_state >> 2) & 1)

        # Transmitted lines, one bit a UI in the transmitter's count
        self.pattern = prbs7(PRBS_SEED, 127)
        self.aggressor = prbs7(AGGRESSOR_SEED, 127)
        self.line = np.empty(BUFFER_BITS, dtype=np.int8)
        self.line[:] = self.pattern[0]
        self.line_base = -BUFFER_BITS // 2
        self.line_end = 0
        self.memory = int(np.ceil(self.response.settled_s / self.ui)) + 1
        self.victim_tables = np.stack((self.response.rise, self.response.fall))
        self.aggressor_tables = np.stack((self.response.aggressor_rise, self.response.aggressor_fall))

        # Injected errors and held outputs
        self.flips = np.zeros(16, dtype=np.int64)
        self.last_words = [(0, 0, 0, 0)] * 16
        self.last_early = 0
        self.offsets = corner.offset
        self.aperture_rise = corner.aperture_rise
        self.aperture_fall = corner.aperture_fall

        # Constants of every step
        self.origin = self.corner.launch + self.skews[:, None] * self.ui
        self.lowest_skew = float(np.min(self.skews))
        self.ages = np.arange(self.memory + 2)
        self._align_aggressor()
        self.edge_tables = np.concatenate((self.victim_tables, self.aggressor_tables)).ravel()
        self.table_length = self.victim_tables.shape[1]
        self.apertures = np.stack((np.tile(self.aperture_rise, GROUPS_PER_STEP),
                                   np.tile(self.aperture_fall, GROUPS_PER_STEP)))
        self.aperture_split = self.aperture_rise - self.aperture_fall
        self.threshold = self.corner.vref + self.offsets
        self.bit_weights = 1 << np.arange(8)
        self.base_key = None
        self.base = None
        self.instants_key = None
        self.instants = None

        # Word hand-over of every code
        # Draw the mixed bits from a stream of their own, so that noise and jitter stay as they are.
        self.handover = handover
        self.word_state = self._word_states(handover)
        self.any_late = bool(np.any(self.word_state != ON_TIME))
        self.handover_random = np.random.default_rng([seed, HANDOVER_STREAM])
        self.previous_words = [(0, 0)] * 16

    # Word hand-over
    def handover_window(self, codes):
        """First and last word change after the reference ck160 edge, in seconds, at each code."""
        measured = self.corner.handover
        if measured is None:
            raise ModelError(f"{self.corner.path}: the corner carries no word hand-over, which "
                             f"handover 'measured' needs")
        dcdl = self.corner.dcdl
        span = dcdl[63] - dcdl[0]
        if not span > 0:
            raise ModelError(f"{self.corner.path}: the delay line does not grow from code 0 to 63")
        fraction = (dcdl[np.asarray(codes)] - dcdl[0]) / span
        first = measured.first[0] + fraction * (measured.first[1] - measured.first[0])
        last = measured.last[0] + fraction * (measured.last[1] - measured.last[0])
        return first, last

    def _word_states(self, handover):
        """On time, late or mixed for each of the 64 codes."""
        if handover == "on-time":
            return np.full(64, ON_TIME, dtype=np.int64)
        if handover != "measured":
            raise ModelError(f"handover must be one of {', '.join(HANDOVER_MODES)}, not {handover!r}")
        first, last = self.handover_window(np.arange(64))

        # Refuse a window that reaches the reference edge's hold or the edge after the capturing one,
        # at the flops, because a word taken early or two words late is not modelled.
        outside = np.flatnonzero((first < TREE_MAX_S + FLOP_HOLD_S)
                                 | (last > 2 * CAPTURE_S + TREE_MIN_S - FLOP_SETUP_S))
        if outside.size:
            raise ModelError(f"{self.corner.path}: the word change at codes {outside.tolist()} lies "
                             f"outside the hand-over that the plant models")
        states = np.full(64, MIXED, dtype=np.int64)
        states[last <= CAPTURE_S + TREE_MIN_S - FLOP_SETUP_S] = ON_TIME
        states[first >= CAPTURE_S + TREE_MAX_S + FLOP_HOLD_S] = LATE
        return states

    # Sampler timing
    def _pin_instants(self, ccw, dcws):
        """Clock pin crossings, shape (pin, phase), after the group's transmit edge."""
        key = (ccw, self.strobe_extra_s)
        if key != self.base_key:
            self.base = pin_instants(self.corner, ccw, self.corner.strobe_dcw, self.strobe_extra_s,
                                     self.route)
            self.base_key = key
        shift = self.corner.dcdl[np.asarray(dcws)] - self.corner.dcdl[self.corner.strobe_dcw]
        return self.base[None, :] + shift[:, None]

    def _step_instants(self, ccw, codes):
        """Pin crossings of each sampler of this step, shape (pin, group, phase)."""
        key = (ccw, self.strobe_extra_s, codes.tobytes())
        if key != self.instants_key:
            base = self._pin_instants(ccw, np.full(16, self.corner.strobe_dcw))
            shift = self.corner.dcdl[codes] - self.corner.dcdl[self.corner.strobe_dcw]
            self.instants = base[:, None, :] + shift
            self.instants_key = key
        return self.instants

    def _sampler_codes(self, dcws):
        """Codes that the samplers use in this step, shape (pin, group, phase)."""
        first = 4 * GROUPS_PER_STEP * self.step_count
        if self.sampled is None:
            self.sampled = dcws.copy()
            self.driven = dcws.copy()
        if not np.array_equal(dcws, self.driven):
            self.landing.append((first + self.dcw_delay_bits, dcws.copy()))
            self.driven = dcws.copy()
        codes = np.empty((16, GROUPS_PER_STEP, len(PHASES)), dtype=np.int64)
        for group in range(GROUPS_PER_STEP):
            for phase, position in enumerate(self.positions):
                while self.landing and self.landing[0][0] <= first + 4 * group + position:
                    self.sampled = self.landing.pop(0)[1]
                codes[:, group, phase] = self.sampled
        return codes

    def early(self, ccw):
        if not 0 <= ccw <= 63:
            raise ModelError(f"CCW {ccw} is outside 0 to 63")
        if self.strobe_running:
            self.last_early = int(self.corner.replica_gap[ccw] < 0)
        return self.last_early

    def sampling_error_s(self, pin, ccw, dcw):
        instants = self._pin_instants(ccw, [dcw])[0] + self.corner.aperture()
        centre = self.corner.launch + self.skews[pin] * self.ui + self.eye.centre
        errors = wrap(self.corner.launch + instants - centre, self.ui)
        return float(np.mean(errors[list(DATA_ORDER)]))

    def flip(self, pin, count):
        self.flips[pin] += int(count)

    # Transmitted data
    def _align_aggressor(self):
        """Aggressor bits at the victim line's positions, for one gather of both."""
        self.aggressor_line = self.aggressor[(np.arange(BUFFER_BITS) + self.line_base) % 127]

    def _extend_line(self, last_bit):
        """Send bits up to last_bit, holding the level while idle."""
        if last_bit < self.line_end:
            return
        if last_bit - self.line_base >= BUFFER_BITS:
            keep = self.memory + 64
            start = self.line_end - keep - self.line_base
            self.line[:keep] = self.line[start:start + keep]
            self.line_base = self.line_end - keep
            self._align_aggressor()
        count = last_bit + 1 - self.line_end
        new = np.arange(self.line_end, last_bit + 1)
        if self.idle:
            held = self.line[self.line_end - 1 - self.line_base]
            values = np.full(count, held, dtype=np.int8)
        else:
            values = self.pattern[new % 127]
        self.line[new - self.line_base] = values
        self.line_end = last_bit + 1

    def _levels(self, times):
        """Voltage at each pin's sampler input at the given times, shape (pin, n)."""
        ui = self.ui
        newest = np.floor((times - self.origin) / ui).astype(np.int64)
        index = newest - self.line_base - self.ages[:, None, None]
        sent = self.line[index]
        crossed = self.aggressor_line[index]

        # Hold the age of each bit on the first axis, so that sums over bits are plain adds
        tau = np.empty((2,) + index[1:].shape)
        np.subtract(times, self.origin + (index[:-1] + self.line_base) * ui, out=tau[0])
        change = np.empty(tau.shape, dtype=np.int8)
        np.subtract(sent[:-1], sent[1:], out=change[0])

        # Add the aggressor, a quarter UI after the victim's launch as in the lane
        np.subtract(tau[0], AGGRESSOR_PHASE_UI * ui, out=tau[1])
        np.subtract(crossed[:-1], crossed[1:], out=change[1])
        edges = self._edges(tau, change)
        level = self.response.low + self.response.swing * sent[-1] + edges[0]
        return level + edges[1]

    def _edges(self, tau, change):
        """Sums of rising (change 1) and falling (change -1) responses, victim then aggressor."""
        length = self.table_length
        position = np.clip(tau / self.response.step_s, 0.0, length - 1.0)
        index = np.minimum(position.astype(np.int64), length - 2)
        weight = position - index
        index += length * (change < 0)
        index[1] += 2 * length
        value = self.edge_tables[index] * (1.0 - weight) + self.edge_tables[index + 1] * weight
        value *= change != 0

        # Add the bits newest first, which is the order of a sum over the last axis
        total = value[:, 0] + value[:, 1]
        for age in range(2, value.shape[1]):
            total += value[:, age]
        return total

    # One 160 MHz cycle
    def step(self, ccw, dcws):
        dcws = np.asarray(dcws, dtype=np.int64)
        if dcws.shape != (16,) or np.any((dcws < 0) | (dcws > 63)) or not 0 <= ccw <= 63:
            raise ModelError("step needs a CCW and 16 DCWs, each 0 to 63")
        codes = self._sampler_codes(dcws)
        if self.strobe_running:
            words = self._pack(self._decide(self._clocks(ccw, codes)))
            self.last_words = self._hand_over(words, codes) if self.any_late else words
        self.time_s += 16 * self.ui
        self.step_count += 1
        return list(self.last_words)

    def _clocks(self, ccw, codes):
        """Clock pin crossings of this cycle's four strobe groups, shape (pin, group, phase)."""
        first_ui = 4 * (GROUPS_PER_STEP * self.step_count + self.group_shift) + self.divider_ui
        group_edges = [self.corner.launch + (first_ui + 4 * group) * self.ui
                       for group in range(GROUPS_PER_STEP)]
        instants = self._step_instants(ccw, codes)
        clocks = np.asarray(group_edges)[None, :, None] + instants
        return clocks + self.random.normal(0.0, JITTER_S, clocks.shape)

    def _decide(self, clocks):
        """Sampler decisions, each at its clock plus the aperture of the edge's polarity."""
        times = (clocks.reshape(16, 1, -1) + self.apertures).reshape(16, -1)
        last = times.max()
        self._extend_line(int(np.ceil((last - self.corner.launch) / self.ui - self.lowest_skew)) + 1)

        # Take the rise aperture's level where the input is rising
        levels = self._levels(times).reshape(16, 2, *clocks.shape[1:])
        level_rise = levels[:, 0]
        level_fall = levels[:, 1]
        rising = (level_rise - level_fall) * self.aperture_split > 0
        level = np.where(rising, level_rise, level_fall)

        noise = self.random.normal(0.0, NOISE_V, clocks.shape)
        return (level + noise > self.threshold).astype(np.int64)

    def _pack(self, decisions):
        """Two strobe groups a word: q0 to q7 in time order, e0 and e1 from the edge sampler."""
        data = self._apply_flips(decisions[:, :, DATA_ORDER].reshape(16, WORDS_PER_STEP, 8))
        edges = decisions[:, :, EDGE_INDEX].reshape(16, WORDS_PER_STEP, 2)
        q = (data @ self.bit_weights).tolist()
        e = (edges[..., 0] + 2 * edges[..., 1]).tolist()
        return [(q[pin][0], e[pin][0], q[pin][1], e[pin][1]) for pin in range(16)]

    def _hand_over(self, words, codes):
        """Words as the logic takes them, each by the code of its last sampler.

        A late word is taken one 8-bit word late, so the first half of the step is the previous
        step's second word. A mixed word takes each of its ten bits from either.
        """
        states = self.word_state[codes[:, 1::2, LAST_INDEX]]
        taken = []
        for pin, (qa, ea, qb, eb) in enumerate(words):
            on_time = ((qa, ea), (qb, eb))
            late = (self.previous_words[pin], (qa, ea))
            halves = []
            for half in range(WORDS_PER_STEP):
                state = states[pin, half]
                if state == ON_TIME:
                    halves += on_time[half]
                elif state == LATE:
                    halves += late[half]
                else:
                    mask = int(self.handover_random.integers(0, 1 << 10))
                    (q_on, e_on), (q_late, e_late) = on_time[half], late[half]
                    halves += [(q_on & ~mask & 0xFF) | (q_late & mask & 0xFF),
                               (e_on & ~(mask >> 8) & 3) | (e_late & (mask >> 8) & 3)]
            taken.append(tuple(halves))
            self.previous_words[pin] = (qb, eb)
        return taken

    def _apply_flips(self, data):
        pending = np.flatnonzero(self.flips)
        if pending.size == 0:
            return data
        flat = data.reshape(16, -1).copy()
        for pin in pending:
            count = min(int(self.flips[pin]), flat.shape[1])
            flat[pin, :count] ^= 1
            self.flips[pin] -= count
        return flat.reshape(data.shape)
