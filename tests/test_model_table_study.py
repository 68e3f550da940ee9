# Table study

import pytest

from model import ModelError
from model.table_study import compare, worst
from test_model_extract import lead, dcdl_delay, write_dcdl_weights, write_dqs45_weights


def write_full(root, offset_code=None, offset=0.0):
    """Full sweeps equal to the weights' lines, with one code moved."""
    dqs45 = root / "dqs45_sweep"
    dqs45.mkdir()
    rows = []
    for code in range(64):
        value = lead(code) + (offset if code == offset_code else 0.0)
        rows.append(f"{code} {value} {2 * value - 400.0}\n")
    (dqs45 / "dqs45_table.txt").write_text("".join(rows))
    dcdl = root / "dcdl"
    dcdl.mkdir()
    (dcdl / "dcdl_table.txt").write_text("".join(f"{code} {dcdl_delay(code)}\n" for code in range(64)))
    return dqs45, dcdl


@pytest.mark.parametrize("offset", [2.5, -2.5])
def test_worst_difference_in_both_signs(tmp_path, offset):
    dqs45, dcdl = write_full(tmp_path, 20, offset)
    figures, *_ = compare(dqs45, write_dqs45_weights(tmp_path / "lines"), dcdl,
                          write_dcdl_weights(tmp_path / "line"))
    print(f"study figures with code 20 moved by {offset} ps: {figures}")
    assert figures["dqs45_lead_worst_ps"] == pytest.approx(-offset)
    assert figures["dqs45_lead_worst_code"] == 20
    assert figures["dqs45_gap_worst_ps"] == pytest.approx(-2 * offset)
    assert figures["dcdl_worst_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["lock_full"] == figures["lock_weights"] == 33
    assert figures["dqs45_step_max_weights_ps"] == pytest.approx(3.5)


def test_worst_picks_the_largest_magnitude_in_both_orders():
    values = [0.0] * 64
    values[5], values[40] = 1.5, -2.0
    assert worst(values) == (-2.0, 40)
    values[5], values[40] = 2.0, -1.5
    assert worst(values) == (2.0, 5)


def test_short_or_garbled_inputs_fail(tmp_path):
    dqs45, dcdl = write_full(tmp_path)
    lines, line = write_dqs45_weights(tmp_path / "lines"), write_dcdl_weights(tmp_path / "line")
    table = dqs45 / "dqs45_table.txt"
    table.write_text("".join(table.read_text().splitlines(keepends=True)[::2]))
    with pytest.raises(ModelError, match="all 64 codes"):
        compare(dqs45, lines, dcdl, line)
    again = tmp_path / "again"
    again.mkdir()
    dqs45, dcdl = write_full(again)
    (dcdl / "dcdl_table.txt").write_text("0 800\n1 80x\n")
    with pytest.raises(ModelError, match="cannot read"):
        compare(dqs45, lines, dcdl, line)
    with pytest.raises(ModelError, match="64 finite"):
        worst([0.0] * 63)
