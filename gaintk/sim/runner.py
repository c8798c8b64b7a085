# Simulation runner

import contextlib
import dataclasses
import importlib
import io
import math
import multiprocessing
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from gaintk.pdk import sky130
from gaintk.sim import decks, waves
from gaintk.sizing.sweep import SPICEINIT

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/integ1.toml"
CROSSINGS = "signoff/integ1_crossings.toml"
RUNS = Path("build/integ1/sim")
SCHEMATIC = "build/integ1/integ1.spice"
EXTRACTED = "build/integ1/integ1_folded.spice"
CELL = "integ1"
NOMINAL = "nominal"

# signoff gives a run 30 minutes; loading the kit takes about 1.3 s and each reset 0.4 s
SAMPLE_TIMEOUT = 1800
LOAD_TIMEOUT = 300

# An ngspice error voids a sample. A warning does not, such as the one that a failed gmin
# stepping leaves before source stepping finds the operating point.
COMPLAINT = re.compile(r"\berror\b|fatal|abort|timestep too small|singular matrix|not available|no such vector", re.I)

# the longest benches first, so that the last workers do not wait on one long share
ORDER = ("gain", "supply", "wake", "settle", "stability", "weight", "gain_ac", "pd")

BEGIN = "@@begin"
END = "@@end"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.M)


class RunnerError(ValueError):
    """A parameter of the run, a deck or a configuration that the runner cannot use."""


class Ngspice(NGspiceSimulator):
    """ngspice in batch mode with the kit's HSPICE-style parameters."""
    _compatibility_mode = "hsa"


@dataclass(frozen=True)
class Bench:
    name: str
    deck: str = ""
    post: str = ""
    command: str = ""


@dataclass(frozen=True)
class Task:
    bench: Bench
    corner: sky130.Corner
    samples: tuple          # sample numbers from 1, or () for the nominal run
    seed: int
    folder: str
    netlist: str
    root: str = str(ROOT)
    required: tuple = ()    # figures that the rows read from the bench

    @property
    def labels(self):
        return [NOMINAL] if not self.samples else [str(k) for k in self.samples]


@dataclass
class Result:
    corner: str
    sample: str
    seed: str
    bench: str
    figures: dict = field(default_factory=dict)
    failure: str = ""
    seconds: float = 0.0


def sample_seed(seed, k):
    """The seed of sample k, a fixed function of the run's seed and k alone."""
    return 1 + (seed * 1_000_003 + k) % 2_147_483_646


# configuration

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunnerError(f"{path}: {error}") from None


def benches(root=ROOT, config=CONFIG):
    """The benches of the block's configuration, by name, in its order."""
    found = {}
    for table in read_toml(Path(root) / config).get("bench", []):
        name = table.get("name")
        if not name:
            raise RunnerError(f"{config}: a bench without a name")
        if bool(table.get("deck")) == bool(table.get("command")):
            raise RunnerError(f"{config}: bench {name} needs a deck or a command")
        found[name] = Bench(name, table.get("deck", ""), table.get("post", ""), table.get("command", ""))
    if not found:
        raise RunnerError(f"{config}: no bench")
    return found


def corners(root=ROOT, crossings=False):
    """The corners of the limits file, then the four crossings when asked for, by name."""
    try:
        table = sky130.read_corners(CONFIG, root)
        if crossings:
            for name, corner in sky130.read_corners(CROSSINGS, root).items():
                table.setdefault(name, corner)
    except sky130.KitError as error:
        raise RunnerError(str(error)) from None
    return table


def rows(root=ROOT):
    """The [[spec]] rows of the limits file that the configuration includes."""
    config = read_toml(Path(root) / CONFIG)
    found = []
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        found += read_toml(Path(root) / name).get("spec", [])
    return found + config.get("spec", [])


