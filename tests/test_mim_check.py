# The dummy-ring check of capacitor arrays

import klayout.db as kdb
import pytest

import test_layout_check as layout_check
from conftest import gaintk
from gaintk.checks.layout import Declaration, check_layout
from gaintk.prim import CapArray, DiffPair

ARRAY = dict(dev="cap_mim_m3_1", unit_pf=0.5, groups=(1, 4), centroid=True, name="caparray")
DIFF = dict(ARRAY, groups=(1, 4, 1, 4), name="caparray_diff")


def draw(folder, **parameters):
    array = CapArray(**parameters)
    array.write(folder)
    return folder / f"{parameters['name']}.gds", array


def messages(gds, declaration=None):
    return [f.message for f in check_layout(gds, declaration).findings if not f.ok]


class Edit(layout_check.Edit):
    """Open a written array, change its top cell, and save it as a new cell file with the same declaration."""

    def units(self):
        """Unit instances by grid position, row 0 at the top and column 0 at the left."""
        instances = list(self.top.each_inst())
        xs = sorted({i.trans.disp.x for i in instances})
        ys = sorted({i.trans.disp.y for i in instances}, reverse=True)
        return {(ys.index(i.trans.disp.y), xs.index(i.trans.disp.x)): i for i in instances}

    def cut(self, name, box):
        shapes = self.top.shapes(self.index(name))
        region = kdb.Region(shapes) - kdb.Region(box)
        shapes.clear()
        shapes.insert(region)


@pytest.mark.parametrize("parameters", [ARRAY, DIFF, dict(DIFF, groups=(3, 3, 3, 3), name="c12")],
                         ids=["caparray", "caparray_diff", "3,3,3,3"])
def test_clean_arrays_pass(tmp_path, parameters):
    gds, _ = draw(tmp_path, **parameters)
    report = check_layout(gds)
    assert report.ok, [f.message for f in report.findings]


def test_counts_against_hand_count(tmp_path):
    # 2 x 5 active units in a 4 x 7 grid leave 18 dummies
    gds, _ = draw(tmp_path, **DIFF)
    assert [f.message for f in check_layout(gds).findings] == [
        "10 active MIM units lie in a ring of dummy units 1 deep, 18 dummies tied to SH"]


@pytest.mark.parametrize("position, active, where", [
    ((0, 0), (1, 1), "above and left of"), ((0, 3), (1, 3), "above"), ((3, 6), (2, 5), "below and right of"),
    ((1, 0), (1, 1), "left of"), ((2, 6), (2, 5), "right of"), ((3, 2), (2, 2), "below"),
], ids=["top_left", "top", "bottom_right", "left", "right", "bottom"])
def test_one_dummy_removed_fails(tmp_path, position, active, where):
    gds, _ = draw(tmp_path, **DIFF)
    edit = Edit(gds)
    units = edit.units()
    unit = units[active].trans.disp
    units[position].delete()
    assert messages(edit.save(tmp_path, "fewer")) == [
        f"dummy missing: no unit {where} the active unit at x = {unit.x / 1000:g}, y = {unit.y / 1000:g} um"]


def test_dummy_with_a_floating_plate_fails(tmp_path):
    # cut the met4 stub that ties the top plate of the dummy left of the first active row to SH
    gds, _ = draw(tmp_path, **DIFF)
    edit = Edit(gds)
    unit, active = edit.units()[(1, 0)].trans.disp, edit.units()[(1, 1)].trans.disp
    edit.cut("met4", kdb.Box(unit.x, unit.y - 1000, unit.x + 12000, unit.y + 1000))
    assert messages(edit.save(tmp_path, "floating")) == [
        f"dummy missing: the unit left of the active unit at x = {active.x / 1000:g}, y = {active.y / 1000:g} um "
        "has its plates on two nets, one of them no pin"]


def test_active_unit_with_a_cut_track_fails(tmp_path):
    # an active unit that loses its top plate is no dummy either
    gds, _ = draw(tmp_path, **ARRAY)
    edit = Edit(gds)
    unit = edit.units()[(1, 3)].trans.disp
    edit.cut("met4", kdb.Box(unit.x - 12000, unit.y - 1000, unit.x, unit.y + 1000))
    found = messages(edit.save(tmp_path, "cut"))
    assert found and all(m.startswith("dummy missing") for m in found)


