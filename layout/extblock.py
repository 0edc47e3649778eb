"""Adds EXTBlock over the rppd resistors of a GDS written by Magic."""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if bodies.is_empty():
        sys.exit(f"{path}: no rppd bodies")

    # Magic leaves the block out; it covers the body and its heads by 0.18 um
    heads = poly.interacting(bodies)
    grow = int(round(0.18 / layout.dbu))
    close = int(round(0.155 / layout.dbu))
    block = (bodies + heads).merged().sized(grow).sized(close).sized(-close)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
