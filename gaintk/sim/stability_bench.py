# Loop-break and peaking bench of the OTA

import argparse
import contextlib
import io
import math
import os
import re
import sys
import time
from dataclasses import dataclass

from gaintk.sim import acbench, netedit, stability
from gaintk.sim.acbench import CELL, CMFB_NET, PHASE_2, VALUE, BenchError, ReadingError, number, simulate
from gaintk.sim.waves import WaveError, read_spectrum

NAME = "stability_bench"
LOOPS_FILE = "stability.txt"
PEAKING_FILE = "peaking.txt"
START_HZ = 1e3
STOP_HZ = 20e9
# The boosters' resonances are a few percent wide, and ac costs little beside loading the kit.
POINTS_PER_DECADE = 100
VOD_V = 0.0
TIMEOUT = 300           # s for one ngspice run; a run takes a few seconds

NODE = re.compile(r"^([\w.]+) = (\S+)\s*$", re.M)
INSTANCE = "xdut"

# Runs of one ac card print the same frequencies to nine digits, so columns that differ by more
# than this come from another sweep and cannot share a file.
FREQUENCY_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Loop:
    name: str
    instance: str
    terminals: tuple
    nodes: tuple
    gate: str = ""

    @property
    def breaks(self):
        return tuple(f"{node}_BRK" for node in self.nodes)


MAIN = Loop("main", "XPAIR", ("GA", "GB"), ("SUMP", "SUMN"))
BOOSTERS = (
    Loop("bpp", "XBP1B", ("IN",), ("FOLDP",), "GCP1"),
    Loop("bpn", "XBP2B", ("IN",), ("FOLDN",), "GCP2"),
    Loop("bnp", "XBN1B", ("IN",), ("SINKP",), "GCN1"),
    Loop("bnn", "XBN2B", ("IN",), ("SINKN",), "GCN2"),
)
LOOPS = (MAIN, *BOOSTERS)


@dataclass(frozen=True)
class Sweep:
    start: float
    stop: float
    per_decade: int

    @property
    def card(self):
        return f"ac dec {self.per_decade} {number(self.start)} {number(self.stop)}"


@dataclass
class Copy:
    name: str
    text: str
    exposed: list


def expected_figures(peaking):
    names = [figure for loop in LOOPS for figure in (f"pm_{loop.name}_deg", f"fc_{loop.name}_mhz")]
    names.append("pm_booster_deg")
    if peaking:
        names += [figure for loop in BOOSTERS for figure in (f"pm_{loop.name}_peak_deg", f"peak_{loop.name}_db")]
        names.append("pm_booster_peak_deg")
    return names


# bench copies of the netlist

def exposure(text, nets):
    """CMC and those of the nets that are not ports of the cell already."""
    ports = {port.upper() for port in netedit.ports(text, CELL)}
    return [CMFB_NET, *(net for net in nets if net.upper() not in ports)]


def broken_copy(text, loop):
    """The cells with the loop's instance sensing its nodes through new nets, and those nets as ports."""
    for terminal, node, net in zip(loop.terminals, loop.nodes, loop.breaks):
        text = netedit.split(text, CELL, loop.instance, terminal, net)
    exposed = exposure(text, [*loop.nodes, *loop.breaks])
    return Copy(f"{CELL}_{loop.name}.spice", netedit.expose(text, CELL, exposed), exposed)


def held_copy(text):
    """The cells with CMC as a port, for the operating point that every deck starts from."""
    return Copy(f"{CELL}_held.spice", netedit.expose(text, CELL, [CMFB_NET]), [CMFB_NET])


def closed_copy(text):
    """The cells with every loop closed and the boosters' nodes as ports."""
    exposed = exposure(text, [node for loop in BOOSTERS for node in loop.nodes])
    return Copy(f"{CELL}_closed.spice", netedit.expose(text, CELL, exposed), exposed)


# decks

