# Wiring capacitance by where it lies

import pytest

from gaintk.layout import Box, Canvas
from gaintk.sim.breakdown import BreakdownError, breakdown, extract_cell, render
from gaintk.sim.couplings import parse_couplings

# sky130A's Magic rules for met3 over the substrate, nominal style: aF/um2 and aF/um
MET3_AREA_AF = 12.37
MET3_FRINGE_AF = 40.99


def plate(path, width_um, length_um, net="A"):
    canvas = Canvas("plate")
    box = Box(0, 0, round(width_um * 1000), round(length_um * 1000))
    canvas.rect("met3", box)
    canvas.pin("met3", net, box)
    canvas.write(path)
    return path


def test_lone_plate_against_the_rules(tmp_path):
    # a 10 um by 100 um met3 plate alone over the substrate, by hand from the rules' area and fringe
    found = extract_cell(plate(tmp_path / "plate.gds", 10, 100), "plate", tmp_path)
    by_hand = (10 * 100 * MET3_AREA_AF + 2 * (10 + 100) * MET3_FRINGE_AF) * 1e-18
    extracted = found.between("A", "VSUBS")
    print(f"plate to substrate {extracted * 1e15:.3f} fF, {by_hand * 1e15:.3f} fF by hand", flush=True)
    assert extracted == pytest.approx(by_hand, rel=0.05)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(BreakdownError, match="no cell nothing"):
        extract_cell(plate(tmp_path / "plate.gds", 1, 1), "nothing", tmp_path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BreakdownError, match="PDK_ROOT"):
        extract_cell(plate(tmp_path / "plate.gds", 1, 1), "plate", tmp_path)


BLOCK = """.subckt integ1 OUTP VSS VCM
Cw1 OUTP VSS 100f
Cw2 OUTP VCM 50f
Cw3 VCM VSS 10f
.ends integ1
"""


def test_parts_add_up_to_the_block():
    block = parse_couplings(BLOCK, "block")
    parts = {"arrays": {("OUTP", "VCM"): 30e-15}, "primitives": {("OUTP", "VSS"): 60e-15}}
    table = breakdown(block, parts)
    outp = table["OUTP"]
    assert outp["VCM"] == pytest.approx({"arrays": 30e-15, "primitives": 0.0, "routes": 20e-15})
    assert outp["VSS"] == pytest.approx({"arrays": 0.0, "primitives": 60e-15, "routes": 40e-15})
    assert sum(sum(split.values()) for split in outp.values()) == pytest.approx(block.total("OUTP"))


def test_render_refuses_a_net_the_block_lacks():
    table = breakdown(parse_couplings(BLOCK, "block"), {})
    assert "OUTP: 150.0 fF" in render(table, ["OUTP"])
    with pytest.raises(BreakdownError, match="no net SUMP"):
        render(table, ["SUMP"])
