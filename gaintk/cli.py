# gaintk command line

import os
import sys
from pathlib import Path

import click

from gaintk.pdk.sky130 import KitError
from gaintk.prim import CapArray, DiffPair, GuardRing, Mirror, ParameterError, Switch
from gaintk.sim.couplings import BREAKDOWN


def build(primitive, output, **parameters):
    """Validate, draw and write one primitive; a bad parameter exits with status 2."""
    try:
        cell = primitive(**parameters)
    except ParameterError as error:
        option = error.parameter.replace("_", "-")
        raise click.BadParameter(str(error).split(": ", 1)[1], param_hint=f"--{option}")
    except KitError as error:
        raise click.UsageError(str(error))
    for path in cell.write(output):
        click.echo(f"wrote {path}")


@click.group()
def main():
    """gaintk: switched-capacitor front-end primitives on SKY130."""


@main.group()
def prim():
    """Draw a primitive: CELL.gds, CELL.spice and its declared parameters, CELL.toml."""


@prim.command()
@click.option("--dev", default="nfet_01v8", show_default=True)
@click.option("--w", type=float, default=4.0, show_default=True, help="width per finger, um")
@click.option("--l", type=float, default=0.5, show_default=True, help="length, um")
@click.option("--fingers", type=int, default=8, show_default=True, help="fingers per device")
@click.option("--pattern", default="ABBA", show_default=True, help="ABBA or ABAB")
@click.option("--dummies", type=int, default=2, show_default=True, help="dummy gates per row end")
@click.option("--name", default="pair", show_default=True)
@click.option("-o", "--output", type=click.Path(file_okay=False), default=".", show_default=True)
def pair(output, **parameters):
    """A differential pair in its guard ring."""
    build(DiffPair, output, **parameters)


@prim.command()
@click.option("--guard", default="psub", show_default=True, help="psub (p-tap) or nwell (n-tap)")
@click.option("--width", type=float, default=10.0, show_default=True, help="inside width, um")
@click.option("--height", type=float, default=6.0, show_default=True, help="inside height, um")
@click.option("--name", default="guardring", show_default=True)
@click.option("-o", "--output", type=click.Path(file_okay=False), default=".", show_default=True)
def guardring(output, **parameters):
    """A closed tap ring with its pin B."""
    build(GuardRing, output, **parameters)


@prim.command()
@click.option("--dev", default="nfet_01v8", show_default=True)
@click.option("--w", type=float, default=2.0, show_default=True, help="width per finger, um")
@click.option("--l", type=float, default=1.0, show_default=True, help="length, um")
@click.option("--ratio", default="1:4", show_default=True, help="reference to output units, N:M")
@click.option("--guard", default="", help="psub for NMOS, nwell for PMOS  [default: the device's]")
@click.option("--dummies", type=int, default=1, show_default=True, help="dummy gates per row end")
@click.option("--name", default="mirror", show_default=True)
@click.option("-o", "--output", type=click.Path(file_okay=False), default=".", show_default=True)
def mirror(output, **parameters):
    """A current mirror of two-finger units, the reference units spread among the outputs."""
    build(Mirror, output, **parameters)


@prim.command()
@click.option("--kind", default="tgate", show_default=True, help="nmos, pmos or tgate")
@click.option("--ndev", default="nfet_01v8_lvt", show_default=True)
@click.option("--wn", type=float, default=2.5, show_default=True, help="NMOS width per finger, um")
@click.option("--ln", type=float, default=0.15, show_default=True, help="NMOS length, um")
@click.option("--pdev", default="pfet_01v8_lvt", show_default=True)
@click.option("--wp", type=float, default=5.0, show_default=True, help="PMOS width per finger, um")
@click.option("--lp", type=float, default=0.35, show_default=True, help="PMOS length, um")
@click.option("--fingers", type=int, default=4, show_default=True, help="fingers per device")
@click.option("--dummies", type=int, default=1, show_default=True, help="dummy gates per row end")
@click.option("--name", default="switch", show_default=True)
@click.option("-o", "--output", type=click.Path(file_okay=False), default=".", show_default=True)
def switch(output, **parameters):
    """An NMOS, PMOS or transmission-gate switch, each device in its own guard ring."""
    build(Switch, output, **parameters)


