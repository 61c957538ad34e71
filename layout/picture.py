"""Draw a GDS as a PNG with KLayout, metal and device layers only."""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype and colour, drawn in this order
LAYERS = [
    (64, 20, 0x8080ff),   # nwell
    (65, 20, 0x00c000),   # diffusion
    (65, 44, 0x00c000),   # tap
    (66, 20, 0xff0000),   # poly
    (67, 20, 0x9000c0),   # li
    (68, 20, 0x0060ff),   # met1
    (69, 20, 0xff00ff),   # met2
    (70, 20, 0x00c0c0),   # met3
    (89, 44, 0xc08000),   # capm
    (71, 20, 0xc0c000),   # met4
    (72, 20, 0x808080),   # met5
]


def main(source, target, width=900):
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(target, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(*sys.argv[1:3])
