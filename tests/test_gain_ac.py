# Open-loop AC gain bench on a stand-in cell

import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, command_bench_files, printed_figures, run_command_bench
from gaintk.sim import gain_ac
from gaintk.sim.gain_ac import FLAT_DB, OUTPUT_TOLERANCE_V, BenchError, Point, ReadingError, check, values

PORTS = ("VDD VSS IBIAS VCM VREFP VREFN INP INN OUTP OUTN SUMP SUMN TOPP TOPN BOTP BOTN EN ENB PRE HOLD HOLDB "
         "P1 P1B P1D P1DB P2 P2B DP DPB DN DNB")
LOAD_F = 1e-12 + 0.1e-12
HEADER = ".param vdd=1.8\n.temp 27\n"


def stand_in(gm=1e-3, r=1e6, c=0.0, ports=PORTS, cmfb="CMC"):
    """integ1 as a transconductor into resistors, gain 2 gm r, with its output common mode set by CMC.

    CMC reaches the outputs through 0.1 pF each and has no DC path, as in the block."""
    return (f"* stand-in for integ1\n.subckt integ1 {ports}\n"
            f"GP OUTP VCM SUMP SUMN {gm}\nGN OUTN VCM SUMN SUMP {gm}\n"
            f"GCP OUTP VCM {cmfb} VCM 1e-3\nGCN OUTN VCM {cmfb} VCM 1e-3\n"
            f"RP OUTP VCM {r}\nRN OUTN VCM {r}\nCP OUTP 0 {c}\nCN OUTN 0 {c}\n"
            f"CCP {cmfb} OUTP 0.1p\nCCN {cmfb} OUTN 0.1p\nRBIAS IBIAS VSS 100k\n.ends integ1\n")


def files(tmp_path, netlist, header=HEADER):
    return command_bench_files(tmp_path, netlist, header)


def cli(*args, env=None):
    return run_command_bench("gaintk.sim.gain_ac", *args, env=env)


figures = printed_figures


def run(tmp_path, netlist, *args):
    result = cli(*args, env=files(tmp_path, netlist))
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


def expected_db(gain, capacitance, frequency=gain_ac.FREQUENCY_HZ, r=1e6):
    pole = 1 / (2 * math.pi * r * capacitance)
    return 20 * math.log10(gain) - 10 * math.log10(1 + (frequency / pole) ** 2)


# the stand-in of known gain

def test_known_gain_at_both_outputs(tmp_path):
    values = run(tmp_path, stand_in())
    assert values["ac_gain_mid_db"] == pytest.approx(expected_db(2000, LOAD_F), abs=1e-3)
    assert values["ac_gain_low_db"] == pytest.approx(expected_db(2000, LOAD_F), abs=1e-3)
    assert values["ac_vod_mid"] == pytest.approx(0, abs=1e-5)
    assert values["ac_vod_low"] == pytest.approx(-1, abs=1e-5)


def test_other_gain_and_low_output(tmp_path):
    values = run(tmp_path, stand_in(gm=0.25e-3), "--low", "-0.8", "--frequency", "500")
    assert values["ac_gain_mid_db"] == pytest.approx(expected_db(500, LOAD_F, 500), abs=1e-3)
    assert values["ac_vod_low"] == pytest.approx(-0.8, abs=1e-5)


def test_deck_and_netlist_copy(tmp_path):
    run(tmp_path, stand_in())
    folder = tmp_path / "run"
    deck = (folder / "gain_ac_low.sp").read_text()
    assert deck.startswith("* integ1 open-loop gain at vod = -1 V")
    assert f'.include "{tmp_path / "header.spice"}"' in deck
    assert f".subckt integ1 {PORTS} CMC" in (folder / "integ1_ac.spice").read_text()
    assert (folder / ".spiceinit").read_text().count("set num_threads=1") == 1


def test_ports_are_read_from_the_netlist(tmp_path):
    # the gain-boosted block adds the cascode gates at the end of its ports
    result = cli(env=files(tmp_path, stand_in(ports=PORTS + " GCP1 GCP2 GCN1 GCN2")))
    assert result.returncode == 0, result.stderr
    assert "left open: TOPP TOPN BOTP BOTN GCP1 GCP2 GCN1 GCN2" in result.stdout
    deck = (tmp_path / "run" / "gain_ac_mid.sp").read_text()
    assert re.search(r"DNB GCP1 GCP2 GCN1 GCN2 CMC integ1$", deck, re.M)


