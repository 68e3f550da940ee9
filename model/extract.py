"""Corner parameters from block runs"""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from . import ModelError
from .corner import CASES, PHASES, Corner

UI_PS = 390.625
LAUNCH_PS = 1000.0
STEP_PS = 2.0
WINDOW_UI = 7

# Edge timing of the pulse bench, as bit numbers after its launch
RISE_BIT = 6
FALL_BIT = 13
AGGRESSOR_RISE_BIT = 20
AGGRESSOR_FALL_BIT = 27

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
_PARAMETER = re.compile(r"^\s*\.param\s+(vddq?)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)


def run_log(folder):
    """The deck's log in a run folder: run.log from signoff, else the one *.log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ModelError(f"run folder {folder} does not exist")
    if (folder / "run.log").is_file():
        return folder / "run.log"
    logs = sorted(folder.glob("*.log"))
    if len(logs) != 1:
        raise ModelError(f"{folder}: expected one deck log, found {len(logs)}")
    return logs[0]


def read_figures(folder):
    """Every name = number line of a run's log, the last value of each name."""
    path = run_log(folder)
    figures = {}
    for line in path.read_text(encoding="utf-8", errors="replace").splitlines():
        match = _FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{path}: cannot read {match.group(2)!r} as a number") from None
    return figures


def require(figures, name, folder):
    if name not in figures:
        raise ModelError(f"{folder}: the log prints no {name}")
    value = figures[name]
    if not np.isfinite(value):
        raise ModelError(f"{folder}: {name} is not finite")
    return value


def read_supplies(folder):
    """vdd and vddq of the run, from its deck or a header that the deck includes."""
    folder = Path(folder)
    decks = [folder / "run.sp"] if (folder / "run.sp").is_file() else sorted(folder.glob("*.sp"))
    supplies = {}
    for deck in decks:
        lines = deck.read_text(encoding="utf-8", errors="replace").splitlines()
        for line in list(lines):
            included = _INCLUDE.match(line)
            if included and Path(included.group(1)).is_file():
                lines += Path(included.group(1)).read_text(encoding="utf-8", errors="replace").splitlines()
        for line in lines:
            match = _PARAMETER.match(line)
            if match:
                supplies[match.group(1).lower()] = float(match.group(2))
    for name in ("vdd", "vddq"):
        if name not in supplies:
            raise ModelError(f"{folder}: no .param {name} in the run's deck or its headers")
    return supplies


def read_table(path, columns):
    """Rows of numbers with a fixed column count, the first an integer code."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text(encoding="utf-8", errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ModelError(f"{path}:{number}: expected {columns} values, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: cannot read {line.strip()!r} as numbers") from None
        if not np.all(np.isfinite(values)) or values[0] != int(values[0]):
            raise ModelError(f"{path}:{number}: code is not an integer or a value is not finite")
        rows.append(values)
    if not rows:
        raise ModelError(f"{path}: table is empty")
    return np.array(rows)


def read_waves(path):
    """wrdata columns by vector name."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = [line for line in path.read_text(encoding="utf-8", errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise ModelError(f"{path}: too few lines for a waveform file")
    names = [name.lower() for name in lines[0].split()]
    if names[0] != "time":
        raise ModelError(f"{path}: first line must name the columns, starting with time")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path}: a row holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ModelError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: values are not finite or time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def edge_responses(folder):
    """Edge and aggressor responses of the four cases, on a common grid after each edge."""
    waves = read_waves(Path(folder) / "pulse_waves.txt")
    figures = read_figures(folder)
    time = waves["time"] * 1e12
    grid = np.arange(0.0, WINDOW_UI * UI_PS, STEP_PS)
    edges = {"step_ps": STEP_PS}
    for case in CASES:
        name = f"v(rx_{case})"
        if name not in waves:
            raise ModelError(f"{folder}: pulse_waves.txt has no column {name}")
        voltage = waves[name]

        # Cut each window after its transmit edge
        def window(bit):
            start = LAUNCH_PS + bit * UI_PS
            if start + grid[-1] > time[-1]:
                raise ModelError(f"{folder}: pulse_waves.txt ends before the window of bit {bit}")
            return np.interp(start + grid, time, voltage)

        rise, fall = window(RISE_BIT), window(FALL_BIT)
        aggressor_rise = window(AGGRESSOR_RISE_BIT)
        aggressor_fall = window(AGGRESSOR_FALL_BIT)
        aggressor_rise -= aggressor_rise[0]
        aggressor_fall -= aggressor_fall[0]

        # Check the windows against the bench's own crossing figures
        half = read_supplies(folder)["vddq"] / 2
        for edge, table in (("rise", rise), ("fall", fall)):
            measured = require(figures, f"delay_{edge}_{case}_ps", folder)
            crossed = table >= half if edge == "rise" else table <= half
            if not crossed.any():
                raise ModelError(f"{folder}: the {edge} window of {case} never crosses vddq/2")
            found = grid[int(np.argmax(crossed))]
            if abs(found - measured) > 2 * STEP_PS:
                raise ModelError(f"{folder}: {case} {edge} crosses at {found:.1f} ps in the waves "
                                 f"but the log gives {measured:.1f} ps")
        edges[case] = {
            "rise_v": _rounded(rise),
            "fall_v": _rounded(fall),
            "aggressor_rise_v": _rounded(aggressor_rise),
            "aggressor_fall_v": _rounded(aggressor_fall),
        }
    return edges


