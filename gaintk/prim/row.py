# Matched MOS rows in guard rings

from dataclasses import dataclass

from gaintk.layout import Box, Island, bound, draw_row, tap_ring
from gaintk.layout.ring import RING_WIDTH_NM
from gaintk.pdk.sky130 import Device, rule

TRACK_NM = 300
TRACK_PITCH_NM = 500
RING_CLEARANCE_NM = 400
RING_GAP_NM = 600


@dataclass
class RowSpec:
    """One row of fingers with its dummies, gate tracks and guard ring."""

    device: Device
    w: int                 # nm per finger
    l: int                 # nm
    active: Island
    dummies: int
    above: tuple           # gate track nets, from the row upwards
    bulk: str = "B"

    def islands(self):
        """The row's islands and the index of the active one."""
        if not self.dummies:
            return [self.active], 0
        count = self.dummies
        dummy = Island([self.bulk] * count, [self.bulk] * (count + 1), [(0, count - 1)])
        return [dummy, self.active, Island(dummy.gates, dummy.strips, dummy.bars)], 1


def ring_gap(left, right):
    """Space between the outer edges of two neighbouring rings."""
    if left.device.polarity == right.device.polarity == "p":
        # two n-wells either merge or keep nwell.2a apart
        return rule("nwell.2a") + 2 * rule("difftap.10")
    return RING_GAP_NM


def draw_rows(canvas, specs, below):
    """Draw rows left to right, each in its own ring, sharing the met2 tracks below them; return the rings.

    Every strip off the first track's net runs down to the lowest track of another net, and every
    gate stub up to the row's top gate track, so that the nets of one kind cross the same wires.
    """
    via, via_end = rule("via.1a"), rule("via.5a")

    def track(y_center, x0, x1):
        return Box(x0, y_center - TRACK_NM // 2, x1, y_center + TRACK_NM // 2)

    def via_at(x, y):
        return canvas.rect("via", Box(x - via // 2, y - via // 2, x + via // 2, y + via // 2))

    # place the rows
    rows, x = [], 0
    for index, spec in enumerate(specs):
        islands, active = spec.islands()
        if index:
            x += ring_gap(specs[index - 1], spec) + RING_WIDTH_NM + RING_CLEARANCE_NM
        row = draw_row(canvas, spec.w, spec.l, islands, x0=x)
        rows.append((spec, row, active))
        x = bound(row.diffs).x1 + RING_CLEARANCE_NM + RING_WIDTH_NM

    # route sources and drains to the shared tracks below
    active_strips = [s for _, row, active in rows for s in row.strips if s.island == active]
    lowest = min(s.met1.y0 for s in active_strips)
    first, last = rows[0][1].diffs[rows[0][2]], rows[-1][1].diffs[rows[-1][2]]
    x0, x1 = first.x0 - 100, last.x1 + 100
    below_tracks = [(net, track(lowest - TRACK_PITCH_NM * (k + 1), x0, x1)) for k, net in enumerate(below)]
    others = [box for net, box in below_tracks if net != below[0]]
    strip_bottom = (others[-1].cy - via // 2 - via_end) if others else None
    for strip in active_strips:
        targets = [box for net, box in below_tracks if net == strip.net]
        if not targets:
            raise ValueError(f"no track below for net {strip.net}")
        cuts = [via_at(strip.met1.cx, box.cy) for box in targets]
        bottom = min(c.y0 for c in cuts) - via_end
        if strip.net != below[0]:
            bottom = min(bottom, strip_bottom)
        canvas.rect("met1", Box(strip.met1.x0, bottom, strip.met1.x1, strip.met1.y1))
    for net, box in below_tracks:
        canvas.pin("met2", net, box)
    metal_bottom = min(min(s.met1.y0 for _, row, _ in rows for s in row.strips),
                       below_tracks[-1][1].cy - via // 2 - via_end)

    rings = []
    for spec, row, active in rows:
        active_diff = row.diffs[active]
        # route gates to the row's own tracks above
        bars = [b for b in row.bars if b.island == active]
        highest = max(b.met1.y1 for b in bars)
        above = [(net, track(highest + TRACK_PITCH_NM * (k + 2), active_diff.x0 - 100, active_diff.x1 + 100))
                 for k, net in enumerate(spec.above)]
        stub_half = (via + 2 * rule("via.4a")) // 2
        stub_top = above[-1][1].cy + via // 2 + via_end
        for bar in bars:
            box = next(box for net, box in above if net == bar.net)
            via_at(bar.met1.cx, box.cy)
            canvas.rect("met1", Box(bar.met1.cx - stub_half, bar.met1.y0, bar.met1.cx + stub_half, stub_top))
        for net, box in above:
            canvas.pin("met2", net, box)

        # draw implant and threshold layer
        diffs = bound(row.diffs)
        canvas.rect("nsdm" if spec.device.polarity == "n" else "psdm", diffs.grow(rule("nsd.5a")))
        if spec.device.lvt:
            canvas.rect("lvtn", diffs.grow(rule("lvtn.4b")))

        # draw the guard ring and tie the dummies to it
        top = max(box.y1 for _, box in above) + TRACK_PITCH_NM
        inner = Box(diffs.x0 - RING_CLEARANCE_NM, metal_bottom - RING_CLEARANCE_NM,
                    diffs.x1 + RING_CLEARANCE_NM, top + RING_CLEARANCE_NM)
        ring = tap_ring(canvas, inner, spec.device.bulk, spec.bulk)
        for strip in row.strips:
            if strip.island != active:
                canvas.rect("met1", Box(strip.met1.x0, ring.inner.y0 - 5, strip.met1.x1, strip.met1.y1))
        for bar in row.bars:
            if bar.island != active:
                canvas.rect("li", Box(bar.li.x0, bar.li.y0, bar.li.x1, ring.inner.y1 + 5))

        # bulk shields below and above the gate tracks give them the same neighbours
        for y_center in (above[0][1].cy - TRACK_PITCH_NM, above[-1][1].cy + TRACK_PITCH_NM):
            shield = canvas.rect("met2", track(y_center, ring.outer.x0, ring.outer.x1))
            for side in ring.sides[2:]:
                via_at(side.cx, shield.cy)
        rings.append(ring)
    return rings
