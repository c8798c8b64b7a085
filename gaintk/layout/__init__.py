# Layout kernel

from gaintk.layout.contacts import cut_array, span
from gaintk.layout.mos import Island, draw_row
from gaintk.layout.ring import tap_ring
from gaintk.layout.shapes import Box, Canvas, bound

__all__ = ["Box", "Canvas", "Island", "bound", "cut_array", "draw_row", "span", "tap_ring"]
