# Wake post script

import math

import pytest

from gaintk.sim import wake
from gaintk.sim.waves import WaveError, read
from test_post import cli, figures, write

NS = 1e-9
DT = 0.1 * NS
HIGH = 1.8
OCM = 0.9
SCM = 0.9
IDD = 1e-3
IDD_OFF = 1e-6
BAND = 10e-3
T_REQ = 100 * NS
END = 1000 * NS


def grid(stop=END, step=DT):
    return [i * step for i in range(round(stop / step) + 1)]


def ramp(t, middle, edge=0.1 * NS):
    """0 to HIGH with its 50 % point at middle."""
    return HIGH * min(max((t - middle) / edge + 0.5, 0.0), 1.0)


def pwl(points):
    """Piecewise linear function of time through (ns, value) points, flat beyond them."""
    def at(t):
        x = t / NS
        if x <= points[0][0]:
            return points[0][1]
        for (x0, v0), (x1, v1) in zip(points, points[1:]):
            if x <= x1:
                return v0 + (v1 - v0) * (x - x0) / (x1 - x0)
        return points[-1][1]
    return at


def step(t, middle, before, after):
    """A step from one value to another over 0.1 ns, centred on middle."""
    return before + (after - before) * ramp(t, middle) / HIGH


def current_step(t):
    return step(t, T_REQ, IDD_OFF, IDD)


# the mean over 50 ns of the step at REQ reaches 95 % of IDD this long after REQ
CURRENT_ENTRY_NS = 50 * (0.95 * IDD - IDD_OFF) / (IDD - IDD_OFF)


def after_request(displacement):
    """A deviation held at displacement(0) until REQ and following displacement(t - t_req) after it."""
    return lambda t: displacement(max(t - T_REQ, 0.0))


def zero(t):
    return 0.0


def wake_case(path, ocm=zero, scm=zero, idd=lambda t: IDD, req=None):
    """ocm and scm as deviations from 0.9 V, the supply current in A, REQ rising at 100 ns."""
    time = grid()
    req = req or (lambda t: ramp(t, T_REQ))
    return write(path, {"time": time, "ocm": [OCM + ocm(t) for t in time], "scm": [SCM + scm(t) for t in time],
                        "idd": [idd(t) for t in time], "req": [req(t) for t in time]})


def run_wake(path, *args):
    result = cli("wake", path, *args)
    assert result.returncode == 0, result.stderr
    print(result.stdout, flush=True)
    return figures(result.stdout), result.stdout


def fails(path, says, *args, code=1):
    result = cli("wake", path, *args)
    print(result.stderr, flush=True)
    assert result.returncode == code
    assert says in result.stderr and str(path) in result.stderr


def test_never_leaves_the_band(tmp_path):
    wiggle = lambda t: 0.8 * BAND * math.sin(t / (7 * NS))
    values, said = run_wake(wake_case(tmp_path / "wake.txt", ocm=wiggle, scm=lambda t: -wiggle(t)))
    assert values["wake_ns"] == 0
    assert values["idd_settled_ma"] == pytest.approx(1.0, abs=1e-9)
    assert abs(values["ocm_settled_v"] - OCM) < BAND and abs(values["scm_settled_v"] - SCM) < BAND
    assert "in band from then on" in said


@pytest.mark.parametrize("taus, last", [((20, 25), "scm"), ((30, 15), "ocm")], ids=["scm_last", "ocm_last"])
def test_exponential_approaches(tmp_path, taus, last):
    # ocm falls from 0.3 V above and scm rises from 0.5 V below: tau ln(0.3 / 0.01) and tau ln(0.5 / 0.01)
    tau_ocm, tau_scm = taus
    ocm = after_request(lambda x: 0.3 * math.exp(-x / (tau_ocm * NS)))
    scm = after_request(lambda x: -0.5 * math.exp(-x / (tau_scm * NS)))
    # the supply current steps at REQ, and its mean enters the band 47.5 ns later, before both
    values, said = run_wake(wake_case(tmp_path / "wake.txt", ocm=ocm, scm=scm, idd=current_step))
    expected = max(tau_ocm * math.log(30), tau_scm * math.log(50))
    assert values["wake_ns"] == pytest.approx(expected, rel=1e-4)
    assert f"{last} enters the band last" in said
    assert values["ocm_settled_v"] == pytest.approx(OCM, abs=1e-6)
    assert values["scm_settled_v"] == pytest.approx(SCM, abs=1e-6)


