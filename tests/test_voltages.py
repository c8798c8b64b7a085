# Device-voltage scan

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from click.testing import CliRunner

from conftest import ROOT, gaintk
from gaintk.cli import main
from gaintk.sim import voltages
from gaintk.sim.voltages import Device, NetlistError, Traces, VoltageError

CASES = ROOT / "tests" / "cases" / "voltages"
BENCH = CASES / "bench.sp"
SETTLE = ROOT / "designs" / "integ1" / "benches" / "settle.sp"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def check(*args):
    result = gaintk("check", "voltages", *map(str, args), cwd=ROOT)
    print(f"check voltages {' '.join(map(str, args))}: exit {result.returncode}", flush=True)
    return result


def listing(log):
    """Devices below XDUT as ngspice expands them (listing e): name to model and nets."""
    found = {}
    for name, model, nets in re.findall(r"^\s*\d+ : m\.(xdut\.\S+)\.m(sky130_fd_pr__\w+) (\S+ \S+ \S+ \S+) ", log, re.M):
        found[name] = (model, tuple(nets.split()))
    for name, nets in re.findall(r"^\s*\d+ : c\.(xdut\.\S+)\.c1 (\S+ \S+) ", log, re.M):
        found[name] = (MIM, tuple(nets.split()))
    return found


def flattened(devices):
    return {d.name: (d.model, tuple(net for _, net in d.terminals)) for d in devices}


# netlist

def test_two_level_case_name_by_name():
    devices = voltages.read_netlist(BENCH)
    assert [(d.name, d.model, d.terminals) for d in devices] == [
        ("xdut.xs1.xpair.xa", NFET, (("d", "outp"), ("g", "inp"), ("s", "xdut.xs1.tail"), ("b", "0"))),
        ("xdut.xs1.xpair.xb", NFET, (("d", "outn"), ("g", "inn"), ("s", "xdut.xs1.tail"), ("b", "0"))),
        ("xdut.xs1.xload.xp1", PFET, (("d", "outp"), ("g", "xdut.xs1.xload.mid"), ("s", "vdd"), ("b", "vdd"))),
        ("xdut.xs1.xload.xp2", PFET, (("d", "outn"), ("g", "xdut.xs1.xload.mid"), ("s", "vdd"), ("b", "vdd"))),
        ("xdut.xs1.xload.xpd", PFET, (("d", "xdut.xs1.xload.mid"), ("g", "xdut.xs1.xload.mid"), ("s", "vdd"),
                                      ("b", "vdd"))),
        ("xdut.xs1.xt", NFET, (("d", "xdut.xs1.tail"), ("g", "0"), ("s", "0"), ("b", "0"))),
        ("xdut.xc1", MIM, (("top", "outp"), ("bot", "0"))),
        ("xdut.xc2", MIM, (("top", "outn"), ("bot", "0"))),
    ]
    assert voltages.nets_of(devices) == ["outp", "inp", "xdut.xs1.tail", "outn", "inn", "xdut.xs1.xload.mid", "vdd"]


def test_integrator_reads_down_to_its_devices(schematic):
    devices = {d.name: d for d in voltages.read_netlist(SETTLE)}
    print(f"settle.sp: {len(devices)} devices below XDUT", flush=True)
    assert devices["xdut.xpair.xa"].nets == {"d": "xdut.foldp", "g": "sump", "s": "xdut.tail", "b": "0"}
    assert devices["xdut.xcaps.xc0"].nets == {"top": "topp", "bot": "botp"}
    assert devices["xdut.xsap1.xp"].nets == {"d": "xdut.vcmr", "g": "p1b", "s": "xdut.ctap", "b": "vdd"}


