# gm/ID tables from ngspice

import argparse
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gaintk.pdk import sky130
from gaintk.sizing.gmid import QUANTITIES, Table, TableError, table_name

FINGER_W = 5.0
DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
LENGTHS = (0.15, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 4)
VECTORS = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vth")
JOBS = 3
TIMEOUT = 900           # s for one ngspice run; a run takes about 10 s
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
SLICE_README = ("These tables were written by `python -m gaintk.sizing.sweep --slice` "
                "(nfet_01v8_lvt at tt and ss on a coarse grid) for the tests.\n")


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float


CORNERS = {corner.name: corner for corner in (
    Corner("tt", 1.80, 27), Corner("ss", 1.71, 85), Corner("ff", 1.89, -40),
    Corner("sf", 1.80, 27), Corner("fs", 1.80, 27),
)}


@dataclass(frozen=True)
class Sweep:
    start: float
    stop: float
    step: float

    def values(self):
        count = round((self.stop - self.start) / self.step) + 1
        return np.round(self.start + self.step * np.arange(count), 9)


@dataclass(frozen=True)
class Grid:
    devices: tuple
    corners: tuple
    lengths: tuple
    vgs: Sweep
    vds: Sweep
    vsb: tuple

    def lengths_of(self, device):
        lengths = [l for l in self.lengths if sky130.in_bins(device, FINGER_W, l)]
        if len(lengths) < 2:
            raise SweepError(f"the kit's bins hold fewer than two of the lengths for {device}")
        return lengths


FULL = Grid(DEVICES, tuple(CORNERS), LENGTHS, Sweep(0, 1.8, 0.025), Sweep(0.05, 1.8, 0.05), (0, 0.2, 0.4, 0.6))
SLICE = Grid(("nfet_01v8_lvt",), ("tt", "ss"), (0.5, 1), Sweep(0, 1.8, 0.025), Sweep(0.1, 1.8, 0.1), (0, 0.2))


@dataclass(frozen=True)
class Run:
    device: str
    corner: Corner
    length: float
    grid: Grid

    @property
    def name(self):
        return f"{self.device}_{self.corner.name}_l{self.length:g}".replace(".", "p")

    @property
    def sign(self):
        return 1 if sky130.DEVICES[self.device].polarity == "n" else -1

    @property
    def vectors(self):
        internal = f"@m.xm.msky130_fd_pr__{self.device}"
        return ["v(g)", "v(d)"] + [f"{internal}[{name}]" for name in VECTORS]


def number(value):
    return f"{value + 0.0:g}"


def library():
    path = sky130.pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SweepError(f"the kit's combined model library is missing ({path})")
    return path


def kit_name(library_path):
    """The library's path from $PDK_ROOT, so that a table names no folder of one machine."""
    return "$PDK_ROOT/" + str(Path(library_path).relative_to(sky130.pdk_root().parent))


