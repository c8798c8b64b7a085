# Capacitance report of an extracted array

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from gaintk.pdk import sky130

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)
GROUND = "ground"
TIE_OHMS = 1.0          # a resistor this small to node 0 ties its other node to ground
FLOAT_OHMS = 1e9        # a resistor this large to node 0 is the extractor's path for floating nodes
UNIT_TOLERANCE = 0.01


class NetlistError(ValueError):
    """The netlist cannot be read: missing, garbled, or holding a line the report does not know."""


class ArrayError(ValueError):
    """The netlist reads, but its devices do not make the declared array."""


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


@dataclass
class Mim:
    name: str
    top: str
    bottom: str
    w: float
    l: float
    m: float

    def farads(self):
        area, growth = sky130.mim_model()
        return area * (self.w + growth) * (self.l + growth) * self.m


@dataclass
class Netlist:
    name: str = ""
    ports: list = field(default_factory=list)
    mims: list = field(default_factory=list)
    caps: list = field(default_factory=list)       # (net, net, farads)
    grounds: set = field(default_factory=lambda: {"0"})

    def nets(self):
        found = set(self.ports)
        for mim in self.mims:
            found |= {mim.top, mim.bottom}
        for a, b, _ in self.caps:
            found |= {a, b}
        return found

    def net(self, name):
        return GROUND if name in self.grounds else name


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise NetlistError(f"{path.name}: not a text netlist") from None
    return parse_netlist(text, path.name)


def logical_lines(text):
    """Lines with their continuations joined, each with the number of its first line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def parse_netlist(text, source="netlist"):
    """Read a flat extracted subcircuit of MIM devices and parasitic capacitors."""
    netlist = Netlist()
    ended = False
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        where = f"{source}, line {number}"
        try:
            if keyword == ".subckt":
                if netlist.name or len(words) < 2:
                    raise NetlistError(f"{where}: a second or empty .subckt")
                netlist.name, netlist.ports = words[1], words[2:]
            elif keyword == ".ends":
                ended = True
            elif keyword == ".end":
                continue
            elif not netlist.name or ended:
                raise NetlistError(f"{where}: outside the subcircuit: {line}")
            elif keyword.startswith("x"):
                netlist.mims.append(parse_mim(words))
            elif keyword.startswith("c"):
                value = words[3].split("=", 1)[-1] if len(words) >= 4 else ""
                if len(words) != 4:
                    raise ValueError("a capacitor needs two nodes and a value")
                netlist.caps.append((words[1], words[2], spice_number(value)))
            elif keyword.startswith("r"):
                parse_tie(netlist, words)
            else:
                raise ValueError("the report reads only MIM devices, capacitors and ties to ground")
        except (ValueError, IndexError) as error:
            if isinstance(error, NetlistError):
                raise
            raise NetlistError(f"{where}: unparsed line ({error}): {line}") from None
    if not netlist.name:
        raise NetlistError(f"{source}: holds no .subckt")
    if not ended:
        raise NetlistError(f"{source}: the subcircuit has no .ends")
    return netlist


def parse_mim(words):
    nodes = [w for w in words[1:] if "=" not in w]
    parameters = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    if len(nodes) != 3 or not re.search(r"cap_mim_m3_\d$", nodes[2]):
        raise ValueError("an instance that is no two-terminal MIM device")
    w, l = spice_number(parameters["w"]), spice_number(parameters["l"])
    m = spice_number(parameters.get("m", "1")) * spice_number(parameters.get("mult", "1"))
    return Mim(words[0], nodes[0], nodes[1], w, l, m)


def parse_tie(netlist, words):
    if len(words) != 4 or "0" not in words[1:3]:
        raise ValueError("a resistor other than a tie to node 0")
    node = words[2] if words[1] == "0" else words[1]
    ohms = spice_number(words[3])
    if ohms <= TIE_OHMS:
        netlist.grounds.add(node)
    elif ohms < FLOAT_OHMS:
        raise ValueError(f"a {ohms:g} ohm resistor to node 0")


@dataclass
class Group:
    index: int
    declared: int
    units: float = 0
    mim_f: float = 0
    wiring_f: float = 0

    @property
    def top(self):
        return f"TOP{self.index}"

    @property
    def bottom(self):
        return f"BOT{self.index}"

    @property
    def total_f(self):
        return self.mim_f + self.wiring_f


@dataclass
class Report:
    groups: list
    coupling: dict          # top net: {other net: farads}
    ground: dict            # net: farads to ground
    dummies: int
    problems: list

    def ratio_errors(self):
        """Each group's error in % of its ratio to the first group against the declared ratio."""
        first = self.groups[0]
        return [100 * ((g.total_f / first.total_f) / (g.declared / first.declared) - 1) for g in self.groups]

    def worst_ratio(self):
        errors = self.ratio_errors()
        index = max(range(len(errors)), key=lambda i: abs(errors[i]))
        return index, abs(errors[index])

    def foreign_bottoms(self):
        """For each top net, its largest coupling to another group's bottom plate: (net, farads)."""
        picked = {}
        for group in self.groups:
            others = [(g.bottom, self.coupling[group.top].get(g.bottom, 0.0)) for g in self.groups if g is not group]
            if others:
                picked[group.top] = max(others, key=lambda item: item[1])
        return picked

    def worst_coupling(self):
        picked = self.foreign_bottoms()
        if not picked:
            return None, None, 0.0
        top = max(picked, key=lambda net: picked[net][1])
        return top, picked[top][0], picked[top][1]