GARBLES = {
    "three_nets_on_a_mos": ("XA DA GA TAIL B sky130", "XA DA GA TAIL sky130"),
    "pin_missing_on_an_instance": ("XLOAD O1 O2 VDD leaf_load", "XLOAD O1 VDD leaf_load"),
    "unknown_cell": ("XLOAD O1 O2 VDD leaf_load", "XLOAD O1 O2 VDD leaf_lod"),
    "ends_missing": (".ends amp", ""),
    "ends_of_another_cell": (".ends leaf_pair", ".ends leaf_load"),
    "ideal_element": ("XS1 INP", "R1 OUTP OUTN 1k\nXS1 INP"),
    "parameter_without_value": ("XP1 D1 MID S S sky130_fd_pr__pfet_01v8 w=2", "XP1 D1 MID S S sky130_fd_pr__pfet_01v8 w="),
    "net_after_a_parameter": ("w=10 l=10\n.ends", "w=10 OUTN l=10\n.ends"),
    "kit_device_of_unknown_terminals": ("XT TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8", "XT TAIL VSS sky130_fd_pr__res_generic_po"),
    "cell_defined_twice": (".subckt stage", ".subckt leaf_load A B C\n.ends leaf_load\n.subckt stage"),
    "cell_in_itself": ("XT TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1", "XT IN1 IN2 O1 O2 VDD VSS stage"),
}


@pytest.mark.parametrize("old, new", GARBLES.values(), ids=GARBLES)
def test_garbled_schematic_fails(tmp_path, old, new):
    text = (CASES / "two_level.spice").read_text()
    assert old in text
    (tmp_path / "two_level.spice").write_text(text.replace(old, new, 1))
    shutil.copy(BENCH, tmp_path)
    with pytest.raises(NetlistError) as error:
        voltages.read_netlist(tmp_path / "bench.sp")
    print(error.value, flush=True)


@pytest.mark.parametrize("old, new", [
    ("XDUT INP INN OUTP OUTN VDD 0 amp", ""),
    ("XDUT INP INN OUTP OUTN VDD 0 amp", "XDUT INP INN OUTP OUTN VDD amp"),
    (".include two_level.spice", ".include none.spice"),
], ids=["no_instance", "pin_missing_on_xdut", "missing_include"])
def test_bench_that_cannot_be_read_fails(tmp_path, old, new):
    shutil.copy(CASES / "two_level.spice", tmp_path)
    (tmp_path / "bench.sp").write_text(BENCH.read_text().replace(old, new, 1))
    with pytest.raises(NetlistError):
        voltages.read_netlist(tmp_path / "bench.sp")


# deck

def test_deck_takes_the_kit_corner_vdd_and_temperature():
    chosen = voltages.corner("ss", "temp=-40")
    text, stop = voltages.prepare(BENCH, chosen, ["outp", "xdut.xs1.tail"], ["* KIT ss"])
    lines = text.splitlines()
    assert "* KIT ss" in lines and ".temp -40" in lines and ".param vdd=1.71" in lines
    assert stop == pytest.approx(3e-9)
    assert f".include {CASES / 'two_level.spice'}" in lines
    assert lines.index(".save all") < lines.index(".control")
    assert lines.index("tran 10p 3n") < lines.index("wrdata device_voltages.txt v(outp) v(xdut.xs1.tail)")
    assert lines.index("wrdata device_voltages.txt v(outp) v(xdut.xs1.tail)") < lines.index(".endc")


@pytest.mark.parametrize("old, new", [
    (".lib sky130.lib.spice tt", ""),
    (".lib sky130.lib.spice tt", ".lib other.lib tt"),
    (".param vdd=1.8", ".param supply=1.8"),
    ("tran 10p 3n", "tran 10p 3n\ntran 10p 3n"),
    ("tran 10p 3n", "ac dec 10 1 1g"),
    (".endc", ""),
], ids=["no_kit", "other_library", "no_vdd", "two_analyses", "no_tran", "control_not_closed"])
def test_deck_not_in_the_benches_form_fails(tmp_path, old, new):
    (tmp_path / "bench.sp").write_text(BENCH.read_text().replace(old, new, 1))
    shutil.copy(CASES / "two_level.spice", tmp_path)
    with pytest.raises(VoltageError):
        voltages.prepare(tmp_path / "bench.sp", voltages.corner("tt"), ["outp"], ["* KIT"])


@pytest.mark.parametrize("at", ["temp=", "vdd=0", "vdd=fast", "corner=ss"])
def test_bad_override_fails(at):
    with pytest.raises(VoltageError):
        voltages.corner("tt", at)


