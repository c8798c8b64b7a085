# Tap rings

from dataclasses import dataclass

from gaintk.layout.contacts import cut_array
from gaintk.layout.shapes import Box
from gaintk.pdk.sky130 import rule

RING_WIDTH_NM = 340
KINDS = ("psub", "nwell")


@dataclass
class Ring:
    inner: Box
    outer: Box
    sides: list


def tap_ring(canvas, inner, kind, net="B"):
    """Draw a closed tap ring around inner with licon, li, mcon and met1, and its pin."""
    if kind not in KINDS:
        raise ValueError(f"unknown ring kind {kind}")
    width = RING_WIDTH_NM
    outer = inner.grow(width)
    sides = [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),     # bottom
        Box(outer.x0, inner.y1, outer.x1, outer.y1),     # top
        Box(outer.x0, inner.y0, inner.x0, inner.y1),     # left
        Box(inner.x1, inner.y0, outer.x1, inner.y1),     # right
    ]
    for side in sides:
        for layer in ("tap", "li", "met1"):
            canvas.rect(layer, side)

    # place contacts, keeping the left and right sides clear of the corners
    along, mcon_end = rule("licon.7"), rule("m1.5")
    for index, side in enumerate(sides):
        if index < 2:
            cut_array(canvas, "licon", side.grow(-along, 0))
            cut_array(canvas, "mcon", side.grow(-mcon_end, 0))
        else:
            cut_array(canvas, "licon", side.grow(0, -along))
            cut_array(canvas, "mcon", side.grow(0, -rule("ct.2")))

    # draw implant and well
    implant = "psdm" if kind == "psub" else "nsdm"
    grow = rule("nsd.5a")
    for side in sides:
        canvas.rect(implant, side.grow(grow))
    if kind == "nwell":
        canvas.rect("nwell", outer.grow(rule("difftap.10")))

    canvas.pin("met1", net, sides[0])
    return Ring(inner, outer, sides)
