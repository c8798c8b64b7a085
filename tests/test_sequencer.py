# Sequencer timing

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "designs" / "integ1" / "benches"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
PERIOD = 50.0           # ns at 20 MHz
CK_RISE = 5.05          # ns, the 50 % point of the bench's first clock edge
CK_TO_P1 = 1.45         # ns, 5 x 0.2 + 0.4 + 0.05 from the clock generator's own timing
EDGE = 0.1              # ns, the output bridge's ramp
REQ_RISE = 30.0
REQ_FALL = 600.0
VDD = 1.8
DELAYS = ("wake_ibon_ns", "wake_en_ns", "wake_enb_ns", "wake_pre_ns", "wake_hold_ns", "wake_holdb_ns",
          "down_hold_ns", "down_holdb_ns", "down_pre_ns", "down_en_ns", "down_enb_ns", "down_ibon_ns")
LEVELS = {"ibon_start_v": 0.0, "en_start_v": 0.0, "enb_start_v": VDD, "pre_start_v": VDD, "hold_start_v": VDD,
          "holdb_start_v": 0.0, "rest_error_v": 0.0}


def next_p1(after):
    """50 % point of the first rising edge of P1 at or after a time, in ns."""
    k = math.ceil((after - CK_RISE - CK_TO_P1) / PERIOD)
    return CK_RISE + CK_TO_P1 + max(k, 0) * PERIOD


def hand_calculation(t_bias=60.0, t_release=40.0, gate=0.2, request=REQ_RISE):
    """Every delay of the bench from the sequencer's parameters and the clock's timing, in ns."""
    # an output's 50 % point comes half an edge after its event
    pre_edge = next_p1(request + t_bias)
    hold_edge = next_p1(pre_edge + gate + t_release)
    return {
        "wake_ibon_ns": gate + EDGE / 2,
        "wake_en_ns": gate + EDGE / 2,
        "wake_enb_ns": gate + EDGE / 2,
        "wake_pre_ns": pre_edge + gate + EDGE / 2 - request,
        "wake_hold_ns": hold_edge + gate + EDGE / 2 - request,
        "wake_holdb_ns": hold_edge + gate + EDGE / 2 - request,
        "down_hold_ns": gate + EDGE / 2,
        "down_holdb_ns": gate + EDGE / 2,
        "down_pre_ns": gate + EDGE / 2,
        "down_en_ns": 2 * gate + EDGE / 2,
        "down_enb_ns": 2 * gate + EDGE / 2,
        "down_ibon_ns": 2 * gate + EDGE / 2,
    }


def figures(text, names=DELAYS + tuple(LEVELS)):
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the bench printed none of {', '.join(missing)}")
    return {name: float(found[name]) for name in names}


def run(tmp_path, deck_edit=None, cell_edit=None, deck_name="sequencer_timing.sp"):
    """Run a deck on copies of the bench's files, one thread, in a folder of its own."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    deck = (BENCHES / "sequencer_timing.sp").read_text()
    cell = (BENCHES / "sequencer.sp").read_text()
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / deck_name).write_text(deck_edit(deck) if deck_edit else deck)
    (tmp_path / "sequencer.sp").write_text(cell_edit(cell) if cell_edit else cell)
    shutil.copy(BENCHES / "clockgen.sp", tmp_path / "clockgen.sp")
    result = subprocess.run(["ngspice", "-b", deck_name], capture_output=True, text=True, cwd=tmp_path,
                            timeout=300)
    print(f"ngspice exit {result.returncode} in {tmp_path.name}", flush=True)
    return result


def replace(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def request_at(rise, fall=REQ_FALL):
    """Swap the bench's request for one whose 50 % points lie at rise and fall, in ns."""
    def edit(deck):
        return re.sub(r"^VREQ .*$", f"VREQ REQ 0 pwl(0 0 {rise - 0.05:.4f}n 0 {rise + 0.05:.4f}n {{vdd}} "
                      f"{fall - 0.05:.4f}n {{vdd}} {fall + 0.05:.4f}n 0)", deck, flags=re.M)
    return edit


def control(deck, lines):
    """Keep the deck's circuit and give it a control block of its own."""
    circuit = deck[:deck.index(".control")]
    return circuit + ".control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc\n.end\n"


def test_deck_runs_one_thread():
    assert "set num_threads=1" in (BENCHES / "sequencer_timing.sp").read_text()


@pytest.mark.parametrize("t_bias, t_release, gate", [(60.0, 40.0, 0.2), (100.0, 20.0, 0.3)],
                         ids=["defaults", "retimed"])
def test_figures_against_hand_calculation(tmp_path, t_bias, t_release, gate):
    def set_timing(deck):
        return deck if (t_bias, t_release, gate) == (60.0, 40.0, 0.2) else replace(
            deck, "HOLDB sequencer\n", f"HOLDB sequencer t_bias={t_bias:g}n t_release={t_release:g}n "
            f"gate_delay={gate:g}n\n")

    result = run(tmp_path, deck_edit=set_timing)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = hand_calculation(t_bias, t_release, gate)
    for name in DELAYS:
        print(f"{name}: {values[name]:.4f} against {expected[name]:.4f}", flush=True)
    # 20 ps: the input bridges add 1 ps each and see a crossing up to one 2 ps step late
    assert {name: values[name] for name in DELAYS} == pytest.approx(expected, abs=0.02)


