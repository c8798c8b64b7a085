# Post scripts of the integrator's benches

import contextlib
import io
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from gaintk.sim import gain
from gaintk.sim.waves import WaveError, read

NS = 1e-9
HIGH = 1.8
BAND = 0.8e-3
STEP = 0.8
FINAL = 0.4
DT = 0.05 * NS


def write(path, columns):
    """Columns in wrdata's form with wr_vecnames and wr_singlescale: a named header, then %.8e values."""
    names = list(columns)
    lines = [" " + "".join(f"{name:<16s}" for name in names)]
    for row in zip(*columns.values()):
        lines.append("".join(f" {value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def cli(module, *args, env=None):
    environment = {**os.environ, "PYTHONPATH": str(ROOT), **(env or {})}
    result = subprocess.run([sys.executable, "-m", f"gaintk.sim.{module}", *map(str, args)],
                            capture_output=True, text=True, cwd=ROOT, env=environment)
    print(f"{module} {' '.join(map(str, args))}: exit {result.returncode}", flush=True)
    return result


# settling waveforms

def trapezoid(t, start, end, high=HIGH, edge=0.1 * NS):
    """A phase with 0.1 ns edges, starting to rise at start and to fall at end; its 50 % points are edge / 2 later."""
    if t <= start or t >= end + edge:
        return 0.0
    if t < start + edge:
        return high * (t - start) / edge
    if t <= end:
        return high
    return high * (end + edge - t) / edge


def grid(stop_ns, step=DT):
    return [i * step for i in range(round(stop_ns * NS / step) + 1)]


def settle_case(path, response, start_ns=20.0, end_ns=220.0, stop_ns=260.0, extra_phases=()):
    """p2 high from start to end, and vod = FINAL - response(t - t0) after its rising 50 % point t0."""
    time = grid(stop_ns)
    t0 = (start_ns + 0.05) * NS
    phases = [(start_ns, end_ns)] + list(extra_phases)
    p2 = [max(trapezoid(t, a * NS, b * NS) for a, b in phases) for t in time]
    vod = [FINAL - (STEP if t < t0 else response(t - t0)) for t in time]
    return write(path, {"time": time, "vod": vod, "p2": p2}), time, vod, p2


def run_settle(path, *args):
    result = cli("settle", path, *args)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


@pytest.mark.parametrize("tau_ns", [5.0, 12.0])
def test_exponential_settles_in_tau_ln_step_over_band(tmp_path, tau_ns):
    path, *_ = settle_case(tmp_path / "settle.txt", lambda x: STEP * math.exp(-x / (tau_ns * NS)))
    values = run_settle(path)
    assert values["settle_ns"] == pytest.approx(tau_ns * math.log(STEP / BAND), rel=0.01)
    assert values["step_v"] == pytest.approx(STEP, abs=1e-6)


def test_band_option(tmp_path):
    path, *_ = settle_case(tmp_path / "settle.txt", lambda x: STEP * math.exp(-x / (5 * NS)))
    values = run_settle(path, "--band", 8e-3)
    assert values["settle_ns"] == pytest.approx(5 * math.log(STEP / 8e-3), rel=0.01)


def test_never_leaves_the_band(tmp_path):
    time = grid(260)
    p2 = [trapezoid(t, 20 * NS, 220 * NS) for t in time]
    vod = [FINAL + 0.4 * BAND * math.sin(t / (7 * NS)) for t in time]
    values = run_settle(write(tmp_path / "settle.txt", {"time": time, "vod": vod, "p2": p2}))
    assert values["settle_ns"] == 0
    assert abs(values["step_v"]) < BAND


@pytest.mark.parametrize("factor", [1.01, 0.99], ids=["just_past", "just_inside"])
def test_band_at_the_end_of_the_window(tmp_path, factor):
    # the sample before the final one, 0.5 ns ahead of the last full-height sample, lifted to 1.01 or
    # 0.99 of the band above the final value
    path, time, vod, p2 = settle_case(tmp_path / "settle.txt", lambda x: STEP * math.exp(-x / (5 * NS)))
    last = max(i for i, t in enumerate(time) if t < 220.05 * NS and p2[i] >= 0.9 * HIGH)
    end = last - round(0.5 * NS / DT)
    vod[end - 1] = vod[end] + factor * BAND
    write(path, {"time": time, "vod": vod, "p2": p2})
    values = run_settle(path)
    if factor > 1:
        # the band's edge lies 0.01 / 1.01 of a step after that sample
        crossing = time[end - 1] + 0.01 / 1.01 * DT
        assert values["settle_ns"] == pytest.approx((crossing - 20.05 * NS) / NS, abs=1e-3)
    else:
        assert values["settle_ns"] == pytest.approx(5 * math.log(STEP / BAND), rel=0.01)


@pytest.mark.parametrize("kick", [0.5e-3, -0.5e-3], ids=["up", "down"])
def test_final_value_is_read_before_the_falling_edge(tmp_path, kick):
    # vod kicked by 0.5 mV while p2 falls, which must not move the final value
    path, time, vod, p2 = settle_case(tmp_path / "settle.txt", lambda x: STEP * math.exp(-x / (5 * NS)))
    vod = [v + kick if t > 220.0 * NS else v for t, v in zip(time, vod)]
    write(path, {"time": time, "vod": vod, "p2": p2})
    values = run_settle(path)
    assert values["settle_ns"] == pytest.approx(5 * math.log(STEP / BAND), rel=0.01)
    assert values["step_v"] == pytest.approx(STEP, abs=1e-6)


def test_no_full_height_sample_before_the_guard_fails(tmp_path):
    # p2 reaches 90 % of its high level only at its last sample before the fall
    path, time, vod, p2 = settle_case(tmp_path / "settle.txt", lambda x: STEP * math.exp(-x / (5 * NS)))
    last = max(i for i, t in enumerate(time) if t < 220.05 * NS and p2[i] >= 0.9 * HIGH)
    p2 = [0.85 * v if i != last else v for i, v in enumerate(p2)]
    result = cli("settle", write(path, {"time": time, "vod": vod, "p2": p2}))
    assert result.returncode == 1
    assert "before the end" in result.stderr


def test_ringing_picks_the_last_exit(tmp_path):
    tau, period = 12 * NS, 10 * NS

    def ring(x):
        return STEP * math.exp(-x / tau) * math.cos(2 * math.pi * x / period)

    path, time, *_ = settle_case(tmp_path / "settle.txt", ring)

    # last time |ring| reaches the band, by bisection from a fine scan
    x = [i * 0.001 * NS for i in range(200000)]
    last = max(i for i, value in enumerate(x) if abs(ring(value)) > BAND)
    low, high = x[last], x[last + 1]
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(ring(middle)) > BAND else (low, middle)

    # the first entry into the band comes near the first zero of the cosine, 2.5 ns after t0
    values = run_settle(path)
    assert values["settle_ns"] == pytest.approx(low / NS, rel=0.01)
    assert values["settle_ns"] > 5 * period / NS


@pytest.mark.parametrize("order", ["long_first", "long_last"])
def test_longest_phase_is_picked(tmp_path, order):
    # a 30 ns phase 2 before or after the 200 ns one; vod settles only in the long one
    time = grid(560)
    long_start = 20.0 if order == "long_first" else 320.0
    short_start = 300.0 if order == "long_first" else 20.0
    p2 = [max(trapezoid(t, long_start * NS, (long_start + 200) * NS),
              trapezoid(t, short_start * NS, (short_start + 30) * NS)) for t in time]
    t0 = (long_start + 0.05) * NS
    vod = [FINAL - (STEP if t < t0 else STEP * math.exp(-(t - t0) / (5 * NS))) if t < t0 + 250 * NS else 0.0
           for t in time]
    values = run_settle(write(tmp_path / "settle.txt", {"time": time, "vod": vod, "p2": p2}))
    assert values["settle_ns"] == pytest.approx(5 * math.log(STEP / BAND), rel=0.01)


@pytest.mark.parametrize("length_ns, code", [(149.9, 1), (150.1, 0)], ids=["too_short", "long_enough"])
def test_shortest_phase(tmp_path, length_ns, code):
    path, *_ = settle_case(tmp_path / "settle.txt", lambda x: STEP * math.exp(-x / (5 * NS)),
                           end_ns=20 + length_ns)
    result = cli("settle", path)
    assert result.returncode == code, result.stderr
    if code:
        assert "under the 150 ns" in result.stderr


def test_phase_cut_by_the_end_of_the_file_fails(tmp_path):
    path, *_ = settle_case(tmp_path / "settle.txt", lambda x: STEP * math.exp(-x / (5 * NS)), stop_ns=219)
    result = cli("settle", path)
    assert result.returncode == 1
    assert "no falling edge" in result.stderr


def test_settle_reads_signoff_dir_and_a_folder(tmp_path):
    settle_case(tmp_path / "settle.txt", lambda x: STEP * math.exp(-x / (5 * NS)))
    by_variable = cli("settle", env={"SIGNOFF_DIR": str(tmp_path)})
    by_folder = cli("settle", tmp_path)
    assert by_variable.returncode == by_folder.returncode == 0
    assert figures(by_variable.stdout) == figures(by_folder.stdout)


def test_settle_without_signoff_dir_fails(tmp_path):
    environment = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "gaintk.sim.settle"], capture_output=True, text=True,
                            cwd=tmp_path, env={**environment, "PYTHONPATH": str(ROOT)})
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr


