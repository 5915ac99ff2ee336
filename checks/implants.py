"""Distance from diffusion and taps to the opposite implant in built GDS files.

sky130 keeps n+ diffusion and taps 0.13 um from psdm and p+ ones 0.13 um from
nsdm (nsd.7, psd.7). The implants of our cells come from Magic's mask hints,
which Magic's own DRC never sees, and the kit's KLayout decks have no such
rule, so the tap's bands along its rail edges are checked here.
"""

import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LEAST = 0.13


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
    active = region(layout, cell, DIFF) + region(layout, cell, TAP)
    nsdm = region(layout, cell, NSDM)
    psdm = region(layout, cell, PSDM)
    if active.is_empty():
        return [f"{cell.name}: no diffusion or tap"]
    least = round(LEAST / layout.dbu)
    faults = []
    for name, implant, opposite in (("n+", nsdm, psdm), ("p+", psdm, nsdm)):
        inside = active.interacting(implant)
        if not (inside & opposite).is_empty():
            faults.append(f"{cell.name}: {name} diffusion overlaps the opposite implant")
        close = inside.separation_check(opposite, least, False, db.Metrics.Euclidian)
        for pair in close.each():
            faults.append(f"{cell.name}: {name} diffusion {pair.distance() * layout.dbu:.3f} um from the opposite implant at {pair.bbox().to_dtype(layout.dbu)}")
    return faults


def main(paths):
    if not paths:
        print("implants: no GDS file given")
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
