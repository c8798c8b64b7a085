# Guard ring and dummy check

import tomllib
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from gaintk.checks import mim
from gaintk.pdk import sky130

GUARD_MISSING = "guard ring missing"
DUMMY_MISSING = "dummy missing"
RING_TAP = {"psub": "p-tap", "nwell": "n-tap"}
RING_OF = {"NMOS": "psub", "PMOS": "nwell"}
ENDS = {"x": ("left", "right"), "y": ("bottom", "top")}
NO_GUARD = "none"


class CheckError(RuntimeError):
    """The check could not run: a missing or unreadable input."""


@dataclass
class Finding:
    ok: bool
    message: str


@dataclass
class Report:
    cell: str
    findings: list = field(default_factory=list)

    @property
    def ok(self):
        return all(f.ok for f in self.findings)

    def add(self, ok, message):
        self.findings.append(Finding(ok, message))


def ring_types(value, source="guard"):
    """Parse the declared ring types: one name, names joined by commas, a list of names, or none."""
    if isinstance(value, str):
        names = [name.strip() for name in value.split(",")]
    elif isinstance(value, (list, tuple)) and all(isinstance(name, str) for name in value):
        names = [name.strip() for name in value]
    else:
        raise CheckError(f"{source}: ring types must be a name or a list of names, not {value!r}")
    if not names or names == [""]:
        raise CheckError(f"{source}: names no guard ring type")
    if names == [NO_GUARD]:
        return (NO_GUARD,)
    for name in names:
        if name not in RING_TAP:
            raise CheckError(f"{source}: unknown guard ring type {name!r}")
    if len(set(names)) != len(names):
        raise CheckError(f"{source}: names a guard ring type twice ({value!r})")
    return tuple(names)


@dataclass
class Declaration:
    guard: tuple
    dummies: int

    def __post_init__(self):
        self.guard = ring_types(self.guard)


def read_table(path):
    if not path.is_file():
        raise CheckError(f"{path.name}: declared parameters are missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path.name}: unreadable ({error})") from None


def declaration_from(table, source):
    """The declared ring types and dummies of one primitive from its parameters."""
    if "guard" in table:
        guard = ring_types(table["guard"], source)
    elif table.get("dev") in sky130.DEVICES:
        guard = (sky130.DEVICES[table["dev"]].bulk,)
    else:
        raise CheckError(f"{source}: declares neither a guard ring nor a known device")
    dummies = table.get("dummies", 0)
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise CheckError(f"{source}: dummies must be a count, not {dummies!r}")
    return Declaration(guard, dummies)


def read_declaration(gds):
    """Read the declared ring types and dummies from the parameters written beside the layout."""
    path = Path(gds).with_suffix(".toml")
    return declaration_from(read_table(path), path.name)


def is_block(gds):
    """Whether the parameters beside a layout declare a block of placed primitives ([cells.NAME] tables)."""
    path = Path(gds).with_suffix(".toml")
    return path.is_file() and "cells" in read_table(path)


def read_layout(gds):
    path = Path(gds)
    if not path.is_file():
        raise CheckError(f"{path}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path.name}: unreadable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path.name}: needs exactly one top cell, found {len(tops)}")
    return layout, tops[0]


@dataclass
class Gate:
    kind: str
    nets: dict
    x: float
    y: float
    w: float
    l: float
    shape: kdb.Polygon
    axis: str
    rings: frozenset = frozenset()

    @property
    def guard(self):
        return RING_OF[self.kind]

    def tied_to(self, net):
        return all(self.nets.get(t) == net for t in ("S", "G", "D"))

    def size(self):
        return round(self.w, 3), round(self.l, 3)

    def span(self):
        """The gate's extent across its row, in dbu."""
        box = self.shape.bbox()
        return (box.bottom, box.top) if self.axis == "x" else (box.left, box.right)

    def place(self):
        """The gate's centre along its row and across it, in um."""
        return (self.x, self.y) if self.axis == "x" else (self.y, self.x)


@dataclass
class Ring:
    index: int
    holes: list
    net: int
    name: str

    def encloses(self, gate):
        box = gate.shape.bbox()
        inside = [hole for hole in self.holes if hole.bbox().contains(box.p1) and hole.bbox().contains(box.p2)]
        return any((kdb.Region(gate.shape) - hole).is_empty() for hole in inside)