def test_current_enters_last(tmp_path):
    values, said = run_wake(wake_case(tmp_path / "wake.txt", idd=current_step))
    assert values["wake_ns"] == pytest.approx(CURRENT_ENTRY_NS, abs=1e-3)
    assert "idd enters the band last" in said


def test_ripple_of_one_period_is_averaged(tmp_path):
    # a current that swings by half its value at the clock's rate stays in band through its mean
    idd = lambda t: IDD * (1 + 0.5 * math.sin(2 * math.pi * t / (50 * NS)))
    values, _ = run_wake(wake_case(tmp_path / "wake.txt", idd=idd))
    assert values["wake_ns"] == 0
    assert values["idd_settled_ma"] == pytest.approx(1.0, rel=1e-4)


def test_last_of_three_entries_counts(tmp_path):
    # out until 150.8 ns, again from 200.7 ns to 220.7 ns and from 300.3 ns to 331.3 ns
    ocm = pwl([(0, 0.05), (150, 0.05), (151, 0), (200, 0), (201, 0.03), (220, 0.03), (221, 0), (300, 0),
               (301, -0.03), (330, -0.03), (332, 0)])
    values, said = run_wake(wake_case(tmp_path / "wake.txt", ocm=ocm))
    assert values["wake_ns"] == pytest.approx(330 + 2 * 2 / 3 - 100, abs=1e-3)
    assert "ocm enters the band last" in said


def test_still_outside_at_the_end(tmp_path):
    # ocm leaves 5 ns before the end, which moves its settled value by 2.5 mV only
    path = wake_case(tmp_path / "wake.txt", ocm=pwl([(0, 0), (995, 0), (995.1, 0.05)]))
    fails(path, "still outside at the end, at 1000.000 ns (ocm is +47.525 mV from its settled value")


def test_current_still_outside_at_the_end(tmp_path):
    # the current rises by 20 % for the last 30 ns: its settled value gains 6 %, its last mean 12 %
    idd = lambda t: step(t, 970 * NS, IDD, 1.2 * IDD)
    fails(wake_case(tmp_path / "wake.txt", idd=idd), "the supply current's mean is +5.66")


@pytest.mark.parametrize("name", ["ocm", "scm"])
@pytest.mark.parametrize("offset, inside", [(-0.0099, True), (0.0099, True), (-0.0101, False), (0.0101, False)],
                         ids=["just_inside_below", "just_inside_above", "just_outside_below", "just_outside_above"])