def surroundings(ports, exposed, header, netlist, title, sweep, start=""):
    nets = acbench.pins_of(ports, PHASE_2, exposed)
    inductance = number(acbench.SERVO_L_H)
    corner = number(float(f"{acbench.servo_corner_hz():.2g}"))
    reactance = number(float(f"{2 * math.pi * sweep.start * acbench.SERVO_L_H:.2g}"))
    return f"""* {CELL} {title}, phase 2 held
.include "{header}"
.include "{netlist}"
{acbench.servo_parameters(VOD_V)}

{acbench.surroundings(PHASE_2)}

{acbench.instance(nets)}

* Hold SUMP and SUMN, which only capacitors reach in phase 2, from the filtered error of vod
* through {inductance} H each. The filters' corner is {corner} Hz, and each inductor is {reactance} ohm
* at {number(sweep.start)} Hz, so the servos set the DC and leave the loops alone at every frequency read.
{acbench.differential_servo()}
BSUMP SUMP_DRIVE 0 V = {{vcm}} + V(DIFF_SERVO)/2
BSUMN SUMN_DRIVE 0 V = {{vcm}} - V(DIFF_SERVO)/2
LSUMP SUMP_DRIVE SUMP {inductance}
LSUMN SUMN_DRIVE SUMN {inductance}

{acbench.common_mode_servo()}
{start}"""


def operating_deck(ports, copy, header, netlist, sweep):
    """The deck that finds the operating point of the held block and prints every node."""
    return surroundings(ports, copy.exposed, header, netlist, "operating point", sweep) + f"""
.control
op
print all
{acbench.OPERATING_READOUT}
.endc
.end
"""


def nodeset(nodes, exposed):
    """.nodeset cards for every node of the operating point, under the names that the deck gives them."""
    lifted = {net.lower() for net in exposed}
    cards = []
    for name, value in nodes.items():
        inner = name.removeprefix(f"{INSTANCE}.")
        cards.append(f".nodeset v({inner if inner in lifted else name})={value}")
    return ("\n* Start from the operating point that the deck op found, which the injection sources leave\n"
            "* as it is, so that Newton converges in a few steps rather than through gmin stepping.\n"
            + "\n".join(cards) + "\n")