# limits of a reading

def flat_capacitance(step_db, frequency=gain_ac.FREQUENCY_HZ, r=1e6):
    """The load at which the gain falls by step_db from a tenth of the frequency to the frequency."""
    k = 10 ** (step_db / 10)
    x = (k - 1) / (1 - k / 100)
    pole = frequency / math.sqrt(x)
    return 1 / (2 * math.pi * r * pole)


@pytest.mark.parametrize("factor, code", [(1.01, 1), (0.99, 0)], ids=["just_past", "just_inside"])
def test_flat_part_at_its_limit(tmp_path, factor, code):
    capacitance = flat_capacitance(FLAT_DB * factor)
    result = cli(env=files(tmp_path, stand_in(c=capacitance - LOAD_F)))
    assert result.returncode == code, result.stdout + result.stderr
    if code:
        assert "off its flat part" in result.stderr
    else:
        assert figures(result.stdout)["ac_gain_mid_db"] == pytest.approx(expected_db(2000, capacitance), abs=1e-3)


@pytest.mark.parametrize("gain, code", [(4.9, 1), (5.1, 0)], ids=["out_of_reach", "within_reach"])
def test_servo_reach(tmp_path, gain, code):
    # vid reaches 0.2 V at most, so a gain under 5 cannot hold vod at -1 V
    result = cli(env=files(tmp_path, stand_in(gm=gain / 2e6)))
    assert result.returncode == code, result.stdout + result.stderr
    if code:
        assert "the servo left vod at" in result.stderr


GOOD = {"vod_dc": -1.0, "voc_dc": 0.9, "vid_dc": 5e-4, "vcm_dc": 0.9, "gain_db": 66.0, "gain_below_db": 66.0,
        "read_hz": 1e3, "below_hz": 100.0}


@pytest.mark.parametrize("name, offset, says", [
    ("vod_dc", 1.01 * OUTPUT_TOLERANCE_V, "the servo left vod"),
    ("vod_dc", -1.01 * OUTPUT_TOLERANCE_V, "the servo left vod"),
    ("voc_dc", 1.01 * OUTPUT_TOLERANCE_V, "output common mode"),
    ("voc_dc", -1.01 * OUTPUT_TOLERANCE_V, "output common mode"),
    ("gain_db", 1.01 * FLAT_DB, "off its flat part"),
    ("gain_db", -1.01 * FLAT_DB, "off its flat part"),
], ids=["vod_high", "vod_low", "voc_high", "voc_low", "gain_rises", "gain_falls"])
def test_check_just_past_each_limit(name, offset, says):
    point = Point("low", -1.0)
    with pytest.raises(ReadingError, match=says):
        check(point, {**GOOD, name: GOOD[name] + offset}, 1e3, "run.log")
    check(point, {**GOOD, name: GOOD[name] + 0.99 * offset}, 1e3, "run.log")


def test_check_refuses_another_frequency():
    with pytest.raises(BenchError, match="read at 1001 Hz, not 1000 Hz"):
        check(Point("mid", 0.0), {**GOOD, "vod_dc": 0.0, "read_hz": 1001.0}, 1e3, "run.log")


# missing and garbled input

def printed(**changes):
    text = "\n".join(f"{name} = {value:e}" for name, value in {**GOOD, **changes}.items())
    return "Circuit: * bench\nDoing analysis at TEMP = 27.000000\n" + text + "\n"


@pytest.mark.parametrize("name", ["gain_db", "vod_dc", "read_hz"])
def test_missing_figure_fails(name):
    text = "\n".join(row for row in printed().splitlines() if not row.startswith(f"{name} ="))
    with pytest.raises(BenchError, match=f"ngspice printed no {name}"):
        values(text, "run.log")


def test_garbled_figure_fails():
    text = printed().replace("gain_db = 6.600000e+01", "gain_db = nan")
    with pytest.raises(BenchError, match="gain_db = nan is not a number"):
        values(text, "run.log")