class Extraction:
    """Devices and nets of a layout from KLayout's device extraction."""

    def __init__(self, layout, top):
        # Flatten before extracting, because the extractor names a net only in the circuit
        # that holds its label, and an instanced primitive keeps its label in the child.
        layout.flatten(top.cell_index(), -1, True)
        numbers = sky130.layers()
        self.dbu = layout.dbu
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        l2n = self.l2n

        def drawn(name):
            return l2n.make_layer(layout.layer(*numbers[name]), name)

        def text(name):
            return l2n.make_text_layer(layout.layer(*numbers[name]), name)

        nwell, diff, tap, poly = drawn("nwell"), drawn("diff"), drawn("tap"), drawn("poly")
        nsdm, psdm, licon, li = drawn("nsdm"), drawn("psdm"), drawn("licon"), drawn("li")
        mcon, met1, via, met2 = drawn("mcon"), drawn("met1"), drawn("via"), drawn("met2")
        labels = {metal: text(f"{metal}.label") for metal in ("li", "met1", "met2")}

        everything = kdb.Region(top.bbox().enlarged(1000))
        psub = l2n.make_polygon_layer(layout.layer(), "psub")
        psub.insert(everything - nwell)

        # recognise devices
        pdiff, ndiff = diff & psdm, diff & nsdm
        gate_n, gate_p = poly & ndiff, poly & pdiff
        nsd, psd = ndiff - gate_n, pdiff - gate_p
        self.taps = {"psub": (tap & psdm) - nwell, "nwell": (tap & nsdm) & nwell}
        self.channels = {"NMOS": (gate_n, nsd), "PMOS": (gate_p, psd)}
        l2n.register(self.taps["psub"], "ptap")
        l2n.register(self.taps["nwell"], "ntap")
        l2n.register(nsd, "nsd")
        l2n.register(psd, "psd")
        l2n.register(gate_n, "gate_n")
        l2n.register(gate_p, "gate_p")
        l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("NMOS"),
                            {"SD": nsd, "G": gate_n, "P": poly, "W": psub})
        l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("PMOS"),
                            {"SD": psd, "G": gate_p, "P": poly, "W": nwell})

        # connect layers and labels
        ptap, ntap = self.taps["psub"], self.taps["nwell"]
        for lower, upper in ((nsd, licon), (psd, licon), (poly, licon), (ptap, licon),
                             (ntap, licon), (licon, li), (li, mcon), (mcon, met1),
                             (met1, via), (via, met2), (ntap, nwell), (ptap, psub)):
            l2n.connect(lower, upper)
        for layer in (nwell, psub, diff, poly, li, met1, met2, nsd, psd, ptap, ntap, licon, mcon, via):
            l2n.connect(layer)
        for metal, label in labels.items():
            l2n.connect({"li": li, "met1": met1, "met2": met2}[metal], label)
        l2n.extract_netlist()
        self.netlist = l2n.netlist()
        self.circuit = self.netlist.circuit_by_name(top.name)
        self.wiring = self.wiring_of(layout, top)

    @staticmethod
    def wiring_of(layout, top):
        """Nets of the tap and metal alone, so that a ring is named only by a label on its own conductors.

        Every p-tap ring meets the one substrate net, so in the full extraction a ring
        without a label would borrow the label of any other p-tap ring.
        """
        numbers = sky130.layers()
        wiring = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        stack = [wiring.make_layer(layout.layer(*numbers[name]), name)
                 for name in ("tap", "licon", "li", "mcon", "met1", "via", "met2")]
        for lower, upper in zip(stack, stack[1:]):
            wiring.connect(lower, upper)
        for layer in stack:
            wiring.connect(layer)
        for index, metal in ((2, "li"), (4, "met1"), (6, "met2")):
            label = wiring.make_text_layer(layout.layer(*numbers[f"{metal}.label"]), f"{metal}.label")
            wiring.connect(stack[index], label)
        wiring.extract_netlist()
        return wiring

    def gate_shapes(self, kind):
        """Each gate polygon of one kind keyed by twice its box centre, with the direction of its row."""
        gates, diffusion = self.channels[kind]
        shapes = {}
        for polygon in gates.each():
            box = polygon.bbox()
            shared = kdb.Region(polygon).edges() & diffusion
            across_x = sum(e.length() for e in shared.each() if e.dx() == 0)
            across_y = sum(e.length() for e in shared.each() if e.dy() == 0)
            if across_x == across_y:
                centre = box.center().to_dtype(self.dbu)
                raise CheckError(f"gate at ({centre.x:g}, {centre.y:g}) um meets its source and drain "
                                 f"equally along x and y, so its row has no direction")

            # source and drain left and right of a gate put it in a row along x
            axis = "x" if across_x > across_y else "y"
            shapes[(box.left + box.right, box.bottom + box.top)] = (polygon, axis)
        return shapes

    def devices(self):
        shapes = {kind: self.gate_shapes(kind) for kind in RING_OF}
        result = []
        for device in self.circuit.each_device():
            klass = device.device_class()
            nets = {}
            for terminal in klass.terminal_definitions():
                net = device.net_for_terminal(terminal.id())
                nets[terminal.name] = net.cluster_id if net else None
            centre = device.trans.disp
            key = (round(2 * centre.x / self.dbu), round(2 * centre.y / self.dbu))
            if key not in shapes[klass.name]:
                raise CheckError(f"no gate shape found for the {klass.name} device at ({centre.x:g}, {centre.y:g}) um")
            shape, axis = shapes[klass.name][key]
            result.append(Gate(klass.name, nets, centre.x, centre.y, device.parameter("W"),
                               device.parameter("L"), shape, axis))
        return result

    def rings(self, guard):
        """Every closed tap ring of one type, with the net of its tap."""
        tap = self.taps[guard]
        result = []
        for polygon in tap.merged().each():
            if not polygon.holes():
                continue
            holes = [kdb.Region(kdb.Polygon(list(polygon.each_point_hole(h)))) for h in range(polygon.holes())]
            point = self.inside(polygon)
            net = self.l2n.probe_net(tap, point)
            own = self.wiring.probe_net(self.wiring.layer_by_name("tap"), point)
            name = own.name if own is not None and own.name else ""
            result.append(Ring(len(result), holes, net.cluster_id if net else None, name))
        return result

    def inside(self, polygon):
        """A point inside a ring polygon, the centroid of one of its convex pieces, in um."""
        piece = polygon.decompose_trapezoids()[0]
        points = list(piece.each_point())
        x = sum(p.x for p in points) / len(points)
        y = sum(p.y for p in points) / len(points)
        return kdb.DPoint(x * self.dbu, y * self.dbu)

    def net_name(self, cluster_id):
        net = self.circuit.net_by_cluster_id(cluster_id)
        return net.name if net is not None and net.name else f"#{cluster_id}"


