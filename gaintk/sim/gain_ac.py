# Open-loop AC gain of the OTA at a forced output

import argparse
import os
import sys
import time
from dataclasses import dataclass

from gaintk.sim import acbench, netedit
from gaintk.sim.acbench import CELL, CMFB_NET, OUTPUT_TOLERANCE_V, PHASE_1, BenchError, ReadingError, simulate

NAME = "gain_ac"
COPY = f"{CELL}_ac.spice"
FREQUENCY_HZ = 10.0
LOW_VOD_V = -1.0
TIMEOUT = 600           # s for one ngspice run; a run takes about 5 s

# limits on a reading
FLAT_DB = 0.05

PRINTED = (*acbench.OPERATING_FIGURES, "gain_db", "gain_below_db", "read_hz", "below_hz")


@dataclass(frozen=True)
class Point:
    name: str
    vod: float


def pins_of(ports):
    return acbench.pins_of(ports, PHASE_1)


def left_open(ports):
    return acbench.left_open(ports, PHASE_1)


def deck(ports, header, netlist, point, frequency):
    """The deck of one reading: the OTA held in phase 1, its output forced by the servos, op and then ac."""
    nets = pins_of(ports)
    return f"""* {CELL} open-loop gain at vod = {point.vod:g} V, phase 1 held
.include "{header}"
.include "{netlist}"
{acbench.servo_parameters(point.vod)}

{acbench.surroundings(PHASE_1)}

{acbench.instance(nets)}

* Drive vid from the filtered error of vod, limited so that the operating point converges.
* The filter's corner lies near 1e-10 Hz, so the servo holds only the DC, and the AC stimulus
* adds to vid. The gain is read from vid at the pins, which keeps the servo out of the figure.
{acbench.differential_servo()}
VSTIM STIM 0 DC 0 AC 1
BSUMP SUMP 0 V = {{vcm}} + (V(DIFF_SERVO)+V(STIM))/2
BSUMN SUMN 0 V = {{vcm}} - (V(DIFF_SERVO)+V(STIM))/2

{acbench.common_mode_servo()}

.control
{acbench.OPERATING_POINT}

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
    return acbench.values(text, path, PRINTED)


def check(point, numbers, frequency, path):
    """Refuse a reading away from the forced output or off the flat part of the gain."""
    if abs(numbers["read_hz"] - frequency) > 1e-6 * frequency:
        raise BenchError(f"{path}: read at {numbers['read_hz']:g} Hz, not {frequency:g} Hz")
    acbench.check_output(numbers, point.vod, path)
    step = numbers["gain_db"] - numbers["gain_below_db"]
    if abs(step) > FLAT_DB:
        raise ReadingError(f"{path}: the gain changes by {step:+.4f} dB from {numbers['below_hz']:g} Hz to "
                           f"{numbers['read_hz']:g} Hz, more than {FLAT_DB:g} dB, so {frequency:g} Hz is off its "
                           "flat part; read lower with --frequency")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m gaintk.sim.{NAME}",
                                     description="Open-loop AC gain of the OTA in phase 1 at vod = 0 and at a low vod.")
    acbench.add_locations(parser)
    parser.add_argument("--frequency", type=float, default=FREQUENCY_HZ, help="reading frequency, Hz")
    parser.add_argument("--low", type=float, default=LOW_VOD_V, help="vod of the low reading, V")
    arguments = parser.parse_args(argv)
    if not arguments.frequency > 0:
        parser.error("--frequency must be positive")
    if not arguments.low < 0:
        parser.error("--low must be negative")

    corner = os.environ.get("SIGNOFF_CORNER", "the header's corner")
    temperature = acbench.corner_temperature()
    points = (Point("mid", 0.0), Point("low", arguments.low))
    figures = {}
    try:
        netlist, header, folder = acbench.prepare(arguments)

        # copy the cells with CMC as a port
        text = netedit.copy(netlist, folder / COPY, CELL, [CMFB_NET])
        ports = netedit.ports(text, CELL)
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
            log = simulate(folder, name, text, temperature, TIMEOUT)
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
