"""Render a GDS layout to a small PNG with KLayout's layout view, drawn layers only."""

import sys

import klayout.lay as lay

# drawn layers shown, bottom to top: (layer, datatype, colour, dither pattern)
LAYERS = [
    (64, 20, 0x9ad08c, 1),   # nwell
    (65, 20, 0x20a020, 0),   # diffusion
    (65, 44, 0x20a020, 0),   # tap
    (66, 20, 0xd03030, 0),   # poly
    (67, 20, 0x7070ff, 1),   # local interconnect
    (68, 20, 0x3050c0, 2),   # metal 1
    (69, 20, 0xc040c0, 2),   # metal 2
    (70, 20, 0x40b0b0, 3),   # metal 3
    (89, 44, 0xe0a000, 4),   # MIM top plate
    (71, 20, 0xa0a040, 5),   # metal 4
]


def main(gds, png, width=720):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
