# Guard-ring continuity of a drawn top cell

import os
import sys

import klayout.db as db

TAP = (65, 44)
METAL1 = (68, 20)
DIFF = (65, 20)
POLY = (66, 20)


def fail(message):
    print(f"ring: {message}")
    sys.exit(1)


def counted(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


# Merge one layer of the pieces into one polygon with one hole, and return the hole
def loop(layout, top, pieces, layer, name):
    ring = db.Region()
    for instance in pieces:
        for trans in instance.cell_inst.each_cplx_trans():
            ring += shapes(layout, instance.cell, layer).transformed(trans)

    # pieces that meet only at a corner are kept apart, because a point joins nothing
    parts = list(ring.merged(True, 0).each())
    holes = sum(part.holes() for part in parts)
    if len(parts) != 1 or holes != 1:
        fail(f"{top}: the guard ring is not closed, its {name} merges into "
             f"{counted(len(parts), 'part')} with {counted(holes, 'hole')}")
    return db.Region(db.Polygon(list(parts[0].each_point_hole(0))))


def check(path, top):
    # read the layout
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path} cannot be read as a layout: {str(error).splitlines()[0]}")
    cell = layout.cell(top)
    if cell is None:
        fail(f"{path} holds no cell {top}")

    # find the ring pieces among the top cell's instances
    pieces = [instance for instance in cell.each_inst() if instance.cell.name.startswith(f"{top}_ring_")]
    if not pieces:
        fail(f"{top}: no ring pieces, no instance in it is of a cell {top}_ring_*")
    count = sum(instance.size() for instance in pieces)

    # close the ring in tap and in metal1
    hole = loop(layout, top, pieces, TAP, "tap (65/44)")
    loop(layout, top, pieces, METAL1, "metal1 (68/20)")

    # find the gates of everything else
    for instance in pieces:
        instance.delete()
    gates = (shapes(layout, cell, POLY) & shapes(layout, cell, DIFF)).merged(True, 0)
    if gates.is_empty():
        fail(f"{top}: no gates, poly (66/20) crosses no diffusion (65/20) outside the ring")

    # hold every gate inside the tap's hole
    outside = gates.not_inside(hole)
    if not outside.is_empty():
        fail(f"{top}: the guard ring does not enclose every gate: {outside.count()} of {gates.count()} lie outside it")
    print(f"ring: {top}: the guard ring is one closed loop of {count} pieces around {gates.count()} gates")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        fail("usage: ring_check.py LAYOUT.gds TOP")
    try:
        check(sys.argv[1], sys.argv[2])
    except Exception as error:
        fail(f"{sys.argv[1]}: the check stopped: {type(error).__name__}: {error}")
