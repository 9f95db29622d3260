#!/usr/bin/env python3
# Latch-up and wide-line spacing margins
import argparse
import math
import os
import re
import sys

import klayout.db as db

DESCRIPTION = """\
Margins of two IHP SG13G2 rules on a flattened GDS cell, printed as 'name = number' lines in um, and
the current that the pass device's VIN and VOUT paths carry at 105 C, in mA.

lu_b_margin_um is 20 um less the largest distance from any point of N+ active outside an n-well to
the nearest substrate tie (LU.b). The wide-line margins are the least space from a wide line to a
neighbouring shape of the same layer over a long enough parallel run, less the space that the class
requires, for every class and layer that has wide lines; wide_space_margin_um is the least of them.

With --netlist, the extracted netlist of the same cell is read as well, and its MOS devices are counted
against the gates (poly over active) of the GDS, so that the margins are known to belong to the layout
that the netlist was extracted from.

pass_path_capacity_ma is the lesser of the two nets' capacities. The pass device is every PMOS
diffusion whose source and drain strips reach the VIN and VOUT pin labels of the top cell, so a device
drawn in several rows counts whole. Each merged metal polygon of a net is rated by its bottleneck width (the widest opening
that still leaves one piece over every cut through which the path enters or leaves it), each layer
change by its cut count, both from the current-density table of the process specification (Maximum
Current Densities, 11 years at 105 C). The capacity is the maximum flow from the pass device's contacts
to the labelled polygon, so parallel strips add and dead ends carry nothing.

The run fails, and prints no margin, when the file can't be read, when the netlist has no subcircuit
of the cell or a device count that differs from the GDS, when the cell holds no N+ active
outside an n-well or no substrate tie, when it holds no metal, and when no class on any layer holds
a wide line, because the wide-line figure is then undefined (a drawn core always has wide straps).
It fails as well when the kit's layer map can't be read, when a VIN or VOUT pin label is missing, when
there is no PMOS, and when a strip of the pass device reaches neither pin label.
"""

LU_B_LIMIT = 20.0

# Kit layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)

# Metal layers
METALS = [
    ("metal1", (8, 0)),
    ("metal2", (10, 0)),
    ("metal3", (30, 0)),
    ("metal4", (50, 0)),
    ("metal5", (67, 0)),
    ("topmetal2", (134, 0)),
]
# Wide-line classes: layer, class, width above, run above, space
CLASSES = [
    ("metal1", "wide", 0.3, 1.0, 0.22),
    ("metal1", "wide10", 10.0, 10.0, 0.6),
]
for number in range(2, 6):
    CLASSES += [
        (f"metal{number}", "wide", 0.39, 1.0, 0.24),
        (f"metal{number}", "wide10", 10.0, 10.0, 0.6),
    ]
CLASSES.append(("topmetal2", "wide", 5.0, 50.0, 5.0))

# Circle fit for the round tie growth
ROUND_TOLERANCE_UM = 0.002

# Kit layer map, read for the pass path
KIT_LAYER_MAP = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
LABEL_PURPOSE = 25
PASS_NETS = ("VIN", "VOUT")

# Metal stack from the bottom, with the cut above each metal
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# Process specification, Maximum Current Densities (11 years at 105 C): the narrow range's lower and
# upper width in um and its current in mA, then the density above it in mA/um. The top metals have
# a density only.
LINE_RATINGS = {
    "Metal1": (0.16, 0.36, 0.36, 1.0),
    "Metal2": (0.2, 0.3, 0.6, 2.0),
    "Metal3": (0.2, 0.3, 0.6, 2.0),
    "Metal4": (0.2, 0.3, 0.6, 2.0),
    "Metal5": (0.2, 0.3, 0.6, 2.0),
    "TopMetal1": (None, None, None, 15.0),
    "TopMetal2": (None, None, None, 16.0),
}
# Current per cut in mA, same table
CUT_RATINGS = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}

# Flows are carried in integer uA, so the max-flow sums are exact
MICROAMPS = 1000


class RuleError(Exception):
    pass


def read_cell(path, top):
    # Read the GDS and pick the top cell
    if not os.path.isfile(path):
        raise RuleError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path} as GDS: {error}")
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"{path} has no cell {top}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"{path} has {len(tops)} top cells ({names}); name one with --top")
        cell = tops[0]
    return layout, cell


