# Generates doc/rx_logic_routed.png from the flow bench's 6_final.gds (run with $PYTHON_EXE, which has klayout)

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 600
OVERSAMPLING = 1

# (label, GDS layer, colour, KLayout dither pattern), drawn bottom to top. Metal 1 and the
# cells' own layers are left out so that the routing reads at this size and the file stays small.
LAYERS = [
    ("met2", (69, 20), 0xe070c8, 0),
    ("met3", (70, 20), 0x00a0a0, 0),
    ("met4", (71, 20), 0x6a3d9a, 0),
    ("met5", (72, 20), 0xe08000, 0),
]


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells, expected one")
    top = tops[0]
    if top.bbox().empty():
        raise ValueError(f"{gds} draws nothing")
    for label, (layer, datatype), _, _ in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None or top.begin_shapes_rec(index).at_end():
            raise ValueError(f"{gds} has no {label} shapes")
    return layout, top


def render(layout, top, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    handle = view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.clear_layers()
    for label, (layer, datatype), colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{handle + 1}"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = pattern
        node.width = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    box = top.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(str(png), WIDTH, height, 0, OVERSAMPLING, 0, box, False)
    if not png.is_file() or png.stat().st_size == 0:
        raise RuntimeError(f"KLayout wrote no image to {png}")


def main():
    parser = argparse.ArgumentParser(description="picture of the routed logic")
    parser.add_argument("gds")
    parser.add_argument("png")
    arguments = parser.parse_args()
    layout, top = read(Path(arguments.gds))
    render(layout, top, Path(arguments.png))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, OSError) as error:
        print(f"flow picture failed: {error}", file=sys.stderr)
        sys.exit(2)
