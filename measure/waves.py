"""Lane waveform files"""

import re

import numpy as np

from . import MeasureError

_BRANCH = re.compile(r"^(.+)#branch$")
_VOLTAGE = re.compile(r"^v\(([^,()]+)\)$")


def canonical_name(name):
    """Spell a vector name the one way used as a key."""
    name = name.strip().lower()
    branch = _BRANCH.match(name)
    if branch:
        return f"i({branch.group(1)})"
    voltage = _VOLTAGE.match(name)
    if voltage:
        return voltage.group(1)
    return name


class Waves:
    """Named columns of one wrdata file, all on its time axis."""

    def __init__(self, path, columns):
        self.path = str(path)
        self.columns = columns
        self.time = columns["time"]

    def __contains__(self, name):
        return canonical_name(name) in self.columns

    def __getitem__(self, name):
        key = canonical_name(name)
        if key not in self.columns:
            names = ", ".join(self.columns)
            raise MeasureError(f"{self.path}: no column {name!r} (columns are {names})")
        return self.columns[key]

    def current(self, source):
        """Branch current of a voltage source, by either ngspice spelling."""
        key = canonical_name(source)
        if not key.startswith("i("):
            key = f"i({key})"
        return self[key]

    def at(self, name, times):
        return np.interp(times, self.time, self[name])


def window_mean(time, values, start, end):
    """Mean of a sampled signal over [start, end], on its own uneven grid with interpolated ends."""
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(end, time, values)]))
    return float(np.trapezoid(samples, grid)) / (end - start)


def read_waves(path, required=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read waveform file {path}: {error.strerror}") from None

    # Find the header line
    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: waveform file is empty")
    header_number, header = numbered[0]
    names = [canonical_name(name) for name in header.split()]
    if names[0] != "time":
        raise MeasureError(
            f"{path}:{header_number}: first line must name the columns, starting with time "
            f"(found {header.split()[0]!r})")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: column named more than once: {', '.join(repeated)}")

    # Parse the rows
    body = [line for _, line in numbered[1:]]
    if not body:
        raise MeasureError(f"{path}: no data rows after the header")
    try:
        data = np.loadtxt(body, dtype=float, comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(names):
        _find_bad_row(path, numbered[1:], len(names))
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasureError(f"{path}:{numbered[row + 1][0]}: value is not finite")

    # Check the time axis
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(
            f"{path}:{numbered[row + 1][0]}: time does not increase "
            f"({data[row - 1, 0]:.6g} then {data[row, 0]:.6g})")

    waves = Waves(path, {name: data[:, index] for index, name in enumerate(names)})
    for name in required:
        waves[name]
    return waves


def _find_bad_row(path, numbered, width):
    """Raise on the first row that does not parse, with its line number."""
    for number, line in numbered:
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(
                f"{path}:{number}: row has {len(fields)} values but the header names {width}")
        for field in fields:
            if not _is_number(field):
                raise MeasureError(f"{path}:{number}: cannot read {field!r} as a number")
    raise MeasureError(f"{path}: rows do not parse")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(time, values, level, direction):
    """Times where values cross level, linearly interpolated between points."""
    if direction not in ("rising", "falling", "either"):
        raise MeasureError(f"unknown crossing direction {direction!r}")
    time = np.asarray(time, dtype=float)
    offset = np.asarray(values, dtype=float) - level
    high = offset >= 0

    # Pick the intervals that change side
    rising = ~high[:-1] & high[1:]
    falling = high[:-1] & ~high[1:]
    if direction == "rising":
        chosen = rising
    elif direction == "falling":
        chosen = falling
    else:
        chosen = rising | falling
    index = np.flatnonzero(chosen)

    # Interpolate inside each interval
    before = offset[index]
    after = offset[index + 1]
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(waves, name, level, direction, start=None, stop=None):
    """Crossings of one column, kept inside an optional window."""
    times = crossings(waves.time, waves[name], level, direction)
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def run_figures(path, names):
    """Figures printed once each as name = number in a bench's log."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    found = {}
    for name in names:
        values = [line.split("=", 1)[1].strip() for line in lines
                  if re.match(rf"^\s*{re.escape(name)}\s*=", line)]
        if len(values) != 1:
            raise MeasureError(f"{path} prints {name} {len(values)} times, not once")
        if not _is_number(values[0]) or not np.isfinite(float(values[0])):
            raise MeasureError(f"{path}: {name} = {values[0]} is not a number")
        found[name] = float(values[0])
    return found
