"""Draw a GDS as a PNG for the design notes, with the layers that show the floorplan."""

import argparse
import sys

import klayout.db as kdb
import klayout.lay as klay

# layer, datatype: fill colour, dither pattern, name
SHOWN = {
    (64, 20): (0x9fc5e8, 1, "nwell"),
    (65, 20): (0x6aa84f, 0, "diff"),
    (65, 44): (0xb45f06, 0, "tap"),
    (66, 20): (0xcc0000, 0, "poly"),
    (67, 20): (0x8e7cc3, 2, "li1"),
    (68, 20): (0x3d85c6, 3, "met1"),
    (69, 20): (0xe69138, 5, "met2"),
    (70, 20): (0x674ea7, 9, "met3"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/layout_png.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=1400)
    parser.add_argument("--box", help="x0,y0,x1,y1 in um to show instead of the whole cell")
    args = parser.parse_args(argv)

    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.4")
    view.load_layout(args.gds, False)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), (colour, dither, name) in SHOWN.items():
        props = klay.LayerPropertiesNode()
        props.source = f"{name} {layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    labels = klay.LayerPropertiesNode()
    labels.source = "68/5@1"
    labels.frame_color = 0x000000
    view.insert_layer(view.end_layers(), labels)
    if args.box:
        x0, y0, x1, y1 = (float(value) for value in args.box.split(","))
        view.zoom_box(kdb.DBox(x0, y0, x1, y1))
    else:
        view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
