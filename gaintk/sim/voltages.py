# Voltages across the devices of a block

import dataclasses
import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gaintk.pdk import sky130
from gaintk.sim.decks import DeckError, at_corner, include_path
from gaintk.sim.decks import lines as logical_lines
from gaintk.sizing.sweep import SPICEINIT

ROOT = Path(__file__).resolve().parents[2]
CONFIGS = ("signoff/integ1.toml", "signoff/integ1_crossings.toml")
INSTANCE = "xdut"
GROUND = "0"
TIMEOUT = 1800          # s for one ngspice run; settle.sp takes about 40 s at ss
TRACES = "device_voltages.txt"
LOG = "ngspice.log"
KIT = "sky130_fd_pr__"

TERMINALS = {"mos": ("d", "g", "s", "b"), "mim": ("top", "bot")}
PAIRS = {
    "mos": (("d", "s"), ("g", "s"), ("g", "d"), ("d", "b"), ("s", "b"), ("g", "b")),
    "mim": (("top", "bot"),),
}
ANALYSES = {"tran", "ac", "dc", "op", "noise", "pz", "sens", "disto", "tf", "pss", "sp"}
TOKEN = re.compile(r"""(?:[^\s{}'"]+|\{[^}]*\}|'[^']*'|"[^"]*")+""")


class NetlistError(ValueError):
    """The deck or the schematic cannot be read down to the kit's devices."""


class VoltageError(RuntimeError):
    """The scan cannot run, or its traces do not cover every terminal."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    terminals: tuple        # (terminal, net) in the kit's order

    @property
    def kind(self):
        return device_kind(self.model)

    @property
    def nets(self):
        return dict(self.terminals)

    @property
    def pairs(self):
        return PAIRS[self.kind]


@dataclass(frozen=True)
class Peak:
    device: str
    model: str
    pair: tuple
    time: float
    value: float

    @property
    def pair_name(self):
        return "-".join(self.pair)


@dataclass
class Traces:
    path: Path
    time: np.ndarray
    nodes: dict


@dataclass
class Cell:
    name: str
    pins: tuple
    lines: list
    path: Path


def device_kind(model):
    if re.fullmatch(rf"{KIT}[np]fet_\w+", model):
        return "mos"
    if re.fullmatch(rf"{KIT}cap_mim_m[34]_[12]", model):
        return "mim"
    return None


# netlist

def tokens(text):
    """Words of an element line, with spaces around = closed up and braces kept whole."""
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", text))


def split_instance(line, path):
    """Name, nets and cell of an X line, whose parameters must all follow the cell."""
    words = [word for word in tokens(line.text) if word.lower() != "params:"]
    named = [i for i, word in enumerate(words) if "=" in word]
    if named and any("=" not in word for word in words[named[0]:]):
        raise NetlistError(f"{path}:{line.number}: a net or cell after a parameter: {line.text}")
    for word in (words[i] for i in named):
        key, _, value = word.partition("=")
        if not re.fullmatch(r"[A-Za-z_]\w*", key) or not re.fullmatch(r"""\{[^}]*\}|'[^']*'|[^\s={}'"]+""", value):
            raise NetlistError(f"{path}:{line.number}: a parameter that cannot be read ({word}): {line.text}")
    plain = [word.lower() for word in words if "=" not in word]
    if len(plain) < 3:
        raise NetlistError(f"{path}:{line.number}: an instance needs nets and a cell: {line.text}")
    if not all(re.fullmatch(r"[^\s{}()'\"=,]+", word) for word in plain):
        raise NetlistError(f"{path}:{line.number}: a net or cell that cannot be read: {line.text}")
    return plain[0], plain[1:-1], plain[-1]


