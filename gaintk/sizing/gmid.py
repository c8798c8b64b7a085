# gm/ID look-up

import math
import zipfile
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

FOLDER = Path("build/luts")
AXES = ("l", "vgs", "vds", "vsb")
UNITS = {"l": "um", "vgs": "V", "vds": "V", "vsb": "V"}
QUANTITIES = ("id_w", "gm_id", "gds_id", "cgg_w", "ft", "vth")
REQUIRED = QUANTITIES[:-1]
TEXT = ("device", "corner", "process", "command", "kit")
NUMBERS = ("vdd", "temp", "W")

# Interpolate these on a log scale because they grow exponentially with VGS below threshold.
LOG = ("id_w", "ft")

# Accept a point this close outside an axis as its end value, so that 1.8 read back from a file is inside.
EDGE = 1e-9


class TableError(ValueError):
    pass


def table_name(device, corner):
    return f"{device}_{corner}.npz"


def table_path(device, corner, folder=FOLDER):
    path = Path(folder) / table_name(device, corner)
    if not path.is_file():
        raise TableError(f"no table for {device} at {corner} in {folder} ({path.name}): run `make luts`")
    return path


def load_table(device, corner, folder=FOLDER):
    table = Table.load(table_path(device, corner, folder))
    if (table.device, table.corner) != (device, corner):
        raise TableError(f"{table.source} holds {table.device} at {table.corner}, not {device} at {corner}")
    return table


@dataclass(frozen=True)
class Sizing:
    vgs: float          # V, magnitude
    id_per_w: float     # A/um
    width: float        # um, current / id_per_w
    fingers: int        # fingers of the table's W, rounded up
    gm: float           # S
    gds: float          # S
    cgg: float          # F, of the width above
    ft: float           # Hz, gm / (2 pi cgg)