@prim.command()
@click.option("--dev", default="cap_mim_m3_1", show_default=True)
@click.option("--unit-pf", "unit_pf", type=float, default=0.5, show_default=True, help="capacitance of one unit, pF")
@click.option("--groups", default="1,4", show_default=True, help="units of each capacitor, such as 1,4,1,4")
@click.option("--centroid", is_flag=True, help="common-centroid placement; without it the groups follow each other")
@click.option("--shields", default="all", show_default=True,
              help="all, or top to shield the top plates' tracks and buses only")
@click.option("--name", default="caparray", show_default=True)
@click.option("-o", "--output", type=click.Path(file_okay=False), default=".", show_default=True)
def caparray(output, **parameters):
    """MIM capacitors of equal units with a ring of dummy units and an SH shield net."""
    build(CapArray, output, **parameters)


@main.group()
def size():
    """Size a block from the gm/ID tables."""


@size.command("integ1")
@click.option("--fs", type=float, default=20e6, show_default=True, help="clock frequency, Hz")
@click.option("--luts", default="build/luts", show_default=True, help="folder of the gm/ID tables (make luts)")
@click.option("-o", "--output", default="designs/integ1/design.toml", show_default=True)
def size_integ1(fs, luts, output):
    """Write the integrator's design point and print its predicted settling at W and W/2."""
    from gaintk.sizing.integ1 import SizingError, TableError, phase_ns, size as size_design, to_toml

    try:
        design = size_design(luts)
    except (SizingError, TableError) as error:
        click.echo(f"size: cannot size integ1: {error}")
        sys.exit(2)
    command = f"gaintk size integ1 --fs {fs / 1e6:g}e6 --luts {luts}"
    Path(output).write_text(to_toml(design, command))
    click.echo(f"wrote {output}")
    click.echo(f"phase of {phase_ns(fs):.2f} ns at {fs / 1e6:g} MHz, settling limit 20 ns")
    click.echo("corner  gm mS  GBW MHz  gain mid/edge dB  IDD mA  settle ns  with W/2 ns  wake ns")
    for corner, p in design["prediction"].items():
        click.echo(f"{corner:6}  {p['gm_ms']:5.2f}  {p['gbw_mhz']:7.1f}  {p['dc_gain_mid_db']:6.1f} / "
                   f"{p['dc_gain_edge_db']:5.1f}    {p['idd_ma']:6.3f}  {p['settle_ns']:9.2f}  "
                   f"{p['settle_half_pair_ns']:11.2f}  {p['wake_ns']:7.1f}")


@main.group()
def block():
    """Build a block from its committed design point."""


@block.command("integ1")
@click.option("--fs", type=float, default=20e6, show_default=True, help="clock frequency, Hz")
@click.option("--design", help="design point  [default: the committed designs/integ1/design.toml]")
@click.option("-o", "--output", type=click.Path(file_okay=False), default="build/integ1", show_default=True)
def block_integ1(fs, design, output):
    """Render the integrator's schematic, integ1.spice, and draw its layout, integ1.gds, from its design point.

    integ1.toml beside them declares each placed primitive's ring and dummies for gaintk check
    layout. A net that the router cannot finish is named, and no layout is written.
    """
    from gaintk.blocks import integ1
    from gaintk.layout.router import RouteError

    if fs != 20e6:
        raise click.BadParameter("the design point is sized for 20 MHz only", param_hint="--fs")
    path, source = (design, design) if design else (integ1.DESIGN, "designs/integ1/design.toml")
    try:
        written = integ1.write_netlist(output, path, source)
        click.echo(f"wrote {written}")
        gds, block = integ1.write_layout(output, path, source)
    except (integ1.DesignError, ParameterError, KitError) as error:
        click.echo(f"block: cannot build integ1: {error}")
        sys.exit(2)
    except RouteError as error:
        click.echo(f"block: cannot route integ1: {error}")
        sys.exit(1)
    click.echo(f"wrote {gds} ({block.area_um2:.0f} um2) and its declarations")


@main.group()
def check():
    """The project's own checks."""


