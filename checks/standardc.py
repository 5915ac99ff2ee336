"""Compares areaid.standardc (81/4) with the cell outline (235/4) in built GDS files.

Magic writes 81/4 only for cells that hold scnfet or scpfet, or that carry the
property MASKHINTS_STDCELL, and no sign-off deck reads the layer, so a cell
without it would pass every other check. Each file must hold one top cell whose
81/4 region equals its outline exactly.
"""

import sys

import klayout.db as db

MARKER = (81, 4)
OUTLINE = (235, 4)


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def check(path):
    """Returns a list of faults found in one GDS file; an empty list passes."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [f"{path}: cannot be read ({str(error).splitlines()[0]})"]
    tops = layout.top_cells()
    if len(tops) != 1:
        return [f"{path}: holds {len(tops)} top cells, not one"]
    cell = tops[0]
    marker = region(layout, cell, MARKER)
    outline = region(layout, cell, OUTLINE)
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
    if not paths:
        print("standardc: no GDS file given")
        return 1
    faults = []
    for path in paths:
        found = check(path)
        faults += found
        print(f"{'fail' if found else 'pass'} {path}")
    for fault in faults:
        print(f"  {fault}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
