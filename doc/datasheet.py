"""Datasheet results from a sign-off run"""

import argparse
import json
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.eye import JITTER_S, NOISE_V  # noqa: E402

CORNERS = ("tt", "slow", "fast")
ROUTES = ("long", "short")
CODES = ("strong", "weak")
LOGIC_CLOCK_HZ = 160e6
PINS = 16
STROBE_TRANSMITTERS = 2
CONFIG = ROOT / "signoff" / "lane.toml"

# Drawn leaf, its area figure and its place in the strobe path
LEAF = "dqs45_lines"
LEAF_AREA = "dqs45_lines.area_um2"
LEAF_PATH = "xphase.xlines"
EXTRACTED_NAMES = {"dqs45_lines": "DQS45 leaf"}

# Benches whose log names its route and corner on the first line
BENCH_ROUTE = {"lane_long": "long", "lane_short": "short", "model": "long"}

# Benches of the weak-code run (studies/lane.toml, make datasheet)
WEAK_BENCHES = {"lane_long": "weak_long", "lane_short": "weak_short", "model": "weak_model"}


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    label: str
    unit: str
    digits: int
    worse: str | None = None
    count: bool = False
    kind: str = "transistors"

    def where(self, route):
        return self.bench.format(route=route), self.name.format(route=route)


# Figures of the tables
# Only these names are read, so a newer run that prints more figures needs no change elsewhere.
# worse is the side on which the worst corner lies; count marks figures that must be whole numbers.
LANE = (
    Figure("lane_{route}", "bits", "PRBS7 bits compared", "bits", 0, "low", count=True),
    Figure("lane_{route}", "errors", "PRBS7 bit errors", "bits", 0, "high", count=True),
    Figure("lane_{route}", "eye_height_mv", "Eye height at the sampler input", "mV", 1, "low"),
    Figure("lane_{route}", "eye_width_ui", "Eye width at the sampler input", "UI", 3, "low"),
    Figure("lane_{route}", "centre_error_ps", "Sampling-centre error after training", "ps", 1, "high"),
    Figure("lane_{route}", "dqs45_error_ps", "DQS45 error at the sampler clock pins", "ps", 1, "high"),
    Figure("lane_{route}", "energy_pj_per_bit", "Energy per bit, strobe path shared by 16 pins", "pJ/bit", 3,
           "high"),
    Figure("lane_{route}", "ccw", "CCW found by the logic on the model", "code", 0, count=True, kind="logic"),
    Figure("lane_{route}", "dcw", "DCW of pin 0 found by the logic on the model", "code", 0, count=True,
           kind="logic"),
)

# The model prints its timing sigma beside the edge slope that it was taken at
LONG_SIGMA = Figure("model", "random_timing_ps", "Timing sigma of the noise and jitter", "ps", 2, kind="model")
LONG_SLOPE = Figure("model", "edge_slope_mv_per_ps", "Edge slope", "mV/ps", 3, kind="model")
SHORT_SIGMA = Figure("lane_short", "model_random_timing_ps", "Timing sigma of the noise and jitter", "ps", 2,
                     kind="model")
SHORT_SLOPE = Figure("lane_short", "model_edge_slope_mv_per_ps", "Edge slope", "mV/ps", 3, kind="model")
SIGMA = {"long": (LONG_SLOPE, LONG_SIGMA), "short": (SHORT_SLOPE, SHORT_SIGMA)}

MODEL = {
    "long": (
        Figure("model", "eye_width_long_ui", "Eye width", "UI", 3, "low", kind="model"),
        Figure("model", "eye_height_long_mv", "Eye height", "mV", 1, "low", kind="model"),
        LONG_SIGMA,
        Figure("model", "timing_margin_ui", "Timing margin at 1e-12", "UI", 3, "low", kind="model"),
        Figure("lane_long", "width_agreement_pct", "Eye width against the transistor lane", "%", 1, "high",
               kind="agreement"),
    ),
    "short": (
        Figure("lane_short", "model_eye_width_ui", "Eye width", "UI", 3, "low", kind="model"),
        SHORT_SIGMA,
        Figure("lane_short", "model_timing_margin_short_ui", "Timing margin at 1e-12", "UI", 3, "low",
               kind="model"),
        Figure("lane_short", "width_agreement_pct", "Eye width against the transistor lane", "%", 1, "high",
               kind="agreement"),
    ),
}