# incremental gain waveforms

PERIOD_NS = 50
STEP_INPUT = 0.4


def staircase(levels, gains, default=2000.0):
    """vod at the given levels, and vid from each step's gain (default where gains names none)."""
    vid = [-levels[0] / default]
    for k in range(len(levels) - 1):
        vid.append(vid[-1] - (levels[k + 1] - levels[k]) / gains.get(k, default))
    return vid


def layout(levels, vid, drift=None, dwell=1, settling=0.0, omit=()):
    """The bench's readings at the p1 ends and the input of each period between them.

    A dwell of quiet periods at the first level comes first, then each step followed by a quiet
    period. vid moves by settling in every period of the dwell but its last, and by drift[q] across
    quiet period q, where q = 0 is the dwell's last and q = k + 1 follows step k. The quiet periods
    in omit are left out."""
    drift = drift or {}
    readings, inputs = [(levels[0], vid[0])], []
    for period in range(dwell):
        change = drift.get(0, 0.0) if period == dwell - 1 else settling
        readings.append((levels[0], readings[-1][1] + change))
        inputs.append(0.0)
    for k in range(len(levels) - 1):
        readings.append((levels[k + 1], readings[-1][1] + vid[k + 1] - vid[k]))
        inputs.append(STEP_INPUT)
        if k + 1 not in omit:
            readings.append((levels[k + 1], readings[-1][1] + drift.get(k + 1, 0.0)))
            inputs.append(0.0)
    return readings, inputs


