# Simulation runner and datasheet

import csv
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, gaintk
from gaintk.pdk import sky130
from gaintk.sim import datasheet, results, runner
from gaintk.sim.results import Row, Spread
from gaintk.sim.runner import NOMINAL, Result

CASES = ROOT / "tests" / "cases" / "runner"
TT = sky130.Corner("tt", "tt", 1.8, 27)
PD = runner.Bench("pd", "designs/integ1/benches/pd.sp")
SETTLE = runner.Bench("settle", "designs/integ1/benches/settle.sp", "python3 -m gaintk.sim.settle")


def task(bench=PD, samples=(1, 2), folder="/tmp/unused", required=()):
    return runner.Task(bench, TT, samples, 7, folder, str(ROOT / runner.SCHEMATIC), required=required)


# seeds and shares

def test_sample_seeds_follow_the_seed_and_the_sample_alone():
    assert runner.sample_seed(7, 1) == runner.sample_seed(7, 1)
    seeds = {runner.sample_seed(seed, k) for seed in (0, 7, 8) for k in range(1, 41)}
    assert len(seeds) == 3 * 40
    assert all(1 <= seed < 2 ** 31 for seed in seeds)


def test_shares_cover_every_sample_once_in_order():
    assert runner.shares(40, 3) == [tuple(range(1, 15)), tuple(range(15, 28)), tuple(range(28, 41))]
    assert runner.shares(2, 4) == [(1,), (2,)]
    assert runner.shares(5, 1) == [(1, 2, 3, 4, 5)]


def test_plan_runs_the_nominal_and_each_share_in_folders_of_their_own(tmp_path):
    tasks = runner.plan([PD, SETTLE], [TT], 4, 7, 2, tmp_path, "net.spice", {"pd": {"temp": 27}}, split=2,
                        figures=["pd.ipd_ua", "settle.settle_ns"])
    assert [(t.bench.name, t.samples) for t in tasks] == [
        ("settle", ()), ("settle", (1, 2)), ("settle", (3, 4)), ("pd", ()), ("pd", (1, 2)), ("pd", (3, 4))]
    assert len({t.folder for t in tasks}) == len(tasks)
    assert {t.required for t in tasks if t.bench.name == "pd"} == {("ipd_ua",)}


def test_a_command_benchs_samples_are_spread_one_a_task(tmp_path):
    stability = runner.Bench("stability", command="python3 -m gaintk.sim.stability_bench")
    tasks = runner.plan([stability], [TT], 3, 7, 8, tmp_path, "net.spice")
    assert [t.samples for t in tasks] == [(), (1,), (2,), (3,)]


# the deck of a task

def test_each_sample_is_seeded_redrawn_and_marked(schematic):
    text, printed, written = runner.compose(task(samples=(3, 4)))
    assert printed == ["ipd_ua"] and written == []
    assert ".param MC_MM_SWITCH=1" in text
    assert ".param vdd=1.8" in text and ".temp 27" in text
    body = text.split(".control", 1)[1]
    first, second = runner.sample_seed(7, 3), runner.sample_seed(7, 4)
    assert body.index(f"setseed {first}") < body.index("@@begin 3") < body.index("@@end 3") \
        < body.index(f"setseed {second}") < body.index("@@begin 4")
    assert body.count("reset") == 2 and body.count("tran 1n 200n") == 2
    assert "sky130.lib.spice" not in text


def test_the_nominal_run_draws_no_mismatch(schematic):
    text, _, _ = runner.compose(task(samples=()))
    assert ".param MC_MM_SWITCH=0" in text
    assert "setseed" not in text and "reset" not in text
    assert "@@begin nominal" in text


def test_vectors_for_a_post_script_go_to_a_raw_file_per_sample(schematic):
    text, _, written = runner.compose(task(SETTLE, samples=(1, 2)))
    assert written == [("settle", ["vod", "p2"])]
    assert "write settle_1.raw vod p2" in text and "write settle_2.raw vod p2" in text
    assert "wrdata" not in text


def test_the_corner_sets_vdd_and_temperature(schematic):
    ss = sky130.Corner("ss", "ss", 1.71, 85, "high", "high")
    text, _, _ = runner.compose(runner.Task(PD, ss, (), 7, "/tmp/unused", str(ROOT / runner.SCHEMATIC)))
    assert ".param vdd=1.71" in text and ".temp 85" in text
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high.spice" in text


