# Datasheet of the first integrator

import contextlib
import io
import math
import os
import re
import tempfile
import tomllib
from pathlib import Path

from gaintk.blocks import integ1
from gaintk.sim import gain, results, runner, settle, waves
from gaintk.sim.results import Row

DATASHEET = Path("designs/integ1/datasheet.md")
RUN_FILE = "run.toml"

PIN_USES = {
    "VDD": "supply", "VSS": "ground",
    "IBIAS": "bias current in, 10 uA, off in power-down",
    "VCM": "common mode, VDD/2", "VREFP": "positive reference, VCM + 0.5 V", "VREFN": "negative reference, VCM - 0.5 V",
    "INP": "input, sampled on the bottom plates in phase 1", "INN": "input, sampled on the bottom plates in phase 1",
    "OUTP": "output", "OUTN": "output",
    "SUMP": "summing node, the OTA's input", "SUMN": "summing node, the OTA's input",
    "TOPP": "top plate of Cs", "TOPN": "top plate of Cs", "BOTP": "bottom plate of Cs", "BOTN": "bottom plate of Cs",
    "EN": "bias enable", "ENB": "complement of EN",
    "PRE": "precharge of the CMFB node and the outputs",
    "HOLD": "ties the summing nodes towards VCM until the integrator is released",
    "HOLDB": "complement of HOLD",
    "P1": "phase 1", "P1B": "complement of P1", "P1D": "delayed phase 1", "P1DB": "complement of P1D",
    "P2": "phase 2", "P2B": "complement of P2",
    "DP": "delayed phase 2 with the bit high", "DPB": "complement of DP",
    "DN": "delayed phase 2 with the bit low", "DNB": "complement of DN",
    "GCP1": "gate of the PMOS cascode on OUTP", "GCP2": "gate of the PMOS cascode on OUTN",
    "GCN1": "gate of the NMOS cascode on OUTP", "GCN2": "gate of the NMOS cascode on OUTN",
}

# the project's own rows that the command benches print
OWN_ROWS = (
    Row("stability_main", "stability.pm_main_deg", "deg", least=60),
    Row("stability_boosters", "stability.pm_booster_deg", "deg", least=45),
)

# the sizing's prediction of each row, from the design point's prediction tables
PREDICTIONS = {"dc_gain": "dc_gain_edge_db", "dc_gain_68": "dc_gain_edge_db", "settling": "settle_ns",
               "supply_current": "idd_ma", "wake": "wake_ns"}

PLOTS = {"gain": "datasheet_gain.png", "settle": "datasheet_settle.png", "samples": "datasheet_samples.png"}


class DatasheetError(ValueError):
    """The datasheet cannot be written from what the run left."""


def spec_rows(root=runner.ROOT):
    found = []
    for row in runner.rows(root):
        found.append(Row(row["name"], row["figure"], row.get("unit", ""), row.get("min"), row.get("max"),
                         bool(row.get("stretch"))))
    return found + list(OWN_ROWS)


def number(value, digits=4):
    if value is None:
        return "-"
    return f"{value:.{digits}g}"


# run metadata

def write_run(folder, **fields):
    lines = []
    for key, value in fields.items():
        if isinstance(value, str):
            lines.append(f"{key} = {value!r}".replace("'", '"'))
        elif isinstance(value, (list, tuple)):
            lines.append(f"{key} = [{', '.join(repr(item).replace(chr(39), chr(34)) for item in value)}]")
        else:
            lines.append(f"{key} = {value}")
    (Path(folder) / RUN_FILE).write_text("\n".join(lines) + "\n")


def read_run(folder):
    path = Path(folder) / RUN_FILE
    try:
        run = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file; the datasheet names the run from it") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    missing = [key for key in ("name", "command", "commit", "seed", "mc", "corners", "benches", "netlist")
               if key not in run]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return run


# plots

def nominal_waves(folder, corner, bench, stem, names):
    path = Path(folder) / "work" / f"{corner}_{bench}_{runner.NOMINAL}" / f"{stem}_{runner.NOMINAL}.raw"
    return runner.read_raw(path, names)


def finish(figure, axes, path, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.legend(fontsize=7, ncol=3)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, path)


