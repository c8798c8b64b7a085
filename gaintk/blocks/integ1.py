# First integrator

import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2
import klayout.db as kdb

from gaintk.layout import Box, Canvas, router
from gaintk.pdk import sky130
from gaintk.prim import CapArray, DiffPair, Mirror, Switch, Transistor
from gaintk.prim.base import to_toml

PINS = ("VDD", "VSS", "IBIAS", "VCM", "VREFP", "VREFN", "INP", "INN", "OUTP", "OUTN",
        "SUMP", "SUMN", "TOPP", "TOPN", "BOTP", "BOTN", "EN", "ENB", "PRE", "HOLD", "HOLDB",
        "P1", "P1B", "P1D", "P1DB", "P2", "P2B", "DP", "DPB", "DN", "DNB", "GCP1", "GCP2", "GCN1", "GCN2")

DESIGN = Path(__file__).resolve().parents[2] / "designs" / "integ1" / "design.toml"
TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("gaintk.blocks", "templates"),
    undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)


class DesignError(ValueError):
    pass


def load(path=DESIGN):
    """Read a design point, naming the file in any error."""
    path = Path(path)
    try:
        design = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: {error}") from error
    missing = [s for s in ("pair", "tail", "src", "pcas", "ncas", "sink", "bias", "cmfb", "switches", "caps",
                           "sequencer", "boost_p", "boost_n")
               if s not in design]
    if missing:
        raise DesignError(f"{path}: no section {', '.join(missing)}")
    return design


def primitives(design):
    """The primitives of the block, each named integ1_NAME."""
    d = design
    sw = d["switches"]
    if sw["top_fingers"] % 2:
        raise DesignError(f"switches.top_fingers is {sw['top_fingers']}, and the summing nodes' dummies "
                          "need half of it")
    bp, bn = d["boost_p"], d["boost_n"]
    return [
        DiffPair(dev=d["pair"]["dev"], w=d["pair"]["w"], l=d["pair"]["l"], fingers=d["pair"]["fingers"],
                 pattern="ABBA", dummies=2, name="integ1_pair"),
        Mirror(dev=d["tail"]["dev"], w=d["tail"]["w"], l=d["tail"]["l"],
               ratio=f"1:{d['tail']['units']}", dummies=1, name="integ1_tail"),
        Mirror(dev=d["src"]["dev"], w=d["src"]["w"], l=d["src"]["l"],
               ratio=f"{d['src']['units']}:{d['src']['units']}", dummies=1, name="integ1_src"),
        Mirror(dev=d["sink"]["dev"], w=d["sink"]["w"], l=d["sink"]["l"],
               ratio=f"{d['sink']['units']}:{d['sink']['units']}", dummies=1, name="integ1_sink"),
        Switch(kind="tgate", ndev="nfet_01v8_lvt", wn=sw["top_w"], ln=sw["top_l"], pdev="pfet_01v8_lvt",
               wp=sw["top_wp"], lp=sw["top_lp"], fingers=sw["top_fingers"], dummies=1, name="integ1_sw_top"),
        Switch(kind="tgate", ndev="nfet_01v8_lvt", wn=sw["top_w"], ln=sw["top_l"], pdev="pfet_01v8_lvt",
               wp=sw["top_wp"], lp=sw["top_lp"], fingers=sw["top_fingers"] // 2, dummies=1,
               name="integ1_sw_top_dummy"),
        Switch(kind="nmos", ndev="nfet_01v8_lvt", wn=sw["pre_w"], ln=0.15, fingers=sw["pre_fingers"], dummies=1,
               name="integ1_sw_pre"),
        Switch(kind="tgate", ndev="nfet_01v8_lvt", wn=sw["bot_wn"], ln=sw["bot_ln"], pdev="pfet_01v8_lvt",
               wp=sw["bot_wp"], lp=sw["bot_lp"], fingers=sw["bot_fingers"], dummies=1, name="integ1_sw_bot"),
        Switch(kind="tgate", ndev="nfet_01v8_lvt", wn=0.42, ln=0.15, pdev="pfet_01v8_lvt", wp=0.84, lp=0.35,
               fingers=1, dummies=1, name="integ1_sw_cm"),
        Switch(kind="nmos", ndev="nfet_01v8", wn=1.0, ln=0.15, fingers=1, dummies=1, name="integ1_sw_en"),
        Switch(kind="pmos", pdev="pfet_01v8", wp=2.0, lp=0.15, fingers=1, dummies=1, name="integ1_sw_enp"),
        Switch(kind="nmos", ndev="nfet_01v8_lvt", wn=1.0, ln=0.15, fingers=1, dummies=1, name="integ1_sw_hold"),
        Switch(kind="nmos", ndev="nfet_01v8_lvt", wn=1.0, ln=0.15, fingers=4, dummies=1, name="integ1_sw_out"),
        Switch(kind="nmos", ndev="nfet_01v8_lvt", wn=1.0, ln=0.15, fingers=8, dummies=1, name="integ1_sw_sum"),
        Switch(kind="nmos", ndev="nfet_01v8_lvt", wn=sw["fast_w"], ln=0.15, fingers=1, dummies=1,
               name="integ1_sw_fast"),
        DiffPair(dev=bp["pair_dev"], w=bp["pair_w"], l=bp["pair_l"], fingers=bp["pair_fingers"],
                 pattern="ABBA", dummies=2, name="integ1_bstp_pair"),
        Mirror(dev=d["src"]["dev"], w=d["src"]["w"], l=d["src"]["l"],
               ratio=f"{bp['src_units']}:{bp['src_units']}", dummies=1, name="integ1_bstp_src"),
        Mirror(dev=d["sink"]["dev"], w=bp["mirror_w"], l=bp["mirror_l"],
               ratio=f"{bp['mirror_units']}:{bp['mirror_units']}", dummies=1, name="integ1_bstp_mirror"),
        DiffPair(dev=bn["pair_dev"], w=bn["pair_w"], l=bn["pair_l"], fingers=bn["pair_fingers"],
                 pattern="ABBA", dummies=2, name="integ1_bstn_pair"),
        Mirror(dev=d["tail"]["dev"], w=d["tail"]["w"], l=d["tail"]["l"],
               ratio=f"{bn['sink_units']}:{bn['sink_units']}", dummies=1, name="integ1_bstn_sink"),
        Mirror(dev=d["src"]["dev"], w=bn["mirror_w"], l=bn["mirror_l"],
               ratio=f"{bn['mirror_units']}:{bn['mirror_units']}", dummies=1, name="integ1_bstn_mirror"),
        Switch(kind="nmos", ndev="nfet_01v8", wn=bp["switch_w"], ln=0.15, fingers=bp["switch_fingers"], dummies=1,
               name="integ1_sw_bst"),
        Switch(kind="pmos", pdev="pfet_01v8", wp=bn["switch_w"], lp=0.15, fingers=bn["switch_fingers"], dummies=1,
               name="integ1_sw_bstp"),
        # the N half's groups run out on the right, so that the two halves' routes mirror each other
        CapArray(dev="cap_mim_m3_1", unit_pf=d["caps"]["unit_pf"], groups=(1, 4, 1, 4), centroid=True,
                 name="integ1_caps", right=(2, 3), shields="top"),
    ]