def gain_case(path, levels, vid, **options):
    """layout's readings, one p1 a period at 1 ns steps: p1 high from 1 to 25 ns of each period,
    the next reading held from 30 ns on, and the input held over the period."""
    readings, inputs = layout(levels, vid, **options)
    time, vod, vid_wave, vin, p1 = [], [], [], [], []
    for k in range(len(readings) + 1):
        for step in range(PERIOD_NS):
            time.append((k * PERIOD_NS + step) * NS)
            p1.append(HIGH if 1 <= step <= 25 and k < len(readings) else 0.0)
            reading = readings[min(k if step < 30 else k + 1, len(readings) - 1)]
            vod.append(reading[0])
            vid_wave.append(reading[1])
            vin.append(inputs[k] if k < len(inputs) else 0.0)
    return write(path, {"time": time, "vod": vod, "vid": vid_wave, "vin": vin, "p1": p1})


LEVELS = [round(-1.25 + 0.1 * k, 10) for k in range(26)]


def run_gain(path, *args):
    result = cli("gain", path, *args)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def test_staircase_of_known_gain(tmp_path):
    # vid steps of 50 uV and vod steps of 0.1 V, both printed exactly
    vid = [round(-v / 2000, 12) for v in LEVELS]
    values = run_gain(gain_case(tmp_path / "gain.txt", LEVELS, vid))
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(2000), abs=1e-6)
    assert values["dc_gain_mid_db"] == pytest.approx(20 * math.log10(2000), abs=1e-6)
    assert values["gain_low_db"] == pytest.approx(20 * math.log10(2000), abs=1e-6)
    assert values["gain_low_at_vod"] == pytest.approx(-1.0, abs=1e-6)


