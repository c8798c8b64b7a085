# Vectors written by wrdata

import bisect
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


def load(path):
    """The path, the header's line number, its vector names in lower case, and the numbered, split lines after it."""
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
    return path, number, header, lines[1:]


def numbers(path, number, fields, width):
    """The numbers of one line, which must hold one for each column of the header."""
    if len(fields) != width:
        raise WaveError(f"{path}:{number}: {len(fields)} values on a line where the header names {width}")
    for field in fields:
        if not is_number(field):
            raise WaveError(f"{path}:{number}: {field!r} is not a number")
    return [float(field) for field in fields]


def read(path, names=()):
    """Read the time column and the named columns of a file from wrdata with wr_vecnames and wr_singlescale."""
    path, number, header, lines = load(path)
    if header[0] != "time":
        raise WaveError(f"{path}:{number}: the first column is {header[0]}, not time")
    if header.count("time") > 1:
        raise WaveError(f"{path}:{number}: more than one time column (wrdata needs set wr_singlescale)")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise WaveError(f"{path}:{number}: column {repeated[0]} is named twice")

    # read the samples
    rows = []
    for number, fields in lines:
        row = numbers(path, number, fields, len(header))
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


def from_columns(path, columns, names=()):
    """Waves from whole columns, such as the vectors of a raw file, under the same rules as read.

    The columns hold floats, time first, and each of them one value for every time."""
    columns = {name.lower(): list(values) for name, values in columns.items()}
    if "time" not in columns:
        raise WaveError(f"{path}: no time vector (vectors: {' '.join(columns)})")
    time = columns["time"]
    for name, values in columns.items():
        if len(values) != len(time):
            raise WaveError(f"{path}: {name} holds {len(values)} values and time {len(time)}")
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}: {name} holds a value that is not a finite number")

    # keep the later of two points at the same time, as read does
    kept = []
    for i, t in enumerate(time):
        if kept and t < time[kept[-1]]:
            raise WaveError(f"{path}: time goes back from {time[kept[-1]]:.9g} to {t:.9g} s")
        if kept and t == time[kept[-1]]:
            kept[-1] = i
        else:
            kept.append(i)
    if len(kept) < 2:
        raise WaveError(f"{path}: time does not increase ({len(kept)} distinct times)")
    waves = Waves(path, {name: [values[i] for i in kept] for name, values in columns.items()})
    for name in names:
        waves[name]
    return waves


class Spectrum(Waves):
    """Columns of an AC analysis, complex where wrdata wrote a vector's real and imaginary parts."""

    def __init__(self, path, columns, complex_names):
        super().__init__(path, columns)
        self.complex_names = complex_names

    def response(self, name):
        values = self[name]
        if name.lower() not in self.complex_names:
            raise WaveError(f"{self.path}: column {name} is real, and a response needs its real and imaginary parts")
        return values


def read_spectrum(path, names=()):
    """Read the frequency column and the named vectors of a file from wrdata after an AC analysis.

    wrdata writes a complex vector as two columns, its real and then its imaginary part,
    and heads both with the vector's name."""
    path, number, header, lines = load(path)
    if header[0] != "frequency":
        raise WaveError(f"{path}:{number}: the first column is {header[0]}, not frequency")
    if header.count("frequency") > 1:
        raise WaveError(f"{path}:{number}: more than one frequency column (wrdata needs set wr_singlescale)")

    # pair the columns that repeat a name
    vectors = []
    i = 1
    while i < len(header):
        width = 2 if i + 1 < len(header) and header[i + 1] == header[i] else 1
        vectors.append((header[i], i, width))
        i += width
    named = [name for name, _, _ in vectors]
    repeated = sorted({name for name in named if named.count(name) > 1})
    if repeated:
        raise WaveError(f"{path}:{number}: column {repeated[0]} is named again apart from its pair")

    # read the samples, each frequency above the last
    rows = []
    for number, fields in lines:
        row = numbers(path, number, fields, len(header))
        if rows and row[0] <= rows[-1][0]:
            raise WaveError(f"{path}:{number}: frequency does not increase, from {rows[-1][0]:.9g} "
                            f"to {row[0]:.9g} Hz")
        rows.append(row)
    if len(rows) < 2:
        raise WaveError(f"{path}: too few points: {len(rows)} frequencies in the file, and a response needs two "
                        "or more")

    columns = {"frequency": [row[0] for row in rows]}
    for name, i, width in vectors:
        columns[name] = [complex(row[i], row[i + 1]) if width == 2 else row[i] for row in rows]
    spectrum = Spectrum(path, columns, {name for name, _, width in vectors if width == 2})
    for name in names:
        spectrum.response(name)
    return spectrum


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


# A phase's end is read this long before its last sample at 90 % of its high level, because that
# sample already lies on the falling edge, whose kick moves the integrator's nodes by a fraction of
# a mV differentially and by a few mV in common mode.
EDGE_GUARD_S = 0.5e-9


def guarded(waves, name, index, guard=EDGE_GUARD_S):
    """The sample guard before index, which must still find the phase at 90 % of its high level."""
    time, values = waves["time"], waves[name]
    found = bisect.bisect_right(time, time[index] - guard) - 1
    if found < 0 or values[found] < 0.9 * level(waves, name):
        raise PhaseError(f"{waves.path}: no sample of {name} at its high level {guard * 1e9:g} ns before "
                         f"the end at {time[index] * 1e9:.3f} ns")
    return found


def phase_ends(waves, name, guard=0.0):
    """Indices of the samples that end each whole high interval of a phase, guard before its edge."""
    time, values = waves["time"], waves[name]
    high = level(waves, name)
    found = []
    for span in high_intervals(time, values, high / 2):
        if span.fall is None:
            continue
        end = last_high_sample(values, span, high)
        if end is not None:
            found.append(guarded(waves, name, end, guard) if guard else end)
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
