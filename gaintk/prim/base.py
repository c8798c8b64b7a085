# Primitive base

import dataclasses
import os
import re
import shutil
import tempfile
from pathlib import Path

import jinja2

from gaintk.layout import Canvas
from gaintk.pdk import sky130

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("gaintk.prim", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


class ParameterError(ValueError):
    """A parameter outside its allowed range, named with the range."""

    def __init__(self, parameter, message):
        super().__init__(f"{parameter}: {message}")
        self.parameter = parameter


def is_integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


def check_count(parameter, value, least):
    """Refuse a count that is not an integer of at least `least`."""
    if not is_integer(value) or value < least:
        bound = "0 or more" if least == 0 else f"at least {least}"
        raise ParameterError(parameter, f"must be an integer of {bound}, not {value!r}")


def check_number(parameter, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ParameterError(parameter, f"must be a number in um, not {value!r}")
    try:
        sky130.nm(value)
    except ValueError:
        raise ParameterError(parameter, f"{value} um is off the 5 nm grid") from None


def check_device(dev, w, l):
    """A device of the kit with W and L inside its model bins."""
    if dev not in sky130.DEVICES:
        raise ParameterError("dev", f"must be one of {', '.join(sky130.DEVICES)}, not {dev!r}")
    check_number("w", w)
    check_number("l", l)
    lmin, lmax, wmin, wmax = sky130.bin_range(dev)
    if not sky130.in_bins(dev, None, l):
        raise ParameterError("l", f"{l} um is outside the kit's bins for {dev} ({lmin} to {lmax} um)")
    if not sky130.in_bins(dev, w, l):
        raise ParameterError("w", f"{w} um is outside the kit's bins for {dev} at l = {l} um ({wmin} to {wmax} um)")


def check_name(name):
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise ParameterError("name", f"must be a cell name of letters, digits and _, not {name!r}")


def to_toml(fields):
    lines = []
    for key, value in fields.items():
        if isinstance(value, str):
            lines.append(f'{key} = "{value}"')
        elif isinstance(value, bool):
            lines.append(f"{key} = {str(value).lower()}")
        elif isinstance(value, (list, tuple)):
            lines.append(f"{key} = [{', '.join(str(v) for v in value)}]")
        else:
            lines.append(f"{key} = {value}")
    return "\n".join(lines) + "\n"


class Primitive:
    primitive = ""
    template = ""
    ports = ()

    def parameters(self):
        return dataclasses.asdict(self)

    def declaration(self):
        """Declared facts beyond the parameters, for the layout check."""
        return {}

    def render(self, **extra):
        return TEMPLATES.get_template(self.template).render(
            ports=" ".join(self.ports), **self.parameters(), **extra)

    def netlist(self):
        return self.render()

    def cell(self, canvas):
        raise NotImplementedError

    def draw(self):
        canvas = Canvas(self.name)
        self.cell(canvas)
        return canvas

    def write(self, folder):
        """Write CELL.gds, CELL.spice and CELL.toml, moving them into folder only when all are complete."""
        folder = Path(folder)
        canvas = self.draw()
        netlist = self.netlist()
        folder.mkdir(parents=True, exist_ok=True)
        staging = Path(tempfile.mkdtemp(prefix=f".{self.name}.", dir=folder))
        try:
            canvas.write(staging / f"{self.name}.gds")
            (staging / f"{self.name}.spice").write_text(netlist)
            declared = {"primitive": self.primitive, **self.parameters(), **self.declaration()}
            (staging / f"{self.name}.toml").write_text(
                "# declared parameters, written by gaintk with the layout\n" + to_toml(declared))
            written = []
            for path in sorted(staging.iterdir()):
                target = folder / path.name
                os.replace(path, target)
                written.append(target)
        finally:
            shutil.rmtree(staging, ignore_errors=True)
        return written
