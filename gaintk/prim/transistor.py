# Transistor

from dataclasses import dataclass

from gaintk.layout import Island
from gaintk.pdk import sky130
from gaintk.pdk.sky130 import nm
from gaintk.prim.base import Primitive, check_count, check_device, check_name
from gaintk.prim.row import RowSpec, draw_rows


@dataclass
class Transistor(Primitive):
    """One device of `fingers` fingers in a row with dummies and a guard ring: a cascode, a bias branch."""

    dev: str = "nfet_01v8"
    w: float = 2.0
    l: float = 0.5
    fingers: int = 2
    dummies: int = 1
    name: str = "transistor"

    primitive = "transistor"
    template = "transistor.spice.j2"
    ports = ("D", "G", "S", "B")

    def __post_init__(self):
        check_name(self.name)
        check_device(self.dev, self.w, self.l)
        check_count("fingers", self.fingers, 1)
        check_count("dummies", self.dummies, 0)

    def declaration(self):
        return {"guard": sky130.DEVICES[self.dev].bulk}

    def row(self):
        """Fingers between alternating source and drain strips, the outer strips sources."""
        count = self.fingers
        strips = ["S" if k % 2 == 0 else "D" for k in range(count + 1)]
        bars = [(k, min(k + 1, count - 1)) for k in range(0, count, 2)]
        return RowSpec(sky130.DEVICES[self.dev], nm(self.w), nm(self.l), Island(["G"] * count, strips, bars),
                       self.dummies, ("G",))

    def cell(self, canvas):
        return draw_rows(canvas, [self.row()], ("S", "D"))[0]
