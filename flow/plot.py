import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SIZE = 700               # pixels a side
MAX_BYTES = 200_000


# Routing layers of the kit's GDS with their colours, lowest first, and the die outline that the flow
# writes. The rest of the layout (fins, gates, cell outlines) only greys the picture at this scale.
METALS = [
    ("M1", 19, "#9a9a9a"),
    ("M2", 20, "#3d6fd6"),
    ("M3", 30, "#d63d3d"),
    ("M4", 40, "#2e9e4a"),
    ("M5", 50, "#d69a2e"),
    ("M6", 60, "#8e44ad"),
    ("M7", 70, "#16a2a2"),
]
DIE = "235/0@1"


def plot(gds, png, size=SIZE):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.clear_layers()
    for name, number, colour in METALS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/0@1"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    outline = lay.LayerPropertiesNode()
    outline.source = DIE
    outline.frame_color = 0x000000
    outline.dither_pattern = 1
    outline.width = 2
    view.insert_layer(view.end_layers(), outline)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(png), size, size, 0, 0, 0, db.DBox(), False)


def main(argv):
    parser = argparse.ArgumentParser(prog="plot.py")
    parser.add_argument("gds", type=Path, help="6_final.gds of the flow")
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=SIZE)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        sys.exit(f"plot: no layout at {args.gds}")
    args.png.parent.mkdir(parents=True, exist_ok=True)
    plot(args.gds, args.png, args.size)
    size = args.png.stat().st_size
    if size > MAX_BYTES:
        sys.exit(f"plot: {args.png} is {size} bytes, over {MAX_BYTES}; give a smaller --size")
    print(f"flow_plot = {args.png} ({size} bytes)")


if __name__ == "__main__":
    main(sys.argv[1:])
