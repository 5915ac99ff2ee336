"""Distance from diffusion and taps to the opposite implant in built GDS files.

sky130 keeps n+ diffusion and taps 0.13 um from psdm and p+ ones 0.13 um from
nsdm (nsd.7, psd.7). The implants of our cells come from Magic's mask hints,
which Magic's own DRC never sees, and the kit's KLayout decks have no such
rule, so the tap's bands along its rail edges are checked here.
"""

import sys

import klayout.db as db

import gdsfile

DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LEAST = 0.13


def check(path):
    """Returns a list of faults found in one GDS file; an empty list passes."""
    layout, cell = gdsfile.top_cell(path)
    if isinstance(cell, str):
        return [cell]
    active = gdsfile.region(layout, cell, DIFF) + gdsfile.region(layout, cell, TAP)
    nsdm = gdsfile.region(layout, cell, NSDM)
    psdm = gdsfile.region(layout, cell, PSDM)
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
    return gdsfile.main("implants", check, paths)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
