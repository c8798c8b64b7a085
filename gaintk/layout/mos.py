# MOS finger rows

from dataclasses import dataclass, field

from gaintk.layout.contacts import cut_array, span
from gaintk.layout.shapes import Box
from gaintk.pdk.sky130 import RULES, rule


@dataclass
class Island:
    """One piece of diffusion: its gates left to right and the strips between them."""

    gates: list            # gate net of each finger
    strips: list           # net of each source or drain strip, one more than gates
    bars: list             # (first gate, last gate) joined by one poly bar

    def __post_init__(self):
        if len(self.strips) != len(self.gates) + 1:
            raise ValueError("an island needs one more strip than gates")


@dataclass
class Strip:
    net: str
    island: int
    met1: Box


@dataclass
class Bar:
    net: str
    island: int
    li: Box
    met1: Box


@dataclass
class Row:
    diffs: list = field(default_factory=list)
    gates: list = field(default_factory=list)     # (net, poly box over the diffusion)
    strips: list = field(default_factory=list)
    bars: list = field(default_factory=list)
    npc: Box = None

    @property
    def diff_box(self):
        return span(self.diffs)


def end_extension():
    """Diffusion beyond the outer gate: a contacted strip, and never less than poly.7."""
    return max(rule("poly.7"), rule("licon.11") + rule("licon.1") + rule("licon.5a"))


def strip_width():
    return 2 * rule("licon.11") + rule("licon.1")


def island_width(gates, l_nm):
    return 2 * end_extension() + gates * l_nm + (gates - 1) * strip_width()


def bar_gap():
    """Diffusion to poly bar, leaving met1 space between strip and gate pads."""
    li_top = rule("li.5") - rule("licon.5c")
    m1_top = li_top + rule("m1.5")
    return max(rule("licon.14") - rule("licon.8a"), m1_top + rule("m1.2"))


def draw_row(canvas, w_nm, l_nm, islands, x0=0, y0=0):
    """Draw islands left to right with bottom diffusion edge at y0; return the row's geometry."""
    row = Row()
    pitch = l_nm + strip_width()
    licon, li_encl = rule("licon.1"), rule("li.5")
    m1_side, m1_end = (rule("via.1a") + 2 * rule("via.4a") - rule("ct.1")) // 2, rule("m1.5")
    bar_y0 = y0 + w_nm + bar_gap()
    bar_height = licon + 2 * rule("licon.8a")

    x = x0
    for index, island in enumerate(islands):
        count = len(island.gates)
        diff = canvas.rect("diff", Box(x, y0, x + island_width(count, l_nm), y0 + w_nm))
        row.diffs.append(diff)
        gate_x = [x + end_extension() + i * pitch for i in range(count)]

        # draw gates
        for net, gx in zip(island.gates, gate_x):
            poly = Box(gx, y0 - rule("poly.8"), gx + l_nm, bar_y0)
            canvas.rect("poly", poly)
            row.gates.append((net, Box(gx, y0, gx + l_nm, y0 + w_nm)))

        # draw source and drain strips
        for j, net in enumerate(island.strips):
            cx = x + end_extension() - rule("licon.11") - licon // 2 + j * pitch
            area = Box(cx - licon // 2, y0 + rule("licon.5c"), cx + licon // 2, y0 + w_nm - rule("licon.5c"))
            contacts = span(cut_array(canvas, "licon", area))
            li = Box(cx - licon // 2, contacts.y0 - li_encl, cx + licon // 2, contacts.y1 + li_encl)
            if li.width * li.height <= RULES["li.6"] * 1e6:
                li = li.grow(0, li_encl)
            canvas.rect("li", li)
            cuts = span(cut_array(canvas, "mcon", li))
            met1 = Box(cx - licon // 2 - m1_side, cuts.y0 - m1_end, cx + licon // 2 + m1_side, cuts.y1 + m1_end)
            row.strips.append(Strip(net, index, canvas.rect("met1", met1)))

        # draw poly bars with their contacts
        for first, last in island.bars:
            left, right = gate_x[first], gate_x[last] + l_nm
            middle = (left + right) // 2
            half = max((right - left) // 2, licon // 2 + rule("licon.8"))
            half -= half % 5
            bar = canvas.rect("poly", Box(middle - half, bar_y0, middle + half, bar_y0 + bar_height))
            area = Box(bar.x0 + rule("licon.8"), bar.y0 + rule("licon.8a"), bar.x1 - rule("licon.8"), bar.y1 - rule("licon.8a"))
            contacts = span(cut_array(canvas, "licon", area))
            li = canvas.rect("li", Box(contacts.x0 - li_encl, bar.y0, contacts.x1 + li_encl, bar.y1))
            cuts = span(cut_array(canvas, "mcon", li))
            met1 = canvas.rect("met1", Box(cuts.x0 - m1_end, bar.y0, cuts.x1 + m1_end, bar.y1))
            row.bars.append(Bar(island.gates[first], index, li, met1))
            row.npc = contacts if row.npc is None else row.npc.union(contacts)

        x = diff.x1 + rule("difftap.3")

    if row.npc is not None:
        row.npc = canvas.rect("npc", row.npc.grow(rule("licon.15")))
    return row
