#!/usr/bin/env python3
# rapldo macro layout
import argparse

import klayout.db as db

LAYERS = {"m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0), "via3": (49, 0), "via4": (66, 0),
          "topvia1": (125, 0), "boundary": (189, 4)}
PIN_PURPOSE = 2
LABEL_PURPOSE = 25
SIGNALS = ["EN", "FAST", "VREF", "FB"]

# straps: TopMetal1 width for 30 mA with margin, the space beside them, and the gap between the two cells
STRAP = 3.0
STRAP_SPACE = 1.7
TM1_SPACE = 1.64
CLEARANCE = 0.2
CELL_GAP = 2.0
TM1_MA_PER_UM = 15.0


def um(value):
    return int(round(value * 1000))


class Macro:
    def __init__(self, core_path, cout_path):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("rapldo")
        self.layers = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.core = self.load(core_path, "rapldo_core")
        self.cout = self.load(cout_path, "rapldo_cout")

    def load(self, path, name):
        # Copy each cell's tree in from a layout of its own, so that equal PCell names in the two files (cmim,
        # via_stack) stay apart.
        source = db.Layout()
        source.read(path)
        found = source.cell(name)
        if found is None:
            raise SystemExit(f"rapldo: {path} has no cell {name}")
        cell = self.layout.create_cell(name)
        cell.copy_tree(found)
        return cell

    def pins(self, cell, x=0.0, y=0.0):
        # Pin shapes of a cell by net, moved by (x, y), from its own pin and label layers. A net can have more
        # than one (the core's VSS).
        found = {}
        for layer in ("m3", "tm1"):
            number = LAYERS[layer][0]
            texts = list(cell.shapes(self.layout.layer(number, LABEL_PURPOSE)).each())
            for shape in cell.shapes(self.layout.layer(number, PIN_PURPOSE)).each():
                box = shape.dbbox()
                for text in texts:
                    if box.contains(db.DPoint(text.dtext.x, text.dtext.y)):
                        moved = db.DBox(box.left + x, box.bottom + y, box.right + x, box.top + y)
                        found.setdefault(text.dtext.string, []).append((layer, moved))
        return found

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def label(self, layer, net, x1, y1, x2, y2):
        number = LAYERS[layer][0]
        self.rect(layer, x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(number, PIN_PURPOSE)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
        text = db.Text(net, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
        self.top.shapes(self.layout.layer(number, LABEL_PURPOSE)).insert(text)

    def stack(self, x, y):
        # Metal3 to TopMetal1 on a 0.3 um spine end, each landing at least the minimum area
        for layer, cut, half in (("via3", 0.19, 0.2), ("via4", 0.19, 0.2), ("topvia1", 0.42, 0.41)):
            self.rect(layer, x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
        self.rect("m3", x - 0.15, y - 0.4, x + 0.15, y + 0.4)
        self.rect("m4", x - 0.2, y - 0.4, x + 0.2, y + 0.4)
        self.rect("m5", x - 0.31, y - 0.4, x + 0.31, y + 0.4)
        self.rect("tm1", x - 0.84, y - 0.84, x + 0.84, y + 0.84)


def build(core_path, cout_path, path):
    macro = Macro(core_path, cout_path)
    core_box, cout_box = macro.core.dbbox(), macro.cout.dbbox()

    # Put the VSS strap of rapldo_cout level with a channel above the core that holds the VOUT strap
    cout_strap = macro.pins(macro.cout)["VSS"][0][1]
    strap_low = max(cout_strap.bottom - cout_box.bottom,
                    core_box.height() + CLEARANCE + STRAP + STRAP_SPACE)
    cout_x, cout_y = -cout_box.left, strap_low - cout_strap.bottom
    core_x = cout_x + cout_box.right + CELL_GAP - core_box.left
    core_y = strap_low - STRAP_SPACE - STRAP - CLEARANCE - core_box.top
    macro.place(macro.cout, cout_x, cout_y)
    macro.place(macro.core, core_x, core_y)
    pins = macro.pins(macro.core, core_x, core_y)
    for net in ["VIN", "VOUT", "VSS"] + SIGNALS:
        if net not in pins:
            raise SystemExit(f"rapldo: the core has no {net} pin")

    # check the supply pins, one each on TopMetal1 at the right edge
    right = core_box.right + core_x
    for net in ("VIN", "VOUT"):
        if len(pins[net]) != 1 or pins[net][0][0] != "tm1" or abs(pins[net][0][1].right - right) > 0.001:
            raise SystemExit(f"rapldo: the core's {net} is not one pin on TopMetal1 at its right edge")
    vin, vout = pins["VIN"][0][1], pins["VOUT"][0][1]

    # The VOUT riser runs up past the VIN pin's end, so VOUT must be the upper pin.
    if vout.bottom - vin.top < TM1_SPACE:
        raise SystemExit(f"rapldo: the core's VOUT pin must lie at least {TM1_SPACE} um above its VIN pin")
    top_edge = strap_low + STRAP
    edge = right + STRAP

    # VOUT riser at the right edge, strap across the top of the core into the capacitor's sheet
    sheet = macro.pins(macro.cout, cout_x, cout_y)["VOUT"][0][1]
    strap_high = strap_low - STRAP_SPACE
    macro.label("tm1", "VOUT", right, vout.bottom, edge, strap_high)
    macro.rect("tm1", sheet.left, strap_high - STRAP, edge, strap_high)

    # VIN carried out to the edge at the core's own pin
    macro.label("tm1", "VIN", right, vin.bottom, edge, vin.top)

    # VSS strap continued from the capacitor over every VSS spine of the core, each joined by a stack
    spines = [box.center().x for _, box in pins["VSS"]]
    macro.rect("tm1", cout_box.right + cout_x - 1.0, strap_low, max(spines) + 0.84, top_edge)
    macro.label("tm1", "VSS", cout_box.left + cout_x, strap_low, cout_box.right + cout_x, top_edge)
    for (_, box), spine in zip(pins["VSS"], spines):
        macro.rect("m3", spine - 0.15, box.bottom, spine + 0.15, strap_low + STRAP / 2)
        macro.stack(spine, strap_low + STRAP / 2)

    # signal spines up to the top edge, each with its pin
    for net in SIGNALS:
        for _, box in pins[net]:
            macro.rect("m3", box.left, box.bottom, box.right, top_edge)
            macro.label("m3", net, box.left, top_edge - 1.0, box.right, top_edge)

    # boundary, from the lower of the two cells, which lies at 0
    macro.rect("boundary", 0, 0, edge, top_edge)
    width, height = edge, top_edge
    macro.layout.write(path)
    print(f"rapldo: VOUT and VSS straps {STRAP} um of TopMetal1 ({STRAP * TM1_MA_PER_UM:.0f} mA)")
    print(f"rapldo: {width:.2f} x {height:.2f} um, {width * height:.0f} um2, written to {path}")


def main():
    parser = argparse.ArgumentParser(description="Place the drawn core and its output capacitor in the macro")
    parser.add_argument("--core", default="build/gds/rapldo_core.gds")
    parser.add_argument("--cout", default="build/gds/rapldo_cout.gds")
    parser.add_argument("output", nargs="?", default="build/gds/rapldo.gds")
    arguments = parser.parse_args()
    build(arguments.core, arguments.cout, arguments.output)


if __name__ == "__main__":
    main()
