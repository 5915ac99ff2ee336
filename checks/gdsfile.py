"""Reading built cells' GDS files for the checks in this folder."""

import klayout.db as db


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def top_cell(path):
    """The layout and its one top cell, or a fault in place of the cell."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return layout, f"{path}: cannot be read ({str(error).splitlines()[0]})"
    tops = layout.top_cells()
    if len(tops) != 1:
        return layout, f"{path}: holds {len(tops)} top cells, not one"
    return layout, tops[0]


def main(name, check, paths):
    """Runs check on every path, prints pass or fail a file and the faults."""
    if not paths:
        print(f"{name}: no GDS file given")
        return 1
    faults = []
    for path in paths:
        found = check(path)
        faults += found
        print(f"{'fail' if found else 'pass'} {path}")
    for fault in faults:
        print(f"  {fault}")
    return 1 if faults else 0
