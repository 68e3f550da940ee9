"""Sign-off cost by bench"""

import argparse
import os
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import MeasureError


def read_config(path, root=None):
    """A configuration with its included files merged, lists joined; paths from the project root."""
    root = Path.cwd() if root is None else Path(root)
    path = root / path
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from error
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in read_config(name, root).items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = value + config[key]
            else:
                config.setdefault(key, value)
    return config


def runs_in_ci(config):
    """Runs of each bench in one sign-off: corners, mismatch samples and fault reruns."""
    corners = [corner["name"] for corner in config.get("corner", [])]
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    rows = {row["name"]: row for row in config.get("spec", [])}
    plan = {name: {"corners": set(), "samples": {}, "faults": 0} for name in benches}
    missing = set()

    def bench_of(row):
        bench, dot, figure = row.get("figure", "").partition(".")
        if not dot or not bench or not figure:
            raise MeasureError(f"row {row.get('name', '?')} has no figure of the form BENCH.NAME")
        return bench

    def row_corners(row, bench):
        if "no_corners" in benches[bench]:
            return {"none"}
        return set(row.get("corners", corners))

    for row in rows.values():
        bench = bench_of(row)
        if bench not in benches:
            missing.add(bench)
            continue
        if "samples" in row:
            for corner in row.get("corners", ["tt"]):
                plan[bench]["samples"][corner] = max(plan[bench]["samples"].get(corner, 0),
                                                     int(row["samples"]))
        else:
            plan[bench]["corners"] |= row_corners(row, bench)
    for fault in config.get("fault", []):
        fails = fault.get("fails", "")
        if fails.startswith("spec:"):
            name = fails.split(":", 1)[1]
            if name not in rows:
                raise MeasureError(f"fault {fault.get('patch', '?')} names no row {name}")
            bench = bench_of(rows[name])
            if bench in benches:
                plan[bench]["faults"] += len(row_corners(rows[name], bench))
            else:
                missing.add(bench)
    return sorted(missing), {name: {"runs": len(entry["corners"]) + sum(entry["samples"].values()) + entry["faults"],
                   "corners": len(entry["corners"]), "samples": sum(entry["samples"].values()),
                   "faults": entry["faults"], "no_corners": "no_corners" in benches[name]}
            for name, entry in plan.items()}


def cpu_seconds(command, log):
    """User and system CPU of a command and every process it waited for."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return usage.ru_utime + usage.ru_stime, process.returncode


def table(plan, measured, extras, reserve_minutes):
    """Markdown table of CPU minutes by bench, with the extras, the reserve and the total."""
    lines = ["| Bench | CPU s a run at tt | Runs in CI | CPU minutes |", "|---|---|---|---|"]
    total = 0.0
    for name in sorted(plan, key=lambda bench: -measured.get(bench, 0.0) * plan[bench]["runs"]):
        runs = plan[name]["runs"]
        if runs == 0:
            continue
        minutes = measured[name] * runs / 60.0
        total += minutes
        detail = f"{plan[name]['corners']} + {plan[name]['samples']} samples + {plan[name]['faults']} fault"
        lines.append(f"| {name} | {measured[name]:.0f} | {runs} ({detail}) | {minutes:.1f} |")
    for name, seconds in extras.items():
        total += seconds / 60.0
        lines.append(f"| {name} | {seconds:.0f} | 1 | {seconds / 60.0:.1f} |")
    if reserve_minutes:
        lines.append(f"| reserved | | | {reserve_minutes:.1f} |")
        total += reserve_minutes
    lines.append(f"| total | | | {total:.1f} |")
    return "\n".join(lines), total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.cost",
                                     description="Time each bench once at tt and scale by its runs in CI")
    parser.add_argument("--config", required=True)
    parser.add_argument("--extra", action="append", default=[], metavar="NAME=COMMAND",
                        help="a command timed once, as CI runs it")
    parser.add_argument("--reserve", type=float, default=0.0, help="CPU minutes reserved for what is not timed")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        missing, plan = runs_in_ci(read_config(arguments.config))
        extras = {}
        for text in arguments.extra:
            name, separator, command = text.partition("=")
            if not separator or not name or not command.strip():
                raise MeasureError(f"--extra '{text}' is not NAME=COMMAND")
            extras[name] = shlex.split(command)
    except MeasureError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 2

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    benches = {}
    for name, entry in plan.items():
        if entry["runs"]:
            command = ["signoff", "sim", arguments.config, name, "--samples", "0", "-j", "1",
                       "--out", str(out / name)]
            if not entry["no_corners"]:
                command += ["--corner", "tt"]
            benches[name] = command

    def run(item):
        name, command = item
        print(f"cost: running {name}", file=sys.stderr, flush=True)
        seconds, code = cpu_seconds(command, out / f"{name}.log")
        print(f"cost: {name} took {seconds:.1f} CPU s, exit {code}", file=sys.stderr, flush=True)
        return name, seconds, code

    # Run the extras first and alone, because one of them may rebuild what the benches read
    results = [run(item) for item in extras.items()]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results += list(pool.map(run, benches.items()))
    failed = [name for name, _, code in results if code != 0]
    measured = {name: seconds for name, seconds, _ in results if name in plan}
    timed_extras = {name: seconds for name, seconds, _ in results if name in extras}
    text, total = table(plan, measured, timed_extras, arguments.reserve)
    (out / "table.md").write_text(text + "\n")
    print(text)
    for bench in missing:
        print(f"cost: rows read a bench {bench} that the configuration does not have, so it is not timed",
              file=sys.stderr)
    print(f"total_cpu_minutes = {total:.1f}")
    if failed:
        print(f"cost: these runs exited non-zero, see their logs in {out}: {', '.join(failed)}",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