@pytest.mark.parametrize("old, new, message", [
    (".control", ".options seed=3\n.control", "the runner sets the seeds"),
    ("tran 1n 200n", "tran 1n 200n\ntran 1n 100n", "2 analyses"),
    (".lib sky130.lib.spice tt", "", "0 lines .lib"),
], ids=["seed", "two analyses", "no kit"])
def test_a_deck_out_of_form_is_refused(tmp_path, schematic, old, new, message):
    deck = tmp_path / "benches" / "pd.sp"
    deck.parent.mkdir()
    text = (ROOT / PD.deck).read_text().replace("../../../build/integ1/integ1.spice", str(schematic))
    deck.write_text(text.replace(old, new, 1))
    for name in ("clockgen.sp", "sequencer.sp"):
        shutil.copy(ROOT / "designs/integ1/benches" / name, deck.parent / name)
    broken = runner.Task(runner.Bench("pd", str(deck)), TT, (), 7, str(tmp_path / "run"), str(schematic))
    with pytest.raises(runner.RunnerError, match=message):
        runner.compose(broken)


# the log

LOG = """Circuit: * pd
@@begin 1
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ipd_ua = 1.0e-03
@@end 1
@@begin 2
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ipd_ua = 2.0e-03
@@end 2
@@begin 3
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
"""


def test_a_sample_that_never_ends_has_no_lines():
    found = runner.sections(LOG)
    assert found["1"] == ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "ipd_ua = 1.0e-03"]
    assert found["3"] is None
    assert "4" not in found


def test_printed_figures_are_read():
    lines = runner.sections(LOG)["2"]
    assert runner.printed_figures(lines, ["ipd_ua"], 27) == ({"ipd_ua": 2e-3}, "")


@pytest.mark.parametrize("lines, message", [
    (["Doing analysis at TEMP = 27", "Error: no such vector ivdd"], "ngspice reported"),
    (["Doing analysis at TEMP = 27", "ivdd = 1e-9"], "no figure ipd_ua"),
    (["Doing analysis at TEMP = 27", "ipd_ua = unknown"], "unparsed line"),
    (["Doing analysis at TEMP = 85", "ipd_ua = 1e-3"], "not 27 C"),
    (["ipd_ua = 1e-3"], "0 analyses"),
], ids=["error", "missing", "garbled", "temperature", "no analysis"])
def test_a_bad_sample_fails_with_its_reason(lines, message):
    figures, reason = runner.printed_figures(lines, ["ipd_ua"], 27)
    assert figures is None and message in reason


def test_a_figure_that_a_row_reads_must_be_given():
    assert runner.complete({"ipd_ua": 1.0}, ("ipd_ua",)) == ({"ipd_ua": 1.0}, "")
    figures, reason = runner.complete({"ivdd": 1.0}, ("ipd_ua",))
    assert figures is None and "no figure ipd_ua" in reason


# results file

def sample_results():
    return [Result("tt", NOMINAL, "", "pd", {"ipd_ua": 0.0011}),
            Result("tt", "2", "9", "pd", {"ipd_ua": 0.0007}),
            Result("tt", "1", "8", "pd", failure="ngspice reported: Error"),
            Result("ss", NOMINAL, "", "settle", {"settle_ns": 15.03, "step_v": 0.8})]


def test_results_are_written_whole_and_read_back(tmp_path):
    path = tmp_path / "run" / "results.csv"
    results.write(path, sample_results())
    rows = list(csv.reader(path.read_text().splitlines()))
    assert tuple(rows[0]) == results.COLUMNS
    assert len(rows) == 1 + 5
    found = {(r.corner, r.sample, r.bench): r for r in results.read(path)}
    assert found[("tt", "1", "pd")].failure == "ngspice reported: Error"
    assert found[("ss", NOMINAL, "settle")].figures == {"settle_ns": 15.03, "step_v": 0.8}
    assert [p.name for p in path.parent.iterdir()] == ["results.csv"]


@pytest.mark.parametrize("line, message", [
    ("tt,nominal,,pd,ipd_ua,lots,", "not a number"),
    ("tt,nominal,,pd,ipd_ua", "fields"),
    ("tt,first,,pd,ipd_ua,1,", "without its corner, bench or sample"),
    ("tt,1,8,pd,ipd_ua,1,failed", "also holds a figure"),
], ids=["value", "short", "sample", "failure with figure"])
def test_a_garbled_results_file_fails(tmp_path, line, message):
    path = tmp_path / "results.csv"
    path.write_text(",".join(results.COLUMNS) + "\n" + line + "\n")
    with pytest.raises(results.ResultsError, match=message):
        results.read(path)


