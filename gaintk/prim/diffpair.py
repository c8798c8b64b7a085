# DiffPair

from dataclasses import dataclass

from gaintk.layout import Box, Island, bound, draw_row
from gaintk.pdk import sky130
from gaintk.pdk.sky130 import nm, rule
from gaintk.prim.base import ParameterError, Primitive, check_device, check_name, is_integer
from gaintk.prim.guardring import GuardRing

PATTERNS = {
    # pattern: (units of two fingers in one period, fingers per device in one period)
    "ABBA": ("ABBA", 4),
    "ABAB": ("AB", 2),
}

SWAP = str.maketrans("AB", "BA")

TRACK_NM = 300
TRACK_PITCH_NM = 500
RING_CLEARANCE_NM = 400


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
        if not is_integer(self.fingers) or self.fingers < 1:
            raise ParameterError("fingers", f"must be an integer of at least 1, not {self.fingers!r}")
        if self.pattern not in PATTERNS:
            raise ParameterError("pattern", f"must be one of {', '.join(PATTERNS)}, not {self.pattern!r}")
        period = PATTERNS[self.pattern][1]
        if self.fingers % period:
            raise ParameterError("pattern", f"{self.pattern} needs fingers in multiples of {period}, not {self.fingers}")
        if not is_integer(self.dummies) or self.dummies < 0:
            raise ParameterError("dummies", f"must be an integer of 0 or more, not {self.dummies!r}")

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

    def islands(self):
        """Return the row's islands and the index of the active one."""
        gates, strips, bars = [], ["S"], []
        for unit in self.units():
            bars.append((len(gates), len(gates) + 1))
            gates += [f"G{unit}", f"G{unit}"]
            strips += [f"D{unit}", "S"]
        active = Island(gates, strips, bars)
        if not self.dummies:
            return [active], 0
        dummy = Island(["B"] * self.dummies, ["B"] * (self.dummies + 1), [(0, self.dummies - 1)])
        return [dummy, active, Island(dummy.gates, dummy.strips, dummy.bars)], 1

    def cell(self, canvas):
        w, l = nm(self.w), nm(self.l)
        islands, active = self.islands()
        row = draw_row(canvas, w, l, islands)
        active_diff = row.diffs[active]
        via, via_end = rule("via.1a"), rule("via.5a")

        def track(y_center, x0, x1):
            return Box(x0, y_center - TRACK_NM // 2, x1, y_center + TRACK_NM // 2)

        def via_at(x, y):
            return canvas.rect("via", Box(x - via // 2, y - via // 2, x + via // 2, y + via // 2))

        # route sources and drains below the row
        strips = [s for s in row.strips if s.island == active]
        lowest = min(s.met1.y0 for s in strips)
        x0, x1 = active_diff.x0 - 100, active_diff.x1 + 100
        # a second source track below DB gives DA and DB the same neighbours
        below = [(net, track(lowest - TRACK_PITCH_NM * (k + 1), x0, x1))
                 for k, net in enumerate(("S", "DA", "DB", "S"))]
        # drain strips all run down to the DB track, so that DA and DB see the same crossings
        drain_bottom = below[2][1].cy - via // 2 - via_end
        for strip in strips:
            targets = [box for net, box in below if net == strip.net]
            cuts = [via_at(strip.met1.cx, box.cy) for box in targets]
            bottom = min(c.y0 for c in cuts) - via_end
            if strip.net != "S":
                bottom = drain_bottom
            canvas.rect("met1", Box(strip.met1.x0, bottom, strip.met1.x1, strip.met1.y1))

        # route gates above the row
        bars = [b for b in row.bars if b.island == active]
        highest = max(b.met1.y1 for b in bars)
        above = {net: track(highest + TRACK_PITCH_NM * (k + 2), x0, x1) for k, net in enumerate(("GA", "GB"))}
        stub_half = (via + 2 * rule("via.4a")) // 2
        # gate stubs all run up to the GB track, for the same reason
        stub_top = above["GB"].cy + via // 2 + via_end
        for bar in bars:
            via_at(bar.met1.cx, above[bar.net].cy)
            canvas.rect("met1", Box(bar.met1.cx - stub_half, bar.met1.y0, bar.met1.cx + stub_half, stub_top))

        for net, box in below + list(above.items()):
            canvas.pin("met2", net, box)

        # draw implant and threshold layer
        diffs = bound(row.diffs)
        canvas.rect("nsdm" if self.device.polarity == "n" else "psdm", diffs.grow(rule("nsd.5a")))
        if self.device.lvt:
            canvas.rect("lvtn", diffs.grow(rule("lvtn.4b")))

        # draw the guard ring and tie the dummies to it
        top = max(box.y1 for box in above.values()) + TRACK_PITCH_NM
        metal_bottom = min(min(s.met1.y0 for s in row.strips), below[-1][1].cy - via // 2 - via_end)
        inner = Box(diffs.x0 - RING_CLEARANCE_NM, metal_bottom - RING_CLEARANCE_NM,
                    diffs.x1 + RING_CLEARANCE_NM, top + RING_CLEARANCE_NM)
        ring = GuardRing.around(canvas, inner, self.device.bulk)
        for strip in row.strips:
            if strip.island != active:
                canvas.rect("met1", Box(strip.met1.x0, ring.inner.y0 - 5, strip.met1.x1, strip.met1.y1))
        for bar in row.bars:
            if bar.island != active:
                canvas.rect("li", Box(bar.li.x0, bar.li.y0, bar.li.x1, ring.inner.y1 + 5))

        # bulk shields below GA and above GB give both gate tracks the same neighbours
        for y_center in (above["GA"].cy - TRACK_PITCH_NM, above["GB"].cy + TRACK_PITCH_NM):
            shield = canvas.rect("met2", track(y_center, ring.outer.x0, ring.outer.x1))
            for side in ring.sides[2:]:
                via_at(side.cx, shield.cy)
        return ring