@pytest.mark.parametrize("shift, nearest, other", [(0.02, 2, 1), (-0.02, 2, 3)],
                         ids=["nearest_above", "nearest_below"])
def test_low_gain_is_read_from_the_pair_nearest_minus_one_volt(tmp_path, shift, nearest, other):
    # the nearest pair's middle lies 0.02 V from -1 V, and the next one's 0.08 V on the other side
    levels = [round(level + shift, 10) for level in LEVELS]
    vid = staircase(levels, {nearest: 1500.0, other: 1200.0})
    values = run_gain(gain_case(tmp_path / "gain.txt", levels, vid))
    middle = (levels[nearest] + levels[nearest + 1]) / 2
    assert abs(middle + 1) == pytest.approx(0.02, abs=1e-9)
    assert values["gain_low_db"] == pytest.approx(20 * math.log10(1500), abs=1e-4)
    assert values["gain_low_at_vod"] == pytest.approx(middle, abs=1e-6)


@pytest.mark.parametrize("low_pair, other_pair", [(6, 18), (18, 6)], ids=["least_below", "least_above"])
def test_least_gain_is_picked(tmp_path, low_pair, other_pair):
    # pair 6 spans -0.65 to -0.55 V and pair 18 spans 0.55 to 0.65 V; pair 12 spans -0.05 to 0.05 V
    vid = staircase(LEVELS, {low_pair: 1500.0, other_pair: 1800.0, 12: 2500.0})
    values = run_gain(gain_case(tmp_path / "gain.txt", LEVELS, vid))
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(1500), abs=1e-4)
    assert values["gain_at_vod"] == pytest.approx((LEVELS[low_pair] + LEVELS[low_pair + 1]) / 2, abs=1e-6)
    assert values["dc_gain_mid_db"] == pytest.approx(20 * math.log10(2500), abs=1e-4)


@pytest.mark.parametrize("side", [1, -1], ids=["top", "bottom"])
@pytest.mark.parametrize("edge, counted", [(1.0001, False), (0.9999, True)], ids=["just_outside", "just_inside"])
def test_pair_at_the_edge_of_the_swing(tmp_path, side, edge, counted):
    # a pair of gain 100 from the edge out to 1.2 V, after steps of gain 2000 up to 0.95 V
    levels = [round(-1.25 + 0.1 * k, 10) for k in range(23)] + [edge, 1.2]
    levels = [side * level for level in levels]
    if side < 0:
        levels.reverse()
    last = len(levels) - 2 if side > 0 else 0
    vid = staircase(levels, {last: 100.0})
    values = run_gain(gain_case(tmp_path / "gain.txt", levels, vid))
    expected = 100.0 if counted else 2000.0
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(expected), abs=1e-3)


@pytest.mark.parametrize("side", [1, -1], ids=["top", "bottom"])
def test_range_not_covered_fails(tmp_path, side):
    levels = [side * round(-1.25 + 0.1 * k, 10) for k in range(22)] + [side * 0.9999]
    result = cli("gain", gain_case(tmp_path / "gain.txt", levels, staircase(levels, {})))
    assert result.returncode == 1
    assert "range not covered" in result.stderr


def test_wrong_sign_fails(tmp_path):
    vid = staircase(LEVELS, {})
    vid[10:] = [v + 2 * (vid[9] - vid[10]) for v in vid[10:]]
    result = cli("gain", gain_case(tmp_path / "gain.txt", LEVELS, vid))
    assert result.returncode == 1
    assert "dvod/dvid is not negative in pair 9 " in result.stderr


