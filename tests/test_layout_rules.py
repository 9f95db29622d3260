# Layout rule script tests
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "layout_rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


class Drawing:
    def __init__(self, base=True):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("top")
        if base:
            self.base()

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left, bottom, right, top)

    def base(self):
        # Add a tied N+ patch and a lone wide Metal1 line far from the cases
        self.nplus(-300, -300, -299.5, -299.5)
        self.tie(-299.5, -300, -299, -299.5)
        self.box(METAL1, -300, -260, -298, -240)

    def write(self, folder, name="case.gds"):
        path = folder / name
        self.layout.write(str(path))
        return path


def run(*arguments, pass_path=False, environment=None):
    # Leave the pass path out of the rule cases, which hold no pass device
    extra = [] if pass_path else ["--skip-pass-path"]
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments), *extra], capture_output=True, text=True,
                          env=environment)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            values[name.strip()] = float(value)
    return values


def fails_cleanly(result, words):
    assert result.returncode != 0
    assert words in result.stderr
    assert "margin" not in result.stdout


# LU.b on a 30 um strip
def test_strip_tied_at_one_end(tmp_path):
    print("30 um N+ strip tied at one end: 10 um over the limit")
    drawing = Drawing()
    drawing.nplus(0, 0, 30, 1)
    drawing.tie(-1, 0, 0, 1)
    values = figures(run(drawing.write(tmp_path)))
    assert values["lu_b_margin_um"] == pytest.approx(-10.0, abs=0.05)


def test_strip_tied_at_both_ends(tmp_path):
    print("30 um N+ strip tied at both ends: 5 um to spare")
    drawing = Drawing()
    drawing.nplus(0, 0, 30, 1)
    drawing.tie(-1, 0, 0, 1)
    drawing.tie(30, 0, 31, 1)
    values = figures(run(drawing.write(tmp_path)))
    assert values["lu_b_margin_um"] == pytest.approx(5.0, abs=0.05)


def test_diagonal_distance(tmp_path):
    print("N+ square diagonal to a tie: the distance is measured round")
    drawing = Drawing()
    drawing.nplus(12, 16, 13, 17)
    drawing.tie(-1, -1, 0, 0)
    values = figures(run(drawing.write(tmp_path)))
    assert values["lu_b_margin_um"] == pytest.approx(20.0 - (13 ** 2 + 17 ** 2) ** 0.5, abs=0.01)


def test_nplus_in_nwell_is_ignored(tmp_path):
    print("N+ inside an n-well does not count")
    drawing = Drawing()
    drawing.nplus(0, 0, 1, 1)
    drawing.tie(-1, 0, 0, 1)
    drawing.nplus(100, 0, 101, 1)
    drawing.box(NWELL, 99, -1, 102, 2)
    values = figures(run(drawing.write(tmp_path)))
    assert values["lu_b_margin_um"] == pytest.approx(19.0, abs=0.05)


@pytest.mark.parametrize("farther_first", [True, False])
def test_worst_tie_distance_is_picked(tmp_path, farther_first):
    print(f"two strips 25 and 10 um from their ties, farther first: {farther_first}")
    drawing = Drawing()
    strips = [((0, 0, 25, 1), (-1, 0, 0, 1)), ((0, 50, 10, 51), (-1, 50, 0, 51))]
    for strip, tie in strips if farther_first else reversed(strips):
        drawing.nplus(*strip)
        drawing.tie(*tie)
    values = figures(run(drawing.write(tmp_path)))
    assert values["lu_b_margin_um"] == pytest.approx(-5.0, abs=0.05)


# Wide-line spacing
def wide_pair(layer, width, length, gap, neighbour=0.5, run=None):
    drawing = Drawing()
    drawing.box(layer, 0, 0, width, length)
    run = length if run is None else run
    drawing.box(layer, width + gap, 0, width + gap + neighbour, run)
    return drawing


