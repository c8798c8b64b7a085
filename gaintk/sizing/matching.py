# Bias chain mismatch

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gaintk.pdk import sky130

DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
MATCHING_FILE = ("libs.tech", "combined", "continuous", "models_global.spice")
TIMEOUT = 300           # s for the operating point; it takes a few seconds

# the mirror primitive's units are two fingers, and the tail's reference is one unit
UNIT_FINGERS = 2


class MatchingError(ValueError):
    pass


def matching_constants(path=None):
    """Each device's VT matching constant in V um: the sigma of one device of 1 um2."""
    path = Path(path) if path else sky130.pdk_root().joinpath(*MATCHING_FILE)
    if not path.is_file():
        raise MatchingError(f"the kit's matching constants are missing ({path})")
    text = path.read_text()
    constants = {}
    for device in DEVICES:
        found = re.findall(rf"^\+\s*sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([^\s;]+)", text, re.M)
        if len(found) != 1:
            raise MatchingError(f"{path.name} holds {len(found)} VT matching constants for {device}, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise MatchingError(f"{path.name}: the VT matching constant of {device} is {found[0]!r}") from None
        if not (math.isfinite(value) and value > 0):
            raise MatchingError(f"{path.name}: the VT matching constant of {device} is {value:g}")
        constants[device] = value
    return constants


def geometry_factor(device, w, l):
    """The kit's factor on nfet_01v8's VT shift, which scales its mismatch draw too (its delvto)."""
    if device == "nfet_01v8":
        return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return 1.0


def sigma_vt(constants, device, w, l, mult=1):
    """Sigma of one device's VT in V, W and L in um, mult fingers sharing one draw."""
    if device not in constants:
        raise MatchingError(f"no VT matching constant for {device}")
    for name, value in (("w", w), ("l", l), ("mult", mult)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MatchingError(f"{device}: {name} = {value!r} is not a positive number")
    return constants[device] * geometry_factor(device, w, l) / math.sqrt(w * l * mult)


def mirror_error(gm_id, sigma_reference, sigma_output):
    """Sigma of a mirror's ratio error dI/I from both devices' VT."""
    for name, value in (("gm/ID", gm_id), ("reference sigma", sigma_reference), ("output sigma", sigma_output)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise MatchingError(f"{name} = {value!r} is not a number of zero or more")
    return gm_id * math.hypot(sigma_reference, sigma_output)


@dataclass(frozen=True)
class Term:
    name: str
    sensitivity: float      # A/V, the supply current's change for the device's VT
    sigma_vt: float         # V

    @property
    def sigma(self):
        return abs(self.sensitivity) * self.sigma_vt


def spread(terms):
    """Sigma of the supply current in A, and the terms with the largest first."""
    terms = list(terms)
    if not terms:
        raise MatchingError("no mismatch terms")
    names = set()
    for term in terms:
        if not isinstance(term, Term):
            raise MatchingError(f"{term!r} is not a mismatch term")
        if term.name in names:
            raise MatchingError(f"{term.name} is listed twice")
        names.add(term.name)
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in (term.sensitivity, term.sigma_vt)):
            raise MatchingError(f"{term.name}: sensitivity and sigma must be finite numbers")
        if term.sigma_vt < 0:
            raise MatchingError(f"{term.name}: sigma of VT is negative")
    total = math.sqrt(sum(term.sigma ** 2 for term in terms))
    return total, sorted(terms, key=lambda term: term.sigma, reverse=True)


@dataclass(frozen=True)
class Device:
    path: str
    dev: str
    w: float
    l: float
    fingers: int
    line: str               # the gate line: IBIAS or VBP1
    role: str

    def draw(self, constants, drawn):
        """Sigma of VT with the fingers as drawn, or with one finger's area an instance.

        The second is what ngspice drew while the netlists gave the kit's subcircuit m alone and left
        its mult at 1. The netlists now pass mult as well, so the fingers as drawn are what it draws."""
        return sigma_vt(constants, self.dev, self.w, self.l, self.fingers if drawn else 1)


def integ1_devices(design):
    """The devices of integ1 whose VT sets the supply current, from the design point."""
    try:
        tail, src, bias = design["tail"], design["src"], design["bias"]
        boost_p, boost_n = design["boost_p"], design["boost_n"]
        n = dict(dev=tail["dev"], w=float(tail["w"]), l=float(tail["l"]), line="IBIAS")
        p = dict(dev=src["dev"], w=float(src["w"]), l=float(src["l"]), line="VBP1")
        devices = [
            Device("XTAIL.XR", fingers=UNIT_FINGERS, role="reference", **n),
            Device("XBN1", fingers=int(bias["branch_fingers"]), role="feeds VBP1", **n),
            Device("XBN2", fingers=int(bias["branch_fingers"]), role="output", **n),
            *(Device(f"{booster}.XSINK.{side}", fingers=2 * int(boost_n["sink_units"]), role="output", **n)
              for booster in ("XBN1B", "XBN2B") for side in ("XR", "XO")),
            Device("XBP1", fingers=int(bias["src_fingers"]), role="reference", **p),
            *(Device(f"XSRC.{side}", fingers=2 * int(src["units"]), role="output", **p) for side in ("XR", "XO")),
            *(Device(f"{booster}.XSRC.{side}", fingers=2 * int(boost_p["src_units"]), role="output", **p)
              for booster in ("XBP1B", "XBP2B") for side in ("XR", "XO")),
            Device("XBP3", fingers=int(bias["src_fingers"]), role="output", **p),
            Device("XBP4", fingers=int(bias["replica_src_fingers"]), role="output", **p),
        ]
    except (KeyError, TypeError, ValueError) as error:
        raise MatchingError(f"the design point lacks or garbles {error}") from None
    for device in devices:
        if device.fingers < 1:
            raise MatchingError(f"{device.path} has {device.fingers} fingers")
    return devices


def integ1_terms(devices, points, constants, drawn=True):
    """First-order terms of the supply current, one a device.

    The IBIAS diode's VT moves every NMOS output, and XBN1's current is multiplied by the PMOS chain,
    so both carry the whole VBP1 line. The tail and the boosters' tails only share current inside
    the block and leave the supply current alone."""
    gm = {}
    for device in devices:
        if device.path not in points:
            raise MatchingError(f"no operating point for {device.path}")
        current, transconductance = points[device.path]
        if not (math.isfinite(current) and math.isfinite(transconductance) and current > 0 and transconductance > 0):
            raise MatchingError(f"{device.path}: the operating point ({current!r} A, {transconductance!r} S) is not usable")
        gm[device.path] = transconductance

    # sort the devices into the chain
    nmos_outputs = [d.path for d in devices if d.line == "IBIAS" and d.role == "output"]
    pmos_outputs = [d.path for d in devices if d.line == "VBP1" and d.role == "output"]
    gm_pmos = sum(gm[path] for path in pmos_outputs)
    chain = 1 + gm_pmos / gm["XBP1"]

    # collect each device's sensitivity
    sensitivity = {
        "XTAIL.XR": gm["XBN1"] * chain + sum(gm[path] for path in nmos_outputs),
        "XBN1": -gm["XBN1"] * chain,
        "XBP1": gm_pmos,
        **{path: -gm[path] for path in nmos_outputs + pmos_outputs},
    }
    return [Term(d.path, sensitivity[d.path], d.draw(constants, drawn)) for d in devices]


def operating_deck(netlist, devices):
    """An .op of integ1 in precharge at tt, printing each device's ID and gm.

    Precharge holds the outputs and the summing nodes at VCM and the common-mode node at its
    reference, because the switched-capacitor loop has no DC path of its own."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+integ1\s+(.*)$", text, re.M)
    if not found:
        raise MatchingError(f"{netlist} holds no subcircuit integ1")
    ports = found[1].split()
    high = {"EN", "PRE", "HOLD", "P1", "P1D", "P2B", "DPB", "DNB"}
    low = {"ENB", "HOLDB", "P1B", "P1DB", "P2", "DP", "DN"}
    fixed = {"VCM": 0.9, "VREFP": 1.4, "VREFN": 0.4, "INP": 0.9, "INN": 0.9}
    library = sky130.pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = ["* integ1 bias operating point", f".lib {library} tt", f".include {Path(netlist).resolve()}", ".temp 27",
             "VDD VDD 0 1.8", "IBIAS VDD IBIAS 10u"]
    lines += [f"V{port} {port} 0 {1.8 if port in high else 0 if port in low else fixed[port]}"
              for port in ports if port in high | low | set(fixed)]
    lines.append("XDUT " + " ".join("0" if port == "VSS" else port for port in ports) + " integ1")
    lines += [".control", "op", "echo idd $&i(vdd)"]
    for device in devices:
        probe = f"@m.xdut.{device.path.lower()}.msky130_fd_pr__{device.dev}"
        lines.append(f"echo {device.path} $&{probe}[id] $&{probe}[gm]")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_points(log, devices):
    """{path: (ID, gm)} and the supply current from the operating point's log."""
    points, idd = {}, None
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in {"idd"} | {d.path for d in devices}:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            values = []
        if len(values) != (1 if words[0] == "idd" else 2):
            raise MatchingError(f"unreadable operating point line: {line.strip()}")
        if words[0] == "idd":
            idd = -values[0]
        else:
            points[words[0]] = (abs(values[0]), values[1])
    missing = [d.path for d in devices if d.path not in points]
    if missing or idd is None:
        raise MatchingError(f"the operating point printed nothing for {', '.join(missing) or 'the supply current'}")
    return points, idd


def operating_points(netlist, devices, folder):
    """Run the operating point with one thread in its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "op.sp").write_text(operating_deck(netlist, devices))
    try:
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    except FileNotFoundError:
        raise MatchingError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MatchingError(f"ngspice ran past {TIMEOUT} s in {folder}") from None
    (folder / "op.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*(Error|error:)", result.stdout + result.stderr, re.M):
        raise MatchingError(f"ngspice failed, see {folder / 'op.log'}")
    return read_points(result.stdout, devices)


def report(devices, points, idd, constants):
    """The tables of the estimate as Markdown."""
    lines = [f"supply current at the operating point: {idd * 1e3:.4f} mA", "",
             "| device | dev | W x fingers, L (um) | line | ID (uA) | gm/ID (1/V) | sigma VT drawn (mV) "
             "| sigma VT simulated (mV) |", "|---|---|---|---|---|---|---|---|"]
    for d in devices:
        current, transconductance = points[d.path]
        lines.append(f"| {d.path} | {d.dev} | {d.w:g} x {d.fingers}, {d.l:g} | {d.line} | {current * 1e6:.1f} "
                     f"| {transconductance / current:.2f} | {d.draw(constants, True) * 1e3:.2f} "
                     f"| {d.draw(constants, False) * 1e3:.2f} |")

    # rank the terms both ways
    for drawn, title in ((True, "fingers as drawn"), (False, "one draw of one finger an instance, as ngspice ran it without mult")):
        total, ranked = spread(integ1_terms(devices, points, constants, drawn))
        lines += ["", f"sigma of the supply current, {title}: {total * 1e3:.4f} mA ({total / idd * 100:.1f} %)", "",
                  "| device | dIDD/dVT (uA/mV) | sigma (uA) | share of variance |", "|---|---|---|---|"]
        lines += [f"| {t.name} | {t.sensitivity * 1e3:.2f} | {t.sigma * 1e6:.1f} | {t.sigma ** 2 / total ** 2 * 100:.1f} % |"
                  for t in ranked]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gaintk.sizing.matching",
                                     description="Hand estimate of integ1's supply current spread from the bias chain's mismatch.")
    parser.add_argument("--design", default="designs/integ1/design.toml")
    parser.add_argument("--netlist", default="build/integ1/integ1.spice", help="the rendered schematic (make integ1)")
    parser.add_argument("--runs", default="build/matching", help="folder of the operating point's run")
    args = parser.parse_args(argv)
    try:
        constants = matching_constants()
        print("matching: VT constants " + ", ".join(f"{k} {v * 1e3:.3f} mV um" for k, v in constants.items()), flush=True)
        with open(args.design, "rb") as stream:
            devices = integ1_devices(tomllib.load(stream))
        print(f"matching: operating point of {args.netlist} in {args.runs}", flush=True)
        points, idd = operating_points(args.netlist, devices, args.runs)
        print(report(devices, points, idd, constants))
    except (MatchingError, sky130.KitError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