def flat_region(layout, cell, spec):
    # Collect one layer of the cell and its children
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius, dbu):
    # Place the vertices just outside the circle and the edge midpoints just inside, so that the
    # polygon stays within half the tolerance (1 nm) of the true radius.
    tolerance = ROUND_TOLERANCE_UM / dbu
    count = 64
    if radius > tolerance:
        count = max(count, math.ceil(math.pi / math.acos(1.0 - tolerance / radius)))
    outer = 2.0 * radius / (1.0 + math.cos(math.pi / count))
    points = [db.Point(round(outer * math.cos(2 * math.pi * step / count)),
                       round(outer * math.sin(2 * math.pi * step / count))) for step in range(count)]
    return db.Polygon(points)


def latch_up_distance(layout, cell):
    # Derive N+ active and ties as the kit's deck does
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    nwell = flat_region(layout, cell, NWELL)
    digisub = flat_region(layout, cell, DIGISUB)
    outside_pwell = nwell + flat_region(layout, cell, PWELL_BLOCK) + (digisub - digisub.sized(-1))
    nplus = (activ - (psd + flat_region(layout, cell, NSD_BLOCK))) - outside_pwell
    ties = (activ & psd) - outside_pwell
    if nplus.is_empty():
        raise RuleError("no N+ active outside an n-well (Activ 1/0 without pSD 14/0 or nSD:block 7/21)")
    if ties.is_empty():
        raise RuleError("no substrate tie (Activ 1/0 with pSD 14/0 outside NWell 31/0)")
    print(f"# N+ active outside n-wells: {nplus.count()} regions, {nplus.area() * layout.dbu ** 2:.2f} um2")
    print(f"# substrate ties: {ties.count()} regions, {ties.area() * layout.dbu ** 2:.2f} um2")

    # Round growth of the ties
    def uncovered(radius):
        if radius == 0:
            return nplus - ties
        return nplus - ties.minkowski_sum(circle(radius, layout.dbu))

    # Double the growth until it covers, then halve the step, to keep the circles small
    box = nplus.bbox() + ties.bbox()
    reach = int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    low = 0
    high = min(int(round(1.0 / layout.dbu)), reach)
    while high < reach and not uncovered(high).is_empty():
        low = high
        high = min(2 * high, reach)
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    farthest = uncovered(low).bbox().center()
    print(f"# farthest N+ point from a tie near x {farthest.x * layout.dbu:.3f} um, y {farthest.y * layout.dbu:.3f} um")
    return high * layout.dbu


def check_netlist(path, layout, cell):
    # Count the MOS devices of the cell's subcircuit against the gates of the GDS
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RuleError(f"cannot read netlist {path}: {error.strerror}")
    devices = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell.name:
            devices = 0
        elif devices is not None and words[0].lower() == ".ends":
            break
        elif devices is not None and re.search(r"\bsg13_\w*[np]mos\b", line.lower()):
            devices += 1
    if devices is None:
        raise RuleError(f"netlist {path} has no subcircuit {cell.name}")
    gates = (flat_region(layout, cell, GATPOLY) & flat_region(layout, cell, ACTIV)).count()
    print(f"# netlist {path}: {devices} MOS devices in {cell.name}, GDS: {gates} gates")
    if devices != gates:
        raise RuleError(f"netlist {path} holds {devices} MOS devices in {cell.name}, but the GDS has {gates} gates, "
                        "so it was not extracted from this layout")


def wide_spaces(layout, cell):
    # Flatten every metal and fail when there is none
    metals = {name: flat_region(layout, cell, spec) for name, spec in METALS}
    if all(region.is_empty() for region in metals.values()):
        raise RuleError("no metal on Metal1 to Metal5 or TopMetal2")
    for name, region in metals.items():
        if not region.is_empty():
            print(f"# {name}: {region.count()} shapes")
    inductor = flat_region(layout, cell, IND)

    results = []
    for name, label, width, run, space in CLASSES:
        metal = metals[name]
        if metal.is_empty():
            continue

        # Keep the parts wider than the class width, as the kit's deck does
        half = int(round(width / 2 / layout.dbu))
        body = metal - inductor if name == "topmetal2" else metal
        wide = body.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Search beyond the required space for the nearest neighbour over the run. Shielding is
        # off because the edges of a wide neighbour, which lie on both inputs, would otherwise hide
        # it, so two wide lines facing each other would never be measured.
        beyond = max(1.0, space)
        reach = int(round((space + beyond) / layout.dbu))
        least_run = int(round(run / layout.dbu)) + 1
        pairs = metal.separation_check(wide, reach, False, db.Region.Euclidian, None, least_run, None, False)
        distances = [pair.distance() for pair in pairs.each()]
        if distances:
            margin = min(distances) * layout.dbu - space
            found = True
        else:
            margin = beyond
            found = False
        results.append((f"{name}_{label}_margin_um", margin, found, space))
    if not results:
        raise RuleError("no wide line in any class on Metal1 to Metal5 or TopMetal2, so the wide-line margin is undefined")
    return results