@pytest.mark.parametrize("layer, name, width, length, neighbour, gap, margin", [
    (METAL1, "metal1", 2, 20, 0.5, 0.21, -0.01),
    (METAL1, "metal1", 2, 20, 0.5, 0.23, 0.01),
    (METAL3, "metal3", 2, 20, 0.5, 0.23, -0.01),
    (METAL3, "metal3", 2, 20, 0.5, 0.25, 0.01),
    (TOPMETAL2, "topmetal2", 6, 60, 2, 4.9, -0.1),
    (TOPMETAL2, "topmetal2", 6, 60, 2, 5.1, 0.1),
])
def test_wide_line_neighbour(tmp_path, layer, name, width, length, neighbour, gap, margin):
    print(f"{name} {width} um line, {length} um long, with a neighbour at {gap} um")
    drawing = wide_pair(layer, width, length, gap, neighbour=neighbour)
    values = figures(run(drawing.write(tmp_path)))
    assert values[f"{name}_wide_margin_um"] == pytest.approx(margin, abs=0.002)
    assert values["wide_space_margin_um"] == pytest.approx(margin, abs=0.002)


def test_short_run_does_not_count(tmp_path):
    print("Metal1 neighbour at 0.2 um over a run of only 0.8 um")
    drawing = wide_pair(METAL1, 2, 20, 0.2, run=0.8)
    result = run(drawing.write(tmp_path))
    values = figures(result)
    assert values["metal1_wide_margin_um"] == pytest.approx(1.0, abs=0.002)
    assert "no neighbour" in result.stdout


def test_ten_micron_class(tmp_path):
    print("Metal1 12 um line, 12 um run, neighbour at 0.5 um against 0.6 um")
    drawing = wide_pair(METAL1, 12, 12, 0.5)
    values = figures(run(drawing.write(tmp_path)))
    assert values["metal1_wide10_margin_um"] == pytest.approx(-0.1, abs=0.002)
    assert values["metal1_wide_margin_um"] == pytest.approx(0.28, abs=0.002)
    assert values["wide_space_margin_um"] == pytest.approx(-0.1, abs=0.002)


def test_two_wide_lines_facing(tmp_path):
    print("two 2 um Metal1 lines at 0.21 um, both wide")
    drawing = wide_pair(METAL1, 2, 20, 0.21, neighbour=2)
    values = figures(run(drawing.write(tmp_path)))
    assert values["metal1_wide_margin_um"] == pytest.approx(-0.01, abs=0.002)


@pytest.mark.parametrize("closer_first", [True, False])
def test_closer_neighbour_is_picked(tmp_path, closer_first):
    print(f"Metal3 line with neighbours at 0.23 and 0.4 um, closer first: {closer_first}")
    drawing = Drawing()
    sides = [(2.23, 2.73), (-0.9, -0.4)]
    for left, right in sides if closer_first else reversed(sides):
        drawing.box(METAL3, left, 0, right, 20)
    drawing.box(METAL3, 0, 0, 2, 20)
    values = figures(run(drawing.write(tmp_path)))
    assert values["metal3_wide_margin_um"] == pytest.approx(-0.01, abs=0.002)


# Failures
def test_missing_file_fails(tmp_path):
    print("missing file fails with a message")
    fails_cleanly(run(tmp_path / "absent.gds"), "no such file")


def test_unreadable_file_fails(tmp_path):
    print("a file that is not GDS fails with a message")
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    fails_cleanly(run(path), "cannot read")


def test_layout_without_layers_fails(tmp_path):
    print("a GDS with none of the rule layers fails with a message")
    drawing = Drawing(base=False)
    drawing.box((99, 0), 0, 0, 10, 10)
    fails_cleanly(run(drawing.write(tmp_path)), "no N+ active")


def test_layout_without_ties_fails(tmp_path):
    print("N+ active with no substrate tie fails with a message")
    drawing = Drawing(base=False)
    drawing.nplus(0, 0, 10, 1)
    drawing.box(METAL1, 0, 0, 2, 20)
    fails_cleanly(run(drawing.write(tmp_path)), "no substrate tie")


def test_layout_without_metal_fails(tmp_path):
    print("a tied N+ strip with no metal fails with a message")
    drawing = Drawing(base=False)
    drawing.nplus(0, 0, 10, 1)
    drawing.tie(-1, 0, 0, 1)
    fails_cleanly(run(drawing.write(tmp_path)), "no metal")


def test_layout_without_wide_lines_fails(tmp_path):
    print("metal with no wide line leaves the wide-line margin undefined")
    drawing = Drawing(base=False)
    drawing.nplus(0, 0, 10, 1)
    drawing.tie(-1, 0, 0, 1)
    drawing.box(METAL1, 0, 0, 0.3, 20)
    fails_cleanly(run(drawing.write(tmp_path)), "no wide line")


