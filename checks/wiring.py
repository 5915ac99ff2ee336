"""Wiring capacitance of every net in a flat netlist written by `signoff extract`.

We read the one subcircuit of build/extracted/CELL.spice and add up, for each
net, every capacitor that has a terminal on it, whatever the other terminal is,
so a coupling capacitor counts on both of its nets. A netlist that we cannot
read completely is an error, never a zero.
"""

import re
import sys

SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)


class NetlistError(Exception):
    pass


def farads(text):
    """Returns a SPICE value in farads, or None when it is not a number."""
    match = VALUE.fullmatch(text)
    if match is None:
        return None
    number, scale = match.groups()
    return float(number) * SCALES[scale.lower()] if scale else float(number)


def statements(path):
    """Returns (line number, fields) for each statement, continuations joined."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise NetlistError(f"{path}: cannot be read ({reason})") from error

    found = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise NetlistError(f"{path}:{number}: continuation line with nothing before it")
            found[-1][1].extend(text[1:].split())
            continue
        found.append((number, text.split()))
    return found


def net_capacitance(path):
    """Returns {net: fF} for the one subcircuit of an extracted netlist."""
    lines = statements(path)
    if not any(fields[0].lower() == ".subckt" for _, fields in lines):
        raise NetlistError(f"{path}: holds no .subckt")

    totals = {}
    cell = None
    closed = False
    capacitors = 0
    for number, fields in lines:
        where = f"{path}:{number}"
        keyword = fields[0].lower()
        text = " ".join(fields)

        # outside the subcircuit
        if cell is None:
            if keyword == ".subckt" and closed:
                raise NetlistError(f"{where}: a second .subckt, but the netlist must be flat")
            if keyword == ".subckt":
                if len(fields) < 2:
                    raise NetlistError(f"{where}: .subckt with no name")
                cell = fields[1]
                for net in fields[2:]:
                    totals.setdefault(net, 0.0)
            elif keyword == ".end":
                pass
            else:
                raise NetlistError(f"{where}: outside the subcircuit: {text}")
            continue

        # inside the subcircuit
        if keyword == ".ends":
            if len(fields) > 1 and fields[1] != cell:
                raise NetlistError(f"{where}: .ends {fields[1]} closes .subckt {cell}")
            cell = None
            closed = True
        elif keyword.startswith("c"):
            if len(fields) != 4:
                raise NetlistError(f"{where}: capacitor is not NAME NET NET VALUE: {text}")
            value = farads(fields[3])
            if value is None:
                raise NetlistError(f"{where}: capacitor {fields[0]} has a garbled value '{fields[3]}'")
            capacitors += 1
            for net in {fields[1], fields[2]}:
                totals[net] = totals.get(net, 0.0) + value * 1e15
        elif keyword.startswith("x") or keyword.startswith("m"):
            positional = [field for field in fields if "=" not in field]
            terminals = positional[1:-1] if keyword.startswith("x") else positional[1:5]
            for net in terminals:
                totals.setdefault(net, 0.0)
        elif keyword.startswith("r"):
            # With parasitics = "rc" a pin net is split into sub-nodes at its
            # resistors, and we report each node on its own without joining them.
            pass
        else:
            raise NetlistError(f"{where}: line not understood: {text}")

    if cell is not None:
        raise NetlistError(f"{path}: .subckt {cell} has no .ends")
    if capacitors == 0:
        raise NetlistError(f"{path}: holds no capacitor, so it was extracted without parasitics")
    return totals


def main(arguments):
    if len(arguments) < 2:
        print("usage: wiring.py NETLIST NET...", file=sys.stderr)
        return 1
    path, nets = arguments[0], arguments[1:]

    try:
        totals = net_capacitance(path)
    except NetlistError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1

    unknown = [net for net in nets if net not in totals]
    if unknown:
        print(f"wiring: {path}: no net named {' '.join(unknown)}", file=sys.stderr)
        return 1

    for net in nets:
        print(f"{net} {totals[net]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
