# EXTBlock over poly resistor bodies, nSD over rhigh

import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    um = lambda value: int(round(value / layout.dbu))

    # Collect each body with its contact heads
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    resistors = (bodies + poly.interacting(bodies)).merged()

    # Grow as Magic's own output rule does: 0.18 um, then close gaps under 0.31 um
    block = resistors.sized(um(0.18)).sized(um(0.155)).sized(-um(0.155))
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)

    # Magic writes rhigh with pSD alone, which reads back as rppd; its cells get nSD on the same shapes
    rhigh = 0
    for cell in layout.each_cell():
        if cell.name.startswith("rhigh"):
            cell.shapes(layout.layer(*NSD)).insert(cell.shapes(layout.layer(*PSD)))
            rhigh += 1

    layout.write(path)
    print(f"add_extblock: {bodies.count()} resistor bodies, {block.count()} EXTBlock shapes, "
          f"{rhigh} rhigh cells in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