# Netlist of the same cell
GATPOLY = (5, 0)


def two_gates(tmp_path):
    # Draw two gates (poly over N+ active) beside the base case
    drawing = Drawing()
    for left in (0, 3):
        drawing.nplus(left, 0, left + 1.5, 2)
        drawing.box(GATPOLY, left + 0.5, -0.2, left + 1.0, 2.2)
    drawing.tie(-2, 0, -1, 2)
    return drawing.write(tmp_path)


def netlist(tmp_path, devices, name="top"):
    path = tmp_path / "cell.spice"
    lines = [f".subckt {name} A B"]
    lines += [f"X{index} A B A 0 sg13_hv_nmos w=1u l=0.5u" for index in range(devices)]
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


def test_netlist_of_the_layout(tmp_path):
    print("a netlist with as many MOS devices as the GDS has gates is accepted")
    result = run(two_gates(tmp_path), "--netlist", netlist(tmp_path, 2))
    assert "lu_b_margin_um" in figures(result)
    assert "2 MOS devices" in result.stdout


@pytest.mark.parametrize("devices", [1, 3])
def test_netlist_of_another_layout(tmp_path, devices):
    print(f"a netlist with {devices} MOS devices against 2 gates is refused")
    fails_cleanly(run(two_gates(tmp_path), "--netlist", netlist(tmp_path, devices)), "not extracted from this layout")


def test_netlist_without_the_cell(tmp_path):
    print("a netlist without the cell's subcircuit is refused")
    fails_cleanly(run(two_gates(tmp_path), "--netlist", netlist(tmp_path, 2, name="other")), "no subcircuit top")


def test_missing_netlist(tmp_path):
    print("a missing netlist is refused")
    fails_cleanly(run(two_gates(tmp_path), "--netlist", tmp_path / "absent.spice"), "cannot read netlist")


