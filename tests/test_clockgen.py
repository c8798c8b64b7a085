# Clock generator timing

import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "designs" / "integ1" / "benches"
HALF_PERIOD = 25.0      # ns at 20 MHz
EDGE = 0.1              # ns, the output bridge's ramp, whose 50 % point comes half an edge after the event
FIGURES = ("p1d_to_p2_ns", "p2d_to_p1_ns", "p1d_rise_delay_ns", "p1d_fall_delay_ns", "p2d_rise_delay_ns",
           "p2d_fall_delay_ns", "ck_to_p1_ns", "ck_to_p2_ns", "p1_length_ns", "p2_length_ns", "skew_ps",
           "dp_first_ns", "dn_first_ns", "dp_second_ns", "dn_second_ns")


def hand_calculation(gate, phid):
    """Every figure of the bench from the gate delay and the phi-to-phid delay, in ns and ps."""
    # CK to P1: receiver, clock buffer, phase 2's NOR falls, phase2_late, phase 1's NOR, output buffer
    rise = gate + gate + gate + phid + gate + gate + EDGE / 2
    # CK to the end of P1: receiver, clock inverter, phase 1's NOR, output buffer
    fall = gate + gate + gate + gate + EDGE / 2
    length = HALF_PERIOD - rise + fall
    return {
        # P1D is phase1_late through a buffer, and P2 is phase1_late through the NOR and a buffer
        "p1d_to_p2_ns": gate,
        "p2d_to_p1_ns": gate,
        "p1d_rise_delay_ns": phid,
        "p1d_fall_delay_ns": phid,
        "p2d_rise_delay_ns": phid,
        "p2d_fall_delay_ns": phid,
        "ck_to_p1_ns": rise,
        "ck_to_p2_ns": rise,
        "p1_length_ns": length,
        "p2_length_ns": length,
        "skew_ps": 0.0,
        # the bit is high in the first phase 2 and low in the second, and DP and DN last as long as P2D
        "dp_first_ns": length,
        "dn_first_ns": 0.0,
        "dp_second_ns": 0.0,
        "dn_second_ns": length,
    }


def figures(text):
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"the bench printed none of {', '.join(missing)}")
    return {name: float(found[name]) for name in FIGURES}


def run(tmp_path, deck_edit=None, cell_edit=None):
    """Run the timing bench on copies of both files in a folder of its own."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    deck = (BENCHES / "clockgen_timing.sp").read_text()
    cell = (BENCHES / "clockgen.sp").read_text()
    (tmp_path / "clockgen_timing.sp").write_text(deck_edit(deck) if deck_edit else deck)
    (tmp_path / "clockgen.sp").write_text(cell_edit(cell) if cell_edit else cell)
    result = subprocess.run(["ngspice", "-b", "clockgen_timing.sp"], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    print(f"ngspice exit {result.returncode} in {tmp_path.name}", flush=True)
    return result


def replace(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def test_deck_runs_one_thread():
    assert "set num_threads=1" in (BENCHES / "clockgen_timing.sp").read_text()


@pytest.mark.parametrize("gate, phid", [(0.2, 0.4), (0.3, 0.7)], ids=["defaults", "slower"])
def test_figures_against_hand_calculation(tmp_path, gate, phid):
    def set_delays(deck):
        return deck if (gate, phid) == (0.2, 0.4) else replace(
            deck, "DN DNB clockgen\n", f"DN DNB clockgen gate_delay={gate}n phid_delay={phid}n\n")

    result = run(tmp_path, deck_edit=set_delays)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = hand_calculation(gate, phid)
    for name in FIGURES:
        print(f"{name}: {values[name]:.4f} against {expected[name]:.4f}", flush=True)
    # 10 ps, or 10 ps of skew: the input bridge sees a crossing up to one 2 ps step late
    assert values == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("level, gated, idle", [("{vdd}", "dp", "dn"), ("0", "dn", "dp")],
                         ids=["bit_high", "bit_low"])
def test_bit_selects_dp_or_dn(tmp_path, level, gated, idle):
    result = run(tmp_path, deck_edit=lambda deck: re.sub(r"^VBIT .*$", f"VBIT BIT 0 DC {level}", deck,
                                                          flags=re.M))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    length = hand_calculation(0.2, 0.4)["p2_length_ns"]
    for window in ("first", "second"):
        assert values[f"{gated}_{window}_ns"] == pytest.approx(length, abs=0.01)
        assert values[f"{idle}_{window}_ns"] == pytest.approx(0, abs=1e-6)


def test_skew_reads_a_late_complement(tmp_path):
    # P1B's inverter 50 ps slower than P1's buffer
    def late_complement(cell):
        cell = replace(cell, "Aout_p1b phase1 out_p1b gate_inverter",
                       "Aout_p1b phase1 out_p1b late_inverter")
        return replace(cell, ".model gate_nor", ".model late_inverter d_inverter(rise_delay={gate_delay+50p} "
                       "fall_delay={gate_delay+50p})\n.model gate_nor")

    result = run(tmp_path, cell_edit=late_complement)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["skew_ps"] == pytest.approx(50, abs=1)


def test_deck_without_its_cell_prints_no_figure(tmp_path):
    result = run(tmp_path, cell_edit=lambda cell: cell.replace(".subckt clockgen", ".subckt other"))
    with pytest.raises(ValueError):
        figures(result.stdout)