def test_a_missing_results_file_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="no such file"):
        results.read(tmp_path / "results.csv")


# statistics

MOST = Row("settling", "settle.settle_ns", "ns", most=20)
LEAST = Row("dc_gain", "gain.dc_gain_db", "dB", least=60)


@pytest.mark.parametrize("values", [{"1": 12.0, "2": 19.0, "3": 15.0}, {"1": 19.0, "2": 12.0, "3": 15.0}],
                         ids=["rising", "falling"])
def test_least_most_and_worst_are_picked_in_either_order(values):
    spread = Spread(MOST, "tt", nominal=14.0, samples=values)
    assert spread.least == 12.0 and spread.most == 19.0
    assert spread.worst[1] == 19.0 and values[spread.worst[0]] == 19.0
    low = Spread(LEAST, "tt", nominal=80.0, samples={k: v + 60 for k, v in values.items()})
    assert low.worst[1] == 72.0 and low.least == 72.0 and low.most == 80.0


def test_mean_and_sigma_cover_the_samples_only():
    spread = Spread(MOST, "tt", nominal=100.0, samples={"1": 10.0, "2": 12.0})
    assert spread.mean == 11.0
    assert spread.sigma == pytest.approx(2 ** 0.5)
    assert spread.most == 100.0


def test_a_sample_just_past_a_limit_is_outside():
    assert Spread(MOST, "tt", 14.0, {"1": 20.001, "2": 19.0}).outside == 1
    assert Spread(MOST, "tt", 14.0, {"1": 20.0, "2": 19.0}).outside == 0
    assert Spread(LEAST, "tt", 80.0, {"1": 59.999}).outside == 1
    assert Spread(LEAST, "tt", 60.0, {"1": 61.0}).outside == 0


def test_a_failed_run_is_counted_and_not_taken_as_a_figure():
    found = results.spreads(sample_results(), Row("pd_current", "pd.ipd_ua", "uA", most=5), ["tt"])[0]
    assert found.nominal == 0.0011 and found.samples == {"2": 0.0007}
    assert found.failed == ["1"]


def run_file(**changes):
    run = {"name": "abc_seed7_mc2_tt", "command": "gaintk sim integ1 --corners tt --mc 2", "commit": "abc",
           "seed": 7, "mc": 2, "corners": ["tt"], "benches": ["settle", "pd"], "netlist": "schematic"}
    run.update(changes)
    return run


def table_line(text, row, corner):
    section = text.split(f"### {row}\n", 1)[1].split("###", 1)[0]
    return next(line for line in section.splitlines() if line.startswith(f"| {corner} |"))


def test_the_datasheet_shows_a_sample_past_its_limit_as_outside():
    found = [Result("tt", NOMINAL, "", "settle", {"settle_ns": 12.6}),
             Result("tt", "1", "8", "settle", {"settle_ns": 20.001}),
             Result("tt", "2", "9", "settle", {"settle_ns": 19.999}),
             Result("tt", NOMINAL, "", "pd", {"ipd_ua": 0.001}),
             Result("tt", "1", "8", "pd", failure="ngspice ran past 2100 s")]
    text, _, _ = datasheet.render(found, run_file())
    cells = [cell.strip() for cell in table_line(text, "settling", "tt").split("|")[1:-1]]
    assert cells[:2] == ["tt", "12.6"] and cells[4] == "2" and cells[8] == "1"
    assert cells[7] == "20 (sample 1)"
    pd = [cell.strip() for cell in table_line(text, "pd_current", "tt").split("|")[1:-1]]
    assert pd[8] == "0" and pd[9] == "1"
    assert "ngspice ran past 2100 s" in text
    assert "generated by `gaintk sim integ1 --corners tt --mc 2`" in text
    assert "verdict" not in text.lower() and "PASS" not in text


def test_the_gain_tables_carry_the_floor_note():
    # 0.1 V over 5 uV is 20000, 86.02 dB; the note stands below each table of the gain figure only
    found = [Result("tt", NOMINAL, "", "gain", {"dc_gain_db": 86.02}),
             Result("tt", NOMINAL, "", "settle", {"settle_ns": 12.6})]
    text, _, _ = datasheet.render(found, run_file(benches=["gain", "settle"]))
    sections = {part.split("\n", 1)[0]: part for part in text.split("### ")[1:]}
    for row in ("dc_gain", "dc_gain_68"):
        assert "about 86.02 dB is the gain bench's floor" in sections[row], row
        assert sections[row].index("| tt |") < sections[row].index("floor")
    assert "floor" not in sections["settling"]


