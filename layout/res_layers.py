# ============================================================================
# res_layers.py    Resistor marker layers missing from Magic's GDS
# ============================================================================
"""Adds EXTBlock over every rhigh and rppd, and nSD over every rhigh.

Magic writes these resistors with the body on PolyRes and GatPoly at the heads,
but without the extraction block and, for rhigh, without the n implant. Both
cover body and heads together: a marker that stops at the body leaves the heads
as two tiny resistors when Magic reads the GDS back.
"""
import sys

import klayout.db as db

EXTBLOCK_GROW_NM = 200
NSD_GROW_NM = 180

LAYERS = {
    "gatpoly":  (5, 0),
    "nsd":      (7, 0),
    "extblock": (111, 0),
    "polyres":  (128, 0),
}


def resistor_cells(layout):
    return [cell for cell in layout.each_cell()
            if cell.name.startswith(("rhigh", "rppd"))]


def add_markers(layout):
    index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
    dbu = layout.dbu
    cells = resistor_cells(layout)
    for cell in cells:
        body = db.Region(cell.shapes(index["polyres"]))
        if body.is_empty():
            raise ValueError(f"{cell.name}: no PolyRes body")
        heads = db.Region(cell.shapes(index["gatpoly"]))
        outline = (body + heads).merged()
        grow = round(EXTBLOCK_GROW_NM * 1e-3 / dbu)
        cell.shapes(index["extblock"]).insert(outline.sized(grow).merged())
        if cell.name.startswith("rhigh"):
            grow = round(NSD_GROW_NM * 1e-3 / dbu)
            cell.shapes(index["nsd"]).insert(outline.sized(grow).merged())
    return len(cells)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: res_layers.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(argv[1])
    if layout.top_cell() is None:
        sys.exit(f"{argv[1]}: no top cell")
    count = add_markers(layout)
    layout.write(argv[2])
    print(f"res_layers: {count} resistor cells marked in {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
