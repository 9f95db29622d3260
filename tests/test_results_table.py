# Result table tests
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CROSSINGS = ROOT / "tests" / "cases" / "crossings"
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
    config = results_table.read_config(str(folder / "config.toml"), str(folder))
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


def test_missing_column_fails(tmp_path):
    print("values.csv without its netlist column: expect a failure")
    write_project(tmp_path, ["peak,typical,1240,mV"], header="row,where,value,unit\n")
    result = table(tmp_path)
    assert result.returncode != 0 and "first line" in result.stderr
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    print("output folder with no values.csv: expect a failure")
    write_project(tmp_path, [])
    (tmp_path / "run" / "spec" / "values.csv").unlink()
    result = table(tmp_path)
    assert result.returncode != 0 and "no such file" in result.stderr


# Crossings table
def crossings(folder, benches="ota_block wake regulation"):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "results_table.py"), "--config", "crossings.toml",
                           "--crossings", "slow_hot fast_cold", "--benches", benches,
                           "--schematic-benches", "bias_block ota_block", str(folder)],
                          cwd=CROSSINGS, capture_output=True, text=True)


def copied_runs(tmp_path):
    return Path(shutil.copytree(CROSSINGS / "runs", tmp_path / "runs"))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def drop_last_line(path):
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))


def append(path, line):
    with open(path, "a") as handle:
        handle.write(line + "\n")


def crossing_cells(text):
    # Read the list-table back into cells keyed by bench and row name
    lines = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            lines.append([line[7:]])
        elif line.startswith("     - "):
            lines[-1].append(line[7:])
    return {(line[0], line[1].split(" (")[0]): line[2:] for line in lines}


def test_crossings_known_answer():
    print("six runs, one with a missed row: exit 0 and the cells of each row")
    result = crossings("runs")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith(".. Generated by tools/results_table.py --crossings ")
    assert "All 6 runs simulated." in result.stdout
    assert "Netlists simulated: extracted (regulation), extracted (wake), schematic (ota_block)." in result.stdout
    cells = crossing_cells(result.stdout)
    assert cells["Bench", "Row"][0].startswith("slow_hot (ss, 2.7 V, 105 C, passives bcs)")
    assert cells["ota_block", "run"] == ["every row met, schematic netlist"] * 2
    assert cells["wake", "wake_up"] == ["met, 1.621 us", "met, 1.006 us"]
    assert cells["wake", "wake_up_target"] == ["missed, 1.621 us", "met, 1.006 us"]
    assert cells["regulation", "run"] == ["row output_error missed, extracted netlist",
                                          "every row met, extracted netlist"]
    assert cells["regulation", "output_error"][0] == "missed, 41.33 mV, 3sigma of 30 samples, worst of 2"
    assert cells["quiescent", "quiescent"] == ["not run at the crossings"] * 2


def test_crossings_worst_in_both_orders():
    print("worse FAST state second at slow_hot and first at fast_cold: both picked")
    cells = crossing_cells(crossings("runs").stdout)
    assert cells["ota_block", "ota_block_gain"] == ["met, 44.78 dB, fast=1, worst of 2",
                                                    "met, 43.91 dB, fast=0, worst of 2"]
    assert cells["ota_block", "ota_block_headroom"] == ["met, 29.93 mV, fast=1, worst of 2",
                                                        "met, 20.48 mV, fast=0, worst of 2"]


def test_crossings_failed_run_exits_nonzero():
    print("bias_block did not simulate at fast_cold: marked FAILED and a non-zero exit")
    result = crossings("runs", "bias_block ota_block wake regulation")
    assert result.returncode != 0
    assert "1 of 8 runs failed to simulate." in result.stdout
    cells = crossing_cells(result.stdout)
    assert cells["bias_block", "run"][1].startswith("FAILED to simulate: row bias_block_startup not measured (exit 1")
    assert cells["bias_block", "bias_block_startup"] == ["met, 0.05213 us", "FAILED, not measured"]
    assert "bias_block at fast_cold failed" in result.stderr


BROKEN_RUNS = [
    ("missing table.md", lambda runs: (runs / "wake.fast_cold/spec/table.md").unlink(), "no such file"),
    ("missing values.csv", lambda runs: (runs / "ota_block.slow_hot/spec/values.csv").unlink(), "no such file"),
    ("missing exit code", lambda runs: (runs / "regulation.fast_cold.rc").unlink(), "no exit code"),
    ("empty table.md", lambda runs: (runs / "wake.slow_hot/spec/table.md").write_text(""), "first line"),
    ("values.csv without netlist", lambda runs: (runs / "wake.slow_hot/spec/values.csv").write_text(
        "row,where,value,unit\nwake_up,slow_hot,1.6212,us\nwake_up_target,slow_hot,1.6212,us\n"), "first line"),
    ("table.md without Where", lambda runs: edit(runs / "wake.slow_hot/spec/table.md", " Where |", ""), "first line"),
    ("garbled table.md line", lambda runs: append(runs / "wake.slow_hot/spec/table.md", "| Enable | at most 3 | 1.6 |"),
     "3 cells, not 8"),
    ("garbled values.csv line",
     lambda runs: append(runs / "wake.slow_hot/spec/values.csv", "wake_up,slow_hot,fast,us,configured"),
     "not a number"),
    ("unknown row in values.csv",
     lambda runs: append(runs / "wake.slow_hot/spec/values.csv", "sleep,slow_hot,1,us,configured"),
     "row 'sleep' is not in the configuration"),
    ("unknown row in table.md", lambda runs: append(runs / "wake.slow_hot/spec/table.md",
                                                     "| Sleep | at most 3 | 1 | us | slow_hot | 1 | 1 | met |"),
     "no single row of the configuration reads 'Sleep'"),
    ("unknown status", lambda runs: edit(runs / "regulation.fast_cold/spec/table.md", "| met |", "| passed |"),
     "unknown status 'passed'"),
    ("row left out of table.md", lambda runs: drop_last_line(runs / "wake.fast_cold/spec/table.md"),
     "row wake_up_target is missing from table.md"),
    ("exit 1 with every row met", lambda runs: (runs / "wake.fast_cold.rc").write_text("1\n"),
     "exit 1 with every row met"),
    ("exit 0 with a missed row", lambda runs: (runs / "regulation.slow_hot.rc").write_text("0\n"),
     "exit 0 with row output_error missed"),
    ("value at another corner",
     lambda runs: edit(runs / "wake.fast_cold/spec/values.csv", "wake_up,fast_cold", "wake_up,typical"),
     "has values at typical, not at fast_cold"),
]


@pytest.mark.parametrize("name, change, words", BROKEN_RUNS, ids=[case[0] for case in BROKEN_RUNS])
def test_crossings_broken_run_fails(tmp_path, name, change, words):
    print(f"{name}: expect the run marked FAILED, naming '{words}', and a non-zero exit")
    runs = copied_runs(tmp_path)
    change(runs)
    result = crossings(runs)
    assert result.returncode != 0
    assert "FAILED to simulate" in result.stdout and words in result.stderr


def test_crossings_missing_date_fails(tmp_path):
    print("no date of the runs: expect a failure and no page")
    runs = copied_runs(tmp_path)
    (runs / "date").unlink()
    result = crossings(runs)
    assert result.returncode != 0 and "no date of the runs" in result.stderr
    assert result.stdout == ""


def test_crossings_unknown_bench_fails(tmp_path):
    print("a bench that no row of the configuration names: expect a failure")
    result = crossings("runs", "ota_block sleep")
    assert result.returncode != 0 and "no row of bench sleep" in result.stderr
