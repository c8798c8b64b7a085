# The layout check on the mirror and the switch

import klayout.db as kdb
import pytest

from test_layout_check import Edit, draw, messages
from gaintk.checks.layout import check_layout
from gaintk.prim import Mirror, Switch

MIRROR = dict(dev="pfet_01v8", ratio="1:4", guard="nwell", dummies=1, name="mirror")
SWITCH = dict(kind="tgate", ndev="nfet_01v8_lvt", wn=2.5, ln=0.15, pdev="pfet_01v8_lvt", wp=5, lp=0.35,
              fingers=4, dummies=1, name="switch")
CELLS = {"mirror": (Mirror, MIRROR), "switch": (Switch, SWITCH),
         "nmos_switch": (Switch, {**SWITCH, "kind": "nmos", "dummies": 2, "name": "nmos_switch"}),
         "pmos_switch": (Switch, {**SWITCH, "kind": "pmos", "name": "pmos_switch"})}


def rings(edit):
    """Each tap ring's box, left to right."""
    return sorted((p.bbox() for p in edit.region("tap").merged().each()), key=lambda b: b.left)


def row_gates(edit, ring):
    return [g for g in edit.gates() if ring.contains(g.center())]


@pytest.mark.parametrize("cell", CELLS)
def test_clean_cells_pass(tmp_path, cell):
    primitive, parameters = CELLS[cell]
    report = check_layout(draw(tmp_path, primitive, **parameters))
    assert report.ok, [f.message for f in report.findings]


def test_mirror_counts_against_hand_count(tmp_path):
    # 1 + 4 units of two fingers and one dummy at each end
    findings = [f.message for f in check_layout(draw(tmp_path, Mirror, **MIRROR)).findings]
    assert findings == ["a closed n-tap ring on net B encloses all 12 gates",
                        "row at y = 1 um: 1 dummies at each end tied to B"]


@pytest.mark.parametrize("end", ["left", "right"])
@pytest.mark.parametrize("cell, side, row", [("mirror", 0, "row at y = 1 um"),
                                             ("switch", 0, "NMOS row at y = 1.25 um"),
                                             ("switch", 1, "PMOS row at y = 2.5 um"),
                                             ("nmos_switch", 0, "row at y = 1.25 um")])
def test_one_dummy_fewer_fails_at_each_end_of_each_row(tmp_path, cell, side, row, end):
    primitive, parameters = CELLS[cell]
    edit = Edit(draw(tmp_path, primitive, **parameters))
    gates = row_gates(edit, rings(edit)[side])
    gate = gates[0 if end == "left" else -1]
    edit.replace("poly", edit.region("poly") - kdb.Region(gate.enlarged(kdb.Vector(0, 200))))
    dummies = parameters["dummies"]
    assert messages(edit.save(tmp_path, f"fewer_{end}")) == [
        f"dummy missing: {row}, {end} end holds {dummies - 1} of {dummies} dummies"]


@pytest.mark.parametrize("cell, side", [("mirror", 0), ("switch", 0), ("switch", 1), ("pmos_switch", 0)])
def test_ring_with_5nm_gap_fails(tmp_path, cell, side):
    primitive, parameters = CELLS[cell]
    edit = Edit(draw(tmp_path, primitive, **parameters))
    ring = rings(edit)[side]
    slit = kdb.Region(kdb.Box(ring.center().x, ring.bottom - 100, ring.center().x + 5, ring.top + 100))
    for name in ("tap", "licon", "li", "mcon", "met1"):
        edit.replace(name, edit.region(name) - slit)
    found = messages(edit.save(tmp_path, "gap"))
    assert found and all(m.startswith("guard ring missing") for m in found), found


def test_switch_declared_with_one_ring_type_fails(tmp_path):
    gds = draw(tmp_path, Switch, **SWITCH)
    gds.with_suffix(".toml").write_text(gds.with_suffix(".toml").read_text().replace('"psub,nwell"', '"psub"'))
    assert messages(gds) == ["guard ring missing: 6 PMOS gates need another ring than a p-tap ring"]
