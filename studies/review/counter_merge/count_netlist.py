#!/usr/bin/env python3
"""Count flip-flops, voters and shared next-state logic in a flat Yosys JSON netlist.

A voter is a MAJ3 cell fed by three different flip-flops. A cell belongs to the copy
named in its flattened name ($flatten\\copy_a.*), and a combinational cell is shared
when it lies in the D cone of flip-flops of more than one copy.
"""

import json
import re
import sys
from collections import Counter

FLIP_FLOP = re.compile(r"sky130_fd_sc_hd__df")
MAJ3 = re.compile(r"sky130_fd_sc_hd__maj3")
COPY = re.compile(r"copy_[abc]")


def copy_of(name):
    match = COPY.search(name)
    return match.group(0) if match else "top"


def main(path, label):
    with open(path) as handle:
        netlist = json.load(handle)
    module = netlist["modules"]["tmr_counter4"]
    cells = module["cells"]

    driver = {}
    for name, cell in cells.items():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "output":
                for bit in bits:
                    driver[bit] = name

    flip_flops = [name for name, cell in cells.items() if FLIP_FLOP.search(cell["type"])]
    maj3_cells = [name for name, cell in cells.items() if MAJ3.search(cell["type"])]

    # voters
    voters = 0
    for name in maj3_cells:
        pins = cells[name]["connections"]
        sources = {driver.get(pins[pin][0]) for pin in ("A", "B", "C")}
        if len(sources) == 3 and all(source in flip_flops for source in sources):
            voters += 1

    # D cones per copy
    users = {}
    for flop in flip_flops:
        stack = [driver.get(bit) for bit in cells[flop]["connections"]["D"]]
        seen = set()
        while stack:
            name = stack.pop()
            if name is None or name in seen or name in flip_flops:
                continue
            seen.add(name)
            cell = cells[name]
            for pin, bits in cell["connections"].items():
                if cell["port_directions"][pin] == "input":
                    stack.extend(driver.get(bit) for bit in bits)
        for name in seen:
            users.setdefault(name, set()).add(copy_of(flop))
    shared = sum(1 for copies in users.values() if len(copies) > 1)

    copies = Counter(copy_of(flop) for flop in flip_flops)
    print(f"{label}.cells = {len(cells)}")
    print(f"{label}.flip_flops = {len(flip_flops)}")
    print(f"{label}.maj3_cells = {len(maj3_cells)}")
    print(f"{label}.voters = {voters}")
    print(f"{label}.copies = {len([copy for copy in copies if copy != 'top'])}")
    print(f"{label}.shared_next_state_cells = {shared}")
    types = Counter(cell["type"].replace("sky130_fd_sc_hd__", "") for cell in cells.values())
    print(f"{label}.cell_types = " + " ".join(f"{kind}:{count}" for kind, count in sorted(types.items())))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