@dataclass
class Row:
    kind: str
    axis: str
    bulk: int
    gates: list


def rows_of(gates):
    """Group gates into rows: one kind, bulk and set of rings, along one axis, overlapping across it."""
    groups = {}
    for gate in gates:
        groups.setdefault((gate.kind, gate.nets.get("B"), gate.rings, gate.axis), []).append(gate)
    rows = []
    for (kind, bulk, _, axis), members in groups.items():
        current = []
        for gate in sorted(members, key=lambda g: g.span()):
            if current and gate.span()[0] < max(g.span()[1] for g in current):
                current.append(gate)
            else:
                if current:
                    rows.append(Row(kind, axis, bulk, current))
                current = [gate]
        rows.append(Row(kind, axis, bulk, current))
    for row in rows:
        row.gates.sort(key=lambda g: g.place()[0])
    return sorted(rows, key=lambda r: (r.axis, r.gates[0].place()[1], r.gates[0].place()[0]))


def count_dummies(row):
    """Count the dummies at each end of a row: gates tied to its bulk and sized as its active gates.

    Return the counts at both ends, the number of active gates and the place of the row
    across its direction in um.
    """
    active = [g for g in row.gates if not g.tied_to(row.bulk)]
    sizes = [g.size() for g in active]
    size = max(sorted(set(sizes)), key=sizes.count) if sizes else None

    def dummy(gate):
        return gate.tied_to(row.bulk) and gate.size() == size

    left = next((i for i, g in enumerate(row.gates) if not dummy(g)), len(row.gates))
    right = next((i for i, g in enumerate(reversed(row.gates)) if not dummy(g)), len(row.gates))
    measured = active or row.gates
    across = sum(g.place()[1] for g in measured) / len(measured)
    return left, right, len(active), round(across, 3)


def where_is(row, across, polarity):
    """Name a row by its place across its direction, and by its polarity when both are declared."""
    where = f"row at {'y' if row.axis == 'x' else 'x'} = {across:g} um"
    return f"{row.kind} {where}" if polarity else where


def guard_faults(extraction, guard, gates):
    """Judge the rings of one type; return the fault messages and the rings that guard gates."""
    kind = RING_TAP[guard]
    rings = extraction.rings(guard)
    if not rings:
        return [f"{GUARD_MISSING}: no closed {kind} ring encloses every gate"], []
    outside, unlabelled, loose, used = [], [], [], set()
    for gate in gates:
        around = [r for r in rings if r.encloses(gate)]
        named = [r for r in around if r.name]
        tied = [r for r in named if r.net == gate.nets.get("B")]
        if not around:
            outside.append(gate)
        elif not named:
            unlabelled.append(gate)
        elif not tied:
            loose.append(named)
        else:
            gate.rings = frozenset(r.index for r in around)
            used.update(r.index for r in tied)
    faults = []
    if outside:
        faults.append(f"{GUARD_MISSING}: no closed {kind} ring encloses every gate")
    if unlabelled or not any(r.name for r in rings):
        faults.append(f"{GUARD_MISSING}: the {kind} ring carries no pin label")
    if loose:
        names = ", ".join(sorted({r.name for named in loose for r in named}))
        faults.append(f"{GUARD_MISSING}: {len(loose)} gates have a bulk other than the ring's net {names}")
    return faults, [r for r in rings if r.index in used] if gates else [r for r in rings if r.name]


