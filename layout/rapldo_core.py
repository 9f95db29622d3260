#!/usr/bin/env python3
# rapldo_core layout
import atexit
import os
import shutil
import sys
import tempfile

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]

# The PCell library writes and deletes fixed file names in the temp folder as it loads, so two builds at once
# collide. Give it a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="rapldo_pycells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
    "tm2_nofill": (134, 23), "boundary": (189, 4),
}
STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
METAL = {"Metal2": "m2", "Metal3": "m3", "Metal4": "m4", "Metal5": "m5"}
PIN_PURPOSE = 2
LABEL_PURPOSE = 25

# track pitch of the Metal2 channels, and the wider pitch of the long Metal3 spines
PITCH = 0.6
SPINE_PITCH = 1.0

# gap between device actives in a row
GAP = 0.6


def um(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.cells = {}

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def place(self, name, params, x, y):
        cell = self.pcell(name, params)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
        return cell

    def via(self, bottom, top, x, y, columns=2, rows=1, top_columns=None, top_rows=None):
        # Stack cuts from bottom to top, centred on (x, y). Two cuts a level by default, so that one open cut
        # never opens a joint.
        top_columns = top_columns or max(1, columns // 4)
        top_rows = top_rows or max(1, rows // 4)
        self.place("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                                 "vt1_columns": top_columns, "vt1_rows": top_rows}, x, y)

        # widen the inner landings of a single stack to the layers' minimum area
        stack = STACK[STACK.index(bottom) + 1:STACK.index(top)]
        if columns * rows <= 2:
            for layer in stack:
                if layer in METAL:
                    self.rect(METAL[layer], x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, layer, net, x1, y1, x2, y2):
        number = LAYERS[layer][0]
        self.rect(layer, x1, y1, x2, y2)
        pin = self.layout.layer(number, PIN_PURPOSE)
        self.top.shapes(pin).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
        text = self.layout.layer(number, LABEL_PURPOSE)
        self.top.shapes(text).insert(db.Text(net, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))


class Device:
    """One MOS PCell, its source and drain strips as (x, net) from left to right and its fingers as (x1, x2)."""

    def __init__(self, name, kind, w, l, strips, gate, ng=1):
        self.name, self.kind, self.w, self.l, self.ng = name, kind, w, l, ng
        self.nets = strips
        self.gate = gate
        self.width = 0.68 + ng * l + (ng - 1) * 0.38
        self.height = w / ng

    def draw(self, drawing, x, y):
        cell = "nmosHV" if self.kind == "n" else "pmosHV"
        drawing.place(cell, {"w": f"{self.w}u", "l": f"{self.l}u", "ng": str(self.ng)}, x, y)
        pitch = self.l + 0.38
        self.x, self.y = x, y
        self.strips = [(x + 0.15 + index * pitch, net) for index, net in enumerate(self.nets)]
        self.fingers = [(x + 0.34 + index * pitch, x + 0.34 + index * pitch + self.l) for index in range(self.ng)]


def unit(name, drain, source="VSS", gate="NBIAS"):
    return Device(name, "n", 10, 1, [source, drain], gate)


def dummy(kind, w, l, rail):
    return Device("dummy", kind, w, l, [rail, rail], rail)


class Row:
    """Devices side by side. Sources and drains drop to Metal2 tracks below the row, and gates rise to tracks above it."""

    def __init__(self, drawing, devices, x, y, channel, gates, tie):
        self.drawing, self.devices = drawing, devices
        self.channel, self.gates = channel, gates
        self.tracks = {}
        self.bottom = y
        self.shields = []
        self.track_y = self.levels(channel, y + 1.0)
        self.base = y + 1.0 + len(channel) * PITCH + 0.8
        self.tall = max(device.height for device in devices)
        top_of_devices = self.base + self.tall
        self.gate_y = self.levels(gates, top_of_devices + 1.3)
        self.tie_y = top_of_devices + 1.3 + len(gates) * PITCH + 0.4
        self.top = self.tie_y + 1.0
        self.left = x
        cursor = x
        for device in devices:
            device.draw(drawing, cursor, self.base)
            cursor += device.width + GAP
        self.right = cursor - GAP
        self.tie = tie
        self.wire()

    def levels(self, nets, start):
        # A net listed a second time is a shield, a track of its own across the whole row
        found = {}
        for index, net in enumerate(nets):
            y = start + index * PITCH
            if net in found:
                self.shields.append((net, y))
            else:
                found[net] = y
        return found

    def add(self, net, y, x):
        self.tracks.setdefault((net, y), []).append(x)

    def wire(self):
        drawing = self.drawing
        for device in self.devices:
            # drop each strip to its track
            for x, net in device.strips:
                y = self.track_y[net]
                drawing.rect("m1", x - 0.08, y, x + 0.08, self.base + 0.3)
                drawing.via("Metal1", "Metal2", x, y)
                self.add(net, y, x)

            # contact each finger above the active and rise to its track
            top = self.base + device.height
            for x1, x2 in device.fingers:
                centre = (x1 + x2) / 2
                drawing.rect("poly", x1, top, x2, top + 0.6)
                drawing.via("GatPoly", "Metal1", centre, top + 0.45)
                y = self.gate_y[device.gate]
                drawing.rect("m1", centre - 0.08, top + 0.37, centre + 0.08, y)
                drawing.via("Metal1", "Metal2", centre, y)
                self.add(device.gate, y, centre)

        # run each shield along the row
        for net, y in self.shields:
            self.add(net, y, self.left)
            self.add(net, y, self.right)

        # cover the row with one implant, oxide and well shape
        low, high = self.base - 0.7, self.base + self.tall + 0.7
        drawing.rect("tgo", self.left - 0.7, low, self.right + 0.7, high)
        if self.devices[0].kind == "p":
            drawing.rect("psd", self.left - 0.3, self.base - 0.4, self.right + 0.3, self.base + self.tall + 0.4)

        # tie strip above the gate tracks
        tap = "ptap1" if self.tie == "VSS" else "ntap1"
        drawing.place(tap, {"w": f"{self.right - self.left:.2f}u", "l": "1u"}, self.left, self.tie_y)
        self.add(self.tie, self.tie_y + 0.5, self.left + 0.4)
        drawing.via("Metal1", "Metal2", self.left + 0.4, self.tie_y + 0.5)


class Wiring:
    """Metal2 tracks joined across rows by Metal3 spines, at the core's left edge or among a local net's devices."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.tracks = {}
        self.spines = {}

    def collect(self, tracks):
        for key, xs in tracks.items():
            self.tracks.setdefault(key, []).extend(xs)

    def spine_order(self, order, local):
        # Give every net on more than one track a spine, in the given order from the left edge. A local
        # net gets its spine among its own devices, which keeps a weak node's wire short.
        rows = {}
        for net, y in self.tracks:
            rows.setdefault(net, set()).add(y)
        # VOUT also runs down to Cc's bottom plate, so it gets a spine on a single track
        shared = [net for net in rows if (len(rows[net]) > 1 or net == "VOUT") and net not in local]
        nets = [net for net in order if net in shared or net in PORT_SPINES] + sorted(set(shared) - set(order))
        self.spines, self.shields = {}, []
        for index, net in enumerate(nets):
            x = 0.6 + index * SPINE_PITCH
            if net in self.spines:
                self.shields.append((net, x))
            else:
                self.spines[net] = x
        # take the tap nearest the median that keeps a spine pitch from the local spines already placed
        placed = []
        for net in local:
            xs = sorted(x for (name, _), found in self.tracks.items() if name == net for x in found)
            median = xs[len(xs) // 2]
            free = [x for x in xs if all(abs(x - other) >= SPINE_PITCH for other in placed)]
            assert free, net
            self.spines[net] = min(free, key=lambda x: abs(x - median))
            placed.append(self.spines[net])
        return 0.6 + len(nets) * SPINE_PITCH

    def draw(self, top):
        drawing = self.drawing
        reach = {}
        for (net, y), xs in self.tracks.items():
            low, high = min(xs), max(xs)
            if net in self.spines:
                low, high = min(low, self.spines[net]), max(high, self.spines[net])
                drawing.via("Metal2", "Metal3", self.spines[net], y)
                span = reach.setdefault(net, [y, y])
                span[0], span[1] = min(span[0], y), max(span[1], y)
            high = max(high, low + 0.2)
            drawing.rect("m2", low - 0.15, y - 0.15, high + 0.15, y + 0.15)
        self.reach = reach

        # tap a shield spine off every track of its net that it crosses
        for net, x in self.shields:
            levels = [y for (name, y), xs in self.tracks.items()
                      if name == net and min(xs + [self.spines[net]]) < x < max(xs + [self.spines[net]])]
            for y in levels:
                drawing.via("Metal2", "Metal3", x, y)
            high = max(levels) + 0.15

            # Run a port net's shield on to the top edge as a pin of its own, so that the VSS shield lies between
            # the FB and VREF spines up to their pins.
            if net in PORT_SPINES:
                high = top
                drawing.label("m3", net, x - 0.15, top - 1.0, x + 0.15, top)
            drawing.rect("m3", x - 0.15, min(levels) - 0.15, x + 0.15, high)

        for net, (low, high) in reach.items():
            x = self.spines[net]
            if net in PORT_SPINES:
                high = top
            drawing.rect("m3", x - 0.15, low - 0.15, x + 0.15, high)
        for net in PORT_SPINES:
            x = self.spines[net]
            drawing.label("m3", net, x - 0.15, top - 1.0, x + 0.15, top)


PORT_SPINES = ["VSS", "EN", "FAST", "VREF", "FB"]

# switching nets at the edge, bias nets between the VSS and VIN spines, the loop's nets beyond with a VSS shield
# between FB and VREF
SPINE_ORDER = ["ENB", "EN", "FAST", "READY", "READYB", "VSS", "NBIAS", "PGATE", "SRC", "TAIL", "READYLEG",
               "DROP", "VIN", "SENSE", "MIRROR", "FB", "VSS", "VREF", "VOUT", "GATE"]

# Nets wired among their own devices. While VIN ramps with EN tied to it, ENIB rises with VIN before the long
# NMOS can hold it and ENI stays low, so the EN pull-ups hold the pass gate early. Every fF of ENIB or ENI wire
# to the wrong rail delays that and raises the power-up current, so both nets stay short.
# LIMIT stays local too, because its capacitance sets how fast the limit catches a short.
# The FAST buffer's nets and the Rz switch's terminals stay among their own rows, off the bias and loop spines.
LOCAL_NETS = ["READYB", "READY", "KICK", "LTAIL", "ENIB", "ENI", "LIMIT", "RZ2", "VOUT_TAP", "FASTB", "FASTIB",
              "FASTI"]


# core floor plan, bottom to top
ROWS_LEFT = 22.0
CC_SIDE = 61.6
SEGMENT = 7.0
SEGMENT_PITCH = 2.0
SEGMENTS = 26


def miller_capacitor(drawing):
    # Place Cc with its bottom plate (Metal5) on VOUT and its top plate on the Rz side
    return drawing.place("cmim", {"w": f"{CC_SIDE}u", "l": f"{CC_SIDE}u"}, 0, 0)


def resistor_array(drawing, wiring, y):
    """Rb (seven segments), Rz (five) and the sense resistor (twelve) in one row of equal rppd segments, a dummy
    at each end."""
    tracks = {}
    bottom_head, top_head = y - 0.28, y + SEGMENT + 0.28
    positions = [ROWS_LEFT + index * SEGMENT_PITCH for index in range(SEGMENTS)]
    for x in positions:
        drawing.place("rppd", {"w": "1u", "l": f"{SEGMENT}u", "b": "0"}, x, y)

    # join segments in series, alternating ends
    def jumper(first, second, head):
        drawing.rect("m1", positions[first] + 0.02, head - 0.15, positions[second] + 0.98, head + 0.15)
    for first in (1, 3, 5, 8, 10) + tuple(range(14, 24, 2)):
        jumper(first, first + 1, bottom_head)
    for first in (2, 4, 6, 9, 11) + tuple(range(13, 24, 2)):
        jumper(first, first + 1, top_head)

    # take each terminal to a track
    below = {"VSS": y - 1.6, "SENSE": y - 2.2}
    above = {"SRC": y + SEGMENT + 1.2, "GATE": y + SEGMENT + 1.8, "VSS": y + SEGMENT + 2.4, "RZ2": y + SEGMENT + 3.0}
    def down(index, net):
        x = positions[index] + 0.5
        drawing.rect("m1", x - 0.08, below[net], x + 0.08, bottom_head)
        drawing.via("Metal1", "Metal2", x, below[net])
        tracks.setdefault((net, below[net]), []).append(x)
    def up(index, net):
        x = positions[index] + 0.5
        drawing.rect("m1", x - 0.08, top_head, x + 0.08, above[net])
        drawing.via("Metal1", "Metal2", x, above[net])
        tracks.setdefault((net, above[net]), []).append(x)
    up(1, "SRC")
    up(8, "GATE")
    up(9, "RZ2")
    down(7, "VSS")
    down(13, "VSS")
    down(24, "SENSE")
    for index in (0, SEGMENTS - 1):
        down(index, "VSS")
        up(index, "VSS")

    # bring the Rz end down to Cc's top plate on TopMetal1, with a tap there for the Rz switch
    x = positions[12] + 0.5
    level = CC_SIDE + 2.0
    drawing.rect("m1", x - 0.15, level, x + 0.15, bottom_head)
    drawing.via("Metal1", "TopMetal1", x, level, 2, 1, 2, 1)
    drawing.rect("tm1", x - 1.05, CC_SIDE - 4.0, x + 1.05, level + 0.82)
    tracks.setdefault(("VOUT_TAP", level), []).append(x)
    wiring.collect(tracks)
    return above["RZ2"] + 0.6


# pass device, two rows of 50 fingers of 4 um, and the width of its strips
PASS_FINGERS = 50
PASS_FINGER = 4.0
PASS_WIDTH = 0.68 + PASS_FINGERS * 0.5 + (PASS_FINGERS - 1) * 0.38
ROW_SPACING = 6.0
STRIP = 0.64
STACK_STRIP = 0.62

# room between the spines and the pass device for the current limit's sense PMOS
RESERVE = 4.0


def pass_rows(drawing, wiring, x, y, right):
    """Pass device in two rows between TopMetal1 straps: VOUT, the lower row, VIN, the upper row and VOUT again."""
    tracks = {}
    rows = []
    for index, (base, comb) in enumerate(((y, y - 0.48), (y + ROW_SPACING, y + ROW_SPACING + 4.48))):
        device = Device(f"pass_{'ab'[index]}", "p", PASS_FINGERS * PASS_FINGER, 0.5,
                        ["VIN" if strip % 2 == 0 else "VOUT" for strip in range(PASS_FINGERS + 1)], "GATE",
                        ng=PASS_FINGERS)
        device.draw(drawing, x, base)
        rows.append(device)

        # Stack every strip to Metal5 as a column of its own. A column merged with any other shape of its net
        # would rate the whole polygon at the strip's width and stop the current of the other strips.
        for strip, net in device.strips:
            drawing.rect("m1", strip - STRIP / 2, base, strip + STRIP / 2, base + PASS_FINGER)
            for layer in ("m2", "m3", "m4"):
                drawing.rect(layer, strip - STACK_STRIP / 2, base, strip + STACK_STRIP / 2, base + PASS_FINGER)
            drawing.via("Metal1", "Metal5", strip, base + PASS_FINGER / 2, 1, 6)

        # comb the gate fingers together on the side away from the other row
        first, last = device.fingers[0][0], device.fingers[-1][1]
        drawing.rect("poly", first, comb - 0.3, last, comb + 0.3)
        drawing.rect("m1", first, comb - 0.15, last, comb + 0.15)
        for finger in range(0, PASS_FINGERS, 2):
            centre = (device.fingers[finger][0] + device.fingers[finger][1]) / 2
            drawing.via("GatPoly", "Metal1", centre, comb)
            if finger % 4 == 0:
                drawing.via("Metal1", "Metal2", centre, comb)
                tracks.setdefault(("GATE", comb), []).append(centre)

    # Join the two rows' diffusion at their last VIN strip. The rule script takes the pass device to be the one
    # PMOS diffusion with the most gate width, and with the rows apart it would rate the path on one row alone.
    edge = x + PASS_WIDTH
    drawing.rect("activ", edge - 0.22, y + PASS_FINGER - 0.1, edge, y + ROW_SPACING + 0.1)
    drawing.rect("psd", edge - 0.6, y + PASS_FINGER - 0.4, edge + 0.3, y + ROW_SPACING + 0.4)

    # Place the limit's sense device as one more finger left of the upper row, its active top and gate end level
    # with the pass fingers' so that the comb reaches its gate as it reaches theirs.
    upper = rows[1]
    sense = Device("sense", "p", 1, 0.5, ["SENSE", "VIN"], "GATE")
    sense_left = x - GAP - sense.width
    sense.draw(drawing, sense_left, upper.y + PASS_FINGER - sense.height)
    comb = upper.y + 4.48
    drawing.rect("poly", sense.fingers[0][0], comb - 0.3, upper.fingers[0][0], comb + 0.3)
    drawing.rect("psd", sense_left - 0.3, sense.y - 0.4, x + 0.3, sense.y + sense.height + 0.4)

    # drop the sense drain to its track between the rows, and take the source up to the VIN plate
    drain, source = sense.strips[0][0], sense.strips[1][0]
    level = y + PASS_FINGER + 1.0
    drawing.rect("m1", drain - 0.08, level, drain + 0.08, sense.y + 0.3)
    drawing.via("Metal1", "Metal2", drain, level)
    tracks.setdefault(("SENSE", level), []).append(drain)
    tie = y + ROW_SPACING + PASS_FINGER + 1.3
    drawing.rect("m1", source - 0.08, sense.y + 0.7, source + 0.08, tie + 0.5)
    drawing.via("Metal1", "Metal4", source, tie + 0.5, 2, 1, 2, 1)

    # one oxide shape over both rows and the sense device
    drawing.rect("tgo", sense_left - 0.62, y - 0.62, x + PASS_WIDTH + 0.62, y + ROW_SPACING + PASS_FINGER + 0.62)

    # Take each Metal5 column past its row where its strap needs it. One TopVia1 carries 1.4 mA, twice a strip.
    straps = {"VOUT": [(y - 2.2, y + 0.8), (y + 7.2, y + 10.2)], "VIN": [(y + 2.5, y + 5.5)]}
    cuts = {("VOUT", 0): y - 0.1, ("VIN", 0): y + 3.6, ("VIN", 1): y + 4.6, ("VOUT", 1): y + 8.6}
    for index, device in enumerate(rows):
        base = device.y
        for strip, net in device.strips:
            cut = cuts[(net, index)]
            low, high = min(base, cut - 0.31), max(base + PASS_FINGER, cut + 0.31)
            drawing.rect("m5", strip - STACK_STRIP / 2, low, strip + STACK_STRIP / 2, high)
            drawing.via("Metal5", "TopMetal1", strip, cut, 1, 1, 1, 1)

    # TopMetal1 straps, the two VOUT straps joined by a bar at the OTA side
    bar = (x - 5.4, x - 2.4)
    for low, high in straps["VOUT"]:
        drawing.rect("tm1", bar[0], low, right, high)
    drawing.rect("tm1", bar[0], straps["VOUT"][0][0], bar[1], straps["VOUT"][1][1])
    drawing.rect("tm1", x - 0.7, straps["VIN"][0][0], right, straps["VIN"][0][1])

    # tie the well along the top of the array
    drawing.place("ntap1", {"w": f"{PASS_WIDTH:.2f}u", "l": "1u"}, x, tie)
    for share in (0.1, 0.3, 0.5, 0.7, 0.9):
        drawing.via("Metal1", "Metal4", x + share * PASS_WIDTH, tie + 0.5, 4, 1)

    # VIN plate on Metal4 over the tie, taken down the right side into the VIN strap
    top = tie + 1.6
    drawing.rect("m4", 0, tie, right, top)
    edge = x + PASS_WIDTH
    drawing.rect("m4", edge + 0.6, y + 3.0, edge + 2.6, top)
    drawing.via("Metal4", "TopMetal1", edge + 1.6, y + 4.0, 2, 2, 2, 2)

    # Take VOUT down to Cc's bottom plate along the right edge. Over the resistor row the Metal5 would meet the
    # landing of the Rz end, wherever that end is drawn.
    drawing.via("Metal5", "TopMetal1", right - 1.5, y - 1.0, 2, 2, 2, 2)
    drawing.rect("m5", right - 3.0, CC_SIDE - 2.0, right, y - 0.27)
    drawing.rect("m5", CC_SIDE - 6.0, CC_SIDE - 2.0, right, CC_SIDE)

    # pins where the straps meet the right edge, each 3 um of TopMetal1 (45 mA at 15 mA/um)
    drawing.label("tm1", "VIN", right - 3.0, straps["VIN"][0][0], right, straps["VIN"][0][1])
    drawing.label("tm1", "VOUT", right - 3.0, straps["VOUT"][1][0], right, straps["VOUT"][1][1])
    wiring.collect(tracks)
    return tie, top


def plate_capacitor(drawing, wiring, net, side, left, bottom, landing):
    """One cmim with its top plate strapped on TopMetal1 to the net's spine and its bottom plate dropped to a
    Metal2 track at height landing."""
    spine = wiring.spines[net]
    drawing.place("cmim", {"w": f"{side}u", "l": f"{side}u"}, left, bottom)

    # top plate to the spine
    level = bottom + side / 2
    drawing.via("Metal3", "TopMetal1", spine, level, 2, 1, 2, 1)
    drawing.rect("tm1", spine - 1.05, level - 0.82, left + 1.0, level + 0.82)
    low, high = wiring.reach[net]
    drawing.rect("m3", spine - 0.15, min(low, level) - 0.15, spine + 0.15, max(high, level) + 0.15)

    # bottom plate down to the track, clear of every spine
    x = left + side / 2
    assert all(abs(x - other) > SPINE_PITCH for other in wiring.spines.values()), x
    drawing.via("Metal2", "Metal5", x, landing)
    drawing.rect("m5", x - 0.4, landing - 0.2, x + 0.4, bottom)
    return x


def ready_capacitor(drawing, wiring, row):
    """XCREADY over the switch row, its top plate on READYB beside the net's own spine and its bottom plate on the
    row's VIN track."""
    supply = row.track_y["VIN"]
    side = 7.0
    left, bottom = wiring.spines["READYB"] + 2.45, supply + 1.6
    assert max(wiring.tracks[("VIN", supply)]) > left + side / 2 + 0.4, left
    plate_capacitor(drawing, wiring, "READYB", side, left, bottom, supply)


def hold_capacitor(drawing, wiring, row):
    """XCHOLD over the pair row, its top plate strapped to READY's own spine and its bottom plate on the row's
    uppermost VSS shield below it."""
    side = 16.0

    # Keep the plate clear of READYB's spine, which must follow VIN on a ramp and would gain capacitance to VSS
    # under it.
    left, bottom = max(wiring.spines["READY"], wiring.spines["READYB"]) + 2.45, row.base - 0.6
    assert row.left < left + side / 2 < row.right, left
    shield = max(y for net, y in row.shields if net == "VSS" and y < bottom)
    plate_capacitor(drawing, wiring, "READY", side, left, bottom, shield)


def small(name, kind, w, l, drain, gate, source):
    return Device(name, kind, w, l, [source, drain], gate)


def units_row():
    # NBIAS diode at the centre, Rb's four units around it, tail units and the fast range's units interleaved,
    # bleed and limit tail units outside, then the shutdown switches of NBIAS and VOUT and the fast tail switch
    order = [("ltail", "LTAIL"), ("bleed1", "VOUT"), ("bleed2", "VOUT"), ("fast1", "FASTTAIL"), ("tail1", "TAIL"),
             ("fast2", "FASTTAIL"), ("tail2", "TAIL"), ("fast3", "FASTTAIL"),
             ("n2a", "PGATE", "SRC"), ("n2b", "PGATE", "SRC"), ("n1", "NBIAS"), ("n2c", "PGATE", "SRC"),
             ("n2d", "PGATE", "SRC"), ("fast4", "FASTTAIL"), ("tail3", "TAIL"), ("fast5", "FASTTAIL"),
             ("tail4", "TAIL"), ("fast6", "FASTTAIL"), ("bleed3", "VOUT"), ("bleed4", "VOUT"), ("bleed5", "VOUT"),
             ("ready", "READYLEG")]
    devices = [unit(*entry) for entry in order]
    switches = [small("mnoff", "n", 1, 0.5, "NBIAS", "ENB", "VSS"), small("pulldown", "n", 1, 5, "VOUT", "ENB", "VSS"),
                Device("fastsw", "n", 40, 0.5, ["FASTTAIL", "TAIL", "FASTTAIL", "TAIL", "FASTTAIL"], "FASTI", ng=4)]
    return [dummy("n", 10, 1, "VSS")] + devices + [dummy("n", 10, 1, "VSS")] + switches


def limit_row():
    # current-limit comparator between dummies, its sources facing, then the enable buffer's NMOS
    comparator = [Device("cmps", "n", 4, 1, ["LIMIT", "LTAIL"], "SENSE"),
                  Device("cmpr", "n", 4, 1, ["LTAIL", "VIN"], "VREF")]
    enable = [small("mnin", "n", 1, 40, "ENIB", "EN", "VSS"), small("mneni", "n", 1, 0.5, "ENI", "ENIB", "VSS"),
              small("mnenb", "n", 1, 0.5, "ENB", "ENI", "VSS")]
    return [dummy("n", 4, 1, "VSS")] + comparator + [dummy("n", 4, 1, "VSS")] + enable


def pair_row():
    # input pair as ABBAABBA between dummies, then the ready buffer's NMOS, drain first, and the bias switches
    def input_device(name):
        drain, gate = ("MIRROR", "FB") if name.startswith("fb") else ("GATE", "VREF")
        return Device(name, "n", 8, 2, ["TAIL", drain], gate)
    pair = [input_device(name) for name in ["fb_a", "ref_a", "ref_b", "fb_b", "fb_c", "ref_c", "ref_d", "fb_d"]]
    switches = [Device("mnreadyinv", "n", 1, 10, ["READY", "VSS"], "READYB"),
                Device("headroom", "n", 1, 20, ["READYB", "READYLEG"], "PGATE"),
                small("mnsense", "n", 2, 1, "KICK", "NBIAS", "VSS"),
                small("mstart", "n", 1, 1, "PGATE", "KICK", "NBIAS"), small("mnkoff", "n", 1, 0.5, "KICK", "ENB", "VSS")]
    return [dummy("n", 8, 2, "VSS")] + pair + [dummy("n", 8, 2, "VSS")] + switches


def fast_row():
    # Rz switch's NMOS over the segments that it shorts, then the FAST buffer's NMOS, long device first
    switch = Device("rzfastn", "n", 10, 0.5, ["VOUT_TAP", "RZ2", "VOUT_TAP"], "FASTI", ng=2)
    return [switch, Device("mnin_fast", "n", 1, 40, ["VSS", "FASTIB"], "FAST"),
            small("mneni_fast", "n", 1, 0.5, "FASTI", "FASTIB", "VSS"),
            small("mnenb_fast", "n", 1, 0.5, "FASTB", "FASTI", "VSS")]


def fast_well_row():
    # Rz switch's PMOS over its NMOS, then the FAST buffer's PMOS
    switch = Device("rzfastp", "p", 20, 0.5, ["VOUT_TAP", "RZ2", "VOUT_TAP", "RZ2", "VOUT_TAP"], "FASTB", ng=4)
    return [switch, Device("mpin_fast", "p", 1, 20, ["VIN", "FASTIB"], "FAST"),
            small("mpeni_fast", "p", 2, 0.5, "FASTI", "FASTIB", "VIN"),
            small("mpenb_fast", "p", 2, 0.5, "FASTB", "FASTI", "VIN")]


def enable_row():
    # enable buffer's PMOS
    return [small("mpin", "p", 1, 20, "ENIB", "EN", "VIN"), small("mpeni", "p", 2, 0.5, "ENI", "ENIB", "VIN"),
            small("mpenb", "p", 2, 0.5, "ENB", "ENI", "VIN")]


def switch_row():
    # limit's gate pull-up above its comparator, then the start-up leg, ready detector and gate pull-ups
    hold = Device("hold", "p", 36, 0.5, ["VIN", "GATE", "VIN", "GATE", "VIN"], "READY", ng=4)
    limit_out = Device("mlout", "p", 16, 0.5, ["VIN", "GATE", "VIN"], "LIMIT", ng=2)
    return [small("mldiode", "p", 1, 0.5, "LIMIT", "LIMIT", "VIN"), limit_out,
            small("mpsw", "p", 1, 0.5, "STARTSUP", "ENB", "VIN"),
            small("mpdrop", "p", 1, 2, "DROP", "DROP", "STARTSUP"), small("mpoff", "p", 1, 0.5, "PGATE", "ENI", "VIN"),
            small("pullup", "p", 2, 0.5, "GATE", "ENI", "VIN"), hold,
            small("mpreadyinv", "p", 2, 0.5, "READY", "READYB", "VIN"),
            small("mpreadyoff", "p", 1, 0.5, "READYB", "ENI", "VIN"), Device("mpready", "p", 1, 10, ["READYB", "VIN"], "PGATE"),
            small("mpweak", "p", 1, 20, "KICK", "NBIAS", "DROP")]


def mirror_row():
    # OTA mirror as an ABBA quad, then the bias mirror, each between dummies
    halves = [Device("diode_a", "p", 5, 2, ["VIN", "MIRROR"], "MIRROR"),
              Device("mirror_a", "p", 5, 2, ["VIN", "GATE"], "MIRROR"),
              Device("mirror_b", "p", 5, 2, ["VIN", "GATE"], "MIRROR"),
              Device("diode_b", "p", 5, 2, ["VIN", "MIRROR"], "MIRROR")]
    bias = [Device("mp1", "p", 6, 4, ["VIN", "PGATE"], "PGATE"), Device("mp2", "p", 6, 4, ["VIN", "NBIAS"], "PGATE")]
    return ([dummy("p", 5, 2, "VIN")] + halves + [dummy("p", 5, 2, "VIN")]
            + [dummy("p", 6, 4, "VIN")] + bias + [dummy("p", 6, 4, "VIN")])


def build(path):
    drawing = Drawing("rapldo_core")
    wiring = Wiring(drawing)
    cc = miller_capacitor(drawing).dbbox()
    y = resistor_array(drawing, wiring, CC_SIDE + 5.0)

    # Rz switch and FAST buffer between the resistor array and the units, the PMOS in a well of their own
    fast = Row(drawing, fast_row(), ROWS_LEFT + 10 * SEGMENT_PITCH, y,
               ["VOUT_TAP", "RZ2", "VSS", "FASTIB", "FASTI", "FASTB"], ["FASTI", "FASTIB", "FAST"], "VSS")
    fast_well_bottom = fast.top + 2.0
    fast_pmos = Row(drawing, fast_well_row(), fast.left, fast_well_bottom + 0.5,
                    ["VOUT_TAP", "RZ2", "VIN", "FASTIB", "FASTI", "FASTB"], ["FASTB", "FASTI", "FASTIB", "FAST"], "VIN")
    drawing.rect("nwell", fast_pmos.left - 1.5, fast_well_bottom, fast_pmos.right + 1.5, fast_pmos.top + 0.5)

    # NMOS rows
    # The units' VSS gate track runs between NBIAS and ENB, and FASTI's track lies above ENB.
    units = Row(drawing, units_row(), ROWS_LEFT, fast_pmos.top + 2.5,
                ["VSS", "SRC", "PGATE", "NBIAS", "TAIL", "FASTTAIL", "VOUT", "READYLEG", "LTAIL"],
                ["NBIAS", "VSS", "ENB", "FASTI"], "VSS")
    # VSS shields keep the enable nets off LIMIT, SENSE and VREF, VREF and SENSE off each other, and ENI off the
    # nets that rise with VIN
    limit = Row(drawing, limit_row(), ROWS_LEFT, units.top + 0.5,
                ["VSS", "LTAIL", "LIMIT", "VIN", "VSS", "ENI", "VSS", "ENB", "ENIB"],
                ["VSS", "VREF", "VSS", "SENSE", "VSS", "ENI", "VSS", "EN", "ENIB"], "VSS")
    # The pair's drain tracks lie between VSS shields, and VSS shields keep ENB and KICK off VREF and NBIAS.
    pair = Row(drawing, pair_row(), ROWS_LEFT, limit.top + 0.5,
               ["NBIAS", "PGATE", "READYLEG", "TAIL", "VSS", "MIRROR", "VSS", "GATE", "VSS", "READY", "READYB",
                "KICK"],
               ["FB", "VSS", "VREF", "VSS", "ENB", "READYB", "KICK", "VSS", "NBIAS", "PGATE"], "VSS")

    # PMOS rows and the pass device in one n-well
    well_bottom = pair.top + 2.0
    # READYB's gate track lies beside the VIN tie, which helps it follow a supply ramp with the ready capacitor.
    switches = Row(drawing, switch_row(), ROWS_LEFT, well_bottom + 0.5,
                   ["READY", "READYB", "KICK", "VIN", "GATE", "STARTSUP", "DROP", "PGATE", "LIMIT"],
                   ["NBIAS", "PGATE", "LIMIT", "DROP", "ENI", "VIN", "ENB", "READY", "READYB"], "VIN")

    # Stack the enable buffer's PMOS over its NMOS, so that ENIB is a short local net. The row sits above the
    # switch row so that READYB's spine does not cross it.
    first = next(device for device in limit.devices if device.name == "mnin")
    enable_devices = enable_row()
    enable = Row(drawing, enable_devices, first.x + first.width - enable_devices[0].width, switches.top + 0.5,
                 ["VIN", "ENI", "VIN", "ENIB", "ENB"], ["ENI", "VIN", "EN", "ENIB"], "VIN")
    mirrors = Row(drawing, mirror_row(), ROWS_LEFT, enable.top + 0.5,
                  ["GATE", "VIN", "MIRROR", "NBIAS", "PGATE"], ["MIRROR", "VIN", "PGATE"], "VIN")

    # pass device at the right edge, its VOUT bar clear of the reserved room
    rows = (fast, fast_pmos, units, limit, pair, enable, switches, mirrors)
    rows_right = max(row.right for row in rows)
    pass_left = max(rows_right + 1.0 - PASS_WIDTH - 3.2, ROWS_LEFT + RESERVE + 5.4)
    right = max(pass_left + PASS_WIDTH + 3.2, CC_SIDE + 0.6)
    tie, top = pass_rows(drawing, wiring, pass_left, mirrors.top + 2.0, right)
    drawing.rect("nwell", ROWS_LEFT - 1.5, well_bottom, right, tie + 1.25)
    for row in rows:
        wiring.collect(row.tracks)

    # tracks, spines and ports
    spine_right = wiring.spine_order(SPINE_ORDER, LOCAL_NETS)
    assert spine_right < ROWS_LEFT - 0.5, spine_right
    wiring.draw(top)
    ready_capacitor(drawing, wiring, switches)
    hold_capacitor(drawing, wiring, pair)

    # join the VIN spine to its plate and the VOUT spine to Cc's bottom plate
    vin = wiring.spines["VIN"]
    drawing.rect("m3", vin - 0.15, wiring.reach["VIN"][1], vin + 0.15, tie + 1.4)
    drawing.via("Metal3", "Metal4", vin, tie + 0.8, 1, 2)
    vout = wiring.spines["VOUT"]
    drawing.rect("m3", vout - 0.15, CC_SIDE + 1.2, vout + 0.15, wiring.reach["VOUT"][0])
    drawing.rect("m5", vout - 0.5, CC_SIDE, vout + 0.5, CC_SIDE + 2.0)
    drawing.via("Metal3", "Metal5", vout, CC_SIDE + 1.5, 1, 2)

    # Keep TopMetal2 off Cc and the Rz end's landing above it, because Cc's top plate is on the gate's side of Rz.
    # Magic writes TopMetal2.nofill as a TopMetal2 obstruction in the LEF, and the layer keeps fill off the plate too.
    drawing.rect("tm2_nofill", cc.left, cc.bottom, cc.right, CC_SIDE + 3.0)

    # move the lower left corner to the origin and draw the boundary
    box = drawing.top.bbox()
    drawing.top.transform(db.Trans(-box.left, -box.bottom))
    width, height = box.width() / 1000, box.height() / 1000
    drawing.rect("boundary", 0, 0, width, height)
    drawing.layout.write(path)
    print(f"rapldo_core: {width:.2f} x {height:.2f} um, written to {path}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rapldo_core.gds")
