"""Lane deck with the logic's code register"""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Copy the deck aside and report one timepoint, as ngspice's rusage would
STAND_IN = """#!/bin/sh
cp "$2" "$DECK_COPY"
echo " 1 : nmos x" > devices.txt
echo "Transient timepoints = 1"
"""

def lane(tmp_path, name, **settings):
    """Run the lane script in study mode with a stand-in ngspice, and return its deck."""
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    ngspice = tools / "ngspice"
    ngspice.write_text(STAND_IN)
    ngspice.chmod(0o755)
    work = tmp_path / name
    work.mkdir()
    deck = tmp_path / f"{name}.sp"
    environment = {key: value for key, value in os.environ.items() if not key.startswith("LANE_")}
    environment.update(PATH=f"{tools}:{os.environ['PATH']}", DECK_COPY=str(deck),
                       SIGNOFF_DIR=str(work), SIGNOFF_HEADER="header.spice",
                       SIGNOFF_NETLIST="cells.spice", SIGNOFF_VDD="1.2", SIGNOFF_VDDQ="0.4",
                       SIGNOFF_CORNER="tt", LANE_CODES="32 3", LANE_BITS="60")
    environment.update(settings)
    result = subprocess.run(["tclsh", "scripts/lane.tcl", "long"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(f"{name}: exit {result.returncode}\n{result.stderr}")
    return result, deck


def kit(tmp_path):
    cells = tmp_path / "kit" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    cells.mkdir(parents=True)
    (cells / "sg13g2_stdcell.spice").write_text("* stand-in\n")
    return str(tmp_path / "kit")


def test_hop_deck_differs_only_by_the_register(tmp_path):
    plain, plain_deck = lane(tmp_path, "plain")
    assert plain.returncode == 0
    hop, hop_deck = lane(tmp_path, "hop", LANE_DCW_STEP="51", LANE_DCW_STEP_AT="26.95e-9",
                         PDK_ROOT=kit(tmp_path))
    assert hop.returncode == 1, "the stand-in writes no waves, so the hop measurement must fail"
    assert "measure.hop failed" in hop.stderr

    # Compare the decks line by line, the run folder aside
    before = plain_deck.read_text().replace(str(tmp_path / "plain"), "RUN").splitlines()
    after = hop_deck.read_text().replace(str(tmp_path / "hop"), "RUN").splitlines()
    removed = [line for line in before if line not in after]
    added = [line for line in after if line not in before]
    print("removed:\n" + "\n".join(removed) + "\nadded:\n" + "\n".join(added))
    assert sorted(line.split()[0] for line in removed) == [
        "Rdcw0", "Rdcw1", "Rdcw2", "Rdcw3", "Rdcw4", "Rdcw5", "wrdata"]
    flops = [line for line in added if line.endswith("sg13g2_dfrbpq_1")]
    assert [line.split()[1:4] for line in flops] == [
        [f"dcw{bit}", "ck160", f"dcw{bit}_d"] for bit in range(6)]
    assert any(line.startswith(".include") and "sg13g2_stdcell.spice" in line for line in added)
    assert ".option num_threads=1" in added


def test_hop_needs_the_first_code(tmp_path):
    result, _ = lane(tmp_path, "alone", LANE_CODES="", LANE_DCW_STEP="51",
                     LANE_DCW_STEP_AT="26.95e-9", PDK_ROOT=kit(tmp_path))
    assert result.returncode == 2


@pytest.mark.parametrize("settings, message", [
    ({"LANE_DCW_STEP": "64", "LANE_DCW_STEP_AT": "26.95e-9"}, "a code from 0 to 63"),
    ({"LANE_DCW_STEP": "51"}, "needs LANE_DCW_STEP_AT"),
    ({"LANE_DCW_STEP": "51", "LANE_DCW_STEP_AT": "soon"}, "needs LANE_DCW_STEP_AT"),
    ({"LANE_SKEW_UI": "1.5"}, "a skew within one UI"),
])
def test_bad_hop_setting_fails(tmp_path, settings, message):
    result, _ = lane(tmp_path, "bad", PDK_ROOT=kit(tmp_path), **settings)
    assert result.returncode == 2
    assert message in result.stderr


def test_hop_on_a_wrong_kit_fails(tmp_path):
    result, _ = lane(tmp_path, "nokit", LANE_DCW_STEP="51", LANE_DCW_STEP_AT="26.95e-9",
                     PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode == 2
    assert "cannot read the kit's standard cells" in result.stderr


def test_hop_too_early_fails(tmp_path):
    result, _ = lane(tmp_path, "early", LANE_DCW_STEP="51", LANE_DCW_STEP_AT="15e-9",
                     PDK_ROOT=kit(tmp_path))
    assert result.returncode == 1
    assert "too few words after start-up" in result.stderr