BLOCKS = (
    Figure("dcdl", "step_max_ps", "Delay-line largest step", "ps", 2, "high"),
    Figure("dcdl", "step_min_ps", "Delay-line smallest step", "ps", 2, "low"),
    Figure("dcdl", "range_ps", "Delay-line range, code 0 to 63", "ps", 1, "low"),
    Figure("dqs45", "error_ps", "DQS45 error after the replica lock", "ps", 2, "high"),
    Figure("dqs45", "ccw", "DQS45 lock code", "CCW", 0, count=True),
    Figure("driver", "rl_strong_db", "DQ driver return loss to 1.28 GHz, strong code", "dB", 1, "low"),
    Figure("driver", "rl_weak_db", "DQ driver return loss to 1.28 GHz, weak code", "dB", 1, "low"),
)

TRAINING = Figure("logic", "train_cycles", "Longest training of the logic bench, 16 pins", "cycles", 0,
                  count=True, kind="logic")
LOGIC_AREA = Figure("flow", "area_um2", "Slice logic (slice_logic), 16 pins", "um2", 1, kind="flow")
LOGIC_CELLS = Figure("flow", "cells", "Slice logic cells", "cells", 0, count=True, kind="flow")
LOGIC_SYNTH = Figure("flow", "synth_cells", "Slice logic cells after synthesis", "cells", 0, count=True,
                     kind="flow")

# Benches without corners keep their run in the typical corner's folder
SINGLE_CORNER = "tt"

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
HEADER_LINE = re.compile(r"^lane: (\w+) bench, route (\w+), corner (\w+)")
EYE_LINE = re.compile(r"^eye: corner (\w+), (\w+) route, (\w+) code")
EXTRACTED_LINE = re.compile(r"^\* (\w+), extracted", re.MULTILINE)
COMMIT = re.compile(r"^[0-9a-f]{7,40}$")


def say(text):
    print(f"datasheet: {text}", file=sys.stderr)


def read_figures(path):
    """Every `name = number` line of a log, each name with one value."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, printed = match.groups()
        try:
            value = float(printed)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {name} = {printed} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {name} = {printed} is not finite")
        if name in figures and figures[name] != value:
            raise DatasheetError(f"{path}:{number}: {name} printed twice, {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures, text


@dataclass
class Log:
    path: Path
    figures: dict
    netlist: str | None


class Run:
    """One run folder: spec/BENCH/CORNER/ holds each bench's log."""

    def __init__(self, folder, title, code, required, names=None):
        self.folder = Path(folder)
        self.title = title
        self.code = code
        self.required = required
        self.names = names or {}
        self.logs = {}
        if not (self.folder / "spec").is_dir():
            raise DatasheetError(f"{self.folder}: no spec folder, so this is not a run folder")

    def log(self, bench, corner):
        if (bench, corner) not in self.logs:
            self.logs[bench, corner] = self.read(bench, corner)
        return self.logs[bench, corner]

    def read(self, bench, corner):
        where = self.folder / "spec" / self.names.get(bench, bench) / corner
        path = next((where / name for name in ("command.log", "run.log") if (where / name).is_file()), None)
        if path is None:
            if self.required:
                raise DatasheetError(f"{where}: no command.log or run.log, so the run lacks {bench} at {corner}")
            return None
        say(f"reading {path}")
        figures, text = read_figures(path)
        self.check_header(path, text, bench, corner)
        return Log(path, figures, self.netlist(where))

    def check_header(self, path, text, bench, corner):
        if bench not in BENCH_ROUTE:
            return
        match = HEADER_LINE.match(text)
        if not match:
            raise DatasheetError(f"{path}: the first line does not name the bench, route and corner")
        if match.group(2) != BENCH_ROUTE[bench] or match.group(3) != corner:
            raise DatasheetError(f"{path}: the log is of route {match.group(2)} at {match.group(3)}, "
                                 f"not {BENCH_ROUTE[bench]} at {corner}")
        for line in text.splitlines():
            eye = EYE_LINE.match(line)
            if eye and (eye.group(1) != corner or eye.group(3) != self.code):
                raise DatasheetError(f"{path}: the model ran the {eye.group(3)} code at {eye.group(1)}, "
                                     f"but this run stands for the {self.code} code at {corner}")

    @staticmethod
    def netlist(where):
        path = where / "cells.spice"
        if not path.is_file():
            return None
        extracted = EXTRACTED_LINE.findall(path.read_text())
        if not extracted:
            return "schematic"
        return "extracted " + " and ".join(EXTRACTED_NAMES.get(cell, cell) for cell in extracted)