def write_netlist(folder, design_path=DESIGN, source="designs/integ1/design.toml"):
    """Render the schematic from a design point into folder/integ1.spice, whole or not at all."""
    text = netlist(load(design_path), source)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    staging = folder / ".integ1.spice"
    staging.write_text(text)
    staging.replace(folder / "integ1.spice")
    return folder / "integ1.spice"


def netlist(design, source="designs/integ1/design.toml"):
    """The block's schematic: the primitives' subcircuits, then integ1 itself."""
    cells = "\n".join(cell.netlist() for cell in primitives(design))
    cmfb = dict(design["cmfb"])
    for name in ("cc", "cs", "fast"):
        cmfb[f"{name}_side"] = f"{sky130.mim_side(cmfb[name + '_pf']):.2f}"
    caps = dict(design["caps"], bottom_side=f"{sky130.mim_side(design['caps']['bottom_pf']):.2f}")
    context = {**design, "cmfb": cmfb, "caps": caps}
    return TEMPLATES.get_template("integ1.spice.j2").render(
        cells=cells, ports=" ".join(PINS), d=context, source=source)


# ---------------------------------------------------------------------------------------------
# Layout: the schematic's instances, each drawn by a primitive, placed, routed and pinned

MIM_ARRAYS = (
    # (instance, cell, schematic instances in group order, unit from the design, shield net, buses
    # run out towards the axis); each half has its own array, and the N half's is placed as the
    # mirror image of the P half's
    ("XCAP_CP", "integ1_cc", ("XCC1",), ("cmfb", "cc_pf"), "VSS", True),
    ("XCAP_CN", "integ1_cc", ("XCC2",), ("cmfb", "cc_pf"), "VSS", True),
    ("XCAP_SP", "integ1_cs", ("XCSAP", "XCSBP"), ("cmfb", "cs_pf"), "VSS", False),
    ("XCAP_SN", "integ1_cs", ("XCSAN", "XCSBN"), ("cmfb", "cs_pf"), "VSS", False),
    ("XCAP_FP", "integ1_cf", ("XCFAP", "XCFBP"), ("cmfb", "fast_pf"), "VSS", False),
    ("XCAP_FN", "integ1_cf", ("XCFAN", "XCFBN"), ("cmfb", "fast_pf"), "VSS", False),
    ("XCAP_BP", "integ1_cb", ("XCBP",), ("caps", "bottom_pf"), "VSS", True),
    ("XCAP_BN", "integ1_cb", ("XCBN",), ("caps", "bottom_pf"), "VSS", True),
)


def subcircuits(text):
    """Subcircuits of a rendered netlist: name -> (ports, instance lines)."""
    cells, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "Xx":
            cells[current][1].append(words)
    return cells


def flat_instances(text, top="integ1"):
    """The top cell's instances with the boosters opened: (name, nets, cell, parameters)."""
    cells = subcircuits(text)
    if top not in cells:
        raise DesignError(f"the netlist holds no subcircuit {top}")
    opened = ("integ1_bstp", "integ1_bstn")

    def split(words):
        nets = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        return words[0], nets[:-1], nets[-1], params

    flat = []
    for words in cells[top][1]:
        name, nets, cell, params = split(words)
        if cell in opened:
            ports, lines = cells[cell]
            outer = dict(zip(ports, nets))
            for inner in lines:
                iname, inets, icell, iparams = split(inner)
                flat.append((f"{name}.{iname}", [outer.get(n, f"{name}.{n}") for n in inets], icell, iparams))
        else:
            flat.append((name, nets, cell, params))
    return flat


@dataclass
class Pin:
    """A connection point of a drawn cell, in the cell's own coordinates."""

    name: str
    layer: str
    box: Box


@dataclass
class Cell:
    name: str
    canvas: Canvas
    ports: tuple
    pins: list              # Pin
    kind: str               # "mos" or "mim"
    primitive: object = None

    @property
    def bbox(self):
        b = self.canvas.cell.bbox()
        return Box(b.left, b.bottom, b.right, b.top)


def drawn_pins(canvas):
    """Labelled met1, met2 and met3 pins of a drawn cell, and its unlabelled met2 bulk shields."""
    layout, cell = canvas.layout, canvas.cell
    pins, labels = [], []
    for metal in ("met1", "met2", "met3"):
        texts = [(s.text.string, s.text.x, s.text.y)
                 for s in cell.shapes(canvas.layer(f"{metal}.label")).each() if s.is_text()]
        labels += [(metal, *t) for t in texts]
        for shape in cell.shapes(canvas.layer(f"{metal}.pin")).each():
            b = shape.box
            for text, x, y in texts:
                if b.left <= x <= b.right and b.bottom <= y <= b.top:
                    pins.append(Pin(text, metal, Box(b.left, b.bottom, b.right, b.top)))
                    break
    pin_boxes = {(p.layer, p.box) for p in pins}
    rings = [(text, x) for metal, text, x, _ in labels if metal == "met1"]
    for shape in cell.shapes(canvas.layer("met2")).each():
        b = shape.box
        box = Box(b.left, b.bottom, b.right, b.top)
        if ("met2", box) in pin_boxes or not rings:
            continue
        inside = [text for text, x in rings if b.left <= x <= b.right]
        if len(inside) == 1:
            pins.append(Pin(inside[0], "met2", box))
    return pins


