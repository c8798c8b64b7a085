# Mirror

import re
from dataclasses import dataclass

from gaintk.layout import Island
from gaintk.pdk import sky130
from gaintk.pdk.sky130 import nm
from gaintk.prim.base import ParameterError, Primitive, check_count, check_device, check_name
from gaintk.prim.guardring import check_guard
from gaintk.prim.row import RowSpec, draw_rows

UNIT_FINGERS = 2


def parse_ratio(ratio):
    """Read a ratio N:M of two positive integers."""
    match = re.fullmatch(r"\s*(\d+)\s*:\s*(\d+)\s*", ratio) if isinstance(ratio, str) else None
    if not match or int(match.group(1)) < 1 or int(match.group(2)) < 1:
        raise ParameterError("ratio", f"must be two positive integers as N:M, not {ratio!r}")
    return int(match.group(1)), int(match.group(2))


def interleave(reference, output):
    """Units left to right: reference units spread evenly and symmetrically among the outputs."""
    total = reference + output
    places = {(2 * k + 1) * total // (2 * reference) for k in range(reference)}
    return "".join("R" if k in places else "O" for k in range(total))


@dataclass
class Mirror(Primitive):
    dev: str = "nfet_01v8"
    w: float = 2.0
    l: float = 1.0
    ratio: str = "1:4"
    guard: str = ""
    dummies: int = 1
    name: str = "mirror"

    primitive = "mirror"
    template = "mirror.spice.j2"
    ports = ("DR", "DO", "G", "S", "B")

    def __post_init__(self):
        check_name(self.name)
        check_device(self.dev, self.w, self.l)
        self.reference, self.output = parse_ratio(self.ratio)
        bulk = sky130.DEVICES[self.dev].bulk
        if not self.guard:
            self.guard = bulk
        check_guard(self.guard)
        if self.guard != bulk:
            raise ParameterError("guard", f"{self.dev} needs a {bulk} ring, not {self.guard}")
        check_count("dummies", self.dummies, 0)

    def netlist(self):
        return self.render(unit_fingers=UNIT_FINGERS, reference=self.reference, output=self.output)

    def units(self):
        return interleave(self.reference, self.output)

    def row(self):
        """Two-finger units around their drains, all gates on G."""
        gates, strips, bars = [], ["S"], []
        for unit in self.units():
            bars.append((len(gates), len(gates) + 1))
            gates += ["G", "G"]
            strips += [f"D{unit}", "S"]
        return RowSpec(sky130.DEVICES[self.dev], nm(self.w), nm(self.l), Island(gates, strips, bars),
                       self.dummies, ("G",))

    def cell(self, canvas):
        return draw_rows(canvas, [self.row()], ("S", "DR", "DO", "S"))[0]
