# Guard-ring variants of the drawn quad

import os
import sys

import klayout.db as db

TOP = "sro_core_quad"
RING = f"{TOP}_ring_"


def load(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(TOP)
    pieces = [instance for instance in top.each_inst() if instance.cell.name.startswith(RING)]
    return layout, top, pieces


def shift(layout, instances, dx, dy=0.0):
    step = db.Trans(db.Vector(round(dx / layout.dbu), round(dy / layout.dbu)))
    for instance in instances:
        instance.transform(step)


def bottom_side(pieces):
    sides = [instance for instance in pieces if instance.cell.name == f"{RING}x"]
    return min(sides, key=lambda instance: instance.bbox().bottom)


def main(drawn, folder):
    os.makedirs(folder, exist_ok=True)
    made = []

    def write(name, layout):
        layout.write(os.path.join(folder, f"{name}.gds"))
        made.append(name)

    # drop the bottom side, both horizontal sides or one corner
    layout, top, pieces = load(drawn)
    bottom_side(pieces).delete()
    write("side_dropped", layout)

    layout, top, pieces = load(drawn)
    for instance in [instance for instance in pieces if instance.cell.name == f"{RING}x"]:
        instance.delete()
    write("sides_dropped", layout)

    layout, top, pieces = load(drawn)
    min((instance for instance in pieces if instance.cell.name == f"{RING}corner"),
        key=lambda instance: (instance.bbox().left, instance.bbox().bottom)).delete()
    write("corner_dropped", layout)

    # move the bottom side right, which opens a gap at its left end
    for name, gap in (("gap_027", 0.27), ("gap_0005", 0.005)):
        layout, top, pieces = load(drawn)
        shift(layout, [bottom_side(pieces)], gap)
        write(name, layout)

    # give the bottom side a copy of its cell without metal1
    layout, top, pieces = load(drawn)
    side = bottom_side(pieces)
    bare = layout.cell(layout.add_cell(f"{RING}x_bare"))
    bare.copy_shapes(side.cell)
    bare.clear(layout.find_layer(68, 20))
    side.cell_index = bare.cell_index()
    write("metal1_cut", layout)

    # move the closed ring beside the quad
    layout, top, pieces = load(drawn)
    ring = db.Box()
    for instance in pieces:
        ring += instance.bbox()
    shift(layout, pieces, ring.width() * layout.dbu + 2.0)
    write("beside", layout)

    # move the ring left until its hole's right edge meets the gates' right edge, and one grid step past it
    for name, past in (("edge_met", 0.0), ("edge_past", 0.005)):
        layout, top, pieces = load(drawn)
        poly = db.Region(top.begin_shapes_rec(layout.find_layer(66, 20)))
        diff = db.Region(top.begin_shapes_rec(layout.find_layer(65, 20)))
        gates_right = (poly & diff).bbox().right
        hole_right = max(instance.bbox_per_layer(layout.find_layer(65, 44)).left
                         for instance in pieces if instance.cell.name == f"{RING}y")
        shift(layout, pieces, (gates_right - hole_right) * layout.dbu - past)
        write(name, layout)

    # drop every piece
    layout, top, pieces = load(drawn)
    for instance in pieces:
        instance.delete()
    write("no_ring", layout)

    # keep the ring alone
    layout, top, pieces = load(drawn)
    for instance in [instance for instance in top.each_inst() if not instance.cell.name.startswith(RING)]:
        instance.delete()
    top.clear(layout.find_layer(66, 20))
    write("no_gates", layout)

    # a text file, and the drawn file cut short
    with open(os.path.join(folder, "garbled.gds"), "w") as text:
        text.write("sro_core_quad guard ring\nthis is no GDS stream\n")
    with open(drawn, "rb") as source, open(os.path.join(folder, "truncated.gds"), "wb") as cut:
        cut.write(source.read()[: os.path.getsize(drawn) // 2])
    made += ["garbled", "truncated"]
    print(f"ring_variants: wrote {len(made)} variants into {folder}: {' '.join(made)}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: ring_variants.py DRAWN.gds FOLDER")
        sys.exit(1)
    main(sys.argv[1], sys.argv[2])