def overrides(root=ROOT):
    """Temperature or VDD that a row sets for its bench, such as the power-down row's 27 C."""
    found = {}
    for row in rows(root):
        at = row.get("at")
        if not at:
            continue
        bench = row["figure"].split(".")[0]
        for key, value in at.items():
            if key not in ("temp", "vdd") or not isinstance(value, (int, float)):
                raise RunnerError(f"row {row['name']}: the runner takes a single temp or vdd in at, not {key} = {value!r}")
            if found.get(bench, {}).get(key, value) != value:
                raise RunnerError(f"row {row['name']}: bench {bench} is set to two values of {key}")
            found.setdefault(bench, {})[key] = value
    return found


def netlist_path(kind, root=ROOT):
    """The block's netlist that the benches include, schematic or extracted."""
    if kind == "schematic":
        return Path(root) / SCHEMATIC
    if kind != "extracted":
        raise RunnerError(f"--netlist must be schematic or extracted, not {kind!r}")
    library = read_toml(Path(root) / CONFIG).get("library", {})
    if not library.get("layout"):
        raise RunnerError(f"--netlist extracted: {CELL} has no layout yet ({CONFIG} names none), "
                          "so there is no extracted netlist to simulate")
    path = Path(root) / EXTRACTED
    if not path.is_file():
        raise RunnerError(f"--netlist extracted: no {EXTRACTED}; write it with make integ1-extracted")
    return path


# plan

def shares(samples, count):
    """Sample numbers 1 to samples in count runs of consecutive numbers, the first runs the longer."""
    count = max(1, min(count, samples))
    size, extra = divmod(samples, count)
    found, start = [], 1
    for i in range(count):
        length = size + (i < extra)
        found.append(tuple(range(start, start + length)))
        start += length
    return [share for share in found if share]


def plan(chosen_benches, chosen_corners, mc, seed, jobs, folder, netlist, bench_overrides=None, split=None,
         figures=()):
    """Every task of a run: the nominal run and the shares of the samples, for each bench and corner.

    Each deck bench's share runs in one ngspice process, so the kit is loaded once for it. figures
    names the figures, as BENCH.NAME, that each run of its bench must give."""
    bench_overrides = bench_overrides or {}
    required = {}
    for figure in figures:
        bench, _, name = figure.partition(".")
        required.setdefault(bench, []).append(name.lower())
    # a share for each worker at most, because every share loads the kit again
    pairs = len(chosen_benches) * len(chosen_corners)
    split = split or max(1, math.ceil(jobs / max(pairs, 1)))
    rank = {name: i for i, name in enumerate(ORDER)}
    tasks = []
    for bench in sorted(chosen_benches, key=lambda b: rank.get(b.name, len(ORDER))):
        for corner in chosen_corners:
            at = dataclasses.replace(corner, **bench_overrides.get(bench.name, {}))
            needed = tuple(required.get(bench.name, ()))
            tasks.append(Task(bench, at, (), seed, str(Path(folder) / f"{corner.name}_{bench.name}_{NOMINAL}"),
                              str(netlist), required=needed))
            # A command bench starts its own processes for each sample anyway, so its samples are
            # spread one a task, which keeps them from trailing the run.
            for share in (shares(mc, mc if bench.command else split) if mc else []):
                name = f"{corner.name}_{bench.name}_{share[0]}-{share[-1]}"
                tasks.append(Task(bench, at, share, seed, str(Path(folder) / name), str(netlist), required=needed))
    return tasks


# deck

