"""Line tables from weights against full sweeps"""

import argparse
import json
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import ModelError
from .extract import dcdl_table, dqs45_table, lock_code, steps


def worst(difference):
    """Largest absolute difference and its code."""
    difference = np.asarray(difference, dtype=float)
    if difference.ndim != 1 or len(difference) != 64 or not np.all(np.isfinite(difference)):
        raise ModelError("a table difference must hold 64 finite values")
    code = int(np.argmax(np.abs(difference)))
    return float(difference[code]), code


def compare(full_dqs45, weights_dqs45, full_dcdl, weights_dcdl):
    """Worst differences, steps and lock codes of the tables from weights against the full ones."""
    full, cheap = dqs45_table(full_dqs45), dqs45_table(weights_dqs45)
    if len(full["measured_code"]) != 64:
        raise ModelError(f"{full_dqs45}: the full sweep must measure all 64 codes")
    full_delay, cheap_delay = np.array(dcdl_table(full_dcdl)), np.array(dcdl_table(weights_dcdl))
    figures = {}
    for name, key in (("lead", "dqs45_minus_dqs0_ps"), ("gap", "replica_gap_ps")):
        value, code = worst(np.array(cheap[key]) - np.array(full[key]))
        figures[f"dqs45_{name}_worst_ps"] = value
        figures[f"dqs45_{name}_worst_code"] = code
    figures["dqs45_step_max_full_ps"], figures["dqs45_step_min_full_ps"] = steps(full["dqs45_minus_dqs0_ps"])
    figures["dqs45_step_max_weights_ps"], figures["dqs45_step_min_weights_ps"] = steps(cheap["dqs45_minus_dqs0_ps"])
    figures["lock_full"] = lock_code(full["replica_gap_ps"])
    figures["lock_weights"] = lock_code(cheap["replica_gap_ps"])
    value, code = worst(cheap_delay - full_delay)
    figures["dcdl_worst_ps"] = value
    figures["dcdl_worst_code"] = code
    figures["dcdl_step_max_full_ps"], figures["dcdl_step_min_full_ps"] = steps(full_delay)
    figures["dcdl_step_max_weights_ps"], figures["dcdl_step_min_weights_ps"] = steps(cheap_delay)
    return figures, full, cheap, full_delay, cheap_delay


def trained_codes(params, skew_ui=0.3):
    """CCW and DCW that the logic trains on a parameter file."""
    result = subprocess.run([sys.executable, "-m", "logic.train", "--params", str(params), "--skew-ui",
                             str(skew_ui), "--route", "long", "--strength", "strong"],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise ModelError(f"logic.train failed on {params}: {result.stderr.strip()}")
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name.strip()] = value.strip()
    if found.get("state_done") != "1" or "ccw" not in found or "dcw" not in found:
        raise ModelError(f"logic.train on {params} did not reach DONE")
    return int(found["ccw"]), int(found["dcw"])


def training(params, full, full_delay, cheap, cheap_delay):
    """Codes that the logic trains with each pair of tables in one corner's parameters."""
    data = json.loads(Path(params).read_text(encoding="utf-8"))
    codes = {}
    with tempfile.TemporaryDirectory() as folder:
        for label, lines, delays in (("full", full, full_delay), ("weights", cheap, cheap_delay)):
            data["dqs45"] = lines
            data["dcdl_delay_ps"] = [float(value) for value in delays]
            path = Path(folder) / f"{label}.json"
            path.write_text(json.dumps(data), encoding="utf-8")
            codes[label] = trained_codes(path)
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.table_study",
                                     description="Compare line tables from weights with full sweeps.")
    parser.add_argument("--full-dqs45", required=True, help="run folder of the 64-code DQS45 sweep")
    parser.add_argument("--weights-dqs45", required=True, help="run folder of the DQS45 weights")
    parser.add_argument("--full-dcdl", required=True, help="run folder of the 64-code delay-line sweep")
    parser.add_argument("--weights-dcdl", required=True, help="run folder of the delay-line weights")
    parser.add_argument("--params", help="a model parameter file of the same corner, for the training")
    arguments = parser.parse_args(argv)
    try:
        print(f"table study: comparing {arguments.weights_dqs45} with {arguments.full_dqs45}", file=sys.stderr)
        figures, full, cheap, full_delay, cheap_delay = compare(
            arguments.full_dqs45, arguments.weights_dqs45, arguments.full_dcdl, arguments.weights_dcdl)
        if arguments.params:
            print(f"table study: training on {arguments.params} with both tables", file=sys.stderr)
            codes = training(arguments.params, full, full_delay, cheap, cheap_delay)
            for label, (ccw, dcw) in codes.items():
                figures[f"ccw_{label}"] = ccw
                figures[f"dcw_{label}"] = dcw
    except ModelError as error:
        print(f"table study: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