def deck(run, library_path):
    """One device with its terminals on sources, swept in VGS and VDS once for each VSB."""
    s = run.sign
    vgs, vds = run.grid.vgs, run.grid.vds
    sweep = (f"dc VG {number(s * vgs.start)} {number(s * vgs.stop)} {number(s * vgs.step)} "
             f"VD {number(s * vds.start)} {number(s * vds.stop)} {number(s * vds.step)}")
    vectors = " ".join(run.vectors)
    lines = [
        f"* {run.device} at {run.corner.name}, W = {number(FINGER_W)} um, L = {number(run.length)} um",
        f".lib {library_path} {run.corner.name}",
        f".temp {number(run.corner.temp)}",
        "",
        f"XM d g s b sky130_fd_pr__{run.device} w={number(FINGER_W)} l={number(run.length)} nf=1",
        "VG g 0 0",
        "VD d 0 0",
        "VS s 0 0",
        "VB b 0 0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"set vectors = ( {vectors} )",
        "save $vectors",
    ]
    for k, vsb in enumerate(run.grid.vsb):
        lines += ["", f"alter VB dc={number(-s * vsb)}", sweep, f"wrdata vsb{k}.txt $vectors"]
    lines += ["", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_log(text, run):
    """Refuse a log with an error, or with analyses at another temperature or of another count."""
    for line in text.splitlines():
        if re.search(r"\berror\b|\bfatal\b|aborted|too small|singular", line, re.I):
            raise SweepError(f"{run.name}: ngspice reported: {line.strip()}")
    temps = [float(t) for t in re.findall(r"^Doing analysis at TEMP = (\S+)", text, re.M)]
    if len(temps) != len(run.grid.vsb):
        raise SweepError(f"{run.name}: ngspice ran {len(temps)} analyses, not {len(run.grid.vsb)}")
    wrong = [t for t in temps if abs(t - run.corner.temp) > 1e-6]
    if wrong:
        raise SweepError(f"{run.name}: ngspice ran at {wrong[0]:g} C, not {run.corner.temp:g} C")


def read_data(path, names, rows):
    """Columns of a wrdata file, which must hold exactly the named vectors and rows."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: ngspice wrote no data")
    lines = path.read_text().splitlines()
    if not lines:
        raise SweepError(f"{path}: empty")
    header = lines[0].split()
    if header != ["v-sweep", *names]:
        missing = [name for name in names if name not in header]
        raise SweepError(f"{path}: vectors {', '.join(missing) or 'out of order'} not written, "
                         f"header reads {' '.join(header)}")
    values = []
    for number_, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}:{number_}: unparsed line: {line.strip()}") from None
        if len(row) != len(header) or not all(math.isfinite(v) for v in row):
            raise SweepError(f"{path}:{number_}: unparsed line: {line.strip()}")
        values.append(row)
    if len(values) != rows:
        raise SweepError(f"{path}: {len(values)} rows, the sweep has {rows}")
    data = np.array(values)
    return {name: data[:, i + 1] for i, name in enumerate(names)}


def quantities(columns, run):
    """Table quantities on (VGS, VDS) from one sweep's columns, checked against the grid."""
    vgs, vds = run.grid.vgs.values(), run.grid.vds.values()
    shape = (len(vds), len(vgs))

    # check the swept voltages
    gate = columns["v(g)"].reshape(shape)
    drain = columns["v(d)"].reshape(shape)
    if not (np.allclose(gate, run.sign * vgs[None, :], atol=1e-6, rtol=0)
            and np.allclose(drain, run.sign * vds[:, None], atol=1e-6, rtol=0)):
        raise SweepError(f"{run.name}: the swept voltages do not match the grid")

    # take the device's own vectors, VGS first
    internal = f"@m.xm.msky130_fd_pr__{run.device}"
    raw = {name: columns[f"{internal}[{name}]"].reshape(shape).T for name in VECTORS}
    current, gm = raw["id"], raw["gm"]
    if not np.all(current > 0):
        i, j = np.argwhere(~(current > 0))[0]
        raise SweepError(f"{run.name}: drain current {current[i, j]:g} A at VGS = {vgs[i]:g} V, "
                         f"VDS = {vds[j]:g} V is not positive")

    # add the overlap capacitances, which ngspice leaves out of the model's cgg
    gate_cap = raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]
    if not np.all(gate_cap > 0) or not np.all(gm > 0):
        raise SweepError(f"{run.name}: gm or the gate capacitance is not positive everywhere")

    return {
        "id_w": current / FINGER_W,
        "gm_id": gm / current,
        "gds_id": raw["gds"] / current,
        "cgg_w": gate_cap / FINGER_W,
        "ft": gm / (2 * math.pi * gate_cap),
        "vth": raw["vth"],
    }


def simulate(run, library_path, runs):
    """Run ngspice on one device and length in a folder of its own; return its quantities per VSB."""
    folder = Path(runs) / run.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck(run, library_path))

    # run with one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = folder / "ngspice.log"
    try:
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, env=environment, timeout=TIMEOUT)
    except FileNotFoundError:
        raise SweepError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SweepError(f"{run.name}: ngspice ran past {TIMEOUT} s, see {log}") from None
    if result.returncode != 0:
        raise SweepError(f"{run.name}: ngspice exited with {result.returncode}, see {log}")
    check_log(log.read_text(errors="replace"), run)

    # read each VSB
    rows = len(run.grid.vgs.values()) * len(run.grid.vds.values())
    return [quantities(read_data(folder / f"vsb{k}.txt", run.vectors, rows), run)
            for k in range(len(run.grid.vsb))]


