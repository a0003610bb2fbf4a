"""Render a GDS to a small PNG with KLayout (run under klayout -zz or the klayout module)."""
import argparse
import os

import pya

LAYERS = [
    ("64/20", "#8080ff", "nwell"),
    ("65/20", "#40c040", "diff"),
    ("66/20", "#d03030", "poly"),
    ("67/20", "#a0a0ff", "li"),
    ("68/20", "#3060e0", "met1"),
    ("69/20", "#e040e0", "met2"),
    ("70/20", "#40d0d0", "met3"),
    ("71/20", "#e0a020", "met4"),
    ("89/44", "#808080", "capm"),
    ("66/13", "#ffff00", "rpm"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=1100)
    parser.add_argument("--window", help="x1,y1,x2,y2 in um, default the whole cell")
    args = parser.parse_args()

    view = pya.LayoutView()
    view.load_layout(args.gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.clear_layers()
    for spec, color, name in LAYERS:
        props = pya.LayerPropertiesNode()
        props.source = spec
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    if args.window:
        x1, y1, x2, y2 = (float(v) for v in args.window.split(","))
        view.zoom_box(pya.DBox(x1, y1, x2, y2))
    else:
        view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print(f"{args.png}: {os.path.getsize(args.png)} bytes")


if __name__ == "__main__":
    main()
