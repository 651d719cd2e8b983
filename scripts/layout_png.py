# Generates doc/delay_ring_layout.png from build/layout/delay_ring.gds (run with $PYTHON_EXE, which has klayout)

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200
MARGIN = 3.0
TEXT_HEIGHT = 5.0
OVERSAMPLING = 3
KEY_LAYER = (1000, 0)

# li and met1 go without outlines. At 0.3 um a pixel their outlines would cover the diffusion and gates below.
FRAMELESS = {"li", "met1"}

# (label, GDS layers, colour, KLayout dither pattern), drawn bottom to top
LAYERS = [
    ("nwell", [(64, 20)], 0xefdc90, 0),
    ("diff/tap", [(65, 20), (65, 44)], 0x3aa845, 0),
    ("poly", [(66, 20)], 0xd62728, 0),
    ("li", [(67, 20)], 0xa07840, 2),
    ("met1", [(68, 20)], 0x1f5fd0, 6),
    ("met2", [(69, 20)], 0xd000b0, 9),
    ("met3", [(70, 20)], 0x00a0a0, 5),
    ("met4", [(71, 20)], 0x6a3d9a, 9),
    ("mim", [(89, 44)], 0x202020, 12),
]


def style(label, layer, datatype, colour, pattern):
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = pattern
    node.width = 0 if label in FRAMELESS else 1
    return node


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells, expected one")
    top = tops[0]
    if top.bbox().empty():
        raise ValueError(f"{gds} draws nothing")

    # a scheme layer with no shapes means a broken build, not an empty layer
    for label, sources, _, _ in LAYERS:
        indexes = [layout.find_layer(layer, datatype) for layer, datatype in sources]
        if not any(index is not None and not top.begin_shapes_rec(index).at_end() for index in indexes):
            raise ValueError(f"{gds} has no {label} shapes")
    if layout.find_layer(*KEY_LAYER) is not None:
        raise ValueError(f"{gds} already uses layer {KEY_LAYER[0]}/{KEY_LAYER[1]}")
    return layout, top


def add_key(layout, top):
    """Layer swatches, the block size and a scale bar drawn under the block."""
    box = top.dbbox()
    text = db.TextGenerator.default_generator()
    key = layout.layer(*KEY_LAYER)
    row = box.bottom - MARGIN - TEXT_HEIGHT

    def write(words, left):
        shape = text.text(words, layout.dbu, TEXT_HEIGHT).moved(round(left / layout.dbu), round(row / layout.dbu))
        top.shapes(key).insert(shape)
        return left + shape.bbox().width() * layout.dbu

    x = box.left
    for label, sources, _, _ in LAYERS:
        layer, datatype = sources[0]
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x, row - 0.5, x + 4.5, row + 4))
        x = write(label, x + 6) + 6

    x = write(f"block {box.width():.0f} x {box.height():.0f} um", x + 6)

    # scale bar at the right end
    bar = 20
    top.shapes(key).insert(db.DBox(box.right - bar, row + 1, box.right, row + 2.4))
    label = text.text(f"{bar} um", layout.dbu, TEXT_HEIGHT)
    left = box.right - bar - 4 - label.bbox().width() * layout.dbu
    if left < x + 6:
        raise ValueError(f"the key needs a block wider than {box.width():.0f} um")
    top.shapes(key).insert(label.moved(round(left / layout.dbu), round(row / layout.dbu)))
    return box


def render(gds, png, width):
    layout, top = read(gds)
    box = add_key(layout, top)
    frame = top.dbbox().enlarged(MARGIN, MARGIN)
    height = round(width * frame.height() / frame.width())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.clear_layers()
    for label, sources, colour, pattern in LAYERS:
        for layer, datatype in sources:
            view.insert_layer(view.end_layers(), style(label, layer, datatype, colour, pattern))
    view.insert_layer(view.end_layers(), style("key", *KEY_LAYER, 0x000000, 0))
    view.max_hier()

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, OVERSAMPLING, 0, frame, False)
    if not png.is_file() or png.stat().st_size == 0:
        raise RuntimeError(f"KLayout wrote no image to {png}")
    return box, height


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the delay_ring layout to a PNG.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=WIDTH)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"layout_png: no GDS at {args.gds}", file=sys.stderr)
        return 1
    try:
        box, height = render(args.gds, args.png, args.width)
    except (RuntimeError, ValueError) as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.png}: {args.width} x {height} px, {args.png.stat().st_size / 1024:.0f} kB, "
          f"block {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
