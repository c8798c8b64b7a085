# CapArray placement and drawing

import klayout.db as kdb
import pytest

from gaintk.checks import mim
from gaintk.pdk import sky130
from gaintk.prim import CapArray
from gaintk.prim.caparray import common_centroid, grid_shape, in_order

GROUPS = [(1, 4), (1, 4, 1, 4), (2, 2), (3, 5), (1, 1, 1), (2, 6), (3, 3, 3), (5,), (1, 2, 3, 4), (7, 1, 1),
          (1, 3, 5, 7), (4, 4, 4, 4), (1, 1, 1, 1, 1)]


def read(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def region(layout, top, name):
    found = kdb.Region(top.begin_shapes_rec(layout.layer(*sky130.layers()[name])))
    found.merge()
    return found


@pytest.mark.parametrize("count, rows, columns", [(1, 1, 1), (5, 1, 5), (10, 2, 5), (12, 3, 4), (16, 4, 4),
                                                   (13, 1, 13), (18, 3, 6), (24, 4, 6)])
def test_grid_has_no_spare_position(count, rows, columns):
    assert grid_shape(count) == (rows, columns)


@pytest.mark.parametrize("groups", GROUPS, ids=[",".join(map(str, g)) for g in GROUPS])
def test_every_centroid_at_the_array_centre(groups):
    rows, columns = grid_shape(sum(groups))
    placement = common_centroid(groups, rows, columns)
    assert len(placement) == rows * columns
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    odd_singles = []
    for group, count in enumerate(groups):
        positions = [p for p, g in placement.items() if g == group]
        assert len(positions) == count
        mean = (sum(p[0] for p in positions) / count, sum(p[1] for p in positions) / count)
        if mean != pytest.approx(centre):
            # an odd group whose single unit is paired with another odd group's: the pair is centred
            assert count % 2
            odd_singles.append((group, positions))
    # each paired single unit has a partner of another odd group at its mirror position
    paired = set()
    for group, positions in odd_singles:
        mirrored = {(rows - 1 - r, columns - 1 - c): placement[(rows - 1 - r, columns - 1 - c)] for r, c in positions}
        partners = {g for p, g in mirrored.items() if g != group}
        assert len(partners) == 1
        paired.add(tuple(sorted((group, *partners))))
    assert all(len(pair) == 2 for pair in paired)


def test_differential_array_placement():
    # Cs units take the centre pair, and the 4-unit groups interleave in row order
    placement = common_centroid((1, 4, 1, 4), 2, 5)
    rows = [[placement[(r, c)] for c in range(5)] for r in range(2)]
    assert rows == [[1, 3, 0, 1, 3], [3, 1, 2, 3, 1]]


def test_odd_group_takes_the_centre():
    placement = common_centroid((1, 4), 1, 5)
    assert [placement[(0, c)] for c in range(5)] == [1, 1, 0, 1, 1]
    placement = common_centroid((3, 3, 3), 3, 3)
    assert placement[(1, 1)] == 0


def test_groups_in_order_without_centroid():
    placement = in_order((1, 4, 1, 4), 2, 5)
    assert [[placement[(r, c)] for c in range(5)] for r in range(2)] == [[0, 1, 1, 1, 1], [2, 3, 3, 3, 3]]
    array = CapArray(groups=(1, 4, 1, 4), centroid=False)
    assert array.placement() == placement


def test_unit_side_from_the_kit_model():
    # 0.5 pF is 250 um2 of grown area, 15.811 um a side, so 15.66 um drawn on the 10 nm grid
    array = CapArray(unit_pf=0.5)
    assert array.side_nm == 15660
    assert sky130.mim_fF(15.66) == pytest.approx(500, rel=5e-4)
    assert CapArray(unit_pf=0.009245).side_nm == 2000
    assert CapArray(unit_pf=1.818045).side_nm == 30000


@pytest.mark.parametrize("groups", [(1, 4), (1, 4, 1, 4)], ids=["1,4", "1,4,1,4"])
def test_units_in_the_gds_follow_the_placement(tmp_path, groups):
    array = CapArray(groups=groups, name="array")
    array.write(tmp_path)
    layout, top = read(tmp_path / "array.gds")
    capm = [p.bbox() for p in region(layout, top, "capm").each()]
    rows, columns = array.grid
    assert len(capm) == (rows + 2) * (columns + 2)
    assert {(b.width(), b.height()) for b in capm} == {(15660, 15660)}
    xs = sorted({b.center().x for b in capm})
    ys = sorted({b.center().y for b in capm}, reverse=True)
    assert (len(ys), len(xs)) == (rows + 2, columns + 2)
    # one pitch in each direction, and the array is point-symmetric
    assert len({b - a for a, b in zip(xs, xs[1:])}) == 1
    assert len({a - b for a, b in zip(ys, ys[1:])}) == 1


@pytest.mark.parametrize("groups", [(1, 4), (1, 4, 1, 4)], ids=["1,4", "1,4,1,4"])
def test_same_parameters_give_same_bytes(tmp_path, groups):
    CapArray(groups=groups, name="array").write(tmp_path / "one")
    CapArray(groups=groups, name="array").write(tmp_path / "two")
    assert (tmp_path / "one/array.gds").read_bytes() == (tmp_path / "two/array.gds").read_bytes()
    assert (tmp_path / "one/array.spice").read_bytes() == (tmp_path / "two/array.spice").read_bytes()


@pytest.mark.parametrize("parameters", [dict(groups=(1, 4)), dict(groups=(1, 4, 1, 4)),
                                        dict(groups=(3, 5), unit_pf=0.0123), dict(groups=(2, 7), unit_pf=1.5)],
                         ids=["1,4", "1,4,1,4", "small", "large"])
def test_every_vertex_on_the_grid(tmp_path, parameters):
    CapArray(name="array", **parameters).write(tmp_path)
    layout, top = read(tmp_path / "array.gds")
    for index in layout.layer_indexes():
        for shape in top.begin_shapes_rec(index).each():
            polygon = shape.shape().polygon.transformed(shape.trans()) if not shape.shape().is_text() else None
            if polygon is None:
                continue
            assert all(p.x % 5 == 0 and p.y % 5 == 0 for p in polygon.each_point_hull())
            for hole in range(polygon.holes()):
                assert all(p.x % 5 == 0 and p.y % 5 == 0 for p in polygon.each_point_hole(hole))


def test_pins_labelled_on_metal_in_the_top_cell(tmp_path):
    CapArray(groups=(1, 4, 1, 4), name="array").write(tmp_path)
    layout, top = read(tmp_path / "array.gds")
    found = {}
    for metal in ("met2", "met3", "met4"):
        index = layout.layer(*sky130.layers()[f"{metal}.label"])
        drawn = kdb.Region(top.begin_shapes_rec(layout.layer(*sky130.layers()[metal])))
        for shape in top.shapes(index).each():
            point = shape.text.trans.disp
            assert drawn.interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).count(), shape.text.string
            found[shape.text.string] = metal
    assert found == {"TOP0": "met2", "TOP1": "met2", "TOP2": "met2", "TOP3": "met2",
                     "BOT0": "met3", "BOT1": "met3", "BOT2": "met3", "BOT3": "met3", "SH": "met3"}


