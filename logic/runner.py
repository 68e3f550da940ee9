"""Build the slice logic and run a cocotb module on Icarus"""

import json
import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

from . import LogicError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["select16", "prbs7_gen", "prbs7_check", "deser_8to16", "skew_filter", "replica_lock",
           "train_seq", "regs", "slice_logic"]
KIT_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")


def kit_models():
    """The kit's Verilog models of the standard cells that the logic instantiates."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / name for name in KIT_MODELS]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"no kit cell model at {path}")
    return paths


def progress(message):
    print(message, file=sys.stderr, flush=True)


def run_module(module, build, settings=None):
    """Run every test of a cocotb module in a build folder and return the records it wrote."""
    build = Path(build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    models = kit_models()
    results = build / "results.jsonl"
    if results.exists():
        results.unlink()
    if str(ROOT) not in sys.path:
        sys.path.append(str(ROOT))
    environment = {"LOGIC_RESULTS": str(results), "LOGIC_ROOT": str(ROOT)}
    environment.update(settings or {})

    # Keep the simulator's chatter off standard output, which carries only figures
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        runner = get_runner("icarus")
        runner.build(sources=[ROOT / "rtl" / f"{name}.sv" for name in SOURCES] + models,
                     hdl_toplevel="slice_logic", build_dir=build, timescale=("1ns", "1ps"),
                     always=True)
        runner.test(test_module=module, hdl_toplevel="slice_logic", build_dir=build,
                    test_dir=build, extra_env=environment, seed=1)
    except SystemExit as stop:
        progress(f"simulator stopped with {stop.code}; cases without a result count as missed")
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)

    if not results.exists():
        return []
    records = []
    for number, line in enumerate(results.read_text(encoding="utf-8").splitlines(), start=1):
        try:
            records.append(json.loads(line))
        except json.JSONDecodeError:
            raise LogicError(f"{results}:{number}: unreadable case result") from None
    return records
