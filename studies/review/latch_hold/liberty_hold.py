#!/usr/bin/env python3
"""Print the hold_falling tables of pin D of sky130_fd_sc_hd__dlxtp_1 from the kit's tt Liberty."""

import os
import re

LIBERTY = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


def block(text, start):
    """Return the brace-balanced block that opens at or after start."""
    open_at = text.index("{", start)
    depth = 0
    for position in range(open_at, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[open_at:position + 1]
    raise ValueError("unbalanced braces")


def numbers(field, text):
    match = re.search(field + r'\s*\(\s*((?:"[^"]*"\s*,?\s*\\?\s*)+)\)', text)
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', match.group(1))]


with open(LIBERTY) as handle:
    library = handle.read()

cell = block(library, library.index('cell ("sky130_fd_sc_hd__dlxtp_1")'))
pin = block(cell, cell.index('pin ("D")'))
for match in re.finditer(r"timing\s*\(\s*\)", pin):
    timing = block(pin, match.start())
    if 'timing_type : "hold_falling"' not in timing:
        continue
    for table in ("rise_constraint", "fall_constraint"):
        body = block(timing, timing.index(table))
        gate_slews = numbers("index_1", body)[0]
        d_slews = numbers("index_2", body)[0]
        values = numbers("values", body)
        print(f"liberty.hold_falling.{table}.gate_slew_index_ns = {' '.join(f'{slew:g}' for slew in gate_slews)}")
        print(f"liberty.hold_falling.{table}.d_slew_index_ns = {' '.join(f'{slew:g}' for slew in d_slews)}")
        for row, gate_slew in enumerate(gate_slews[:2]):
            for column, d_slew in enumerate(d_slews[:2]):
                print(f"liberty.hold_falling.{table}.gate_{gate_slew:g}_d_{d_slew:g}_ps = {values[row][column] * 1e3:.1f}")
