# Layout rule script tests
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


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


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
