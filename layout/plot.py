"""Draws a layout picture from a GDS, by default doc/img/mustep_core_layout.png from the core's."""
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/mustep_core.gds"
PNG = "doc/img/mustep_core_layout.png"

# layer, datatype, fill colour, stipple; drawn bottom first
LAYERS = [
    (64, 20, 0x7fbfff, 1, "nwell"),
    (65, 20, 0x2f9f2f, 0, "diff"),
    (66, 20, 0xd02020, 0, "poly"),
    (67, 20, 0x9f6fdf, 5, "li"),
    (68, 20, 0x3f5fff, 5, "met1"),
    (69, 20, 0xdf3fdf, 5, "met2"),
    (70, 20, 0x00c0c0, 9, "met3"),
    (89, 44, 0xffd040, 1, "capm"),
    (71, 20, 0xc08040, 9, "met4"),
]


def main(gds=GDS, png=PNG):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, stipple, name in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.name = name
        view.insert_layer(view.end_layers(), props)
    box = view.cellview(index).cell.dbbox().enlarged(2, 2)
    width = 900
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:])
