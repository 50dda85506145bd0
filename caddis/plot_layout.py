"""Picture of a drawn cell from its GDS, through KLayout.

    $PYTHON_EXE -m caddis.plot_layout build/layout/dco.gds doc/plots/dco_layout.png
"""

import argparse
import sys
from pathlib import Path

# sky130 layer, datatype, colour and KLayout dither pattern, drawn bottom first
LAYERS = [
    ("nwell", 64, 20, 0x8c8c8c, 1),
    ("diff", 65, 20, 0x40b040, 0),
    ("tap", 65, 44, 0x2a7a2a, 0),
    ("poly", 66, 20, 0xd03030, 0),
    ("high-resistance poly", 66, 13, 0xff9000, 0),
    ("li1", 67, 20, 0x8040c0, 5),
    ("met1", 68, 20, 0x3060ff, 9),
    ("met2", 69, 20, 0xe040e0, 13),
    ("met3", 70, 20, 0x30c0c0, 17),
    ("capm", 89, 44, 0xffd000, 2),
    ("met4", 71, 20, 0x909030, 21),
]


def render(gds, png, width):
    import klayout.db as db
    import klayout.lay as lay

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None:
        raise ValueError(f"{gds} has no top cell")
    box = top.dbbox()
    if box.empty():
        raise ValueError(f"{gds} holds nothing to draw")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_box(box.enlarged(2.0, 2.0))

    height = int(width * (box.height() + 4.0) / (box.width() + 4.0))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box.enlarged(2.0, 2.0), False)
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"no file {args.gds}", file=sys.stderr)
        return 1
    try:
        box = render(args.gds, args.png, args.width)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"{args.png}: {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
