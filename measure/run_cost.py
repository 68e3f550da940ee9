"""Cost of a sign-off run by bench"""

import argparse
import math
import re
import sys
from pathlib import Path

from . import MeasureError

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# Figures that a command bench prints of its own CPU, with their scale to seconds
CPU_FIGURES = (("bench_cpu_minutes", 60.0), ("flow_cpu_s", 1.0))


def printed_cpu(log):
    """CPU seconds that a command bench printed in its log, or None where it printed none."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    for name, scale in CPU_FIGURES:
        if name in found:
            try:
                value = float(found[name])
            except ValueError:
                raise MeasureError(f"{log}: {name} reads {found[name]!r}") from None
            if not (math.isfinite(value) and value >= 0):
                raise MeasureError(f"{log}: {name} reads {found[name]!r}")
            return value * scale
    return None


def wall_span(folder, started):
    """Seconds from a run's command file to the last file that the run wrote."""
    last = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return last - started.stat().st_mtime


def run_cost(folder):
    """Seconds of one run folder and how they were measured: 'cpu' where printed, else 'wall'."""
    for name in ("command.log", "run.log"):
        command = folder / f"{name}.cmd"
        if command.is_file():
            break
    else:
        raise MeasureError(f"{folder}: no command file of a run")
    log = folder / name
    if not log.is_file():
        raise MeasureError(f"{folder}: no {name}, so the run did not end")
    cpu = printed_cpu(log)
    if cpu is not None:
        return cpu, "cpu"
    return wall_span(folder, command), "wall"


def bench_costs(spec):
    """Seconds by bench over every run folder of a spec folder: {bench: {"cpu": s, "wall": s, "runs": n}}."""
    spec = Path(spec)
    if not spec.is_dir():
        raise MeasureError(f"{spec}: no such run folder")
    costs = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds, kind = run_cost(folder)
            entry = costs.setdefault(bench.name, {"cpu": 0.0, "wall": 0.0, "runs": 0})
            entry[kind] += seconds
            entry["runs"] += 1
    if not costs:
        raise MeasureError(f"{spec}: no bench run")
    return costs


def table(costs, faults):
    """Markdown table of minutes by bench, the largest first, with the fault reruns apart."""
    lines = ["| Bench | Runs | CPU minutes (printed) | Wall minutes (one thread a run) | Minutes |",
             "|---|---|---|---|---|"]
    total = 0.0
    rows = [(name, entry, "") for name, entry in costs.items()]
    rows += [(name, entry, " under the faults") for name, entry in faults.items()]
    for name, entry, where in sorted(rows, key=lambda row: -(row[1]["cpu"] + row[1]["wall"])):
        minutes = (entry["cpu"] + entry["wall"]) / 60.0
        total += minutes
        lines.append(f"| {name}{where} | {entry['runs']} | {entry['cpu'] / 60.0:.1f} | "
                     f"{entry['wall'] / 60.0:.1f} | {minutes:.1f} |")
    lines.append(f"| benches | | | | {total:.1f} |")
    return "\n".join(lines), total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.run_cost",
                                     description="Minutes of each bench in a sign-off run folder")
    parser.add_argument("--run", required=True, help="sign-off run folder, for example build/signoff/lane")
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)
    try:
        print(f"run cost: reading {run / 'spec'}", file=sys.stderr)
        costs = bench_costs(run / "spec")
        faults = {}
        for spec in sorted((run / "faults").glob("*/run/spec")):
            print(f"run cost: reading {spec}", file=sys.stderr)
            for name, entry in bench_costs(spec).items():
                into = faults.setdefault(name, {"cpu": 0.0, "wall": 0.0, "runs": 0})
                for key in into:
                    into[key] += entry[key]
    except (MeasureError, OSError, ValueError) as error:
        print(f"run cost: {error}", file=sys.stderr)
        return 1
    text, total = table(costs, faults)
    print(text)
    print(f"bench_minutes = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
