"""Delay-code hop in the logic's words"""

from dataclasses import dataclass, field

import numpy as np
import pytest

from measure.hop import main
from measure.prbs import prbs7
from printed import figures
from test_measure_signals import UI, VDD, clock, steps, uneven_grid, write_waves

START_BIT = 2e-9
START = 12e-9


@dataclass
class HopSpec:
    first: int = 3
    second: int = 51
    hop_cycle: int = 21
    hop_phase: int = 1
    shift: float = 1.0
    partial: dict = field(default_factory=dict)
    hop_pair: int = 3
    change_offset: float = -8 * UI
    capture_delay: float = 0.8e-9
    flips: tuple = ()
    stuck: str = ""
    cycles: int = 48
    seed: int = 0x2B

    @property
    def sent(self):
        return prbs7(self.seed, 4 * self.cycles + 8)


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def register_levels(code):
    low = code_bits(code)[:4]
    return low + [code_bits(code)[4] | code_bits(code)[5], code_bits(code)[5],
                  code_bits(code)[4] & code_bits(code)[5]]


def hop_columns(spec):
    """A slice whose sampling instants move by spec.shift UI from one chosen sample on."""
    stop = START_BIT + 4 * spec.cycles * UI
    time = uneven_grid(stop, 5e-12)
    sent = spec.sent

    # Bits at the sampler input, 0.1 and 0.3 V about a VREF of 0.2 V
    boundaries = START_BIT + np.arange(sent.size + 1) * UI
    knots = np.column_stack((boundaries[:-1] + 30e-12, boundaries[1:] - 30e-12)).reshape(-1)
    columns = {"time": time, "rx_in": np.interp(time, knots, np.repeat(0.1 + 0.2 * sent, 2)),
               "vref": np.full(time.size, 0.2)}

    # Move every sample from the hop on, and any sample asked for by part of a UI
    instants = np.empty((spec.cycles, 4))
    for cycle in range(spec.cycles):
        for phase in range(4):
            moved = spec.shift if (cycle, phase) >= (spec.hop_cycle, spec.hop_phase) else 0.0
            moved = spec.partial.get((cycle, phase), moved)
            instants[cycle, phase] = START_BIT + (4 * cycle + phase + 0.5 + moved) * UI
    for phase, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        columns[name] = clock(time, instants[:, phase], 4 * UI, 2 * UI)
    columns["ck45"] = clock(time, instants[:, 0] + UI / 2, 4 * UI, 2 * UI)
    decided = sent[np.floor((instants - START_BIT) / UI).astype(int)]

    # Launch word m, the samples of cycles 2m and 2m + 1, on the DQS0 edge of cycle 2m + 3
    count = (spec.cycles - 3) // 2
    launches = instants[2 * np.arange(count) + 3, 0] + 40e-12
    words = decided[:2 * count].reshape(count, 8).copy()
    for flip in spec.flips:
        words[flip // 8, flip % 8] ^= 1
    columns["ck320"] = clock(time, launches, 8 * UI, 4 * UI)
    for bit in range(8):
        columns[f"q{bit}"] = steps(time, launches + 20e-12, words[:, bit])
    columns["e0"] = np.zeros(time.size)
    columns["e1"] = np.zeros(time.size)

    # Capture word 2i on the falling edge of ck160 and word 2i + 1 on its rising edge
    nominal = START_BIT + (4 * (4 * np.arange(count // 2) + 5) + 0.5) * UI + 40e-12
    rising = nominal + spec.capture_delay
    columns["ck160"] = clock(time, rising, 16 * UI, 8 * UI)

    # Move DCW on the chosen rising edge and the code register on the next DQS0 falling edge
    edge = rising[spec.hop_pair]
    change = edge + 150e-12
    falling = instants[:, 0] + 2 * UI
    taken = falling[falling > change][0] + 250e-12
    for bit, (old, new) in enumerate(zip(code_bits(spec.first), code_bits(spec.second))):
        columns[f"dcw{bit}_d"] = steps(time, [0.0, edge + spec.change_offset], [old, new])
        columns[f"dcw{bit}"] = steps(time, [0.0, change], [old, new if spec.stuck != f"dcw{bit}" else old])
    names = ("code0", "code1", "code2", "code3", "top1", "top2", "top3")
    for name, old, new in zip(names, register_levels(spec.first), register_levels(spec.second)):
        columns[name] = steps(time, [0.0, taken], [old, new])
    return columns, float(edge + spec.change_offset)


def write_hop(directory, spec, drop=()):
    columns, change = hop_columns(spec)
    for name in drop:
        del columns[name]
    waves = write_waves(directory / "waves.txt", columns)
    sent = directory / "sent.txt"
    sent.write_text("".join(str(bit) for bit in spec.sent) + "\n")
    return waves, sent, change


def arguments(waves, sent, spec, change):
    return ["--waves", str(waves), "--sent", str(sent), "--ui", repr(UI), "--vdd", repr(VDD),
            "--start", repr(START), "--codes", str(spec.first), str(spec.second),
            "--change", repr(change)]


def run(tmp_path, capsys, spec):
    waves, sent, change = write_hop(tmp_path, spec)
    status = main(arguments(waves, sent, spec, change))
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return status, captured


def test_skip_lands_at_its_word_and_bit(tmp_path, capsys):
    status, captured = run(tmp_path, capsys, HopSpec())
    assert status == 0
    found = figures(captured.out)
    assert found["hop_skipped_bits"] == 1
    assert found["hop_repeated_bits"] == 0
    assert (found["hop_word"], found["hop_bit"]) == (2, 5)
    assert (found["hop_group_boundary"], found["hop_word_boundary"]) == (0, 0)
    assert found["hop_instants_between"] == 0
    assert found["capture_slips"] == 0
    assert found["dcw_clock_to_q_ps"] == pytest.approx(165, abs=5)


def test_repeat_lands_at_its_word_and_bit(tmp_path, capsys):
    spec = HopSpec(first=60, second=12, hop_cycle=20, hop_phase=0, shift=-1.0)
    status, captured = run(tmp_path, capsys, spec)
    assert status == 0
    found = figures(captured.out)
    assert found["hop_repeated_bits"] == 1
    assert found["hop_skipped_bits"] == 0
    assert (found["hop_word"], found["hop_bit"]) == (2, 0)
    assert (found["hop_group_boundary"], found["hop_word_boundary"]) == (1, 1)


def test_instant_between_the_codes_is_reported(tmp_path, capsys):
    status, captured = run(tmp_path, capsys, HopSpec(partial={(21, 0): 0.35}))
    assert status == 0
    found = figures(captured.out)
    assert (found["hop_word"], found["hop_bit"]) == (2, 5)
    assert found["hop_instants_between"] == 1
    assert "DQS0 instant of word 2 bit 4 lies +0.35 UI" in captured.out


def test_word_taken_twice_keeps_the_hop_in_place(tmp_path, capsys):
    status, captured = run(tmp_path, capsys, HopSpec(capture_delay=0.2e-9))
    assert status == 0
    found = figures(captured.out)
    assert (found["hop_word"], found["hop_bit"]) == (2, 13)
    assert found["capture_slips"] == 1
    assert "falling edge of word 2 takes the deserialiser's word again" in captured.out


@pytest.mark.parametrize("spec, message", [
    (HopSpec(hop_cycle=20, hop_phase=0, shift=-1.0), "move one UI earlier, but DCW moved up"),
    (HopSpec(first=60, second=12), "move one UI later, but DCW moved down"),
    (HopSpec(flips=(130,)), "differ from the sent bits besides the hop"),
    (HopSpec(change_offset=-0.5e-9), "within a quarter cycle"),
    (HopSpec(stuck="dcw4"), "dcw4 does not go from"),
    (HopSpec(second=3), "there is no hop"),
    (HopSpec(hop_cycle=10), "in a word taken before the hop edge"),
])
def test_wrong_hop_fails(tmp_path, capsys, spec, message):
    status, captured = run(tmp_path, capsys, spec)
    assert status == 1
    assert captured.out == ""
    assert message in captured.err


def test_missing_column_fails(tmp_path, capsys):
    spec = HopSpec()
    waves, sent, change = write_hop(tmp_path, spec, drop=("ck160",))
    assert main(arguments(waves, sent, spec, change)) == 1
    assert "no column 'ck160'" in capsys.readouterr().err


def test_garbled_waves_fail(tmp_path, capsys):
    spec = HopSpec()
    waves, sent, change = write_hop(tmp_path, spec)
    lines = waves.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    waves.write_text("\n".join(lines) + "\n")
    assert main(arguments(waves, sent, spec, change)) == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("content, message", [
    (None, "cannot read bit file"),
    ("", "holds no bits"),
    ("0110201", "only 0 and 1 are allowed"),
])
def test_missing_or_garbled_sent_bits_fail(tmp_path, capsys, content, message):
    spec = HopSpec()
    waves, sent, change = write_hop(tmp_path, spec)
    if content is None:
        sent.unlink()
    else:
        sent.write_text(content)
    assert main(arguments(waves, sent, spec, change)) == 1
    assert message in capsys.readouterr().err


def test_sent_bits_off_the_sequence_fail(tmp_path, capsys):
    spec = HopSpec()
    waves, sent, change = write_hop(tmp_path, spec)
    bits = list(sent.read_text().strip())
    bits[60] = "1" if bits[60] == "0" else "0"
    sent.write_text("".join(bits))
    assert main(arguments(waves, sent, spec, change)) == 1
    assert "does not follow PRBS7" in capsys.readouterr().err
