# ----------------------------------------------------------------------------
# plot_layout.py  Picture of a GDS layout through KLayout
# ----------------------------------------------------------------------------

# Run with $PYTHON_EXE, whose Python holds the klayout module.

import argparse
import sys

import klayout.lay as lay

# ----------------------------------------------------------------------------
# Layers shown
# ----------------------------------------------------------------------------

# GDS layer, datatype, colour, stipple and name. Other layers are hidden so
# that the routing stays readable at a small size.
LAYERS = [
    (65, 20, 0x00b050, 0, "diff"),
    (65, 44, 0x70a070, 0, "tap"),
    (66, 20, 0xe02020, 0, "poly"),
    (68, 20, 0x3060ff, 2, "met1"),
    (69, 20, 0xd030d0, 3, "met2"),
    (70, 20, 0x20b0b0, 4, "met3"),
]


def show_layers(view):
    view.clear_layers()
    for layer, datatype, colour, pattern, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS layout to a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=800,
                        help="picture width, pixels; the height follows the cell's shape, at most as much")
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.max_hier()
    show_layers(view)
    view.zoom_fit()

    # A long cell, such as the DAC's string, gets a picture of its own shape
    box = view.active_cellview().cell.dbbox()
    height = args.size
    if box.width() > box.height() > 0:
        height = min(args.size, max(120, round(args.size * box.height() / box.width() * 1.15)))
    view.save_image(args.png, args.size, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
