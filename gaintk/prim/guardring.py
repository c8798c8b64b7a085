# GuardRing

from dataclasses import dataclass

from gaintk.layout import Box, tap_ring
from gaintk.layout.ring import KINDS
from gaintk.pdk.sky130 import nm
from gaintk.prim.base import ParameterError, Primitive, check_name, check_number

MIN_INSIDE_UM = 1.0


def check_guard(guard):
    if guard not in KINDS:
        raise ParameterError("guard", f"must be one of {', '.join(KINDS)}, not {guard!r}")


@dataclass
class GuardRing(Primitive):
    guard: str = "psub"
    width: float = 10.0
    height: float = 6.0
    name: str = "guardring"

    primitive = "guardring"
    template = "guardring.spice.j2"
    ports = ("B",)

    def __post_init__(self):
        check_guard(self.guard)
        check_name(self.name)
        for parameter in ("width", "height"):
            value = getattr(self, parameter)
            check_number(parameter, value)
            if value < MIN_INSIDE_UM:
                raise ParameterError(parameter, f"must be at least {MIN_INSIDE_UM} um, not {value}")

    def cell(self, canvas):
        inner = Box(0, 0, nm(self.width), nm(self.height))
        return tap_ring(canvas, inner, self.guard)

