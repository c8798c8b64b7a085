# MIM dummy-ring check

from collections import Counter
from dataclasses import dataclass

import klayout.db as kdb

from gaintk.pdk import sky130

DUMMY_MISSING = "dummy missing"
GRID_TOLERANCE_NM = 10


@dataclass
class MimUnit:
    x: int              # centre of the capm, nm
    y: int
    size: tuple         # capm width and height, nm
    top: object         # net key of each plate
    bottom: object
    names: tuple        # labels of the top and bottom nets, "" where there is none

    @property
    def dummy(self):
        return self.top == self.bottom

    @property
    def active(self):
        """Plates on two nets, both of them pins."""
        return not self.dummy and all(self.names)


def holds_mim(layout, top=None):
    """Whether any cell of the layout, or of top's hierarchy when given, draws capm."""
    index = layout.find_layer(*sky130.layers()["capm"])
    cells = layout.each_cell() if top is None else [top, *(layout.cell(i) for i in top.called_cells())]
    return index is not None and any(not cell.shapes(index).is_empty() for cell in cells)


def connect(layout, top):
    """Nets of the plates and their wiring, met2 to met4, on a flattened copy of the layout."""
    flat = layout.dup()
    flat_top = flat.cell(top.name)
    flat_top.flatten(True)
    numbers = sky130.layers()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(flat, flat_top, []))

    def drawn(name):
        return l2n.make_layer(flat.layer(*numbers[name]), name)

    met2, via2, met3, capm = drawn("met2"), drawn("via2"), drawn("met3"), drawn("capm")
    via3, met4 = drawn("via3"), drawn("met4")

    # split via3, so that a cut on capm reaches the top plate and never the met3 under it
    via3_top, via3_bottom = via3 & capm, via3 - capm
    l2n.register(via3_top, "via3_top")
    l2n.register(via3_bottom, "via3_bottom")
    for layer in (met2, via2, met3, capm, via3_top, via3_bottom, met4):
        l2n.connect(layer)
    for lower, upper in ((met2, via2), (via2, met3), (met3, via3_bottom), (via3_bottom, met4),
                         (capm, via3_top), (via3_top, met4)):
        l2n.connect(lower, upper)
    for metal, layer in (("met2", met2), ("met3", met3), ("met4", met4)):
        l2n.connect(layer, l2n.make_text_layer(flat.layer(*numbers[f"{metal}.label"]), f"{metal}.label"))
    l2n.extract_netlist()
    return l2n, flat, {"met2": met2, "met3": met3, "capm": capm, "met4": met4}


def find_units(layout, top):
    """Each capm of the layout with the nets of its two plates."""
    l2n, flat, layers = connect(layout, top)
    capm, met3 = layers["capm"], layers["met3"]
    units = []
    for index, polygon in enumerate(capm.merged().each()):
        box = polygon.bbox()
        centre = box.center()
        point = kdb.DPoint(centre.x * flat.dbu, centre.y * flat.dbu)
        nets = [l2n.probe_net(capm, point), l2n.probe_net(met3, point)]
        keys = [net.cluster_id if net else ("floating", index, plate) for plate, net in enumerate(nets)]
        names = tuple(net.name or "" if net else "" for net in nets)
        units.append(MimUnit(centre.x, centre.y, (box.width(), box.height()), keys[0], keys[1], names))
    return units


def axis(values, fallback):
    """Return the first coordinate and the pitch of one axis of the grid."""
    ordered = sorted(set(values))
    steps = [b - a for a, b in zip(ordered, ordered[1:]) if b - a > GRID_TOLERANCE_NM]
    return ordered[0], min(steps) if steps else fallback


def um(value):
    return f"{value / 1000:g}"


