# Stability bench on the schematic's netlist and on a stand-in cell

import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, command_bench_files, printed_figures, run_command_bench
from gaintk.sim import netedit, stability_bench
from gaintk.sim.acbench import OUTPUT_TOLERANCE_V, BenchError
from gaintk.sim.stability_bench import (BOOSTERS, FREQUENCY_TOLERANCE, LOOPS, Sweep, broken_copy, loop_deck, merge,
                                        node_voltages, nodeset)
from test_stability import hand_margin

PORTS = ("VDD VSS IBIAS VCM VREFP VREFN INP INN OUTP OUTN SUMP SUMN TOPP TOPN BOTP BOTN EN ENB PRE HOLD HOLDB "
         "P1 P1B P1D P1DB P2 P2B DP DPB DN DNB GCP1 GCP2 GCN1 GCN2")
HEADER = ".param vdd=1.8\n.temp 27\n"

# The main loop of the stand-in: the pair into 100 kohm and 15.9 pF, a second stage of 10 mS
# into 1 kohm and 1 pF of the bench, 0.1 pF to CMC and Cf = 2 pF in series with Cs = 0.5 pF.
# T = 2 gm1 R1 gm2 RL Cf/(Cf + Cs) with poles at 100 kHz and at 1/(2 pi RL 1.5 pF).
GM1, R1, C1 = 0.625e-3, 100e3, 15.9155e-12
GM2, RL, CF, CS = 10e-3, 1e3, 2e-12, 0.5e-12
LOAD_F = 1e-12 + 0.1e-12 + CF * CS / (CF + CS)

# Each booster loop: a booster of 1 mS into 100 kohm and 15.9 pF, then a cascode of 10 mS into
# 1 kohm and a capacitor of its own, so T = 1000 with poles at 100 kHz and at the cascode's pole.
BOOSTER_GM, BOOSTER_R, BOOSTER_C = 1e-3, 100e3, 15.9155e-12
CASCODE_GM, CASCODE_R = 10e-3, 1e3
NODES = {"bpp": ("FOLDP", "GCP1"), "bpn": ("FOLDN", "GCP2"), "bnp": ("SINKP", "GCN1"), "bnn": ("SINKN", "GCN2")}


def main_loop():
    return 2 * GM1 * R1 * GM2 * RL * CF / (CF + CS), 1 / (2 * math.pi * R1 * C1), 1 / (2 * math.pi * RL * LOAD_F)


def booster_loop(pole):
    return BOOSTER_GM * BOOSTER_R * CASCODE_GM * CASCODE_R, 1 / (2 * math.pi * BOOSTER_R * BOOSTER_C), pole


def stand_in(poles, cmfb_gm=1e-3, offset=0.0, ports=PORTS):
    """integ1 as transconductors: the main loop and four booster loops, each of two poles and apart
    from the others, with the output common mode set by CMC."""
    booster = (f"GB OUT REF IN REF {BOOSTER_GM}\nRB OUT REF {BOOSTER_R}\nCB OUT REF {BOOSTER_C}\n")
    cascodes = ""
    for name, (node, gate) in NODES.items():
        cascodes += (f"G{name} VCM {node} {gate} VCM {CASCODE_GM}\nR{name} {node} VCM {CASCODE_R}\n"
                     f"C{name} {node} VCM {1 / (2 * math.pi * CASCODE_R * poles[name])}\n")
    return f"""* stand-in for integ1
.subckt integ1_pair DA DB GA GB S B
GA DA S GA GB {GM1}
GB DB S GB GA {GM1}
.ends integ1_pair

.subckt integ1_bstp OUT IN REF VDD VSS NB PB PC NC EN
{booster}.ends integ1_bstp

.subckt integ1_bstn OUT IN REF VDD VSS NB PB PC NC ENB
{booster}.ends integ1_bstn

.subckt integ1 {ports}
XPAIR MAINP MAINN SUMP SUMN VCM VSS integ1_pair
R1P MAINP VCM {R1}
R1N MAINN VCM {R1}
C1P MAINP VCM {C1}
C1N MAINN VCM {C1}
G2P VCM OUTP MAINP VCM {GM2}
G2N VCM OUTN MAINN VCM {GM2}
RLP OUTP VCM {RL}
RLN OUTN VCM {RL}
CIP SUMP OUTP {CF}
CIN SUMN OUTN {CF}
CSP SUMP VSS {CS}
CSN SUMN VSS {CS}
GCP OUTP VCM CMC VCM {cmfb_gm}
GCN OUTN VCM CMC VCM {cmfb_gm}
CCP CMC OUTP 0.1p
CCN CMC OUTN 0.1p
IOP VCM OUTP {offset}
ION VCM OUTN {offset}
RBIAS IBIAS VSS 100k
XBP1B GCP1 FOLDP VCM VDD VSS IBIAS VBP1 VBP2 VBN2 EN integ1_bstp
XBP2B GCP2 FOLDN VCM VDD VSS IBIAS VBP1 VBP2 VBN2 EN integ1_bstp
XBN1B GCN1 SINKP VCM VDD VSS IBIAS VBP1 VBP2 VBN2 ENB integ1_bstn
XBN2B GCN2 SINKN VCM VDD VSS IBIAS VBP1 VBP2 VBN2 ENB integ1_bstn
{cascodes}.ends integ1
"""


