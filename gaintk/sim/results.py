# Results of a simulation run

import csv
import math
import os
import statistics
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from gaintk.sim.runner import NOMINAL, Result
from gaintk.sim.waves import is_number

COLUMNS = ("corner", "sample", "seed", "bench", "figure", "value", "failure")


class ResultsError(ValueError):
    """A results file that is missing or does not read."""


def lines(results):
    """A line for each corner, sample, bench and figure, and one line for each failed sample."""
    found = []
    for result in results:
        if result.failure:
            found.append((result.corner, result.sample, result.seed, result.bench, "", "", result.failure))
            continue
        for name, value in sorted(result.figures.items()):
            found.append((result.corner, result.sample, result.seed, result.bench, name, f"{value:.10g}", ""))
    return sorted(found, key=lambda line: (line[0], line[3], sample_key(line[1]), line[4]))


def sample_key(label):
    return -1 if label == NOMINAL else int(label)


def write(path, results):
    """Write the file whole, through a temporary file in its folder, or leave it as it was."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(COLUMNS)
            writer.writerows(lines(results))
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def read(path):
    """The results of a file, one per corner, sample and bench."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ResultsError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ResultsError(f"{path}: cannot read: {error}") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise ResultsError(f"{path}:1: the header must read {','.join(COLUMNS)}")

    found = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise ResultsError(f"{path}:{number}: {len(row)} fields, not {len(COLUMNS)}")
        corner, sample, seed, bench, figure, value, failure = row
        if not corner or not bench or not (sample == NOMINAL or sample.isdigit()):
            raise ResultsError(f"{path}:{number}: a line without its corner, bench or sample: {','.join(row)}")
        result = found.setdefault((corner, sample, bench), Result(corner, sample, seed, bench))
        if failure:
            if figure or value or result.figures:
                raise ResultsError(f"{path}:{number}: a failed sample that also holds a figure")
            result.failure = failure
            continue
        if result.failure:
            raise ResultsError(f"{path}:{number}: a figure of a sample that failed")
        if not figure or not is_number(value):
            raise ResultsError(f"{path}:{number}: figure {figure!r} with value {value!r}, which is not a number")
        if figure in result.figures:
            raise ResultsError(f"{path}:{number}: {bench}.{figure} given twice for {corner} sample {sample}")
        result.figures[figure] = float(value)
    if not found:
        raise ResultsError(f"{path}: no result")
    return list(found.values())


# statistics

@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    least: float | None = None
    most: float | None = None
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def key(self):
        return self.figure.split(".", 1)[1]

    def outside(self, value):
        return (self.least is not None and value < self.least) or (self.most is not None and value > self.most)

    def limit(self):
        parts = []
        if self.least is not None:
            parts.append(f">= {self.least:g}")
        if self.most is not None:
            parts.append(f"<= {self.most:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")


@dataclass
class Spread:
    row: Row
    corner: str
    nominal: float | None = None
    samples: dict = field(default_factory=dict)
    failed: list = field(default_factory=list)

    @property
    def values(self):
        return ([self.nominal] if self.nominal is not None else []) + list(self.samples.values())

    @property
    def least(self):
        return min(self.values) if self.values else None

    @property
    def most(self):
        return max(self.values) if self.values else None

    @property
    def mean(self):
        return statistics.fmean(self.samples.values()) if self.samples else None

    @property
    def sigma(self):
        return statistics.stdev(self.samples.values()) if len(self.samples) > 1 else None

    @property
    def worst(self):
        """The sample on the limit's far side: the largest under a maximum, the smallest under a minimum."""
        if not self.samples:
            return None
        items = sorted(self.samples.items(), key=lambda item: sample_key(item[0]))
        if self.row.most is not None or self.row.least is None:
            return max(items, key=lambda item: item[1])
        return min(items, key=lambda item: item[1])

    @property
    def outside(self):
        return sum(self.row.outside(value) for value in self.values)


def spreads(results, row, corners):
    """The row's spread at each corner, in the order given."""
    found = {corner: Spread(row, corner) for corner in corners}
    for result in results:
        if result.bench != row.bench or result.corner not in found:
            continue
        spread = found[result.corner]
        if result.failure:
            spread.failed.append(result.sample)
            continue
        if row.key not in result.figures:
            spread.failed.append(result.sample)
            continue
        value = result.figures[row.key]
        if not math.isfinite(value):
            spread.failed.append(result.sample)
        elif result.sample == NOMINAL:
            spread.nominal = value
        else:
            spread.samples[result.sample] = value
    return [found[corner] for corner in corners]
