# SKY130 layers, rules and devices

import functools
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    pass


GRID_NM = 5

# layers used by the drawing, by their names in the kit's KLayout layer file
LAYER_NAMES = {
    "nwell": "nwell.drawing",
    "diff": "diff.drawing",
    "tap": "tap.drawing",
    "psdm": "psdm.drawing",
    "nsdm": "nsdm.drawing",
    "lvtn": "lvtn.drawing",
    "hvtp": "hvtp.drawing",
    "poly": "poly.drawing",
    "npc": "npc.drawing",
    "licon": "licon1.drawing",
    "li": "li1.drawing",
    "li.label": "li1.label",
    "li.pin": "li1.pin",
    "mcon": "mcon.drawing",
    "met1": "met1.drawing",
    "met1.label": "met1.label",
    "met1.pin": "met1.pin",
    "via": "via.drawing",
    "met2": "met2.drawing",
    "met2.label": "met2.label",
    "met2.pin": "met2.pin",
    "via2": "via2.drawing",
    "met3": "met3.drawing",
    "met3.label": "met3.label",
    "met3.pin": "met3.pin",
    "via3": "via3.drawing",
    "met4": "met4.drawing",
    "met4.label": "met4.label",
    "met4.pin": "met4.pin",
    "capm": "capm.drawing",
    "boundary": "prBoundary.boundary",
}

# rules in um, named as in the kit's DRC decks
RULES = {
    "nwell.1": 0.84,        # nwell width
    "nwell.2a": 1.27,       # nwell spacing
    "difftap.1": 0.15,      # diff and tap width
    "difftap.2": 0.42,      # transistor width
    "difftap.3": 0.27,      # diff and tap spacing
    "difftap.8": 0.18,      # nwell enclosure of pdiff
    "difftap.9": 0.34,      # ndiff to nwell spacing
    "difftap.10": 0.18,     # nwell enclosure of ntap
    "difftap.11": 0.13,     # ptap to nwell spacing
    "poly.1a": 0.15,        # poly width
    "poly.1b": 0.35,        # lvt pmos gate length
    "poly.2": 0.21,         # poly spacing
    "poly.4": 0.075,        # field poly to diff spacing
    "poly.5": 0.055,        # field poly to tap spacing
    "poly.7": 0.25,         # diff extension beyond gate
    "poly.8": 0.13,         # poly endcap beyond diff
    "licon.1": 0.17,        # licon size
    "licon.2": 0.17,        # licon spacing
    "licon.4": 0.09,        # diff licon to npc spacing
    "licon.5a": 0.04,       # diff enclosure of licon
    "licon.5c": 0.06,       # diff enclosure of licon, one direction
    "licon.7": 0.12,        # tap enclosure of licon, one direction
    "licon.8": 0.05,        # poly enclosure of licon
    "licon.8a": 0.08,       # poly enclosure of licon, one direction
    "licon.11": 0.055,      # diff licon to gate
    "licon.14": 0.19,       # poly licon to diff
    "licon.15": 0.1,        # npc enclosure of poly licon
    "npc.1": 0.27,          # npc width
    "npc.2": 0.27,          # npc spacing
    "nsd.1": 0.38,          # implant spacing
    "nsd.2": 0.38,          # implant width
    "nsd.5a": 0.125,        # implant enclosure of diff and tap
    "lvtn.1a": 0.38,        # lvtn width
    "lvtn.2": 0.38,         # lvtn spacing
    "lvtn.4b": 0.18,        # lvtn enclosure of gate
    "li.1": 0.17,           # li width
    "li.3": 0.17,           # li spacing
    "li.5": 0.08,           # li enclosure of licon, one direction
    "li.6": 0.0561,         # li area, um2
    "ct.1": 0.17,           # mcon size
    "ct.2": 0.19,           # mcon spacing
    "m1.1": 0.14,           # met1 width
    "m1.2": 0.14,           # met1 spacing
    "m1.4": 0.03,           # met1 enclosure of mcon
    "m1.5": 0.06,           # met1 enclosure of mcon, one direction
    "m1.6": 0.083,          # met1 area, um2
    "via.1a": 0.15,         # via size
    "via.2": 0.17,          # via spacing
    "via.4a": 0.055,        # met1 enclosure of via
    "via.5a": 0.085,        # met1 enclosure of via, one direction
    "m2.1": 0.14,           # met2 width
    "m2.2": 0.14,           # met2 spacing
    "m2.4": 0.055,          # met2 enclosure of via
    "m2.5": 0.085,          # met2 enclosure of via, one direction
    "m2.6": 0.0676,         # met2 area, um2
    "via2.1a": 0.2,         # via2 size
    "via2.2": 0.2,          # via2 spacing
    "via2.4": 0.04,         # met2 enclosure of via2
    "via2.5": 0.085,        # met2 enclosure of via2, one direction
    "m3.1": 0.3,            # met3 width
    "m3.2": 0.3,            # met3 spacing
    "m3.3cd": 0.4,          # met3 spacing beside met3 wider than 3 um
    "m3.4": 0.065,          # met3 enclosure of via2
    "m3.6": 0.24,           # met3 area, um2
    "via3.1": 0.2,          # via3 size
    "via3.2": 0.2,          # via3 spacing
    "via3.4": 0.06,         # met3 enclosure of via3
    "via3.5": 0.09,         # met3 enclosure of via3, one direction
    "m4.1": 0.3,            # met4 width
    "m4.2": 0.3,            # met4 spacing
    "m4.3": 0.065,          # met4 enclosure of via3
    "m4.4a": 0.24,          # met4 area, um2
    "m4.5ab": 0.4,          # met4 spacing beside met4 wider than 3 um
    "capm.1": 1.0,          # capm width
    "capm.2a": 0.84,        # capm spacing
    "capm.2b": 1.2,         # bottom plate spacing, met3 around capm
    "capm.3": 0.14,         # met3 enclosure of capm
    "capm.4": 0.14,         # capm enclosure of via3
    "capm.5": 0.14,         # capm to via3 outside it
    "capm.8": 0.14,         # capm to via2, Magic's 0.1 um from the via2 contact plus via2.4
    "capm.11": 1.34,        # capm to unrelated met3; Magic's deck, the KLayout deck has 0.5
    "LU.2": 15.0,           # diff to tap of its well
}


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str   # "n" or "p"
    lvt: bool

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    @property
    def bulk(self):
        return "psub" if self.polarity == "n" else "nwell"


DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "n", False),
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", True),
    "pfet_01v8": Device("pfet_01v8", "p", False),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "p", True),
}


# MIM capacitors that the drawing supports, with their top and bottom plate metals
MIM_DEVICES = {"cap_mim_m3_1": ("capm", "met3")}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: the SKY130A kit is needed")
    kit = Path(root) / os.environ.get("PDK", "sky130A")
    if not kit.is_dir():
        raise KitError(f"PDK_ROOT holds no {kit.name} kit")
    return kit


@functools.lru_cache(maxsize=None)
def layers():
    """Map the drawing's layer names to (layer, datatype) from the kit's KLayout layer file."""
    path = pdk_root() / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise KitError(f"the kit's KLayout layer file is missing ({path.name})")
    found = dict(
        (name, (int(layer), int(datatype)))
        for name, layer, datatype in re.findall(
            r"<name>\s*([\w.]+)\s+-\s+(\d+)/(\d+)\s*</name>", path.read_text()
        )
    )
    table = {}
    for short, full in LAYER_NAMES.items():
        if full not in found:
            raise KitError(f"layer {full} is not in the kit's KLayout layer file")
        table[short] = found[full]
    return table


@functools.lru_cache(maxsize=None)
def model_bins(dev):
    """Return the kit's (lmin, lmax, wmin, wmax) bins of a device in um."""
    path = pdk_root() / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    if not path.is_file():
        raise KitError(f"the kit's FET models are missing ({path.name})")
    text = path.read_text()
    body = re.search(
        r"^\.subckt\s+sky130_fd_pr__%s\s.*?^\.ends" % re.escape(dev), text, re.S | re.M
    )
    if not body:
        raise KitError(f"the kit has no model for {dev}")
    bins = re.findall(
        r"^\.model\s+\S+\s+[np]mos\s*\n\+\s*level\s*=\s*\d+\s+lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)"
        r"\s+wmin\s*=\s*(\S+)\s*\n\+\s*wmax\s*=\s*(\S+)",
        body.group(0), re.M,
    )
    if not bins:
        raise KitError(f"no bins found for {dev} in the kit's models")
    return tuple(tuple(round(float(v) * 1e6, 6) for v in b) for b in bins)


def in_bins(dev, w, l):
    """Whether one of the kit's bins holds w and l; a w of None asks for l alone."""
    eps = 1e-6
    return any(
        lmin - eps <= l <= lmax + eps and (w is None or wmin - eps <= w <= wmax + eps)
        for lmin, lmax, wmin, wmax in model_bins(dev)
    )


def bin_range(dev):
    bins = model_bins(dev)
    return (
        min(b[0] for b in bins), max(b[1] for b in bins),
        min(b[2] for b in bins), max(b[3] for b in bins),
    )


def _leading_number(text, name):
    found = re.search(r"^\.param\s+%s\s*=\s*\{?\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)" % re.escape(name), text, re.M)
    if not found:
        raise KitError(f"{name} is not in the kit's nominal capacitor parameters")
    return float(found.group(1))