def read_file(path, cells, top, seen):
    """Collect the subcircuits of a file and the files it includes, and the top-level lines of the first."""
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read: {error}") from None

    current = None
    for line in logical_lines(text):
        if line.control:
            continue
        words = line.text.split()
        word = words[0].lower()

        # open and close subcircuits
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{line.number}: .subckt inside {current.name}, which is not closed")
            header = [w for w in tokens(line.text)[1:] if "=" not in w and w.lower() != "params:"]
            if not header:
                raise NetlistError(f"{path}:{line.number}: .subckt without a name")
            current = Cell(header[0].lower(), tuple(pin.lower() for pin in header[1:]), [], path)
            continue
        if word == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{line.number}: .ends outside a subcircuit")
            if len(words) > 1 and words[1].lower() != current.name:
                raise NetlistError(f"{path}:{line.number}: .ends {words[1]} closes {current.name}")
            if current.name in cells:
                raise NetlistError(f"{path}:{line.number}: {current.name} is defined twice "
                                   f"(also in {cells[current.name].path})")
            cells[current.name] = current
            current = None
            continue
        if current is not None:
            current.lines.append(line)
            continue

        # follow includes, except into the kit
        if word in (".include", ".inc"):
            if len(words) != 2:
                raise NetlistError(f"{path}:{line.number}: an .include that cannot be read: {line.text}")
            included = include_path(words[1], path.parent)
            if not is_kit_file(included):
                read_file(included, cells, None, seen)
            continue
        if top is not None:
            top.append(line)
    if current is not None:
        raise NetlistError(f"{path}: {current.name} has no .ends")


def is_kit_file(path):
    kit = os.environ.get("PDK_ROOT")
    return bool(kit) and Path(path).resolve().is_relative_to(Path(kit).resolve())


def read_netlist(deck, instance=INSTANCE):
    """Every kit device below the deck's instance, with ngspice's names for it and its nets."""
    deck = Path(deck)
    cells, top = {}, []
    read_file(deck, cells, top, set())

    # find the instance under test
    found = [line for line in top if line.text.split()[0].lower() == instance]
    if len(found) != 1:
        raise NetlistError(f"{deck}: {len(found)} top-level instances named {instance.upper()}, not one")
    name, nets, cell = split_instance(found[0], deck)
    if cell not in cells:
        raise NetlistError(f"{deck}:{found[0].number}: {instance.upper()} is an instance of {cell}, "
                           "which no file of the deck defines")

    devices = []
    expand(cells, cell, name, nets, devices, (), deck, found[0].number)
    names = [device.name for device in devices]
    if not devices:
        raise NetlistError(f"{deck}: {cell} holds no kit device")
    if len(set(names)) != len(names):
        raise NetlistError(f"{deck}: a device name repeats below {instance.upper()}")
    return devices


def expand(cells, cell_name, prefix, nets, devices, stack, path, number):
    """Place the devices of one instance of a cell, whose pins take the given nets."""
    cell = cells[cell_name]
    if cell_name in stack:
        raise NetlistError(f"{cell.path}: {cell_name} contains itself ({' > '.join(stack + (cell_name,))})")
    if len(nets) != len(cell.pins):
        raise NetlistError(f"{path}:{number}: {len(nets)} nets on an instance of {cell_name}, "
                           f"which has {len(cell.pins)} pins")
    if len(set(cell.pins)) != len(cell.pins):
        raise NetlistError(f"{cell.path}: a pin of {cell_name} is named twice")
    outer = dict(zip(cell.pins, nets))

    def net(name):
        if name == GROUND:
            return GROUND
        return outer.get(name, f"{prefix}.{name}")

    for line in cell.lines:
        word = line.text.split()[0].lower()
        if word == ".param":
            continue
        if word[0] != "x":
            raise NetlistError(f"{cell.path}:{line.number}: {cell_name} holds an element that is not "
                               f"a subcircuit instance, which the scan cannot place: {line.text}")
        name, inner, model = split_instance(line, cell.path)
        full = f"{prefix}.{name}"
        if model.startswith(KIT):
            kind = device_kind(model)
            if kind is None:
                raise NetlistError(f"{cell.path}:{line.number}: the scan knows no terminals of {model}")
            if len(inner) != len(TERMINALS[kind]):
                raise NetlistError(f"{cell.path}:{line.number}: {len(inner)} nets on {model}, "
                                   f"which has {len(TERMINALS[kind])}: {line.text}")
            devices.append(Device(full, model, tuple(zip(TERMINALS[kind], map(net, inner)))))
        elif model in cells:
            expand(cells, model, full, [net(n) for n in inner], devices, stack + (cell_name,),
                   cell.path, line.number)
        else:
            raise NetlistError(f"{cell.path}:{line.number}: {model} is neither a kit device "
                               f"nor a subcircuit of the deck")


def nets_of(devices):
    """Every net that a terminal sits on, ground aside, in order of first use."""
    found = {}
    for device in devices:
        for _, net in device.terminals:
            if net != GROUND:
                found[net] = None
    return list(found)


