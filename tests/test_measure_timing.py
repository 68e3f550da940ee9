"""Strobe phase timing at the sampler clock pins"""

import numpy as np
import pytest

from measure import MeasureError
from measure.timing import circular_mean, dqs45_midpoint, fold, phase_spacing
from test_measure_signals import UI, VDD, LaneSpec, lane_waves

PS = 1e-12


def test_phase_spacing_shows_a_late_dqs0():
    waves, _ = lane_waves(LaneSpec(offsets={"ck0": 22 * PS}))
    spacings = {(item.first, item.second): item for item in
                phase_spacing(waves, VDD, UI, LaneSpec().start)}
    assert spacings[("ck0", "ck90")].error == pytest.approx(-22 * PS, abs=0.01 * PS)
    assert spacings[("ck270", "ck0")].error == pytest.approx(22 * PS, abs=0.01 * PS)
    assert spacings[("ck90", "ck180")].mean == pytest.approx(UI, abs=0.01 * PS)
    assert spacings[("ck180", "ck270")].error == pytest.approx(0.0, abs=0.01 * PS)


def test_phase_spacing_without_edges_raises():
    waves, _ = lane_waves(LaneSpec())
    with pytest.raises(MeasureError, match="no ck0 rising edge"):
        phase_spacing(waves, VDD, UI, waves.time[-1])


@pytest.mark.parametrize("shift", [12 * PS, -12 * PS, 31 * PS])
def test_dqs45_midpoint_keeps_its_sign(shift):
    waves, _ = lane_waves(LaneSpec(edge_shift=shift))
    midpoint = dqs45_midpoint(waves, VDD, UI, LaneSpec().start)
    assert midpoint.error == pytest.approx(shift, abs=0.01 * PS)
    assert midpoint.count > 20


@pytest.mark.parametrize("late, early, error", [
    ("ck0", None, -10 * PS), ("ck90", None, -10 * PS), (None, "ck0", 10 * PS), (None, "ck90", 10 * PS)])
def test_dqs45_midpoint_moves_half_of_either_neighbour(late, early, error):
    offsets = {}
    if late:
        offsets[late] = 20 * PS
    if early:
        offsets[early] = -20 * PS
    waves, _ = lane_waves(LaneSpec(offsets=offsets))
    assert dqs45_midpoint(waves, VDD, UI, LaneSpec().start).error == pytest.approx(
        error, abs=0.01 * PS)


def test_dqs45_midpoint_without_edges_raises():
    waves, _ = lane_waves(LaneSpec())
    with pytest.raises(MeasureError, match="no DQS0 edge"):
        dqs45_midpoint(waves, VDD, UI, waves.time[-1])


def test_fold_and_circular_mean():
    assert fold([0.49 * UI, 0.51 * UI, -0.51 * UI], UI) == pytest.approx(
        [0.49 * UI, -0.49 * UI, 0.49 * UI])
    times = np.arange(1, 20) * UI + 0.3 * UI
    assert circular_mean(times, UI) == pytest.approx(0.3 * UI)
    assert circular_mean(times - 0.6 * UI, UI) == pytest.approx(-0.3 * UI)
    with pytest.raises(MeasureError):
        circular_mean(np.array([0.0, 0.25, 0.5, 0.75]) * UI, UI)
    with pytest.raises(MeasureError):
        circular_mean([], UI)
