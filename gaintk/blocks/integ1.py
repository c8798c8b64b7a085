# First integrator

import tomllib
from pathlib import Path

import jinja2

from gaintk.pdk import sky130
from gaintk.prim import CapArray, DiffPair, Mirror, Switch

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
        CapArray(dev="cap_mim_m3_1", unit_pf=d["caps"]["unit_pf"], groups=(1, 4, 1, 4), centroid=True,
                 name="integ1_caps"),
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