@dataclass
class Value:
    number: float
    source: str
    run: str


def source_of(figure, log):
    if figure.kind in ("transistors", "agreement") and log.netlist is None:
        raise DatasheetError(f"{log.path.parent}: no cells.spice, so the netlist of the bench is unknown")
    if figure.kind == "transistors":
        return log.netlist
    if figure.kind == "agreement":
        return f"model against {log.netlist}"
    return {"model": "model", "logic": "RTL in Icarus on the model", "flow": "routed standard cells"}[figure.kind]


def value(run, figure, route, corner):
    """A figure of one run, or None where an optional run lacks it."""
    if run is None:
        return None
    bench, name = figure.where(route)
    log = run.log(bench, corner)
    if log is None:
        return None
    if name not in log.figures:
        if run.required:
            raise DatasheetError(f"{log.path}: no figure {name}")
        return None
    number = log.figures[name]
    if figure.count and number != round(number):
        raise DatasheetError(f"{log.path}: {name} = {number:g} is not a whole number")
    return Value(number, source_of(figure, log), f"{run.title} ``{bench}``")


def worst(values, worse):
    """Corner and value of the worst figure, the first corner on a tie."""
    present = [(corner, found) for corner, found in values if found is not None]
    if worse is None or not present:
        return None
    if worse == "high":
        return max(present, key=lambda item: item[1])
    if worse == "low":
        return min(present, key=lambda item: item[1])
    raise DatasheetError(f"unknown side {worse!r} for the worst figure")


def number_text(number, digits):
    text = f"{number:,.{digits}f}"
    return text.lstrip("-") if float(text.replace(",", "")) == 0 else text


def limit_rows(config):
    """Rows of a sign-off configuration and of the files that it includes."""
    try:
        data = tomllib.loads(Path(config).read_text())
        includes = data.get("include", [])
        rows = list(data.get("spec", []))
        for include in [includes] if isinstance(includes, str) else includes:
            rows += tomllib.loads((ROOT / include).read_text()).get("spec", [])
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{config}: {error}") from error
    return rows


def limit_text(rows, bench, name):
    """Bounds of the sign-off rows on one figure, mismatch rows left out."""
    found = []
    for row in rows:
        if row.get("figure") != f"{bench}.{name}" or "samples" in row:
            continue
        if "min" in row and "max" in row:
            bound = f"{row['min']:g} to {row['max']:g}"
        elif "min" in row:
            bound = f"at least {row['min']:g}"
        elif "max" in row:
            bound = f"at most {row['max']:g}"
        else:
            continue
        corners = row.get("corners")
        found.append((bound, tuple(corners) if corners else None, bool(row.get("stretch"))))
    everywhere = {bound for bound, corners, _ in found if corners is None}
    texts = []
    for bound, corners, stretch in found:
        if corners is not None and bound in everywhere:
            continue
        text = bound + (f" at {', '.join(corners)}" if corners else "") + (" (stretch)" if stretch else "")
        if text not in texts:
            texts.append(text)
    return " and ".join(texts) if texts else "none"


def row_cells(figure, values, rows, route="long"):
    """Corner cells, worst, limit, source and run of one table row."""
    cells = [number_text(found.number, figure.digits) if found else "not run" for _, found in values]
    picked = worst([(corner, found.number if found else None) for corner, found in values], figure.worse)
    worst_cell = "" if figure.worse is None else "not run"
    if picked:
        worst_cell = f"{number_text(picked[1], figure.digits)} ({picked[0]})"
    present = [found for _, found in values if found]
    sources = " and ".join(dict.fromkeys(found.source for found in present)) or "not run"
    runs = " and ".join(dict.fromkeys(found.run for found in present)) or "not run"
    return cells + [worst_cell or "n/a", limit_text(rows, *figure.where(route)), sources, runs]


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def part(name, lines):
    return [f".. part {name}", ""] + lines + [f".. end {name}", ""]


# Lane tables
def lane_tables(runs, rows):
    lines = []
    for route in ROUTES:
        table = []
        for figure in LANE:
            for code in CODES:
                values = [(corner, value(runs[code], figure, route, corner)) for corner in CORNERS]
                table.append([f"{figure.label} ({figure.unit})", code] + row_cells(figure, values, rows, route))
        header = ["Figure", "Code", *CORNERS, "Worst", "Limit", "Source", "Run"]
        lines += list_table(f"Transistor lane, {route} route", header, table)
    return lines