POLES = {"bpp": 50e6, "bpn": 100e6, "bnp": 200e6, "bnn": 30e6}


def files(tmp_path, netlist, header=HEADER):
    return command_bench_files(tmp_path, netlist, header)


def cli(*args, env=None):
    return run_command_bench("gaintk.sim.stability_bench", *args, env=env)


figures = printed_figures


# loops broken on the schematic

def changed(before, after):
    """(line before, line after) for each line that differs, the two texts having as many lines."""
    before, after = before.splitlines(), after.splitlines()
    assert len(before) == len(after)
    return [(old, new) for old, new in zip(before, after) if old != new]


@pytest.mark.parametrize("loop", LOOPS, ids=[loop.name for loop in LOOPS])
def test_copy_breaks_only_the_named_loop(schematic, loop):
    source = schematic.read_text()
    copy = broken_copy(source, loop)
    edits = changed(source, copy.text)
    print(f"{loop.name}: {len(edits)} lines changed", flush=True)

    # the header gains CMC, the nodes that are not ports and the new nets
    header, instance = edits
    assert header[1] == f"{header[0]} {' '.join(copy.exposed)}"
    assert copy.exposed == ["CMC", *(node for node in loop.nodes if node not in ("SUMP", "SUMN")), *loop.breaks]

    # the instance keeps every net but its sensing terminals, which go to the new nets
    old, new = instance[0].split(), instance[1].split()
    assert old[0] == new[0] == loop.instance
    pins = netedit.ports(source, old[-1])
    moved = {pins[i - 1]: (a, b) for i, (a, b) in enumerate(zip(old, new)) if a != b}
    assert moved == {terminal: (node, f"{node}_BRK")
                     for terminal, node in zip(loop.terminals, loop.nodes)}


@pytest.mark.parametrize("loop", LOOPS, ids=[loop.name for loop in LOOPS])
def test_deck_injects_at_its_own_break(schematic, tmp_path, loop):
    copy = broken_copy(schematic.read_text(), loop)
    deck = loop_deck(netedit.ports(copy.text, "integ1"), copy, tmp_path / "header.spice", tmp_path / copy.name,
                     loop, Sweep(1e3, 20e9, 100))
    sources = [line for line in deck.splitlines() if re.match(r"V\w+ \w+_BRK ", line)]
    print("\n".join(sources), flush=True)
    assert len(sources) == len(loop.nodes)
    for line, node, net in zip(sources, loop.nodes, loop.breaks):
        assert line.split()[1:3] == [net, node]
    others = {net.lower() for other in LOOPS if other is not loop for net in other.breaks}
    assert not others & set(re.findall(r"\w+", deck.lower()))
    assert deck.startswith(f"* integ1 loop {loop.name} broken at {loop.instance}, phase 2 held")


# the stand-in of known margins