def analyse(netlist, declared, unit_pf=None):
    """Sum each group's capacitance and each top net's coupling, and note what breaks the array."""
    groups = [Group(i, count) for i, count in enumerate(declared)]
    nets = netlist.nets()
    lacking = [name for g in groups for name in (g.top, g.bottom) if name not in nets]
    if lacking:
        raise NetlistError(f"the netlist lacks the nets {', '.join(lacking)}")

    problems, dummies = [], 0
    by_top = {g.top: g for g in groups}
    side = None if unit_pf is None else sky130.mim_side(unit_pf)
    for mim in netlist.mims:
        if mim.top == mim.bottom:
            dummies += mim.m
            continue
        group = by_top.get(mim.top)
        if group is None and re.fullmatch(r"TOP\d+", mim.top):
            problems.append(f"{mim.name} joins {mim.top} to {mim.bottom}, and no group {mim.top[3:]} is declared")
            continue
        if group is None:
            problems.append(f"{mim.name} has its plates swapped: its first terminal {mim.top} is no TOP net "
                            f"(second {mim.bottom})")
            continue
        if mim.bottom != group.bottom:
            problems.append(f"{mim.name} joins {mim.top} to {mim.bottom}, not to {group.bottom}")
            continue
        if side is not None and max(abs(mim.w - side), abs(mim.l - side)) > UNIT_TOLERANCE * side:
            problems.append(f"{mim.name} is {mim.w:g} by {mim.l:g} um, and a unit of {unit_pf:g} pF "
                            f"is {side:.3f} um square")
        group.units += mim.m
        group.mim_f += mim.farads()

    for group in groups:
        if group.units != group.declared:
            problems.append(f"group {group.index} holds {group.units:g} units, {group.declared} declared")

    # add parasitic capacitors to their groups and to the coupling table
    coupling, ground = {g.top: {} for g in groups}, {}
    for a, b, farads in netlist.caps:
        a, b = netlist.net(a), netlist.net(b)
        if a == b:
            continue
        if GROUND in (a, b):
            other = b if a == GROUND else a
            ground[other] = ground.get(other, 0.0) + farads
        for group in groups:
            if {a, b} == {group.top, group.bottom}:
                group.wiring_f += farads
        for top, other in ((a, b), (b, a)):
            if top in coupling:
                coupling[top][other] = coupling[top].get(other, 0.0) + farads
    return Report(groups, coupling, ground, dummies, problems)


