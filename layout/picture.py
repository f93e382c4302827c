"""Render build/layout/CELL.gds into doc/plots/CELL.png, the committed picture of the cell."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# sky130 layer/datatype, fill colour, frame colour
LAYERS = [
    ((64, 20), 0xc0c0c0, 0x909090),  # nwell
    ((65, 20), 0x40c040, 0x208020),  # diffusion
    ((66, 20), 0xd04040, 0xa02020),  # poly
    ((67, 20), 0x8060d0, 0x6040b0),  # local interconnect
    ((68, 20), 0x4080ff, 0x2060d0),  # metal1
    ((69, 20), 0xe0a020, 0xb08010),  # metal2
    ((70, 20), 0x20c0c0, 0x109090),  # metal3
    ((89, 44), 0xa0a000, 0x808000),  # cap_mim top plate
    ((71, 20), 0xd060a0, 0xa04080),  # metal4
]


def render(cell, size):
    gds = Path("build/layout") / f"{cell}.gds"
    out = Path("doc/plots") / f"{cell}.png"
    out.parent.mkdir(parents=True, exist_ok=True)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell) or layout.top_cell()
    view.select_cell(top.cell_index(), index)

    view.clear_layers()
    for (layer, datatype), fill, frame in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    # longer side of the picture is size pixels
    box = top.dbbox()
    scale = size / max(box.width(), box.height())
    width = max(100, round(box.width() * scale))
    height = max(100, round(box.height() * scale))

    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(out), width, height, 0, 0, 0, db.DBox(), False)
    return out, os.path.getsize(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--size", type=int, default=1000)
    args = parser.parse_args()
    for cell in args.cells:
        out, size = render(cell, args.size)
        print(f"{out}: {size} bytes")


if __name__ == "__main__":
    main()
