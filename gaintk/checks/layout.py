# Guard ring and dummy check

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from gaintk.checks import mim
from gaintk.pdk import sky130

GUARD_MISSING = "guard ring missing"
DUMMY_MISSING = "dummy missing"
RING_TAP = {"psub": "p-tap", "nwell": "n-tap"}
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


@dataclass
class Declaration:
    guard: str
    dummies: int


def read_declaration(gds):
    """Read the declared ring type and dummies from the parameters written beside the layout."""
    path = Path(gds).with_suffix(".toml")
    if not path.is_file():
        raise CheckError(f"{path.name}: declared parameters are missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path.name}: unreadable ({error})") from None
    if "guard" in table:
        guard = table["guard"]
    elif table.get("dev") in sky130.DEVICES:
        guard = sky130.DEVICES[table["dev"]].bulk
    else:
        raise CheckError(f"{path.name}: declares neither a guard ring nor a known device")
    if guard not in RING_TAP and guard != NO_GUARD:
        raise CheckError(f"{path.name}: unknown guard ring type {guard!r}")
    dummies = table.get("dummies", 0)
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise CheckError(f"{path.name}: dummies must be a count, not {dummies!r}")
    return Declaration(guard, dummies)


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


class Extraction:
    """Devices and nets of a layout from KLayout's device extraction."""

    def __init__(self, layout, top):
        numbers = sky130.layers()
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
        self.layers = {"nwell": nwell, "psub": psub}

        # recognise devices
        pdiff, ndiff = diff & psdm, diff & nsdm
        gate_n, gate_p = poly & ndiff, poly & pdiff
        nsd, psd = ndiff - gate_n, pdiff - gate_p
        self.ptap = (tap & psdm) - nwell
        self.ntap = (tap & nsdm) & nwell
        self.gates = gate_n + gate_p
        l2n.register(self.ptap, "ptap")
        l2n.register(self.ntap, "ntap")
        l2n.register(nsd, "nsd")
        l2n.register(psd, "psd")
        l2n.register(gate_n, "gate_n")
        l2n.register(gate_p, "gate_p")
        l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("NMOS"),
                            {"SD": nsd, "G": gate_n, "P": poly, "W": psub})
        l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("PMOS"),
                            {"SD": psd, "G": gate_p, "P": poly, "W": nwell})

        # connect layers and labels
        for lower, upper in ((nsd, licon), (psd, licon), (poly, licon), (self.ptap, licon),
                             (self.ntap, licon), (licon, li), (li, mcon), (mcon, met1),
                             (met1, via), (via, met2), (self.ntap, nwell), (self.ptap, psub)):
            l2n.connect(lower, upper)
        for layer in (nwell, psub, diff, poly, li, met1, met2, nsd, psd, self.ptap, self.ntap, licon, mcon, via):
            l2n.connect(layer)
        for metal, label in labels.items():
            l2n.connect({"li": li, "met1": met1, "met2": met2}[metal], label)
        l2n.extract_netlist()
        self.netlist = l2n.netlist()
        self.circuit = self.netlist.circuit_by_name(top.name)

    def devices(self):
        result = []
        for device in self.circuit.each_device():
            klass = device.device_class()
            nets = {}
            for terminal in klass.terminal_definitions():
                net = device.net_for_terminal(terminal.id())
                nets[terminal.name] = net.cluster_id if net else None
            centre = device.trans.disp
            result.append(Gate(klass.name, nets, centre.x, centre.y, device.parameter("W"), device.parameter("L")))
        return result

    def ring_net(self, polygon, tap):
        """The net of a ring polygon, probed at the centroid of one of its convex pieces."""
        piece = polygon.decompose_trapezoids()[0]
        points = list(piece.each_point())
        x = sum(p.x for p in points) / len(points)
        y = sum(p.y for p in points) / len(points)
        return self.l2n.probe_net(tap, kdb.DPoint(x * 0.001, y * 0.001))