def test_voltage_at_the_edge_of_its_band(tmp_path, name, offset, inside):
    # offset until 300 ns, falling to 0 between the samples at 299.9 ns and 300.1 ns
    signal = lambda t: step(t, 300 * NS, offset, 0.0)
    values, _ = run_wake(wake_case(tmp_path / "wake.txt", **{name: signal}))
    expected = 0.0 if inside else 199.9 + 0.2 * (abs(offset) - BAND) / abs(offset)
    assert values["wake_ns"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("entry, passes", [(899.9, True), (900.1, False)], ids=["long_enough", "too_short"])
def test_final_interval_against_the_settled_time(tmp_path, entry, passes):
    # scm enters the band 100.1 ns or 99.9 ns before the end, halfway down a 1 ns edge of 20 mV
    scm = pwl([(0, 0.02), (entry - 0.5, 0.02), (entry + 0.5, 0)])
    path = wake_case(tmp_path / "wake.txt", scm=scm)
    if passes:
        values, _ = run_wake(path)
        assert values["wake_ns"] == pytest.approx(entry - 100, abs=1e-3)
    else:
        fails(path, "the final in-band interval lasts 99.9")


def test_current_that_has_not_settled_fails(tmp_path):
    # a current that still ramps at the end: its mean enters 5 % of the settled value 68 ns before the end
    idd = lambda t: 2 * IDD * max(t - T_REQ, 0) / (END - T_REQ) + IDD_OFF
    fails(wake_case(tmp_path / "wake.txt", idd=idd), "shorter than the 100 ns")


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("offset, inside", [(0.0499, True), (0.0501, False)], ids=["just_inside", "just_outside"])
def test_current_at_the_edge_of_its_band(tmp_path, sign, offset, inside):
    # the current sits 4.99 % or 5.01 % off until 300 ns, and its mean comes in 50 (1 - 5 / 5.01) ns later
    idd = lambda t: step(t, 300 * NS, IDD * (1 + sign * offset), IDD)
    values, _ = run_wake(wake_case(tmp_path / "wake.txt", idd=idd))
    expected = 0.0 if inside else 200 + 50 * (1 - 0.05 / offset)
    assert values["wake_ns"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("current", [-IDD, 0.0], ids=["negative", "zero"])
def test_settled_current_must_be_positive(tmp_path, current):
    fails(wake_case(tmp_path / "wake.txt", idd=lambda t: current), "must be positive")


def test_band_options(tmp_path):
    # 20 mV and 20 %: ocm enters after 20 ln(15) ns, and the current's mean reaches 80 % after 40 ns
    # of a 50 ns period, or after 80 ns of a 100 ns one
    ocm = after_request(lambda x: 0.3 * math.exp(-x / (20 * NS)))
    path = wake_case(tmp_path / "wake.txt", ocm=ocm, idd=current_step)
    values, said = run_wake(path, "--band", "0.02", "--current-band", "20")
    assert values["wake_ns"] == pytest.approx(20 * math.log(15), rel=1e-4)
    assert "ocm enters the band last" in said
    values, said = run_wake(path, "--band", "0.02", "--current-band", "20", "--period", "100e-9")
    assert values["wake_ns"] == pytest.approx(100 * (0.8 * IDD - IDD_OFF) / (IDD - IDD_OFF), abs=1e-3)
    assert "idd enters the band last" in said


@pytest.mark.parametrize("option", ["--settled", "--period"])
def test_file_shorter_than_the_averages_fails(tmp_path, option):
    fails(wake_case(tmp_path / "wake.txt"), "the file lasts 1000.000 ns, no longer than", option, "1000e-9")


# the request

def test_no_request_fails(tmp_path):
    fails(wake_case(tmp_path / "wake.txt", req=lambda t: 0.0), "req never goes high")
    fails(wake_case(tmp_path / "wake.txt", req=lambda t: HIGH), "REQ never rises")


def test_two_requests_fail(tmp_path):
    req = lambda t: ramp(t, T_REQ) - ramp(t, 150 * NS) + ramp(t, 200 * NS)
    fails(wake_case(tmp_path / "wake.txt", req=req), "REQ rises 2 times (at 100.000 ns, 200.000 ns)")


def test_request_high_from_the_start_is_timed_from_its_second_rise(tmp_path):
    # the running block's request falls at 40 ns and rises again at 100 ns; ocm lies 0.3 V off
    # until then and falls back with 20 ns, so it enters the band 20 ln(30) ns after the second rise
    req = lambda t: HIGH - ramp(t, 40 * NS) + ramp(t, T_REQ)
    ocm = after_request(lambda x: 0.3 * math.exp(-x / (20 * NS)))
    values, said = run_wake(wake_case(tmp_path / "wake.txt", ocm=ocm, req=req))
    assert values["wake_ns"] == pytest.approx(20 * math.log(30), rel=1e-4)
    assert "REQ rises at 100.000 ns" in said


def test_request_that_falls_again_fails(tmp_path):
    req = lambda t: ramp(t, T_REQ) - ramp(t, 900 * NS)
    fails(wake_case(tmp_path / "wake.txt", req=req), "REQ falls again at 900.000 ns")


# missing and garbled input

def test_missing_file_fails(tmp_path):
    fails(tmp_path / "elsewhere" / "wake.txt", "no such file", code=2)


def test_missing_column_fails(tmp_path):
    path = wake_case(tmp_path / "wake.txt")
    path.write_text(path.read_text().replace(" scm ", " other ", 1))
    fails(path, "no column scm", code=2)


def test_garbled_line_fails(tmp_path):
    path = wake_case(tmp_path / "wake.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")
    fails(path, f"{path}:41:", code=2)


def test_reads_signoff_dir(tmp_path):
    wake_case(tmp_path / "wake.txt", idd=current_step)
    result = cli("wake", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["wake_ns"] == pytest.approx(CURRENT_ENTRY_NS, abs=1e-3)


# judging at the ends of the phases

def clock(t, phase):
    """p1 high over the first half of each 50 ns period and p2 over the second, 1 ns apart."""
    x = (t / NS) % 50
    start = 1 if phase == 1 else 26
    return HIGH if start <= x <= start + 23 else 0.0


def edge_spikes(size):
    """A spike of size at every phase edge, 2 ns long, and nothing at the ends of the phases."""
    return lambda t: size if (t / NS) % 25 < 2 else 0.0


def phased_case(path, ocm=zero, scm=zero):
    time = grid()
    return write(path, {"time": time, "ocm": [OCM + ocm(t) for t in time], "scm": [SCM + scm(t) for t in time],
                        "idd": [IDD for t in time], "req": [ramp(t, T_REQ) for t in time],
                        "p1": [clock(t, 1) for t in time], "p2": [clock(t, 2) for t in time]})


def test_edge_spikes_fail_continuously_and_pass_at_phase_ends(tmp_path):
    path = phased_case(tmp_path / "wake.txt", ocm=edge_spikes(0.03), scm=edge_spikes(-0.03))
    fails(path, "still outside at the end")
    values, _ = run_wake(path, "--at-phase-ends")
    assert values["wake_ns"] == 0


def test_entry_is_the_first_phase_end_in_band(tmp_path):
    # ocm is 20 mV out until 180 ns; the first phase end after that is p2's at 49 ns into the period
    # (199 ns), read 0.5 ns before its edge
    ocm = pwl([(0, 0.02), (180, 0.02), (180.1, 0)])
    values, said = run_wake(phased_case(tmp_path / "wake.txt", ocm=ocm), "--at-phase-ends")
    assert 198.5 - 100 - 0.2 <= values["wake_ns"] <= 198.5 - 100 + 0.2
    assert "ocm enters the band last" in said


def test_phase_ends_need_the_phases(tmp_path):
    fails(wake_case(tmp_path / "wake.txt"), "no column p1", "--at-phase-ends", code=2)


# the common mode's step between the phases

def phase_offset(size):
    """size in each p1 half period and nothing in each p2 half, so that ocm steps by size between their ends."""
    return lambda t: size if (t / NS) % 50 < 25 else 0.0


@pytest.mark.parametrize("size", [6e-3, -6e-3], ids=["p1_above", "p1_below"])
def test_phase_step_is_signed(tmp_path, size):
    values, said = run_wake(phased_case(tmp_path / "wake.txt", ocm=phase_offset(size)), "--at-phase-ends")
    assert values["ocm_phase_mv"] == pytest.approx(size * 1e3, abs=1e-6)
    assert values["wake_ns"] == 0
    assert f"lies {size * 1e3:+.3f} mV from ocm at the ends of p2" in said


def edge_kick(size):
    """size over the last 0.3 ns of each phase, while it would already be falling."""
    return lambda t: size if 23.75 <= (t / NS) % 25 <= 24.05 else 0.0


@pytest.mark.parametrize("kick", [5e-3, -5e-3], ids=["up", "down"])
def test_phase_step_is_read_before_the_falling_edge(tmp_path, kick):
    def ocm(t):
        return phase_offset(2e-3)(t) + edge_kick(kick)(t)

    values, _ = run_wake(phased_case(tmp_path / "wake.txt", ocm=ocm), "--at-phase-ends")
    assert values["ocm_phase_mv"] == pytest.approx(2.0, abs=1e-6)


def test_phase_step_only_with_the_phases(tmp_path):
    values, _ = run_wake(wake_case(tmp_path / "wake.txt"))
    assert "ocm_phase_mv" not in values


def test_phase_step_is_read_when_the_wake_up_fails(tmp_path):
    # 30 mV between the phases keeps ocm out of its 10 mV band at every phase end
    path = phased_case(tmp_path / "wake.txt", ocm=phase_offset(0.03))
    fails(path, "still outside at the end", "--at-phase-ends")
    step = wake.phase_step(read(path, ("ocm", "p1", "p2")))
    print(f"phase step read apart: {step * 1e3:.3f} mV", flush=True)
    assert step == pytest.approx(0.03, abs=1e-9)


def test_too_few_phase_ends_fail(tmp_path):
    # the clocks stop 150 ns before the end, so neither phase ends in the settled time
    path = phased_case(tmp_path / "wake.txt", ocm=phase_offset(6e-3))
    lines = path.read_text().splitlines()
    header = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if float(row[0]) > 850 * NS:
            row[header.index("p1")] = row[header.index("p2")] = f"{0.0: .8e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    fails(path, "p1 does not end in the last 100 ns", "--at-phase-ends")


@pytest.mark.parametrize("name", ["ocm", "p2"])
def test_phase_step_needs_its_columns(tmp_path, name):
    path = phased_case(tmp_path / "wake.txt", ocm=phase_offset(6e-3))
    header, rest = path.read_text().split("\n", 1)
    path.write_text(header.replace(f" {name} ", " other ", 1) + "\n" + rest)
    fails(path, f"no column {name}", "--at-phase-ends", code=2)
    with pytest.raises(WaveError, match=f"no column {name}"):
        wake.phase_step(read(path))
