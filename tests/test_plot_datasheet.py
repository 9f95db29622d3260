# Datasheet plot tests
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from matplotlib import image

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "plot_datasheet.py"
sys.path.insert(0, str(ROOT / "tools"))
import plot_datasheet  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot", "fast_cold"]
FIGURES = ["wake", "fast_wake", "model_wake", "loop", "fast_loop", "psrr", "loadstep", "mode_change", "power_up"]


def write_trace(path, names, rows):
    # Write a wrdata-style trace with its column names first
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(f"{name:<16}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + "  ".join(f"{value: .10e}" for value in row) + "\n")
    return path


def times(stop, count):
    return [stop * index / (count - 1) for index in range(count)]


def settle(moment, start, tau, final=1.2):
    return 0.0 if moment < start else final * (1 - math.exp(-(moment - start) / tau))


def wake_rows(tau):
    return [(moment, 3.0 if moment >= 2e-6 else 0.0, settle(moment, 2.1e-6, tau)) for moment in times(10e-6, 501)]


def loop_rows(crossing):
    frequencies = [10 ** (2 + 7 * index / 99) for index in range(100)]
    return [(frequency, 20 * math.log10(crossing / frequency), -90 - math.degrees(math.atan(frequency / 5e6)))
            for frequency in frequencies]


def make_run(root, schematic=False):
    # Lay out a small run folder with every trace that the figures read
    spec = root / "spec"
    for corner in CORNERS:
        write_trace(spec / "wake" / corner / "wake.txt", ["time", "v(en)", "v(vout)"], wake_rows(0.3e-6))
        write_trace(spec / "wake" / f"{corner}_fast_1_load_240" / "wake.txt", ["time", "v(en)", "v(vout)"],
                    wake_rows(0.15e-6))
        write_trace(spec / "psrr" / corner / "psrr.txt", ["frequency", "rejection"],
                    [(10 ** (index / 10), 90 - 2 * index) for index in range(40)])
        write_trace(spec / "psrr" / f"{corner}_fast_1_load_0.005" / "psrr.txt", ["frequency", "rejection"],
                    [(10 ** (index / 10), 80 - 2 * index) for index in range(40)])
        write_trace(spec / "loadstep" / corner / "loadstep.txt", ["time", "v(vout)", "load_ma"],
                    [(moment, 1.2 - (0.02 if 8e-6 <= moment < 16e-6 else 0.0),
                      1.0 if 8e-6 <= moment < 16e-6 else 0.1) for moment in times(24e-6, 481)])
        write_trace(spec / "loadstep" / f"{corner}_fast_1_heavy_0.0099_light_0.0009" / "loadstep.txt",
                    ["time", "v(vout)", "load_ma"], [(moment, 1.2, 1.0) for moment in times(24e-6, 50)])
        write_trace(spec / "mode_change" / corner / "mode_change.txt", ["time", "v(fast)", "v(vout)"],
                    [(moment, 3.0 if 5e-6 <= moment < 10e-6 else 0.0, settle(moment, 0.5e-6, 0.3e-6))
                     for moment in times(40e-6, 801)])
    for load, crossing in [("0.0001", 2e6), ("0.0003", 3e6), ("0.001", 5e6), ("0.002", 7e6)]:
        write_trace(spec / "stability" / "typical" / f"loop_{load}.txt", ["frequency", "loop_db", "loop_phase"],
                    loop_rows(crossing))
    for load, crossing in [("0.0001", 2e6), ("0.001", 5e6), ("0.01", 1e7)]:
        write_trace(spec / "stability" / "typical_fast_1" / f"loop_{load}.txt", ["frequency", "loop_db", "loop_phase"],
                    loop_rows(crossing))
    for name, tau in [("transistor", 0.3e-6), ("icarus", 0.31e-6), ("verilator", 0.31e-6)]:
        write_trace(spec / "model" / "typical" / f"{name}_wake.txt", ["time", "v(en)", "v(vout)"], wake_rows(tau))
    for corner in ["typical", "fast_hot"]:
        for ramp, stop in [("0u5", 0.5e-6), ("5u", 5e-6), ("200u", 200e-6)]:
            write_trace(spec / "powerup" / corner / f"powerup_{ramp}.txt", ["time", "v(vin)", "v(vout)"],
                        [(moment, 3.0 * moment / stop, min(max(3.0 * moment / stop - 1.5, 0.0), 1.2))
                         for moment in times(stop, 101)])
    netlists = root / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    (netlists / ("rapldo_core.schematic.spice" if schematic else "rapldo_core.spice")).write_text("* core\n")
    return root


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# Folder selection
def test_parameter_folder_is_not_a_corner(tmp_path):
    print("wake/typical_fast_1_load_240 beside wake/typical: only typical is a corner")
    run_folder = make_run(tmp_path / "run")
    corners = plot_datasheet.find_corners([str(run_folder)], "wake", ["typical"])
    assert [corner for corner, _ in corners] == CORNERS
    assert all(Path(path).name in CORNERS for _, path in corners)


def test_parameter_run_found_by_value(tmp_path):
    print("loadstep at typical fast=1 light=0.9e-3 heavy=9.9e-3, in any order and spelling")
    run_folder = make_run(tmp_path / "run")
    path = plot_datasheet.find_run([str(run_folder)], "loadstep", "typical",
                                   {"fast": 1, "light": 0.9e-3, "heavy": 9.9e-3})
    assert Path(path).name == "typical_fast_1_heavy_0.0099_light_0.0009"


def test_missing_parameter_run_fails(tmp_path):
    print("wake at typical fast=1 load=120 was never run")
    run_folder = make_run(tmp_path / "run")
    with pytest.raises(plot_datasheet.PlotError, match="no wake run at typical fast=1 load=120"):
        plot_datasheet.find_run([str(run_folder)], "wake", "typical", {"fast": 1, "load": 120})


def test_subset_of_parameters_is_not_taken(tmp_path):
    print("stability at typical fast=1 does not pick a run with more parameters")
    run_folder = make_run(tmp_path / "run")
    stability = run_folder / "spec" / "stability"
    (stability / "typical_fast_1").rename(stability / "typical_fast_1_load_0.01")
    with pytest.raises(plot_datasheet.PlotError, match="no stability run at typical fast=1"):
        plot_datasheet.find_run([str(run_folder)], "stability", "typical", {"fast": 1})


@pytest.mark.parametrize("name", ["typical_old", "nominal", "typical_fast", "typical_fast_1_load"])
def test_unknown_folder_fails(tmp_path, name):
    print(f"wake/{name} is no corner and no parameter run")
    run_folder = make_run(tmp_path / "run")
    (run_folder / "spec" / "wake" / name).mkdir()
    with pytest.raises(plot_datasheet.PlotError, match="neither a known corner"):
        plot_datasheet.find_corners([str(run_folder)], "wake", ["typical"])


def test_corner_with_a_longer_name(tmp_path):
    print("fast_hot_low is a corner of its own, fast_hot_fast_1 a parameter run of fast_hot")
    corners = {"fast_hot", "fast_hot_low"}
    assert plot_datasheet.readings("fast_hot_low", corners) == [("fast_hot_low", {})]
    assert plot_datasheet.readings("fast_hot_fast_1", corners) == [("fast_hot", {"fast": "1"})]


def test_run_in_two_folders_fails(tmp_path):
    print("stability at typical fast=1 in two run folders")
    first, second = make_run(tmp_path / "first"), make_run(tmp_path / "second")
    with pytest.raises(plot_datasheet.PlotError, match="is in two runs"):
        plot_datasheet.find_run([str(first), str(second)], "stability", "typical", {"fast": 1})


def test_corners_come_from_the_configurations():
    print("the crossing corners count as corners")
    names = plot_datasheet.corner_names()
    assert set(CORNERS) <= names
    assert "fast_hot_low" in names


# Titles
@pytest.mark.parametrize("schematic, words", [(False, "extracted core"), (True, "schematic core")])
def test_title_names_the_view(tmp_path, schematic, words):
    print(f"a run with the {words} netlist says so in its titles")
    run_folder = make_run(tmp_path / "run", schematic)
    _, heading = plot_datasheet.load_fast_loop([str(run_folder)])
    assert heading == f"stability bench with FAST high, typical corner, {words}"


# Whole script
def test_every_figure_is_drawn(tmp_path):
    print("all nine figures from a small run folder")
    run_folder = make_run(tmp_path / "run")
    result = run(run_folder, "--out", tmp_path / "plots")
    assert result.returncode == 0, result.stderr
    assert "reading" in result.stdout and "typical_fast_1_load_240" in result.stdout
    for name in FIGURES:
        picture = image.imread(str(tmp_path / "plots" / f"datasheet_{name}.png"))
        assert picture.shape[:2] == (350, 650)


def test_skipped_figure_is_not_read(tmp_path):
    print("--skip power_up with no powerup bench")
    run_folder = make_run(tmp_path / "run")
    shutil.rmtree(run_folder / "spec" / "powerup")
    result = run(run_folder, "--out", tmp_path / "plots", "--skip", "power_up")
    assert result.returncode == 0, result.stderr
    assert not (tmp_path / "plots" / "datasheet_power_up.png").exists()


def test_missing_run_stops_before_drawing(tmp_path):
    print("no wake run at slow_cold fast=1 load=240: exit non-zero, nothing drawn")
    run_folder = make_run(tmp_path / "run")
    shutil.rmtree(run_folder / "spec" / "wake" / "slow_cold_fast_1_load_240")
    result = run(run_folder, "--out", tmp_path / "plots")
    assert result.returncode != 0
    assert "no wake run at slow_cold fast=1 load=240" in result.stderr
    assert not (tmp_path / "plots").exists()


def test_garbled_trace_fails(tmp_path):
    print("a garbled wake trace of the fast range: exit non-zero with its line")
    run_folder = make_run(tmp_path / "run")
    shutil.copy(CASES / "garbled_trace.txt", run_folder / "spec" / "wake" / "typical_fast_1_load_240" / "wake.txt")
    result = run(run_folder, "--out", tmp_path / "plots")
    assert result.returncode != 0
    assert "typical_fast_1_load_240/wake.txt line 4: not a number" in result.stderr


def test_missing_loop_trace_fails(tmp_path):
    print("no loop_0.01.txt at typical fast=1: exit non-zero naming it")
    run_folder = make_run(tmp_path / "run")
    (run_folder / "spec" / "stability" / "typical_fast_1" / "loop_0.01.txt").unlink()
    result = run(run_folder, "--out", tmp_path / "plots")
    assert result.returncode != 0
    assert "loop_0.01.txt" in result.stderr