def compose(task):
    """The deck of a task: the kit at the corner, every sample in turn, each marked in the log.

    Returns the text, the names that the control block prints and the files that wrdata writes
    (each now a raw file for every sample)."""
    path = Path(task.root) / task.bench.deck
    try:
        raw = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RunnerError(f"{path}: cannot read: {error}") from None
    banned = decks.forbidden(raw)
    if banned:
        number, line = banned[0]
        raise RunnerError(f"{path}:{number}: the runner sets the seeds, and the deck may not: {line}")

    model = sky130.corner_lines(task.corner, mismatch=bool(task.samples))
    swap = {(Path(task.root) / SCHEMATIC).resolve(): Path(task.netlist)}
    head, control, printed, written = [], [], [], []
    inside = depth = 0
    kit = vdd = analyses = 0
    for number, text in enumerate(raw.splitlines(), 1):
        code = decks.uncomment(text).strip()
        word = code.split()[0].lower() if code else ""
        if word == ".control":
            inside = 1
            continue
        if word == ".endc":
            inside = 0
            continue
        if inside:
            if word in ("quit", "exit"):
                continue
            if word in ("tran", "ac", "dc", "op", "noise"):
                analyses += 1
            if word == "print":
                printed += [name.lower() for name in code.split()[1:]]
            if word == "wrdata":
                words = code.split()
                if len(words) < 3:
                    raise RunnerError(f"{path}:{number}: wrdata without a file and vectors: {code}")
                written.append((Path(words[1]).stem, [name.lower() for name in words[2:]]))
                control.append(("write", Path(words[1]).stem, words[2:]))
                continue
            control.append(text)
            continue

        # top level: the kit, the temperature, the supply and the includes
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and word != ".end":
            try:
                lines, found_kit, found_vdd = decks.at_corner(text, word, code, f"{path}:{number}", task.corner,
                                                              model, path.parent, swap)
            except decks.DeckError as error:
                raise RunnerError(str(error)) from None
            kit += found_kit
            vdd += found_vdd
            head += lines
            continue
        elif depth == 0 and word == ".end":
            continue
        head.append(text)

    if kit != 1:
        raise RunnerError(f"{path}: {kit} lines .lib sky130.lib.spice SECTION, not one")
    if vdd != 1:
        raise RunnerError(f"{path}: {vdd} definitions of .param vdd, not one")
    if analyses != 1:
        raise RunnerError(f"{path}: {analyses} analyses in the control block, not one")

    # every sample in turn: seed, redraw, simulate, measure, free the plots
    body = [".control"]
    for label, k in zip(task.labels, task.samples or (None,)):
        if k is not None:
            body += [f"setseed {sample_seed(task.seed, k)}", "reset"]
        body.append(f"echo {BEGIN} {label}")
        for line in control:
            if isinstance(line, tuple):
                _, stem, names = line
                body.append(f"write {stem}_{label}.raw {' '.join(names)}")
            else:
                body.append(line)
        body += [f"echo {END} {label}", "destroy all"]
    body += ["quit", ".endc", ".end"]
    return "\n".join(head + body) + "\n", printed, written


# log

def sections(text):
    """The lines of the log between each sample's markers, by label; a sample that never ended has None."""
    found, current, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == BEGIN:
            current, lines = words[1], []
            found[current] = None
        elif len(words) == 2 and words[0] == END and words[1] == current:
            found[current] = lines
            current = None
        elif current is not None:
            lines.append(line)
    return found


def printed_figures(lines, names, temperature, read=()):
    """The figures that the deck printed in one sample, or the reason that the sample failed.

    Every name must be printed. A name of read may be printed, and a line that gives it must
    hold a number."""
    for line in lines:
        if COMPLAINT.search(line):
            return None, f"ngspice reported: {line.strip()}"
    temps = [float(t) for t in TEMPERATURE.findall("\n".join(lines))]
    if len(temps) != 1:
        return None, f"ngspice ran {len(temps)} analyses, not one"
    if abs(temps[0] - temperature) > 1e-6:
        return None, f"ngspice ran at {temps[0]:g} C, not {temperature:g} C"
    figures, reason = figure_lines(lines, (*names, *read))
    if reason:
        return None, reason
    missing = [name for name in names if name not in figures]
    if missing:
        return None, f"no figure {', '.join(missing)} in the log"
    return figures, ""


def figure_lines(lines, names=None):
    """The figures that lines print as name = number, those of names only when given, or the
    reason why a line that gives one does not read."""
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or names is not None and match[1].lower() not in names:
            continue
        value = figure_value(match[2])
        if value is None:
            return None, f"unparsed line: {line.strip()}"
        figures[match[1].lower()] = value
    return figures, ""


def figure_value(text):
    """The number of a printed figure, which meas follows with its window (from= 1e-07 to= 2e-07), or None."""
    words = text.split(None, 1)
    if not words or not waves.is_number(words[0]):
        return None
    rest = words[1] if len(words) > 1 else ""
    if rest and not re.fullmatch(r"(?:\w+=\s*\S+\s*)+", rest):
        return None
    return float(words[0])