def node_voltages(log, path):
    """The node voltages that print all wrote, by their lower-case names."""
    nodes = {}
    for name, value in NODE.findall(log):
        name = name.lower()
        if name in acbench.OPERATING_FIGURES or name in nodes:
            continue
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{path}: node {name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{path}: node {name} = {value} is not a number")
        nodes[name] = value
    if f"{INSTANCE}.foldp" not in nodes:
        raise BenchError(f"{path}: ngspice printed no node voltages")
    return nodes


def analysis(sweep, vector, expression, file):
    return f""".control
{acbench.OPERATING_POINT}

{sweep.card}
let {vector} = {expression}
set wr_singlescale
set wr_vecnames
wrdata {file} {vector}
.endc
.end
"""


def loop_deck(ports, copy, header, netlist, loop, sweep, start=""):
    """The deck that breaks one loop: op, then ac with T written to loop_NAME.txt."""
    text = surroundings(ports, copy.exposed, header, netlist, f"loop {loop.name} broken at {loop.instance}",
                        sweep, start)
    source = f"V{loop.name.upper()}"
    if loop is MAIN:
        text += f"""
* Inject vid in series with the input pair's gates, whose capacitance is small beside that of
* the capacitors on SUMP and SUMN, so the voltage injection reads T closely.
{source}P SUMP_BRK SUMP DC 0 AC 0.5
{source}N SUMN_BRK SUMN DC 0 AC 0.5 180
"""
        expression = "-(v(sump) - v(sumn)) / (v(sump_brk) - v(sumn_brk))"
    else:
        node, net = loop.nodes[0], loop.breaks[0]
        text += f"""
* Inject in series with the booster's input. It is a MOS gate, whose impedance is far higher
* than that of {node} at the loop's crossing, so the voltage injection reads T.
{source} {net} {node} DC 0 AC 1
"""
        expression = f"-v({node.lower()}) / v({net.lower()})"
    return text + "\n" + analysis(sweep, loop.name, expression, f"loop_{loop.name}.txt")


def peaking_deck(ports, copy, header, netlist, loop, sweep, start=""):
    """The deck that drives one cascode gate with a current, every loop closed, and writes the
    response at the cascode's source to peak_NAME.txt."""
    text = surroundings(ports, copy.exposed, header, netlist, f"closed-loop response of {loop.name} from {loop.gate}",
                        sweep, start)
    text += f"""
* drive the cascode gate
I{loop.name.upper()} 0 {loop.gate} DC 0 AC 1
"""
    return text + "\n" + analysis(sweep, loop.name, f"v({loop.nodes[0].lower()})", f"peak_{loop.name}.txt")


def decks(broken, closed, header, folder, sweep, peaking, nodes=None):
    """Every deck but op by its name, each starting from the operating point where it is known."""
    def start(copy):
        return nodeset(nodes, copy.exposed) if nodes else ""

    found = {}
    for loop in LOOPS:
        copy = broken[loop.name]
        found[f"loop_{loop.name}"] = loop_deck(netedit.ports(copy.text, CELL), copy, header, folder / copy.name,
                                               loop, sweep, start(copy))
    for loop in BOOSTERS if peaking else ():
        found[f"peak_{loop.name}"] = peaking_deck(netedit.ports(closed.text, CELL), closed, header,
                                                  folder / closed.name, loop, sweep, start(closed))
    return found


# results

def read_column(path, name):
    try:
        spectrum = read_spectrum(path, [name])
    except WaveError as error:
        raise BenchError(str(error)) from None
    return spectrum["frequency"], spectrum.response(name)


def merge(folder, runs, file):
    """Write the columns of several runs, which must share one frequency grid, into one file."""
    frequency, columns = None, {}
    for name, path in runs:
        points, values = read_column(path, name)
        if frequency is None:
            frequency = points
        elif len(points) != len(frequency) or any(abs(a - b) > FREQUENCY_TOLERANCE * b
                                                  for a, b in zip(points, frequency)):
            raise BenchError(f"{path}: the frequencies differ from those of {runs[0][1]}")
        columns[name] = values

    names = ["frequency"] + [name for name in columns for _ in range(2)]
    lines = [" " + "".join(f"{name:<16s}" for name in names)]
    for k, point in enumerate(frequency):
        row = [point] + [part for values in columns.values() for part in (values[k].real, values[k].imag)]
        lines.append("".join(f" {value: .10e} " for value in row))
    (folder / file).write_text("\n".join(lines) + "\n")
    return frequency, columns


def report_sign(frequency, columns):
    """Print T at the lowest frequency, where a loop with negative feedback starts positive."""
    for name, values in columns.items():
        value = values[0]
        feedback = "negative" if value.real > 0 else "positive"
        print(f"{NAME}: loop {name}: T = {abs(value):.4g} at {math.degrees(math.atan2(value.imag, value.real)):.2f} "
              f"deg at {frequency[0]:g} Hz, so {feedback} feedback", flush=True)


def analyse(folder, peaking):
    """Run the margins of gaintk.sim.stability on the two files, print what it printed, and give
    the exit status."""
    arguments = ["--loops", str(folder / LOOPS_FILE)]
    if peaking:
        arguments += ["--peaking", str(folder / PEAKING_FILE)]
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = stability.main(arguments)
    text = output.getvalue()
    print(text, end="", flush=True)

    printed = {name.lower() for name, _ in VALUE.findall(text)}
    missing = [name for name in expected_figures(peaking) if name not in printed]
    if missing:
        print(f"{NAME}: FAIL no {', '.join(missing)}", file=sys.stderr)
        status = max(status, 1)
    return status


# runs

def run(folder, name, text, temperature, corner, analyses=("op", "ac")):
    """Run one deck, hold its operating point to the servos' targets, and give its log."""
    start = time.monotonic()
    log = simulate(folder, name, text, temperature, TIMEOUT, analyses)
    numbers = acbench.values(log, folder / f"{name}.log", acbench.OPERATING_FIGURES)
    acbench.check_output(numbers, VOD_V, folder / f"{name}.log")
    if "Transient op" in log:
        print(f"{NAME}: {name}: the operating point needed ngspice's transient fallback", flush=True)
    print(f"{NAME}: {name} at {corner} in {time.monotonic() - start:.1f} s: "
          f"vod {round(numbers['vod_dc'] * 1e3, 4) + 0.0:.4f} mV, output common mode {numbers['voc_dc']:.6f} V "
          f"against VCM {numbers['vcm_dc']:.6f} V, vid {numbers['vid_dc'] * 1e3:.4f} mV", flush=True)
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m gaintk.sim.{NAME}",
                                     description="Phase margins of the OTA's main loop and four booster loops in "
                                                 "phase 2, each loop broken in turn, and the boosters' closed-loop "
                                                 "peaking.")
    acbench.add_locations(parser)
    parser.add_argument("--start", type=float, default=START_HZ, help="lowest frequency, Hz")
    parser.add_argument("--stop", type=float, default=STOP_HZ, help="highest frequency, Hz")
    parser.add_argument("--points", type=int, default=POINTS_PER_DECADE, help="points a decade")
    parser.add_argument("--no-peaking", action="store_true", help="break the loops only")
    arguments = parser.parse_args(argv)
    if not 0 < arguments.start < arguments.stop:
        parser.error("--start must be positive and below --stop")
    if arguments.points < 1:
        parser.error("--points must be 1 or more")

    sweep = Sweep(arguments.start, arguments.stop, arguments.points)
    peaking = not arguments.no_peaking
    corner = os.environ.get("SIGNOFF_CORNER", "the header's corner")
    temperature = acbench.corner_temperature()
    started = time.monotonic()
    try:
        netlist, header, folder = acbench.prepare(arguments)
        source = netedit.read(netlist)
        ports = netedit.ports(source, CELL)

        # write the bench copies of the cells
        held = held_copy(source)
        broken = {loop.name: broken_copy(source, loop) for loop in LOOPS}
        closed = closed_copy(source)
        for copy in (held, *broken.values(), closed):
            (folder / copy.name).write_text(copy.text)
        for loop in LOOPS:
            print(f"{NAME}: loop {loop.name} broken at {loop.instance} {' '.join(loop.terminals)} "
                  f"in {folder / broken[loop.name].name}", flush=True)
        print(f"{NAME}: {sweep.card}, servo filters' corner {acbench.servo_corner_hz():.1e} Hz; left open: "
              f"{' '.join(acbench.left_open(ports, PHASE_2)) or 'none'}", flush=True)

        operating = operating_deck(netedit.ports(held.text, CELL), held, header, folder / held.name, sweep)
        if arguments.decks_only:
            (folder / "op.sp").write_text(operating)
            written = decks(broken, closed, header, folder, sweep, peaking)
            for name, text in written.items():
                (folder / f"{name}.sp").write_text(text)
            print(f"{NAME}: wrote op.sp {' '.join(f'{name}.sp' for name in written)} in {folder}", flush=True)
            return 0

        # find the operating point once
        log = run(folder, "op", operating, temperature, corner, ("op",))
        nodes = node_voltages(log, folder / "op.log")

        # run each deck from it
        for name, text in decks(broken, closed, header, folder, sweep, peaking, nodes).items():
            run(folder, name, text, temperature, corner)

        # gather the columns
        frequency, columns = merge(folder, [(loop.name, folder / f"loop_{loop.name}.txt") for loop in LOOPS],
                                   LOOPS_FILE)
        report_sign(frequency, columns)
        if peaking:
            merge(folder, [(loop.name, folder / f"peak_{loop.name}.txt") for loop in BOOSTERS], PEAKING_FILE)
    except (BenchError, netedit.NetlistError) as error:
        print(f"{NAME}: cannot run: {error}", file=sys.stderr)
        return 2
    except ReadingError as error:
        print(f"{NAME}: FAIL {error}", file=sys.stderr)
        return 1

    print(f"{NAME}: every run at {corner} in {time.monotonic() - started:.1f} s", flush=True)
    return analyse(folder, peaking)


if __name__ == "__main__":
    sys.exit(main())
