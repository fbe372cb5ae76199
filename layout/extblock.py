"""Add EXTBlock over the rppd resistors of a GDS written by Magic."""

import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(source, target, top):
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell(top)
    if cell is None:
        sys.exit(f"extblock: {source} has no cell {top}")

    # Cover each resistor's pSD, which Magic draws over its body and heads
    bodies = db.Region(cell.begin_shapes_rec(layout.layer(*POLYRES)))
    implant = db.Region(cell.begin_shapes_rec(layout.layer(*PSD))).merged()
    block = implant.interacting(bodies)
    if bodies.is_empty() or block.is_empty():
        sys.exit(f"extblock: no rppd body found in {top}")
    cell.shapes(layout.layer(*EXTBLOCK)).insert(block)

    layout.write(target)
    print(f"extblock: {bodies.count()} resistor bodies covered in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: extblock.py SOURCE TARGET TOP")
    main(*sys.argv[1:])