@functools.lru_cache(maxsize=None)
def mim_model():
    """Return the kit's nominal MIM capacitance in F/um2 and the growth of each side in um."""
    path = pdk_root() / "libs.tech" / "combined" / "continuous" / "parameters_cap_nom.spice"
    if not path.is_file():
        raise KitError(f"the kit's nominal capacitor parameters are missing ({path.name})")
    text = path.read_text()
    return _leading_number(text, "sw_cap_mim_ca"), _leading_number(text, "sw_cap_mim_dw") * 1e6


@functools.lru_cache(maxsize=None)
def mim_limits(dev):
    """Return (smallest, largest) side in um that the kit's Magic generator draws for a MIM."""
    path = pdk_root() / "libs.tech" / "magic" / "sky130A.tcl"
    if not path.is_file():
        raise KitError(f"the kit's Magic generators are missing ({path.name})")
    body = re.search(r"proc\s+sky130::sky130_fd_pr__%s_defaults\s*\{\}\s*\{(.*?)\n\}" % re.escape(dev),
                     path.read_text(), re.S)
    if not body:
        raise KitError(f"the kit's Magic generator has no defaults for {dev}")
    values = dict(re.findall(r"\b(wmin|wmax|lmin|lmax)\s+([0-9.]+)", body.group(1)))
    if len(values) != 4:
        raise KitError(f"the kit's Magic defaults for {dev} lack side limits")
    return (max(float(values["wmin"]), float(values["lmin"])),
            min(float(values["wmax"]), float(values["lmax"])))


def mim_side(unit_pf):
    """Side in um of the square MIM unit that holds unit_pf under the kit's nominal model."""
    area, growth = mim_model()
    return (unit_pf * 1e-12 / area) ** 0.5 - growth


def mim_fF(side_um):
    """Nominal capacitance of a square MIM unit in fF, from the kit's model."""
    area, growth = mim_model()
    return area * 1e15 * (side_um + growth) ** 2


def nm(um):
    """Convert um to integer nm on the 5 nm grid, refusing values off the grid."""
    value = round(um * 1000)
    if abs(value - um * 1000) > 1e-6 or value % GRID_NM:
        raise ValueError(f"{um} um is off the {GRID_NM} nm grid")
    return value


def rule(name):
    return nm(RULES[name])


# corners composed from the kit's parameter files for fet, res and cap, as its .lib sections are

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RC_LEVELS = {"nom": ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise KitError(f"corner {self.name}: no process {self.process!r} (processes: {', '.join(PROCESSES)})")
        for key in ("res", "cap"):
            if getattr(self, key) not in RC_LEVELS:
                raise KitError(f"corner {self.name}: {key} must be one of {', '.join(RC_LEVELS)}, "
                               f"not {getattr(self, key)!r}")
        if not (isinstance(self.vdd, (int, float)) and self.vdd > 0):
            raise KitError(f"corner {self.name}: vdd must be a positive number, not {self.vdd!r}")
        if not isinstance(self.temp, (int, float)):
            raise KitError(f"corner {self.name}: temp must be a number, not {self.temp!r}")


def corner_lines(corner, mismatch=False):
    """The kit's model lines for a corner, composed from its own parameter files."""
    folder = pdk_root() / "libs.tech" / "combined"
    res, cap = RC_LEVELS[corner.res], RC_LEVELS[corner.cap]
    files = [f"continuous/parameters_fet_{corner.process}.spice", f"continuous/parameters_res_{res[0]}.spice",
             f"continuous/parameters_cap_{cap[0]}.spice"]
    files += [f"continuous/{name}.spice" for name in MODEL_FILES]
    files += [f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
              f"rescap/res_{res[1]}__cap_{cap[1]}.spice", f"rescap/res_{res[1]}__cap_{cap[1]}__lin.spice"]
    missing = [name for name in files if not (folder / name).is_file()]
    if missing:
        raise KitError(f"the kit has no {', '.join(missing)} for corner {corner.name}")
    lines = [f"* {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, res {corner.res}, "
             f"cap {corner.cap}",
             f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {folder / name}" for name in files]
    return lines


def read_corners(config, root, seen=None):
    """The [[corner]] tables of a signoff configuration and of the files that it includes.

    As in signoff, an included path is taken from the project's root."""
    root = Path(root)
    config = Path(config) if Path(config).is_absolute() else root / config
    seen = set() if seen is None else seen
    if config.resolve() in seen:
        return {}
    seen.add(config.resolve())
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{config}: {error}") from None
    found = {}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        found.update(read_corners(name, root, seen))
    for table in data.get("corner", []):
        try:
            corner = Corner(table["name"], table["process"], table["vdd"], table["temp"],
                            table.get("res", "nom"), table.get("cap", "nom"))
        except KeyError as error:
            raise KitError(f"{config}: a corner without {error}") from None
        if corner.name in found and found[corner.name] != corner:
            raise KitError(f"{config}: corner {corner.name} is defined twice, differently")
        found[corner.name] = corner
    return found
