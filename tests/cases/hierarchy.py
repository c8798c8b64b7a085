# Instanced layouts for the layout check

import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from gaintk.pdk import sky130
from gaintk.prim import DiffPair, GuardRing

NPAIR = dict(dev="nfet_01v8", w=4, l=0.5, fingers=8, pattern="ABBA", dummies=2, name="pair")
PPAIR = dict(dev="pfet_01v8", w=2, l=1, fingers=4, pattern="ABAB", dummies=1, name="pair_pfet")
NARROW = dict(dev="nfet_01v8", w=0.5, l=1, fingers=2, pattern="ABAB", dummies=1, name="pair_narrow")
RING_LAYERS = ("tap", "licon", "li", "mcon", "met1")
SPACE_NM = 5000


class Child:
    """A freshly drawn example cell, edited in its own coordinates before it is placed."""

    def __init__(self, drawn, primitive, parameters):
        primitive(**parameters).write(drawn)
        self.layout = kdb.Layout()
        self.layout.read(str(drawn / f"{parameters['name']}.gds"))
        self.cell = self.layout.top_cell()

    def region(self, name):
        return kdb.Region(self.cell.shapes(self.layout.layer(*sky130.layers()[name])))

    def replace(self, name, region):
        shapes = self.cell.shapes(self.layout.layer(*sky130.layers()[name]))
        shapes.clear()
        shapes.insert(region)
        return self

    def drop_dummy(self, end):
        gates = sorted((p.bbox() for p in (self.region("poly") & self.region("diff")).each()), key=lambda b: b.left)
        gate = gates[0 if end == "left" else -1]
        return self.replace("poly", self.region("poly") - kdb.Region(gate.enlarged(kdb.Vector(0, 200))))

    def drop_left_dummy(self):
        return self.drop_dummy("left")

    def drop_right_dummy(self):
        return self.drop_dummy("right")

    def cut_left_side(self):
        # a 5 nm slit across the left side of the ring, clear of everything inside it
        ring = self.region("tap").bbox()
        slit = kdb.Region(kdb.Box(ring.left - 50, ring.center().y, ring.left + 390, ring.center().y + 5))
        for name in RING_LAYERS:
            self.replace(name, self.region(name) - slit)
        return self

    def drop_ring(self):
        return self.replace("tap", kdb.Region())

    def split_well(self):
        # a 5 nm moat in the n-well just inside the ring leaves the devices a well of their own
        inner = self.region("tap").bbox().enlarged(-340 - 100, -340 - 100)
        moat = kdb.Region(inner) - kdb.Region(inner.enlarged(-5, -5))
        return self.replace("nwell", self.region("nwell") - moat)

    def drop_labels(self):
        for name in ("li.label", "met1.label", "met2.label"):
            self.cell.shapes(self.layout.layer(*sky130.layers()[name])).clear()
        return self


def wrap(children, name="wrap"):
    """Place each (child, transformation) in one wrapper cell; a child may itself be a list for a middle level."""
    layout = kdb.Layout()
    top = layout.create_cell(name)
    for index, (child, trans) in enumerate(children):
        if isinstance(child, list):
            target = layout.cell(wrap_into(layout, child, f"{name}_mid{index}"))
        else:
            target = layout.create_cell(f"{child.cell.name}_{index}")
            target.copy_tree(child.cell)
        top.insert(kdb.CellInstArray(target.cell_index(), trans))
    return layout


def wrap_into(layout, children, name):
    middle = layout.create_cell(name)
    for index, (child, trans) in enumerate(children):
        target = layout.create_cell(f"{child.cell.name}_{name}_{index}")
        target.copy_tree(child.cell)
        middle.insert(kdb.CellInstArray(target.cell_index(), trans))
    return middle.cell_index()


def beside(child):
    """The place just right of a child, so that a second cell can sit next to it."""
    return child.cell.bbox().right + SPACE_NM


def enclose(drawn, placed):
    """Add an empty p-tap ring that encloses every placed child with SPACE_NM to spare."""
    box = kdb.Box()
    for child, trans in placed:
        box += child.cell.bbox().transformed(trans)
    around = Child(drawn, GuardRing, dict(guard="psub", width=(box.width() + 2 * SPACE_NM) / 1000,
                                          height=(box.height() + 2 * SPACE_NM) / 1000, name="outer"))
    return placed + [(around, kdb.Trans(box.left - SPACE_NM, box.bottom - SPACE_NM))]


