# Power-up dip extractor tests
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "powerup.py"

STEP = 10e-9
RAMP = 5e-6
STOP = 20e-6


def supply_wave(moment):
    # Ramp VIN from 0 to 3 V over RAMP
    return 3.0 * min(moment / RAMP, 1.0)


def corners_wave(points):
    # Join (time, level) points with straight lines, holding the last level
    def output(moment):
        if moment <= points[0][0]:
            return points[0][1]
        for (start, low), (stop, high) in zip(points, points[1:]):
            if moment <= stop:
                return low + (high - low) * (moment - start) / (stop - start)
        return points[-1][1]
    return output


def write_trace(path, output, stop=STOP):
    # Write a wrdata-style trace of VIN and VOUT
    count = int(round(stop / STEP)) + 1
    with open(path, "w") as handle:
        handle.write(" time            v(vin)          v(vout)\n")
        for index in range(count):
            moment = index * STEP
            handle.write(f" {moment:.8e}  {supply_wave(moment):.8e}  {output(moment):.8e}\n")
    return path


def run(*paths, expect=1.2):
    command = [sys.executable, str(SCRIPT), *map(str, paths)]
    if expect is not None:
        command += ["--expect", str(expect)]
    return subprocess.run(command, capture_output=True, text=True)


def dips_of(result):
    assert result.returncode == 0, result.stderr
    figures = []
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            continue
        name, _, value = line.partition("=")
        assert name.strip() == "power_up_dip_mv", line
        figures.append(float(value))
    return figures


def dip_of(path):
    figures = dips_of(run(path))
    assert len(figures) == 1
    return figures[0]


# Known shapes
def test_monotonic_edge(tmp_path):
    print("a monotonic edge reads 0 mV")
    def rising(moment):
        return 0.0 if moment < 1e-6 else 1.2 * (1 - math.exp(-(moment - 1e-6) / 0.5e-6))
    assert dip_of(write_trace(tmp_path / "rise.txt", rising)) == 0.0


def test_overshoot_and_collapse(tmp_path):
    print("overshoot to 1.30 V, collapse to 0.10 V, settle at 1.2 V: 1076 mV from the capped peak")
    output = corners_wave([(0, 0), (1e-6, 0), (2e-6, 1.30), (3e-6, 0.10), (5e-6, 1.2)])
    assert dip_of(write_trace(tmp_path / "collapse.txt", output)) == pytest.approx(1076, abs=0.5)


def test_fall_below_band(tmp_path):
    print("rise to 0.8 V, fall to 0.5 V, rise to 1.2 V: 300 mV")
    output = corners_wave([(0, 0), (1e-6, 0), (2e-6, 0.8), (3e-6, 0.5), (5e-6, 1.2)])
    assert dip_of(write_trace(tmp_path / "step.txt", output)) == pytest.approx(300, abs=0.5)


def test_bump_below_threshold(tmp_path):
    print("a bump to 0.25 V and back before the rise reads 0 mV")
    output = corners_wave([(0, 0), (1e-6, 0.25), (2e-6, 0), (3e-6, 0), (5e-6, 1.2)])
    assert dip_of(write_trace(tmp_path / "bump.txt", output)) == 0.0


@pytest.mark.parametrize("first, second", [(0.1, 0.04), (0.04, 0.1)])
def test_two_dips(tmp_path, first, second):
    print(f"dips of {first * 1e3:.0f} mV then {second * 1e3:.0f} mV: the larger one reads")
    output = corners_wave([(0, 0), (1e-6, 1.0), (1.5e-6, 1.0 - first), (2.5e-6, 1.1), (3e-6, 1.1 - second),
                           (4e-6, 1.2)])
    assert dip_of(write_trace(tmp_path / "two.txt", output)) == pytest.approx(100, abs=0.5)


def test_deepest_point_reported(tmp_path):
    print("the deepest point's time and VIN are printed as comments")
    output = corners_wave([(0, 0), (1e-6, 0), (2e-6, 0.8), (3e-6, 0.5), (5e-6, 1.2)])
    result = run(write_trace(tmp_path / "step.txt", output))
    comments = [line for line in result.stdout.splitlines() if line.startswith("#")]
    assert any("3.0000 us" in line for line in comments), result.stdout
    assert any("1.8000 V" in line for line in comments), result.stdout


def test_one_figure_per_trace(tmp_path):
    print("three traces give three figures, in order")
    flat = write_trace(tmp_path / "flat.txt", corners_wave([(0, 0), (2e-6, 1.2)]))
    step = write_trace(tmp_path / "step.txt", corners_wave([(0, 0), (2e-6, 0.8), (3e-6, 0.5), (5e-6, 1.2)]))
    assert dips_of(run(flat, step, flat)) == [0.0, pytest.approx(300, abs=0.5), 0.0]


# Bad inputs
def refused(result, words):
    return result.returncode != 0 and words in result.stderr and "power_up_dip_mv" not in result.stdout


def test_missing_trace(tmp_path):
    print("a missing trace is refused")
    assert refused(run(tmp_path / "absent.txt"), "cannot read")


def test_garbled_line():
    print("a trace with a garbled line is refused")
    assert refused(run(CASES / "garbled_power_up.txt"), "not a number")


def test_missing_column(tmp_path):
    print("a trace without the VIN column is refused")
    path = tmp_path / "column.txt"
    path.write_text(" time v(vout)\n" + "".join(f" {index * 1e-8} 0\n" for index in range(20)))
    assert refused(run(path), "no column")


def test_never_settles(tmp_path):
    print("an output still ramping at the end is refused")
    path = write_trace(tmp_path / "ramp.txt", lambda moment: 0.065e6 * moment)
    assert refused(run(path), "never settles")


def test_never_reaches_threshold(tmp_path):
    print("an output that stays below 0.3 V is refused")
    path = write_trace(tmp_path / "dead.txt", corners_wave([(0, 0), (2e-6, 0.2)]))
    assert refused(run(path, expect=0.2), "never reaches")


def test_away_from_expected_level(tmp_path):
    print("an output settling at 0.9 V is refused against 1.2 V")
    path = write_trace(tmp_path / "low.txt", corners_wave([(0, 0), (2e-6, 0.9)]))
    assert refused(run(path), "not within")


def test_one_bad_trace_voids_all(tmp_path):
    print("one missing trace among good ones leaves no figure")
    good = write_trace(tmp_path / "good.txt", corners_wave([(0, 0), (2e-6, 1.2)]))
    assert refused(run(good, tmp_path / "absent.txt", good), "cannot read")


def test_expect_is_required(tmp_path):
    print("a run without --expect is refused")
    result = run(write_trace(tmp_path / "rise.txt", corners_wave([(0, 0), (2e-6, 1.2)])), expect=None)
    assert result.returncode != 0 and result.stdout == ""


def test_relative_to_signoff_dir(tmp_path):
    print("a relative trace is taken in $SIGNOFF_DIR")
    write_trace(tmp_path / "ramp_5u.txt", corners_wave([(0, 0), (2e-6, 0.8), (3e-6, 0.5), (5e-6, 1.2)]))
    result = subprocess.run([sys.executable, str(SCRIPT), "ramp_5u.txt", "--expect", "1.2"], capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert dips_of(result) == [pytest.approx(300, abs=0.5)]