def strobe_delays(folder):
    figures = read_figures(folder)
    return {
        "ccw": int(require(figures, "ccw", folder)),
        "dcw": 32,
        "flight_ps": require(figures, "flight_ps", folder),
        "settle_change_ps": require(figures, "settle_change_ps", folder),
        "delay_ps": {phase: require(figures, f"delay_{phase}_ps", folder) for phase in PHASES},
        "transmit_ps": {phase: require(figures, f"transmit_{phase}_ps", folder) for phase in PHASES},
    }


def dcdl_table(folder):
    table = read_table(Path(folder) / "dcdl_table.txt", 2)
    if len(table) != 64 or np.any(table[:, 0] != np.arange(64)):
        raise ModelError(f"{folder}/dcdl_table.txt must list codes 0 to 63 in order")
    return [float(value) for value in table[:, 1]]


def dqs45_table(folder):
    """DQS45 offset and replica gap at every code, codes the bench skipped interpolated."""
    path = Path(folder) / "dqs45_table.txt"
    if not path.is_file():
        raise ModelError(f"{path} is missing: the dqs45 bench of this run wrote no DQS45 table")
    table = read_table(path, 3)
    codes = table[:, 0].astype(int)
    if np.any(np.diff(codes) <= 0) or codes[0] < 0 or codes[-1] > 63 or len(codes) < 2:
        raise ModelError(f"{path}: codes must rise from 0 to 63, at least two of them")
    every = np.arange(64)
    offset = np.interp(every, codes, table[:, 1])
    gap = np.interp(every, codes, table[:, 2])
    if gap[-1] <= gap[0]:
        raise ModelError(f"{path}: the replica gap does not grow with CCW")
    return {"code": every.tolist(), "measured_code": codes.tolist(),
            "dqs45_minus_dqs0_ps": offset.tolist(), "replica_gap_ps": gap.tolist()}


def sampler_figures(folder, offset_folder=None):
    """Apertures of the corner's run, and the five samplers' offsets of one seeded run."""
    nominal = read_figures(folder)
    rise = np.full(5, require(nominal, "aperture_rise_ps", folder))
    fall = np.full(5, require(nominal, "aperture_fall_ps", folder))
    require(nominal, "aperture_ps", folder)
    offset = np.zeros(5)
    source = "none, the corner's run has no mismatch"
    if offset_folder:
        figures = read_figures(offset_folder)
        offset = np.array([require(figures, f"offset{index}_mv", offset_folder) for index in range(5)])
        source = f"seeded run of the five samplers, {Path(offset_folder).name}"
    return {"aperture_rise_ps": rise.tolist(), "aperture_fall_ps": fall.tolist(),
            "offset_mv": offset.tolist(), "offset_source": source}


def to_json(value, indent=0):
    """JSON with one key a line and every list on one line."""
    if isinstance(value, dict):
        inner = " " * (indent + 1)
        items = [f"{inner}{json.dumps(key)}: {to_json(item, indent + 1)}" for key, item in value.items()]
        return "{\n" + ",\n".join(items) + "\n" + " " * indent + "}"
    return json.dumps(value)


def _rounded(values):
    return [round(float(value), 6) for value in values]


def extract(corner, pulse, strobe, dcdl, dqs45, sampler, offsets=None, generated_by=None):
    supplies = read_supplies(pulse)
    data = {
        "corner": corner,
        "vdd": supplies["vdd"],
        "vddq": supplies["vddq"],
        "ui_ps": UI_PS,
        "launch_ps": LAUNCH_PS,
        "edges": edge_responses(pulse),
        "dcdl_delay_ps": dcdl_table(dcdl),
        "dqs45": dqs45_table(dqs45),
        "sampler": sampler_figures(sampler, offsets),
        "strobe": strobe_delays(strobe),
    }
    if generated_by:
        data = {"generated_by": generated_by, **data}
    Corner(data)
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.extract",
                                     description="Write a corner's model parameters from its block runs.")
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--pulse", required=True, help="run folder of the pulse bench")
    parser.add_argument("--strobe", required=True, help="run folder of the strobe_delay bench")
    parser.add_argument("--dcdl", required=True, help="run folder of the dcdl bench")
    parser.add_argument("--dqs45", required=True, help="run folder of the dqs45 bench")
    parser.add_argument("--sampler", required=True, help="run folder of the sampler bench")
    parser.add_argument("--offsets", default=None,
                        help="seeded run of the sampler_offsets bench, samplers of DQS0, DQS45, "
                             "DQS90, DQS180 and DQS270")
    parser.add_argument("--generated-by", help="command to name in the file")
    arguments = parser.parse_args(argv)
    try:
        data = extract(arguments.corner, arguments.pulse, arguments.strobe, arguments.dcdl,
                       arguments.dqs45, arguments.sampler, arguments.offsets, arguments.generated_by)
    except ModelError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w", encoding="utf-8") as handle:
        handle.write(to_json(data) + "\n")
    print(f"extract: wrote {arguments.out} for corner {arguments.corner}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