@pytest.mark.parametrize("step_uv, code", [(4.9, 0), (5.1, 1)], ids=["under_resolution", "over_resolution"])
def test_wrong_sign_against_the_resolution(tmp_path, step_uv, code):
    # pair 12 steps vid the wrong way: noise under 5 uV, a failure over it
    vid = staircase(LEVELS, {})
    shift = vid[13] - vid[12] - step_uv * 1e-6
    vid[13:] = [v - shift for v in vid[13:]]
    result = cli("gain", gain_case(tmp_path / "gain.txt", LEVELS, vid))
    assert result.returncode == code, result.stderr
    if code:
        assert "dvod/dvid is not negative in pair 12 " in result.stderr
    else:
        values = figures(result.stdout)
        assert values["dc_gain_db"] == pytest.approx(20 * math.log10(2000), abs=1e-4)
        assert values["dc_gain_mid_db"] == pytest.approx(20 * math.log10(0.1 / 5e-6), abs=1e-4)


def test_unchanged_vid_counts_at_the_resolution(tmp_path):
    # pair 12 spans -0.05 to 0.05 V with vid unchanged, the others have a gain of 20
    vid = staircase(LEVELS, {}, default=20.0)
    vid[13:] = [v + (vid[12] - vid[13]) for v in vid[13:]]
    values = run_gain(gain_case(tmp_path / "gain.txt", LEVELS, vid), "--resolution", "1e-3")
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(20), abs=1e-4)
    assert values["dc_gain_mid_db"] == pytest.approx(20 * math.log10(0.1 / 1e-3), abs=1e-4)


def test_unchanged_vod_fails(tmp_path):
    levels = LEVELS[:8] + [LEVELS[7]] + LEVELS[8:]
    result = cli("gain", gain_case(tmp_path / "gain.txt", levels, staircase(levels, {7: 2000.0})))
    assert result.returncode == 1
    assert "vod does not change in pair 7 " in result.stderr


def test_gain_needs_two_samples(tmp_path):
    result = cli("gain", gain_case(tmp_path / "gain.txt", [-1.2], [0.0006], dwell=0))
    assert result.returncode == 1
    assert "a gain needs two samples" in result.stderr


# drift across the quiet periods

@pytest.mark.parametrize("drift_uv, code", [(1.01, 1), (0.99, 0), (-1.01, 1), (-0.99, 0)],
                         ids=["over_rising", "under_rising", "over_falling", "under_falling"])
def test_drift_at_its_limit(tmp_path, drift_uv, code):
    # quiet period 5 lies between pair 4 and pair 5
    vid = staircase(LEVELS, {})
    result = cli("gain", gain_case(tmp_path / "gain.txt", LEVELS, vid, drift={5: drift_uv * 1e-6}))
    assert result.returncode == code, result.stderr
    if code:
        assert f"vid drifts by {abs(drift_uv):.3f} uV, more than 1 uV" in result.stderr
        assert "from 524.000 ns to 574.000 ns beside pair 4 (" in result.stderr
    else:
        values = figures(result.stdout)
        assert values["drift_uv"] == pytest.approx(abs(drift_uv), abs=1e-4)
        assert values["dc_gain_db"] == pytest.approx(20 * math.log10(2000), abs=1e-4)


@pytest.mark.parametrize("before, after", [(0.3, 0.8), (0.8, 0.3)], ids=["larger_after", "larger_before"])
def test_a_pair_takes_the_larger_drift_beside_it(tmp_path, before, after):
    path = gain_case(tmp_path / "gain.txt", LEVELS, staircase(LEVELS, {}), drift={7: before * 1e-6, 8: -after * 1e-6})
    with contextlib.redirect_stdout(io.StringIO()):
        found = gain.gain(read(path, gain.columns(None)))
    [pair] = [pair for pair in found.judged if pair.index == 7]
    assert pair.drift == pytest.approx(max(before, after) * 1e-6, abs=1e-11)
    assert found.drift == pytest.approx(max(before, after) * 1e-6, abs=1e-11)
    assert run_gain(path)["drift_uv"] == pytest.approx(max(before, after), abs=1e-4)


