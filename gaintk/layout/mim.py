# MIM units

from dataclasses import dataclass

from gaintk.layout.contacts import cut_array
from gaintk.layout.shapes import Box
from gaintk.pdk.sky130 import rule

# metal around a lone 0.2 um via2 or via3, 0.1 um on every side
PAD_NM = 400
CUTS_SPAN_NM = 1000


@dataclass
class Unit:
    """One MIM unit about its own origin: top plate contact on the right, bottom on the left."""

    side: int
    capm: Box
    plate: Box
    top_pad: Box        # met4 over the via3 cuts on the top plate
    bottom_pad: Box     # met2 under the via2 cuts on the bottom plate


def unit_geometry(side):
    half = side // 2
    capm = Box(-half, -half, half, half)
    # reach out on the left with the bottom plate to hold its via2 cuts clear of capm
    via2_x1 = -half - rule("capm.8")
    via2_x0 = via2_x1 - rule("via2.1a")
    enclosure = (PAD_NM - rule("via2.1a")) // 2
    plate = Box(via2_x0 - enclosure, -half - rule("capm.3"), half + rule("capm.3"), half + rule("capm.3"))
    pad_half = CUTS_SPAN_NM // 2 + enclosure
    via3_x1 = half - rule("capm.4")
    top_pad = Box(via3_x1 - rule("via3.1") - enclosure, -pad_half, via3_x1 + enclosure, pad_half)
    bottom_pad = Box(via2_x0 - enclosure, -pad_half, via2_x1 + enclosure, pad_half)
    return Unit(side, capm, plate, top_pad, bottom_pad)


def draw_unit(canvas, side):
    """Draw one unit into its own cell: capm, the met3 plate, and both plate contacts."""
    unit = unit_geometry(side)
    canvas.rect("capm", unit.capm)
    canvas.rect("met3", unit.plate)
    canvas.rect("met4", unit.top_pad)
    canvas.rect("met2", unit.bottom_pad)
    cut_array(canvas, "via3", unit.top_pad.grow(-(PAD_NM - rule("via3.1")) // 2))
    cut_array(canvas, "via2", unit.bottom_pad.grow(-(PAD_NM - rule("via2.1a")) // 2))
    return unit