# Model table
def check_sigma(runs):
    """Stop where the run's model used other noise or jitter than the model states now."""
    for route in ROUTES:
        slope_figure, sigma_figure = SIGMA[route]
        for code in CODES:
            for corner in CORNERS:
                sigma = value(runs[code], sigma_figure, route, corner)
                if sigma is None:
                    continue
                slope = value(runs[code], slope_figure, route, corner)
                if slope is None or slope.number <= 0:
                    raise DatasheetError(f"{route} route, {code} code, {corner}: the model printed its timing "
                                         "sigma without a positive edge slope")
                expected = math.hypot(JITTER_S * 1e12, NOISE_V * 1e3 / slope.number)
                if abs(sigma.number - expected) > 1e-3 * expected:
                    raise DatasheetError(f"{route} route, {code} code, {corner}: timing sigma "
                                         f"{sigma.number:g} ps, but {NOISE_V * 1e3:g} mV and "
                                         f"{JITTER_S * 1e12:g} ps at {slope.number:g} mV/ps give {expected:.4g} ps")


def model_table(runs, rows):
    check_sigma(runs)
    table = []
    for route in ROUTES:
        for figure in MODEL[route]:
            for code in CODES:
                values = [(corner, value(runs[code], figure, route, corner)) for corner in CORNERS]
                table.append([f"{figure.label} ({figure.unit})", route, code] + row_cells(figure, values, rows))
    header = ["Figure", "Route", "Code", *CORNERS, "Worst", "Limit", "Source", "Run"]
    title = f"Model, at {NOISE_V * 1e3:g} mV rms noise and {JITTER_S * 1e12:g} ps rms jitter"
    return list_table(title, header, table)


# Block table
def block_table(run, rows):
    table = []
    for figure in BLOCKS:
        values = [(corner, value(run, figure, "long", corner)) for corner in CORNERS]
        table.append([f"{figure.label} ({figure.unit})"] + row_cells(figure, values, rows))
    header = ["Figure", *CORNERS, "Worst", "Limit", "Source", "Run"]
    return list_table("Blocks on transistors", header, table)


# Training table
def training_table(run):
    found = value(run, TRAINING, "long", SINGLE_CORNER)
    microseconds = found.number / LOGIC_CLOCK_HZ * 1e6
    table = [[TRAINING.label, number_text(found.number, 0), f"{microseconds:.2f}", found.source, found.run]]
    header = ["Figure", "Cycles", f"Time at {LOGIC_CLOCK_HZ / 1e6:g} MHz (us)", "Source", "Run"]
    return list_table("Training time", header, table)


# Device areas of the lane's blocks
DEVICE_LINE = re.compile(r"^\s*\d+\s*:\s*([a-z])\.(\S+)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?=\s|$)")
INSTANCE_LINE = re.compile(r"^x(\S+)\s+(.*)$", re.IGNORECASE)
BLOCK_NAMES = ("tx_slice", "rx_slice", "strobe_path")


def parameters(text, path, name, keys):
    try:
        found = {key: float(number) for key, number in PARAMETER.findall(text)}
    except ValueError as error:
        raise DatasheetError(f"{path}: device {name}: {error}") from error
    missing = [key for key in keys if key not in found]
    if missing:
        raise DatasheetError(f"{path}: device {name} has no {', '.join(missing)}")
    return found


def device_area(kind, name, rest, path):
    """Area of one listed device in um^2 and its transistor count."""
    tokens = rest.split()
    models = [token.split(":", 1)[1] for token in tokens if ":" in token]
    if kind == "n":
        if not models:
            raise DatasheetError(f"{path}: device {name} names no model")
        model = models[0]
        if model.endswith("mos_psp"):
            found = parameters(rest, path, name, ("w", "l"))
            count = found.get("mult", 1.0)
            return found["w"] * found["l"] * count * 1e12, count
        if model.endswith("res_rppd"):
            found = parameters(rest, path, name, ("w", "l"))
            return found["w"] * found["l"] * found.get("m", 1.0) * 1e12, 0.0
        raise DatasheetError(f"{path}: no area rule for device {name} of model {model}")
    # The listing gives the MIM capacitor's plate and the ESD diodes' well in um, not in metres.
    if kind == "c" and "cmim_core" in tokens:
        found = parameters(rest, path, name, ("w", "l"))
        return found["w"] * found["l"] * found.get("m", 1.0), 0.0
    if kind == "d":
        if "dsub_2kv_mod" in tokens:
            found = parameters(rest, path, name, ("area",))
            return found["area"] * found.get("m", 1.0), 0.0
        if not {"diodevdd_mod", "diodevss_mod"} & set(tokens):
            raise DatasheetError(f"{path}: no area rule for diode {name}")
    return 0.0, 0.0


