# Drawn geometry

import klayout.db as kdb
import pytest

from gaintk.pdk import sky130
from gaintk.prim import DiffPair, GuardRing, Mirror, Switch

CELLS = [
    (DiffPair, dict(dev="nfet_01v8", w=4, l=0.5, fingers=8, pattern="ABBA", dummies=2, name="pair")),
    (DiffPair, dict(dev="pfet_01v8_lvt", w=2, l=0.35, fingers=4, pattern="ABAB", dummies=1, name="pair")),
    (GuardRing, dict(guard="nwell", width=3.5, height=2.25, name="ring")),
    (Mirror, dict(dev="pfet_01v8", w=2, l=1, ratio="1:4", guard="nwell", dummies=1, name="mirror")),
    (Switch, dict(kind="tgate", fingers=3, dummies=1, name="switch")),
]
IDS = ["pair", "pair_lvt", "ring", "mirror", "switch"]


def shapes(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    result = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        # copy the shapes out, because a region built on the iterator dies with its layout
        region = kdb.Region()
        region.insert(top.begin_shapes_rec(index))
        result[(info.layer, info.datatype)] = region
    return result


@pytest.mark.parametrize("primitive, parameters", CELLS, ids=IDS)
def test_same_parameters_give_same_geometry(tmp_path, primitive, parameters):
    first, second = tmp_path / "first", tmp_path / "second"
    primitive(**parameters).write(first)
    primitive(**parameters).write(second)
    name = parameters["name"]
    assert (first / f"{name}.gds").read_bytes() == (second / f"{name}.gds").read_bytes()
    one, two = shapes(first / f"{name}.gds"), shapes(second / f"{name}.gds")
    assert one.keys() == two.keys()
    assert all((one[key] ^ two[key]).is_empty() for key in one)


@pytest.mark.parametrize("primitive, parameters", CELLS, ids=IDS)
def test_every_vertex_on_the_grid(tmp_path, primitive, parameters):
    primitive(**parameters).write(tmp_path)
    for region in shapes(tmp_path / f"{parameters['name']}.gds").values():
        for polygon in region.each():
            assert all(p.x % sky130.GRID_NM == 0 and p.y % sky130.GRID_NM == 0 for p in polygon.each_point_hull())


def test_other_parameters_give_other_geometry(tmp_path):
    DiffPair(dummies=2).write(tmp_path / "two")
    DiffPair(dummies=1).write(tmp_path / "one")
    assert (tmp_path / "two/pair.gds").read_bytes() != (tmp_path / "one/pair.gds").read_bytes()


@pytest.mark.parametrize("dev, implant, well", [("nfet_01v8", (93, 44), None), ("pfet_01v8", (94, 20), (64, 20))])
def test_pins_implant_and_well(tmp_path, dev, implant, well):
    DiffPair(dev=dev).write(tmp_path)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "pair.gds"))
    top = layout.top_cell()
    labels = set()
    for metal in ("met1", "met2"):
        index = layout.layer(*sky130.layers()[f"{metal}.label"])
        labels |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == {"DA", "DB", "GA", "GB", "S", "B"}
    drawn = shapes(tmp_path / "pair.gds")
    diff = drawn[(65, 20)]
    assert (diff - drawn[implant]).is_empty()
    if well:
        assert (diff - drawn[well]).is_empty()
    else:
        assert (64, 20) not in drawn


MISS_ENDS = pytest.mark.xfail(strict=True, reason="miss:pair_abba_ends, device A takes both ends of the row")


@pytest.mark.parametrize("pattern, fingers", [
    ("ABBA", 8), ("ABBA", 16), ("ABAB", 4), ("ABAB", 6),
    pytest.param("ABBA", 4, marks=MISS_ENDS), pytest.param("ABBA", 12, marks=MISS_ENDS),
])
def test_both_devices_see_the_same_diffusion_edges(tmp_path, pattern, fingers):
    # the distances from each gate to the two ends of its diffusion set its stress
    pair = DiffPair(fingers=fingers, pattern=pattern, dummies=1)
    pair.write(tmp_path)
    drawn = shapes(tmp_path / "pair.gds")
    islands, active = pair.islands()
    island = sorted((p.bbox() for p in drawn[(65, 20)].each()), key=lambda b: b.left)[active]
    gates = sorted((p.bbox() for p in (drawn[(66, 20)] & drawn[(65, 20)]).each() if island.contains(p.bbox().center())),
                   key=lambda b: b.left)
    assert len(gates) == 2 * fingers
    edges = {"GA": [], "GB": []}
    for net, gate in zip(islands[active].gates, gates):
        edges[net].append(tuple(sorted((gate.left - island.left, island.right - gate.right))))
    assert sorted(edges["GA"]) == sorted(edges["GB"])


@pytest.mark.parametrize("reference, output", [(1, 4), (2, 4), (2, 3), (4, 1), (3, 6), (1, 3), (3, 1), (1, 1)])
def test_mirror_units_share_their_centroid_where_they_can(reference, output):
    # a reference of odd count among an even number of units cannot sit symmetrically
    units = Mirror(ratio=f"{reference}:{output}").units()
    symmetric = not (reference % 2 and (reference + output) % 2 == 0)
    assert (units == units[::-1]) == symmetric
    if reference > 1 and output > 1:
        assert "RR" not in units


def test_switch_rings_sit_side_by_side(tmp_path):
    Switch(kind="tgate", name="switch").write(tmp_path)
    drawn = shapes(tmp_path / "switch.gds")
    taps = sorted((p.bbox() for p in drawn[(65, 44)].merged().each()), key=lambda b: b.left)
    wells = list(drawn[(64, 20)].merged().each())
    assert len(taps) == 2 and len(wells) == 1
    # the n-well holds the PMOS ring on the right and keeps difftap.11 from the p-tap ring
    assert wells[0].bbox().contains(taps[1].center()) and not wells[0].bbox().overlaps(taps[0])
    assert wells[0].bbox().left - taps[0].right >= sky130.rule("difftap.11")