@check.command()
@click.option("--guard", help="declared ring types (psub, nwell, psub,nwell or none), in place of CELL.toml")
@click.option("--dummies", type=click.IntRange(min=0), help="declared dummies per row end, in place of CELL.toml")
@click.argument("layouts", nargs=-1, required=True)
def layout(layouts, guard, dummies):
    """Check each primitive's guard ring and dummies by device extraction on its GDS.

    The declared ring types and dummies come from --guard and --dummies, or else from the
    parameters written beside the layout (CELL.toml). A cell placed as instances is read
    through its whole hierarchy. A block, whose CELL.toml holds a [cells.NAME] table for each
    placed primitive, has every placed cell checked against its own table.
    """
    from gaintk.checks.layout import CheckError, Declaration, check_block, check_layout, is_block

    if (guard is None) != (dummies is None):
        raise click.UsageError("give --guard and --dummies together, or neither")
    try:
        declaration = None if guard is None else Declaration(guard, dummies)
    except CheckError as error:
        raise click.BadParameter(str(error).split(": ", 1)[1], param_hint="--guard")
    failed, broken = 0, 0
    for path in layouts:
        try:
            if declaration is None and is_block(path):
                reports = check_block(path)
            else:
                reports = [check_layout(path, declaration)]
        except (CheckError, KitError) as error:
            click.echo(f"{path}: cannot check: {error}")
            broken += 1
            continue
        for report in reports:
            for finding in report.findings:
                click.echo(f"{report.cell}: {'pass' if finding.ok else 'FAIL'} {finding.message}")
            failed += not report.ok
    if broken:
        sys.exit(2)
    if failed:
        sys.exit(1)


@main.group(invoke_without_command=False)
def sim():
    """Run a block's benches over corners and mismatch, and write its datasheet."""


@sim.command("integ1")
@click.option("--corners", "corner_names", default="", help="corners, with commas between them (default: the limits file's)")
@click.option("--crossings", is_flag=True, help="add the four corner crossings of the specification")
@click.option("--mc", type=int, default=0, show_default=True, help="mismatch samples at each corner; 0 runs the nominal only")
@click.option("--seed", type=int, default=7, show_default=True, help="seed from which each sample's seed follows")
@click.option("--benches", "bench_names", default="", help="benches, with commas between them (default: every bench)")
@click.option("--jobs", type=int, default=None, help="workers, each with one ngspice thread (default: the cores)")
@click.option("--netlist", type=click.Choice(["schematic", "extracted"]), default="schematic", show_default=True)
@click.option("--dask", "address", default=None, help="run on the dask.distributed scheduler at this address")
@click.option("--datasheet", "output", type=click.Path(dir_okay=False), default=None,
              help="datasheet to write (default: designs/integ1/datasheet.md)")
@click.option("--runs", type=click.Path(file_okay=False), default=None, help="folder of the runs (default: build/integ1/sim)")
def sim_integ1(corner_names, crossings, mc, seed, bench_names, jobs, netlist, address, output, runs):
    """Run every bench of integ1 at each corner and over mismatch samples.

    Writes build/integ1/sim/RUN/results.csv and the datasheet. Exits with 2 for a bad value,
    having written nothing, and with 1 when a sample failed, which is counted and listed.
    """
    from gaintk.sim import simulate

    try:
        choice = simulate.choose(corner_names, crossings, mc, seed, bench_names, jobs, netlist)
    except simulate.ParameterError as error:
        raise click.BadParameter(str(error), param_hint=error.parameter)
    executor = client = None
    if address:
        try:
            from distributed import Client
            client = Client(address, timeout=10)
        except (ImportError, OSError, TimeoutError, ValueError) as error:
            raise click.BadParameter(f"no dask scheduler at {address}: {error}", param_hint="--dask")
        executor = client.get_executor()
    try:
        folder, found = simulate.simulate(choice, simulate.command_line(choice), output, runs, executor,
                                          echo=click.echo)
    except (simulate.datasheet.DatasheetError, simulate.results.ResultsError) as error:
        click.echo(f"sim: cannot write the datasheet: {error}")
        sys.exit(1)
    finally:
        if client is not None:
            client.close()
    bad = [result for result in found if result.failure]
    if bad:
        click.echo(f"sim: {len(bad)} of {len(found)} runs FAILED and give no figure; they are listed above and "
                   "in the datasheet")
        sys.exit(1)
    click.echo(f"sim: {len(found)} runs, none failed")


@main.group()
def report():
    """Reports on built and extracted cells."""


