# Bench decks on stand-in cells of known capacitance

import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "designs" / "prims" / "benches"
DECKS = {"pair_match.sp": "pair", "pair_pfet_match.sp": "pair_pfet"}


def stand_in(deck, name, drains, gates):
    """Swap the kit and the cell of a deck for capacitors of known value, in fF."""
    cell = (f".subckt {name} DA DB GA GB S B\n"
            f"CDA DA S {drains[0]}f\nCDB DB S {drains[1]}f\n"
            f"CGA GA B {gates[0]}f\nCGB GB B {gates[1]}f\n.ends\n")
    return stand_in_with(deck, cell)


def stand_in_with(deck, cell):
    """Drop the deck's kit and cell lines and put a stand-in cell after its parameters."""
    lines = []
    for line in deck.read_text().splitlines():
        if line.lower().startswith((".lib", ".include")):
            continue
        lines.append(line)
        if line.lower().startswith(".param"):
            lines.append(cell)
    return "\n".join(lines) + "\n"


def figures(text, names=("cd_imbalance_pct", "cg_imbalance_pct")):
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M))
    if not set(names) <= found.keys():
        raise ValueError(f"the bench printed none of {', '.join(names)}")
    return {k: float(v) for k, v in found.items()}


def run(tmp_path, deck, text):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    path = tmp_path / deck
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    return result.stdout


@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("drains, gates", [((10, 10.2), (50, 49)), ((10.2, 10), (49, 50))], ids=["b_more", "a_more"])
def test_imbalance_against_hand_calculation(tmp_path, deck, drains, gates):
    # 0.2 fF on 10.1 fF is 1.980 %, 1 fF on 49.5 fF is 2.020 %, in either order
    values = figures(run(tmp_path, deck, stand_in(BENCHES / deck, DECKS[deck], drains, gates)))
    assert values["cd_imbalance_pct"] == pytest.approx(1.980, abs=0.005)
    assert values["cg_imbalance_pct"] == pytest.approx(2.020, abs=0.005)
    assert values["cda_ff"] == pytest.approx(drains[0], rel=1e-3)
    assert values["cgb_ff"] == pytest.approx(gates[1], rel=1e-3)


@pytest.mark.parametrize("deck", DECKS)
def test_just_past_one_percent(tmp_path, deck):
    values = figures(run(tmp_path, deck, stand_in(BENCHES / deck, DECKS[deck], (10, 10.101), (50, 50))))
    assert values["cd_imbalance_pct"] > 1.0
    assert values["cg_imbalance_pct"] == pytest.approx(0, abs=1e-6)


def test_deck_without_its_cell_prints_no_figure(tmp_path):
    deck = "pair_match.sp"
    text = stand_in(BENCHES / deck, "other", (10, 10), (50, 50))
    with pytest.raises(ValueError):
        figures(run(tmp_path, deck, text))


def switch_stand_in(ohms_at_low, ohms_at_high, name="switch"):
    """The switch deck on a resistor that moves linearly from one value at A = 0 to another at A = vdd."""
    cell = (f".subckt {name} A Z G GB BN BP\n"
            f"BR A Z I = V(A, Z) / ({ohms_at_low} + ({ohms_at_high} - {ohms_at_low}) * V(A) / 1.8)\n.ends\n")
    return stand_in_with(BENCHES / "switch_ron.sp", cell)


def switch_figures(text):
    return figures(text, ("ron_peak_kohm", "ron_vcm_kohm"))


@pytest.mark.parametrize("low, high", [(1000, 2000), (2000, 1000)], ids=["peak_high", "peak_low"])
def test_switch_peak_against_hand_calculation(tmp_path, low, high):
    # the peak lies at whichever end is higher, and mid-supply reads the mean of the two ends
    values = switch_figures(run(tmp_path, "switch_ron.sp", switch_stand_in(low, high)))
    assert values["ron_peak_kohm"] == pytest.approx(2.0, rel=1e-3)
    assert values["ron_vcm_kohm"] == pytest.approx(1.5, rel=1e-3)


def test_switch_just_past_the_limit(tmp_path):
    values = switch_figures(run(tmp_path, "switch_ron.sp", switch_stand_in(2901, 1000)))
    assert values["ron_peak_kohm"] > 2.9


def test_switch_deck_without_its_cell_prints_no_figure(tmp_path):
    with pytest.raises(ValueError):
        switch_figures(run(tmp_path, "switch_ron.sp", switch_stand_in(1000, 1000, name="other")))


# the capacitor array's deck

