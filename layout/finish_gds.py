"""Finish a block's GDS for sign-off: EXTBlock over every rppd."""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()

    # Cover each resistor's poly and marker, grown by 0.18 um
    marker = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    grow = int(round(GROW_UM / layout.dbu))
    block = (poly.interacting(marker) + marker).sized(grow).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)

    layout.write(target)
    print(f"{source}: {marker.count()} rppd markers covered, wrote {target}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: finish_gds.py SOURCE.gds TARGET.gds")
    main(*sys.argv[1:])
