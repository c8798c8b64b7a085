# The layout check on the mirror, the switch and the array

import klayout.db as kdb
import pytest

from cases.hierarchy import Child, wrap
from test_layout_check import Edit, draw, messages
from gaintk.checks.layout import Declaration, check_layout
from gaintk.prim import CapArray, Mirror, Switch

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


# the cells placed as instances, as the integrator will place them

ARRAY = dict(dev="cap_mim_m3_1", unit_pf=0.5, groups=(1, 4, 1, 4), centroid=True, name="caparray_diff")
DECLARED = {"mirror": Declaration("nwell", 1), "switch": Declaration("psub,nwell", 1),
            "caparray_diff": Declaration("none", 1)}
TURNS = {"r90": kdb.Trans(1, False, 0, 0), "mirrored": kdb.Trans(0, True, 0, 0), "m90": kdb.Trans(1, True, 0, 0)}


def placed(tmp_path, cell, turn, edit=None):
    primitive, parameters = (CapArray, ARRAY) if cell == "caparray_diff" else CELLS[cell]
    child = Child(tmp_path, primitive, parameters)
    if edit:
        edit(child)
    path = tmp_path / f"wrap_{cell}_{turn}.gds"
    wrap([(child, TURNS[turn])]).write(str(path))
    return check_layout(path, DECLARED[cell])


def drop_corner_unit(child):
    # the unit instance nearest the lower left corner is a dummy of the ring
    instances = sorted(child.cell.each_inst(), key=lambda i: (i.trans.disp.x, i.trans.disp.y))
    instances[0].delete()


@pytest.mark.parametrize("turn", TURNS)
@pytest.mark.parametrize("cell", ["mirror", "switch", "caparray_diff"])
def test_instanced_cells_pass(tmp_path, cell, turn):
    report = placed(tmp_path, cell, turn)
    assert report.ok, [f.message for f in report.findings]


@pytest.mark.parametrize("cell, edit", [("mirror", Child.drop_left_dummy), ("switch", Child.drop_right_dummy),
                                        ("caparray_diff", drop_corner_unit)])
def test_instanced_cell_without_a_dummy_fails(tmp_path, cell, edit):
    found = [f.message for f in placed(tmp_path, cell, "r90", edit).findings if not f.ok]
    assert found and all(m.startswith("dummy missing") for m in found), found


@pytest.mark.parametrize("cell", ["mirror", "switch"])
def test_instanced_cell_with_a_ring_gap_fails(tmp_path, cell):
    found = [f.message for f in placed(tmp_path, cell, "mirrored", Child.cut_left_side).findings if not f.ok]
    assert found and all(m.startswith("guard ring missing") for m in found), found
