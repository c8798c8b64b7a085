# Open-loop AC gain of the OTA at a forced output

import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from gaintk.sim import netedit
from gaintk.sizing.sweep import SPICEINIT

NAME = "gain_ac"
CELL = "integ1"
CMFB_NET = "CMC"
COPY = f"{CELL}_ac.spice"
FREQUENCY_HZ = 10.0
LOW_VOD_V = -1.0
TIMEOUT = 600           # s for one ngspice run; a run takes about 5 s

# limits on a reading
FLAT_DB = 0.05
OUTPUT_TOLERANCE_V = 1e-3

# servos
SERVO_GAIN = 1e5
VID_RANGE_V = 0.2

# pins held in phase 1
HIGH_PINS = ("EN", "P1", "P1D", "P2B", "DPB", "DNB")
LOW_PINS = ("ENB", "PRE", "HOLD", "P1B", "P1DB", "P2", "DP", "DN")
AT_VCM = ("VCM", "VREFP", "VREFN", "INP", "INN")
OTHER_PINS = ("VDD", "VSS", "IBIAS", "OUTP", "OUTN", "SUMP", "SUMN")
GROUND_PORTS = ("VSS",)

VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.M)
COMPLAINT = re.compile(r"error\b|fatal|abort|too small|singular|not available|no such|unknown|can't|cannot", re.I)
PRINTED = ("vod_dc", "voc_dc", "vid_dc", "vcm_dc", "gain_db", "gain_below_db", "read_hz", "below_hz")


class BenchError(RuntimeError):
    """The bench cannot run, or ngspice failed or printed too little."""


class ReadingError(ValueError):
    """ngspice ran, but the reading breaks a condition of the method."""


@dataclass(frozen=True)
class Point:
    name: str
    vod: float


def pins_of(ports):
    """The bench's net for each port of the cell: ground for VSS, a net of the port's own name otherwise."""
    upper = [port.upper() for port in ports]
    missing = [pin for pin in (*HIGH_PINS, *LOW_PINS, *AT_VCM, *OTHER_PINS) if pin not in upper]
    if missing:
        raise BenchError(f"{CELL} has no pin {', '.join(missing)}, which the bench drives")
    if CMFB_NET.upper() not in upper:
        raise BenchError(f"{CMFB_NET} is not a port of the bench's copy of {CELL}")
    return ["0" if port.upper() in GROUND_PORTS else port for port in ports]


def left_open(ports):
    known = {*HIGH_PINS, *LOW_PINS, *AT_VCM, *OTHER_PINS, CMFB_NET}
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


def deck(ports, header, netlist, point, frequency):
    """The deck of one reading: the OTA held in phase 1, its output forced by the servos, op and then ac."""
    nets = pins_of(ports)
    sources = "\n".join([f"V{pin} {pin} 0 {{vdd}}" for pin in HIGH_PINS]
                        + [f"V{pin} {pin} 0 0" for pin in LOW_PINS])
    references = "\n".join(f"V{pin} {pin} 0 {{vcm}}" for pin in AT_VCM)
    return f"""* {CELL} open-loop gain at vod = {point.vod:g} V, phase 1 held
.include "{header}"
.include "{netlist}"
.param vcm={{vdd/2}}
.param vod_target={point.vod:g}
.param servo_gain={SERVO_GAIN:g}
.param vid_range={VID_RANGE_V:g}

* supply and bias
VVDD VDD 0 {{vdd}}
IBIAS VDD IBIAS 10u

* common mode, references and inputs at VCM
{references}

* phases held in phase 1, enabled, out of precharge and hold
{sources}

* the second integrator's g2 branch
CLP OUTP 0 1p
CLN OUTN 0 1p

{instance(nets)}

* Drive vid from the filtered error of vod, limited so that the operating point converges.
* The filter's corner lies near 1e-10 Hz, so the servo holds only the DC, and the AC stimulus
* adds to vid. The gain is read from vid at the pins, which keeps the servo out of the figure.
BDIFF DIFF_ERROR 0 V = {{vid_range}}*tanh({{servo_gain}}*(V(OUTP)-V(OUTN)-{{vod_target}})/{{vid_range}})
RDIFF DIFF_ERROR DIFF_SERVO 1
CDIFF DIFF_SERVO 0 1e9
VSTIM STIM 0 DC 0 AC 1
BSUMP SUMP 0 V = {{vcm}} + (V(DIFF_SERVO)+V(STIM))/2
BSUMN SUMN 0 V = {{vcm}} - (V(DIFF_SERVO)+V(STIM))/2

* Drive CMC through a 1e21 H inductor. It fixes the DC, which the switched-capacitor loop
* leaves undefined in a static phase, and leaves CMC to the capacitors at the reading, where
* the loop must still act on the common mode as it does in operation.
BCM CM_ERROR 0 V = {{vdd/2}}*tanh({{servo_gain}}*((V(OUTP)+V(OUTN))/2-{{vcm}})/{{vdd/2}})
RCM CM_ERROR CM_SERVO 1
CCM CM_SERVO 0 1e9
BCMC CMC_DRIVE 0 V = {{vdd/2}} + V(CM_SERVO)
LCMC CMC_DRIVE {CMFB_NET} 1e21

.control
op
let vod_dc = v(outp) - v(outn)
let voc_dc = (v(outp) + v(outn)) / 2
let vid_dc = v(sump) - v(sumn)
let vcm_dc = v(vcm)
print vod_dc voc_dc vid_dc vcm_dc

* read a decade below as well, where the gain must be the same
ac dec 1 {frequency / 10:.6g} {frequency:.6g}
let gain = db(mag((v(outp) - v(outn)) / (v(sump) - v(sumn))))
let gain_below_db = gain[0]
let gain_db = gain[1]
let below_hz = real(frequency[0])
let read_hz = real(frequency[1])
print gain_db gain_below_db read_hz below_hz
.endc
.end
"""