# corners

def corners(configs=CONFIGS, root=ROOT):
    """Every corner of the configurations and of the limits that they include, by name."""
    found = {}
    try:
        for config in configs:
            for name, chosen in sky130.read_corners(config, root).items():
                if name in found and found[name] != chosen:
                    raise VoltageError(f"{config}: corner {name} differs from the one of another configuration")
                found[name] = chosen
    except sky130.KitError as error:
        raise VoltageError(str(error)) from None
    if not found:
        raise VoltageError(f"no corner in {', '.join(map(str, configs))}")
    return found


def corner(name, at="", table=None):
    """A corner with its VDD and temperature, and any overrides written as temp=-40,vdd=1.71."""
    table = corners() if table is None else table
    if name not in table:
        raise VoltageError(f"no corner {name} (corners: {', '.join(table)})")
    chosen = table[name]
    for item in filter(None, (part.strip() for part in at.split(","))):
        key, _, value = item.partition("=")
        key = key.strip().lower()
        if key not in ("temp", "vdd"):
            raise VoltageError(f"--at {item}: only temp and vdd can be set")
        try:
            number = float(value)
        except ValueError:
            raise VoltageError(f"--at {item}: {value!r} is not a number") from None
        if not math.isfinite(number) or key == "vdd" and number <= 0:
            raise VoltageError(f"--at {item}: {value!r} cannot be a {key}")
        chosen = dataclasses.replace(chosen, **{key: number})
    return chosen


def run_name(deck, chosen, base=None):
    """The run's folder: the deck and the corner, and any override of the corner's own VDD or temperature."""
    name = f"{Path(deck).stem}_{chosen.name}"
    if base is not None and chosen.temp != base.temp:
        name += f"_temp{chosen.temp:g}"
    if base is not None and chosen.vdd != base.vdd:
        name += f"_vdd{chosen.vdd:g}"
    return re.sub(r"[^\w.+-]", "_", name)


# deck

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number such as 456n or 1.5u, or None."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        return None
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def prepare(deck, chosen, nets, model_lines):
    """The deck for one run: the kit at the corner, its VDD and temperature, every node saved and written.

    Returns the deck's text and the stop time of its transient."""
    deck = Path(deck)
    try:
        raw = deck.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise VoltageError(f"{deck}: cannot read: {error}") from None
    out = []
    control = depth = 0
    kit_lines = vdd_lines = analyses = 0
    saved = written = False
    stop = None

    for number, text in enumerate(raw, 1):
        code = text.strip()
        word = code.split()[0].lower() if code and not code.startswith("*") else ""
        if word == ".control":
            control = 1
            if not saved:
                out.append(".save all")
                saved = True
        elif word == ".endc":
            if not control:
                raise VoltageError(f"{deck}:{number}: .endc without .control")
            if not written:
                out += write_commands(nets)
                written = True
            control = 0
        elif control:
            if word in ANALYSES:
                analyses += 1
                if word != "tran":
                    raise VoltageError(f"{deck}:{number}: the scan reads a transient analysis, not {word}")
                words = code.split()
                stop = spice_number(words[2]) if len(words) > 2 else None
                if stop is None or stop <= 0:
                    raise VoltageError(f"{deck}:{number}: a transient whose stop time cannot be read: {code}")
            if word in ("quit", "exit") and not written:
                out += write_commands(nets)
                written = True
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0:
            try:
                found, kit, vdd = at_corner(text, word, code, f"{deck}:{number}", chosen, model_lines,
                                            deck.resolve().parent)
            except DeckError as error:
                raise VoltageError(str(error)) from None
            kit_lines += kit
            vdd_lines += vdd
            out += found
            continue
        out.append(text)

    # refuse a deck that is not in the benches' form
    if kit_lines != 1:
        raise VoltageError(f"{deck}: {kit_lines} lines .lib sky130.lib.spice SECTION, not one")
    if vdd_lines != 1:
        raise VoltageError(f"{deck}: {vdd_lines} definitions of .param vdd, not one")
    if control:
        raise VoltageError(f"{deck}: .control without .endc")
    if not saved or not written:
        raise VoltageError(f"{deck}: no .control block")
    if analyses != 1:
        raise VoltageError(f"{deck}: {analyses} analyses in the control block, not one tran")
    return "\n".join(out) + "\n", stop