def check_layout(gds, declaration=None):
    """Check one primitive's layout, flat or placed as instances, for its guard rings and its dummies."""
    layout, top = read_layout(gds)
    declaration = declaration or read_declaration(gds)
    return check_cell(layout, top, declaration)


def check_block(gds):
    """Check every primitive placed in a block's top cell against the declaration written for its cell.

    The parameters beside the block hold a [cells.NAME] table for each placed cell. A placed cell
    with no table, or a table whose cell is not placed, fails the check, as does a top cell that
    draws devices of its own. One report a cell, in the order of the names.
    """
    path = Path(gds).with_suffix(".toml")
    cells = read_table(path).get("cells")
    if not isinstance(cells, dict) or not cells:
        raise CheckError(f"{path.name}: declares no placed cells")
    layout, top = read_layout(gds)
    placed = {layout.cell(index).name for index in top.each_child_cell()}
    unlisted, absent = sorted(placed - set(cells)), sorted(set(cells) - placed)
    if unlisted:
        raise CheckError(f"{path.name}: no declaration for the placed cells {', '.join(unlisted)}")
    if absent:
        raise CheckError(f"{path.name}: declares cells that {top.name} does not place: {', '.join(absent)}")
    reports = []
    for name in sorted(cells):
        declaration = declaration_from(cells[name], f"{path.name} [cells.{name}]")
        # each cell from a fresh read, because the extraction flattens the cell that it reads
        copy, _ = read_layout(gds)
        reports.append(check_cell(copy, copy.cell(name), declaration))
    own = Report(top.name)
    poly = kdb.Region(top.shapes(layout.layer(*sky130.layers()["poly"])))
    own.add(poly.is_empty(), "the top cell draws no poly of its own" if poly.is_empty()
            else f"the top cell draws {poly.count()} poly shapes of its own, which no declaration covers")
    reports.append(own)
    return reports


def check_cell(layout, top, declaration):
    """Check one cell of a layout, read through its hierarchy, against its declaration."""
    extraction = Extraction(layout, top)
    report = Report(top.name)
    gates = extraction.devices()
    if mim.holds_mim(layout, top):
        mim.check_mim(layout, top, declaration, report)
    if declaration.guard == (NO_GUARD,):
        return mim.no_ring(report, gates)

    wrong = [g for g in gates if g.guard not in declaration.guard]
    if wrong:
        kinds = " or ".join(RING_TAP[guard] for guard in declaration.guard)
        report.add(False, f"{GUARD_MISSING}: {len(wrong)} {wrong[0].kind} gates need another ring than a {kinds} ring")

    # judge each declared ring type on the gates of its polarity
    passed = []
    for guard in declaration.guard:
        own = [g for g in gates if g.guard == guard]
        faults, rings = guard_faults(extraction, guard, own)
        for message in faults:
            report.add(False, message)
        if not faults:
            passed.append((guard, own, rings))
    if not report.ok:
        return report
    for guard, own, rings in passed:
        kind = RING_TAP[guard]
        names = ", ".join(sorted({r.name for r in rings}))
        if len(rings) == 1:
            report.add(True, f"a closed {kind} ring on net {names} encloses all {len(own)} gates")
        else:
            report.add(True, f"{len(rings)} closed {kind} rings on nets {names} enclose all {len(own)} gates")

    # count dummies row by row against each row's own bulk
    counted = [(row, *count_dummies(row)) for row in rows_of(gates)]
    places = [where_is(row, across, len(declaration.guard) > 1) for row, *_, across in counted]
    for (row, left, right, active, _), where in zip(counted, places):
        if places.count(where) > 1:
            where += f" from {row.axis} = {row.gates[0].place()[0]:g} um"
        bulk = extraction.net_name(row.bulk)
        if not active:
            report.add(False, f"{DUMMY_MISSING}: {where} holds no active gate")
            continue
        for end, count in zip(ENDS[row.axis], (left, right)):
            if count < declaration.dummies:
                report.add(False, f"{DUMMY_MISSING}: {where}, {end} end holds {count} of {declaration.dummies} dummies")
            elif count > declaration.dummies:
                report.add(False, f"dummy count: {where}, {end} end holds {count} dummies, {declaration.dummies} declared")
        if left == declaration.dummies and right == declaration.dummies:
            report.add(True, f"{where}: {left} dummies at each end tied to {bulk}")
    return report
