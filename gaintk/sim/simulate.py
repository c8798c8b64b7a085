# gaintk sim: the integrator over corners and mismatch

import os
import shlex
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from gaintk.sim import datasheet, results, runner


class ParameterError(ValueError):
    """A value of the command line that the run cannot take; nothing is written."""

    def __init__(self, parameter, message):
        super().__init__(message)
        self.parameter = parameter


@dataclass
class Choice:
    corners: list
    benches: list
    mc: int
    seed: int
    jobs: int
    netlist: Path
    netlist_kind: str


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def split_names(text):
    return [name.strip() for name in text.split(",") if name.strip()]


def choose(corner_names, crossings, mc, seed, bench_names, jobs, netlist, root=runner.ROOT):
    """Check every value of the command line before anything is written."""
    if mc < 0:
        raise ParameterError("--mc", f"{mc} samples: give 0 for the nominal run only, or more")
    if seed < 0:
        raise ParameterError("--seed", f"{seed}: the seed must be 0 or more")
    if jobs is not None and jobs < 1:
        raise ParameterError("--jobs", f"{jobs}: at least one worker")
    try:
        base = runner.corners(root)
        table = runner.corners(root, crossings=True)
        every = runner.benches(root)
    except runner.RunnerError as error:
        raise ParameterError("--corners", str(error)) from None

    # the named corners, or the limits file's, then the four crossings when asked for
    names = split_names(corner_names) if corner_names else list(base)
    if crossings:
        names += [name for name in table if name not in base and name not in names]
    unknown = [name for name in names if name not in table]
    if unknown or not names:
        raise ParameterError("--corners", f"no corner {', '.join(unknown) or 'named'} (corners: {', '.join(table)})")
    if len(set(names)) != len(names):
        raise ParameterError("--corners", "a corner is named twice")

    chosen = split_names(bench_names) if bench_names else list(every)
    unknown = [name for name in chosen if name not in every]
    if unknown or not chosen:
        raise ParameterError("--benches", f"no bench {', '.join(unknown) or 'named'} (benches: {', '.join(every)})")
    if len(set(chosen)) != len(chosen):
        raise ParameterError("--benches", "a bench is named twice")

    try:
        path = runner.netlist_path(netlist, root)
    except runner.RunnerError as error:
        raise ParameterError("--netlist", str(error)) from None
    return Choice([table[name] for name in names], [every[name] for name in chosen], mc, seed,
                  jobs or cores(), path, netlist)


def commit(root=runner.ROOT):
    """The commit of the tree, marked when the sources hold changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
        if head.returncode:
            return "unversioned"
        clean = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "gaintk", "designs", "signoff"], cwd=root,
                               capture_output=True)
    except FileNotFoundError:
        return "unversioned"
    return head.stdout.strip() + ("" if clean.returncode == 0 else "-dirty")


def run_name(revision, choice):
    corners = "-".join(corner.name for corner in choice.corners)
    extracted = "_extracted" if choice.netlist_kind == "extracted" else ""
    return f"{revision}_seed{choice.seed}_mc{choice.mc}_{corners}{extracted}"


def render_schematic(root=runner.ROOT):
    from gaintk.blocks import integ1
    return integ1.write_netlist((Path(root) / runner.SCHEMATIC).parent, Path(root) / "designs/integ1/design.toml")


def simulate(choice, command, output=None, runs=None, executor=None, echo=print, root=runner.ROOT):
    """Run every task, write results.csv and the datasheet, and return the run's folder and results."""
    from rich.progress import BarColumn, MofNCompleteColumn, Progress, TextColumn, TimeElapsedColumn

    if choice.netlist_kind == "schematic":
        render_schematic(root)
    revision = commit(root)
    name = run_name(revision, choice)
    folder = Path(runs or Path(root) / runner.RUNS) / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    overrides = runner.overrides(root)
    figures = [row.figure for row in datasheet.spec_rows(root)]
    tasks = runner.plan(choice.benches, choice.corners, choice.mc, choice.seed, choice.jobs, folder / "work",
                        choice.netlist, overrides, figures=figures)
    echo(f"sim: {len(choice.benches)} benches at {len(choice.corners)} corners, nominal and {choice.mc} samples, "
         f"{len(tasks)} tasks on {choice.jobs if executor is None else 'the given'} workers, in {folder}")

    # a bar for each corner, counting bench runs
    start = time.monotonic()
    per_corner = len(choice.benches) * (choice.mc + 1)
    with Progress(TextColumn("{task.description:>14}"), BarColumn(), MofNCompleteColumn(), TextColumn("{task.fields[failed]}"),
                  TimeElapsedColumn()) as progress:
        bars = {corner.name: progress.add_task(corner.name, total=per_corner, failed="") for corner in choice.corners}
        failed = {corner.name: 0 for corner in choice.corners}

        def report(task, found):
            corner = task.corner.name
            failed[corner] += sum(bool(result.failure) for result in found)
            progress.update(bars[corner], advance=len(found), failed=f"{failed[corner]} failed" if failed[corner] else "")
            span = "nominal" if not task.samples else f"samples {task.samples[0]}-{task.samples[-1]}"
            bad = [result for result in found if result.failure]
            progress.console.print(f"sim: {task.bench.name} {corner} {span}: {len(found) - len(bad)} of "
                                   f"{len(found)} runs gave figures, {max(r.seconds for r in found):.0f} s")
            for result in bad:
                progress.console.print(f"sim: FAILED {task.bench.name} {corner} sample {result.sample}: {result.failure}")

        found = runner.execute(tasks, executor, choice.jobs, report)
    wall = time.monotonic() - start

    results.write(folder / "results.csv", found)
    datasheet.write_run(folder, name=name, command=command, commit=revision, seed=choice.seed,
                        mc=choice.mc, corners=[corner.name for corner in choice.corners],
                        benches=[bench.name for bench in choice.benches], netlist=choice.netlist_kind,
                        wall_s=round(wall, 1))
    echo(f"sim: wrote {folder / 'results.csv'} after {wall:.0f} s")
    written = datasheet.write(folder / "results.csv", output, root)
    echo(f"sim: wrote {written}")
    return folder, found


def command_line(choice, root=runner.ROOT):
    """The command that repeats the run, from the values that it took."""
    words = ["gaintk", "sim", "integ1", "--corners", ",".join(corner.name for corner in choice.corners),
             "--mc", str(choice.mc), "--seed", str(choice.seed)]
    if [bench.name for bench in choice.benches] != list(runner.benches(root)):
        words += ["--benches", ",".join(bench.name for bench in choice.benches)]
    if choice.netlist_kind != "schematic":
        words += ["--netlist", choice.netlist_kind]
    return " ".join(shlex.quote(word) for word in words)