def kit_layers():
    # Read the drawing layers from the kit's layer map
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer map can't be read")
    path = os.path.join(root, KIT_LAYER_MAP)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RuleError(f"cannot read the kit's layer map {path}: {error.strerror}")
    found = {}
    for name, number, purpose in re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+)/(\d+)</source>", text):
        found[name] = (int(number), int(purpose))

    # Fail on any layer the pass path needs and the map lacks
    needed = ["Activ", "GatPoly", "pSD", "NWell", "Cont"] + STACK + VIAS
    missing = [name for name in needed if name not in found]
    if missing:
        raise RuleError(f"the kit's layer map {path} has no drawing layer for {', '.join(missing)}")
    return {name: found[name] for name in needed}


def point_box(point):
    return db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)


def where(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.2f}, {centre.y * layout.dbu:.2f}) um"


def span(layout, box):
    return (f"({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f}) to "
            f"({box.right * layout.dbu:.2f}, {box.top * layout.dbu:.2f}) um")


def pin_labels(layout, cell, layers, metals):
    # Find each pin label in the top cell and the metal polygon under it
    labels = {net: [] for net in PASS_NETS}
    for level, name in enumerate(STACK):
        index = layout.find_layer(layers[name][0], LABEL_PURPOSE)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text() or shape.text_string not in labels:
                continue
            box = point_box(shape.text_pos)
            under = metals[level].interacting(db.Region(box))
            if under.is_empty():
                raise RuleError(f"the {shape.text_string} label at {where(layout, box)} is not on {name}")
            labels[shape.text_string].append((level, box, under))
    for net, found in labels.items():
        if not found:
            raise RuleError(f"no {net} pin label (a text on a metal's label purpose {LABEL_PURPOSE}) in cell {cell.name}")
    return labels


def trace_net(metals, vias, seeds):
    # Grow the net through the vias until no polygon is added. Each pass adds at least one polygon or
    # ends, so the polygon count bounds the loop.
    net = [db.Region() for _ in metals]
    for level, region in seeds:
        net[level] += region
    limit = sum(region.count() for region in metals) + 1
    count = sum(region.count() for region in net)
    for _ in range(limit):
        for level, via in enumerate(vias):
            joined = via.interacting(net[level]) + via.interacting(net[level + 1])
            net[level] = metals[level].interacting(net[level] + joined)
            net[level + 1] = metals[level + 1].interacting(net[level + 1] + joined)
        grown = sum(region.count() for region in net)
        if grown == count:
            return net
        count = grown
    raise RuleError("net tracing did not settle")


def gate_width(gates, diffusion):
    # Half the length of the gate edges shared with source and drain
    return (gates.edges() & diffusion.edges()).length() / 2


def find_pass_device(layout, cell, layers, metals, contacts, traced):
    # Take every PMOS diffusion whose strips reach both the VIN and the VOUT pin, since a wide pass device
    # is drawn in several rows
    region = {name: flat_region(layout, cell, layers[name]) for name in ("Activ", "GatPoly", "pSD", "NWell")}
    candidates = region["Activ"].inside(region["NWell"]).overlapping(region["pSD"]).overlapping(region["GatPoly"])
    sides = {net: db.Region() for net in PASS_NETS}
    rows, total = 0, 0
    for polygon in candidates.each():
        diffusion = db.Region(polygon)
        gates = region["GatPoly"] & diffusion
        strips = diffusion - region["GatPoly"]
        reach = {net: db.Region() for net in PASS_NETS}
        for piece in strips.each():
            strip = db.Region(piece)
            metal = metals[0].interacting(contacts.interacting(strip))
            for net in PASS_NETS:
                if not traced[net][0].interacting(metal).is_empty():
                    reach[net] += strip
        if any(side.is_empty() for side in reach.values()):
            continue

        # Refuse a strip that reaches neither pin or both
        for piece in strips.each():
            count = sum(not reach[net].interacting(db.Region(piece)).is_empty() for net in PASS_NETS)
            if count != 1:
                nets = "VIN and VOUT" if count else "neither VIN nor VOUT"
                raise RuleError(f"the pass device strip at {where(layout, piece.bbox())} reaches {nets}")
        for net in PASS_NETS:
            sides[net] += reach[net]
        rows += 1
        total += gate_width(gates, strips)
        print(f"# pass device row: PMOS at {where(layout, diffusion.bbox())}, {gates.count()} gates, "
              f"W {gate_width(gates, strips) * layout.dbu:.2f} um")
    if rows == 0:
        raise RuleError("no PMOS (GatPoly over Activ inside NWell with pSD) whose strips reach both the VIN and "
                        "the VOUT pin, so there is no pass device")
    print(f"# pass device: {rows} rows, W {total * layout.dbu:.2f} um in all")
    return sides


