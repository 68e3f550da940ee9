"""Line tables of a weights run"""

import argparse
import os
import sys

import numpy as np

from . import ModelError
from .extract import dcdl_table, dqs45_table, lock_code, steps


def dqs45_figures(folder):
    table = dqs45_table(folder)
    step_max, step_min = steps(table["dqs45_minus_dqs0_ps"])
    return {"lock_ccw": lock_code(table["replica_gap_ps"]), "step_max_ps": step_max,
            "step_min_ps": step_min, "lead0_ps": table["dqs45_minus_dqs0_ps"][0],
            "lead63_ps": table["dqs45_minus_dqs0_ps"][63]}


def dcdl_figures(folder):
    delays = dcdl_table(folder)
    step_max, step_min = steps(delays)
    return {"delay0_ps": delays[0], "delay32_ps": delays[32], "step_max_ps": step_max,
            "step_min_ps": step_min, "range_ps": delays[63] - delays[0]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.tables",
                                     description="Print the figures of a line's 64-code table.")
    parser.add_argument("line", choices=("dqs45", "dcdl"))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print("tables: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = (dqs45_figures if arguments.line == "dqs45" else dcdl_figures)(arguments.folder)
    except ModelError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"tables: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
