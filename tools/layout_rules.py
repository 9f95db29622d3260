#!/usr/bin/env python3
# Latch-up and wide-line spacing margins
import argparse
import math
import os
import re
import sys

import klayout.db as db

DESCRIPTION = """\
Margins of two IHP SG13G2 rules on a flattened GDS cell, printed as 'name = number' lines in um.

lu_b_margin_um is 20 um less the largest distance from any point of N+ active outside an n-well to
the nearest substrate tie (LU.b). The wide-line margins are the least space from a wide line to a
neighbouring shape of the same layer over a long enough parallel run, less the space that the class
requires, for every class and layer that has wide lines; wide_space_margin_um is the least of them.

With --netlist, the extracted netlist of the same cell is read as well, and its MOS devices are counted
against the gates (poly over active) of the GDS, so that the margins are known to belong to the layout
that the netlist was extracted from.

The run fails, and prints no margin, when the file can't be read, when the netlist has no subcircuit
of the cell or a device count that differs from the GDS, when the cell holds no N+ active
outside an n-well or no substrate tie, when it holds no metal, and when no class on any layer holds
a wide line, because the wide-line figure is then undefined (a drawn core always has wide straps).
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--top", help="cell to check, flattened (default: the only top cell)")
    parser.add_argument("--netlist", help="extracted netlist of the same cell, checked against the GDS")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = read_cell(arguments.gds, arguments.top)
        print(f"# read {arguments.gds}, cell {cell.name}, dbu {layout.dbu:g} um")
        if arguments.netlist:
            check_netlist(arguments.netlist, layout, cell)
        distance = latch_up_distance(layout, cell)
        spaces = wide_spaces(layout, cell)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