class Table:
    """Operating points of one device at one corner on a grid of L, VGS, VDS and VSB."""

    def __init__(self, arrays, source="table"):
        self.source = source
        self.metadata = self._metadata(arrays)
        self.axes = {name: self._axis(arrays, name) for name in AXES}
        shape = tuple(len(self.axes[name]) for name in AXES)

        # check quantities
        self.values = {}
        for name in QUANTITIES:
            if name not in arrays:
                if name in REQUIRED:
                    raise TableError(f"{source}: array {name} is missing")
                continue
            values = np.asarray(arrays[name])
            if values.shape != shape:
                raise TableError(f"{source}: array {name} has shape {values.shape}, the axes give {shape}")
            if not np.issubdtype(values.dtype, np.floating):
                raise TableError(f"{source}: array {name} is not floating point")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{source}: array {name} holds {np.count_nonzero(~np.isfinite(values))} values that are NaN or infinite")
            if name in LOG and not np.all(values > 0):
                raise TableError(f"{source}: array {name} holds values that are not positive")
            self.values[name] = values

        # build interpolators
        grid = tuple(self.axes[name] for name in AXES)
        self._interpolators = {
            name: RegularGridInterpolator(grid, np.log(values) if name in LOG else values,
                                          method="linear", bounds_error=True)
            for name, values in self.values.items()
        }

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such table")
        try:
            with np.load(path, allow_pickle=False) as data:
                arrays = {name: data[name] for name in data.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
            raise TableError(f"{path.name}: not a readable table ({error})") from None
        return cls(arrays, source=path.name)

    def _metadata(self, arrays):
        found = {}
        for name in TEXT + NUMBERS:
            if name not in arrays:
                raise TableError(f"{self.source}: metadata {name} is missing")
            value = np.asarray(arrays[name])
            if value.shape != ():
                raise TableError(f"{self.source}: metadata {name} is not a single value")
            if name in TEXT:
                if value.dtype.kind != "U" or not str(value):
                    raise TableError(f"{self.source}: metadata {name} is not a text")
                found[name] = str(value)
            else:
                if value.dtype.kind not in "fi" or not np.isfinite(value):
                    raise TableError(f"{self.source}: metadata {name} is not a number")
                found[name] = float(value)
        if found["W"] <= 0:
            raise TableError(f"{self.source}: metadata W is not positive")
        return found

    def _axis(self, arrays, name):
        if name not in arrays:
            raise TableError(f"{self.source}: axis {name} is missing")
        axis = np.asarray(arrays[name])
        if axis.ndim != 1 or len(axis) < 2 or axis.dtype.kind not in "fi":
            raise TableError(f"{self.source}: axis {name} is not a list of two or more numbers")
        axis = axis.astype(float)
        if not np.all(np.isfinite(axis)):
            raise TableError(f"{self.source}: axis {name} holds NaN or infinite values")
        if not np.all(np.diff(axis) > 0):
            raise TableError(f"{self.source}: axis {name} is not strictly increasing")
        return axis

    @property
    def device(self):
        return self.metadata["device"]

    @property
    def corner(self):
        return self.metadata["corner"]

    @property
    def W(self):
        return self.metadata["W"]

    def _inside(self, name, value):
        axis = self.axes[name]
        value = float(value)
        low, high = axis[0], axis[-1]
        if not (low - EDGE <= value <= high + EDGE):
            raise TableError(f"{name} = {value:g} {UNITS[name]} is outside {self.source} "
                             f"({low:g} to {high:g} {UNITS[name]})")
        return min(max(value, low), high)

    def _interpolator(self, quantity):
        if quantity not in self._interpolators:
            raise TableError(f"{self.source} holds no quantity {quantity}")
        return self._interpolators[quantity]

    def at(self, quantity, l, vgs, vds, vsb=0.0):
        """Interpolate a quantity at one point, refusing any point outside the table."""
        point = [self._inside(name, value) for name, value in zip(AXES, (l, vgs, vds, vsb))]
        value = float(self._interpolator(quantity)([point])[0])
        return math.exp(value) if quantity in LOG else value

    def vgs_for_gmid(self, gm_id, l, vds, vsb=0.0):
        """VGS above the gm/ID peak at which the interpolated gm/ID equals gm_id.

        The gm/ID of pfet_01v8 rises again above threshold on some curves, so a value that
        the curve meets more than once above its peak is refused rather than guessed."""
        l, vds, vsb = self._inside("l", l), self._inside("vds", vds), self._inside("vsb", vsb)
        vgs = self.axes["vgs"]
        points = np.column_stack([np.full(len(vgs), l), vgs, np.full(len(vgs), vds), np.full(len(vgs), vsb)])
        curve = self._interpolator("gm_id")(points)
        where = f"L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V"

        # keep the branch from the peak up
        peak = int(np.argmax(curve))
        branch, branch_vgs = curve[peak:], vgs[peak:]
        if not branch.min() <= gm_id <= branch[0]:
            raise TableError(f"gm/ID = {gm_id:g} /V is outside the {branch.min():.4g} to {branch[0]:.4g} /V "
                             f"that {self.source} holds above the peak at {where}")

        # solve every straight segment that reaches the value
        solutions = []
        for k in range(len(branch) - 1):
            upper, lower = branch[k], branch[k + 1]
            if not min(upper, lower) <= gm_id <= max(upper, lower):
                continue
            if upper == lower:
                solutions += [branch_vgs[k], branch_vgs[k + 1]]
            else:
                fraction = (upper - gm_id) / (upper - lower)
                solutions.append(branch_vgs[k] + fraction * (branch_vgs[k + 1] - branch_vgs[k]))
        solutions.sort()
        distinct = [v for i, v in enumerate(solutions) if i == 0 or v - solutions[i - 1] > 1e-9]
        if len(distinct) != 1:
            found = ", ".join(f"{v:.4g}" for v in distinct)
            raise TableError(f"gm/ID = {gm_id:g} /V is reached {len(distinct)} times above the peak "
                             f"at {where} in {self.source} (VGS = {found} V)")
        return float(distinct[0])

    def size(self, gm_id, l, vds, current, vsb=0.0):
        """Bias and width of a device that carries current at gm_id.

        The width is the exact one, and the figures belong to it. Fingers are rounded up,
        so a device drawn with them runs at a slightly higher gm/ID."""
        if not current > 0:
            raise TableError(f"current must be positive, not {current:g} A")
        vgs = self.vgs_for_gmid(gm_id, l, vds, vsb)
        id_per_w = self.at("id_w", l, vgs, vds, vsb)
        width = current / id_per_w
        gm = gm_id * current
        cgg = self.at("cgg_w", l, vgs, vds, vsb) * width
        return Sizing(
            vgs=vgs,
            id_per_w=id_per_w,
            width=width,
            fingers=max(1, math.ceil(width / self.W - 1e-9)),
            gm=gm,
            gds=self.at("gds_id", l, vgs, vds, vsb) * current,
            cgg=cgg,
            ft=gm / (2 * math.pi * cgg),
        )