def read_declaration(path):
    """Groups and unit_pf declared in CELL.toml."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such declaration")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path.name}: unreadable ({error})") from None
    groups, unit_pf = table.get("groups"), table.get("unit_pf")
    if not isinstance(groups, list) or not groups or not all(isinstance(g, int) and g > 0 for g in groups):
        raise NetlistError(f"{path.name}: declares no groups of units")
    if not isinstance(unit_pf, (int, float)) or isinstance(unit_pf, bool) or unit_pf <= 0:
        raise NetlistError(f"{path.name}: declares no unit_pf")
    return groups, float(unit_pf)


def fF(farads):
    return f"{farads * 1e15:.4f}"


def markdown(report):
    """The report as Markdown tables followed by name = value lines."""
    lines = ["| group | units | MIM fF | wiring fF | total fF | ratio to group 0 | declared | error % |",
             "|---|---|---|---|---|---|---|---|"]
    first = report.groups[0]
    for group, error in zip(report.groups, report.ratio_errors()):
        lines.append(f"| {group.index} | {group.units:g} | {fF(group.mim_f)} | {fF(group.wiring_f)} | "
                     f"{fF(group.total_f)} | {group.total_f / first.total_f:.6f} | "
                     f"{group.declared / first.declared:.6f} | {error:+.5f} |")

    columns = ["SH", GROUND] + [g.bottom for g in report.groups] + [g.top for g in report.groups]
    known = set(columns)
    extra = sorted({net for table in report.coupling.values() for net in table} - known)
    columns += extra
    lines += ["", "| top net | " + " | ".join(f"{c} fF" for c in columns) + " |",
              "|---" * (len(columns) + 1) + "|"]
    for group in report.groups:
        table = report.coupling[group.top]
        cells = ["own" if c in (group.top, group.bottom) else fF(table.get(c, 0.0)) for c in columns]
        lines.append(f"| {group.top} | " + " | ".join(cells) + " |")

    picked = report.foreign_bottoms()
    if picked:
        lines += ["", "| top net | largest coupling to another group's bottom plate | fF |", "|---|---|---|"]
        for top, (bottom, farads) in picked.items():
            lines.append(f"| {top} | {bottom} | {fF(farads)} |")

    index, worst = report.worst_ratio()
    top, bottom, coupling = report.worst_coupling()
    lines += ["", f"ratio_error_pct = {worst:.6g}", f"ratio_error_group = {index}",
              f"top_coupling_ff = {coupling * 1e15:.6g}"]
    if top:
        lines += [f"top_coupling_top = {top}", f"top_coupling_bottom = {bottom}"]
    for group in report.groups:
        lines.append(f"c{group.index}_ff = {group.total_f * 1e15:.9g}")
    for group in report.groups:
        lines.append(f"top{group.index}_ground_ff = {report.coupling[group.top].get(GROUND, 0.0) * 1e15:.6g}")
    for group in report.groups:
        lines.append(f"bot{group.index}_ground_ff = {report.ground.get(group.bottom, 0.0) * 1e15:.6g}")
    lines.append(f"dummy_units = {report.dummies:g}")
    return "\n".join(lines) + "\n"


MARKER = "<!-- generated by make caps-report below this line -->"


def update(document, report, netlist, declared, commit):
    """Replace the part of a Markdown file after its marker with the report and where it came from."""
    path = Path(document)
    text = path.read_text() if path.is_file() else ""
    if MARKER not in text:
        raise NetlistError(f"{path}: holds no line {MARKER}")
    head = text[:text.index(MARKER) + len(MARKER)]
    tables, figures = markdown(report).split("\n\n" + "ratio_error_pct", 1)
    body = (f"\n\nThe tables below are generated by `make caps-report` from the build of commit {commit}. "
            f"The target runs `signoff extract signoff/prims.toml caparray_diff` and then "
            f"`gaintk report caps {netlist} --declared {declared}`.\n\n"
            f"{tables}\n\n```\nratio_error_pct{figures}```\n")
    path.write_text(head + body)