def test_dummy_of_another_size_is_not_counted(tmp_path):
    gds, _ = draw(tmp_path, **ARRAY)
    edit = Edit(gds)
    unit, active = edit.units()[(0, 0)].trans.disp, edit.units()[(1, 1)].trans.disp
    edit.top.flatten(True)
    index = edit.index("capm")
    region = kdb.Region(edit.top.shapes(index))
    smaller = region.interacting(kdb.Region(kdb.Box(unit.x - 10, unit.y - 10, unit.x + 10, unit.y + 10)))
    edit.top.shapes(index).clear()
    edit.top.shapes(index).insert((region - smaller) + smaller.sized(-100))
    assert messages(edit.save(tmp_path, "smaller")) == [
        f"dummy missing: the dummy above and left of the active unit at x = {active.x / 1000:g}, "
        f"y = {active.y / 1000:g} um is 15.46 um wide, not 15.66 um"]


def test_no_ring_at_all_fails(tmp_path):
    gds, _ = draw(tmp_path, **ARRAY)
    edit = Edit(gds)
    for (row, column), instance in edit.units().items():
        if row != 1 or column in (0, 6):
            instance.delete()
    found = messages(edit.save(tmp_path, "bare"))
    # 7 positions above, 7 below and one at each end of the row
    assert len(found) == 16 and all(m.startswith("dummy missing: no unit") for m in found)


def test_surplus_ring_is_counted(tmp_path):
    gds, _ = draw(tmp_path, **ARRAY)
    assert messages(gds, Declaration("none", 0)) == [
        "dummy count: 16 dummy units lie beyond the declared ring of 0"]
    found = messages(gds, Declaration("none", 2))
    assert found and all(m.startswith("dummy missing: no unit") for m in found)


@pytest.mark.parametrize("rotation", [kdb.Trans.R90, kdb.Trans.M0, kdb.Trans.M45, kdb.Trans.R180])
def test_placed_array_passes_and_fails_through_the_hierarchy(tmp_path, rotation):
    # the array placed rotated or mirrored inside another cell, as the integrator will place it
    gds, _ = draw(tmp_path, **ARRAY)
    edit = Edit(gds)
    holder = edit.layout.create_cell("holder")
    holder.insert(kdb.CellInstArray(edit.top.cell_index(), kdb.Trans(rotation, 3000, -7000)))
    assert messages(edit.save(tmp_path, "placed")) == []
    edit.units()[(0, 2)].delete()
    found = messages(edit.save(tmp_path, "placed_fewer"))
    assert len(found) == 1 and found[0].startswith("dummy missing: no unit")


def test_declared_guard_none_from_toml_and_command_line(tmp_path):
    gds, _ = draw(tmp_path, **DIFF)
    assert gaintk("check", "layout", str(gds)).returncode == 0
    result = gaintk("check", "layout", "--guard", "none", "--dummies", "1", str(gds))
    assert result.returncode == 0, result.stdout
    result = gaintk("check", "layout", "--guard", "none", "--dummies", "2", str(gds))
    assert result.returncode == 1 and "dummy missing" in result.stdout
    result = gaintk("check", "layout", "--guard", "psub", "--dummies", "1", str(gds))
    assert result.returncode == 1 and "guard ring missing" in result.stdout


def test_guard_none_on_gates_fails(tmp_path):
    DiffPair(name="pair").write(tmp_path)
    found = messages(tmp_path / "pair.gds", Declaration("none", 2))
    assert found == ["guard ring missing: 20 gates, and the declaration has no ring"]


def test_guard_none_on_an_empty_layout_fails(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    found = messages(tmp_path / "empty.gds", Declaration("none", 1))
    assert found == ["nothing checked: no gate and no MIM unit, and the declaration has no ring"]


def test_command_line_prints_the_fault(tmp_path):
    gds, _ = draw(tmp_path, **ARRAY)
    edit = Edit(gds)
    for (row, column), instance in edit.units().items():
        if row != 1 or column in (0, 6):
            instance.delete()
    result = gaintk("check", "layout", "--guard", "none", "--dummies", "1", str(edit.save(tmp_path, "bare")))
    assert result.returncode == 1
    assert "caparray: FAIL dummy missing: no unit above the active unit at" in result.stdout
