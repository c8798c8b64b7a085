# Switch

from dataclasses import dataclass

from gaintk.layout import Island
from gaintk.pdk import sky130
from gaintk.pdk.sky130 import nm
from gaintk.prim.base import ParameterError, Primitive, check_count, check_device, check_name
from gaintk.prim.row import RowSpec, draw_rows

KINDS = ("nmos", "pmos", "tgate")


def check_side(polarity, dev, w, l):
    """Check one device of a switch, naming the parameter with its side's prefix."""
    prefix = "n" if polarity == "n" else "p"
    try:
        check_device(dev, w, l)
    except ParameterError as error:
        name = {"dev": f"{prefix}dev", "w": f"w{prefix}", "l": f"l{prefix}"}[error.parameter]
        raise ParameterError(name, str(error).split(": ", 1)[1]) from None
    if sky130.DEVICES[dev].polarity != polarity:
        kind = "NMOS" if polarity == "n" else "PMOS"
        raise ParameterError(f"{prefix}dev", f"must be an {kind} device, not {dev}")


@dataclass
class Switch(Primitive):
    kind: str = "tgate"
    ndev: str = "nfet_01v8_lvt"
    wn: float = 2.5
    ln: float = 0.15
    pdev: str = "pfet_01v8_lvt"
    wp: float = 5.0
    lp: float = 0.35
    fingers: int = 4
    dummies: int = 1
    name: str = "switch"

    primitive = "switch"
    template = "switch.spice.j2"

    def __post_init__(self):
        check_name(self.name)
        if self.kind not in KINDS:
            raise ParameterError("kind", f"must be one of {', '.join(KINDS)}, not {self.kind!r}")
        if self.kind != "pmos":
            check_side("n", self.ndev, self.wn, self.ln)
        if self.kind != "nmos":
            check_side("p", self.pdev, self.wp, self.lp)
        check_count("fingers", self.fingers, 1)
        check_count("dummies", self.dummies, 0)

    @property
    def ports(self):
        return ("A", "Z", "G", "GB", "BN", "BP") if self.kind == "tgate" else ("A", "Z", "G", "B")

    @property
    def guard(self):
        return {"nmos": "psub", "pmos": "nwell", "tgate": "psub,nwell"}[self.kind]

    def parameters(self):
        unused = {"nmos": ("pdev", "wp", "lp"), "pmos": ("ndev", "wn", "ln"), "tgate": ()}[self.kind]
        return {k: v for k, v in super().parameters().items() if k not in unused}

    def declaration(self):
        return {"guard": self.guard}

    def rows(self):
        """One row per device, fingers between alternating A and Z strips."""
        count = self.fingers
        strips = ["A" if k % 2 == 0 else "Z" for k in range(count + 1)]
        bars = [(k, min(k + 1, count - 1)) for k in range(0, count, 2)]
        specs = []
        if self.kind != "pmos":
            bulk = "BN" if self.kind == "tgate" else "B"
            specs.append(RowSpec(sky130.DEVICES[self.ndev], nm(self.wn), nm(self.ln),
                                 Island(["G"] * count, strips, bars), self.dummies, ("G",), bulk))
        if self.kind != "nmos":
            gate, bulk = ("GB", "BP") if self.kind == "tgate" else ("G", "B")
            specs.append(RowSpec(sky130.DEVICES[self.pdev], nm(self.wp), nm(self.lp),
                                 Island([gate] * count, strips, bars), self.dummies, (gate,), bulk))
        return specs

    def cell(self, canvas):
        return draw_rows(canvas, self.rows(), ("A", "Z"))