def transistor_for(cell, params):
    """The Transistor cell that draws one device of the schematic."""
    dev = cell.removeprefix("sky130_fd_pr__")
    w, l, m = float(params["w"]), float(params["l"]), int(params["m"])
    text = f"{w:g}_{l:g}_{m}".replace(".", "p")
    return Transistor(dev=dev, w=w, l=l, fingers=m, dummies=1, name=f"integ1_{dev.replace('_01v8', '')}_{text}")


def layout_instances(design, text=None):
    """Every device of the schematic as (instance, primitive, {port: net}), the MIMs in their arrays."""
    text = text or netlist(design)
    prims = {p.name: p for p in primitives(design)}
    flat = flat_instances(text)
    mims = {name: nets for name, nets, cell, _ in flat if cell == "sky130_fd_pr__cap_mim_m3_1"}
    placed = []
    for name, nets, cell, params in flat:
        if cell in prims:
            prim = prims[cell]
            if len(prim.ports) != len(nets):
                raise DesignError(f"{name}: {len(nets)} nets for the {len(prim.ports)} ports of {cell}")
            placed.append((name, prim, dict(zip(prim.ports, nets))))
        elif cell.startswith("sky130_fd_pr__") and "fet" in cell:
            prim = transistor_for(cell, params)
            placed.append((name, prim, dict(zip(prim.ports, nets))))
        elif cell != "sky130_fd_pr__cap_mim_m3_1":
            raise DesignError(f"{name}: no primitive draws {cell}")
    for instance, array, members, (section, key), shield, inward in MIM_ARRAYS:
        missing = [m for m in members if m not in mims]
        if missing:
            raise DesignError(f"{instance}: the schematic holds no {', '.join(missing)}")
        prim = CapArray(dev="cap_mim_m3_1", unit_pf=design[section][key], groups=(1,) * len(members),
                        centroid=True, name=array, shields="top",
                        right=tuple(range(len(members))) if inward else ())
        nets = {"SH": shield}
        for index, member in enumerate(members):
            nets[f"TOP{index}"], nets[f"BOT{index}"] = mims.pop(member)
        placed.append((instance, prim, nets))
    if mims:
        raise DesignError(f"no array draws {', '.join(sorted(mims))}")
    return placed


# Floorplan, bottom tier first. A tier holds the instances that sit on the block's axis, side by
# side about it, and then pairs placed outward from them: the first of a pair left of the axis
# as drawn, the second mirrored to the right, so that the two halves of the differential path
# are mirror images. The summing nodes' switches sit over the capacitor array and under the
# input pair; the common-mode feedback and its capacitors sit on top.
FLOORPLAN = (
    (("XCAPS",), (("XCAP_BP", "XCAP_BN"),)),
    ((), (("XTSP", "XTSN"), ("XDTP", "XDTN"), ("XHP", "XHN"), ("XTVP", "XTVN"), ("XBIP", "XBIN"),
          ("XBRPP", "XBRNN"), ("XBRNP", "XBRPN"), ("XPRP", "XPRN"))),
    (("XPAIR",), (("XCN1", "XCN2"), ("XCP1", "XCP2"), ("XBP1B.XPAIR", "XBP2B.XPAIR"),
                  ("XBN1B.XPAIR", "XBN2B.XPAIR"), ("XBP1B.XSRC", "XBP2B.XSRC"),
                  ("XBN1B.XSINK", "XBN2B.XSINK"))),
    (("XSINK",), (("XBP1B.XMIR", "XBP2B.XMIR"), ("XBN1B.XMIR", "XBN2B.XMIR"), ("XBP1B.XTAIL", "XBP2B.XTAIL"),
                  ("XBP1B.XCA", "XBP2B.XCA"), ("XBP1B.XCB", "XBP2B.XCB"), ("XBP1B.XNA", "XBP2B.XNA"),
                  ("XBP1B.XNB", "XBP2B.XNB"))),
    (("XSRC",), (("XBN1B.XCA", "XBN2B.XCA"), ("XBN1B.XCB", "XBN2B.XCB"), ("XBN1B.XPA", "XBN2B.XPA"),
                 ("XBN1B.XPB", "XBN2B.XPB"), ("XBN1B.XTAIL", "XBN2B.XTAIL"), ("XBP1B.XTEN", "XBP2B.XTEN"),
                 ("XBP1B.XMEN", "XBP2B.XMEN"), ("XBP1B.XOFF", "XBP2B.XOFF"), ("XBN1B.XTEN", "XBN2B.XTEN"),
                 ("XBN1B.XMEN", "XBN2B.XMEN"), ("XBN1B.XOFF", "XBN2B.XOFF"))),
    (("XTAIL",), (("XBN1", "XBN2"), ("XBP1", "XBP3"), ("XBP1C", "XBP2"), ("XBN3", "XR4C"), ("XBP4", "XR4"),
                  ("XENP4", "XENP3"), ("XENN1", "XENN2"), ("XPRC", None), ("XCAP_CP", "XCAP_CN"))),
    ((), (("XSAP1", "XSAN1"), ("XSAP2", "XSAN2"), ("XSAP3", "XSAN3"), ("XSAP4", "XSAN4"),
          ("XSBP1", "XSBN1"), ("XSBP2", "XSBN2"), ("XSBP3", "XSBN3"), ("XSBP4", "XSBN4"),
          ("XFAP5", "XFAN5"), ("XFAP6", "XFAN6"), ("XFAP7", "XFAN7"), ("XFAP8", "XFAN8"),
          ("XFBP5", "XFBN5"), ("XFBP6", "XFBN6"), ("XFBP7", "XFBN7"), ("XFBP8", "XFBN8"))),
    ((), (("XCAP_FP", "XCAP_FN"), ("XFAP1", "XFAN1"), ("XFAP2", "XFAN2"), ("XFAP3", "XFAN3"), ("XFAP4", "XFAN4"),
                ("XFBP1", "XFBN1"), ("XFBP2", "XFBN2"), ("XFBP3", "XFBN3"), ("XFBP4", "XFBN4"))),
    ((), (("XCAP_SP", "XCAP_SN"), ("XDPR", "XDR4"))),
)