def assemble(results, device, corner, grid, lengths, library_path, command):
    """Arrays of one device and corner, with axes and metadata, as written to its file."""
    arrays = {
        "l": np.array(lengths, dtype=float),
        "vgs": grid.vgs.values(),
        "vds": grid.vds.values(),
        "vsb": np.array(grid.vsb, dtype=float),
    }
    for name in QUANTITIES:
        arrays[name] = np.stack(
            [np.stack([per_vsb[name] for per_vsb in results[length]], axis=-1) for length in lengths]
        )
    arrays.update(
        device=np.array(device), corner=np.array(corner.name), process=np.array(sky130.pdk_root().name),
        vdd=np.array(corner.vdd), temp=np.array(float(corner.temp)), W=np.array(FINGER_W),
        command=np.array(command), kit=np.array(kit_name(library_path)),
    )
    return arrays


def write_table(arrays, path):
    """Write through a temporary file, so that a reader never sees half a table."""
    partial = path.with_name(f".{path.name}.partial")
    with partial.open("wb") as stream:
        np.savez_compressed(stream, **arrays)
    os.replace(partial, path)
    try:
        Table.load(path)
    except TableError as error:
        raise SweepError(f"the table just written does not load: {error}") from None


def build(grid, output, runs, jobs=JOBS, command="", log=print):
    """Sweep every device, corner and length of a grid and write one table per device and corner."""
    output, runs = Path(output), Path(runs)
    output.mkdir(parents=True, exist_ok=True)
    library_path = library()
    lengths = {device: grid.lengths_of(device) for device in grid.devices}
    todo = [Run(device, CORNERS[corner], length, grid)
            for corner in grid.corners for device in grid.devices for length in lengths[device]]
    results = {}
    written = []
    start = time.monotonic()

    # run the sweeps, writing each table as soon as its lengths are in
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, run, library_path, runs): run for run in todo}
        try:
            for done, future in enumerate(as_completed(futures), start=1):
                run = futures[future]
                results.setdefault((run.device, run.corner.name), {})[run.length] = future.result()
                log(f"[{done}/{len(todo)}] {run.device} {run.corner.name} L = {number(run.length)} um "
                    f"({time.monotonic() - start:.0f} s)")
                collected = results[(run.device, run.corner.name)]
                if len(collected) == len(lengths[run.device]):
                    path = output / table_name(run.device, run.corner.name)
                    write_table(assemble(collected, run.device, run.corner, grid, lengths[run.device],
                                         library_path, command), path)
                    written.append(path)
                    log(f"wrote {path}")
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    seconds = time.monotonic() - start
    size = sum(path.stat().st_size for path in written)
    log(f"{len(written)} tables, {size / 1e6:.1f} MB, in {seconds:.0f} s with {jobs} workers")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gaintk.sizing.sweep",
                                     description="Sweep the kit's 1.8 V MOS devices in ngspice and write gm/ID tables.")
    parser.add_argument("-o", "--output", help="table folder (build/luts, or tests/cases/luts with --slice)")
    parser.add_argument("--slice", action="store_true", help="write the small slice that the tests read")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default {JOBS})")
    parser.add_argument("--runs", help="folder of the run folders (default build/sweep_runs/full or slice)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    grid = SLICE if args.slice else FULL
    output = Path(args.output or ("tests/cases/luts" if args.slice else "build/luts"))
    runs = Path(args.runs or f"build/sweep_runs/{'slice' if args.slice else 'full'}")
    command = shlex.join(["python", "-m", "gaintk.sizing.sweep", *(sys.argv[1:] if argv is None else argv)])
    try:
        build(grid, output, runs, args.jobs, command)
    except (SweepError, sky130.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.slice:
        (output / "README.md").write_text(SLICE_README)
    return 0


if __name__ == "__main__":
    sys.exit(main())