def plot_gain(folder, corners, path, limit):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=90)
    for corner in corners:
        found = nominal_waves(folder, corner, "gain", "gain", gain.columns(None))
        with contextlib.redirect_stdout(io.StringIO()):
            measured = gain.gain(found)
        pairs = sorted(measured.inside, key=lambda pair: pair.middle)
        line, = axes.plot([pair.middle for pair in pairs], [pair.db for pair in pairs], marker=".", label=corner)

        # mark the pairs whose vid step is under the bench's resolution, which read as its floor
        floor = [pair for pair in pairs if not pair.resolved]
        axes.plot([pair.middle for pair in floor], [pair.db for pair in floor], linestyle="none", marker="x",
                  color=line.get_color())
    axes.axhline(limit, color="black", linewidth=0.8, linestyle="--")
    axes.text(0.01, 0.02, f"x: vid step under {gain.RESOLUTION_V * 1e6:g} uV, the bench's floor",
              transform=axes.transAxes, fontsize=7)
    finish(figure, axes, path, "differential output (V)", "incremental gain (dB)",
           "Incremental gain over the output swing, nominal runs")


def plot_settle(folder, corners, path, limit):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=90)
    for corner in corners:
        found = nominal_waves(folder, corner, "settle", "settle", ("vod", "p2"))
        span, end, final = settle.window(found)
        time, vod = found["time"], found["vod"]
        shown = [i for i in range(len(time)) if span.rise - 2e-9 <= time[i] <= span.rise + 40e-9]
        axes.plot([(time[i] - span.rise) * 1e9 for i in shown], [(vod[i] - final) * 1e3 for i in shown],
                  label=corner)
    for edge in (settle.BAND_V, -settle.BAND_V):
        axes.axhline(edge * 1e3, color="black", linewidth=0.8, linestyle="--")
    axes.axvline(limit, color="grey", linewidth=0.8, linestyle=":")
    axes.set_ylim(-6, 6)
    finish(figure, axes, path, "time from the integration phase's edge (ns)", "vod less its final value (mV)",
           f"Settling of a 0.8 V step, band of {settle.BAND_V * 1e3:g} mV, nominal runs")


def plot_samples(spreads_by_row, path):
    import matplotlib.pyplot as plt
    figure, panes = plt.subplots(1, len(spreads_by_row), figsize=(3.2 * len(spreads_by_row), 3.2), dpi=90)
    panes = panes if len(spreads_by_row) > 1 else [panes]
    for axes, (row, found) in zip(panes, spreads_by_row):
        for spread in found:
            if spread.samples:
                axes.hist(list(spread.samples.values()), bins=12, alpha=0.55, label=spread.corner)
        if row.most is not None:
            axes.axvline(row.most, color="black", linewidth=0.8, linestyle="--")
        axes.set_xlabel(f"{row.figure} ({row.unit})")
        axes.set_ylabel("samples")
        axes.legend(fontsize=7)
        axes.grid(alpha=0.3)
    figure.suptitle("Mismatch samples")
    figure.tight_layout()
    save(figure, path)


def save(figure, path):
    import matplotlib.pyplot as plt
    path = Path(path)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.stem}.", suffix=".png", dir=path.parent)
    os.close(handle)
    try:
        figure.savefig(temporary)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    finally:
        plt.close(figure)
        Path(temporary).unlink(missing_ok=True)


def plots(folder, run, found, rows, output):
    """Draw each plot that the run's benches allow; return {plot: file name} and {plot: why not drawn}."""
    import matplotlib
    matplotlib.use("Agg")
    drawn, skipped = {}, {}
    corners = run["corners"]
    limits = {row.name: row for row in rows}
    for name, bench, draw, limit in (("gain", "gain", plot_gain, limits.get("dc_gain")),
                                     ("settle", "settle", plot_settle, limits.get("settling"))):
        if bench not in run["benches"]:
            skipped[name] = f"the run holds no {bench} bench"
            continue
        if limit is None:
            raise DatasheetError(f"the {name} plot needs the row of its limit, and the limits file has none")
        try:
            draw(folder, corners, output / PLOTS[name], limit.least if limit.least is not None else limit.most)
        except (waves.WaveError, waves.PhaseError) as error:
            raise DatasheetError(f"the {name} plot cannot be drawn: {error}") from None
        drawn[name] = PLOTS[name]
    chosen = [(row, found[row.name]) for row in rows if row.name in ("wake", "g1_error") and row.name in found]
    chosen = [(row, spread) for row, spread in chosen if any(s.samples for s in spread)]
    if chosen:
        plot_samples(chosen, output / PLOTS["samples"])
        drawn["samples"] = PLOTS["samples"]
    else:
        skipped["samples"] = "the run holds no samples of wake or g1_error"
    return drawn, skipped