def write_commands(nets):
    return ["* every terminal net of the block, for the device-voltage scan",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {TRACES} " + " ".join(f"v({net})" for net in nets)]


# run

def check_log(text, chosen, path):
    """Refuse a log with an error, or without exactly one analysis at the corner's temperature."""
    for line in text.splitlines():
        if re.search(r"error\b|fatal|abort|too small|singular|not available", line, re.I):
            raise VoltageError(f"{path}: ngspice reported: {line.strip()}")
    temps = [float(t) for t in re.findall(r"^Doing analysis at TEMP = (\S+)", text, re.M)]
    if len(temps) != 1:
        raise VoltageError(f"{path}: ngspice ran {len(temps)} analyses, not one")
    if abs(temps[0] - chosen.temp) > 1e-6:
        raise VoltageError(f"{path}: ngspice ran at {temps[0]:g} C, not {chosen.temp:g} C")


def model_lines(chosen):
    try:
        return sky130.corner_lines(chosen)
    except sky130.KitError as error:
        raise VoltageError(str(error)) from None


def simulate(deck, chosen, folder, nets):
    """Run the deck in a folder of its own with one thread, and read back every terminal net."""
    text, stop = prepare(deck, chosen, nets, model_lines(chosen))
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)

    # run with one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = folder / LOG
    try:
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, env=environment, timeout=TIMEOUT)
    except FileNotFoundError:
        raise VoltageError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise VoltageError(f"ngspice ran past {TIMEOUT} s, see {log}") from None
    if result.returncode != 0:
        raise VoltageError(f"ngspice exited with {result.returncode}, see {log}")
    check_log(log.read_text(errors="replace"), chosen, log)
    return read_traces(folder / TRACES, nets, stop)


def read_traces(path, nets, stop=None):
    """Time and the named node vectors from wrdata's file, each written as v(net), up to the stop time."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise VoltageError(f"{path}: ngspice wrote no traces") from None
    except (OSError, UnicodeDecodeError) as error:
        raise VoltageError(f"{path}: cannot read: {error}") from None
    rows = text.splitlines()
    if not rows or not rows[0].split():
        raise VoltageError(f"{path}: empty")
    header = [name.lower() for name in rows[0].split()]
    if header[0] != "time" or header.count("time") > 1:
        raise VoltageError(f"{path}: the header needs one time column first (set wr_singlescale, wr_vecnames)")
    columns = [re.fullmatch(r"v\((.+)\)", name) for name in header[1:]]
    if not all(columns):
        raise VoltageError(f"{path}: a column that is not a node voltage in {' '.join(header)}")
    names = [match[1] for match in columns]
    if len(set(names)) != len(names):
        raise VoltageError(f"{path}: a node is written twice")
    missing = [net for net in nets if net not in names]
    if missing:
        raise VoltageError(f"{path}: no trace of {', '.join(missing[:5])}"
                           + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))

    # read every sample, keeping repeated times, so that no peak is lost
    values = []
    for number, row in enumerate(rows[1:], 2):
        fields = row.split()
        if not fields:
            continue
        try:
            sample = [float(field) for field in fields]
        except ValueError:
            raise VoltageError(f"{path}:{number}: a value that is not a number") from None
        if len(sample) != len(header) or not all(math.isfinite(v) for v in sample):
            raise VoltageError(f"{path}:{number}: {len(sample)} values, or one not finite, "
                               f"where the header names {len(header)}")
        values.append(sample)
    if len(values) < 2:
        raise VoltageError(f"{path}: fewer than two samples")
    data = np.array(values)
    if np.any(np.diff(data[:, 0]) < 0):
        raise VoltageError(f"{path}: time goes back")
    if stop is not None and data[-1, 0] < stop * (1 - 1e-6):
        raise VoltageError(f"{path}: the traces end at {data[-1, 0] * 1e9:.3f} ns, before the transient's "
                           f"stop at {stop * 1e9:.3f} ns")
    return Traces(path, data[:, 0], {name: data[:, i + 1] for i, name in enumerate(names)})


# scan

def scan(devices, traces):
    """The worst terminal pair of each device, the worst device first."""
    zero = np.zeros_like(traces.time)
    peaks = []
    for device in devices:
        worst = None
        for first, second in device.pairs:
            lines = []
            for terminal in (first, second):
                net = device.nets[terminal]
                if net == GROUND:
                    lines.append(zero)
                elif net in traces.nodes:
                    lines.append(traces.nodes[net])
                else:
                    raise VoltageError(f"{traces.path}: no trace of {net}, terminal {terminal} of {device.name}")
            across = np.abs(lines[0] - lines[1])
            i = int(np.argmax(across))
            if worst is None or across[i] > worst.value:
                worst = Peak(device.name, device.model, (first, second), float(traces.time[i]), float(across[i]))
        peaks.append(worst)
    if not peaks:
        raise VoltageError("no device to scan")
    return sorted(peaks, key=lambda peak: -peak.value)


def table(peaks, count=10):
    rows = [f"{'device':32} {'model':30} {'pair':8} {'time ns':>10} {'volts':>8}"]
    for peak in peaks[:count]:
        rows.append(f"{peak.device:32} {peak.model:30} {peak.pair_name:8} "
                    f"{peak.time * 1e9:10.3f} {peak.value:8.4f}")
    return "\n".join(rows)


def write_peaks(path, peaks):
    """Every device's worst pair, for a reader who needs more than the ten worst."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(table(peaks, len(peaks)) + "\n")