def line_rating(layout, name, width, box):
    # Rate a width in uA by the current-density table
    low, high, narrow, density = LINE_RATINGS[name]
    microns = width * layout.dbu
    if low is not None and microns < low - 0.5 * layout.dbu:
        raise RuleError(f"{name} polygon at {where(layout, box)} narrows to {microns:.3f} um on the pass path, "
                        f"below the {low:g} um of the current-density table")
    if low is not None and microns <= high:
        return int(round(narrow * MICROAMPS))
    return int(round(density * microns * MICROAMPS))


def bottleneck(polygon, arrays):
    # Find the least opening, in dbu, that leaves no single piece over every cut of every array. Every cut
    # counts, not just one of each array, because a finger's contacts feed it along its whole length.
    def joined(half):
        opened = db.Region(polygon).sized(-half).sized(half)
        for piece in opened.each():
            region = db.Region(piece)
            if all(array.not_interacting(region).is_empty() for array in arrays):
                return True
        return False

    box = polygon.bbox()
    low = 0
    high = max(box.width(), box.height()) // 2 + 1
    if not joined(low):
        raise RuleError("a cut array on the pass path is not on its polygon")
    while high - low > 1:
        middle = (low + high) // 2
        if joined(middle):
            low = middle
        else:
            high = middle
    return 2 * high


def path_nodes(adjacency, source, sink):
    # A node lies on a simple source-to-sink path exactly when it shares a biconnected block with an added
    # source-sink edge, so dead ends and loops that return to one polygon are left out.
    adjacency = {node: set(others) for node, others in adjacency.items()}
    adjacency[source].add(sink)
    adjacency[sink].add(source)
    order, low = {}, {}
    edges = []
    stack = [(source, None, iter(sorted(adjacency[source], key=str)))]
    order[source] = low[source] = 0
    while stack:
        node, parent, others = stack[-1]
        advanced = False
        for other in others:
            if other == parent:
                continue
            if other not in order:
                order[other] = low[other] = len(order)
                edges.append((node, other))
                stack.append((other, node, iter(sorted(adjacency[other], key=str))))
                advanced = True
                break
            if order[other] < order[node]:
                edges.append((node, other))
                low[node] = min(low[node], order[other])
        if advanced:
            continue
        stack.pop()
        if parent is None:
            continue
        low[parent] = min(low[parent], low[node])
        if low[node] >= order[parent]:
            # Pop one block and keep it if it holds the added edge
            block = set()
            while True:
                edge = edges.pop()
                block.update(edge)
                if edge == (parent, node):
                    break
            if source in block and sink in block:
                return block - {source, sink}
    raise RuleError("no path from the pass device to the pin label")


def max_flow(capacity, source, sink):
    # Edmonds-Karp on a residual dictionary
    residual = {node: dict(others) for node, others in capacity.items()}
    for node, others in capacity.items():
        for other in others:
            residual.setdefault(other, {}).setdefault(node, 0)
    total = 0
    for _ in range(sum(len(others) for others in residual.values()) * len(residual) + 1):
        parents = {source: None}
        queue = [source]
        for node in queue:
            for other, left in residual[node].items():
                if left > 0 and other not in parents:
                    parents[other] = node
                    queue.append(other)
        if sink not in parents:
            return total, set(parents)
        path = []
        node = sink
        while parents[node] is not None:
            path.append((parents[node], node))
            node = parents[node]
        push = min(residual[start][end] for start, end in path)
        for start, end in path:
            residual[start][end] -= push
            residual[end][start] += push
        total += push
    raise RuleError("max flow did not settle")