def check_mim(layout, top, declaration, report):
    """Require a ring of dummy units, declaration.dummies deep, around every active MIM unit."""
    units = find_units(layout, top)
    active = [u for u in units if u.active]
    if not active:
        report.add(False, f"{DUMMY_MISSING}: none of the {len(units)} MIM units has its plates on two pins")
        return

    # place every unit on the grid of the active units' pitch
    size = Counter(u.size for u in active).most_common(1)[0][0]
    x0, pitch_x = axis([u.x for u in units], None)
    y0, pitch_y = axis([u.y for u in units], None)
    pitch_x = pitch_x or pitch_y or 2 * size[0]
    pitch_y = pitch_y or pitch_x
    grid = {}
    for unit in units:
        column, row = round((unit.x - x0) / pitch_x), round((unit.y - y0) / pitch_y)
        if abs(x0 + column * pitch_x - unit.x) > GRID_TOLERANCE_NM or abs(y0 + row * pitch_y - unit.y) > GRID_TOLERANCE_NM:
            report.add(False, f"{DUMMY_MISSING}: the MIM unit at x = {um(unit.x)}, y = {um(unit.y)} um "
                              f"is off the grid of {um(pitch_x)} by {um(pitch_y)} um")
            continue
        grid[column, row] = unit

    def where(column, row):
        return f"x = {um(x0 + column * pitch_x)}, y = {um(y0 + row * pitch_y)} um"

    def direction(dc, dr):
        """Where a ring position lies from its active unit, in rows and columns of the grid."""
        words = []
        if dr:
            words.append(("" if abs(dr) == 1 else f"{abs(dr)} rows ") + ("above" if dr > 0 else "below"))
        if dc:
            words.append(("" if abs(dc) == 1 else f"{abs(dc)} columns ") + ("right of" if dc > 0 else "left of"))
        return " and ".join(words)

    # look for a dummy at every position within the ring of each active unit
    depth = declaration.dummies
    missing, ring = {}, set()
    for (column, row), unit in sorted(grid.items()):
        if not unit.active:
            continue
        for dc in range(-depth, depth + 1):
            for dr in range(-depth, depth + 1):
                position = (column + dc, row + dr)
                ring.add(position)
                neighbour = grid.get(position)
                # name the position from its active unit, since a lone row or column leaves one pitch unknown
                beside = f"{direction(dc, dr)} the active unit at {where(column, row)}"
                if neighbour is None:
                    found = f"no unit {beside}"
                elif not neighbour.dummy and not neighbour.active:
                    found = f"the unit {beside} has its plates on two nets, one of them no pin"
                elif neighbour.dummy and neighbour.size != size:
                    found = f"the dummy {beside} is {um(neighbour.size[0])} um wide, not {um(size[0])} um"
                else:
                    continue
                # report each position once, from its nearest active unit
                distance = abs(dc) + abs(dr)
                if position not in missing or distance < missing[position][0]:
                    missing[position] = (distance, found)
    for position in sorted(missing, key=lambda p: (-p[1], p[0])):
        report.add(False, f"{DUMMY_MISSING}: {missing[position][1]}")

    # count dummies beyond the declared ring
    surplus = [p for p, u in grid.items() if u.dummy and p not in ring]
    if surplus:
        report.add(False, f"dummy count: {len(surplus)} dummy units lie beyond the declared ring of {depth}")

    if not missing and not surplus:
        nets = sorted({u.names[0] or "an unlabelled net" for u in grid.values() if u.dummy}) or ["no net"]
        dummies = sum(u.dummy for u in grid.values())
        report.add(True, f"{len(active)} active MIM units lie in a ring of dummy units {depth} deep, "
                         f"{dummies} dummies tied to {', '.join(nets)}")


def no_ring(report, gates):
    """Close a report whose declaration has no guard ring, which only a layout without gates may have."""
    if gates:
        report.add(False, f"guard ring missing: {len(gates)} gates, and the declaration has no ring")
    elif not report.findings:
        report.add(False, "nothing checked: no gate and no MIM unit, and the declaration has no ring")
    return report
