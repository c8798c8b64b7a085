# gaintk command line

import sys

import click

from gaintk.pdk.sky130 import KitError
from gaintk.prim import DiffPair, GuardRing, Mirror, ParameterError, Switch


def build(primitive, output, **parameters):
    """Validate, draw and write one primitive; a bad parameter exits with status 2."""
    try:
        cell = primitive(**parameters)
    except ParameterError as error:
        raise click.BadParameter(str(error).split(": ", 1)[1], param_hint=f"--{error.parameter}")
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


@main.group()
def check():
    """The project's own checks."""


@check.command()
@click.option("--guard", help="declared ring types (psub, nwell or psub,nwell), in place of CELL.toml")
@click.option("--dummies", type=click.IntRange(min=0), help="declared dummies per row end, in place of CELL.toml")
@click.argument("layouts", nargs=-1, required=True)
def layout(layouts, guard, dummies):
    """Check each primitive's guard ring and dummies by device extraction on its GDS.

    The declared ring types and dummies come from --guard and --dummies, or else from the
    parameters written beside the layout (CELL.toml). A cell placed as instances is read
    through its whole hierarchy.
    """
    from gaintk.checks.layout import CheckError, Declaration, check_layout

    if (guard is None) != (dummies is None):
        raise click.UsageError("give --guard and --dummies together, or neither")
    try:
        declaration = None if guard is None else Declaration(guard, dummies)
    except CheckError as error:
        raise click.BadParameter(str(error).split(": ", 1)[1], param_hint="--guard")
    failed, broken = 0, 0
    for path in layouts:
        try:
            report = check_layout(path, declaration)
        except (CheckError, KitError) as error:
            click.echo(f"{path}: cannot check: {error}")
            broken += 1
            continue
        for finding in report.findings:
            click.echo(f"{report.cell}: {'pass' if finding.ok else 'FAIL'} {finding.message}")
        failed += not report.ok
    if broken:
        sys.exit(2)
    if failed:
        sys.exit(1)
