# Phase margins of the OTA's loops

import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from gaintk.sim.waves import WaveError, read_spectrum

BOOSTERS = ["bpp", "bpn", "bnp", "bnn"]


def write(path, frequency, responses):
    """Complex columns in wrdata's form after an AC analysis, each name heading a real and an imaginary column."""
    names = ["frequency"] + [name for name in responses for _ in range(2)]
    lines = [" " + "".join(f"{name:<16s}" for name in names)]
    for k, f in enumerate(frequency):
        row = [f] + [part for values in responses.values() for part in (values[k].real, values[k].imag)]
        lines.append("".join(f" {value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def cli(*args, cwd=ROOT):
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    result = subprocess.run([sys.executable, "-m", "gaintk.sim.stability", *map(str, args)],
                            capture_output=True, text=True, cwd=cwd, env=environment)
    print(f"stability {' '.join(map(str, args))}: exit {result.returncode}", flush=True)
    return result


def run(*args, cwd=ROOT):
    result = cli(*args, cwd=cwd)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def sweep(start=1e3, stop=10e9, per_decade=50):
    """Points spread evenly in log frequency, ending on stop exactly."""
    count = round(math.log10(stop / start) * per_decade)
    return [start * (stop / start) ** (k / count) for k in range(count + 1)]


def two_pole(gain, f1, f2):
    return lambda f: gain / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def second_order(zeta, fn=10e6, scale=1.0):
    return lambda f: scale / (1 - (f / fn) ** 2 + 2j * zeta * f / fn)


def hand_margin(gain, f1, f2):
    """Unity crossing of a two-pole loop from |T| = 1 in closed form, and its margin in degrees.

    With y = f^2, (1 + y/f1^2)(1 + y/f2^2) = gain^2 is a quadratic in y."""
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    c = 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossing, 180 - math.degrees(math.atan(crossing / f1)) - math.degrees(math.atan(crossing / f2))


def formula_margin(zeta):
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def loops_file(path, loops, frequency=None):
    frequency = frequency or sweep()
    return write(path, frequency, {name: [loop(f) for f in frequency] for name, loop in loops.items()})


# loop break

@pytest.mark.parametrize("gain, f1, f2", [(1000, 100e3, 50e6), (300, 1e6, 20e6)])
def test_two_pole_loop_against_the_hand_calculation(tmp_path, gain, f1, f2):
    # 1000, 100 kHz and 50 MHz cross at 62.48 MHz with 38.76 deg; 300, 1 MHz and 20 MHz at 76.18 MHz with 15.46 deg
    crossing, margin = hand_margin(gain, f1, f2)
    path = loops_file(tmp_path / "stability.txt", {"main": two_pole(gain, f1, f2)})
    values = run("--loops", path, "--loop-names", "main")
    assert values["pm_main_deg"] == pytest.approx(margin, abs=0.5)
    assert values["fc_main_mhz"] == pytest.approx(crossing / 1e6, rel=0.02)
    assert "pm_booster_deg" not in values


@pytest.mark.parametrize("loop, says", [
    (two_pole(1e7, 10e3, 1e12), "|T| stays above 1 up to the highest frequency, 10000 MHz"),
    (two_pole(0.9, 10e3, 1e6), "|T| stays below 1 over the whole sweep"),
    (lambda f: -two_pole(1000, 100e3, 50e6)(f), "does not start with negative feedback"),
    (lambda f: two_pole(3, 1e6, 1e12)(f) * second_order(0.01, fn=100e6)(f), "|T| crosses 1 3 times"),
    (lambda f: two_pole(3, 1e6, 1e12)(f) * (1 + 1j * f / 100e6) ** 2, "|T| crosses 1 2 times"),
], ids=["always_above", "always_below", "positive_feedback", "resonant_bump", "rises_again"])
def test_loop_without_one_crossing_fails(tmp_path, loop, says):
    path = loops_file(tmp_path / "stability.txt", {"main": loop})
    result = cli("--loops", path, "--loop-names", "main")
    assert result.returncode == 1
    assert f"{path}: loop main: " in result.stderr and says in result.stderr
    assert figures(result.stdout) == {}


@pytest.mark.parametrize("start, code", [(0.99, 1), (1.01, 0)], ids=["just_below", "just_above"])
def test_loop_gain_at_the_lowest_frequency(tmp_path, start, code):
    # |T| starts at 0.99 or 1.01, rises through a zero at 100 kHz to about 7 and falls after 10 MHz
    loop = lambda f: start * (1 + 1j * f / 100e3) / ((1 + 1j * f / 1e6) * (1 + 1j * f / 10e6))
    result = cli("--loops", loops_file(tmp_path / "stability.txt", {"main": loop}), "--loop-names", "main")
    assert result.returncode == code, result.stderr
    if code:
        assert "at the lowest frequency, 0.001 MHz, below 1" in result.stderr
    else:
        assert "pm_main_deg" in figures(result.stdout)


@pytest.mark.parametrize("step, code", [(89.0, 0), (91.0, 1)], ids=["unwraps", "too_far"])
def test_phase_step_between_two_points(tmp_path, step, code):
    # a coarse sweep whose phase falls by step from 10 kHz to 100 kHz, crossing 1 between 1 MHz and 10 MHz
    frequency = [1e3, 10e3, 100e3, 1e6, 10e6]
    magnitude = [100, 30, 10, 2, 0.5]
    phase = [0, -5, -5 - step, -5 - step - 10, -5 - step - 30]
    loop = [m * complex(math.cos(math.radians(p)), math.sin(math.radians(p))) for m, p in zip(magnitude, phase)]
    path = write(tmp_path / "stability.txt", frequency, {"main": loop})
    result = cli("--loops", path, "--loop-names", "main")
    assert result.returncode == code, result.stderr
    if code:
        assert "the phase of T moves -91.00 deg from 0.01 MHz to 0.1 MHz" in result.stderr
    else:
        # 2 falls to 1 half the way from 1 MHz to 10 MHz in dB, where the phase is between -104 and -124 deg
        values = figures(result.stdout)
        assert values["fc_main_mhz"] == pytest.approx(10 ** 0.5, rel=1e-4)
        assert values["pm_main_deg"] == pytest.approx(180 - 5 - step - 20, abs=1e-3)


@pytest.mark.parametrize("order", [["main", "bpp", "bnn"], ["bnn", "bpp", "main"]], ids=["bpp_first", "bnn_first"])
def test_least_booster_margin_leaves_out_main(tmp_path, order):
    # main 25.31 deg, bpp 38.76 deg and bnn 65.59 deg, so the boosters' least is bpp's and not main's
    loops = {"main": two_pole(1000, 100e3, 20e6), "bpp": two_pole(1000, 100e3, 50e6),
             "bnn": two_pole(1000, 100e3, 200e6)}
    path = loops_file(tmp_path / "stability.txt", {name: loops[name] for name in order})
    values = run("--loops", path, "--loop-names", *order)
    assert values["pm_main_deg"] == pytest.approx(hand_margin(1000, 100e3, 20e6)[1], abs=0.5)
    assert values["pm_bnn_deg"] == pytest.approx(hand_margin(1000, 100e3, 200e6)[1], abs=0.5)
    assert values["pm_booster_deg"] == values["pm_bpp_deg"]
    assert values["pm_booster_deg"] == pytest.approx(hand_margin(1000, 100e3, 50e6)[1], abs=0.5)


def test_default_file_holds_all_five_loops(tmp_path):
    gains = {"main": 20e6, "bpp": 50e6, "bpn": 60e6, "bnp": 70e6, "bnn": 80e6}
    loops_file(tmp_path / "stability.txt", {name: two_pole(1000, 100e3, f2) for name, f2 in gains.items()})
    values = run(cwd=tmp_path)
    for name in gains:
        assert f"pm_{name}_deg" in values and f"fc_{name}_mhz" in values
    assert values["pm_booster_deg"] == values["pm_bpp_deg"]


# closed-loop peaking

@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_peaking_of_a_known_second_order_loop(tmp_path, zeta):
    # Mp = 1/(2 zeta sqrt(1 - zeta^2)): 4.85 dB, 1.25 dB and 0.0017 dB; the margins are 33.27, 51.83 and 65.16 deg
    frequency = sweep()
    path = write(tmp_path / "peaking.txt", frequency, {"bpp": [second_order(zeta, scale=-3.7)(f) for f in frequency]})
    values = run("--peaking", path, "--peak-names", "bpp")
    peak = 1 / (2 * zeta * math.sqrt(1 - zeta ** 2))
    assert values["peak_bpp_db"] == pytest.approx(20 * math.log10(peak), abs=0.02)
    assert values["pm_bpp_peak_deg"] == pytest.approx(formula_margin(zeta), abs=0.5)
    assert values["pm_booster_peak_deg"] == values["pm_bpp_peak_deg"]
    assert "pm_bpp_deg" not in values


@pytest.mark.parametrize("zeta", [0.72, 1.0])
def test_no_peaking_gives_the_bound(tmp_path, zeta):
    frequency = sweep()
    path = write(tmp_path / "peaking.txt", frequency, {"bnn": [second_order(zeta)(f) for f in frequency]})
    values = run("--peaking", path, "--peak-names", "bnn")
    assert values["peak_bnn_db"] == 0
    assert values["pm_bnn_peak_deg"] == pytest.approx(65.53, abs=0.01)


@pytest.mark.parametrize("order", [["bpp", "bnn"], ["bnn", "bpp"]], ids=["bpp_first", "bnn_first"])
def test_least_peaking_margin(tmp_path, order):
    frequency = sweep()
    zetas = {"bpp": 0.3, "bnn": 0.5}
    path = write(tmp_path / "peaking.txt", frequency,
                 {name: [second_order(zetas[name])(f) for f in frequency] for name in order})
    values = run("--peaking", path, "--peak-names", *order)
    assert values["pm_booster_peak_deg"] == values["pm_bpp_peak_deg"]
    assert values["pm_booster_peak_deg"] == pytest.approx(formula_margin(0.3), abs=0.5)
    assert values["pm_bnn_peak_deg"] == pytest.approx(formula_margin(0.5), abs=0.5)


@pytest.mark.parametrize("fall_db, code", [(2.9, 1), (3.1, 0)], ids=["short_sweep", "long_enough"])
def test_sweep_must_pass_the_closed_loop_band(tmp_path, fall_db, code):
    # zeta = 1 gives |H| = 1/(1 + u^2), so the sweep stops at u = sqrt(10^(fall/20) - 1)
    stop = 10e6 * math.sqrt(10 ** (fall_db / 20) - 1)
    frequency = sweep(stop=stop)
    path = write(tmp_path / "peaking.txt", frequency, {"bpn": [second_order(1.0)(f) for f in frequency]})
    result = cli("--peaking", path, "--peak-names", "bpn")
    assert result.returncode == code, result.stderr
    if code:
        assert f"{path}: response bpn: |H| at the highest frequency" in result.stderr
        assert "-2.900 dB" in result.stderr and "the largest so far is 0.000 dB" in result.stderr
        assert figures(result.stdout) == {}


@pytest.mark.parametrize("gain, f1, f2", [(1000, 100e3, 50e6), (300, 1e6, 20e6)])
def test_peaking_against_the_loop_break(tmp_path, gain, f1, f2):
    # T/(1 + T) of a two-pole loop is second order with no zero, so its peak gives zeta exactly.
    # The formula's loop is an integrator and a pole instead, and the finite gain and the low pole
    # put the two margins 0.02 deg and 0.05 deg apart here, so 0.2 deg also covers the sampling.
    loop = two_pole(gain, f1, f2)
    frequency = sweep()
    loops = loops_file(tmp_path / "stability.txt", {"bpp": loop}, frequency)
    peaking = write(tmp_path / "peaking.txt", frequency, {"bpp": [loop(f) / (1 + loop(f)) for f in frequency]})
    values = run("--loops", loops, "--loop-names", "bpp", "--peaking", peaking, "--peak-names", "bpp")
    assert values["pm_bpp_peak_deg"] == pytest.approx(values["pm_bpp_deg"], abs=0.2)
    assert values["pm_booster_peak_deg"] == values["pm_bpp_peak_deg"]
    assert values["pm_booster_deg"] == values["pm_bpp_deg"]


# missing and garbled input

def good_loops(tmp_path):
    return loops_file(tmp_path / "stability.txt", {name: two_pole(1000, 100e3, 50e6) for name in ["main", *BOOSTERS]})


def good_peaking(tmp_path):
    frequency = sweep()
    return write(tmp_path / "peaking.txt", frequency, {name: [second_order(0.4)(f) for f in frequency]
                                                       for name in BOOSTERS})


METHODS = [("--loops", good_loops, "pm_{}_deg"), ("--peaking", good_peaking, "pm_{}_peak_deg")]
IDS = ["loops", "peaking"]


@pytest.mark.parametrize("option, good, figure", METHODS, ids=IDS)
def test_missing_file_fails(tmp_path, option, good, figure):
    result = cli(option, tmp_path / "elsewhere" / "stability.txt")
    assert result.returncode == 2
    assert "no such file" in result.stderr and "elsewhere" in result.stderr
    assert figures(result.stdout) == {}


@pytest.mark.parametrize("option, good, figure", METHODS, ids=IDS)
def test_missing_column_fails(tmp_path, option, good, figure):
    # bnn's two columns renamed, so bnn is missing and the others still print
    path = good(tmp_path)
    path.write_text(path.read_text().replace(" bnn ", " bnx ", 2))
    result = cli(option, path)
    assert result.returncode == 2
    assert f"{path}: no column bnn" in result.stderr
    values = figures(result.stdout)
    assert figure.format("bpp") in values and figure.format("bnx") in values
    assert figure.format("bnn") not in values
    assert "pm_booster_deg" not in values and "pm_booster_peak_deg" not in values


@pytest.mark.parametrize("option, good, figure", METHODS, ids=IDS)
def test_garbled_line_fails(tmp_path, option, good, figure):
    path = good(tmp_path)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")
    result = cli(option, path)
    assert result.returncode == 2
    assert f"{path}:41:" in result.stderr and "is not a number" in result.stderr
    assert figures(result.stdout) == {}


def test_one_broken_method_fails_the_call(tmp_path):
    loops, peaking = good_loops(tmp_path), good_peaking(tmp_path)
    both = run("--loops", loops, "--peaking", peaking)
    assert "pm_booster_deg" in both and "pm_booster_peak_deg" in both
    result = cli("--loops", loops, "--peaking", tmp_path / "none.txt")
    assert result.returncode == 2
    assert "pm_booster_deg" in figures(result.stdout) and "pm_booster_peak_deg" not in figures(result.stdout)


def test_real_column_fails(tmp_path):
    path = good_loops(tmp_path)
    lines = path.read_text().splitlines()
    lines = [" ".join(line.split()[:-1]) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    result = cli("--loops", path)
    assert result.returncode == 2
    assert f"{path}: column bnn is real" in result.stderr
    assert "pm_bnn_deg" not in figures(result.stdout)


def test_column_that_cannot_name_a_figure_fails(tmp_path):
    path = loops_file(tmp_path / "stability.txt", {"main": two_pole(1000, 100e3, 50e6),
                                                   "v(bpp)": two_pole(1000, 100e3, 50e6)})
    result = cli("--loops", path, "--loop-names", "main")
    assert result.returncode == 2
    assert f"{path}: column v(bpp) cannot name a figure" in result.stderr
    assert "pm_main_deg" in figures(result.stdout) and "pm_booster_deg" not in figures(result.stdout)


# the reader

HEADER = " frequency       tm              tm              tm2             tm2\n"
ROW = " 1.00000000e+03  9.99960523e-01 -6.28293727e-03 -9.99960523e-01  6.28293727e-03\n"


def test_reader_pairs_the_repeated_names(tmp_path):
    path = tmp_path / "stability.txt"
    path.write_text(" frequency tm tm m tm2 tm2\n 1e3 1 -2 5 -1 2\n 2e3 3 -4 6 -3 4\n")
    spectrum = read_spectrum(path, ("tm", "tm2"))
    assert spectrum["frequency"] == [1e3, 2e3]
    assert spectrum.response("tm") == [1 - 2j, 3 - 4j]
    assert spectrum.response("tm2") == [-1 + 2j, -3 + 4j]
    assert spectrum["m"] == [5.0, 6.0]
    with pytest.raises(WaveError, match="column m is real"):
        spectrum.response("m")


@pytest.mark.parametrize("text, says", [
    ("", "the file is empty"),
    (HEADER, "too few points: 0 frequencies"),
    (HEADER + ROW, "too few points: 1 frequencies"),
    (HEADER + ROW + ROW, "frequency does not increase, from 1000 to 1000 Hz"),
    (HEADER + ROW.replace("1.00000000e+03", "2.0e+03") + ROW, "frequency does not increase, from 2000 to 1000 Hz"),
    (HEADER + " 1.0e+03  1.0  2.0  3.0 \n", "4 values on a line where the header names 5"),
    (HEADER + ROW.replace("6.28293727e-03\n", "abc\n"), "'abc' is not a number"),
    (ROW + ROW, "no header of vector names"),
    (HEADER.replace("frequency", "time     "), "the first column is time, not frequency"),
    (" frequency tm tm frequency tm2 tm2\n", "more than one frequency column"),
    (" frequency tm tm tm2 tm2 tm tm\n", "column tm is named again apart from its pair"),
], ids=["empty", "header_only", "one_point", "frequency_still", "frequency_back", "short_line", "word",
        "no_header", "time_first", "two_frequencies", "named_apart"])
def test_reader_refuses(tmp_path, text, says):
    path = tmp_path / "stability.txt"
    path.write_text(text)
    with pytest.raises(WaveError, match=re.escape(says)) as error:
        read_spectrum(path, ("tm", "tm2"))
    assert str(path) in str(error.value)


# a loop that ngspice solved

def test_margins_of_an_ngspice_loop(tmp_path):
    # Two transconductors of 1 mS into 100 kohm || 15.9 pF and 10 kohm || 318 fF give T = 1000 with poles at
    # 100 kHz and 50 MHz. The peaking file holds T/(1 + T) from the same run.
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    r1, c1, r2, c2 = 100e3, 15.9155e-12, 10e3, 318.310e-15
    crossing, margin = hand_margin(1e-3 * r1 * 1e-3 * r2, 1 / (2 * math.pi * r1 * c1), 1 / (2 * math.pi * r2 * c2))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (tmp_path / "bench.sp").write_text(
        "* two-pole loop\n"
        f"VIN in 0 dc 0 ac 1\nG1 0 a in 0 1m\nR1 a 0 {r1:g}\nC1 a 0 {c1:g}\n"
        f"G2 0 b a 0 1m\nR2 b 0 {r2:g}\nC2 b 0 {c2:g}\n"
        ".control\nac dec 50 1k 10g\nlet main = v(b)\nlet bpp = v(b) / (1 + v(b))\n"
        "set wr_singlescale\nset wr_vecnames\nwrdata stability.txt main\nwrdata peaking.txt bpp\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    print(f"ngspice exit {result.returncode}", flush=True)
    assert result.returncode == 0, result.stdout + result.stderr

    values = run("--loop-names", "main", "--peaking", tmp_path, "--loops", tmp_path, "--peak-names", "bpp")
    assert values["pm_main_deg"] == pytest.approx(margin, abs=1.0)
    assert values["fc_main_mhz"] == pytest.approx(crossing / 1e6, rel=0.02)
    assert values["pm_bpp_peak_deg"] == pytest.approx(margin, abs=1.0)
    assert "pm_booster_deg" not in values
