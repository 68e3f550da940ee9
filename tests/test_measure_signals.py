"""Synthetic lane waveforms"""

from dataclasses import dataclass, field

import numpy as np
import pytest

from measure.prbs import prbs7
from measure.waves import Waves, canonical_name, read_waves

UI = 390.625e-12
VDD = 1.2
CLOCK_EDGE = 30e-12
DATA_CLOCKS = ("ck0", "ck90", "ck180", "ck270")

# Level of each bit by previous bit and bit, symmetric about VREF right after a change
LEVELS = {(0, 0): 0.0, (1, 0): 0.05, (0, 1): 0.35, (1, 1): 0.4}


@dataclass
class LaneSpec:
    bits: int = 254
    seed: int = 0x5A
    delay: float = 150e-12
    rise: float = 70e-12
    start_bits: int = 40
    latency: int = 32
    depth: int = 1
    offsets: dict = field(default_factory=dict)
    droop: dict = field(default_factory=dict)
    late_rise: dict = field(default_factory=dict)
    flips: tuple = ()
    edge_vote: str = "early"
    branch_names: bool = False
    step: float = 4e-12
    edge_shift: float = 0.0
    vref_slope: float = 0.0
    vref_ripple: float = 0.0
    read_falling: float = 1.5e-9
    read_rising: float = 1.5e-9
    late: dict = field(default_factory=dict)

    @property
    def sent(self):
        return prbs7(self.seed, self.bits)

    @property
    def start(self):
        return self.start_bits * UI

    @property
    def stop(self):
        return (self.bits + 1) * UI


def uneven_grid(stop, step):
    """Time points with steps of 0.6, 1.0 and 1.4 times step in turn."""
    pattern = np.array([0.6, 1.0, 1.4]) * step
    count = int(stop / step) + 3
    steps = np.resize(pattern, count)
    return np.concatenate(([0.0], np.cumsum(steps)))


def nrz(time, bits, spec):
    """Trapezoidal NRZ at the sampler input with one UI of ISI memory."""
    previous = np.concatenate(([0], bits[:-1])).astype(int)
    bits = np.asarray(bits, dtype=int)
    rising = (bits == 1) & (previous == 0)
    phase = np.arange(bits.size) % 4

    # Move chosen rising edges late, ramp and all
    shift = np.where(rising, [spec.late_rise.get(p, 0.0) for p in phase], 0.0)
    boundary = spec.delay + np.arange(bits.size + 1) * UI + np.append(shift, 0.0)
    levels = np.array([LEVELS[(p, b)] for p, b in zip(previous, bits)])
    levels -= np.where(rising, [spec.droop.get(p, 0.0) for p in phase], 0.0)

    knots_time = np.column_stack((boundary[:-1] + spec.rise / 2,
                                  boundary[1:] - spec.rise / 2)).reshape(-1)
    knots_value = np.repeat(levels, 2)
    return np.interp(time, knots_time, knots_value)


def clock(time, rising, period, high):
    """Clock with linear edges, high for the given time after each rising edge."""
    knots_time = []
    knots_value = []
    for edge in rising:
        knots_time += [edge - CLOCK_EDGE / 2, edge + CLOCK_EDGE / 2,
                       edge + high - CLOCK_EDGE / 2, edge + high + CLOCK_EDGE / 2]
        knots_value += [0.0, VDD, VDD, 0.0]
    return np.interp(time, knots_time, knots_value, left=0.0, right=0.0)


def steps(time, changes, values):
    """CMOS signal that takes values[n] shortly after changes[n]."""
    knots_time = []
    knots_value = []
    previous = values[0]
    for change, value in zip(changes, values):
        knots_time += [change, change + CLOCK_EDGE]
        knots_value += [previous * VDD, value * VDD]
        previous = value
    return np.interp(time, knots_time, knots_value)


def word_reads(spec):
    """Instant of every word's ck160 edge, and the first and last word read after start-up."""
    crossings = np.arange(0.0, spec.stop, 8 * UI) + UI / 3 + 20e-12 + CLOCK_EDGE / 2
    reads = crossings + np.where(np.arange(crossings.size) % 2 == 0, spec.read_falling,
                                 spec.read_rising)
    end = uneven_grid(spec.stop, spec.step)[-1]
    return reads, int(np.argmax(reads >= spec.start)), int(np.flatnonzero(reads <= end)[-1])


