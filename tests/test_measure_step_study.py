"""Time-step study of the lane clocks"""

import pytest

from measure import MeasureError
from measure.step_study import crossing_shift, main
from test_measure_signals import LaneSpec, lane_columns, lane_waves, write_waves, VDD

PS = 1e-12
START = LaneSpec().start


@pytest.mark.parametrize("offsets, shift", [
    ({}, 0.0), ({"ck90": 1.5 * PS}, 1.5), ({"ck0": -0.7 * PS, "ck270": 0.4 * PS}, 0.7)])
def test_worst_shift_over_the_clocks(offsets, shift):
    reference, _ = lane_waves(LaneSpec())
    other, _ = lane_waves(LaneSpec(offsets=offsets))
    assert crossing_shift(reference, other, VDD, START) == pytest.approx(shift * PS, abs=0.01 * PS)
    assert crossing_shift(other, reference, VDD, START) == pytest.approx(shift * PS, abs=0.01 * PS)


def test_dqs45_shift_counts_too():
    reference, _ = lane_waves(LaneSpec())
    other, _ = lane_waves(LaneSpec(edge_shift=2 * PS))
    assert crossing_shift(reference, other, VDD, START) == pytest.approx(2 * PS, abs=0.01 * PS)


def test_missing_edges_are_refused():
    reference, _ = lane_waves(LaneSpec())
    shorter, _ = lane_waves(LaneSpec(bits=200))
    with pytest.raises(MeasureError, match="rising edges"):
        crossing_shift(reference, shorter, VDD, START)


def test_command_line(tmp_path, capsys):
    reference = write_waves(tmp_path / "fine.txt", lane_columns(LaneSpec())[0])
    coarse = write_waves(tmp_path / "coarse.txt",
                         lane_columns(LaneSpec(offsets={"ck180": 3 * PS}))[0])
    assert main(["--reference", str(reference), "--run", f"step_4ps:{coarse}",
                 "--vdd", "1.2", "--start", repr(START)]) == 0
    assert capsys.readouterr().out == "step_4ps_shift_ps = 3.00\n"
    assert main(["--reference", str(reference), "--run", str(coarse),
                 "--vdd", "1.2", "--start", repr(START)]) == 1
    assert main(["--reference", str(tmp_path / "none.txt"), "--run", f"x:{coarse}",
                 "--vdd", "1.2", "--start", repr(START)]) == 1
