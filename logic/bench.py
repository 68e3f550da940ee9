"""Run every logic bench case and print its figures"""

import os
import sys
import time
from pathlib import Path

from . import LogicError
from .figures import summarise
from .runner import ROOT, progress, run_module

PASSING = ([f"start_state_{state}" for state in range(8)]
           + ["reach_inside_+2.4", "reach_inside_-2.4", "reach_both_ends", "drift", "spread_slow", "drift_slow"]
           + [f"rail_hop_{latency}_{bit}" for latency in (1, 2, 3) for bit in (0, 5, 10, 15)]
           + ["balanced_votes", "idle_burst"])
UNREACHABLE = ["reach_beyond_+4.6", "reach_beyond_-4.6"]
EXPECTED = {"strobe_stopped": "strobe_stop_missed", "idle_training": "deskew_timeout_missed",
            "injected_errors": "injected_missed",
            "lane_words": "replay_misses"}
OUTPUTS = 9


def complete(records):
    """Add a failing record for each case that left no result."""
    seen = {record.get("name") for record in records}
    filled = list(records)
    for name in PASSING:
        if name not in seen:
            progress(f"case {name} left no result, counted as 16 failed pins")
            filled.append({"name": name, "kind": "pass", "failed_pins": 16})
    for name in UNREACHABLE:
        if name not in seen:
            progress(f"case {name} left no result, counted as missed")
            filled.append({"name": name, "kind": "unreachable", "reported": False, "ran": False})
    for name, figure in EXPECTED.items():
        if name not in seen:
            progress(f"case {name} left no result, counted as missed")
            filled.append({"name": name, "kind": "expect", "missed": True, "figure": figure,
                           "count": 2 if name == "lane_words" else 1})
    if "reset_outputs" not in seen:
        progress("reset test left no result, every output counted as unknown")
        filled.append({"name": "reset_outputs", "kind": "reset", "unknowns": OUTPUTS})
    return filled


def figures_of(records):
    figures = summarise(records)
    figures["unreachable_cases"] = sum(1 for record in records
                                       if record.get("kind") == "unreachable"
                                       and record.get("ran", True))
    for record in records:
        if record.get("kind") == "expect":
            count = record.get("count", 1) if record.get("missed") else 0
            figures[record["figure"]] = figures.get(record["figure"], 0) + count
        figures.update(record.get("figures", {}))
    return figures


def build_folder():
    """Folder of this run's Icarus build, inside the sign-off run's own folder where there is one."""
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / "icarus" if folder else ROOT / "build" / "logic" / "bench"


def main():
    began = time.process_time()
    progress("logic bench: building the RTL and running every case on Icarus")
    try:
        records = run_module("logic.cases", build_folder())
        figures = figures_of(complete(records))
    except LogicError as error:
        progress(f"logic bench: {error}")
        return 1
    for record in records:
        progress(f"  {record['name']}: {record.get('kind')}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    progress(f"logic bench: done in {time.process_time() - began:.0f} CPU seconds of this process")
    return 0


if __name__ == "__main__":
    sys.exit(main())
