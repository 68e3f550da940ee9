"""Corner parameters from block runs"""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.waves import run_figures

from . import ModelError
from .corner import CASES, HANDOVER_FIGURES, PHASES, Corner

UI_PS = 390.625
LAUNCH_PS = 1000.0
STEP_PS = 2.0
WINDOW_UI = 7

# Edge timing of the pulse bench, as bit numbers after its launch
RISE_BIT = 2
FALL_BIT = 9
AGGRESSOR_RISE_BIT = 16
AGGRESSOR_FALL_BIT = 23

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


def strobe_spread(folder):
    """Signed duty and phase-spacing errors of each receiver and divider copy of a seeded run."""
    figures = read_figures(folder)
    copies = require(figures, "copies", folder)
    if copies < 2 or copies != int(copies):
        raise ModelError(f"{folder}: {copies:g} copies give no spread")
    duty = []
    spacing = []
    for copy in range(1, int(copies) + 1):
        duty.append(require(figures, f"duty_error_{copy}_ps", folder))
        for pair in ("iq", "qib", "ibqb"):
            spacing.append(require(figures, f"spacing_{pair}_{copy}_ps", folder))
    return {"duty_error_ps": _rounded(duty), "spacing_error_ps": _rounded(spacing),
            "source": f"seeded run of {int(copies)} receiver and divider copies, {Path(folder).name}"}


def word_handover(folder):
    """First and last word change after the ck160 edge, at DCW 0 and 63, from a word_timing run.

    The figures come from the bench's post script, whose output signoff keeps as post.log.
    """
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise ModelError(f"{folder}: no post.log, the word_timing figures of the run")
    try:
        figures = run_figures(path, [f"word_{name}" for name in HANDOVER_FIGURES])
    except MeasureError as error:
        raise ModelError(str(error)) from None
    folder = Path(folder)
    handover = {name: figures[f"word_{name}"] for name in HANDOVER_FIGURES}
    handover["source"] = f"word_timing run {folder.parent.name}/{folder.name}"
    return handover


# Tables from weights
# A weights run measures the codes that a line's reconstruction needs, and a few more that
# check it. A check code further from its reconstruction than the line's tolerance fails.
DQS45_TOLERANCE_PS = (1.0, 1.5)
DCDL_TOLERANCE_PS = (4.0,)
BITS = np.arange(6)


def code_bits(codes):
    return (np.asarray(codes)[:, None] >> BITS) & 1


def measured_codes(table, path):
    measured = {int(row[0]): np.asarray(row[1:], dtype=float) for row in table}
    if len(measured) != len(table):
        raise ModelError(f"{path}: a code is measured twice")
    if any(code < 0 or code > 63 for code in measured):
        raise ModelError(f"{path}: codes must lie between 0 and 63")
    return measured


def require_codes(measured, needed, path):
    missing = [code for code in needed if code not in measured]
    if missing:
        raise ModelError(f"{path}: codes {missing} are needed for the table but were not measured")


def dqs45_reconstruction(measured, path):
    """Code 0, each bit's weight, and a term in the square of the code fitted at code 63.

    The line's delay grows a little faster than its load, so the bits' weights alone fall
    short by about 4 ps at code 63. The square term takes that up, less each bit's own share,
    which its weight already holds.
    """
    needed = [0, 1, 2, 4, 8, 16, 32, 63]
    require_codes(measured, needed, path)
    codes = np.arange(64)
    bits = code_bits(codes)
    weights = np.array([measured[1 << bit] - measured[0] for bit in BITS])
    linear = measured[0] + bits @ weights
    square = (codes ** 2 - bits @ (4 ** BITS)).astype(float)
    curvature = (measured[63] - linear[63]) / square[63]
    return linear + np.outer(square, curvature), needed


def dcdl_reconstruction(measured, path):
    """Each segment's code plus the low bits' weights at code 0, scaled to the segment's span.

    A segment's span is its code 15 less its code 0, and the low bits' weights at code 0 sum to
    within a few ps of the first segment's span, so the scale corrects both segment and sum.
    """
    needed = [0, 1, 2, 4, 8] + [code for anchor in range(0, 64, 16) for code in (anchor, anchor + 15)]
    require_codes(measured, needed, path)
    weights = np.array([measured[1 << bit] - measured[0] for bit in range(4)])
    span = measured[15] - measured[0]
    if np.any(np.abs(span) < 1e-9):
        raise ModelError(f"{path}: codes 0 and 15 have the same delay")
    rows = []
    for code in range(64):
        anchor, low = code - code % 16, code % 16
        scale = (measured[anchor + 15] - measured[anchor]) / span
        rows.append(measured[anchor] + scale * (code_bits([low])[0, :4] @ weights))
    return np.array(rows), needed