@report.command()
@click.argument("netlist")
@click.option("--declared", help="CELL.toml with the declared groups and unit_pf")
@click.option("--groups", help="units of each capacitor, such as 1,4,1,4, in place of --declared")
@click.option("--unit-pf", "unit_pf", type=float, help="capacitance of one unit, pF, with --groups")
@click.option("--update", "document", help="Markdown file whose part after its marker line is replaced by the report")
@click.option("--commit", default="an unnamed tree", help="the commit of the build, for --update")
def caps(netlist, declared, groups, unit_pf, document, commit):
    """Group capacitance, ratio errors and top-plate coupling of an extracted capacitor array.

    Exits with 2 when the netlist cannot be read or lacks a group's nets, and with 1 when its
    devices do not make the declared array.
    """
    from gaintk.prim.caparray import parse_groups
    from gaintk.sim.caps import NetlistError, analyse, markdown, read_declaration, read_netlist, update

    if bool(declared) == bool(groups or unit_pf is not None):
        raise click.UsageError("give --declared, or --groups with --unit-pf")
    try:
        if declared:
            counts, unit_pf = read_declaration(declared)
        else:
            if not groups or unit_pf is None:
                raise click.UsageError("give --groups and --unit-pf together")
            try:
                counts = parse_groups(groups)
            except ParameterError as error:
                raise click.BadParameter(str(error).split(": ", 1)[1], param_hint="--groups")
        result = analyse(read_netlist(netlist), counts, unit_pf)
    except (NetlistError, KitError) as error:
        click.echo(f"caps: cannot report: {error}")
        sys.exit(2)
    if result.problems:
        for problem in result.problems:
            click.echo(f"caps: FAIL {problem}")
        sys.exit(1)
    if not document:
        click.echo(markdown(result), nl=False)
        return
    source = declared or f"--groups {groups} --unit-pf {unit_pf:g}"
    try:
        update(document, result, netlist, source, commit)
    except NetlistError as error:
        click.echo(f"caps: cannot update: {error}")
        sys.exit(2)
    click.echo(f"wrote {document}")


@report.command("couplings")
@click.argument("netlist")
@click.option("--nets", default=",".join(BREAKDOWN),
              show_default=True, help="nets to break down by counterpart, with commas between them")
@click.option("--largest", type=click.IntRange(min=1), default=6, show_default=True,
              help="counterparts listed for each net")