@pytest.mark.parametrize("before, after", [(0.4, 1.2), (1.2, 0.4)], ids=["larger_after", "larger_before"])
def test_a_pair_is_refused_on_the_larger_drift_beside_it(tmp_path, before, after):
    path = gain_case(tmp_path / "gain.txt", LEVELS, staircase(LEVELS, {}), drift={7: before * 1e-6, 8: after * 1e-6})
    waves = read(path, gain.columns(None))
    pairs = gain.pairs_of(waves, gain.samples(waves), gain.RESOLUTION_V)
    assert pairs[7].drift == pytest.approx(1.2e-6, abs=1e-11)
    result = cli("gain", path)
    assert result.returncode == 1
    assert "vid drifts by 1.200 uV, more than 1 uV" in result.stderr


def test_drift_outside_the_swing_is_not_judged(tmp_path):
    # pairs 0 and 1 span -1.25 V to -1.05 V, and the quiet period between them drifts by 5 uV
    vid = staircase(LEVELS, {})
    values = run_gain(gain_case(tmp_path / "gain.txt", LEVELS, vid, drift={1: 5e-6, 2: 0.2e-6}))
    assert values["drift_uv"] == pytest.approx(0.2, abs=1e-4)
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(2000), abs=1e-4)


def test_a_pair_beyond_the_swing_may_invert(tmp_path):
    # pair 0, from -1.25 V to -1.15 V, steps vid the wrong way, as the OTA may past the swing's edge
    vid = staircase(LEVELS, {0: -2000.0})
    values = run_gain(gain_case(tmp_path / "gain.txt", LEVELS, vid))
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(2000), abs=1e-4)


def test_drift_within_the_dwell_is_not_judged(tmp_path):
    # 30 uV a period in the dwell until its last period, which drifts by 0.5 uV before the pair from -1.05 V
    levels = LEVELS[2:]
    vid = staircase(levels, {})
    values = run_gain(gain_case(tmp_path / "gain.txt", levels, vid, dwell=4, settling=30e-6, drift={0: 0.5e-6}))
    assert values["drift_uv"] == pytest.approx(0.5, abs=1e-4)
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(2000), abs=1e-4)


def test_steps_before_the_dwell_are_not_pairs(tmp_path):
    # a step of gain 100 takes vod from 0 to -1.25 V, and the quiet period after it starts the dwell
    levels = [0.0] + LEVELS
    vid = staircase(levels, {0: 100.0})
    values = run_gain(gain_case(tmp_path / "gain.txt", levels, vid, dwell=0))
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(2000), abs=1e-4)


def test_a_step_without_a_quiet_period_beside_it_fails(tmp_path):
    vid = staircase(LEVELS, {})
    result = cli("gain", gain_case(tmp_path / "gain.txt", LEVELS, vid, omit=(6, 7)))
    assert result.returncode == 1
    assert "no quiet period beside pair 6 " in result.stderr


def test_no_dwell_fails(tmp_path):
    vid = staircase(LEVELS, {})
    result = cli("gain", gain_case(tmp_path / "gain.txt", LEVELS, vid, dwell=0, omit=range(len(LEVELS))))
    assert result.returncode == 1
    assert "there is no dwell" in result.stderr


def kicked_case(path, levels, vid, window_ns, kick=2e-3):
    """gain_case's phases, with p1 falling from 25 to 25.1 ns and sampled every 0.1 ns from 24.05 ns on.

    For the last window_ns before each fall vid carries an extra kick times vod, as the edge of p1 does
    in the bench. The fine samples sit 0.05 ns off the tenths, so that none lies on the edge of a
    window or of the guard."""
    readings, inputs = layout(levels, vid)
    steps = [float(step) for step in range(25)] + [24.05 + 0.1 * j for j in range(10)] + [25.0, 25.1]
    steps += [float(step) for step in range(26, PERIOD_NS)]
    time, vod, vid_wave, vin, p1 = [], [], [], [], []
    for k in range(len(readings) + 1):
        for step in steps:
            time.append((k * PERIOD_NS + step) * NS)
            p1.append(HIGH if 1 <= step <= 25 and k < len(readings) else 0.0)
            reading = readings[min(k if step < 30 else k + 1, len(readings) - 1)]
            vod.append(reading[0])
            kicked = 25 - window_ns < step < 30
            vid_wave.append(reading[1] + (kick * reading[0] if kicked else 0.0))
            vin.append(inputs[k] if k < len(inputs) else 0.0)
    return write(path, {"time": time, "vod": vod, "vid": vid_wave, "vin": vin, "p1": p1})