def test_units_are_instances_of_one_cell(tmp_path):
    CapArray(groups=(1, 4, 1, 4), name="array").write(tmp_path)
    layout, top = read(tmp_path / "array.gds")
    children = {layout.cell(inst.cell_index).name for inst in top.each_inst()}
    assert children == {"array_unit"}
    assert sum(1 for _ in top.each_inst()) == 28


@pytest.mark.parametrize("shields", ["all", "top"])
@pytest.mark.parametrize("groups, right", [((1, 4), ()), ((1, 4, 1, 4), ()), ((3, 3, 3, 3), ()),
                                           ((1, 4, 1, 4), (2, 3)), ((1, 4, 1, 4), (0, 3))],
                         ids=["1,4", "1,4,1,4", "3,3,3,3", "1,4,1,4 right 2,3", "1,4,1,4 right 0,3"])
def test_top_plates_keep_away_from_other_bottom_plates(tmp_path, groups, right, shields):
    # no shape of a top-plate net lies over, under or within 1 um of another group's bottom-plate net
    CapArray(groups=groups, name="array", right=right, shields=shields).write(tmp_path)
    layout, top = read(tmp_path / "array.gds")
    l2n, _, layers = mim.connect(layout, top)
    circuit = l2n.netlist().circuit_by_name("array")

    def shapes(name):
        net = circuit.net_by_name(name)
        assert net is not None, name
        found = kdb.Region()
        for layer in layers.values():
            found += l2n.shapes_of_net(net, layer, True)
        return found.merged()

    for g in range(len(groups)):
        near = shapes(f"TOP{g}").sized(1000)
        for h in range(len(groups)):
            if h != g:
                assert (near & shapes(f"BOT{h}")).is_empty(), (g, h)