# every bench at every corner

@dataclass
class Run:
    bench: str
    deck: Path
    corner: object
    folder: Path
    peaks: list = None
    error: str = ""

    @property
    def worst(self):
        return self.peaks[0] if self.peaks else None


def bench_decks(configs=CONFIGS, root=ROOT):
    """The transient decks of the configurations' benches, each once, and the benches without one."""
    decks, skipped = {}, {}
    for config in configs:
        path = Path(root) / config
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise VoltageError(f"{path}: {error}") from None
        for bench in data.get("bench", []):
            name = bench.get("name")
            if not name:
                raise VoltageError(f"{path}: a bench without a name")
            if "deck" in bench:
                deck = (Path(root) / bench["deck"]).resolve()
                if decks.get(name, deck) != deck:
                    raise VoltageError(f"{path}: bench {name} names another deck than an earlier configuration")
                decks[name] = deck
            else:
                skipped[name] = "a command bench, which runs its own AC analyses and leaves no transient to scan"
    if not decks:
        raise VoltageError(f"no bench deck in {', '.join(map(str, configs))}")
    return decks, {name: reason for name, reason in skipped.items() if name not in decks}


def scan_run(run, devices=None):
    """Simulate and scan one bench at one corner; a run that cannot be scanned keeps its error."""
    try:
        devices = read_netlist(run.deck) if devices is None else devices
        traces = simulate(run.deck, run.corner, run.folder, nets_of(devices))
        run.peaks = scan(devices, traces)
        write_peaks(run.folder / "peaks.txt", run.peaks)
    except (NetlistError, VoltageError, sky130.KitError) as error:
        run.error = str(error)
    return run


def scan_runs(runs, jobs, report=print):
    """Scan every run, jobs at a time, reporting each as it ends."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(scan_run, run) for run in runs]
        for future in as_completed(futures):
            run = future.result()
            if run.error:
                report(f"voltages: {run.bench} {run.corner.name}: cannot scan: {run.error}")
            else:
                peak = run.worst
                report(f"voltages: {run.bench} {run.corner.name}: {peak.device} ({peak.pair_name}) "
                       f"{peak.value:.4f} V at {peak.time * 1e9:.3f} ns")
    return runs


def worst_run(runs):
    """The scanned run whose worst device sees the most, or None when no run was scanned."""
    scanned = [run for run in runs if run.peaks]
    return max(scanned, key=lambda run: run.worst.value) if scanned else None


def summary(runs, limit):
    """A row for each bench and corner, in the order given."""
    rows = [f"{'bench':8} {'corner':12} {'device':32} {'pair':6} {'time ns':>10} {'volts':>8}  verdict"]
    for run in runs:
        if run.error:
            rows.append(f"{run.bench:8} {run.corner.name:12} {'cannot scan':32} {'':6} {'':>10} {'':>8}  FAIL")
            continue
        peak = run.worst
        verdict = "FAIL" if peak.value > limit else "pass"
        rows.append(f"{run.bench:8} {run.corner.name:12} {peak.device:32} {peak.pair_name:6} "
                    f"{peak.time * 1e9:10.3f} {peak.value:8.4f}  {verdict}")
    return "\n".join(rows)