ARRAY_DECK = BENCHES / "caparray_match.sp"
ARRAY_PORTS = "TOP0 BOT0 TOP1 BOT1 TOP2 BOT2 TOP3 BOT3 SH"


def array_stand_in(name, groups, couplings=()):
    """The array's deck on capacitors of known value in fF: each group, then (top, bottom, value) extras."""
    cell = [f".subckt {name} {ARRAY_PORTS}"]
    cell += [f"CG{g} TOP{g} BOT{g} {value}f" for g, value in enumerate(groups)]
    cell += [f"CS{g} TOP{g} SH 30f" for g in range(4)]
    cell += [f"CX{i} TOP{top} BOT{bottom} {value}f" for i, (top, bottom, value) in enumerate(couplings)]
    cell.append(".ends")
    return stand_in_with(ARRAY_DECK, "\n".join(cell) + "\n")


def array_figures(text):
    return figures(text, ("ratio_error_pct", "top_coupling_ff"))


@pytest.mark.parametrize("groups, couplings, worst, coupling", [
    # group 3 off by 0.2 %, group 1 by 0.1 %; TOP2 to BOT3 the largest coupling
    ((500, 2002, 500, 2004), [(0, 1, 0.1), (2, 3, 0.3), (1, 0, 0.2)], 0.2, 0.3),
    # the same in the other order
    ((500, 2004, 500, 2002), [(0, 1, 0.3), (2, 3, 0.1), (3, 2, 0.2)], 0.2, 0.3),
], ids=["group3_worst", "group1_worst"])
def test_array_figures_against_hand_calculation(tmp_path, groups, couplings, worst, coupling):
    values = array_figures(run(tmp_path, "caparray_match.sp", array_stand_in("caparray_diff", groups, couplings)))
    assert values["ratio_error_pct"] == pytest.approx(worst, abs=1e-6)
    assert values["top_coupling_ff"] == pytest.approx(coupling, abs=1e-6)
    assert [values[f"c{g}_ff"] for g in range(4)] == pytest.approx(groups, rel=1e-6)


@pytest.mark.parametrize("group", [1, 2, 3])
def test_array_ratio_just_past_its_limit(tmp_path, group):
    # 0.0501 % on the ratio to group 0, against a row of 0.05 %
    groups = [500, 2000, 500, 2000]
    groups[group] *= 1.000501
    values = array_figures(run(tmp_path, "caparray_match.sp", array_stand_in("caparray_diff", groups)))
    assert 0.05 < values["ratio_error_pct"] < 0.0502
    assert values["top_coupling_ff"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("top, bottom", [(0, 1), (1, 2), (2, 3), (3, 0)])
def test_array_coupling_just_past_its_limit(tmp_path, top, bottom):
    text = array_stand_in("caparray_diff", (500, 2000, 500, 2000), [(top, bottom, 0.2501)])
    values = array_figures(run(tmp_path, "caparray_match.sp", text))
    assert values["top_coupling_ff"] == pytest.approx(0.2501, abs=1e-6)
    assert values["top_coupling_ff"] > 0.25


def test_array_deck_without_its_cell_prints_no_figure(tmp_path):
    text = array_stand_in("other", (500, 2000, 500, 2000))
    with pytest.raises(ValueError):
        array_figures(run(tmp_path, "caparray_match.sp", text))


def mirror_stand_in(gain, name="mirror"):
    """The mirror deck on a diode and a current-controlled source of known gain."""
    cell = (f".subckt {name} DR DO G S B\n"
            f"VSENSE S SX 0\nDREF SX DR dmodel\n.model dmodel D\n"
            f"FOUT S DO VSENSE {gain}\n.ends\n")
    return stand_in_with(BENCHES / "mirror_match.sp", cell)


@pytest.mark.parametrize("gain, error", [(4.02, 0.5), (3.98, -0.5)], ids=["high", "low"])
def test_mirror_ratio_against_hand_calculation(tmp_path, gain, error):
    # an output of 4.02 times the reference reads +0.5 %, and 3.98 times reads -0.5 %
    values = figures(run(tmp_path, "mirror_match.sp", mirror_stand_in(gain)), ("ratio_error_pct",))
    assert values["ratio_error_pct"] == pytest.approx(error, abs=1e-6)


def test_mirror_deck_without_its_cell_prints_no_figure(tmp_path):
    with pytest.raises(ValueError):
        figures(run(tmp_path, "mirror_match.sp", mirror_stand_in(4, name="other")), ("ratio_error_pct",))
