# Extracted capacitance by counterpart net

import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)
# element lines that carry no wiring capacitance and are passed over
OTHER = ("x", "m", "r", "d", "q", ".subckt", ".ends", ".end", ".include", ".lib", ".param", ".option")


class CouplingError(ValueError):
    """An extracted netlist that cannot be read: missing, or holding a line that is not understood."""


def farads(text, where):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise CouplingError(f"{where}: {text!r} is not a capacitance")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if value < 0:
        raise CouplingError(f"{where}: a negative capacitance {text!r}")
    return value


@dataclass
class Couplings:
    """Capacitances between the nets of one extracted netlist, names in upper case."""

    source: str = "netlist"
    pairs: dict = field(default_factory=lambda: defaultdict(float))   # (net, net) sorted -> farads
    nets: set = field(default_factory=set)

    def between(self, a, b):
        """Capacitance between two nets in farads; a net that the netlist does not hold is an error."""
        a, b = self.net(a), self.net(b)
        return self.pairs.get(tuple(sorted((a, b))), 0.0)

    def net(self, name):
        name = name.upper()
        if name not in self.nets:
            raise CouplingError(f"{self.source}: no net {name}")
        return name

    def of(self, net):
        """{counterpart: farads} of one net."""
        net = self.net(net)
        found = {}
        for (a, b), value in self.pairs.items():
            if net in (a, b):
                found[b if a == net else a] = found.get(b if a == net else a, 0.0) + value
        return found

    def total(self, net):
        return sum(self.of(net).values())