@click.option("--design", help="design point that gives the unit  [default: the committed designs/integ1/design.toml]")
def report_couplings(netlist, nets, largest, design):
    """Clock, signal and DP/DN couplings of an extracted integ1, judged against their limits.

    Exits with 1 when a limit fails, and with 2 when the netlist cannot be read, lacks a net
    that a limit or the breakdown needs, or the design point gives no unit.
    """
    from gaintk.blocks import integ1
    from gaintk.sim import couplings as coupling

    asked = [net.strip().upper() for net in nets.split(",") if net.strip()]

    # read the netlist and the unit
    try:
        found = coupling.read_couplings(netlist)
        missing = coupling.missing_nets(found, coupling.required_nets(asked))
        if missing:
            raise coupling.CouplingError(f"{found.source}: no net {', '.join(missing)}")
        unit_pf = (integ1.load(design) if design else integ1.load())["caps"]["unit_pf"]
        if isinstance(unit_pf, bool) or not isinstance(unit_pf, (int, float)) or unit_pf <= 0:
            raise integ1.DesignError(f"[caps] unit_pf = {unit_pf!r} is not a capacitance")
    except (coupling.CouplingError, integ1.DesignError) as error:
        click.echo(f"couplings: cannot report: {error}")
        sys.exit(2)
    except KeyError:
        click.echo(f"couplings: cannot report: {design or integ1.DESIGN}: no [caps] unit_pf")
        sys.exit(2)
    sampling_ff = coupling.SAMPLING_UNITS * unit_pf * 1e3
    feedback_ff = coupling.FEEDBACK_UNITS * unit_pf * 1e3
    click.echo(f"couplings: {found.source}, {len(found.pairs)} net pairs on {len(found.nets)} nets, "
               f"Cs = {sampling_ff:g} fF, Cf = {feedback_ff:g} fF")

    # break each net down by counterpart
    click.echo("\nLargest couplings by counterpart, fF")
    for net in asked:
        total, parts = coupling.largest(found, net, largest)
        click.echo(f"{net:<8} total {total:10.4f}")
        for other, value in parts:
            click.echo(f"  {other:<14} {value:10.4f}")

    # net each phase against its complement
    click.echo("\nClock onto the CMFB, fF (net = phase - complement)")
    click.echo(f"{'pair':<12} {'node':<7} {'phase':>9} {'complement':>11} {'net':>9}")
    for clock in coupling.clock_couplings(found):
        click.echo(f"{clock.phase + '/' + clock.complement:<12} {clock.node:<7} {clock.phase_ff:9.4f} "
                   f"{clock.complement_ff:11.4f} {clock.net_ff:+9.4f}")
    absent = coupling.missing_nets(found, coupling.HOLDS)
    if absent:
        click.echo(f"HOLD/HOLDB has no figure, because {' and '.join(absent)} is not in the netlist")
    else:
        click.echo("HOLD/HOLDB, for information only")
        for clock in coupling.clock_couplings(found, (coupling.HOLDS,)):
            click.echo(f"{clock.phase + '/' + clock.complement:<12} {clock.node:<7} {clock.phase_ff:9.4f} "
                       f"{clock.complement_ff:11.4f} {clock.net_ff:+9.4f}")

    # sum the signal couplings of each half, signed as they move g1 = Cs/Cf
    click.echo("\nError of g1 from the signal couplings, signed (+ raises g1)")
    click.echo(f"{'half':<5} {'source':<7} {'target':<7} {'fF':>9} {'of, fF':>8} {'%':>8}")
    for weight in coupling.weight_errors(found, unit_pf):
        for term in weight.terms:
            click.echo(f"{weight.half:<5} {term.source:<7} {term.target:<7} {term.coupling_ff:9.4f} "
                       f"{term.capacitor_ff:8g} {term.percent:+8.4f}")
        click.echo(f"{weight.half:<5} {'net':<15} {'':>9} {'':>8} {weight.percent:8.4f}")
        click.echo(f"{weight.half:<5} {'by magnitude':<15} {'':>9} {'':>8} {weight.magnitude:8.4f}")

    # compare DP with DN
    click.echo("\nDP against DN onto the top plates, fF")
    click.echo(f"{'top':<6} {'pair':<9} {'first':>9} {'second':>9} {'difference':>11}")
    for difference in coupling.differences(found):
        click.echo(f"{difference.top:<6} {difference.first + '/' + difference.second:<9} {difference.first_ff:9.4f} "
                   f"{difference.second_ff:9.4f} {difference.difference_ff:+11.4f}")

    # judge the limits
    click.echo("\nLimits")
    judged = coupling.limits(found, unit_pf)
    for limit in judged:
        bound = f"{'<' if limit.strict else '<='} {limit.bound:g} {limit.unit}"
        click.echo(f"{limit.name:<26} {limit.figure:8.4f} {limit.unit:<2} {bound:<10} "
                   f"{'PASS' if limit.ok else 'FAIL'}  worst {limit.worst}")
    failed = [limit for limit in judged if not limit.ok]
    if failed:
        click.echo(f"couplings: FAIL {', '.join(limit.name for limit in failed)}")
        sys.exit(1)
    click.echo(f"couplings: all {len(judged)} limits hold")


@report.command("datasheet")
@click.argument("results_file", type=click.Path(dir_okay=False))
@click.option("--datasheet", "output", type=click.Path(dir_okay=False), default=None,
              help="datasheet to write (default: designs/integ1/datasheet.md)")
def report_datasheet(results_file, output):
    """Write the integrator's datasheet and its plots from a run's results.csv and run.toml."""
    from gaintk.sim import datasheet, results

    try:
        written = datasheet.write(results_file, output)
    except (datasheet.DatasheetError, results.ResultsError) as error:
        click.echo(f"datasheet: cannot write: {error}")
        sys.exit(2)
    click.echo(f"wrote {written}")


@main.command("signoff")
@click.argument("name")
def signoff_run(name):
    """Replace this process with signoff run signoff/NAME.toml."""
    config = f"signoff/{name}.toml"
    if not Path(config).is_file():
        raise click.BadParameter(f"no {config} in {Path.cwd()}", param_hint="NAME")
    try:
        os.execvp("signoff", ["signoff", "run", config])
    except FileNotFoundError:
        click.echo("signoff is not on PATH")
        sys.exit(2)