BULK_PINS = ("B", "BN", "BP")
GAP_X_NM = 4200          # between neighbours in a tier, for met2 columns
GAP_Y_NM = 12000         # between tiers, for met3 rows
MIM_GAP_NM = 15000       # beside a capacitor array, where its buses run out and leave
MARGIN_NM = 15000         # around the placed instances, for the pins and the routes around them
PIN_LENGTH_NM = 2000
EXTENSION_NM = 3000      # a capacitor array's bus past its own run-out, where the route lands
LANDING_NM = 1200        # from the run-out's end to the first landing column


@dataclass
class Placed:
    name: str
    cell: Cell
    nets: dict
    x: int
    y: int
    mirror: bool

    def box(self, box):
        """A box of the cell in the block's coordinates."""
        if self.mirror:
            return Box(self.x - box.x1, self.y + box.y0, self.x - box.x0, self.y + box.y1)
        return Box(self.x + box.x0, self.y + box.y0, self.x + box.x1, self.y + box.y1)

    @property
    def bbox(self):
        return self.box(self.cell.bbox)


def snap(value, step=5):
    return value - value % step


def gap(cell):
    """Room beside a cell: a capacitor array's buses run out at its sides and leave there."""
    return MIM_GAP_NM if cell.kind == "mim" else GAP_X_NM


