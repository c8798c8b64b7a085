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
    lines = []
    for line in deck.read_text().splitlines():
        if line.lower().startswith((".lib", ".include")):
            continue
        lines.append(line)
        if line.lower().startswith(".param"):
            lines.append(cell)
    return "\n".join(lines) + "\n"


def figures(text):
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M))
    if not {"cd_imbalance_pct", "cg_imbalance_pct"} <= found.keys():
        raise ValueError("the bench printed no imbalance figures")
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
