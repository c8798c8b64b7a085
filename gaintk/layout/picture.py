# Picture of a drawn layout

"""Write a PNG of a GDS through KLayout's LayoutView, with the kit's layers in fixed colours.

    python -m gaintk.layout.picture LAYOUT.gds PICTURE.png [WIDTH]
"""

import sys

import klayout.db as kdb
import klayout.lay as lay

from gaintk.pdk import sky130

# drawn layers, bottom first, with their fill colours
LAYERS = (("nwell", 0xB0B0B0), ("diff", 0x40A040), ("tap", 0x208020), ("poly", 0xD04040),
          ("li", 0x8060C0), ("met1", 0x4070E0), ("met2", 0xE08020), ("met3", 0x20B0B0),
          ("capm", 0xC040C0), ("met4", 0x806020))


def picture(gds, png, width=1200):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    numbers = sky130.layers()
    for name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{numbers[name][0]}/{numbers[name][1]}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if name in ("nwell",) else 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    bbox = top.bbox()
    height = max(1, round(width * bbox.height() / bbox.width()))
    view.save_image(str(png), width, height)
    return png


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    picture(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 1200)