def weight_table(path, columns, reconstruction, tolerance_ps):
    """Table of 64 codes from a weights run, failing on a check code outside its tolerance."""
    table = read_table(path, columns + 1)
    measured = measured_codes(table, path)
    rows, needed = reconstruction(measured, path)
    checks = {code: measured[code] - rows[code] for code in sorted(set(measured) - set(needed))}
    if not checks:
        raise ModelError(f"{path}: no check code beside the codes that the table is built from")
    for code, residual in checks.items():
        for column, (value, tolerance) in enumerate(zip(residual, tolerance_ps)):
            print(f"extract: {Path(path).name} code {code} column {column + 1}: measured "
                  f"{rows[code][column] + value:.2f} ps, reconstructed {rows[code][column]:.2f} ps, "
                  f"off {value:+.2f} ps", file=sys.stderr)
            if abs(value) > tolerance:
                raise ModelError(f"{path}: code {code} lies {value:+.2f} ps from its reconstruction, "
                                 f"more than {tolerance} ps")
    return rows, checks, sorted(measured)


def table_file(folder, name):
    """The folder's weights file or its full table, never both."""
    folder = Path(folder)
    weights, full = folder / f"{name}_weights.txt", folder / f"{name}_table.txt"
    if weights.is_file() and full.is_file():
        raise ModelError(f"{folder} holds both {weights.name} and {full.name}")
    if weights.is_file():
        return weights, True
    if full.is_file():
        return full, False
    raise ModelError(f"{folder}: {weights.name} and {full.name} are missing, so the run wrote no {name} table")


def dcdl_table(folder):
    path, from_weights = table_file(folder, "dcdl")
    if from_weights:
        rows, _, _ = weight_table(path, 1, dcdl_reconstruction, DCDL_TOLERANCE_PS)
        return [float(value) for value in rows[:, 0]]
    table = read_table(path, 2)
    if len(table) != 64 or np.any(table[:, 0] != np.arange(64)):
        raise ModelError(f"{path} must list codes 0 to 63 in order")
    return [float(value) for value in table[:, 1]]


def dqs45_table(folder):
    """DQS45 offset and replica gap at every code, from weights or from a table of rising codes."""
    path, from_weights = table_file(folder, "dqs45")
    every = np.arange(64)
    if from_weights:
        rows, _, codes = weight_table(path, 2, dqs45_reconstruction, DQS45_TOLERANCE_PS)
        offset, gap = rows[:, 0], rows[:, 1]
    else:
        table = read_table(path, 3)
        codes = table[:, 0].astype(int)
        if np.any(np.diff(codes) <= 0) or codes[0] < 0 or codes[-1] > 63 or len(codes) < 2:
            raise ModelError(f"{path}: codes must rise from 0 to 63, at least two of them")
        offset = np.interp(every, codes, table[:, 1])
        gap = np.interp(every, codes, table[:, 2])
        codes = codes.tolist()
    if gap[-1] <= gap[0]:
        raise ModelError(f"{path}: the replica gap does not grow with CCW")
    return {"code": every.tolist(), "measured_code": codes,
            "dqs45_minus_dqs0_ps": [float(value) for value in offset],
            "replica_gap_ps": [float(value) for value in gap]}


def lock_code(gap):
    """Code whose replica gap lies nearest zero, the lower one of a tie."""
    gap = np.asarray(gap, dtype=float)
    if len(gap) != 64 or not np.all(np.isfinite(gap)):
        raise ModelError("the replica gap must hold 64 finite values")
    return int(np.argmin(np.abs(gap)))


def steps(values):
    """Largest and smallest step of a table between neighbouring codes."""
    difference = np.diff(np.asarray(values, dtype=float))
    if len(difference) == 0:
        raise ModelError("a table of one code has no step")
    return float(np.max(difference)), float(np.min(difference))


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


def extract(corner, pulse, strobe, dcdl, dqs45, sampler, offsets=None, generated_by=None, spread=None,
            handover=None):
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
    if spread:
        data["strobe_spread"] = strobe_spread(spread)
    if handover:
        data["handover"] = word_handover(handover)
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
    parser.add_argument("--dcdl", required=True, help="run folder of the dcdl weights or dcdl bench")
    parser.add_argument("--dqs45", required=True, help="run folder of the DQS45 weights or line table")
    parser.add_argument("--sampler", required=True, help="run folder of the sampler bench")
    parser.add_argument("--offsets", default=None,
                        help="seeded run of the sampler_offsets bench, samplers of DQS0, DQS45, "
                             "DQS90, DQS180 and DQS270")
    parser.add_argument("--spread", default=None,
                        help="seeded run of the strobe_spread bench, copies of the receiver and divider")
    parser.add_argument("--handover", default=None,
                        help="run folder of the word_timing bench, the word change against ck160")
    parser.add_argument("--generated-by", help="command to name in the file")
    arguments = parser.parse_args(argv)
    try:
        data = extract(arguments.corner, arguments.pulse, arguments.strobe, arguments.dcdl,
                       arguments.dqs45, arguments.sampler, arguments.offsets, arguments.generated_by,
                       arguments.spread, arguments.handover)
    except ModelError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w", encoding="utf-8") as handle:
        handle.write(to_json(data) + "\n")
    print(f"extract: wrote {arguments.out} for corner {arguments.corner}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
