"""A small PNG of a drawn cell's layout, from the GDS that `make layout` writes (KLayout's Python module).

    python3 scripts/layout_png.py CELL [CELL ...]     build/layout/CELL.gds -> doc/layout_CELL.png
    python3 scripts/layout_png.py --gds G --png P TOP  one GDS (e.g. the routed logic from make flow) -> P

The layers drawn are the ones a reader needs to see the devices and their wiring (wells, active, poly,
poly resistors, contacts, metal 1-5, the MIM capacitors and the top metals with their vias, port labels); implants
and markers are left out. Colours are set here, not taken
from the kit's layer properties, so that metal 2 and 3 stand out over the devices.
"""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer/datatype: (name, fill colour, frame colour, dither pattern index, transparent)
LAYERS = [
    ((31, 0), 'NWell', 0xd0d0f0, 0x6060c0, 5),
    ((1, 0), 'Activ', 0x30b030, 0x108010, 9),
    ((5, 0), 'GatPoly', 0xd02020, 0xa01010, 2),
    ((128, 0), 'PolyRes', 0xff8040, 0xc05010, 3),
    ((6, 0), 'Cont', 0x202020, 0x000000, 0),
    ((8, 0), 'Metal1', 0x4080ff, 0x2050c0, 7),
    ((19, 0), 'Via1', 0x203080, 0x101840, 0),
    ((10, 0), 'Metal2', 0xe0a000, 0xa07000, 8),
    ((29, 0), 'Via2', 0x806000, 0x403000, 0),
    ((30, 0), 'Metal3', 0xa000c0, 0x700090, 6),
    ((49, 0), 'Via3', 0x500060, 0x300040, 0),
    ((50, 0), 'Metal4', 0x00a0a0, 0x007070, 5),
    ((66, 0), 'Via4', 0x005050, 0x003030, 0),
    ((67, 0), 'Metal5', 0x808000, 0x505000, 9),
    ((36, 0), 'MIM', 0xff60a0, 0xc03070, 3),
    ((129, 0), 'Vmim', 0x602040, 0x401020, 0),
    ((125, 0), 'TopVia1', 0x404040, 0x202020, 0),
    ((126, 0), 'TopMetal1', 0xc0c0c0, 0x606060, 2),
    ((133, 0), 'TopVia2', 0x303030, 0x101010, 0),
    ((134, 0), 'TopMetal2', 0xffd0a0, 0xa08060, 4),
]
TEXTS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25), (8, 2), (10, 2), (30, 2)]


def render(gds, png, width, top_texts=False):
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'true')
    view.set_config('text-color', '#000000')
    view.set_config('default-text-size', '0.5')
    view.set_config('text-font', '0')
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), name, fill, frame, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f'{layer}/{datatype}@{index + 1}'
        props.name = name
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    for layer, datatype in TEXTS:
        props = lay.LayerPropertiesNode()
        # a routed block's labels only at its top (its ports), not the standard cells' pins
        props.source = f'{layer}/{datatype}@{index + 1}' + (' #0..1' if top_texts else '')
        props.frame_color = 0x000000
        props.fill_color = 0x000000
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.save_image(png, width, height)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument('cells', nargs='+')
    ap.add_argument('--width', type=int, default=900, help='image width in pixels')
    ap.add_argument('--gds', help='the GDS of a single CELL (default: build/layout/CELL.gds)')
    ap.add_argument('--png', help='the image of a single CELL (default: doc/layout_CELL.png)')
    args = ap.parse_args()
    if (args.gds or args.png) and len(args.cells) != 1:
        sys.exit('error: --gds and --png name one cell')
    for cell in args.cells:
        gds = args.gds or os.path.join('build', 'layout', cell + '.gds')
        if not os.path.exists(gds):
            sys.exit(f'error: {gds} is missing; run make layout (or make flow) first')
        png = args.png or os.path.join('doc', f'layout_{cell}.png')
        os.makedirs(os.path.dirname(png) or '.', exist_ok=True)
        render(gds, png, args.width, top_texts=bool(args.gds))
        print(f'{png}: {os.path.getsize(png) // 1024} KiB')


if __name__ == '__main__':
    main()
