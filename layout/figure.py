# Picture of a drawn cell

import os
import sys

import klayout.lay as lay


def main(gds, cell, png, width):
    if not os.path.isfile(gds):
        print(f"figure: {gds} is missing")
        return 1

    # the kit's layer colours, every level of the hierarchy, the whole cell in view
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if not os.environ.get("PDK_ROOT"):
        print("figure: PDK_ROOT is not set")
        return 1
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(layers):
        print(f"figure: the kit's layer properties {layers} are missing")
        return 1
    view.load_layer_props(layers)
    layout = view.cellview(0).layout()
    if layout.cell(cell) is None:
        print(f"figure: {gds} holds no cell {cell}")
        return 1
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()
    view.zoom_fit()

    # keep the picture's shape that of the cell
    box = layout.cell(cell).dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"figure: wrote {png}, {width} x {height} pixels")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print("usage: figure.py LAYOUT.gds CELL OUT.png WIDTH")
        sys.exit(1)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4])))
    except Exception as error:
        print(f"figure: {sys.argv[1]}: {type(error).__name__}: {error}")
        sys.exit(1)
