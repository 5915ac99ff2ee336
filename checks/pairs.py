"""Distance in the plane between the drain diffusions of sensitive node pairs, on a built GDS.

The source and drain diffusion (diffusion less poly) is traced through licon,
li1, mcon and met1 to the li1 labels that name the storage nodes, or carries
a diffusion label itself (a stack's uncontacted middle node), and is split
into nfet and pfet diffusion by the n-well. Each pair row of the cell's topology table
must then keep its two diffusions at least node_separation apart, edge to
edge. A pair whose node has no labelled diffusion of the named type fails.

    python3 checks/pairs.py CELL.gds TOPOLOGY.tcl
"""

import math
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYERS = {"diff": (65, 20), "diff_label": (65, 6), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "li1_label": (67, 5),
          "mcon": (67, 44), "met1": (68, 20), "nwell": (64, 20)}
OPTIONAL = ("nwell", "mcon", "met1", "diff_label")


class PairError(Exception):
    pass


def node_separation():
    text = (ROOT / "generator" / "template.tcl").read_text()
    match = re.search(r"variable node_separation\s+([0-9.]+)", text)
    if not match:
        raise PairError("generator/template.tcl states no node_separation")
    return float(match.group(1))


def pair_rows(table):
    """Pair rows of a topology table: [((net, type), (net, type)), ...]."""
    try:
        lines = pathlib.Path(table).read_text().splitlines()
    except OSError as error:
        raise PairError(f"{table}: cannot be read ({error.strerror})") from error
    pairs = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words[:1] != ["pair"]:
            continue
        if len(words) != 3:
            raise PairError(f"{table}: row {number} is not 'pair NET[:TYPE] NET[:TYPE]'")
        ends = []
        for end in words[1:]:
            net, _, kind = end.partition(":")
            if kind not in ("", "nfet", "pfet") or not net:
                raise PairError(f"{table}: row {number} has the pair end '{end}'")
            ends.append((net, kind or "any"))
        pairs.append(tuple(ends))
    if not pairs:
        raise PairError(f"{table}: no pair rows")
    return pairs


def drain_diffusion(gds):
    """Source and drain diffusion of every labelled net: {(net, type): Region}."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PairError(f"{gds}: cannot be read ({str(error).splitlines()[0]})") from error
    if len(layout.top_cells()) != 1:
        raise PairError(f"{gds}: holds {len(layout.top_cells())} top cells, not one")
    top = layout.top_cell()
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            if name in OPTIONAL:
                index = layout.layer(number, datatype)
            else:
                raise PairError(f"{gds}: no {name} ({number}/{datatype})")
        layers[name] = extraction.make_text_layer(index, name) if name.endswith("_label") else extraction.make_polygon_layer(index, name)
    source_drain = layers["diff"] - layers["poly"]
    extraction.register(source_drain, "source_drain")
    extraction.connect(source_drain)
    extraction.connect(source_drain, layers["diff_label"])
    extraction.connect(source_drain, layers["licon"])
    extraction.connect(layers["licon"], layers["li1"])
    extraction.connect(layers["li1"])
    extraction.connect(layers["li1"], layers["li1_label"])
    extraction.connect(layers["li1"], layers["mcon"])
    extraction.connect(layers["mcon"], layers["met1"])
    extraction.connect(layers["met1"])
    extraction.extract_netlist()

    well = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS["nwell"])))
    found = {}
    for circuit in extraction.netlist().each_circuit_top_down():
        for net in circuit.each_net():
            name = net.name
            if not name:
                continue
            shapes = extraction.shapes_of_net(net, source_drain, True)
            if shapes.is_empty():
                continue
            found[(name, "pfet")] = shapes & well
            found[(name, "nfet")] = shapes - well
            found[(name, "any")] = shapes
        break
    return found, layout.dbu


def distance(first, second, dbu):
    """Least distance in um between two regions, edge to edge (0 where they touch)."""
    if not (first & second).is_empty():
        return 0.0
    least = math.inf
    for a in first.each_merged():
        for b in second.each_merged():
            for edge in a.each_edge():
                for other in b.each_edge():
                    least = min(least, segment_distance(edge, other))
    return least * dbu


def segment_distance(first, second):
    def point_to_segment(point, edge):
        dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
        length = dx * dx + dy * dy
        share = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
        return math.hypot(point.x - (edge.p1.x + share * dx), point.y - (edge.p1.y + share * dy))

    return min(point_to_segment(first.p1, second), point_to_segment(first.p2, second),
               point_to_segment(second.p1, first), point_to_segment(second.p2, first))


def check(gds, table):
    """Returns [(pair, distance um, passes)] for every pair row."""
    least = node_separation()
    regions, dbu = drain_diffusion(gds)
    results = []
    for first, second in pair_rows(table):
        for end in (first, second):
            if end not in regions or regions[end].is_empty():
                raise PairError(f"{gds}: no {end[1]} diffusion labelled {end[0]}")
        apart = distance(regions[first], regions[second], dbu)
        results.append(((first, second), apart, apart >= least - 1e-9))
    return results


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 checks/pairs.py CELL.gds TOPOLOGY.tcl")
        return 2
    try:
        results = check(*arguments)
    except PairError as error:
        print(f"pairs: {error}")
        return 1
    for (first, second), apart, passes in results:
        print(f"{'pass' if passes else 'fail'} {first[0]}:{first[1]} {second[0]}:{second[1]} {apart:.3f} um")
    return 0 if all(passes for _, _, passes in results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
