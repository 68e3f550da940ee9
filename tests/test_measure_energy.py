"""Supply power and energy per bit"""

import numpy as np
import pytest

from measure import MeasureError
from measure.energy import (STROBE_CYCLE, Supply, average_current, energy_per_bit,
                            parse_supply, supply_power)
from measure.waves import Waves
from test_measure_signals import UI, LaneSpec, lane_waves, uneven_grid

SUPPLIES = [Supply("vdd_tx", 1.2, 1.0), Supply("vddq_tx", 0.4, 1.0),
            Supply("vdd_strobe", 1.2, 1 / 16)]

# 1.2 mW + 0.2 mW + 19.2 mW / 16 over 2.56 Gb/s
EXPECTED_PJ = 2.6e-3 * UI * 1e12


def pulsed_supply():
    """2 mA drawn in the first half of every strobe cycle, nothing in the second."""
    time = uneven_grid(20 * STROBE_CYCLE, 1e-12)
    phase = (time % STROBE_CYCLE) / STROBE_CYCLE
    ramp = 5e-12 / STROBE_CYCLE
    drawn = np.interp(phase, [0, ramp, 0.5 - ramp, 0.5, 1.0], [1.0, 1.0, 1.0, 0.0, 0.0])
    return Waves("pulsed", {"time": time, "i(vdd_rx)": -2e-3 * drawn})


def test_constant_supplies():
    waves, _ = lane_waves(LaneSpec())
    energy = energy_per_bit(waves, SUPPLIES, UI, 10e-9, 90e-9)
    assert energy.pj_per_bit == pytest.approx(EXPECTED_PJ, rel=1e-9)
    assert energy.milliwatts == pytest.approx({"vdd_tx": 1.2, "vddq_tx": 0.2, "vdd_strobe": 19.2})


def test_branch_spelling_gives_the_same_energy():
    waves, _ = lane_waves(LaneSpec(branch_names=True))
    assert "i(vdd_tx)" in waves.columns
    energy = energy_per_bit(waves, SUPPLIES, UI, 10e-9, 90e-9)
    assert energy.pj_per_bit == pytest.approx(EXPECTED_PJ, rel=1e-9)


def test_delivered_power_is_positive():
    waves = pulsed_supply()
    power = supply_power(waves, Supply("vdd_rx", 1.2, 1.0), 0.0, 10 * STROBE_CYCLE)
    assert power == pytest.approx(1.2e-3 * (1 - 5e-12 / STROBE_CYCLE), rel=1e-3)


def test_window_is_cut_to_whole_cycles():
    # 10.5 cycles would average 1.048 mA; the whole ten average 1 mA less the ramp
    waves = pulsed_supply()
    whole = average_current(waves, "vdd_rx", 2 * STROBE_CYCLE, 12.5 * STROBE_CYCLE)
    assert whole == pytest.approx(-1e-3 * (1 - 5e-12 / STROBE_CYCLE), rel=1e-3)


def test_shared_supply_is_divided():
    waves, _ = lane_waves(LaneSpec())
    alone = energy_per_bit(waves, [Supply("vdd_strobe", 1.2, 1 / 16)], UI, 10e-9, 90e-9)
    assert alone.pj_per_bit == pytest.approx(1.2e-3 * UI * 1e12, rel=1e-9)


@pytest.mark.parametrize("text, supply", [
    ("vdd_tx:1.2:1", Supply("vdd_tx", 1.2, 1.0)),
    ("vdd_strobe:1.2:1/16", Supply("vdd_strobe", 1.2, 0.0625)),
    ("i(vddq_tx):0.4:0.0625", Supply("i(vddq_tx)", 0.4, 0.0625)),
])
def test_parse_supply(text, supply):
    assert parse_supply(text) == supply


@pytest.mark.parametrize("text", ["vdd:1.2", ":1.2:1", "vdd:x:1", "vdd:1.2:0", "vdd:1.2:2",
                                  "vdd:1.2:1/0", "vdd:-1.2:1", "vdd:nan:1"])
def test_garbled_supply_raises(text):
    with pytest.raises(MeasureError):
        parse_supply(text)


def test_missing_supply_column_raises():
    waves = pulsed_supply()
    with pytest.raises(MeasureError, match="no column 'i\\(vdd_tx\\)'"):
        average_current(waves, "vdd_tx", 0.0, 10 * STROBE_CYCLE)


def test_window_shorter_than_a_cycle_raises():
    with pytest.raises(MeasureError, match="no whole cycle"):
        average_current(pulsed_supply(), "vdd_rx", 0.0, 0.9 * STROBE_CYCLE)


def test_window_outside_the_run_raises():
    with pytest.raises(MeasureError, match="outside the waveform"):
        average_current(pulsed_supply(), "vdd_rx", 15 * STROBE_CYCLE, 25 * STROBE_CYCLE)


def test_no_supply_or_repeated_supply_raises():
    waves = pulsed_supply()
    with pytest.raises(MeasureError, match="no supply"):
        energy_per_bit(waves, [], UI, 0.0, 10 * STROBE_CYCLE)
    twice = [Supply("vdd_rx", 1.2, 1.0)] * 2
    with pytest.raises(MeasureError, match="more than once"):
        energy_per_bit(waves, twice, UI, 0.0, 10 * STROBE_CYCLE)
