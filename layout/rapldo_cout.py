#!/usr/bin/env python3
# rapldo_cout layout
import atexit
import os
import shutil
import sys
import tempfile

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]

# The PCell library writes and deletes fixed file names in the temp folder as it loads, so two builds at once
# collide. Give it a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="rapldo_cout_pycells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {"m5": (67, 0), "tm1": (126, 0), "topvia1": (125, 0)}
PIN_PURPOSE = 2
LABEL_PURPOSE = 25

# plates as in netlist/rapldo.spice, w across and l up
ROWS = 4
COLUMNS = 6
PLATE_WIDTH = 88.13
PLATE_LENGTH = 63.0
PLATE_SPACE = 0.6

# VSS strap on TopMetal1 above the plates, and its TopVia1 rows down to the Metal5 bottom plates
STRAP = 3.0
STRAP_SPACE = 1.7
CUT = 0.42
CUT_PITCH = 1.68

# current densities at 105 C from the kit's process specification
TM1_MA_PER_UM = 15.0
TOPVIA1_MA = 1.4


def um(value):
    return int(round(value * 1000))


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("rapldo_cout")
    layers = {key: layout.layer(*pair) for key, pair in LAYERS.items()}

    def rect(layer, x1, y1, x2, y2):
        top.shapes(layers[layer]).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def label(layer, net, x1, y1, x2, y2):
        number = LAYERS[layer][0]
        rect(layer, x1, y1, x2, y2)
        top.shapes(layout.layer(number, PIN_PURPOSE)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
        text = db.Text(net, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
        top.shapes(layout.layer(number, LABEL_PURPOSE)).insert(text)

    # place the plates, their Metal5 enclosures overlapping
    plate = layout.create_cell("cmim", "SG13_dev", {"w": f"{PLATE_WIDTH}u", "l": f"{PLATE_LENGTH}u"})
    enclosure = -plate.dbbox().left
    for row in range(ROWS):
        for column in range(COLUMNS):
            x = enclosure + column * (PLATE_WIDTH + PLATE_SPACE)
            y = enclosure + row * (PLATE_LENGTH + PLATE_SPACE)
            top.insert(db.CellInstArray(plate.cell_index(), db.Trans(um(x), um(y))))

    # join every top plate in one TopMetal1 sheet, the VOUT strap
    sheet = top.dbbox_per_layer(layers["tm1"])
    rect("tm1", sheet.left, sheet.bottom, sheet.right, sheet.top)

    # VSS strap above the sheet, on the bottom plates' Metal5 taken up under it
    plates = top.dbbox_per_layer(layers["m5"])
    low = sheet.top + STRAP_SPACE
    high = low + STRAP
    rect("tm1", plates.left, low, plates.right, high)
    rect("m5", plates.left, plates.bottom, plates.right, high)

    # two rows of TopVia1 along the strap, clear of its ends
    cuts = 0
    middle = (low + high) / 2
    x = plates.left + 1.0
    while x + CUT <= plates.right - 1.0:
        for y in (middle - 1.5 * CUT, middle + 0.5 * CUT):
            top.shapes(layers["topvia1"]).insert(db.Box(um(x), um(y), um(x + CUT), um(y + CUT)))
            cuts += 1
        x += CUT_PITCH

    # pins: VOUT at the sheet's top right corner, where the macro's strap lands, and VSS along the strap
    label("tm1", "VOUT", sheet.right - STRAP, sheet.top - STRAP, sheet.right, sheet.top)
    label("tm1", "VSS", plates.left, low, plates.right, high)

    layout.write(path)
    box = top.dbbox()
    area = ROWS * COLUMNS * PLATE_WIDTH * PLATE_LENGTH
    print(f"rapldo_cout: {ROWS * COLUMNS} plates of {PLATE_WIDTH} x {PLATE_LENGTH} um, {area:.0f} um2 of MIM")
    print(f"rapldo_cout: VSS strap {STRAP} um of TopMetal1 ({STRAP * TM1_MA_PER_UM:.0f} mA), "
          f"{cuts} TopVia1 ({cuts * TOPVIA1_MA:.0f} mA), VOUT sheet {sheet.width():.1f} um wide")
    print(f"rapldo_cout: {box.width():.2f} x {box.height():.2f} um, written to {path}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rapldo_cout.gds")