def values(text, path):
    """The figures that the run printed, each once."""
    found = {}
    for name, value in VALUE.findall(text):
        found.setdefault(name.lower(), value)
    missing = [name for name in PRINTED if name not in found]
    if missing:
        raise BenchError(f"{path}: ngspice printed no {', '.join(missing)}")
    numbers = {}
    for name in PRINTED:
        try:
            numbers[name] = float(found[name])
        except ValueError:
            numbers[name] = math.nan
        if not math.isfinite(numbers[name]):
            raise BenchError(f"{path}: {name} = {found[name]} is not a number")
    return numbers


def check_log(text, path, temperature=None):
    """Refuse a log with a complaint, or without the two analyses at the corner's temperature."""
    for line in text.splitlines():
        if COMPLAINT.search(line):
            raise BenchError(f"{path}: ngspice reported: {line.strip()}")
    temperatures = [float(value) for value in TEMPERATURE.findall(text)]
    if len(temperatures) != 2:
        raise BenchError(f"{path}: ngspice ran {len(temperatures)} analyses, not op and ac")
    if temperature is not None and any(abs(value - temperature) > 1e-6 for value in temperatures):
        raise BenchError(f"{path}: ngspice ran at {temperatures[0]:g} C, not {temperature:g} C")


def check(point, numbers, frequency, path):
    """Refuse a reading away from the forced output or off the flat part of the gain."""
    if abs(numbers["read_hz"] - frequency) > 1e-6 * frequency:
        raise BenchError(f"{path}: read at {numbers['read_hz']:g} Hz, not {frequency:g} Hz")
    if abs(numbers["vod_dc"] - point.vod) > OUTPUT_TOLERANCE_V:
        raise ReadingError(f"{path}: the servo left vod at {numbers['vod_dc']:.6f} V, "
                           f"not within {OUTPUT_TOLERANCE_V * 1e3:g} mV of {point.vod:g} V")
    if abs(numbers["voc_dc"] - numbers["vcm_dc"]) > OUTPUT_TOLERANCE_V:
        raise ReadingError(f"{path}: the servo left the output common mode at {numbers['voc_dc']:.6f} V, "
                           f"not within {OUTPUT_TOLERANCE_V * 1e3:g} mV of VCM at {numbers['vcm_dc']:.6f} V")
    step = numbers["gain_db"] - numbers["gain_below_db"]
    if abs(step) > FLAT_DB:
        raise ReadingError(f"{path}: the gain changes by {step:+.4f} dB from {numbers['below_hz']:g} Hz to "
                           f"{numbers['read_hz']:g} Hz, more than {FLAT_DB:g} dB, so {frequency:g} Hz is off its "
                           "flat part; read lower with --frequency")


