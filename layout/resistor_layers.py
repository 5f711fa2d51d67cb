#!/usr/bin/env python3
"""Resistor marker layers that Magic leaves out of its GDS"""

import sys

import klayout.db as db

POLY_RES = (128, 0)
P_IMPLANT = (14, 0)
EXT_BLOCK = (111, 0)
N_IMPLANT = (7, 0)


def mend(path):
    layout = db.Layout()
    layout.read(path)
    marker = layout.layer(*POLY_RES)
    p_implant = layout.layer(*P_IMPLANT)
    ext_block = layout.layer(*EXT_BLOCK)
    n_implant = layout.layer(*N_IMPLANT)
    mended = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue

        # block the tip implant 0.18 um around the body, as the kit's own cells do
        body = db.Region(cell.shapes(marker))
        if body.is_empty():
            sys.exit(f"error: {cell.name} has no resistor body on {POLY_RES}")
        cell.shapes(ext_block).insert(body.sized(int(0.18 / layout.dbu)))

        # rhigh also needs nSD over its p implant
        if kind == "rhigh":
            cell.shapes(n_implant).insert(db.Region(cell.shapes(p_implant)))
        mended += 1
    layout.write(path)
    print(f"added resistor layers to {mended} cells of {path}")


if __name__ == "__main__":
    mend(sys.argv[1])