def test_power_down_levels_at_time_zero(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for name, level in LEVELS.items():
        print(f"{name}: {values[name]:.6g} against {level:g}", flush=True)
    assert {name: values[name] for name in LEVELS} == pytest.approx(LEVELS, abs=1e-9)


def operating_point(tmp_path, clock="pulse(0 {vdd} 5n 0.1n 0.1n 24.9n 50n)", cell_edit=None):
    """Levels of the outputs at the DC operating point with the request low."""
    def edit(deck):
        deck = re.sub(r"^VCK .*$", f"VCK CK 0 {clock}", deck, flags=re.M)
        deck = re.sub(r"^VREQ .*$", "VREQ REQ 0 0", deck, flags=re.M)
        return control(deck, ["op", "print v(IBON) v(EN) v(ENB) v(PRE) v(HOLD) v(HOLDB)"])

    result = run(tmp_path, deck_edit=edit, cell_edit=cell_edit, deck_name="operating_point.sp")
    assert result.returncode == 0, result.stderr
    found = {name: float(value) for name, value in
             re.findall(r"^v\((\w+)\) = ([-+0-9.eE]+)\s*$", result.stdout, re.M)}
    print(found, flush=True)
    return found


POWER_DOWN = {"ibon": 0.0, "en": 0.0, "enb": VDD, "pre": VDD, "hold": VDD, "holdb": 0.0}
RELEASED = {"ibon": VDD, "en": VDD, "enb": 0.0, "pre": 0.0, "hold": 0.0, "holdb": VDD}


@pytest.mark.parametrize("clock", ["pulse(0 {vdd} 5n 0.1n 0.1n 24.9n 50n)", "0", "{vdd}"],
                         ids=["running", "stopped_low", "stopped_high"])
def test_operating_point_holds_the_power_down_levels(tmp_path, clock):
    assert operating_point(tmp_path, clock) == pytest.approx(POWER_DOWN, abs=1e-9)


@pytest.mark.parametrize("reset, levels", [(True, POWER_DOWN), (False, RELEASED)], ids=["reset", "no_reset"])
def test_reset_overrides_the_initial_state(tmp_path, reset, levels):
    # flip-flops that start released: the low request's reset must still give the power-down levels
    def released_start(cell):
        cell = replace(cell, "ic=0", "ic=1")
        return cell if reset else cell.replace("null ~request", "null null")

    assert operating_point(tmp_path, cell_edit=released_start) == pytest.approx(levels, abs=1e-9)


@pytest.mark.parametrize("margin, periods", [(0.05, 0), (-0.05, 1)], ids=["just_before", "just_after"])
def test_request_near_a_phase_that_meets_t_bias(tmp_path, margin, periods):
    # the P1 edge at 106.5 ns comes 60.05 ns after a request at 46.45 ns, and 59.95 ns after one at 46.55 ns
    edge = next_p1(100.0)
    request = edge - 60.0 - margin
    result = run(tmp_path, deck_edit=request_at(request))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = hand_calculation(request=request)
    print(f"request at {request:.2f} ns: PRE after {values['wake_pre_ns']:.4f} ns, "
          f"HOLD after {values['wake_hold_ns']:.4f} ns", flush=True)
    assert values["wake_pre_ns"] == pytest.approx(expected["wake_pre_ns"], abs=0.02)
    assert values["wake_hold_ns"] == pytest.approx(expected["wake_hold_ns"], abs=0.02)
    assert values["wake_pre_ns"] + request == pytest.approx(edge + periods * PERIOD + 0.25, abs=0.02)
    assert values["wake_hold_ns"] - values["wake_pre_ns"] == pytest.approx(PERIOD, abs=0.02)


def test_short_request_releases_nothing(tmp_path):
    # a 40 ns request, then one from 200 ns that must again wait t_bias
    def two_requests(deck):
        deck = re.sub(r"^VREQ .*$", "VREQ REQ 0 pwl(0 0 29.95n 0 30.05n {vdd} 69.95n {vdd} 70.05n 0 "
                      "199.95n 0 200.05n {vdd} 599.95n {vdd} 600.05n 0)", deck, flags=re.M)
        return control(deck, [
            "tran 2p 400n 0 2p",
            "meas tran pre_least min v(PRE) from=0 to=199n",
            "meas tran hold_least min v(HOLD) from=0 to=199n",
            "meas tran cut trig v(REQ) val=0.9 fall=1 targ v(EN) val=0.9 fall=1",
            "meas tran release trig v(REQ) val=0.9 rise=2 targ v(PRE) val=0.9 fall=1",
            "let cut_ns = cut * 1e9",
            "let release_ns = release * 1e9",
            "print pre_least hold_least cut_ns release_ns"])

    result = run(tmp_path, deck_edit=two_requests, deck_name="short_request.sp")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout, ("pre_least", "hold_least", "cut_ns", "release_ns"))
    print(values, flush=True)
    assert values["pre_least"] == pytest.approx(VDD, abs=1e-9)
    assert values["hold_least"] == pytest.approx(VDD, abs=1e-9)
    # the integrator is still held, so the bias is cut one gate delay after the request falls
    assert values["cut_ns"] == pytest.approx(0.25, abs=0.02)
    assert values["release_ns"] == pytest.approx(hand_calculation(request=200.0)["wake_pre_ns"], abs=0.02)


def test_deck_without_its_cell_prints_no_figure(tmp_path):
    result = run(tmp_path, cell_edit=lambda cell: cell.replace(".subckt sequencer", ".subckt other"))
    with pytest.raises(ValueError):
        figures(result.stdout)
