"""Compares areaid.standardc (81/4) with the cell outline (235/4) in built GDS files.

Magic writes 81/4 only for cells that hold scnfet or scpfet, or that carry the
property MASKHINTS_STDCELL, and no sign-off deck reads the layer, so a cell
without it would pass every other check. Each file must hold one top cell whose
81/4 region equals its outline exactly.
"""

import sys

import gdsfile

MARKER = (81, 4)
OUTLINE = (235, 4)


def check(path):
    """Returns a list of faults found in one GDS file; an empty list passes."""
    layout, cell = gdsfile.top_cell(path)
    if isinstance(cell, str):
        return [cell]
    marker = gdsfile.region(layout, cell, MARKER)
    outline = gdsfile.region(layout, cell, OUTLINE)
    if outline.is_empty():
        return [f"{cell.name}: no outline on {OUTLINE[0]}/{OUTLINE[1]}"]
    if marker.is_empty():
        return [f"{cell.name}: no areaid.standardc on {MARKER[0]}/{MARKER[1]}"]
    difference = marker ^ outline
    if not difference.is_empty():
        box = difference.bbox()
        return [f"{cell.name}: 81/4 differs from the outline {outline.bbox()} by {difference.area() / 1e6:.6f} um2 within {box}"]
    return []


def main(paths):
    return gdsfile.main("standardc", check, paths)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
