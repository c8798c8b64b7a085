# Contact and via arrays

from gaintk.layout.shapes import Box
from gaintk.pdk.sky130 import GRID_NM, rule

CUTS = {
    # cut layer: (size rule, spacing rule)
    "licon": ("licon.1", "licon.2"),
    "mcon": ("ct.1", "ct.2"),
    "via": ("via.1a", "via.2"),
    "via2": ("via2.1a", "via2.2"),
    "via3": ("via3.1", "via3.2"),
}


def _snap_down(value):
    return value - value % GRID_NM


def _positions(start, stop, size, space):
    """Cut origins along one axis, centred in [start, stop] on the grid."""
    count = (stop - start - size) // (size + space) + 1
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = start + _snap_down((stop - start - span) // 2)
    return [first + i * (size + space) for i in range(count)]


def cut_array(canvas, cut, box):
    """Fill box with cuts of one layer at minimum pitch, centred; return the cut boxes."""
    size, space = rule(CUTS[cut][0]), rule(CUTS[cut][1])
    boxes = []
    for y in _positions(box.y0, box.y1, size, space):
        for x in _positions(box.x0, box.x1, size, space):
            boxes.append(canvas.rect(cut, Box(x, y, x + size, y + size)))
    if not boxes:
        raise ValueError(f"no {cut} fits in {box}")
    return boxes


def span(boxes):
    return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
               max(b.x1 for b in boxes), max(b.y1 for b in boxes))