@check.command("voltages")
@click.argument("decks", nargs=-1, type=click.Path(dir_okay=False))
@click.option("--corner", "corner_names", default="",
              help="corners, with commas between them (default: every corner of the configurations)")
@click.option("--config", "configs", multiple=True,
              help="signoff configuration whose benches and corners are scanned (default: integ1's and its crossings')")
@click.option("--at", "overrides", default="", help="temp=-40,vdd=1.71 in place of each corner's own")
@click.option("--limit", type=click.FloatRange(min=0, min_open=True), default=1.95, show_default=True,
              help="largest voltage across two terminals of a device, V")
@click.option("--runs", type=click.Path(file_okay=False), default="build/voltages", show_default=True,
              help="folder that holds each run's own folder")
@click.option("--jobs", type=click.IntRange(min=1), default=None, help="runs at a time (default: the cores)")
def check_voltages(decks, corner_names, configs, overrides, limit, runs, jobs):
    """Run bench decks with every node saved and find the largest voltage across each device of XDUT.

    With no deck, every transient bench of the configurations runs at every corner. Exits with 1
    when a device sees more than the limit between two of its terminals, and with 2 when a deck,
    the schematic or a run cannot be read.
    """
    from gaintk.sim import voltages

    # choose the runs
    try:
        table = voltages.corners(configs or voltages.CONFIGS, voltages.ROOT)
        names = [name.strip() for name in corner_names.split(",") if name.strip()] or list(table)
        chosen = [(voltages.corner(name, "", table), voltages.corner(name, overrides, table)) for name in names]
        if decks:
            benches, skipped = {Path(deck).stem: Path(deck) for deck in decks}, {}
            if len(benches) != len(decks):
                raise voltages.VoltageError("two decks of the same name, whose runs would share a folder")
        else:
            benches, skipped = voltages.bench_decks(configs or voltages.CONFIGS, voltages.ROOT)
    except voltages.VoltageError as error:
        raise click.BadParameter(str(error), param_hint="--corner, --config or --at")
    plan = [voltages.Run(bench, deck, corner, Path(runs) / voltages.run_name(deck, corner, base))
            for bench, deck in benches.items() for base, corner in chosen]
    for bench, reason in skipped.items():
        click.echo(f"voltages: {bench} is not scanned: {reason}")

    # one run: its ten worst devices
    if len(plan) == 1:
        run = plan[0]
        try:
            devices = voltages.read_netlist(run.deck)
            click.echo(f"voltages: {len(devices)} devices below XDUT, running {run.deck.name} at {run.corner.name} "
                       f"({run.corner.vdd:g} V, {run.corner.temp:g} C) in {run.folder}")
        except voltages.NetlistError as error:
            click.echo(f"voltages: cannot scan: {error}")
            sys.exit(2)
        voltages.scan_run(run, devices)
        if run.error:
            click.echo(f"voltages: cannot scan: {run.error}")
            sys.exit(2)
        click.echo(voltages.table(run.peaks))

    # many runs: the worst device of each
    else:
        click.echo(f"voltages: {len(benches)} benches at {len(chosen)} corners, {len(plan)} runs under {runs}")
        voltages.scan_runs(plan, jobs or os.cpu_count() or 1, report=lambda text: click.echo(text))
        click.echo(voltages.summary(plan, limit))

    # judge the worst of all
    failed = [run for run in plan if run.error]
    worst = voltages.worst_run(plan)
    if worst is not None:
        peak = worst.worst
        click.echo(f"worst: {peak.device} ({peak.pair_name}) {peak.value:.4f} V at {peak.time * 1e9:.3f} ns "
                   f"in {worst.bench} at {worst.corner.name}")
    if failed:
        click.echo(f"voltages: {len(failed)} of {len(plan)} runs could not be scanned, so no figure is given")
        sys.exit(2)
    click.echo(f"device_peak_v = {peak.value:.6f}")
    if peak.value > limit:
        over = sum(run.worst.value > limit for run in plan)
        click.echo(f"voltages: FAIL {peak.device} sees {peak.value:.4f} V, over the limit of {limit:g} V "
                   f"({over} of {len(plan)} runs over it)")
        sys.exit(1)