def simulate(folder, name, text, temperature=None):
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
                                    stderr=subprocess.STDOUT, env=environment, timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {TIMEOUT} s, see {log}") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    check_log(text, log, temperature)
    return text


def locate(argument, variable, what):
    value = argument or os.environ.get(variable)
    if not value:
        raise BenchError(f"name the {what} or set {variable}")
    return Path(value).resolve()


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m gaintk.sim.{NAME}",
                                     description="Open-loop AC gain of the OTA in phase 1 at vod = 0 and at a low vod.")
    parser.add_argument("--netlist", help="the cells, integ1 among them (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="models, temperature and vdd (default: $SIGNOFF_HEADER)")
    parser.add_argument("--dir", help="folder for the decks and logs (default: $SIGNOFF_DIR)")
    parser.add_argument("--frequency", type=float, default=FREQUENCY_HZ, help="reading frequency, Hz")
    parser.add_argument("--low", type=float, default=LOW_VOD_V, help="vod of the low reading, V")
    parser.add_argument("--decks-only", action="store_true", help="write the decks and run nothing")
    arguments = parser.parse_args(argv)
    if not arguments.frequency > 0:
        parser.error("--frequency must be positive")
    if not arguments.low < 0:
        parser.error("--low must be negative")

    corner = os.environ.get("SIGNOFF_CORNER", "the header's corner")
    temperature = os.environ.get("SIGNOFF_TEMP")
    points = (Point("mid", 0.0), Point("low", arguments.low))
    figures = {}
    try:
        netlist = locate(arguments.netlist, "SIGNOFF_NETLIST", "netlist")
        header = locate(arguments.header, "SIGNOFF_HEADER", "header")
        folder = locate(arguments.dir, "SIGNOFF_DIR", "run's folder")
        if not header.is_file():
            raise BenchError(f"{header}: no such file")
        folder.mkdir(parents=True, exist_ok=True)

        # copy the cells with CMC as a port
        text = netedit.copy(netlist, folder / COPY, CELL, [CMFB_NET])
        ports = netedit.ports(text, CELL)
        (folder / ".spiceinit").write_text(SPICEINIT)
        print(f"{NAME}: {CELL} with {CMFB_NET} exposed in {folder / COPY}; "
              f"left open: {' '.join(left_open(ports)) or 'none'}", flush=True)

        for point in points:
            # run op and ac for one vod
            name = f"{NAME}_{point.name}"
            text = deck(ports, header, folder / COPY, point, arguments.frequency)
            if arguments.decks_only:
                (folder / f"{name}.sp").write_text(text)
                print(f"{NAME}: wrote {folder / name}.sp", flush=True)
                continue
            start = time.monotonic()
            log = simulate(folder, name, text, float(temperature) if temperature else None)
            numbers = values(log, folder / f"{name}.log")
            check(point, numbers, arguments.frequency, folder / f"{name}.log")
            if "Transient op" in log:
                print(f"{NAME}: vod {point.vod:g} V: the operating point needed ngspice's transient fallback",
                      flush=True)

            print(f"{NAME}: vod {point.vod:g} V at {corner} in {time.monotonic() - start:.1f} s: "
                  f"vod {round(numbers['vod_dc'], 6) + 0.0:.6f} V, output common mode {numbers['voc_dc']:.6f} V "
                  f"against VCM {numbers['vcm_dc']:.6f} V, vid {numbers['vid_dc'] * 1e3:.4f} mV, "
                  f"{numbers['gain_db']:.4f} dB at {numbers['read_hz']:g} Hz and "
                  f"{numbers['gain_below_db']:.4f} dB at {numbers['below_hz']:g} Hz", flush=True)
            figures[f"ac_gain_{point.name}_db"] = f"{numbers['gain_db']:.4f}"
            figures[f"ac_vod_{point.name}"] = f"{round(numbers['vod_dc'], 6) + 0.0:.6f}"
    except (BenchError, netedit.NetlistError) as error:
        print(f"{NAME}: cannot run: {error}", file=sys.stderr)
        return 2
    except ReadingError as error:
        print(f"{NAME}: FAIL {error}", file=sys.stderr)
        return 1

    for figure, text in figures.items():
        print(f"{figure} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
