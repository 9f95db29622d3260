# Result table tests
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402

LIMITS = """\
kind = "models"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.0
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 2.7
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.3
temp = 105

[[spec]]
name = "peak"
figure = "powerup.vout_max_mv"
max = 1320
unit = "mV"

[[spec]]
name = "margin"
figure = "stability.pm_deg"
min = 45
unit = "deg"
"""

CONFIG = """\
include = "limits.toml"

[library]
parasitics = "c"

[[spec]]
name = "window"
figure = "regulation.vout_v"
min = 1.0
max = 1.4
unit = "V"

[[spec]]
name = "leakage"
figure = "shutdown.ishdn_ua"
max = 2
unit = "uA"
corners = ["fast_hot"]
reason = "given at the fast corner alone"
"""

HEADER = "row,where,value,unit,netlist\n"


def write_project(folder, lines, header=HEADER):
    # Write the configuration, its include and one output folder
    (folder / "limits.toml").write_text(LIMITS)
    (folder / "config.toml").write_text(CONFIG)
    (folder / "run" / "spec").mkdir(parents=True)
    (folder / "run" / "spec" / "values.csv").write_text(header + "".join(line + "\n" for line in lines))
    return folder


def table(folder, *options):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "results_table.py"), "--config", "config.toml",
                           "--format", "md", *options, "run"], cwd=folder, capture_output=True, text=True)


def lines_of(result):
    # Split a Markdown table into its cells, keyed by row name
    assert result.returncode == 0, result.stderr
    rows = [line.strip("|").split("|") for line in result.stdout.splitlines() if not line.startswith("|---")]
    cells = {row[0].strip(): [cell.strip() for cell in row[1:]] for row in rows}
    assert "Row" in cells
    return cells


def worst_value(folder, name, lines):
    write_project(folder, lines)
    config = results_table.load_config(str(folder / "config.toml"), str(folder))
    values = results_table.read_values(str(folder / "run" / "spec" / "values.csv"), config)
    return results_table.worst(config.row_names[name], values[name]).value


# Worst value of a row
@pytest.mark.parametrize("order", [(1180.0, 1290.0), (1290.0, 1180.0)])
def test_max_row_takes_greatest(tmp_path, order):
    print(f"max row with values {order}: expect 1290")
    lines = [f"peak,typical,{value},mV,schematic" for value in order]
    assert worst_value(tmp_path, "peak", lines) == 1290.0


@pytest.mark.parametrize("order", [(61.5, 52.25), (52.25, 61.5)])
def test_min_row_takes_least(tmp_path, order):
    print(f"min row with values {order}: expect 52.25")
    lines = [f"margin,slow_cold,{value},deg,layout" for value in order]
    assert worst_value(tmp_path, "margin", lines) == 52.25


@pytest.mark.parametrize("order", [(1.05, 1.3), (1.3, 1.05), (1.38, 1.1), (1.1, 1.38)])
def test_two_sided_row_takes_nearer_limit(tmp_path, order):
    expected = 1.05 if 1.05 in order else 1.38
    print(f"row between 1.0 and 1.4 V with values {order}: expect {expected}")
    lines = [f"window,typical,{value},V,schematic" for value in order]
    assert worst_value(tmp_path, "window", lines) == expected


# Whole table
def test_corners_in_configuration_order(tmp_path):
    print("values written fast_hot first: columns follow the configuration, worst corner is fast_hot")
    write_project(tmp_path, ["peak,fast_hot,1301.5,mV,configured", "peak,typical,1240,mV,configured",
                             "peak,slow_cold,1222,mV,configured"])
    cells = lines_of(table(tmp_path, "--rows", "peak"))
    assert cells["Row"] == ["Limit", "typical", "slow_cold", "fast_hot", "Worst corner", "Netlist"]
    assert cells["peak"] == ["at most 1320 mV", "1240", "1222", "1302", "fast_hot", "extracted"]


def test_missing_row_reads_not_measured(tmp_path):
    print("margin absent from the file and peak absent at two corners: not measured, never blank")
    write_project(tmp_path, ["peak,typical,1240,mV,schematic", "leakage,fast_hot,0.4,uA,schematic"])
    cells = lines_of(table(tmp_path))
    assert cells["margin"] == ["at least 45 deg"] + ["not measured"] * 5
    assert cells["peak"] == ["at most 1320 mV", "1240", "not measured", "not measured", "typical", "schematic"]
    assert cells["leakage"][1:4] == ["not specified", "not specified", "0.4"]
    assert all(cell for line in cells.values() for cell in line)


def test_bench_restriction(tmp_path):
    print("only the stability bench: one row")
    write_project(tmp_path, ["margin,fast_hot,58,deg,schematic"])
    cells = lines_of(table(tmp_path, "--benches", "stability"))
    assert set(cells) == {"Row", "margin"}


def test_schematic_benches(tmp_path):
    print("a block bench named as schematic reads schematic, the others keep the file's netlist")
    write_project(tmp_path, ["margin,fast_hot,58,deg,configured", "peak,typical,1240,mV,configured"])
    cells = lines_of(table(tmp_path, "--schematic-benches", "stability"))
    assert cells["margin"][-1] == "schematic"
    assert cells["peak"][-1] == "extracted"


def test_header_only_file(tmp_path):
    print("a file with the header alone: every row not measured")
    write_project(tmp_path, [])
    cells = lines_of(table(tmp_path))
    assert all(line[-1] == "not measured" for name, line in cells.items() if name != "Row")


# Files that must fail
@pytest.mark.parametrize("line, words", [
    ("peak,typical,1240,mV", "4 fields"),
    ("peak,typical,1240,mV,schematic,extra", "6 fields"),
    ("peak,typical,high,mV,schematic", "not a number"),
    ("peak,typical,nan,mV,schematic", "not finite"),
    ("peak,typical,1240,V,schematic", "unit"),
    ("peak,nominal,1240,mV,schematic", "corner"),
    ("lost_row,typical,1,mV,schematic", "not in the configuration"),
    ("peak,typical,1240,mV,drawn", "netlist"),
])
def test_garbled_line_fails(tmp_path, line, words):
    print(f"garbled line {line!r}: expect a failure naming '{words}'")
    write_project(tmp_path, ["peak,slow_cold,1200,mV,schematic", line])
    result = table(tmp_path)
    assert result.returncode != 0
    assert "line 3" in result.stderr and words in result.stderr
    assert result.stdout == ""


def test_garbled_header_fails(tmp_path):
    print("header with the columns swapped: expect a failure")
    write_project(tmp_path, ["peak,typical,1240,mV,schematic"], header="where,row,value,unit,netlist\n")
    result = table(tmp_path)
    assert result.returncode != 0 and "first line" in result.stderr


def test_missing_file_fails(tmp_path):
    print("output folder with no values.csv: expect a failure")
    write_project(tmp_path, [])
    (tmp_path / "run" / "spec" / "values.csv").unlink()
    result = table(tmp_path)
    assert result.returncode != 0 and "no such file" in result.stderr