def complete(figures, required):
    """The figures, or None and the reason, when a figure that a row reads is missing."""
    missing = [name for name in required if name not in figures]
    if missing:
        return None, f"no figure {', '.join(missing)}, which a row reads"
    return figures, ""


def post_figures(bench, folder, label, written):
    """The post script's figures from the sample's raw files, read with spicelib."""
    words = shlex.split(bench.post)
    if len(words) < 3 or words[1] != "-m":
        raise RunnerError(f"bench {bench.name}: the runner reads a post script of the form python3 -m MODULE, "
                          f"not {bench.post!r}")
    module = importlib.import_module(words[2])
    stem = module.NAME
    files = dict(written)
    if stem not in files:
        raise RunnerError(f"bench {bench.name}: the deck writes no {stem}.txt for {words[2]}")
    with contextlib.redirect_stdout(io.StringIO()) as said:
        try:
            arguments = module.parse(words[3:])
        except SystemExit:
            raise RunnerError(f"bench {bench.name}: the post script's options do not read: {bench.post}") from None
    found = read_raw(Path(folder) / f"{stem}_{label}.raw", module.columns(arguments))
    with contextlib.redirect_stdout(said):
        figures = module.figures(found, arguments)
    return {name: float(value) for name, value in figures.items()}, said.getvalue()


def read_raw(path, names):
    """Time and the named vectors of a raw file that ngspice's write left, as waves."""
    path = Path(path)
    if not path.is_file():
        raise waves.WaveError(f"{path}: no such file")
    try:
        raw = RawRead(path, verbose=False, dialect="ngspice")
        stored = {name.lower(): name for name in raw.get_trace_names()}
        columns = {"time": raw.get_trace("time").get_wave()}
        for name in names:
            # ngspice writes a vector of a voltage or current type under v() or i()
            key = stored.get(name) or stored.get(f"v({name})") or stored.get(f"i({name})")
            if key is None:
                raise waves.WaveError(f"{path}: no vector {name} (vectors: {' '.join(stored)})")
            columns[name] = raw.get_wave(key)
    except waves.WaveError:
        raise
    except Exception as error:
        raise waves.WaveError(f"{path}: cannot read: {error}") from None
    return waves.from_columns(path, {name: [float(v) for v in values] for name, values in columns.items()})


# tasks

