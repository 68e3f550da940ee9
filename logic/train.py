"""Train the slice logic once on the plant and print pin codes"""

import argparse
import sys
import tempfile
from pathlib import Path

from model import ModelError
from model.corner import load
from model.plant import HANDOVER_MODES, Slice

from . import LogicError
from .runner import ROOT, progress, run_module


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m logic.train",
                                     description="Run training once on the model plant.")
    parser.add_argument("--params", required=True, help="corner parameters (JSON)")
    parser.add_argument("--skew-ui", type=float, required=True, help="skew of the chosen pin in UI")
    parser.add_argument("--pin", type=int, default=0, choices=range(16))
    parser.add_argument("--route", default="long", choices=("long", "short"))
    parser.add_argument("--strength", default="strong", choices=("strong", "weak"))
    parser.add_argument("--handover", required=True, choices=HANDOVER_MODES,
                        help="word hand-over of the plant: from the parameters' word_timing run, "
                             "or every word on time")
    arguments = parser.parse_args(argv)

    params = Path(arguments.params).resolve()
    if not params.is_file():
        progress(f"logic.train: no corner parameters at {params}")
        return 1

    # Check the parameters and the hand-over here, where a refusal can be read
    try:
        Slice(load(params), [arguments.skew_ui] * 16, route=arguments.route, strength=arguments.strength,
              handover=arguments.handover)
    except ModelError as error:
        progress(f"logic.train: {error}")
        return 1

    progress(f"logic.train: training on {params.name}, pin {arguments.pin} at "
             f"{arguments.skew_ui} UI, {arguments.route} route, {arguments.strength} code, "
             f"{arguments.handover} hand-over")
    settings = {"LOGIC_PARAMS": str(params), "LOGIC_SKEW_UI": repr(arguments.skew_ui),
                "LOGIC_PIN": str(arguments.pin), "LOGIC_ROUTE": arguments.route,
                "LOGIC_STRENGTH": arguments.strength, "LOGIC_HANDOVER": arguments.handover}
    # Build in a folder of this run's own, because the lanes of every corner train at once
    folder = ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        with tempfile.TemporaryDirectory(prefix="train-", dir=folder) as build:
            records = run_module("logic.train_case", build, settings)
    except LogicError as error:
        progress(f"logic.train: {error}")
        return 1
    if len(records) != 1:
        progress("logic.train: the training run left no result")
        return 1
    result = records[0]
    for name in ("state_done", "ccw", "dcw", "train_cycles"):
        print(f"{name} = {result[name]}")
    return 0 if result["state_done"] == 1 else 1


if __name__ == "__main__":
    sys.exit(main())
