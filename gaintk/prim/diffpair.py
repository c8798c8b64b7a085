# DiffPair

from dataclasses import dataclass

from gaintk.layout import Island
from gaintk.pdk import sky130
from gaintk.pdk.sky130 import nm
from gaintk.prim.base import ParameterError, Primitive, check_count, check_device, check_name
from gaintk.prim.row import RowSpec, draw_rows

PATTERNS = {
    # pattern: (units of two fingers in one period, fingers per device in one period)
    "ABBA": ("ABBA", 4),
    "ABAB": ("AB", 2),
}

SWAP = str.maketrans("AB", "BA")


@dataclass
class DiffPair(Primitive):
    dev: str = "nfet_01v8"
    w: float = 4.0
    l: float = 0.5
    fingers: int = 8
    pattern: str = "ABBA"
    dummies: int = 2
    name: str = "pair"

    primitive = "diffpair"
    template = "diffpair.spice.j2"
    ports = ("DA", "DB", "GA", "GB", "S", "B")

    def __post_init__(self):
        check_name(self.name)
        check_device(self.dev, self.w, self.l)
        check_count("fingers", self.fingers, 1)
        if self.pattern not in PATTERNS:
            raise ParameterError("pattern", f"must be one of {', '.join(PATTERNS)}, not {self.pattern!r}")
        period = PATTERNS[self.pattern][1]
        if self.fingers % period:
            raise ParameterError("pattern", f"{self.pattern} needs fingers in multiples of {period}, not {self.fingers}")
        check_count("dummies", self.dummies, 0)

    @property
    def device(self):
        return sky130.DEVICES[self.dev]

    def units(self):
        """Units of two fingers left to right, one letter each."""
        letters, period = PATTERNS[self.pattern]
        periods = self.fingers // period
        if self.pattern == "ABAB":
            return letters * periods
        # alternate ABBA with BAAB so that each device takes one end of the row
        return "".join(letters if k % 2 == 0 else letters.translate(SWAP) for k in range(periods))

    def row(self):
        """The row of two-finger units around shared drains, with its dummies."""
        gates, strips, bars = [], ["S"], []
        for unit in self.units():
            bars.append((len(gates), len(gates) + 1))
            gates += [f"G{unit}", f"G{unit}"]
            strips += [f"D{unit}", "S"]
        return RowSpec(self.device, nm(self.w), nm(self.l), Island(gates, strips, bars),
                       self.dummies, ("GA", "GB"))

    def islands(self):
        """Return the row's islands and the index of the active one."""
        return self.row().islands()

    def cell(self, canvas):
        # a second source track below DB gives DA and DB the same neighbours
        return draw_rows(canvas, [self.row()], ("S", "DA", "DB", "S"))[0]