def test_override_names_its_run():
    chosen = voltages.corner("ff", "temp=85, vdd=1.71")
    assert (chosen.vdd, chosen.temp) == (1.71, 85)
    assert voltages.run_name("settle.sp", chosen, voltages.corner("ff")) == "settle_ff_temp85_vdd1.71"
    assert voltages.run_name("settle.sp", voltages.corner("ss"), voltages.corner("ss")) == "settle_ss"


# traces

def write_traces(path, columns):
    """Columns in wrdata's form with wr_vecnames and wr_singlescale."""
    names = list(columns)
    rows = [" ".join(f"{name:<16s}" for name in names)]
    rows += [" ".join(f"{value: .8e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_traces_are_read_with_every_sample(tmp_path):
    path = write_traces(tmp_path / "t.txt", {"time": [0, 1e-9, 1e-9, 2e-9], "v(a)": [0, 1, 2, 0], "v(x.b)": [1, 1, 1, 1]})
    traces = voltages.read_traces(path, ["a", "x.b"])
    assert list(traces.nodes["a"]) == [0, 1, 2, 0]


@pytest.mark.parametrize("columns, text", [
    ({"time": [0, 1e-9], "v(a)": [0, 1]}, None),
    (None, "time v(a) v(b)\n0 1 2\n1e-9 1 oops\n"),
    (None, "time v(a) v(b)\n0 1 2\n1e-9 1\n"),
    (None, "time v(a) v(b)\n0 1 2\n"),
    (None, "time v(a) v(b)\n1e-9 1 2\n0 1 2\n"),
    (None, ""),
], ids=["column_missing", "garbled_value", "short_row", "one_sample", "time_goes_back", "empty"])
def test_bad_traces_fail(tmp_path, columns, text):
    path = tmp_path / "t.txt"
    if columns:
        write_traces(path, columns)
    else:
        path.write_text(text)
    with pytest.raises(VoltageError):
        voltages.read_traces(path, ["a", "b"])


def test_missing_trace_file_fails(tmp_path):
    with pytest.raises(VoltageError):
        voltages.read_traces(tmp_path / "none.txt", ["a"])


# scan

def mos(name, d="d", g="g", s="s", b="0"):
    return Device(name, NFET, (("d", d), ("g", g), ("s", s), ("b", b)))


def traces(**nodes):
    time = np.arange(len(next(iter(nodes.values())))) * 1e-9
    return Traces(Path("synthetic"), time, {name: np.array(v, dtype=float) for name, v in nodes.items()})


@pytest.mark.parametrize("first, second", [("one", "two"), ("two", "one")])
def test_larger_device_wins_in_either_order(first, second):
    # one sees 1.9 V from drain to source at 2 ns, two 2.0 V at 1 ns
    waves = traces(d1=[0, 0, 1.9, 0], d2=[0, 2.0, 0, 0], s=[0, 0, 0, 0], g=[0, 0, 0, 0])
    devices = {"one": mos("one", d="d1"), "two": mos("two", d="d2")}
    peaks = voltages.scan([devices[first], devices[second]], waves)
    assert [p.device for p in peaks] == ["two", "one"]
    assert (peaks[0].pair, peaks[0].time, peaks[0].value) == (("d", "s"), 1e-9, 2.0)


@pytest.mark.parametrize("order", ["ds_larger", "gb_larger"])
def test_larger_pair_wins_in_either_order(order):
    # d-s is scanned first and g-b last, each split evenly about ground at its own time
    ds, gb = (1.7, 1.6) if order == "ds_larger" else (1.6, 1.7)
    waves = traces(d=[0, ds / 2, 0], s=[0, -ds / 2, 0], g=[0, 0, gb / 2], b=[0, 0, -gb / 2])
    peak = voltages.scan([mos("m", b="b")], waves)[0]
    assert (peak.pair, peak.time) == ((("d", "s"), 1e-9) if order == "ds_larger" else (("g", "b"), 2e-9))
    assert peak.value == pytest.approx(1.7)


def test_mim_plates_are_scanned():
    device = Device("c", MIM, (("top", "t"), ("bot", "0")))
    peak = voltages.scan([device], traces(t=[0.5, -2.1, 0.3]))[0]
    assert (peak.pair_name, peak.value, peak.time) == ("top-bot", 2.1, 1e-9)


def test_missing_terminal_trace_fails():
    with pytest.raises(VoltageError, match="terminal g of m"):
        voltages.scan([mos("m")], traces(d=[0, 1], s=[0, 0]))


# command line on synthetic traces

def fake_run(monkeypatch, peak, drop=()):
    """Stand in for ngspice: every net at 0.9 V, and INP rising to the peak in the middle."""
    def simulate(deck, chosen, folder, nets):
        nodes = {net: [0.9, 0.9, 0.9] for net in nets if net not in drop}
        if "inp" in nodes:
            nodes["inp"] = [0.0, peak, 0.0]
        return traces(**nodes)
    monkeypatch.setattr(voltages, "simulate", simulate)


@pytest.mark.parametrize("peak, status", [(1.951, 1), (1.9501, 1), (1.9499, 0)],
                         ids=["1_mv_past", "just_past", "just_under"])
def test_limit_on_synthetic_traces(monkeypatch, tmp_path, peak, status):
    fake_run(monkeypatch, peak)
    result = CliRunner().invoke(main, ["check", "voltages", str(BENCH), "--corner", "tt", "--runs", str(tmp_path)])
    print(result.output, flush=True)
    assert result.exit_code == status
    assert figures(result.output)["device_peak_v"] == pytest.approx(peak, abs=1e-9)
    assert "xdut.xs1.xpair.xa" in result.output.splitlines()[2]


def test_other_limit_on_synthetic_traces(monkeypatch, tmp_path):
    fake_run(monkeypatch, 1.9501)
    result = CliRunner().invoke(main, ["check", "voltages", str(BENCH), "--corner", "tt", "--limit", "2",
                                       "--runs", str(tmp_path)])
    assert result.exit_code == 0


def test_missing_terminal_trace_exits_2(monkeypatch, tmp_path):
    fake_run(monkeypatch, 1.0, drop=("xdut.xs1.tail",))
    result = CliRunner().invoke(main, ["check", "voltages", str(BENCH), "--corner", "tt", "--runs", str(tmp_path)])
    print(result.output, flush=True)
    assert result.exit_code == 2
    assert "xdut.xs1.tail" in result.output
    assert "device_peak_v" not in result.output


@pytest.mark.parametrize("args", [["--corner", "nokit"], ["--at", "corner=ss"], ["--limit", "0"]])
def test_bad_option_exits_2(tmp_path, args):
    result = CliRunner().invoke(main, ["check", "voltages", str(BENCH), "--runs", str(tmp_path), *args])
    assert result.exit_code == 2


def test_missing_deck_exits_2(tmp_path):
    result = check(tmp_path / "none.sp", "--corner", "tt", "--runs", tmp_path)
    assert result.returncode == 2


# ngspice

@pytest.fixture(scope="module")
def just_past(tmp_path_factory):
    runs = tmp_path_factory.mktemp("runs")
    return check(BENCH, "--corner", "tt", "--at", "vdd=1.9501", "--runs", runs), runs / "bench_tt_vdd1.9501"


def test_ngspice_run_just_past_the_limit(just_past):
    result, folder = just_past
    print(result.stdout, flush=True)
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures(result.stdout)["device_peak_v"] == pytest.approx(1.9501, abs=1e-7)
    lines = (folder / "deck.sp").read_text().splitlines()
    assert ".param vdd=1.9501" in lines and ".temp 27" in lines and ".save all" in lines


def test_flattening_matches_ngspice_on_the_case(just_past):
    _, folder = just_past
    found = listing((folder / voltages.LOG).read_text())
    assert found == flattened(voltages.read_netlist(BENCH))


@pytest.mark.parametrize("command", ["wrdata extra.txt nowhere", "print v(nowhere)"], ids=["error", "warning"])
def test_ngspice_complaint_fails(tmp_path, command):
    # ngspice calls the first an error and the second only a warning, and both must fail
    shutil.copy(CASES / "two_level.spice", tmp_path)
    (tmp_path / "bench.sp").write_text(BENCH.read_text().replace("tran 10p 3n", f"tran 10p 3n\n{command}"))
    result = check(tmp_path / "bench.sp", "--corner", "tt", "--runs", tmp_path / "runs")
    print(result.stdout, flush=True)
    assert result.returncode == 2
    assert "ngspice reported" in result.stdout


# The full scan of every bench and corner runs outside CI, and the row is held here on the
# settle bench at ff, where the bottom plates reach their highest level.
@pytest.fixture(scope="module")
def settle_run(tmp_path_factory, schematic):
    runs = tmp_path_factory.mktemp("runs")
    return check(SETTLE, "--corner", "ff", "--runs", runs), runs / "settle_ff"


def test_settle_peak_covers_the_decks_top_plate_peak(settle_run):
    result, folder = settle_run
    print(result.stdout, flush=True)
    assert result.returncode in (0, 1), result.stdout + result.stderr
    top = re.search(r"^top_peak_v = (\S+)", (folder / voltages.LOG).read_text(), re.M)
    assert top, "the settle deck printed no top_peak_v"

    # allow for the seven digits that the deck prints
    peak = figures(result.stdout)["device_peak_v"]
    assert peak >= float(top[1]) - 1e-6
    assert (peak > 1.95) == (result.returncode == 1)


def test_settle_bench_holds_the_device_voltage_row(settle_run):
    result, _ = settle_run
    assert result.returncode == 0, result.stdout


def test_flattening_matches_ngspice_on_the_integrator(settle_run, tmp_path):
    _, folder = settle_run
    deck = (folder / "deck.sp").read_text()
    start, end = deck.index(".control"), deck.index(".endc")
    (tmp_path / "listing.sp").write_text(deck[:start] + ".control\nlisting e\n" + deck[end:])
    (tmp_path / ".spiceinit").write_text((folder / ".spiceinit").read_text())
    result = subprocess.run(["ngspice", "-b", "listing.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = listing(result.stdout)
    print(f"ngspice lists {len(found)} devices below XDUT", flush=True)
    assert found == flattened(voltages.read_netlist(SETTLE))


# every bench at every corner

def fake_corners(monkeypatch, peaks, drop_at=()):
    """Stand in for ngspice: INP peaks at a value of each corner, and a corner in drop_at loses a trace."""
    def simulate(deck, chosen, folder, nets):
        nodes = {net: [0.9, 0.9, 0.9] for net in nets if not (chosen.name in drop_at and net == "xdut.xs1.tail")}
        nodes["inp"] = [0.0, peaks[chosen.name], 0.0]
        return traces(**nodes)
    monkeypatch.setattr(voltages, "simulate", simulate)


@pytest.mark.parametrize("order", ["tt,ss", "ss,tt"])
def test_worst_run_wins_in_either_order(monkeypatch, tmp_path, order):
    fake_corners(monkeypatch, {"tt": 1.90, "ss": 1.96})
    result = CliRunner().invoke(main, ["check", "voltages", str(BENCH), "--corner", order, "--runs", str(tmp_path)])
    print(result.output, flush=True)
    assert result.exit_code == 1
    assert figures(result.output)["device_peak_v"] == pytest.approx(1.96)
    assert "in bench at ss" in result.output
    rows = {line.split()[1]: line.split()[-1] for line in result.output.splitlines()
            if line.startswith("bench ") and not line.split()[1] == "corner"}
    assert rows == {"tt": "pass", "ss": "FAIL"}


def test_runs_under_the_limit_pass(monkeypatch, tmp_path):
    fake_corners(monkeypatch, {"tt": 1.90, "ss": 1.94})
    result = CliRunner().invoke(main, ["check", "voltages", str(BENCH), "--corner", "tt,ss", "--runs", str(tmp_path)])
    assert result.exit_code == 0, result.output
    assert figures(result.output)["device_peak_v"] == pytest.approx(1.94)


def test_run_that_cannot_be_scanned_fails_the_others(monkeypatch, tmp_path):
    fake_corners(monkeypatch, {"tt": 1.90, "ss": 1.80}, drop_at=("ss",))
    result = CliRunner().invoke(main, ["check", "voltages", str(BENCH), "--corner", "tt,ss", "--runs", str(tmp_path)])
    print(result.output, flush=True)
    assert result.exit_code == 2
    assert "1 of 2 runs could not be scanned" in result.output
    assert "device_peak_v" not in result.output


def test_unknown_corner_exits_2(tmp_path):
    result = CliRunner().invoke(main, ["check", "voltages", str(BENCH), "--corner", "tt,nokit", "--runs", str(tmp_path)])
    assert result.exit_code == 2
    assert "nokit" in result.output


def test_integrators_benches_and_corners():
    decks, skipped = voltages.bench_decks()
    assert sorted(decks) == ["gain", "pd", "settle", "supply", "wake", "weight"]
    assert sorted(skipped) == ["gain_ac", "stability"]
    table = voltages.corners()
    assert list(table) == ["tt", "ss", "ff", "sf", "fs", "ss_cold", "ff_hot_low", "ss_low_rc", "ff_high_rc"]
    assert (table["ss_low_rc"].process, table["ss_low_rc"].res, table["ss_low_rc"].cap) == ("ss", "low", "low")


def test_trace_cut_short_fails(tmp_path):
    path = write_traces(tmp_path / "t.txt", {"time": [0, 1e-9, 2e-9], "v(a)": [0, 1, 0]})
    assert list(voltages.read_traces(path, ["a"], stop=2e-9).time) == [0, 1e-9, 2e-9]
    with pytest.raises(VoltageError, match="before the transient's stop"):
        voltages.read_traces(path, ["a"], stop=3e-9)


@pytest.mark.parametrize("text, value", [("456n", 456e-9), ("3e-9", 3e-9), ("1.5u", 1.5e-6), ("2meg", 2e6),
                                         ("10ps", 10e-12), ("oops", None), ("n", None)])
def test_spice_numbers(text, value):
    found = voltages.spice_number(text)
    assert found == (pytest.approx(value) if value is not None else None)


def test_transient_without_a_stop_fails(tmp_path):
    shutil.copy(CASES / "two_level.spice", tmp_path)
    (tmp_path / "bench.sp").write_text(BENCH.read_text().replace("tran 10p 3n", "tran 10p"))
    with pytest.raises(VoltageError, match="stop time"):
        voltages.prepare(tmp_path / "bench.sp", voltages.corner("tt"), ["outp"], ["* KIT"])


@pytest.mark.parametrize("text, says", [
    (None, "No such file"),
    ("[[bench]\n", "Expected"),
    ('[[bench]]\ndeck = "designs/integ1/benches/settle.sp"\n', "a bench without a name"),
    ('[[bench]]\nname = "gain_ac"\ncommand = "python3 -m gaintk.sim.gain_ac"\n', "no bench deck"),
], ids=["missing", "garbled", "no_name", "no_deck"])
def test_configuration_that_cannot_be_read_fails(tmp_path, text, says):
    if text is not None:
        (tmp_path / "config.toml").write_text(text)
    with pytest.raises(VoltageError, match=says):
        voltages.bench_decks(["config.toml"], tmp_path)


def test_bench_on_two_decks_fails(tmp_path):
    for name, deck in (("one.toml", "a.sp"), ("two.toml", "b.sp")):
        (tmp_path / name).write_text(f'[[bench]]\nname = "settle"\ndeck = "{deck}"\n')
    with pytest.raises(VoltageError, match="another deck"):
        voltages.bench_decks(["one.toml", "two.toml"], tmp_path)


def test_two_decks_of_one_name_exit_2(tmp_path):
    (tmp_path / "other").mkdir()
    shutil.copy(BENCH, tmp_path / "other" / "bench.sp")
    result = CliRunner().invoke(main, ["check", "voltages", str(BENCH), str(tmp_path / "other" / "bench.sp"),
                                       "--corner", "tt", "--runs", str(tmp_path / "runs")])
    assert result.exit_code == 2
    assert "same name" in result.output
