# Block bench decks

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from model.extract import (AGGRESSOR_FALL_BIT, AGGRESSOR_RISE_BIT, FALL_BIT, LAUNCH_PS, RISE_BIT,
                           UI_PS)

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
TRAN = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)(?:\s+(\S+)\s+(\S+))?", re.IGNORECASE | re.MULTILINE)
SETTING = re.compile(r"^\s*set\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)

# Coarsest maximum step that each deck's figures were compared at against a finer run
CEILINGS = {
    "sampler.sp": 10e-12,
    "sampler_offsets.sp": 10e-12,
    "dcdl.sp": 10e-12,
    "dcdl_switch.sp": 8e-12,
    "pulse.sp": 10e-12,
    "strobe_delay.sp": 8e-12,
    "dcdl_weights.sp": 10e-12,
    "sampler_aperture.sp": 7e-12,
    "driver.sp": 8e-12,
    "strobe.sp": 8e-12,
    "strobe_spread.sp": 8e-12,
    "deser.sp": 10e-12,
    "word_timing.sp": 30e-12,
}


def seconds(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnu]?)", text)
    assert match, f"cannot read {text!r} as a time"
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def maximum_steps(deck):
    """Maximum step of every transient in a deck, with control variables resolved."""
    text = deck.read_text()
    settings = {name.lower(): value for name, value in SETTING.findall(text)}
    steps = []
    for match in TRAN.finditer(text):
        step = match.group(4)
        assert step is not None, f"{deck.name}: '{match.group(0).strip()}' leaves the maximum step to ngspice"
        if step.startswith("$"):
            step = settings[step[1:].lower()]
        steps.append(seconds(step))
    assert steps, f"{deck.name} runs no transient"
    return steps


@pytest.mark.parametrize("name", sorted(CEILINGS))
def test_maximum_step_is_explicit_and_compared(name):
    steps = maximum_steps(BENCH / name)
    print(f"{name}: maximum steps {', '.join(f'{step * 1e12:g} ps' for step in steps)}")
    assert max(steps) <= CEILINGS[name] * (1 + 1e-9)


def test_driver_run_covers_the_last_timed_bit():
    text = (BENCH / "driver.sp").read_text()
    ui = float(re.search(r"^set ui = (\S+)$", text, re.M).group(1))
    start = float(re.search(r"^set t0 = (\S+)$", text, re.M).group(1))
    bits = [int(bit) for line in re.findall(r"^foreach m ([\d ]+)$", text, re.M) for bit in line.split()]
    stop = max(seconds(match.group(2)) for match in TRAN.finditer(text))
    print(f"driver: last timed bit {max(bits)}, run ends {(stop - start) / ui:.2f} UI after t0")
    assert stop >= start + (max(bits) + 2) * ui - 1e-15


def test_pulse_deck_edges_match_the_extraction():
    text = (BENCH / "pulse.sp").read_text()
    edges = {name: int(bit) for name, bit in
             re.findall(r"^let (rise|fall)_edge = 1n \+ (\d+)\*390\.625p$", text, re.M)}
    assert edges == {"rise": RISE_BIT, "fall": FALL_BIT}, f"pulse deck edges {edges}"
    corners = re.search(r"^Vagg agg_src 0 pwl\((.*)\)$", text, re.M).group(1).split()
    starts = [seconds(corners[index]) for index in (2, 6)]
    expected = [(LAUNCH_PS + bit * UI_PS) * 1e-12 for bit in (AGGRESSOR_RISE_BIT, AGGRESSOR_FALL_BIT)]
    print(f"pulse: victim edges at bits {RISE_BIT} and {FALL_BIT}, aggressor from "
          f"{starts[0] * 1e9:g} and {starts[1] * 1e9:g} ns")
    assert starts == pytest.approx(expected, abs=1e-15)


def test_deser_deck_matches_its_generator(tmp_path):
    shutil.copy(BENCH / "generate_deser.py", tmp_path)
    print("generating the deserialiser deck in a scratch folder")
    subprocess.run([sys.executable, "generate_deser.py"], cwd=tmp_path, check=True, timeout=60)
    assert (tmp_path / "deser.sp").read_text() == (BENCH / "deser.sp").read_text(), \
        "bench/deser.sp differs from what bench/generate_deser.py writes; run make bench/deser.sp"


# Strobe-delay deck against the netlists that it wires again
SPICE = ROOT / "spice"
# The deck holds CCW at its sources, so the CCW register's outputs become its inputs.
CCW_HELD = {f"code{bit}": f"ccw{bit}" for bit in range(6)}
STROBE_DELAY_COPIES = [
    ("strobe_path.spice", "strobe_path", "strobe_delay_path", {"ccw_reg", "clkdiv"}, CCW_HELD),
    ("rx_slice.spice", "rx_slice", "strobe_delay_pin", {"code_reg", "sampler", "deser", "vref_ladder", "pad_esd"},
     {}),
]


def subckt_instances(text, name):
    """Instance lines of one subcircuit, continuation lines joined and spacing normalised."""
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends\b", joined, re.M | re.S | re.I)
    assert body, f"no subcircuit {name}"
    lines = []
    for line in body.group(1).splitlines():
        line = line.split(";")[0].strip()
        if line.lower().startswith("x"):
            lines.append(" ".join(line.split()))
    return lines


def missing_instances(netlist, name, deck, copy, replaced, held=None):
    """Instances of the netlist's subcircuit that the deck's copy drops without replacing their cell."""
    held = held or {}
    kept = set(subckt_instances(deck, copy))
    missing = []
    for line in subckt_instances(netlist, name):
        words = line.split()
        cell = [word for word in words[1:] if "=" not in word][-1]
        if cell in replaced or (cell == "cparasitic" and words[1] in {"parity", "ck160", "pad"}):
            continue
        line = " ".join(held.get(word, word) for word in words)
        if line not in kept:
            missing.append(line)
    return missing


@pytest.mark.parametrize("netlist,name,copy,replaced,held", STROBE_DELAY_COPIES)
def test_strobe_delay_deck_keeps_the_netlist_wiring(netlist, name, copy, replaced, held):
    print(f"comparing {copy} in strobe_delay.sp with {name}")
    missing = missing_instances((SPICE / netlist).read_text(), name, (BENCH / "strobe_delay.sp").read_text(),
                                copy, replaced, held)
    assert missing == [], f"strobe_delay.sp no longer follows {netlist}: {missing}"


def test_strobe_delay_comparison_finds_a_changed_net():
    netlist = (SPICE / "strobe_path.spice").read_text().replace(
        "Xdiv ck ckb rst i q ib qb vdd vss iq_divider", "Xdiv ckb ck rst i q ib qb vdd vss iq_divider")
    missing = missing_instances(netlist, "strobe_path", (BENCH / "strobe_delay.sp").read_text(),
                                "strobe_delay_path", {"ccw_reg", "clkdiv"}, CCW_HELD)
    print(f"a swapped divider input leaves {missing}")
    assert missing == ["Xdiv ckb ck rst i q ib qb vdd vss iq_divider"]


def test_strobe_delay_comparison_fails_on_a_missing_subcircuit():
    with pytest.raises(AssertionError, match="no subcircuit"):
        subckt_instances("* empty\n", "strobe_path")
