# Vectors written by wrdata

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path


class WaveError(ValueError):
    """The file is missing or cannot be read as wrdata's named columns."""


class PhaseError(ValueError):
    """The file reads, but its waveforms break a rule of the measurement."""


@dataclass
class Interval:
    """Samples first to last lie at or above the threshold; rise and fall are None where the file cuts the interval."""
    first: int
    last: int
    rise: float | None
    fall: float | None


class Waves:
    def __init__(self, path, columns):
        self.path = Path(path)
        self.columns = columns

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise WaveError(f"{self.path}: no column {name} (columns: {' '.join(self.columns)})") from None


def locate(argument, name):
    """The file named on the command line, NAME.txt in a folder named there, or NAME.txt in $SIGNOFF_DIR."""
    if argument:
        path = Path(argument)
        return path / f"{name}.txt" if path.is_dir() else path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError(f"name a file or a folder, or set SIGNOFF_DIR to the run's folder holding {name}.txt")
    return Path(folder) / f"{name}.txt"


def read(path, names=()):
    """Read the time column and the named columns of a file from wrdata with wr_vecnames and wr_singlescale."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"{path}: cannot read: {error}") from None

    # read the header of vector names
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveError(f"{path}: the file is empty")
    number, header = lines[0]
    header = [name.lower() for name in header]
    if any(is_number(name) for name in header):
        raise WaveError(f"{path}:{number}: no header of vector names (wrdata needs set wr_vecnames)")
    if header[0] != "time":
        raise WaveError(f"{path}:{number}: the first column is {header[0]}, not time")
    if header.count("time") > 1:
        raise WaveError(f"{path}:{number}: more than one time column (wrdata needs set wr_singlescale)")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise WaveError(f"{path}:{number}: column {repeated[0]} is named twice")

    # read the samples
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise WaveError(f"{path}:{number}: {len(fields)} values on a line where the header names {len(header)}")
        row = []
        for field in fields:
            if not is_number(field):
                raise WaveError(f"{path}:{number}: {field!r} is not a number")
            row.append(float(field))
        if rows and row[0] < rows[-1][1][0]:
            raise WaveError(f"{path}:{number}: time goes back from {rows[-1][1][0]:.9g} to {row[0]:.9g} s")

        # Keep the later of two rows that print the same time. wrdata prints nine digits,
        # and ngspice cuts its step far below that around an event of a digital model.
        if rows and row[0] == rows[-1][1][0]:
            rows[-1] = (number, row)
        else:
            rows.append((number, row))
    if not rows:
        raise WaveError(f"{path}: the file holds a header but no samples")
    if len(rows) < 2:
        raise WaveError(f"{path}: time does not increase (one distinct time in the file)")

    columns = {name: [row[i] for _, row in rows] for i, name in enumerate(header)}
    waves = Waves(path, columns)
    for name in names:
        waves[name]
    return waves


def is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def crossing(t0, v0, t1, v1, level):
    """Time at which the line from (t0, v0) to (t1, v1) reaches level."""
    if v1 == v0:
        return t1
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def value_at(time, values, t):
    """Linear interpolation of values at time t, inside the file."""
    for i in range(1, len(time)):
        if time[i] >= t:
            return values[i - 1] + (values[i] - values[i - 1]) * (t - time[i - 1]) / (time[i] - time[i - 1])
    return values[-1]


def high_intervals(time, values, threshold):
    """Runs of samples at or above the threshold, with their interpolated edges."""
    found = []
    first = None
    for i, value in enumerate(values):
        if value >= threshold and first is None:
            first = i
        elif value < threshold and first is not None:
            found.append(interval(time, values, threshold, first, i - 1))
            first = None
    if first is not None:
        found.append(interval(time, values, threshold, first, len(values) - 1))
    return found


def interval(time, values, threshold, first, last):
    rise = crossing(time[first - 1], values[first - 1], time[first], values[first], threshold) if first > 0 else None
    fall = None
    if last < len(values) - 1:
        fall = crossing(time[last], values[last], time[last + 1], values[last + 1], threshold)
    return Interval(first, last, rise, fall)


def level(waves, name):
    """High level of a phase, its largest value, which must be positive."""
    high = max(waves[name])
    if high <= 0:
        raise PhaseError(f"{waves.path}: {name} never goes high (its largest value is {high:.6g} V)")
    return high


def last_high_sample(values, span, high):
    """Last sample of an interval at which the phase is still at 90 % or more of its high level."""
    for i in range(span.last, span.first - 1, -1):
        if values[i] >= 0.9 * high:
            return i
    return None


def phase_ends(waves, name):
    """Indices of the samples that end each whole high interval of a phase."""
    time, values = waves["time"], waves[name]
    high = level(waves, name)
    found = []
    for span in high_intervals(time, values, high / 2):
        if span.fall is None:
            continue
        end = last_high_sample(values, span, high)
        if end is not None:
            found.append(end)
    return found


def report(name, path, columns, measure):
    """Read NAME.txt, print the figures that measure returns, and give the exit status."""
    try:
        figures = measure(read(locate(path, name), columns))
    except WaveError as error:
        print(f"{name}: cannot read: {error}", file=sys.stderr)
        return 2
    except PhaseError as error:
        print(f"{name}: FAIL {error}", file=sys.stderr)
        return 1
    for figure, text in figures.items():
        print(f"{figure} = {text}")
    return 0