@pytest.mark.parametrize("window_ns, guarded", [(0.3, True), (0.5, True), (0.6, False), (0.7, False)],
                         ids=["last_0.3ns", "last_0.5ns", "last_0.6ns", "last_0.7ns"])
def test_gain_is_read_before_the_edge_of_p1(tmp_path, window_ns, guarded):
    # A kick of 2 mV per volt of vod adds 200 uV to each step of vid, against the 50 to 67 uV of the
    # staircase, so every pair would reverse where the kick is sampled.
    # The guard of 0.5 ns picks the sample at 24.45 ns, which only the kicks of 0.6 and 0.7 ns reach.
    vid = staircase(LEVELS, {6: 1500.0, 18: 1800.0, 12: 2500.0})
    result = cli("gain", kicked_case(tmp_path / "gain.txt", LEVELS, vid, window_ns))
    if guarded:
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert values["dc_gain_db"] == pytest.approx(20 * math.log10(1500), abs=1e-4)
        assert values["gain_at_vod"] == pytest.approx(-0.6, abs=1e-6)
        assert values["dc_gain_mid_db"] == pytest.approx(20 * math.log10(2500), abs=1e-4)
    else:
        assert result.returncode == 1, result.stdout
        assert "dvod/dvid is not negative in pair 2 (samples at 274.450 ns and 324.450 ns" in result.stderr


# missing and garbled input

def good_settle(tmp_path):
    path, *_ = settle_case(tmp_path / "settle.txt", lambda x: STEP * math.exp(-x / (5 * NS)))
    return path


def good_gain(tmp_path):
    return gain_case(tmp_path / "gain.txt", LEVELS, staircase(LEVELS, {}))


@pytest.mark.parametrize("module", ["settle", "gain"])
def test_missing_file_fails(tmp_path, module):
    result = cli(module, tmp_path / "elsewhere" / f"{module}.txt")
    assert result.returncode == 2
    assert "no such file" in result.stderr and "elsewhere" in result.stderr


@pytest.mark.parametrize("module, good, column", [("settle", good_settle, "p2"), ("gain", good_gain, "vid"),
                                                   ("gain", good_gain, "vin")])
def test_missing_column_fails(tmp_path, module, good, column):
    path = good(tmp_path)
    text = path.read_text().replace(f" {column} ", " other ", 1)
    path.write_text(text)
    result = cli(module, path)
    assert result.returncode == 2
    assert f"no column {column}" in result.stderr and str(path) in result.stderr


@pytest.mark.parametrize("module, good", [("settle", good_settle), ("gain", good_gain)])
def test_garbled_line_fails(tmp_path, module, good):
    path = good(tmp_path)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")
    result = cli(module, path)
    assert result.returncode == 2
    assert f"{path}:41:" in result.stderr and "is not a number" in result.stderr