def test_margins_of_the_stand_in(tmp_path):
    result = cli(env=files(tmp_path, stand_in(POLES)))
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    print(result.stdout, flush=True)

    crossing, margin = hand_margin(*main_loop())
    assert values["pm_main_deg"] == pytest.approx(margin, abs=0.5)
    assert values["fc_main_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    for name, pole in POLES.items():
        crossing, margin = hand_margin(*booster_loop(pole))
        assert values[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.5), name
        assert values[f"fc_{name}_mhz"] == pytest.approx(crossing / 1e6, rel=0.01), name
        assert values[f"pm_{name}_peak_deg"] == pytest.approx(margin, abs=1.0), name
    assert values["pm_booster_deg"] == values["pm_bnn_deg"]
    assert values["pm_booster_peak_deg"] == values["pm_bnn_peak_deg"]
    assert "loop main: T = 1000 at" in result.stdout and "so negative feedback" in result.stdout

    folder = tmp_path / "run"
    assert (folder / "stability.txt").read_text().split()[:11] == [
        "frequency", "main", "main", "bpp", "bpp", "bpn", "bpn", "bnp", "bnp", "bnn", "bnn"]
    assert (folder / "peaking.txt").read_text().split()[:9] == [
        "frequency", "bpp", "bpp", "bpn", "bpn", "bnp", "bnp", "bnn", "bnn"]
    assert ".nodeset v(foldp)=" in (folder / "loop_bpp.sp").read_text()
    assert ".nodeset v(xdut.foldp)=" in (folder / "loop_main.sp").read_text()


def test_least_booster_margin_in_the_other_order(tmp_path):
    # bpp has the lowest cascode pole this time, so the least margin is the first booster's
    poles = {"bpp": 30e6, "bpn": 200e6, "bnp": 100e6, "bnn": 50e6}
    result = cli("--no-peaking", env=files(tmp_path, stand_in(poles)))
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["pm_booster_deg"] == values["pm_bpp_deg"] < values["pm_bnn_deg"]
    assert "pm_booster_peak_deg" not in values and not (tmp_path / "run" / "peaking.txt").exists()


@pytest.mark.parametrize("factor, code", [(1.01, 1), (0.99, 0)], ids=["just_past", "just_inside"])
def test_common_mode_servo_at_its_limit(tmp_path, factor, code):
    # With CMC cut off from the outputs, a current into each output moves the common mode by I RL.
    offset = factor * OUTPUT_TOLERANCE_V / RL
    result = cli("--no-peaking", env=files(tmp_path, stand_in(POLES, cmfb_gm=0, offset=offset)))
    assert result.returncode == code, result.stdout + result.stderr
    if code:
        assert "the servo left the output common mode" in result.stderr
        assert figures(result.stdout) == {}


# failures

def test_missing_netlist_fails(tmp_path):
    environment = files(tmp_path, stand_in(POLES))
    environment["SIGNOFF_NETLIST"] = str(tmp_path / "elsewhere" / "cells.spice")
    result = cli(env=environment)
    assert result.returncode == 2
    assert "no such file" in result.stderr and "elsewhere" in result.stderr
    assert figures(result.stdout) == {}


def test_ngspice_error_fails(tmp_path):
    netlist = stand_in(POLES).replace("RBIAS IBIAS VSS 100k", "RBIAS IBIAS VSS 100k\nXBAD OUTP VCM nocell")
    result = cli(env=files(tmp_path, netlist))
    assert result.returncode == 2
    assert "cannot run" in result.stderr and "ngspice" in result.stderr
    assert figures(result.stdout) == {}


def test_loop_without_a_crossing_leaves_a_figure_missing(tmp_path):
    # bnn's cascode of 0.1 uS gives T = 0.01
    netlist = stand_in(POLES).replace(f"Gbnn VCM SINKN GCN2 VCM {CASCODE_GM}", "Gbnn VCM SINKN GCN2 VCM 1e-7")
    result = cli("--no-peaking", env=files(tmp_path, netlist))
    assert result.returncode == 1
    assert "loop bnn: |T| stays below 1" in result.stderr
    assert "FAIL no pm_bnn_deg, fc_bnn_mhz, pm_booster_deg" in result.stderr
    values = figures(result.stdout)
    assert "pm_main_deg" in values and "pm_bnn_deg" not in values


def test_sweep_that_stops_short_fails(tmp_path):
    result = cli("--stop", "10e6", "--no-peaking", env=files(tmp_path, stand_in(POLES)))
    assert result.returncode == 1
    assert "loop main: |T| stays above 1 up to the highest frequency, 10 MHz" in result.stderr


def test_column_missing_from_a_run_fails(tmp_path, monkeypatch, capsys):
    whole = stability_bench.loop_deck
    monkeypatch.setattr(stability_bench, "loop_deck",
                        lambda *args: whole(*args).replace("wrdata loop_bnp.txt bnp", "wrdata loop_bnp.txt"))
    environment = files(tmp_path, stand_in(POLES))
    code = stability_bench.main(["--netlist", environment["SIGNOFF_NETLIST"], "--header",
                                 environment["SIGNOFF_HEADER"], "--dir", environment["SIGNOFF_DIR"], "--no-peaking"])
    output = capsys.readouterr()
    assert code == 2
    assert "cannot run" in output.err and "loop_bnp.txt" in output.err
    assert figures(output.out) == {}


@pytest.mark.parametrize("factor, refused", [(1 + 2 * FREQUENCY_TOLERANCE, True),
                                             (1 + FREQUENCY_TOLERANCE / 2, False)], ids=["just_past", "just_inside"])
def test_runs_on_other_frequencies_are_refused(tmp_path, factor, refused):
    (tmp_path / "a.txt").write_text(" frequency main main\n 1e3 10 0\n 1e4 5 0\n 1e5 1 1\n")
    (tmp_path / "b.txt").write_text(f" frequency bpp bpp\n 1e3 10 0\n 1e4 5 0\n {1e5 * factor!r} 1 1\n")
    runs = [("main", tmp_path / "a.txt"), ("bpp", tmp_path / "b.txt")]
    if refused:
        with pytest.raises(BenchError, match="b.txt: the frequencies differ"):
            merge(tmp_path, runs, "stability.txt")
    else:
        frequency, columns = merge(tmp_path, runs, "stability.txt")
        assert list(columns) == ["main", "bpp"] and columns["bpp"][2] == 1 + 1j
        assert (tmp_path / "stability.txt").read_text().split()[:5] == ["frequency", "main", "main", "bpp", "bpp"]


@pytest.mark.parametrize("log, says", [
    ("Circuit: * op\nvdd = 1.800000e+00\nxdut.foldp = nan\n", "node xdut.foldp = nan is not a number"),
    ("Circuit: * op\nvdd = 1.800000e+00\nvod_dc = 0.0\n", "ngspice printed no node voltages"),
], ids=["garbled", "missing"])
def test_operating_point_that_cannot_be_read_fails(log, says):
    with pytest.raises(BenchError, match=says):
        node_voltages(log, "op.log")


def test_operating_point_is_read_and_renamed():
    nodes = node_voltages("vdd = 1.8\nxdut.foldp = 1.41\nxdut.foldn = 1.42\nvod_dc = 0\nbcm#branch = 0\n", "op.log")
    assert nodes == {"vdd": "1.8", "xdut.foldp": "1.41", "xdut.foldn": "1.42"}
    cards = nodeset(nodes, ["CMC", "FOLDP", "FOLDP_BRK"]).splitlines()
    assert [card for card in cards if card.startswith(".nodeset")] == [
        ".nodeset v(vdd)=1.8", ".nodeset v(foldp)=1.41", ".nodeset v(xdut.foldn)=1.42"]


def test_pin_missing_fails(tmp_path):
    result = cli(env=files(tmp_path, stand_in(POLES, ports=PORTS.replace(" P2B ", " "))))
    assert result.returncode == 2
    assert "integ1 has no pin P2B" in result.stderr


def test_instance_missing_fails(tmp_path):
    netlist = stand_in(POLES).replace("XBN2B GCN2", "XBN9B GCN2")
    result = cli(env=files(tmp_path, netlist))
    assert result.returncode == 2
    assert "integ1 has no instance XBN2B" in result.stderr


def test_decks_only_runs_nothing(tmp_path):
    result = cli("--decks-only", env=files(tmp_path, stand_in(POLES)))
    assert result.returncode == 0, result.stderr
    names = sorted(path.name for path in (tmp_path / "run").glob("*.sp"))
    assert names == sorted(["op.sp", *(f"loop_{loop.name}.sp" for loop in LOOPS),
                            *(f"peak_{loop.name}.sp" for loop in BOOSTERS)])
    assert not list((tmp_path / "run").glob("*.log"))
    assert figures(result.stdout) == {}


@pytest.mark.parametrize("args", [["--start", "0"], ["--start", "1e6", "--stop", "1e5"], ["--points", "0"]])
def test_bad_option_exits_2(tmp_path, args):
    assert cli(*args, env=files(tmp_path, stand_in(POLES))).returncode == 2