def net_capacity(layout, net, vias, contacts, strips, labels, nets):
    # Number the net's polygons on every metal
    polygons = []
    for level, region in enumerate(nets):
        for polygon in region.each():
            polygons.append((level, polygon))
    index = {}
    for number, (level, polygon) in enumerate(polygons):
        index.setdefault(level, []).append(number)

    # Join polygons of adjacent metals through their common cuts
    arrays = {}
    for level, via in enumerate(vias):
        cuts = via.interacting(nets[level]).interacting(nets[level + 1])
        if cuts.is_empty():
            continue
        below = {number: cuts.interacting(db.Region(polygons[number][1])) for number in index.get(level, [])}
        for upper in index.get(level + 1, []):
            above = cuts.interacting(db.Region(polygons[upper][1]))
            if above.is_empty():
                continue
            for lower, under in below.items():
                if not under.bbox().touches(above.bbox()):
                    continue
                common = under & above
                if not common.is_empty():
                    arrays[(lower, upper)] = (level, common)

    # Feed the Metal1 polygons from the pass device's contacts
    feeds = {}
    for number in index.get(0, []):
        fed = contacts.interacting(strips).interacting(db.Region(polygons[number][1]))
        if not fed.is_empty():
            feeds[number] = fed
    if not feeds:
        raise RuleError(f"the pass device's {net} contacts reach no Metal1 of the {net} net")

    # Keep the polygons on some path from the contacts to the label
    marks = {}
    for number, (level, polygon) in enumerate(polygons):
        for label_level, box, _ in labels:
            if label_level == level and polygon.bbox().touches(box) and \
                    not db.Region(box).interacting(db.Region(polygon)).is_empty():
                marks.setdefault(number, db.Region()).insert(box)
    sinks = set(marks)
    adjacency = {number: set() for number in range(len(polygons))}
    adjacency["source"] = set(feeds)
    adjacency["sink"] = set(sinks)
    for number in feeds:
        adjacency[number].add("source")
    for number in sinks:
        adjacency[number].add("sink")
    for lower, upper in arrays:
        adjacency[lower].add(upper)
        adjacency[upper].add(lower)
    on_path = path_nodes(adjacency, "source", "sink")

    # Rate every polygon on the path by its bottleneck width
    ratings = {}
    for number in sorted(on_path):
        level, polygon = polygons[number]
        through = [cuts for (lower, upper), (_, cuts) in arrays.items()
                   if number in (lower, upper) and lower in on_path and upper in on_path]
        if number in feeds:
            through.append(feeds[number])
        if number in sinks:
            through.append(marks[number])
        width = bottleneck(polygon, through)
        ratings[number] = (width, line_rating(layout, STACK[level], width, polygon.bbox()))

    # Build the flow graph with each polygon split into an inlet and an outlet
    capacity = {"source": {}}
    for number, (width, rating) in ratings.items():
        capacity.setdefault(("in", number), {})[("out", number)] = rating
        capacity.setdefault(("out", number), {})
    for number, fed in feeds.items():
        if number in on_path:
            capacity["source"][("in", number)] = fed.count() * int(round(CUT_RATINGS["Cont"] * MICROAMPS))
    for (lower, upper), (level, cuts) in arrays.items():
        if lower in on_path and upper in on_path:
            rating = cuts.count() * int(round(CUT_RATINGS[VIAS[level]] * MICROAMPS))
            capacity[("out", lower)][("in", upper)] = rating
            capacity[("out", upper)][("in", lower)] = rating
    unbounded = sum(sum(others.values()) for others in capacity.values()) + 1
    for number in sinks & on_path:
        capacity[("out", number)]["sink"] = unbounded
    total, reached = max_flow(capacity, "source", "sink")

    # Report each layer's bottleneck polygon
    for level, name in enumerate(STACK):
        rated = [number for number in ratings if polygons[number][0] == level]
        if not rated:
            continue
        least = min(rated, key=lambda number: ratings[number][1])
        width, rating = ratings[least]
        print(f"# {net} {name}: bottleneck {width * layout.dbu:.3f} um in {span(layout, polygons[least][1].bbox())}, "
              f"{rating / MICROAMPS:.2f} mA, {len(rated)} polygon(s) on the path")

    # Report every cut array, from the contacts up
    listed = [("Cont", fed, capacity["source"][("in", number)], None)
              for number, fed in feeds.items() if number in on_path]
    listed += [(VIAS[level], cuts, capacity[("out", lower)][("in", upper)], (lower, upper))
               for (lower, upper), (level, cuts) in arrays.items() if lower in on_path and upper in on_path]
    order = ["Cont"] + VIAS
    listed.sort(key=lambda item: (order.index(item[0]), item[1].bbox().center().x, item[1].bbox().center().y))
    for name, cuts, rating, _ in listed:
        print(f"# {net} {name} array at {where(layout, cuts.bbox())}: {cuts.count()} cuts, {rating / MICROAMPS:.2f} mA")

    # Name the saturated elements of the minimum cut, grouped by kind
    limits = {}
    for number, (width, rating) in ratings.items():
        if ("in", number) in reached and ("out", number) not in reached:
            kind = f"{STACK[polygons[number][0]]} polygon of {width * layout.dbu:.3f} um"
            limits[kind] = limits.get(kind, 0) + 1
    for name, cuts, rating, pair in listed:
        if pair is None:
            ends = [("source", ("in", number)) for number, fed in feeds.items() if fed is cuts]
        else:
            lower, upper = pair
            ends = [(("out", lower), ("in", upper)), (("out", upper), ("in", lower))]
        if any(start in reached and end not in reached for start, end in ends):
            kind = f"{name} array of {cuts.count()} cuts"
            limits[kind] = limits.get(kind, 0) + 1
    summary = ", ".join(f"{count} x {kind}" for kind, count in sorted(limits.items()))
    print(f"# {net} capacity: {total / MICROAMPS:.2f} mA, limited by {summary}")
    return total