def lane_blocks(deck):
    """Top-level instances of the lane deck whose block is part of the slice."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise DatasheetError(f"{deck}: {error}") from error
    blocks = {}
    for line in text.splitlines():
        match = INSTANCE_LINE.match(line.strip())
        if match:
            words = [word for word in match.group(2).split() if "=" not in word]
            if words and words[-1] in BLOCK_NAMES:
                blocks["x" + match.group(1).lower()] = words[-1]
    missing = [name for name in BLOCK_NAMES if name not in blocks.values()]
    if missing:
        raise DatasheetError(f"{deck}: no instance of {', '.join(missing)}")
    return blocks


def block_areas(listing, deck):
    """Device area and transistors of each slice block and of the drawn leaf, one instance each."""
    blocks = lane_blocks(deck)
    totals = {instance: [0.0, 0.0] for instance in blocks}
    leaf = [0.0, 0.0]
    try:
        lines = Path(listing).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{listing}: {error}") from error
    for line in lines:
        match = DEVICE_LINE.match(line)
        if not match:
            continue
        kind, name, rest = match.groups()
        instance = name.split(".", 1)[0]
        if instance not in blocks:
            continue
        area, count = device_area(kind, name, rest, listing)
        inside_leaf = blocks[instance] == "strobe_path" and name.startswith(f"{instance}.{LEAF_PATH}.")
        target = leaf if inside_leaf else totals[instance]
        target[0] += area
        target[1] += count
    if leaf[1] == 0:
        raise DatasheetError(f"{listing}: no transistor of {LEAF} under {LEAF_PATH}")
    areas = {}
    for instance, block in blocks.items():
        if totals[instance][1] == 0:
            raise DatasheetError(f"{listing}: no transistor of {block} instance {instance}")
        if block in areas and any(abs(a - b) > 1e-6 * max(a, b) for a, b in zip(areas[block], totals[instance])):
            raise DatasheetError(f"{listing}: the instances of {block} differ in device area")
        areas[block] = tuple(totals[instance])
    return areas, tuple(leaf)


def drawn_area(folder):
    path = Path(folder) / "report.json"
    try:
        figures = json.loads(path.read_text())["figures"]
        area = float(figures[LEAF_AREA])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no {LEAF_AREA} ({error})") from error
    if not area > 0:
        raise DatasheetError(f"{path}: {LEAF_AREA} = {area:g}")
    return area


def area_table(run, layout_folder):
    say(f"reading {Path(layout_folder) / 'report.json'}")
    drawn = drawn_area(layout_folder)
    where = run.folder / "spec" / "lane_long" / SINGLE_CORNER / "lane"
    say(f"reading {where / 'devices.txt'}")
    areas, (leaf_devices, leaf_transistors) = block_areas(where / "devices.txt", where / "lane.sp")
    overhead = (drawn - leaf_devices) / leaf_transistors
    listing = f"{run.title} ``lane_long`` at {SINGLE_CORNER}, device listing"

    def estimate(devices, transistors):
        return devices + transistors * overhead

    def basis(devices, transistors):
        return (f"estimate, {number_text(devices, 1)} um2 of devices and {number_text(transistors, 0)} "
                f"transistors at {number_text(overhead, 2)} um2 each")

    table = [[f"DQS45 delay pair and replica ({LEAF}), drawn", number_text(drawn, 1),
              f"drawn, {number_text(leaf_transistors, 0)} transistors on {number_text(leaf_devices, 1)} um2 "
              "of gate", f"{run.title} ``{LEAF_AREA}``"]]
    if (run.folder / "spec" / LOGIC_AREA.bench).is_dir():
        logic = value(run, LOGIC_AREA, "long", SINGLE_CORNER)
        cells = value(run, LOGIC_CELLS, "long", SINGLE_CORNER)
        synth = value(run, LOGIC_SYNTH, "long", SINGLE_CORNER)
        table.append([LOGIC_AREA.label, number_text(logic.number, 1),
                      f"{logic.source}, {number_text(cells.number, 0)} cells, fill cells left out "
                      f"({number_text(synth.number, 0)} after synthesis)", logic.run])
    else:
        table.append([LOGIC_AREA.label, "not run", "routed standard cells", "not run"])
    names = {"tx_slice": "Transmit slice (tx_slice), each",
             "rx_slice": "Receive slice (rx_slice), each pin",
             "strobe_path": f"Strobe path (strobe_path) without {LEAF}"}
    for block, label in names.items():
        devices, transistors = areas[block]
        table.append([label, number_text(estimate(devices, transistors), 1), basis(devices, transistors), listing])
    transmitters = PINS + STROBE_TRANSMITTERS
    total = (transmitters * estimate(*areas["tx_slice"]) + PINS * estimate(*areas["rx_slice"])
             + estimate(*areas["strobe_path"]) + drawn)
    table.append([f"{transmitters} tx_slice, {PINS} rx_slice, the strobe path and {LEAF}",
                  number_text(total, 1), "estimate, from the rows above, logic left out", listing])
    return list_table("Area", ["Part", "Area (um2)", "How it is found", "Run"], table), overhead


# Whole file
def generate(run_folder, commit, command, weak_folder=None, layout_folder=None, config=CONFIG,
             weak_commit=None):
    for name, value in (("commit", commit), ("weak-code commit", weak_commit)):
        if value is not None and not COMMIT.match(value):
            raise DatasheetError(f"{name} {value!r} is not a hexadecimal hash")
    if weak_folder and weak_commit is None:
        raise DatasheetError("a weak-code run needs the commit it was made from")
    main = Run(run_folder, "sign-off", "strong", required=True)
    weak = Run(weak_folder, "weak-code run", "weak", required=False, names=WEAK_BENCHES) if weak_folder else None
    runs = {"strong": main, "weak": weak}
    layout_folder = Path(layout_folder) if layout_folder else main.folder.parent / "dqs45"
    rows = limit_rows(config)
    try:
        verdict = json.loads((main.folder / "report.json").read_text())["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{main.folder / 'report.json'}: no verdict ({error})") from error

    if weak_folder:
        weak_text = (f"The weak code's lane and model figures come from the run in ``{weak_folder}``, made "
                     f"from commit {weak_commit}.")
    else:
        weak_text = "No run of the weak code was given, so its lane and model figures read not run."
    provenance = [
        f"These tables are generated by ``{command}`` from the sign-off run in ``{run_folder}`` (verdict "
        f"{verdict}), made from commit {commit}. {weak_text} Each row names the netlist or model of its "
        "figures and the bench of the run that made them.",
        "",
    ]
    lane = lane_tables(runs, rows)
    model = model_table(runs, rows)
    blocks = block_table(main, rows)
    training = training_table(main)
    area, _ = area_table(main, layout_folder)
    header = [
        ".. Generated by doc/datasheet.py. Do not edit by hand.",
        f".. Command: {command}",
        f".. Sign-off run: {run_folder}, commit {commit}, verdict {verdict}",
        f".. Weak-code run: {f'{weak_folder}, commit {weak_commit}' if weak_folder else 'none'}",
        f".. DQS45 layout run: {layout_folder}",
        "",
    ]
    lines = (header + part("provenance", provenance) + part("training", training) + part("lane", lane)
             + part("model", model) + part("blocks", blocks) + part("area", area))
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet.py",
                                     description="Write the datasheet's results tables from a sign-off run.")
    parser.add_argument("--run", required=True, help="sign-off run folder, for example build/signoff/lane")
    parser.add_argument("--commit", required=True, help="commit that the run was made from")
    parser.add_argument("--out", required=True, help="reStructuredText file to write")
    parser.add_argument("--weak-run", help="run folder of the lanes on the weak code")
    parser.add_argument("--weak-commit", help="commit that the weak-code run was made from")
    parser.add_argument("--layout-run", help="run folder of the drawn DQS45 leaf (default: dqs45 beside --run)")
    parser.add_argument("--config", default=str(CONFIG), help="sign-off configuration whose rows give the limits")
    arguments = parser.parse_args(argv)
    command = "python3 doc/datasheet.py " + " ".join(shlex.quote(word) for word in
                                                     (sys.argv[1:] if argv is None else argv))
    try:
        text = generate(arguments.run, arguments.commit, command, arguments.weak_run, arguments.layout_run,
                        arguments.config, arguments.weak_commit)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    say(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