def test_figures_are_read():
    assert values(printed(), "run.log") == GOOD


def test_missing_netlist_fails(tmp_path):
    environment = files(tmp_path, stand_in())
    environment["SIGNOFF_NETLIST"] = str(tmp_path / "elsewhere" / "cells.spice")
    result = cli(env=environment)
    assert result.returncode == 2
    assert "no such file" in result.stderr and "elsewhere" in result.stderr
    assert "ac_gain" not in result.stdout


@pytest.mark.parametrize("variable", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"])
def test_unset_variable_fails(tmp_path, variable):
    environment = files(tmp_path, stand_in())
    del environment[variable]
    result = cli(env=environment)
    assert result.returncode == 2
    assert variable in result.stderr


def test_missing_header_fails(tmp_path):
    environment = files(tmp_path, stand_in())
    os.remove(environment["SIGNOFF_HEADER"])
    result = cli(env=environment)
    assert result.returncode == 2
    assert "no such file" in result.stderr


@pytest.mark.parametrize("netlist, says", [
    (stand_in(cmfb="CMX"), "integ1 has no net CMC"),
    (stand_in(ports=PORTS.replace(" P1D ", " ")), "integ1 has no pin P1D"),
    (stand_in().replace("subckt integ1", "subckt other").replace("ends integ1", "ends other"), "no subcircuit integ1"),
], ids=["no_cmfb_net", "pin_missing", "no_cell"])
def test_netlist_that_does_not_fit_fails(tmp_path, netlist, says):
    result = cli(env=files(tmp_path, netlist))
    assert result.returncode == 2
    assert says in result.stderr


def test_garbled_netlist_fails_in_ngspice(tmp_path):
    netlist = stand_in().replace("RP OUTP VCM 1000000.0", "RP OUTP VCM 1000000.0\nXBAD OUTP VCM nocell")
    result = cli(env=files(tmp_path, netlist))
    assert result.returncode == 2
    assert "ngspice" in result.stderr
    assert "ac_gain" not in result.stdout


def test_garbled_deck_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gain_ac, "deck", lambda *args: "* garbled\nXBAD 1 0 nocell\n.control\nop\n.endc\n.end\n")
    environment = files(tmp_path, stand_in())
    code = gain_ac.main(["--netlist", environment["SIGNOFF_NETLIST"], "--header", environment["SIGNOFF_HEADER"],
                         "--dir", environment["SIGNOFF_DIR"]])
    output = capsys.readouterr()
    assert code == 2
    assert "cannot run" in output.err and "ngspice" in output.err
    assert "ac_gain" not in output.out


def test_figure_missing_from_a_run_fails(tmp_path, monkeypatch, capsys):
    # the run prints every figure but gain_db, and ngspice says nothing of it
    whole = gain_ac.deck
    monkeypatch.setattr(gain_ac, "deck", lambda *args: whole(*args).replace("print gain_db ", "print "))
    environment = files(tmp_path, stand_in())
    code = gain_ac.main(["--netlist", environment["SIGNOFF_NETLIST"], "--header", environment["SIGNOFF_HEADER"],
                         "--dir", environment["SIGNOFF_DIR"]])
    output = capsys.readouterr()
    assert code == 2
    assert "ngspice printed no gain_db" in output.err


def test_wrong_temperature_fails(tmp_path):
    # the header sets 27 C, and signoff says the corner is at 85 C
    result = cli(env={**files(tmp_path, stand_in()), "SIGNOFF_TEMP": "85"})
    assert result.returncode == 2
    assert "ran at 27 C, not 85 C" in result.stderr


def test_decks_only_runs_nothing(tmp_path):
    result = cli("--decks-only", env=files(tmp_path, stand_in()))
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in (tmp_path / "run").glob("*.sp")) == ["gain_ac_low.sp", "gain_ac_mid.sp"]
    assert not list((tmp_path / "run").glob("*.log"))
    assert "ac_gain" not in result.stdout


@pytest.mark.parametrize("args", [["--frequency", "0"], ["--low", "0"], ["--low", "0.5"]])
def test_bad_option_exits_2(tmp_path, args):
    assert cli(*args, env=files(tmp_path, stand_in())).returncode == 2