def lane_columns(spec):
    """Every column a lane run writes, for a clean synthetic run.

    Word n changes at word_rising[n] plus 20 ps and its q outputs cross vdd/2 15 ps later. The
    ck160 edge that reads it comes read_falling after that crossing for an even n and read_rising
    after it for an odd n, falling and rising in turn. A word listed in late, counted from the
    first word read after start-up, changes that much later and its ck160 edge stays.
    """
    time = uneven_grid(spec.stop, spec.step)
    word_rising = np.arange(0.0, spec.stop, 8 * UI) + UI / 3
    changes = word_rising + 20e-12
    reads, first, last = word_reads(spec)

    # Start the line stream so that the first word after start-up lands on the latency
    shift = spec.latency - 8 * (first - spec.depth)
    assert shift >= 0, "latency too small for the word depth"
    line = prbs7(spec.seed, spec.bits + shift)[shift:]
    columns = {"time": time, "rx_in": nrz(time, line, spec), "vref": 0.2 + spec.vref_slope * time
               + spec.vref_ripple * np.sin(2 * np.pi * time / (4 * UI))}

    # Place the sampling clocks at the bit centres plus their offsets
    sampled = np.zeros(spec.bits + 8)
    for phase, name in enumerate(DATA_CLOCKS):
        centres = spec.delay + (np.arange(phase, spec.bits + 8, 4) + 0.5) * UI
        sampled[phase::4] = centres + spec.offsets.get(name, 0.0)
        columns[name] = clock(time, sampled[phase::4], 4 * UI, 1.5 * UI)
    boundaries = spec.delay + np.arange(1, spec.bits + 8, 4) * UI
    columns["ck45"] = clock(time, boundaries + spec.edge_shift, 4 * UI, 1.5 * UI)

    # Fill each word with the sampler decisions made depth words before its read
    decisions = (nrz(sampled, line, spec) > 0.2).astype(np.uint8)
    noise = np.random.default_rng(7).integers(0, 2, 8 * len(word_rising))
    received = []
    for word in range(len(word_rising)):
        if word < max(first, spec.depth):
            received.append(noise[8 * word:8 * word + 8])
            continue
        offset = 8 * (word - spec.depth)
        received.append(decisions[offset:offset + 8].copy())
    for flip in spec.flips:
        received[first + flip // 8][flip % 8] ^= 1
    columns["ck320"] = clock(time, word_rising, 8 * UI, 4 * UI)

    # Read the odd words on the rising edges of ck160 and the even ones on its falling edges
    high = 8 * UI + spec.read_falling - spec.read_rising
    columns["ck160"] = clock(time, reads[1::2], 16 * UI, high)

    # Move the late words' changes
    for word, delay in spec.late.items():
        changes[first + word] += delay
    for bit in range(8):
        columns[f"q{bit}"] = steps(time, changes, [word[bit] for word in received])

    # Set the edge bits to the vote asked for
    for name, first_bit, second_bit in (("e0", 0, 1), ("e1", 4, 5)):
        chosen = first_bit if spec.edge_vote == "early" else second_bit
        columns[name] = steps(time, changes, [word[chosen] for word in received])

    # Draw supply currents of known average
    currents = {"vdd_tx": -1e-3, "vddq_tx": -0.5e-3, "vdd_strobe": -16e-3}
    for name, value in currents.items():
        key = f"{name}#branch" if spec.branch_names else f"i({name})"
        columns[key] = np.full(time.size, value)
    return columns, received[first:last + 1]


def lane_waves(spec):
    """A synthetic run held in memory, as if read from its file."""
    columns, received = lane_columns(spec)
    return Waves("synthetic lane", {canonical_name(name): values
                                    for name, values in columns.items()}), received


def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.15e", header=" ".join(names), comments="")
    return path


def write_lane(directory, spec, name="lane.txt"):
    columns, received = lane_columns(spec)
    path = write_waves(directory / name, columns)
    (directory / "sent.txt").write_text("".join(str(bit) for bit in spec.sent) + "\n")
    return path, received


def test_synthetic_lane_round_trip(tmp_path):
    spec = LaneSpec()
    path, received = write_lane(tmp_path, spec)
    waves = read_waves(path)
    print(f"synthetic lane: {waves.time.size} points, {len(received)} words after start-up")
    assert waves["rx_in"].max() == pytest.approx(0.4)
    assert waves["rx_in"].min() == pytest.approx(0.0)
    assert np.all(np.diff(waves.time) > 0)
    assert len(received) * 8 >= 150


def test_synthetic_grid_is_uneven():
    grid = uneven_grid(1e-9, 4e-12)
    assert len(set(np.round(np.diff(grid) * 1e15))) == 3
