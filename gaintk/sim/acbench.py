# Static-phase AC benches of integ1

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from gaintk.sizing.sweep import SPICEINIT

CELL = "integ1"
CMFB_NET = "CMC"

# limits on the servos
OUTPUT_TOLERANCE_V = 1e-3
SERVO_GAIN = 1e5
VID_RANGE_V = 0.2
SERVO_R_OHM = 1.0
SERVO_C_F = 1e9
SERVO_L_H = 1e21

AT_VCM = ("VCM", "VREFP", "VREFN", "INP", "INN")
OTHER_PINS = ("VDD", "VSS", "IBIAS", "OUTP", "OUTN", "SUMP", "SUMN")
GROUND_PORTS = ("VSS",)

VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.M)
COMPLAINT = re.compile(r"\berror\b|fatal|abort|too small|singular|not available|no such|unknown|can't|cannot", re.I)


class BenchError(RuntimeError):
    """The bench cannot run, or ngspice failed or printed too little."""


class ReadingError(ValueError):
    """ngspice ran, but the reading breaks a condition of the method."""


@dataclass(frozen=True)
class Phase:
    name: str
    high: tuple
    low: tuple


PHASE_1 = Phase("phase 1", high=("EN", "HOLDB", "P1", "P1D", "P2B", "DPB", "DNB"),
                low=("ENB", "PRE", "HOLD", "P1B", "P1DB", "P2", "DP", "DN"))
PHASE_2 = Phase("phase 2", high=("EN", "HOLDB", "P2", "P1B", "P1DB", "DP", "DNB"),
                low=("ENB", "PRE", "HOLD", "P1", "P1D", "P2B", "DPB", "DN"))


def number(value):
    """A value as a deck writes it, 1e15 rather than 1e+15."""
    return f"{value:g}".replace("e+0", "e").replace("e+", "e")


def servo_corner_hz():
    """Corner of the servos' error filters."""
    return 1 / (2 * math.pi * SERVO_R_OHM * SERVO_C_F)


def pins_of(ports, phase, exposed=(CMFB_NET,)):
    """The bench's net for each port of the cell: ground for VSS, a net of the port's own name otherwise."""
    upper = [port.upper() for port in ports]
    missing = [pin for pin in (*phase.high, *phase.low, *AT_VCM, *OTHER_PINS) if pin not in upper]
    if missing:
        raise BenchError(f"{CELL} has no pin {', '.join(missing)}, which the bench drives")
    for net in exposed:
        if net.upper() not in upper:
            raise BenchError(f"{net} is not a port of the bench's copy of {CELL}")
    return ["0" if port.upper() in GROUND_PORTS else port for port in ports]


def left_open(ports, phase, exposed=(CMFB_NET,)):
    known = {*phase.high, *phase.low, *AT_VCM, *OTHER_PINS, *(net.upper() for net in exposed)}
    return [port for port in ports if port.upper() not in known]


def instance(nets, width=100):
    """The XDUT line, continued where it grows long."""
    lines, line = [], "XDUT"
    for net in [*nets, CELL]:
        if len(line) + len(net) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + net
    return "\n".join(lines + [line])


def surroundings(phase):
    """Supply, bias, references, phase levels and load of the held block."""
    sources = "\n".join([f"V{pin} {pin} 0 {{vdd}}" for pin in phase.high]
                        + [f"V{pin} {pin} 0 0" for pin in phase.low])
    references = "\n".join(f"V{pin} {pin} 0 {{vcm}}" for pin in AT_VCM)
    return f"""* supply and bias
VVDD VDD 0 {{vdd}}
IBIAS VDD IBIAS 10u

* common mode, references and inputs at VCM
{references}

* phases held in {phase.name}, enabled, out of precharge and hold
{sources}

* the second integrator's g2 branch
CLP OUTP 0 1p
CLN OUTN 0 1p"""


def servo_parameters(vod):
    return f""".param vcm={{vdd/2}}
.param vod_target={vod:g}
.param servo_gain={SERVO_GAIN:g}
.param vid_range={VID_RANGE_V:g}"""


def differential_servo():
    """The filtered, limited error of vod, as V(DIFF_SERVO)."""
    return f"""BDIFF DIFF_ERROR 0 V = {{vid_range}}*tanh({{servo_gain}}*(V(OUTP)-V(OUTN)-{{vod_target}})/{{vid_range}})
RDIFF DIFF_ERROR DIFF_SERVO {number(SERVO_R_OHM)}
CDIFF DIFF_SERVO 0 {number(SERVO_C_F)}"""


