#!/usr/bin/env python3
"""Draws build/gds/CELL.gds as doc/CELL.png with KLayout's layout view."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..')
LIMIT = 150_000

# layer, datatype, colour, dither pattern (index into KLayout's stipples), drawn as text
LAYERS = [
    (64, 20, 0xb0a040, 1, False),   # nwell
    (65, 20, 0xa8e0a0, 0, False),   # diff
    (65, 44, 0x40a040, 0, False),   # tap
    (86, 20, 0xe060c0, 1, False),   # poly resistor marker
    (89, 44, 0x8a5a2a, 8, False),   # mim top plate
    (66, 20, 0xd02020, 7, False),   # poly
    (67, 20, 0x3080ff, 1, False),   # li1
    (68, 20, 0x7030d0, 5, False),   # met1
    (69, 20, 0xff8c00, 8, False),   # met2
    (70, 20, 0x00a0a0, 4, False),   # met3
    (71, 20, 0x905020, 11, False),  # met4
    (68, 44, 0x400060, 0, False),   # via1
    (69, 44, 0x804000, 0, False),   # via2
    (67, 5, 0x000000, 1, True),     # labels
    (68, 5, 0x000000, 1, True),
    (69, 5, 0x000000, 1, True),
    (70, 5, 0x000000, 1, True),
]


def view_of(gds):
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'true')
    view.set_config('text-font', '0')
    view.set_config('default-text-size', '2.5')
    view.set_config('text-color', '#000000')
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, colour, dither, text in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f'{layer}/{datatype}@1'
        node.frame_color = colour
        node.fill_color = colour
        node.dither_pattern = dither
        node.transparent = True
        if text:
            node.dither_pattern = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    return view


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('cell')
    parser.add_argument('--width', type=int, default=1600)
    args = parser.parse_args()

    gds = os.path.join(ROOT, 'build', 'gds', args.cell + '.gds')
    png = os.path.join(ROOT, 'doc', args.cell + '.png')
    if not os.path.isfile(gds):
        sys.exit(f'layout_png: no {gds}; build it first')
    layout = db.Layout()
    layout.read(gds)
    names = [cell.name for cell in layout.top_cells()]
    if names != [args.cell]:
        sys.exit(f'layout_png: {gds} has top cells {names}, not {args.cell}')
    box = layout.top_cell().dbbox()
    box = box.enlarged(0.02 * box.width(), 0.02 * box.width())

    view = view_of(gds)
    width = args.width
    while True:
        height = max(1, round(width * box.height() / box.width()))
        view.save_image_with_options(png, width, height, 1, 1, 0, box, False)
        size = os.path.getsize(png)
        if size <= LIMIT:
            break
        if width < 400:
            sys.exit(f'layout_png: {png} is {size} bytes even at {width} px wide')
        width = int(width * 0.8)
    print(f'wrote {os.path.relpath(png, ROOT)}: {width} x {height} px, {size} bytes')


if __name__ == '__main__':
    main()