def pin_sides(gds):
    """Each labelled bus pin and whether it lies left or right of the array's centre."""
    layout, top = read(gds)
    middle = top.bbox().center().x
    sides = {}
    for metal in ("met2", "met3"):
        for shape in top.shapes(layout.layer(*sky130.layers()[f"{metal}.label"])).each():
            name = shape.text.string
            if name != "SH":
                sides[name] = "right" if shape.text.trans.disp.x > middle else "left"
    return sides


@pytest.mark.parametrize("right", [(2, 3), (3, 0)])
def test_groups_run_out_on_their_side(tmp_path, right):
    CapArray(groups=(1, 4, 1, 4), name="array", right=right).write(tmp_path)
    expected = {f"{plate}{g}": "right" if g in right else "left" for g in range(4) for plate in ("TOP", "BOT")}
    assert pin_sides(tmp_path / "array.gds") == expected
    assert "right = [" in (tmp_path / "array.toml").read_text()


def test_run_out_on_the_right_keeps_the_units_in_place(tmp_path):
    # the same units and plates, only the buses' run-outs differ
    CapArray(groups=(1, 4, 1, 4), name="left").write(tmp_path)
    CapArray(groups=(1, 4, 1, 4), name="both", right=(2, 3)).write(tmp_path)
    left, both = (read(tmp_path / f"{name}.gds") for name in ("left", "both"))
    assert (region(*left, "capm") ^ region(*both, "capm")).is_empty()
    assert region(*both, "met3").bbox().right > region(*left, "met3").bbox().right


@pytest.mark.parametrize("right", [(4,), (1, 1), (-1,), ("1",), 2])
def test_bad_run_out_groups_are_refused(right):
    from gaintk.prim.base import ParameterError

    with pytest.raises(ParameterError, match="right"):
        CapArray(groups=(1, 4, 1, 4), right=right)


def test_top_shields_leave_the_bottom_side_bare(tmp_path):
    # the same units and top side; the bottom plates' tracks and buses lose their SH lines
    CapArray(groups=(1, 4, 1, 4), name="all", right=(2, 3)).write(tmp_path)
    CapArray(groups=(1, 4, 1, 4), name="top", right=(2, 3), shields="top").write(tmp_path)
    full, bare = (read(tmp_path / f"{name}.gds") for name in ("all", "top"))
    assert (region(*full, "capm") ^ region(*bare, "capm")).is_empty()
    assert (region(*full, "met4") ^ region(*bare, "met4")).is_empty()
    assert region(*bare, "met2").area() < region(*full, "met2").area()
    assert region(*bare, "met3").area() < region(*full, "met3").area()
    assert 'shields = "top"' in (tmp_path / "top.toml").read_text()
    assert "shields" not in (tmp_path / "all.toml").read_text()


@pytest.mark.parametrize("shields", ["bottom", "", None, "TOP"])
def test_bad_shields_are_refused(shields):
    from gaintk.prim.base import ParameterError

    with pytest.raises(ParameterError, match="shields"):
        CapArray(groups=(1, 4), shields=shields)