@dataclass
class Gate:
    kind: str
    nets: dict
    x: float
    y: float
    w: float
    l: float

    def tied_to(self, net):
        return all(self.nets.get(t) == net for t in ("S", "G", "D"))

    def size(self):
        return round(self.w, 3), round(self.l, 3)


def find_ring(extraction, guard):
    """Return (net, polygon) of a closed tap ring of the guard type around every gate, or None."""
    tap = extraction.ptap if guard == "psub" else extraction.ntap
    for polygon in tap.merged().each():
        for h in range(polygon.holes()):
            hole = kdb.Region(kdb.Polygon([p for p in polygon.each_point_hole(h)]))
            if (extraction.gates - hole).is_empty():
                return extraction.ring_net(polygon, tap), polygon
    return None


def rows_of(gates):
    """Group gates whose channels overlap in y into rows, each sorted left to right."""
    rows = []
    for gate in sorted(gates, key=lambda g: g.y - g.w / 2):
        if rows and gate.y - gate.w / 2 < max(g.y + g.w / 2 for g in rows[-1]):
            rows[-1].append(gate)
        else:
            rows.append([gate])
    return [sorted(row, key=lambda g: g.x) for row in rows]


def count_dummies(gates, bulk):
    """Count the dummies at each end of each row: gates tied to the bulk and sized as the row's active gates."""
    counts = []
    for row in rows_of(gates):
        active = [g for g in row if not g.tied_to(bulk)]
        sizes = [g.size() for g in active]
        size = max(sorted(set(sizes)), key=sizes.count) if sizes else None

        def dummy(gate):
            return gate.tied_to(bulk) and gate.size() == size

        left = next((i for i, g in enumerate(row) if not dummy(g)), len(row))
        right = next((i for i, g in enumerate(reversed(row)) if not dummy(g)), len(row))
        y = sum(g.y for g in active or row) / len(active or row)
        counts.append((round(y, 3), left, right, len(active)))
    return counts


def check_layout(gds, declaration=None):
    """Check one primitive's layout for its guard ring and its dummies."""
    layout, top = read_layout(gds)
    declaration = declaration or read_declaration(gds)
    extraction = Extraction(layout, top)
    report = Report(top.name)
    gates = extraction.devices()
    if mim.holds_mim(layout):
        mim.check_mim(layout, top, declaration, report)
    if declaration.guard == NO_GUARD:
        return mim.no_ring(report, gates)
    kind = RING_TAP[declaration.guard]

    wrong = [g for g in gates if (g.kind == "NMOS") != (declaration.guard == "psub")]
    if wrong:
        report.add(False, f"{GUARD_MISSING}: {len(wrong)} {wrong[0].kind} gates need another ring than a {kind} ring")

    found = find_ring(extraction, declaration.guard)
    if found is None:
        report.add(False, f"{GUARD_MISSING}: no closed {kind} ring encloses every gate")
        return report
    net, _ = found
    if net is None or not net.name:
        report.add(False, f"{GUARD_MISSING}: the {kind} ring carries no pin label")
        return report
    loose = [g for g in gates if g.nets.get("B") != net.cluster_id]
    if loose:
        report.add(False, f"{GUARD_MISSING}: {len(loose)} gates have a bulk other than the ring's net {net.name}")
        return report
    report.add(True, f"a closed {kind} ring on net {net.name} encloses all {len(gates)} gates")

    for y, left, right, active in count_dummies(gates, net.cluster_id):
        where = f"row at y = {y:g} um"
        if not active:
            report.add(False, f"{DUMMY_MISSING}: {where} holds no active gate")
            continue
        for end, count in (("left", left), ("right", right)):
            if count < declaration.dummies:
                report.add(False, f"{DUMMY_MISSING}: {where}, {end} end holds {count} of {declaration.dummies} dummies")
            elif count > declaration.dummies:
                report.add(False, f"dummy count: {where}, {end} end holds {count} dummies, {declaration.dummies} declared")
        if left == declaration.dummies and right == declaration.dummies:
            report.add(True, f"{where}: {left} dummies at each end tied to {net.name}")
    return report
