"""Write paths of a storage cell, read from its CDL.

A clock nfet is an nfet with a storage node on one side and a net other than
a supply on the other, so the first device of a pull-down write stack. Every
clock nfet must take the clock pin on its gate, so that no internal net can
open more than one write path, and the cell must hold the stated number of
devices.

    python3 checks/write_paths.py CELL.cdl CLOCK DEVICES NODE [NODE ...]
"""

import re
import sys

SUPPLIES = {"VPWR", "VGND", "VPB", "VNB"}
DEVICE = re.compile(r"^M(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np])fet_01v8 W=[0-9.]+ L=[0-9.]+$")


class CdlError(Exception):
    pass


def devices(path):
    """Returns [(name, drain, gate, source, type)] and the subcircuit's ports."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CdlError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from error
    found, ports, ended = [], None, False
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("*"):
            continue
        if line.upper().startswith(".SUBCKT "):
            if ports is not None:
                raise CdlError(f"{path}:{number}: a second .SUBCKT")
            ports = set(line.split()[2:])
            continue
        if line.upper().startswith(".ENDS"):
            ended = True
            continue
        match = DEVICE.match(line)
        if match is None or ports is None or ended:
            raise CdlError(f"{path}:{number}: not a device line of the subcircuit: {line}")
        name, drain, gate, source, _body, kind = match.groups()
        found.append((name, drain, gate, source, f"{kind}fet"))
    if ports is None or not ended:
        raise CdlError(f"{path}: holds no complete .SUBCKT")
    return found, ports


def check(path, clock, count, nodes):
    """Returns the faults found, an empty list when the cell passes."""
    found, ports = devices(path)
    if clock not in ports:
        raise CdlError(f"{path}: the clock {clock} is not a port")
    faults = []
    if len(found) != count:
        faults.append(f"{len(found)} devices, not {count}")
    clocked = {}
    for name, drain, gate, source, kind in found:
        for node, other in ((drain, source), (source, drain)):
            if kind == "nfet" and node in nodes and other not in SUPPLIES and other not in nodes:
                clocked.setdefault(gate, []).append(name)
    if not clocked:
        faults.append("no clock nfet on any storage node")
    for gate, names in sorted(clocked.items()):
        if gate != clock:
            faults.append(f"clock nfet {' '.join(names)} takes {gate}, not {clock}")
        if gate not in ports and len(names) > 1:
            faults.append(f"internal net {gate} is the gate of {len(names)} clock nfets ({' '.join(names)})")
    return faults


def main(arguments):
    if len(arguments) < 4 or not arguments[2].isdigit():
        print("usage: python3 checks/write_paths.py CELL.cdl CLOCK DEVICES NODE [NODE ...]")
        return 2
    path, clock, count, nodes = arguments[0], arguments[1], int(arguments[2]), set(arguments[3:])
    try:
        faults = check(path, clock, count, nodes)
    except CdlError as error:
        print(f"write_paths: {error}")
        return 1
    for fault in faults:
        print(f"fail {fault}")
    if not faults:
        print(f"pass {path}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