def parse_couplings(text, source="netlist"):
    """Read every capacitor of a flat netlist; any other element must be one that carries none."""
    found = Couplings(source)
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        # Magic ends a floating node's capacitor with a comment after "$"
        line = raw.split(" $", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CouplingError(f"{source}, line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        where = f"{source}, line {number}"
        if keyword == ".subckt":
            found.nets |= {w.upper() for w in words[2:] if "=" not in w}
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise CouplingError(f"{where}: a capacitor needs two nets and a value: {line}")
            a, b = words[1].upper(), words[2].upper()
            value = farads(words[3].split("=", 1)[-1], where)
            found.nets |= {a, b}
            if a != b:
                found.pairs[tuple(sorted((a, b)))] += value
        elif keyword.startswith(OTHER):
            found.nets |= {w.upper() for w in words[1:] if "=" not in w and not w.startswith("sky130")}
        else:
            raise CouplingError(f"{where}: an element that the reader does not know: {line}")
    if not found.pairs:
        raise CouplingError(f"{source}: no capacitor at all")
    return found


def read_couplings(path):
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise CouplingError(f"{path}: not a text netlist") from None
    return parse_couplings(text, path.name)


# Limits on the couplings of integ1

PHASES = (("P1", "P1B"), ("P1D", "P1DB"), ("P2", "P2B"), ("DP", "DPB"), ("DN", "DNB"))
HOLDS = ("HOLD", "HOLDB")
CMFB = ("CMC", "CTAP", "CTAN", "CTBP", "CTBN",
        "FTAP", "FTAN", "FTBP", "FTBN", "FTRAP", "FTRAN", "FTRBP", "FTRBN")
HALVES = {"P": ("TOPP", "SUMP"), "N": ("TOPN", "SUMN")}
SAMPLED = ("BOTP", "BOTN", "INP", "INN")
FED_BACK = ("OUTP", "OUTN")
DIFFERENCES = (("DP", "DN"), ("DPB", "DNB"))
TOPS = ("TOPP", "TOPN")
BREAKDOWN = ("OUTP", "OUTN", "SUMP", "SUMN", "TOPP", "TOPN", "CMC")
SAMPLING_UNITS = 1
FEEDBACK_UNITS = 4
CLOCK_LIMIT_FF = 0.25
DIFFERENCE_LIMIT_FF = 0.25
WEIGHT_LIMIT_PCT = 0.1


@dataclass
class Clock:
    node: str
    phase: str
    complement: str
    phase_ff: float
    complement_ff: float

    @property
    def net_ff(self):
        return self.phase_ff - self.complement_ff


@dataclass
class Term:
    source: str
    target: str
    coupling_ff: float
    capacitor_ff: float
    sign: int = 1           # +1 where the source swings with the half, -1 where it swings against it
    feedback: bool = False  # the coupling adds to Cf, which lowers g1

    @property
    def percent(self):
        """The term's share of g1, signed: a coupling in parallel with Cs raises g1, one with Cf lowers it."""
        return 100 * self.sign * self.coupling_ff / self.capacitor_ff * (-1 if self.feedback else 1)


@dataclass
class Weight:
    half: str
    terms: list

    @property
    def percent(self):
        """The net error of g1 = Cs/Cf from the couplings, by magnitude."""
        return abs(sum(term.percent for term in self.terms))

    @property
    def magnitude(self):
        """Every term by its magnitude, as if none cancelled another."""
        return sum(abs(term.percent) for term in self.terms)


@dataclass
class Difference:
    top: str
    first: str
    second: str
    first_ff: float
    second_ff: float

    @property
    def difference_ff(self):
        return self.first_ff - self.second_ff


@dataclass
class Limit:
    name: str
    figure: float
    bound: float
    unit: str
    strict: bool
    worst: str

    @property
    def ok(self):
        return self.figure < self.bound if self.strict else self.figure <= self.bound


def femtofarads(couplings, a, b):
    return couplings.between(a, b) * 1e15


def required_nets(asked=BREAKDOWN):
    """Nets without which a limit or the asked breakdown has no figure."""
    needed = [net for pair in PHASES for net in pair] + list(CMFB)
    needed += [net for half in HALVES.values() for net in half] + list(SAMPLED) + list(FED_BACK)
    needed += [net for pair in DIFFERENCES for net in pair] + list(TOPS) + [net.upper() for net in asked]
    return list(dict.fromkeys(needed))


def missing_nets(couplings, names):
    return [name for name in dict.fromkeys(n.upper() for n in names) if name not in couplings.nets]


def clock_couplings(couplings, pairs=PHASES, nodes=CMFB):
    """Each phase pair's raw and net coupling onto each node."""
    return [Clock(node, phase, complement, femtofarads(couplings, node, phase),
                  femtofarads(couplings, node, complement))
            for phase, complement in pairs for node in nodes]


def weight_errors(couplings, unit_pf):
    """Each half's error of g1 from the signal couplings onto its top plate and summing node.

    A source of the other half swings the other way in differential operation, so its coupling
    counts against the half's own.
    """
    sampling_ff = SAMPLING_UNITS * unit_pf * 1e3
    feedback_ff = FEEDBACK_UNITS * unit_pf * 1e3
    weights = []
    for half, targets in HALVES.items():
        terms = [Term(source, target, femtofarads(couplings, source, target), capacitor,
                      1 if source.endswith(half) else -1, feedback)
                 for target in targets
                 for sources, capacitor, feedback in ((SAMPLED, sampling_ff, False), (FED_BACK, feedback_ff, True))
                 for source in sources]
        weights.append(Weight(half, terms))
    return weights


def differences(couplings):
    """DP against DN, and DPB against DNB, onto each top plate."""
    return [Difference(top, first, second, femtofarads(couplings, top, first), femtofarads(couplings, top, second))
            for top in TOPS for first, second in DIFFERENCES]


def largest(couplings, net, count):
    """A net's total and its largest couplings by counterpart, in fF."""
    found = sorted(((other, value * 1e15) for other, value in couplings.of(net).items()),
                   key=lambda item: (-item[1], item[0]))
    return couplings.total(net) * 1e15, found[:count]


def limits(couplings, unit_pf):
    """One judged figure per limit, each naming its worst pair, node or half."""
    clock = max(clock_couplings(couplings), key=lambda c: abs(c.net_ff))
    weight = max(weight_errors(couplings, unit_pf), key=lambda w: w.percent)
    term = max(weight.terms, key=lambda t: abs(t.percent))
    difference = max(differences(couplings), key=lambda d: abs(d.difference_ff))
    return [
        Limit("clock onto the CMFB", abs(clock.net_ff), CLOCK_LIMIT_FF, "fF", True,
              f"{clock.phase}/{clock.complement} onto {clock.node}"),
        Limit("weight error of g1", weight.percent, WEIGHT_LIMIT_PCT, "%", False,
              f"half {weight.half}, most from {term.source} onto {term.target}"),
        Limit("DP/DN onto the top plates", abs(difference.difference_ff), DIFFERENCE_LIMIT_FF, "fF", True,
              f"{difference.first}/{difference.second} onto {difference.top}"),
    ]