# Pass-path capacity
GATPOLY_LAYER = (5, 0)
CONT = (6, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
VIAS = {"Metal1": (19, 0), "Metal2": (29, 0), "Metal3": (49, 0), "Metal4": (66, 0)}
STACK = list(METALS)
LABEL_PURPOSE = 25
SOURCE = (-16.0, 0.0, 0.0, 20.0)
DRAIN = (0.5, 0.0, 16.5, 20.0)


def cut_array(drawing, layer, box, count, size=0.19, pitch=1.0):
    # Fill the box with rows of ten cuts from its lower left corner
    left, bottom = box[0] + 0.5, box[1] + 0.5
    for index in range(count):
        x = left + (index % 10) * pitch
        y = bottom + (index // 10) * pitch
        drawing.box(layer, x, y, x + size, y + size)


def label(drawing, layer, text, x, y):
    index = drawing.layout.layer(METALS[layer][0], LABEL_PURPOSE)
    drawing.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def pass_device(drawing, nwell=True, source_columns=None, offset=0.0):
    # One 20 um finger with 16 um wide source (left) and drain (right) strips, offset upwards
    drawing.box(ACTIV, SOURCE[0], offset, DRAIN[2], offset + 20)
    drawing.box(PSD, SOURCE[0] - 0.5, offset - 0.5, DRAIN[2] + 0.5, offset + 20.5)
    drawing.box(GATPOLY_LAYER, 0, offset - 0.5, 0.5, offset + 20.5)
    if nwell:
        drawing.box(NWELL, -40, -20, 40, 60)

    # Add columns of contacts on both strips
    columns = {"source": source_columns or [-15.5 + step for step in range(15)],
               "drain": [1.0 + step for step in range(15)]}
    for x in columns["source"] + columns["drain"]:
        for row in range(39):
            y = offset + 0.3 + 0.5 * row
            drawing.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def tower(drawing, box, top, cuts=None, first="Metal1"):
    # Stack full-size plates from the first metal up to the top one, joined by cut arrays
    cuts = cuts or {}
    levels = STACK[STACK.index(first):STACK.index(top) + 1]
    for level in levels:
        drawing.box(METALS[level], *box)
    for level in levels[:-1]:
        cut_array(drawing, VIAS[level], box, cuts.get(level, 100))


def strap(drawing, layer, side, width, length=20.0):
    # Run a strap from the tower outwards and label its far end
    centre = 10.0
    if side == "VIN":
        start, end = SOURCE[0] - length, SOURCE[0]
        far = start + 0.5
    else:
        start, end = DRAIN[2], DRAIN[2] + length
        far = end - 0.5
    drawing.box(METALS[layer], start, centre - width / 2, end, centre + width / 2)
    label(drawing, layer, side, far, centre)


def pass_case(vin_width=3.0, vout_width=10.0, vin_cuts=None, vout_label=True, nwell=True):
    # VIN up to a Metal4 strap, VOUT up to a Metal5 strap
    drawing = Drawing()
    pass_device(drawing, nwell=nwell)
    tower(drawing, SOURCE, "Metal4", vin_cuts)
    if vin_width:
        strap(drawing, "Metal4", "VIN", vin_width)
    tower(drawing, DRAIN, "Metal5")
    if vout_label:
        strap(drawing, "Metal5", "VOUT", vout_width)
    else:
        drawing.box(METALS["Metal5"], DRAIN[2], 5, DRAIN[2] + 20, 15)
    return drawing


def capacities(result):
    # Read the figure and each net's capacity
    values = figures(result)
    for line in result.stdout.splitlines():
        for net in ("VIN", "VOUT"):
            if line.startswith(f"# {net} capacity: "):
                values[net] = float(line.split(": ")[1].split()[0])
    return values


def pass_path_fails(result, words):
    assert result.returncode != 0
    assert words in result.stderr, result.stderr
    assert "pass_path_capacity" not in result.stdout
    assert "margin" not in result.stdout


def test_strap_sets_capacity(tmp_path):
    print("3 um Metal4 VIN strap: 6 mA, VOUT held by its 16 um Metal1 plate at 16 mA")
    result = run(pass_case().write(tmp_path), pass_path=True)
    values = capacities(result)
    assert values["pass_path_capacity_ma"] == pytest.approx(6.0, abs=0.01)
    assert values["VIN"] == pytest.approx(6.0, abs=0.01)
    assert values["VOUT"] == pytest.approx(16.0, abs=0.01)
    assert "VIN Metal4: bottleneck 3.000 um" in result.stdout
    assert "lu_b_margin_um" in values


def test_cut_array_sets_capacity(tmp_path):
    print("7 Via3 cuts under a 6 um Metal4 strap: 2.8 mA")
    result = run(pass_case(vin_width=6.0, vin_cuts={"Metal3": 7}).write(tmp_path), pass_path=True)
    values = capacities(result)
    assert values["pass_path_capacity_ma"] == pytest.approx(2.8, abs=0.01)
    assert "7 cuts, 2.80 mA" in result.stdout


def test_parallel_metal1_strips_add(tmp_path):
    print("two 0.16 um Metal1 strips from the source in parallel: 0.72 mA")
    drawing = Drawing()
    pass_device(drawing, source_columns=[-12.0, -4.0])
    for x in (-12.0, -4.0):
        drawing.box(METALS["Metal1"], x - 0.08, 0, x + 0.08, 20.2)
        drawing.box(METALS["Metal1"], x - 0.5, 20.2, x + 0.5, 21.2)
        cut_array(drawing, VIAS["Metal1"], (x - 1.0, 19.9, x + 1.0, 21.2), 2, pitch=0.5)
    tower(drawing, (SOURCE[0], 0, SOURCE[2], 21.5), "Metal4", first="Metal2")
    strap(drawing, "Metal4", "VIN", 6.0)
    tower(drawing, DRAIN, "Metal5")
    strap(drawing, "Metal5", "VOUT", 10.0)
    result = run(drawing.write(tmp_path), pass_path=True)
    values = capacities(result)
    assert values["pass_path_capacity_ma"] == pytest.approx(0.72, abs=0.005)
    assert "VIN Metal1: bottleneck 0.160 um" in result.stdout


def test_neck_sets_strap_rating(tmp_path):
    print("1 um neck inside a 3 um Metal4 strap: 2 mA")
    drawing = pass_case(vin_width=None)
    drawing.box(METALS["Metal4"], -36, 8.5, -30, 11.5)
    drawing.box(METALS["Metal4"], -30, 9.5, -28, 10.5)
    drawing.box(METALS["Metal4"], -28, 8.5, -16, 11.5)
    label(drawing, "Metal4", "VIN", -35.5, 10.0)
    values = capacities(run(drawing.write(tmp_path), pass_path=True))
    assert values["pass_path_capacity_ma"] == pytest.approx(2.0, abs=0.01)


def test_dead_end_branch_carries_nothing(tmp_path):
    print("0.3 um Metal4 spur off the 3 um strap, ending in cuts to dead Metal3 and Metal5 plates: still 6 mA")
    drawing = pass_case()
    drawing.box(METALS["Metal4"], -26.15, 11.5, -25.85, 21.5)
    drawing.box(METALS["Metal4"], -27, 21.5, -25, 23.5)
    for level in ("Metal3", "Metal5"):
        drawing.box(METALS[level], -27, 21.5, -25, 23.5)
    cut_array(drawing, VIAS["Metal3"], (-27.2, 21.3, -25, 23.5), 4, pitch=0.5)
    cut_array(drawing, VIAS["Metal4"], (-27.2, 21.3, -25, 23.5), 4, pitch=0.5)
    values = capacities(run(drawing.write(tmp_path), pass_path=True))
    assert values["pass_path_capacity_ma"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("vin_width, vout_width, lesser", [(2.0, 4.0, "VIN"), (4.0, 2.0, "VOUT")])
def test_lesser_net_is_reported(tmp_path, vin_width, vout_width, lesser):
    print(f"VIN strap {vin_width} um on Metal4, VOUT strap {vout_width} um on Metal5: {lesser} sets 4 mA")
    values = capacities(run(pass_case(vin_width=vin_width, vout_width=vout_width).write(tmp_path), pass_path=True))
    assert values["VIN"] == pytest.approx(2 * vin_width, abs=0.01)
    assert values["VOUT"] == pytest.approx(2 * vout_width, abs=0.01)
    assert values["pass_path_capacity_ma"] == pytest.approx(4.0, abs=0.01)


def test_rows_of_the_pass_device_add(tmp_path):
    print("two separate rows, each 16 mA on its Metal1 plates, under 20 um straps: 32 mA")
    drawing = Drawing()
    gap = 25.0
    for offset in (0.0, gap):
        pass_device(drawing, nwell=False, offset=offset)
        tower(drawing, (SOURCE[0], offset, SOURCE[2], offset + 20), "Metal4")
        tower(drawing, (DRAIN[0], offset, DRAIN[2], offset + 20), "Metal5")
    drawing.box(NWELL, -40, -20, 40, gap + 40)
    drawing.box(METALS["Metal4"], SOURCE[0] - 20, 0, SOURCE[0], gap + 20)
    label(drawing, "Metal4", "VIN", SOURCE[0] - 19.5, 10 + gap / 2)
    drawing.box(METALS["Metal5"], DRAIN[2], 0, DRAIN[2] + 20, gap + 20)
    label(drawing, "Metal5", "VOUT", DRAIN[2] + 19.5, 10 + gap / 2)
    result = run(drawing.write(tmp_path), pass_path=True)
    values = capacities(result)
    assert values["pass_path_capacity_ma"] == pytest.approx(32.0, abs=0.05)
    assert "pass device: 2 rows" in result.stdout


def test_missing_vout_label_fails(tmp_path):
    print("a missing VOUT label fails with a message")
    pass_path_fails(run(pass_case(vout_label=False).write(tmp_path), pass_path=True), "no VOUT pin label")


def test_no_pmos_fails(tmp_path):
    print("a layout whose only transistor is outside an n-well fails with a message")
    pass_path_fails(run(pass_case(nwell=False).write(tmp_path), pass_path=True), "no PMOS")


def test_source_off_the_pin_fails(tmp_path):
    print("a VIN label on metal that the source never reaches fails with a message")
    drawing = pass_case()
    index = drawing.layout.layer(METALS["Metal4"][0], LABEL_PURPOSE)
    drawing.cell.shapes(index).clear()
    drawing.box(METALS["Metal4"], -60, 0, -50, 10)
    label(drawing, "Metal4", "VIN", -55, 5)
    pass_path_fails(run(drawing.write(tmp_path), pass_path=True), "no pass device")


def test_unreadable_layer_map_fails(tmp_path):
    print("a kit without its layer map fails with a message")
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    pass_path_fails(run(pass_case().write(tmp_path), pass_path=True, environment=environment),
                    "cannot read the kit's layer map")