def place(cells, instances):
    """Positions of every instance from the floorplan: {name: Placed}."""
    listed = [n for centre, pairs in FLOORPLAN for n in (*centre, *[m for p in pairs for m in p]) if n]
    known = {name for name, _, _ in instances}
    missing, unknown = sorted(known - set(listed)), sorted(set(listed) - known)
    if missing or unknown or len(listed) != len(set(listed)):
        raise DesignError(f"the floorplan misses {missing}, names unknown {unknown}, or lists one twice")
    by_name = {name: (prim, nets) for name, prim, nets in instances}
    placed, y = {}, 0
    for centre, pairs in FLOORPLAN:
        members = list(centre) + [m for p in pairs for m in p if m]
        height = max(cells[by_name[m][0].name].bbox.height for m in members)
        widths = [cells[by_name[m][0].name].bbox.width for m in centre]
        x = -snap((sum(widths) + GAP_X_NM * max(0, len(widths) - 1)) // 2)
        for name, width in zip(centre, widths):
            cell = cells[by_name[name][0].name]
            placed[name] = Placed(name, cell, by_name[name][1], x - cell.bbox.x0, y - cell.bbox.y0, False)
            x += width + gap(cell)
        offset = x if centre else GAP_X_NM // 2
        for left, right in pairs:
            width = max(cells[by_name[m][0].name].bbox.width for m in (left, right) if m)
            for name, mirror in ((left, False), (right, True)):
                if not name:
                    continue
                cell = cells[by_name[name][0].name]
                if mirror:
                    # the cell's left edge lands at +offset
                    placed[name] = Placed(name, cell, by_name[name][1], offset + cell.bbox.x1, y - cell.bbox.y0, True)
                else:
                    placed[name] = Placed(name, cell, by_name[name][1], -offset - cell.bbox.x1, y - cell.bbox.y0, False)
            offset += width + max(gap(cells[by_name[m][0].name]) for m in (left, right) if m)
        y += height + GAP_Y_NM
    return placed


# Ports. The inputs and outputs of the P half sit on the left edge and those of the N half on the
# right edge at the same rows, each pair at the row nearest its own cells that is clear of the
# supply straps; the common ones sit along the top edge about the axis. The nodes that are ports
# only to be probed (the summing nodes, the plates and the cascode gates) carry their label on
# their own route inside the block, so that no wire runs out to the edge to load them.
LEFT_PORTS = ("INP", "OUTP")
RIGHT_PORTS = ("INN", "OUTN")
PROBE_PORTS = ("SUMP", "SUMN", "TOPP", "TOPN", "BOTP", "BOTN", "GCP1", "GCP2", "GCN1", "GCN2")
PORT_SPACING = 6         # rows between two side ports
STRAP_CLEARANCE = 4      # rows between a side port and a strap's middle row
TOP_PORTS = ("VREFP", "DP", "DPB", "DN", "DNB", "P1D", "P1DB", "P1", "P1B", "P2", "P2B", "VCM", "IBIAS",
             "EN", "ENB", "PRE", "HOLD", "HOLDB", "VREFN")
# Nets in routing order: the shielded nets first, then the rest of the signal path and the
# CMFB's other plates, the supplies, the other nets and the clocks last, each with its
# complement. Each P net is routed and its N net mirrored. FBBP leads the CMFB's other plates and
# HOLD the clocks, because either routed later found no way through and cost a second pass.
SYMMETRIC = (("SUMP", "SUMN"), ("TOPP", "TOPN"),
             ("CTAP", "CTAN"), ("CTBP", "CTBN"), ("FTAP", "FTAN"), ("FTBP", "FTBN"), ("FTRAP", "FTRAN"),
             ("FTRBP", "FTRBN"),
             ("BOTP", "BOTN"), ("INP", "INN"), ("OUTP", "OUTN"),
             ("FOLDP", "FOLDN"), ("SINKP", "SINKN"), ("GCP1", "GCP2"), ("GCN1", "GCN2"),
             ("FBBP", "FBBN"), ("CBAP", "CBAN"), ("CBBP", "CBBN"), ("FBAP", "FBAN"), ("FBRAP", "FBRAN"),
             ("FBRBP", "FBRBN"))
# Each complement is routed right after its phase, along it wherever the grid leaves room, so that
# the two couple onto a neighbour alike and their swings cancel there.
CLOCKS = (("HOLD", "HOLDB"), ("P1", "P1B"), ("P1D", "P1DB"), ("P2", "P2B"), ("DP", "DPB"), ("DN", "DNB"),
          ("EN", "ENB"))


def mos_terminals(grid, placed):
    """Each met2 track of a primitive with its escape: a via2 on the track and met3 straight out of the
    cell to the first row where met2 is free, tracks below the devices down and those above up.

    The escapes of one cell take columns two apart, so that each keeps its spacing, and are kept for
    their nets before any net is routed, so that no route can close a track in.
    """
    bbox = placed.bbox
    reach = router.M2_END + sky130.rule("m2.2") + router.PITCH_Y
    below_row = grid.row_of(bbox.y0 - reach)
    above_row = grid.row_of(bbox.y1 + reach) + 1
    half = router.VIA // 2 + sky130.rule("via2.5")
    # a track runs on in the top cell as far as its ring's bulk shields, so that a short one has room
    # for its escape; tracks side by side at one height (a transmission gate's two gates) keep apart
    shields = [placed.box(p.box) for p in placed.cell.pins if p.layer == "met2" and p.name in BULK_PINS]
    tracks = []
    for pin in placed.cell.pins:
        if pin.layer != "met2":
            continue
        box = placed.box(pin.box)
        if pin.name not in BULK_PINS:
            over = [s for s in shields if s.x0 < box.x1 and box.x0 < s.x1]
            if over:
                box = Box(min(s.x0 for s in over), box.y0, max(s.x1 for s in over), box.y1)
        down = box.cy < bbox.cy
        columns = [c for c in range(grid.column_of(box.x0 + half) + 1, grid.column_of(box.x1 - half) + 1)
                   if box.x0 + half <= grid.x(c) <= box.x1 - half]
        tracks.append((pin, box, down, columns))
    taken = []              # (column, y0, y1) of the escapes drawn so far

    # One terminal a pin, because a pin's tracks are joined inside the primitive while two pins of
    # one net (a diode's gate and drain, a source and its bulk) are joined only by the route. The
    # shortest tracks choose first, each the free column nearest its middle, and a mirrored cell
    # chooses as the mirror image of an unmirrored one.
    found = {}
    side = -1 if placed.mirror else 1
    for pin, box, down, columns in sorted(tracks, key=lambda t: (len(t[3]), t[1].cy, side * (t[1].x0 if side > 0 else t[1].x1))):
        net = placed.nets[pin.name]
        middle = grid.column_of(box.cx + router.PITCH_X // 2)
        choice = None
        for way in (down, not down):
            y0, y1 = (grid.y(below_row), box.cy) if way else (box.cy, grid.y(above_row))
            free = [c for c in columns
                    if all(abs(c - t) >= 2 or b1 + 2 * router.M3_HALF < y0 or y1 + 2 * router.M3_HALF < b0
                           for t, b0, b1 in taken)]
            if free:
                choice = (min(free, key=lambda c: (abs(c - middle), side * c)), way, y0, y1)
                break
        if choice is None:
            if (net, pin.name) in found:
                continue    # the pin leaves the cell from another of its tracks
            raise DesignError(f"{placed.name}: no column left for the escape of {pin.name}")
        column, down, y0, y1 = choice
        taken.append((column, y0, y1))
        x, y_track = grid.x(column), box.cy
        row = below_row if down else above_row
        y_end = grid.y(row)
        escape = Box(x - router.M3_HALF, min(y_track, y_end) - router.M3_HALF,
                     x + router.M3_HALF, max(y_track, y_end) + router.M3_HALF)
        via = Box(x - router.VIA // 2, y_track - router.VIA // 2, x + router.VIA // 2, y_track + router.VIA // 2)
        terminal = found.setdefault((net, pin.name), router.Terminal(net, f"{placed.name}.{pin.name}", {}))
        terminal.stubs[(router.MET3, column, row)] = [("met3", escape), ("via2", via)]
        terminal.owned.append(("met2", box))
        terminal.keep += [("met3", escape), ("met2", grid.wire_box(router.MET2, column, row))]
    return list(found.values())


def mim_terminal(grid, placed, pin, net):
    """A capacitor array's bus or shield, run out further from the array and reached on its own metal there.

    The run-out goes from the pin to EXTENSION_NM past the array's edge; the route lands on it at
    least LANDING_NM out from the edge, clear of the array's own metal.
    """
    layer = router.MET2 if pin.layer == "met2" else router.MET3
    half = router.M2_HALF if layer == router.MET2 else router.M3_HALF
    end_half = router.M2_END if layer == router.MET2 else router.M3_HALF
    cell = placed.cell.bbox
    if pin.box.cx > cell.cx:
        edge = cell.x1
        ext = placed.box(Box(pin.box.x1, pin.box.y0, edge + EXTENSION_NM, pin.box.y1))
        landing = placed.box(Box(edge + LANDING_NM, pin.box.y0, edge + EXTENSION_NM - half, pin.box.y1))
    else:
        edge = cell.x0
        ext = placed.box(Box(edge - EXTENSION_NM, pin.box.y0, pin.box.x0, pin.box.y1))
        landing = placed.box(Box(edge - EXTENSION_NM + half, pin.box.y0, edge - LANDING_NM, pin.box.y1))
    lo, hi = landing.x0, landing.x1
    y_bus = ext.cy
    row = grid.row_of(y_bus + router.PITCH_Y // 2)
    y_row = grid.y(row)
    stubs = {}
    for column in range(grid.column_of(lo), grid.column_of(hi) + 2):
        x = grid.x(column)
        if not lo <= x <= hi:
            continue
        stubs[(layer, column, row)] = [(pin.layer, Box(x - half, min(y_bus, y_row) - end_half,
                                                       x + half, max(y_bus, y_row) + end_half))]
    # no other net's met3 runs over a top plate's run-out, so that no input or reference couples
    # onto a summing node there; over the array itself no route runs at all
    keep = [("met3", ext)] if pin.name.startswith("TOP") else []
    return router.Terminal(net, f"{placed.name}.{pin.name}", stubs, owned=[(pin.layer, ext)], keep=keep)


def port_terminal(grid, net, column, row, side):
    """A labelled met3 pin on the block's edge, reached at its inner end."""
    x, y = grid.x(column), grid.y(row)
    h = router.M3_HALF
    if side == "left":
        box = Box(x - PIN_LENGTH_NM, y - h, x + h, y + h)
    elif side == "right":
        box = Box(x - h, y - h, x + PIN_LENGTH_NM, y + h)
    else:
        box = Box(x - h, y - h, x + h, y + PIN_LENGTH_NM)
    return router.Terminal(net, f"pin {net}", {(router.MET3, column, row): [("met3", box)]},
                           owned=[("met3", box)]), box


PASSES = 4
CLOSE_NM = {"met2": sky130.rule("m2.2") // 2, "met3": sky130.rule("m3.2") // 2}


def route_all(base, terminals, all_terminals, order, partners, straps):
    """Route every net in order on a copy of the grid; the router and the failures as (net, message).

    A supply's terminals are each joined to the nearest strap of the supply that a path reaches.
    """
    grid = base.copy()
    route = router.Router(grid)
    route.reserve(all_terminals)
    failures = []
    for net in order:
        ts = terminals.get(net, [])
        try:
            if net in straps:
                for terminal in ts:
                    rows = [n[2] for n in terminal.stubs]
                    middle = sum(rows) / len(rows)
                    nearest = sorted(straps[net], key=lambda strap: (abs(strap.row - middle), strap.row))
                    for strap in nearest[:2]:
                        try:
                            route.connect(net, terminal, strap.nodes(grid))
                            break
                        except router.RouteError as error:
                            missed = error
                    else:
                        raise missed
            elif net == SHIELD:
                route_shield(route, ts, [n for n in SHIELDED if n in route.routes])
            elif net in partners and partners[net] in route.routes:
                route.route_mirrored(net, ts, partners[net], grid.columns - 1)
            elif net in CLOCK_NETS:
                # keep the clocks off the tracks beside the unshielded nodes of the signal path
                avoid = router.beside([path for n in CLEAR if n in route.routes for path in route.routes[n].paths])
                prefer = route.beside(COMPLEMENTS[net]) if COMPLEMENTS.get(net) in route.routes else None
                route.route(net, ts, prefer=prefer, avoid=avoid)
            else:
                route.route(net, ts)
        except router.RouteError as error:
            failures.append((net, str(error)))
    return route, failures


# The shielded nets run first, on tracks that no other net has taken yet: the summing nodes and
# the sampling capacitors' top plates, the CMFB's plates on CMC's side and CMC, and the bias lines.
# VCM follows at once: it takes every free track beside them, met3 two rows from their met3 and
# met2 one column from their met2 (the nearest that the spacing allows), and joins each such
# shield to its own route. A shield that VCM cannot reach is given up, and the block's report
# gives the share of each shielded net's length that has a shield on each side.
SHIELDED = ("SUMP", "SUMN", "TOPP", "TOPN", "CTAP", "CTAN", "CTBP", "CTBN", "FTAP", "FTAN", "FTBP", "FTBN",
            "FTRAP", "FTRAN", "FTRBP", "FTRBN", "CMC", "IBIAS", "VBP1", "VBP2", "VBN2", "PR", "R4", "VCMR")
SHIELD = "VCM"
COMPLEMENTS = {complement: phase for phase, complement in CLOCKS}
CLOCK_NETS = tuple(net for pair in CLOCKS for net in pair)
# unshielded nodes of the signal path, whose load a shield would raise; a clock beside one of
# them kicks the two halves apart
CLEAR = ("OUTP", "OUTN", "FOLDP", "FOLDN", "SINKP", "SINKN", "GCP1", "GCP2", "GCN1", "GCN2", "BOTP", "BOTN")
SHIELD_RUN = 3           # nodes in the shortest shield worth drawing


def shield_runs(grid, routes, shield_id):
    """Runs of free nodes beside the shielded routes: [[node, ...]], each along one row or column."""
    nodes = router.beside([path for r in routes for path in r.paths])
    free = {n for n in nodes if grid.inside(n[1], n[2]) and grid.owner[grid.index(n)] == router.FREE
            and grid.free_for(shield_id, n)}
    runs = []
    for node in sorted(free):
        layer, column, row = node
        before = (layer, column - 1, row) if layer == router.MET3 else (layer, column, row - 1)
        if before in free:
            continue            # not the first node of its run
        run = [node]
        while True:
            _, c, r = run[-1]
            after = (layer, c + 1, r) if layer == router.MET3 else (layer, c, r + 1)
            if after not in free:
                break
            run.append(after)
        if len(run) >= SHIELD_RUN:
            runs.append(run)
    return runs


def route_shield(route, terminals, shielded):
    """Route VCM with the shields beside the routed summing nodes; the shields drawn, by net."""
    grid = route.grid
    shield_id = grid.net_id(SHIELD)
    runs = shield_runs(grid, [route.routes[n] for n in shielded], shield_id)
    for run in runs:
        for node in run:
            grid.take(shield_id, node)
    route.route(SHIELD, terminals)
    own = route.routes[SHIELD]
    for index, run in enumerate(runs):
        tree = sorted({node for path in own.paths for node in path})
        try:
            route.connect(SHIELD, router.Terminal(SHIELD, f"shield {index}", {node: [] for node in run}), tree)
            own.paths.append(run)
        except router.RouteError:
            for node in run:
                grid.owner[grid.index(node)] = router.FREE
    return own


def shield_share(grid, routes, net):
    """The share of a routed net's nodes that have the shield's own metal on both sides."""
    own = routes[net]
    shield_id = grid.nets.index(SHIELD) if SHIELD in grid.nets else None
    nodes = [node for path in own.paths for node in path]
    if not nodes or shield_id is None:
        return 0.0
    shielded = 0
    for layer, column, row in nodes:
        sides = ([(layer, column, row - 2), (layer, column, row + 2)] if layer == router.MET3
                 else [(layer, column - 1, row), (layer, column + 1, row)])
        shielded += all(grid.inside(n[1], n[2]) and grid.owner[grid.index(n)] == shield_id for n in sides)
    return shielded / len(nodes)


# Supplies. Each channel between two tiers holds one met3 strap, VSS and VDD in turn from the
# bottom, so that every tier has a strap of each supply beside it; the VSS straps meet a met2
# spine on the block's left side and the VDD straps one on its right side, where the supply pins
# are. The block draws at most 1.5 mA (the supply_current row); the kit's technology LEF for
# sky130_fd_sc_hd gives met2 2.8 mA/um, met3 6.8 mA/um and via2 0.48 mA a via, so a spine of
# 2.7 um of met2 carries 7.5 mA, a strap of 1.66 um of met3 11 mA, and each crossing holds 20
# via2 or more for 9.6 mA.
SUPPLIES = ("VSS", "VDD")
SPINE_COLUMN = 7        # the VSS spine's middle column from the grid's left edge; VDD's mirrors it
SPINE_HALF = 2          # columns each side of the spine's middle
STRAP_HALF = 1          # rows each side of a strap's middle


@dataclass
class Strap:
    net: str
    row: int
    c0: int
    c1: int

    def nodes(self, grid):
        return [(router.MET3, c, r) for r in range(self.row - STRAP_HALF, self.row + STRAP_HALF + 1)
                for c in range(self.c0, self.c1 + 1)]

    def box(self, grid):
        return Box(grid.x(self.c0) - router.M3_HALF, grid.y(self.row - STRAP_HALF) - router.M3_HALF,
                   grid.x(self.c1) + router.M3_HALF, grid.y(self.row + STRAP_HALF) + router.M3_HALF)


def supply_network(grid, tiers, top_row):
    """The straps, the spines and the via2 at their crossings: ({net: [Strap]}, [(net, layer, Box)])."""
    bounds = [grid.y0] + [y for tier in tiers for y in tier] + [grid.y(top_row)]
    straps, shapes = {net: [] for net in SUPPLIES}, []
    spine_column = {"VSS": SPINE_COLUMN, "VDD": grid.columns - 1 - SPINE_COLUMN}
    c0, c1 = SPINE_COLUMN - SPINE_HALF, grid.columns - 1 - SPINE_COLUMN + SPINE_HALF
    for index in range(len(tiers) + 1):
        lo, hi = bounds[2 * index], bounds[2 * index + 1]
        net = SUPPLIES[index % 2]
        strap = Strap(net, grid.row_of((lo + hi) // 2), c0, c1)
        straps[net].append(strap)
        box = strap.box(grid)
        grid.block(router.MET3, Box(grid.x(c0), grid.y(strap.row - STRAP_HALF), grid.x(c1),
                                    grid.y(strap.row + STRAP_HALF)), net)
        shapes.append((net, "met3", box))
    for net in SUPPLIES:
        middle = spine_column[net]
        rows = [strap.row for strap in straps[net]]
        y0 = grid.y(min(rows) - STRAP_HALF) - router.M3_HALF
        y1 = grid.y(grid.rows - 1)
        spine = Box(grid.x(middle - SPINE_HALF) - router.M2_HALF, y0, grid.x(middle + SPINE_HALF) + router.M2_HALF, y1)
        grid.block(router.MET2, Box(grid.x(middle - SPINE_HALF), y0, grid.x(middle + SPINE_HALF), y1), net)
        shapes.append((net, "met2", spine))
        via, inset = router.VIA, 100
        for strap in straps[net]:
            box = strap.box(grid)
            x0, x1 = spine.x0 + inset, spine.x1 - inset
            y0s, y1s = box.y0 + inset, box.y1 - inset
            x = x0
            while x + via <= x1:
                y = y0s
                while y + via <= y1s:
                    shapes.append((net, "via2", Box(x, y, x + via, y + via)))
                    y += 2 * via
                x += 2 * via
    return straps, shapes


@dataclass
class BlockLayout:
    canvas: Canvas
    placed: dict
    router: object
    grid: object
    pins: dict             # port -> (metal, Box)
    failures: list         # RouteError messages, one a net
    terminals: dict = None # net -> [Terminal]

    @property
    def area_um2(self):
        b = self.canvas.cell.bbox()
        return b.width() * b.height() / 1e6


def check_pins(pins, ports):
    """Refuse a block whose labelled pins are not exactly the schematic's ports, naming the difference."""
    missing, extra = sorted(set(ports) - set(pins)), sorted(set(pins) - set(ports))
    if missing or extra:
        raise DesignError("the block's pins differ from the schematic's ports: "
                          + "; ".join(f"{what} {', '.join(names)}" for what, names in
                                      (("no pin for", missing), ("no port for", extra)) if names))


def placement(design, text=None):
    """The block's primitives drawn and placed as instances of a top cell, not yet routed: (canvas, {name: Placed})."""
    text = text or netlist(design)
    instances = layout_instances(design, text)
    canvas = Canvas("integ1")
    cells = {}
    for _, prim, _ in instances:
        if prim.name not in cells:
            child = canvas.child(prim.name)
            prim.cell(child)
            kind = "mim" if isinstance(prim, CapArray) else "mos"
            cells[prim.name] = Cell(prim.name, child, prim.ports, drawn_pins(child), kind, prim)
    placed = place(cells, instances)
    for p in placed.values():
        canvas.place(p.cell.canvas, p.x, p.y, mirror=p.mirror)
    return canvas, placed


def draw(design, text=None):
    """Draw, place and route the block; a net that cannot be routed is kept in failures by name."""
    text = text or netlist(design)
    canvas, placed = placement(design, text)

    # the grid: columns mirror about the axis, the instances and the pins inside it
    area = None
    for p in placed.values():
        area = p.bbox if area is None else area.union(p.bbox)
    half_columns = (max(-area.x0, area.x1) + MARGIN_NM) // router.PITCH_X + 1
    rows = (area.height + 2 * MARGIN_NM) // router.PITCH_Y + 1
    y0 = snap(area.y0 - MARGIN_NM, router.PITCH_Y)
    grid = router.Grid(-half_columns * router.PITCH_X, y0, 2 * half_columns + 1, rows + 2)

    # obstacles: no route on met2 through a primitive, and none at all through a capacitor array
    for p in placed.values():
        grid.block(router.MET2, p.bbox)
        if p.cell.kind == "mim":
            grid.block(router.MET3, p.bbox)
            continue
        # the bands of tracks below and above the devices
        tracks = [p.box(pin.box) for pin in p.cell.pins if pin.layer == "met2"]
        middle = p.bbox.cy
        for band in ([t for t in tracks if t.cy < middle], [t for t in tracks if t.cy >= middle]):
            if band:
                y0, y1 = min(t.y0 for t in band), max(t.y1 for t in band)
                grid.mark_band(Box(p.bbox.x0, y0 - router.PITCH_Y, p.bbox.x1, y1 + router.PITCH_Y))

    # the supply straps between the tiers and the spines at the sides, each with its pin on top
    tiers = []
    for centre, pairs in FLOORPLAN:
        members = [placed[n] for n in (*centre, *[m for pair in pairs for m in pair]) if n]
        tiers.append((min(m.bbox.y0 for m in members), max(m.bbox.y1 for m in members)))
    top_row = grid.rows - 4
    straps, supply_shapes = supply_network(grid, tiers, top_row)
    pins = {}
    for net, layer, box in supply_shapes:
        if layer == "met2":
            pins[net] = ("met2", Box(box.x0, box.y1 - PIN_LENGTH_NM, box.x1, box.y1))

    terminals = {}
    for p in sorted(placed.values(), key=lambda p: p.name):
        for pin in p.cell.pins:
            if pin.layer != "met1" and pin.name not in p.nets:
                raise DesignError(f"{p.name}: pin {pin.name} of {p.cell.name} is not a port")
        if p.cell.kind == "mos":
            found = mos_terminals(grid, p)
        else:
            found = [mim_terminal(grid, p, pin, p.nets[pin.name]) for pin in p.cell.pins if pin.layer != "met1"]
        for terminal in found:
            if terminal.stubs:
                terminals.setdefault(terminal.net, []).append(terminal)

    # the block's other ports
    near_straps = {r for ss in straps.values() for strap in ss
                   for r in range(strap.row - STRAP_CLEARANCE, strap.row + STRAP_CLEARANCE + 1)}
    taken_rows = []
    for left, right in zip(LEFT_PORTS, RIGHT_PORTS):
        rows = [node[2] for t in terminals.get(left, []) for node in t.stubs]
        if not rows:
            raise DesignError(f"port {left} reaches no cell")
        want = round(sum(rows) / len(rows))
        row = min((r for r in range(2, top_row - PORT_SPACING)
                   if r not in near_straps and all(abs(r - t) >= PORT_SPACING for t in taken_rows)),
                  key=lambda r: (abs(r - want), r))
        taken_rows.append(row)
        for net, column, side in ((left, 2, "left"), (right, grid.columns - 3, "right")):
            terminal, box = port_terminal(grid, net, column, row, side)
            terminals.setdefault(net, []).append(terminal)
            pins[net] = ("met3", box)
    middle = grid.columns // 2
    spread = (grid.columns - 20) // len(TOP_PORTS)
    for index, net in enumerate(TOP_PORTS):
        column = middle + spread * (index - len(TOP_PORTS) // 2)
        terminal, box = port_terminal(grid, net, column, top_row, "top")
        terminals.setdefault(net, []).append(terminal)
        pins[net] = ("met3", box)
    check_pins({**pins, **dict.fromkeys(PROBE_PORTS)}, subcircuits(text)["integ1"][0])

    all_terminals = [t for ts in terminals.values() for t in ts]
    first, partners = [], {}
    for p_net, n_net in SYMMETRIC:
        first += [p_net, n_net]
        partners[n_net] = p_net
    signal = sorted(n for n in terminals if n not in (*first, *CLOCK_NETS, *SUPPLIES, *SHIELDED, SHIELD))
    rest = [n for n in first if n not in SHIELDED]
    order = [*SHIELDED, SHIELD, *rest, *SUPPLIES, *signal, *CLOCK_NETS]
    # A net that fails is moved forward with its partner, just behind the shielded nets and their
    # shield, which keep the first tracks, and every net is routed again.
    lead = [*SHIELDED, SHIELD]
    for attempt in range(PASSES):
        route, failures = route_all(grid, terminals, all_terminals, order, partners, straps)
        if not failures:
            break
        failed = []
        for net, _ in failures:
            group = [partners[net], net] if net in partners else [net]
            group += [n for n, p in partners.items() if p == net]
            failed += [n for n in group if n not in failed]
        first = [n for n in lead if n in failed] or [n for n in order if n in lead]
        order = first + [n for n in failed if n not in first] + [n for n in order if n not in first and n not in failed]
    failures = [message for _, message in failures]

    # the probed ports: a label on the route's own metal, at its lowest node (met3 before met2)
    for net in PROBE_PORTS:
        if net not in route.routes:
            continue            # kept among the failures
        nodes = sorted({node for path in route.routes[net].paths for node in path}, key=lambda n: (-n[0], n[2], n[1]))
        layer, column, row = nodes[0]
        pins[net] = (router.LAYERS[layer], route.grid.wire_box(layer, column, row))
    # each net's metal is merged, and gaps narrower than the spacing between two of its own pieces
    # (two of its wires on neighbouring tracks) are filled
    drawn = {}
    for net in route.routes:
        for layer, box in route.shapes(net):
            drawn.setdefault((net, layer), []).append(box)
    for terminal in all_terminals:
        for layer, box in terminal.owned:
            drawn.setdefault((terminal.net, layer), []).append(box)
    for net, layer, box in supply_shapes:
        drawn.setdefault((net, layer), []).append(box)
    for (net, layer), boxes in sorted(drawn.items()):
        region = kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b in boxes])
        if layer in CLOSE_NM:
            half = CLOSE_NM[layer]
            region = region.sized(half).sized(-half)
        canvas.region(layer, region.merged())
    for net, (layer, box) in pins.items():
        canvas.pin(layer, net, box)
    return BlockLayout(canvas, placed, route, route.grid, pins, failures, terminals)


def declarations(placed):
    """The declared parameters of every placed primitive's cell, for the layout check through the hierarchy."""
    lines = ["# declared parameters of each cell that integ1 places, written by gaintk with the layout"]
    seen = {}
    for p in placed.values():
        seen.setdefault(p.cell.name, p.cell.primitive)
    for name, prim in sorted(seen.items()):
        declared = {"primitive": prim.primitive, **prim.parameters(), **prim.declaration()}
        lines += ["", f"[cells.{name}]", to_toml(declared).rstrip()]
    return "\n".join(lines) + "\n"


def write_layout(folder, design_path=DESIGN, source="designs/integ1/design.toml"):
    """Draw the block into folder/integ1.gds, with its cells' declarations in folder/integ1.toml.

    Both are written whole or not at all; a net that cannot be routed raises RouteError naming it.
    """
    design = load(design_path)
    block = draw(design, netlist(design, source))
    if block.failures:
        raise router.RouteError("; ".join(block.failures))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    block.canvas.write(folder / ".integ1.gds")
    (folder / ".integ1.toml").write_text(declarations(block.placed))
    (folder / ".integ1.gds").replace(folder / "integ1.gds")
    (folder / ".integ1.toml").replace(folder / "integ1.toml")
    return folder / "integ1.gds", block
