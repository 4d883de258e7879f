#!/usr/bin/env python3
"""Layout picture for the datasheet

Generates doc/layout_output_stack.png (or the file named by --out) from the
GDS that layout/wilstack_output_stack.tcl writes. Run it with $PYTHON_EXE,
whose Python has KLayout's module.
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# drawn layers shown, bottom to top: (layer, datatype, colour)
LAYERS = [
    (64, 18, 0x808080),  # deep n-well
    (64, 20, 0xc0c0ff),  # n-well
    (65, 20, 0x40c040),  # diffusion
    (65, 44, 0x209020),  # tap
    (66, 20, 0xff4040),  # poly
    (66, 13, 0xa00000),  # poly resistor
    (67, 20, 0xc080ff),  # li
    (68, 20, 0x4080ff),  # metal1
    (69, 20, 0xff80c0),  # metal2
    (70, 20, 0x40c0c0),  # metal3
    (89, 44, 0xffc000),  # MIM cap
    (71, 20, 0xc0a060),  # metal4
]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default=os.path.join(ROOT, "build/layout/wilstack_output_stack.gds"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc/layout_output_stack.png"))
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: {args.gds} is missing; run 'make layout' first")

    print(f"layout_png: reading {args.gds}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    # frame the drawn layers only; the kit's cells carry wider boundary shapes
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = db.DBox()
    for layer, datatype, _ in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            box += top.dbbox_per_layer(index)
    box = box.enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = int(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)
    print(f"layout_png: wrote {args.out} ({os.path.getsize(args.out)} bytes, {args.width} x {height})", flush=True)


if __name__ == "__main__":
    main()