def run_task(task):
    """Run one task in its own folder and return a result for each of its samples."""
    folder = Path(task.folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        if task.bench.command:
            return command_task(task, folder, start)
        return deck_task(task, folder, start)
    except (RunnerError, sky130.KitError) as error:
        return [failed(task, label, str(error), start) for label in task.labels]


def failed(task, label, reason, start):
    return Result(task.corner.name, label, seed_text(task, label), task.bench.name, failure=reason,
                  seconds=time.monotonic() - start)


def seed_text(task, label):
    return "" if label == NOMINAL else str(sample_seed(task.seed, int(label)))


def deck_task(task, folder, start):
    text, printed, written = compose(task)
    deck = folder / "deck.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    os.environ["OMP_NUM_THREADS"] = "1"

    # one ngspice process for the whole share
    timeout = LOAD_TIMEOUT + SAMPLE_TIMEOUT * len(task.labels)
    try:
        status = Ngspice.run(deck.resolve(), timeout=timeout, cwd=folder, exe_log=True)
        note = f"ngspice exited with {status}" if status else ""
    except subprocess.TimeoutExpired:
        note = f"ngspice ran past {timeout} s"
    except Exception as error:
        return [failed(task, label, f"ngspice cannot run: {error}", start) for label in task.labels]
    log = folder / "deck.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    found = sections(text)

    # a process that ends badly voids every sample that it ran
    if note:
        return [failed(task, label, f"{note}, see {log}", start) for label in task.labels]
    results = []
    for label in task.labels:
        lines = found.get(label)
        if lines is None:
            results.append(failed(task, label, f"ngspice stopped before the sample's end, see {log}", start))
            continue
        figures, reason = printed_figures(lines, printed, task.corner.temp, task.required)
        if figures is not None and task.bench.post:
            try:
                more, said = post_figures(task.bench, folder, label, written)
                figures.update(more)
                (folder / f"post_{label}.log").write_text(said)
            except (waves.WaveError, waves.PhaseError) as error:
                figures, reason = None, f"post script: {error}"
        if figures is not None:
            figures, reason = complete(figures, task.required)
        if figures == {}:
            figures, reason = None, "the deck printed no figure"
        if figures is None:
            results.append(failed(task, label, f"{reason} ({log})", start))
            continue
        results.append(Result(task.corner.name, label, seed_text(task, label), task.bench.name, figures,
                              seconds=time.monotonic() - start))

        # keep the waves of the nominal run only, for the plots
        if label != NOMINAL:
            for stem, _ in written:
                (folder / f"{stem}_{label}.raw").unlink(missing_ok=True)
    return results


def command_task(task, folder, start):
    """A command bench, run once for each sample as signoff runs it, with the sample's seed in the header."""
    results = []
    netlist = Path(task.netlist)
    for label in task.labels:
        run = folder / label
        run.mkdir(parents=True, exist_ok=True)
        header = sky130.corner_lines(task.corner, mismatch=label != NOMINAL)
        if label != NOMINAL:
            header.append(f".option seed={sample_seed(task.seed, int(label))}")
        header += [f".temp {task.corner.temp:g}", f".param vdd={task.corner.vdd:g}"]
        (run / "header.spice").write_text("\n".join(header) + "\n")
        environment = dict(os.environ, SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                           SIGNOFF_DIR=str(run), SIGNOFF_CORNER=task.corner.name,
                           SIGNOFF_PROCESS=task.corner.process, SIGNOFF_VDD=f"{task.corner.vdd:g}",
                           SIGNOFF_TEMP=f"{task.corner.temp:g}", SIGNOFF_SEED=seed_text(task, label) or "0",
                           PYTHONPATH=task.root, OMP_NUM_THREADS="1")
        words = shlex.split(task.bench.command)
        if words and words[0] in ("python3", "python"):
            words[0] = sys.executable
        try:
            done = subprocess.run(words, cwd=task.root, env=environment, capture_output=True, text=True,
                                  timeout=SAMPLE_TIMEOUT * 4)
        except subprocess.TimeoutExpired:
            results.append(failed(task, label, f"{task.bench.command} ran past {SAMPLE_TIMEOUT * 4} s", start))
            continue
        (run / "command.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            last = (done.stderr.strip() or done.stdout.strip()).splitlines()[-1:] or [""]
            results.append(failed(task, label, f"exit {done.returncode}: {last[0]} ({run / 'command.log'})", start))
            continue
        figures, reason = figure_lines(done.stdout.splitlines())
        if not reason and not figures:
            reason = "the command printed no figure"
        if not reason:
            figures, reason = complete(figures, task.required)
        if reason:
            results.append(failed(task, label, f"{reason} ({run / 'command.log'})", start))
            continue
        results.append(Result(task.corner.name, label, seed_text(task, label), task.bench.name, figures,
                              seconds=time.monotonic() - start))
    return results


def execute(tasks, executor=None, jobs=1, report=None):
    """Run every task on the executor (processes, jobs at a time, by default) and gather the results.

    report(task, results) is called as each task ends. The post scripts print as they measure, so
    each worker must be a process of its own, where their output can be taken aside."""
    own = executor is None
    executor = executor or ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("spawn"))
    results = []
    try:
        futures = {executor.submit(run_task, task): task for task in tasks}
        for future in as_completed(futures):
            task = futures[future]
            try:
                found = future.result()
            except Exception as error:
                found = [Result(task.corner.name, label, seed_text(task, label), task.bench.name,
                                failure=f"the worker failed: {error!r}") for label in task.labels]
            results += found
            if report:
                report(task, found)
    finally:
        if own:
            executor.shutdown()
    return results