def build(drawn):
    """Draw fresh example cells into drawn and return {case: (layout, declaration)}."""

    def pair(edit=None, parameters=NPAIR):
        child = Child(drawn, DiffPair, parameters)
        return getattr(child, edit)() if edit else child

    def ring():
        return Child(drawn, GuardRing, dict(guard="psub", width=10, height=6, name="guardring"))

    r90 = kdb.Trans(kdb.Trans.R90, 0, 0)
    mirror = kdb.Trans(kdb.Trans.M90, 0, 0)
    npair = 'guard = "psub"\ndummies = 2\n'
    cases = {}

    # the clean pair and its faults, rotated, mirrored and two levels deep
    for edit, suffix in ((None, ""), ("drop_left_dummy", "_dummy"), ("cut_left_side", "_gap")):
        cases[f"r90{suffix}"] = wrap([(pair(edit), r90)]), npair
        cases[f"mirror{suffix}"] = wrap([(pair(edit), mirror)]), npair
        inner = [(pair(edit), kdb.Trans(kdb.Trans.R180, 3000, -2000))]
        cases[f"deep{suffix}"] = wrap([(inner, kdb.Trans(kdb.Trans.M45, 1000, 0))]), npair
    cases["r0"] = wrap([(pair(), kdb.Trans(kdb.Trans.R0, 1000, 2000))]), npair

    # a second, empty ring beside the pair, with and without the pair's own ring
    for edit, stem in ((None, "beside_ring"), ("drop_ring", "lost_ring")):
        child = pair(edit)
        cases[stem] = wrap([(child, kdb.Trans(0, 0)), (ring(), kdb.Trans(beside(child), 0))]), npair

    # the pair inside a larger ring, and a pair whose ring has lost its label beside a labelled ring
    cases["inside_ring"] = wrap(enclose(drawn, [(pair(), kdb.Trans(0, 0))])), npair
    child = pair("drop_labels")
    cases["borrowed_label"] = wrap([(child, kdb.Trans(0, 0)), (ring(), kdb.Trans(beside(child), 0))]), npair

    # open rings inside a larger ring: the pair's gap, and two pairs end to end in one row
    cases["gap_inside_ring"] = wrap(enclose(drawn, [(pair("cut_left_side"), kdb.Trans(0, 0))])), npair
    first = pair("cut_left_side").drop_right_dummy()
    placed = [(first, kdb.Trans(0, 0)), (pair("cut_left_side"), kdb.Trans(beside(first), 0))]
    cases["shared_row_dummy"] = wrap(enclose(drawn, placed)), npair

    # the pfet pair, and a gate narrower than it is long
    cases["pfet_r90"] = wrap([(pair(parameters=PPAIR), r90)]), 'guard = "nwell"\ndummies = 1\n'
    cases["pfet_r90_dummy"] = wrap([(pair("drop_left_dummy", PPAIR), r90)]), 'guard = "nwell"\ndummies = 1\n'
    cases["pfet_r90_split_well"] = wrap([(pair("split_well", PPAIR), r90)]), 'guard = "nwell"\ndummies = 1\n'
    for edit, suffix in ((None, ""), ("drop_left_dummy", "_dummy")):
        cases[f"narrow_r90{suffix}"] = wrap([(pair(edit, NARROW), r90)]), 'guard = "psub"\ndummies = 1\n'

    # an nfet pair and a pfet pair side by side, each in its own ring
    both = {**PPAIR, "dummies": 2}
    for edit, suffix in ((None, ""), ("cut_left_side", "_ntap_gap")):
        nfet = pair()
        placed = [(nfet, kdb.Trans(0, 0)), (pair(edit, both), kdb.Trans(beside(nfet), 0))]
        cases[f"two_rings{suffix}"] = wrap(placed), 'guard = "psub,nwell"\ndummies = 2\n'
    cases["two_rings_list"] = cases["two_rings"][0], 'guard = ["psub", "nwell"]\ndummies = 2\n'
    cases["two_rings_psub"] = cases["two_rings"][0], 'guard = "psub"\ndummies = 2\n'
    cases["two_rings_nokit"] = cases["two_rings"][0], 'guard = "psub,nokit"\ndummies = 2\n'
    cases["two_rings_empty"] = cases["two_rings"][0], 'guard = []\ndummies = 2\n'
    return cases


def write(folder):
    """Write CASE.gds and CASE.toml for every case into folder and return their paths by case."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    with tempfile.TemporaryDirectory() as drawn:
        for case, (layout, declaration) in build(Path(drawn)).items():
            path = folder / f"{case}.gds"
            layout.write(str(path))
            path.with_suffix(".toml").write_text(f"# declared for the case {case}\n{declaration}")
            print(f"wrote {path}")
            paths[case] = path
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python tests/cases/hierarchy.py FOLDER")
    write(sys.argv[1])