def pass_path(layout, cell):
    # Read the layers of the path
    layers = kit_layers()
    metals = [flat_region(layout, cell, layers[name]) for name in STACK]
    vias = [flat_region(layout, cell, layers[name]) for name in VIAS]
    contacts = flat_region(layout, cell, layers["Cont"])
    labels = pin_labels(layout, cell, layers, metals)

    # Trace both nets from their labels
    traced = {}
    for net in PASS_NETS:
        traced[net] = trace_net(metals, vias, [(level, under) for level, _, under in labels[net]])
    for level, box, _ in labels["VOUT"]:
        if not traced["VIN"][level].interacting(db.Region(box)).is_empty():
            raise RuleError("VIN and VOUT are joined in metal")

    # Sort the pass device's strips into source and drain by the net their Metal1 reaches
    sides = find_pass_device(layout, cell, layers, metals, contacts, traced)
    print(f"# pass device: {sides['VIN'].count()} source strips reach VIN, {sides['VOUT'].count()} drain strips reach VOUT")

    # Take the lesser of the two nets
    capacities = [net_capacity(layout, net, vias, contacts, sides[net], labels[net], traced[net]) for net in PASS_NETS]
    return min(capacities) / MICROAMPS


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--top", help="cell to check, flattened (default: the only top cell)")
    parser.add_argument("--netlist", help="extracted netlist of the same cell, checked against the GDS")
    parser.add_argument("--skip-pass-path", action="store_true",
                        help="leave out the pass-path capacity, for rule cases that hold no pass device")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = read_cell(arguments.gds, arguments.top)
        print(f"# read {arguments.gds}, cell {cell.name}, dbu {layout.dbu:g} um")
        if arguments.netlist:
            check_netlist(arguments.netlist, layout, cell)
        distance = latch_up_distance(layout, cell)
        spaces = wide_spaces(layout, cell)
        capacity = None if arguments.skip_pass_path else pass_path(layout, cell)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    # Report every margin once all are known
    print(f"# LU.b largest distance from N+ active to a tie: {distance:.4f} um")
    print(f"lu_b_margin_um = {LU_B_LIMIT - distance:.4f}")
    for name, margin, found, space in spaces:
        if not found:
            print(f"# note: {name} found no neighbour of a wide line within {space + margin:g} um, "
                  f"so it shows the {margin:g} um searched beyond the required {space:g} um")
        print(f"{name} = {margin:.4f}")
    print(f"wide_space_margin_um = {min(margin for _, margin, _, _ in spaces):.4f}")
    if capacity is not None:
        print(f"pass_path_capacity_ma = {capacity:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