def test_garbled_input_level_fails(tmp_path):
    path = good_gain(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[60].split()
    fields[3] = "0.4O"
    lines[60] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = cli("gain", path)
    assert result.returncode == 2
    assert f"{path}:61: '0.4O' is not a number" in result.stderr


# the reader

HEADER = " time            vod             p2             \n"


@pytest.mark.parametrize("text, says", [
    ("", "the file is empty"),
    ("\n\n", "the file is empty"),
    (HEADER, "a header but no samples"),
    (HEADER + " 0.0e+00  1.0e-01 \n", "2 values on a line where the header names 3"),
    (HEADER + " 0.0e+00  1.0e-01  0.0e+00  4.0e+00 \n", "4 values on a line where the header names 3"),
    (HEADER + " 0.0e+00  abc  0.0e+00 \n", "'abc' is not a number"),
    (HEADER + " 0.0e+00  nan  0.0e+00 \n", "'nan' is not a number"),
    (HEADER + " 1.0e-09  0.0e+00  0.0e+00 \n 0.5e-09  0.0e+00  0.0e+00 \n", "time goes back"),
    (HEADER + " 1.0e-09  0.0e+00  0.0e+00 \n 1.0e-09  0.0e+00  0.0e+00 \n", "one distinct time"),
    (" 0.0e+00  1.0e-01  0.0e+00 \n", "no header of vector names"),
    (" vod  time  p2 \n 0  0  0 \n 1  1  1 \n", "the first column is vod, not time"),
    (" time  vod  time  p2 \n 0  0  0  0 \n 1  1  1  1 \n", "more than one time column"),
    (" time  vod  vod \n 0  0  0 \n 1  1  1 \n", "column vod is named twice"),
], ids=["empty", "blank", "header_only", "short_line", "long_line", "word", "nan", "time_back", "time_still",
        "no_header", "time_not_first", "two_times", "twice"])
def test_reader_refuses(tmp_path, text, says):
    path = tmp_path / "settle.txt"
    path.write_text(text)
    with pytest.raises(WaveError, match=re.escape(says)) as error:
        read(path, ("vod", "p2"))
    assert str(path) in str(error.value)


def test_reader_keeps_the_later_of_two_rows_at_one_printed_time(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text(HEADER + " 0.0e+00  1.0  0.0 \n 1.0e-09  2.0  0.0 \n 1.0e-09  3.0  0.0 \n 2.0e-09  4.0  0.0 \n")
    waves = read(path, ("vod", "p2"))
    assert waves["time"] == [0.0, 1e-9, 2e-9]
    assert waves["vod"] == [1.0, 3.0, 4.0]


# the same scripts on files that ngspice wrote

def ngspice(tmp_path, deck):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "bench.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], capture_output=True, text=True, cwd=tmp_path,
                            timeout=120)
    print(f"ngspice exit {result.returncode}", flush=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_settle_on_an_ngspice_file(tmp_path):
    # 1 kohm and 5 pF: tau = 5 ns, so 0.8 V settles to 0.8 mV in 5 ns x ln(1000) = 34.54 ns
    ngspice(tmp_path, "* settle of an RC\n"
            "VIN in 0 pulse(-0.4 0.4 20n 1p 1p 500n 1u)\nR1 in out 1k\nC1 out 0 5p\n"
            "VP2 p2n 0 pulse(0 1.8 19.95n 0.1n 0.1n 200n 1u)\n"
            ".control\nset num_threads=1\ntran 10p 240n 0 20p\nlet vod = v(out)\nlet p2 = v(p2n)\n"
            "set wr_vecnames\nset wr_singlescale\nwrdata settle.txt vod p2\n.endc\n.end\n")
    values = run_settle(tmp_path)
    assert values["settle_ns"] == pytest.approx(5 * math.log(1000), rel=0.01)
    assert values["step_v"] == pytest.approx(0.8, rel=1e-3)


def test_gain_on_an_ngspice_file(tmp_path):
    # After a quiet period, vid walks down by 50 uV in every other period, and vod = -2000 vid walks from
    # -1.25 V to 1.25 V. The input is 0.4 V in the periods that step and zero in the quiet ones.
    steps = [f"{((2 * k + 1) * PERIOD_NS + 30) * NS:.4e} {6.25e-4 - 5e-5 * k:.6e} "
             f"{((2 * k + 1) * PERIOD_NS + 30.1) * NS:.4e} {6.25e-4 - 5e-5 * (k + 1):.6e}" for k in range(25)]
    ngspice(tmp_path, "* gain of an ideal amplifier\n"
            f"VID vid 0 pwl(0 6.25e-4 {' '.join(steps)})\nEOUT vod 0 vid 0 -2000\n"
            f"VIN vin 0 pulse(0 {STEP_INPUT} 49.9n 0.1n 0.1n 49.8n {2 * PERIOD_NS}n)\n"
            f"VP1 p1n 0 pulse(0 1.8 1n 0.1n 0.1n 24n {PERIOD_NS}n)\n"
            ".control\nset num_threads=1\ntran 0.1n 2580n\nlet p1 = v(p1n)\n"
            "set wr_vecnames\nset wr_singlescale\nwrdata gain.txt vod vid vin p1\n.endc\n.end\n")
    values = run_gain(tmp_path)
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(2000), abs=1e-3)
    assert values["drift_uv"] == pytest.approx(0.0, abs=1e-3)