def test_the_datasheet_names_every_pin_of_the_block():
    from gaintk.blocks import integ1
    assert list(datasheet.PIN_USES) == list(integ1.PINS)


def test_a_run_without_its_run_file_cannot_give_a_datasheet(tmp_path):
    results.write(tmp_path / "results.csv", sample_results())
    result = gaintk("report", "datasheet", str(tmp_path / "results.csv"), "--datasheet", str(tmp_path / "d.md"))
    assert result.returncode == 2 and "run.toml" in result.stdout
    assert not (tmp_path / "d.md").exists()


# command line

@pytest.mark.parametrize("arguments, parameter", [
    (["--corners", "tt,nokit"], "--corners"),
    (["--mc", "-1"], "--mc"),
    (["--benches", "pd,noise"], "--benches"),
    (["--jobs", "0"], "--jobs"),
    (["--netlist", "drawn"], "--netlist"),
], ids=["corner", "mc", "bench", "jobs", "netlist"])
def test_a_bad_value_exits_2_and_writes_nothing(tmp_path, arguments, parameter):
    result = gaintk("sim", "integ1", *arguments, "--runs", str(tmp_path / "runs"),
                    "--datasheet", str(tmp_path / "datasheet.md"))
    print(result.stdout + result.stderr)
    assert result.returncode == 2
    assert parameter in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_a_scheduler_that_does_not_answer_exits_2_and_writes_nothing(tmp_path):
    result = gaintk("sim", "integ1", "--dask", "tcp://127.0.0.1:9", "--runs", str(tmp_path / "runs"),
                    "--datasheet", str(tmp_path / "datasheet.md"))
    assert result.returncode == 2 and "--dask" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_the_extracted_netlist_waits_for_the_layout(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "integ1.toml").write_text('[library]\ncells = ["integ1"]\nlayout = ""\n')
    with pytest.raises(runner.RunnerError, match="no layout yet"):
        runner.netlist_path("extracted", tmp_path)


def test_the_extracted_netlist_must_be_written(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "integ1.toml").write_text('[library]\nlayout = "build/integ1/integ1.gds"\n')
    with pytest.raises(runner.RunnerError, match="no build/integ1/integ1_folded.spice; write it with make integ1-extracted"):
        runner.netlist_path("extracted", tmp_path)
    (tmp_path / "build" / "integ1").mkdir(parents=True)
    (tmp_path / "build" / "integ1" / "integ1_folded.spice").write_text("* folded\n")
    assert runner.netlist_path("extracted", tmp_path) == tmp_path / "build" / "integ1" / "integ1_folded.spice"


# samples in ngspice

@pytest.fixture(scope="module")
def split_runs(tmp_path_factory, schematic):
    """Four samples of the power-down bench at tt, split one, two and four ways among workers."""
    found = {}
    for split in (1, 2, 4):
        folder = tmp_path_factory.mktemp(f"split{split}")
        tasks = runner.plan([PD], [TT], 4, 7, 4, folder, schematic, {"pd": {"temp": 27}}, split=split,
                            figures=["pd.ipd_ua"])
        done = runner.execute([t for t in tasks if t.samples], jobs=4)
        print(f"split {split}: {len(done)} samples, {sum(bool(r.failure) for r in done)} failed", flush=True)
        found[split] = {r.sample: r for r in done}
    return found


def test_a_sample_does_not_depend_on_the_split(split_runs):
    for split in (1, 2, 4):
        assert not [r.failure for r in split_runs[split].values() if r.failure]
    for sample in ("1", "2", "3", "4"):
        values = {split: split_runs[split][sample].figures["ipd_ua"] for split in (1, 2, 4)}
        assert len(set(values.values())) == 1, values


def test_two_samples_differ_and_a_sample_repeats(split_runs):
    figures = {sample: r.figures["ipd_ua"] for sample, r in split_runs[1].items()}
    assert len(set(figures.values())) == 4

    # sample 3 ran third in one process and alone in another
    assert split_runs[1]["3"].figures == split_runs[4]["3"].figures


def test_four_samples_on_a_local_dask_cluster_give_the_same_figures(tmp_path, split_runs, schematic):
    from distributed import Client, LocalCluster

    tasks = runner.plan([PD], [TT], 4, 7, 2, tmp_path, schematic, {"pd": {"temp": 27}}, split=2,
                        figures=["pd.ipd_ua"])
    with LocalCluster(n_workers=2, threads_per_worker=1, host="127.0.0.1", dashboard_address=None,
                      processes=True) as cluster, Client(cluster) as client:
        done = runner.execute([t for t in tasks if t.samples], client.get_executor())
    print(f"dask: {len(done)} samples", flush=True)
    assert {r.sample: r.figures for r in done} == {k: r.figures for k, r in split_runs[1].items()}