def common_mode_servo():
    return f"""* Drive CMC through a {number(SERVO_L_H)} H inductor. It fixes the DC, which the switched-capacitor loop
* leaves undefined in a static phase, and leaves CMC to the capacitors at the reading, where
* the loop must still act on the common mode as it does in operation.
BCM CM_ERROR 0 V = {{vdd/2}}*tanh({{servo_gain}}*((V(OUTP)+V(OUTN))/2-{{vcm}})/{{vdd/2}})
RCM CM_ERROR CM_SERVO {number(SERVO_R_OHM)}
CCM CM_SERVO 0 {number(SERVO_C_F)}
BCMC CMC_DRIVE 0 V = {{vdd/2}} + V(CM_SERVO)
LCMC CMC_DRIVE {CMFB_NET} {number(SERVO_L_H)}"""


OPERATING_READOUT = """let vod_dc = v(outp) - v(outn)
let voc_dc = (v(outp) + v(outn)) / 2
let vid_dc = v(sump) - v(sumn)
let vcm_dc = v(vcm)
print vod_dc voc_dc vid_dc vcm_dc"""
OPERATING_POINT = "op\n" + OPERATING_READOUT
OPERATING_FIGURES = ("vod_dc", "voc_dc", "vid_dc", "vcm_dc")


def values(text, path, names):
    """The named figures that the run printed, each once."""
    found = {}
    for name, value in VALUE.findall(text):
        found.setdefault(name.lower(), value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{path}: ngspice printed no {', '.join(missing)}")
    numbers = {}
    for name in names:
        try:
            numbers[name] = float(found[name])
        except ValueError:
            numbers[name] = math.nan
        if not math.isfinite(numbers[name]):
            raise BenchError(f"{path}: {name} = {found[name]} is not a number")
    return numbers


def check_log(text, path, temperature=None, analyses=("op", "ac")):
    """Refuse a log with a complaint, or without the analyses at the corner's temperature."""
    for line in text.splitlines():
        if COMPLAINT.search(line):
            raise BenchError(f"{path}: ngspice reported: {line.strip()}")
    temperatures = [float(value) for value in TEMPERATURE.findall(text)]
    if len(temperatures) != len(analyses):
        raise BenchError(f"{path}: ngspice ran {len(temperatures)} analyses, not {' and '.join(analyses)}")
    if temperature is not None and any(abs(value - temperature) > 1e-6 for value in temperatures):
        raise BenchError(f"{path}: ngspice ran at {temperatures[0]:g} C, not {temperature:g} C")


def check_output(numbers, vod, path):
    """Refuse an operating point that the servos left away from vod or from VCM."""
    if abs(numbers["vod_dc"] - vod) > OUTPUT_TOLERANCE_V:
        raise ReadingError(f"{path}: the servo left vod at {numbers['vod_dc']:.6f} V, "
                           f"not within {OUTPUT_TOLERANCE_V * 1e3:g} mV of {vod:g} V")
    if abs(numbers["voc_dc"] - numbers["vcm_dc"]) > OUTPUT_TOLERANCE_V:
        raise ReadingError(f"{path}: the servo left the output common mode at {numbers['voc_dc']:.6f} V, "
                           f"not within {OUTPUT_TOLERANCE_V * 1e3:g} mV of VCM at {numbers['vcm_dc']:.6f} V")


def simulate(folder, name, text, temperature=None, timeout=600, analyses=("op", "ac")):
    """Run one deck in the folder with one thread, and return its log."""
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    log = folder / f"{name}.log"

    # Take the start-up file from the run's folder, also under signoff, which points
    # SPICE_USERINIT_DIR at its own, so that a run by hand is the same run.
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, env=environment, timeout=timeout)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {timeout} s, see {log}") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    check_log(text, log, temperature, analyses)
    return text


def locate(argument, variable, what):
    value = argument or os.environ.get(variable)
    if not value:
        raise BenchError(f"name the {what} or set {variable}")
    return Path(value).resolve()


def prepare(arguments):
    """The netlist, the header and the run's folder from the options or signoff's variables, with the
    folder's start-up file written."""
    netlist = locate(arguments.netlist, "SIGNOFF_NETLIST", "netlist")
    header = locate(arguments.header, "SIGNOFF_HEADER", "header")
    folder = locate(arguments.dir, "SIGNOFF_DIR", "run's folder")
    if not header.is_file():
        raise BenchError(f"{header}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return netlist, header, folder


def add_locations(parser):
    parser.add_argument("--netlist", help=f"the cells, {CELL} among them (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="models, temperature and vdd (default: $SIGNOFF_HEADER)")
    parser.add_argument("--dir", help="folder for the decks and logs (default: $SIGNOFF_DIR)")
    parser.add_argument("--decks-only", action="store_true", help="write the decks and run nothing")


def corner_temperature():
    temperature = os.environ.get("SIGNOFF_TEMP")
    return float(temperature) if temperature else None