# text

def design_table(design):
    lines = ["| part | device | W (um) | L (um) | fingers | current (uA) |", "|---|---|---|---|---|---|"]
    for part, table in design.items():
        if isinstance(table, dict) and "dev" in table:
            lines.append(f"| {part} | {table['dev']} | {table.get('w', '-')} | {table.get('l', '-')} | "
                         f"{table.get('fingers', '-')} | {table.get('current_ua', '-')} |")
    return lines


GAIN_FIGURE = "gain.dc_gain_db"
GAIN_STEP_V = 0.1


def floor_note():
    """What a gain figure at the gain bench's floor says, beside each table of that figure."""
    floor_db = 20 * math.log10(GAIN_STEP_V / gain.RESOLUTION_V)
    return (f"A figure of about {floor_db:.2f} dB is the gain bench's floor: the {GAIN_STEP_V:g} V step of vod moved vid "
            f"by less than the bench's resolution of {gain.RESOLUTION_V * 1e6:g} uV, so the gain is at least that "
            "and the bench gives no more. It is not the OTA's gain, and must not be taken as the gain A_v of eq. (5) "
            "of High-order cascade multibit sigma-delta modulators for xDSL applications, section 3.")


def row_table(row, found, predictions):
    lines = ["| corner | typ | min | max | samples | mean | sigma | worst sample | outside the limit | failed | "
             "prediction |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for spread in found:
        worst = spread.worst
        predicted = predictions.get(spread.corner, {}).get(PREDICTIONS.get(row.name, ""))
        lines.append(f"| {spread.corner} | {number(spread.nominal)} | {number(spread.least)} | "
                     f"{number(spread.most)} | {len(spread.samples)} | {number(spread.mean)} | "
                     f"{number(spread.sigma, 3)} | {f'{number(worst[1])} (sample {worst[0]})' if worst else '-'} | "
                     f"{spread.outside} | {len(spread.failed)} | {number(predicted)} |")
    return lines


def shown(path, root):
    """A path as the project names it, from its root where it lies inside."""
    text = str(path)
    return text.replace(f"{Path(root).resolve()}/", "")


# the run's own files, which a failure names and which results.csv keeps
RUN_FILE_MENTION = re.compile(r",? see (?:build/|/)\S+| \((?:build/|/)[^()\s]*\)|(?:build/|/)\S+?\.(?:raw|log): ")


def reason(failure, root):
    """A failure as the datasheet gives it, without the run's file names."""
    return RUN_FILE_MENTION.sub("", shown(failure, root)).replace("|", "/")


def tables(found_results, run, root=runner.ROOT):
    """The rows that the run's benches give, and each row's spread at every corner of the run."""
    rows = [row for row in spec_rows(root) if row.bench in run["benches"]]
    return rows, {row.name: results.spreads(found_results, row, run["corners"]) for row in rows}


def render(found_results, run, root=runner.ROOT, drawn=None, skipped=None, results_path=None, spread=None):
    """The datasheet's text from a run's results, with the rows and spreads of tables."""
    drawn, skipped = drawn or {}, skipped or {}
    rows, found = spread or tables(found_results, run, root)
    results_path = results_path or Path(root) / runner.RUNS / run["name"] / "results.csv"
    design = integ1.load(Path(root) / "designs/integ1/design.toml")
    predictions = design.get("prediction", {})
    table = runner.corners(root, crossings=True)
    corners = run["corners"]

    samples = f"{run['mc']} mismatch samples with seed {run['seed']}" if run["mc"] else "no mismatch samples"
    lines = [f"# {runner.CELL} datasheet", "",
             f"This file is generated by `{run['command']}` (gaintk/sim/datasheet.py) from run {run['name']}, "
             f"commit {run['commit']}, on the {run['netlist']} netlist. Rerun the command, or "
             f"`gaintk report datasheet {shown(results_path, root)}`, rather than editing it.", "",
             f"The first integrator of the 2-1-1 cascade was simulated at {len(corners)} corners with "
             f"{samples} at each. Every bench ran on one ngspice thread. A deck bench's sample is drawn by "
             "`setseed` and `reset` in a process that loaded the kit once, and a command bench's sample by "
             "`.option seed` in each of its own runs.", "",
             "## Pins", "", "| pin | use |", "|---|---|"]
    lines += [f"| {pin} | {PIN_USES[pin]} |" for pin in integ1.PINS]
    lines += ["", "## Design point", "", "The committed design point gives these devices.", ""]
    lines += design_table(design)
    sequencer = design.get("sequencer", {})
    lines += ["", "## Power-up order", "",
              "The sequencer raises IBIAS and EN one gate delay after REQ rises. It releases the precharge PRE at "
              f"the first rising edge of phase 1 that comes {sequencer.get('t_bias_ns', '-')} ns or more after "
              f"REQ, and the integrator (HOLD low, HOLDB high) at the first rising edge of phase 1 that comes "
              f"{sequencer.get('t_release_ns', '-')} ns or more after PRE falls. Power-down reverses the order.",
              "", "## Conditions", "", "| corner | process | VDD (V) | T (C) | res | cap |", "|---|---|---|---|---|---|"]
    for name in corners:
        corner = table[name]
        lines.append(f"| {name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | {corner.res} | {corner.cap} |")
    overrides = runner.overrides(root)
    for bench, values in overrides.items():
        if bench in run["benches"]:
            lines += ["", f"The {bench} bench runs at " + " and ".join(
                f"{key} = {value:g}" for key, value in values.items()) + " at every corner."]

    lines += ["", "## Figures", "",
              "typ is the nominal run at the corner, min and max cover the nominal run and every sample, mean and "
              "sigma cover the samples, and the worst sample is the one furthest toward the limit. The prediction "
              "is the sizing's.", ""]
    for row in rows:
        kind = "stretch row" if row.stretch else "row"
        lines += [f"### {row.name}", "", f"{row.figure}, {kind} limit {row.limit()}, from run {run['name']}", ""]
        lines += row_table(row, found[row.name], predictions) + [""]
        if row.figure == GAIN_FIGURE:
            lines += [floor_note(), ""]

    failures = sorted((result for result in found_results if result.failure),
                      key=lambda r: (r.corner, r.bench, results.sample_key(r.sample)))
    if failures:
        lines += ["## Failed runs", "", f"The reasons with the run's log files are in {shown(results_path, root)}.",
                  "", "| corner | bench | sample | reason |", "|---|---|---|---|"]
        lines += [f"| {r.corner} | {r.bench} | {r.sample} | {reason(r.failure, root)} |" for r in failures]
        lines.append("")

    lines += ["## Plots", ""]
    titles = {"gain": "Incremental gain over the output swing", "settle": "Settling waveform with its band",
              "samples": "Wake-up and g1_error over the samples"}
    for name, title in titles.items():
        if name in drawn:
            lines += [f"![{title}]({drawn[name]})", ""]
        else:
            lines += [f"{title}: not drawn, because {skipped.get(name, 'the run does not allow it')}.", ""]
    return "\n".join(lines).rstrip() + "\n", found, rows


def write(results_path, output=None, root=runner.ROOT):
    """Write the datasheet and its plots from a results file and the run file beside it."""
    results_path = Path(results_path)
    folder = results_path.parent
    run = read_run(folder)
    found_results = results.read(results_path)
    output = Path(output) if output else Path(root) / DATASHEET
    output.parent.mkdir(parents=True, exist_ok=True)
    rows, found = tables(found_results, run, root)
    drawn, skipped = plots(folder, run, found, rows, output.parent)
    text, _, _ = render(found_results, run, root, drawn, skipped, results_path, (rows, found))
    handle, temporary = tempfile.mkstemp(prefix=f".{output.name}.", dir=output.parent)
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.chmod(temporary, 0o644)
    os.replace(temporary, output)
    return output