# a failed sample through the command line

def project_copy(tmp_path, deck):
    """A copy of the project's sources with the power-down bench replaced."""
    copy = tmp_path / "project"
    for part in ("gaintk", "designs", "signoff"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(CASES / deck, copy / "designs/integ1/benches/pd.sp")
    return copy


@pytest.mark.parametrize("deck, reason", [
    ("pd_error.sp", "ngspice reported"),
    ("pd_missing.sp", "no figure ipd_ua"),
    ("pd_garbled.sp", "unparsed line: ipd_ua = unknown"),
], ids=["error", "missing figure", "garbled line"])
def test_a_failed_sample_makes_the_command_exit_1(tmp_path, deck, reason):
    copy = project_copy(tmp_path, deck)
    result = subprocess.run([sys.executable, "-m", "gaintk", "sim", "integ1", "--corners", "tt", "--benches", "pd",
                             "--mc", "1", "--jobs", "2", "--datasheet", str(tmp_path / "datasheet.md")],
                            cwd=copy, env={**__import__("os").environ, "PYTHONPATH": str(copy)},
                            capture_output=True, text=True, timeout=600)
    print(result.stdout[-3000:] + result.stderr[-3000:])
    assert result.returncode == 1
    assert "2 of 2 runs FAILED" in result.stdout
    [folder] = (copy / "build/integ1/sim").iterdir()
    lines = list(csv.DictReader((folder / "results.csv").read_text().splitlines()))
    assert len(lines) == 2 and all(reason in line["failure"] and not line["value"] for line in lines)
    text = (tmp_path / "datasheet.md").read_text()
    assert "## Failed runs" in text and reason in text


def test_a_measured_figure_is_read_with_its_window():
    lines = ["Doing analysis at TEMP = 27", "ivdd                =  -1.062276e-09 from=  1.000000e-07 to=  2.000000e-07"]
    assert runner.printed_figures(lines, ["ivdd"], 27) == ({"ivdd": -1.062276e-09}, "")
    figures, reason = runner.printed_figures(["Doing analysis at TEMP = 27", "ivdd = -1e-9 volts"], ["ivdd"], 27)
    assert figures is None and "unparsed line" in reason


def test_a_warning_is_not_an_error():
    lines = ["Warning: Dynamic gmin stepping failed", "Note: Starting source stepping",
             "Doing analysis at TEMP = 27", "ipd_ua = 1e-3"]
    assert runner.printed_figures(lines, ["ipd_ua"], 27) == ({"ipd_ua": 1e-3}, "")
    figures, reason = runner.printed_figures(lines + ["Error: tran simulation(s) aborted"], ["ipd_ua"], 27)
    assert figures is None and "ngspice reported" in reason


# raw files and plots from a small deck of ideal sources, with no kit

def staircase(levels, period, edge=1e-9):
    points = []
    for k, level in enumerate(levels):
        points += [f"{k * period + (edge if k else 0):.6g} {level:.9g}", f"{(k + 1) * period:.6g} {level:.9g}"]
    return " ".join(points)


def synthetic_run(folder):
    """Nominal raw files of the gain and settle benches at tt, as the runner leaves them.

    Each level of the staircase is held for two periods, the first of which steps the input and the
    second leaves it at zero, as in the gain bench after its dwell."""
    levels = [-1.05 + 0.1 * k for k in range(22)]
    deck = f"""* synthetic gain and settle waves
VOD OD 0 PWL({staircase([level for level in levels for _ in range(2)], 50e-9)})
VIN IN 0 PULSE(0 0.4 49.9n 0.1n 0.1n 49.8n 100n)
VP1 P1 0 PULSE(0 1.8 1n 0.1n 0.1n 24.8n 50n)
VP2 P2 0 PWL(0 0 100n 0 100.1n 1.8 320n 1.8 320.1n 0)
BSET ST 0 V = time < 100.05n ? 0 : 0.8 * (1 - exp(-(time - 100.05n) / 2n))
BDD DD 0 V = 1
RDD DD 0 1k
.control
tran 0.1n 2190n
let vod = v(od)
let vid = -v(od) / 1e4
let vin = v(in)
let p1 = v(p1)
write gain_nominal.raw vod vid vin p1
let vod = v(st)
let p2 = v(p2)
let idd = -i(bdd)
write settle_nominal.raw vod p2 idd
quit
.endc
.end
"""
    work = folder / "work"
    work.mkdir(parents=True)
    (work / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    for bench in ("gain", "settle"):
        (work / f"tt_{bench}_{NOMINAL}").mkdir()
        shutil.move(work / f"{bench}_{NOMINAL}.raw", work / f"tt_{bench}_{NOMINAL}" / f"{bench}_{NOMINAL}.raw")
    return folder


def test_a_raw_file_gives_vectors_under_their_own_v_or_i_names(tmp_path):
    folder = synthetic_run(tmp_path)
    found = runner.read_raw(folder / "work" / f"tt_settle_{NOMINAL}" / f"settle_{NOMINAL}.raw", ("vod", "p2", "idd"))
    assert len(found["time"]) == len(found["p2"]) > 100
    assert max(found["p2"]) == pytest.approx(1.8)
    assert found["idd"][-1] == pytest.approx(1e-3, rel=1e-6)
    with pytest.raises(runner.waves.WaveError, match="no vector vid"):
        runner.read_raw(folder / "work" / f"tt_settle_{NOMINAL}" / f"settle_{NOMINAL}.raw", ("vid",))


def test_a_missing_or_garbled_raw_file_fails(tmp_path):
    with pytest.raises(runner.waves.WaveError, match="no such file"):
        runner.read_raw(tmp_path / "gain_nominal.raw", ("vod",))
    (tmp_path / "gain_nominal.raw").write_text("Title: not a raw file\n")
    with pytest.raises(runner.waves.WaveError, match="cannot read"):
        runner.read_raw(tmp_path / "gain_nominal.raw", ("vod",))


def test_the_gain_and_settling_plots_are_drawn_from_the_nominal_runs(tmp_path):
    folder = synthetic_run(tmp_path / "run")
    rows = datasheet.spec_rows()
    drawn, skipped = datasheet.plots(folder, run_file(benches=["gain", "settle"]), {}, rows, tmp_path)
    assert set(drawn) == {"gain", "settle"} and "samples" in skipped
    for name in drawn.values():
        assert (tmp_path / name).stat().st_size > 5000
    (folder / "work" / f"tt_gain_{NOMINAL}" / f"gain_{NOMINAL}.raw").unlink()
    with pytest.raises(datasheet.DatasheetError, match="gain plot"):
        datasheet.plots(folder, run_file(benches=["gain", "settle"]), {}, rows, tmp_path)


def test_gaintk_signoff_needs_a_configuration_of_that_name(tmp_path):
    result = gaintk("signoff", "nokit", cwd=ROOT)
    assert result.returncode == 2 and "no signoff/nokit.toml" in result.stderr


def test_a_failure_is_listed_without_the_runs_file_names():
    post = ("post script: build/integ1/sim/R/work/ff_gain_1-40/gain_5.raw: dvod/dvid is not negative in pair 0 "
            "(samples at 25.348 ns and 75.348 ns) (build/integ1/sim/R/work/ff_gain_1-40/deck.log)")
    assert datasheet.reason(post, ROOT) == ("post script: dvod/dvid is not negative in pair 0 "
                                            "(samples at 25.348 ns and 75.348 ns)")
    command = (f"exit 2: gain_ac: cannot run: ngspice exited with 1, see {ROOT}/build/R/1/gain_ac_low.log "
               f"({ROOT}/build/R/1/command.log)")
    assert datasheet.reason(command, ROOT) == "exit 2: gain_ac: cannot run: ngspice exited with 1"
    singular = ("exit 2: gain_ac: cannot run: build/R/13/gain_ac_low.log: ngspice reported: Warning: singular matrix "
                "(build/R/13/command.log)")
    assert datasheet.reason(singular, ROOT) == "exit 2: gain_ac: cannot run: ngspice reported: Warning: singular matrix"


def test_the_run_names_the_command_that_repeats_it():
    from gaintk.sim import simulate
    every = runner.corners()
    choice = simulate.Choice([every["tt"], every["ss"]], [PD], 4, 7, 2, ROOT / runner.SCHEMATIC, "schematic")
    assert simulate.command_line(choice) == "gaintk sim integ1 --corners tt,ss --mc 4 --seed 7 --benches pd"
    choice.benches = list(runner.benches().values())
    assert simulate.command_line(choice) == "gaintk sim integ1 --corners tt,ss --mc 4 --seed 7"
