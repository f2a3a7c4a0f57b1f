"""Plot of the drawn oscillator core, from the GDS that `make layout` writes.

Usage: $PYTHON_EXE scripts/layout_png.py build/layout/ft_osc_core.gds doc/ft_osc_core.png
Draws wells, diffusion, poly, the high-resistance implant, metals 1 to 5 and the MIM top plate,
each in its own colour, flattened, at a fixed width in pixels.
"""
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype, colour, name), drawn bottom to top
LAYERS = [
    (64, 20, 0xC8E6C9, "nwell"),
    (65, 20, 0x66BB6A, "diff"),
    (66, 20, 0xE53935, "poly"),
    (79, 20, 0xFF9800, "rpm (high-resistance poly)"),
    (68, 20, 0x1E88E5, "met1"),
    (69, 20, 0x8E24AA, "met2"),
    (70, 20, 0x00ACC1, "met3"),
    (89, 44, 0x6D4C41, "capm"),
    (71, 20, 0xFDD835, "met4"),
    (72, 20, 0x546E7A, "met5"),
]
WIDTH = 600   # pixels; the height follows the layout's aspect


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0   # solid
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    print(f"{png}: {WIDTH} x {height} px, layout {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
