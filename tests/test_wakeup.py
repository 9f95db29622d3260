# Wake-up extractor tests
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import wakeup  # noqa: E402

STEP = 5e-9
EDGE = 1e-6
TAU = 0.3e-6
FINAL = 1.2


def enable_wave(moment):
    # Raise EN from 0 to 3 V at EDGE with a 10 ns edge
    return 3.0 * min(max((moment - EDGE) / 10e-9, 0.0), 1.0)


def write_trace(path, output, enable=enable_wave, stop=6e-6):
    # Write a wrdata-style trace of EN and VOUT
    count = int(round(stop / STEP)) + 1
    with open(path, "w") as handle:
        handle.write(" time            v(en)           v(vout)\n")
        for index in range(count):
            moment = index * STEP
            handle.write(f" {moment:.8e}  {enable(moment):.8e}  {output(moment):.8e}\n")
    return path


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "wakeup.py"), str(path)],
                          capture_output=True, text=True)


def seconds_of(result):
    assert result.returncode == 0, result.stderr
    name, _, value = result.stdout.strip().partition("=")
    assert name.strip() == "t_wake_us"
    return float(value) * 1e-6


def rising(moment):
    return 0.0 if moment < EDGE + 5e-9 else FINAL * (1 - math.exp(-(moment - EDGE - 5e-9) / TAU))


# Known exponential edges
def test_rising_exponential(tmp_path):
    print("rising edge: expect tau ln 50")
    found = seconds_of(run(write_trace(tmp_path / "rise.txt", rising)))
    assert found == pytest.approx(TAU * math.log(50), rel=0.01)


def test_falling_exponential(tmp_path):
    print("falling edge from twice the final value: same answer")
    def falling(moment):
        return 2 * FINAL if moment < EDGE + 5e-9 else FINAL * (1 + math.exp(-(moment - EDGE - 5e-9) / TAU))
    found = seconds_of(run(write_trace(tmp_path / "fall.txt", falling)))
    assert found == pytest.approx(TAU * math.log(50), rel=0.01)


def test_slower_edge_doubles(tmp_path):
    print("twice the time constant gives twice the time")
    def slow(moment):
        return 0.0 if moment < EDGE + 5e-9 else FINAL * (1 - math.exp(-(moment - EDGE - 5e-9) / (2 * TAU)))
    found = seconds_of(run(write_trace(tmp_path / "slow.txt", slow, stop=8e-6)))
    assert found == pytest.approx(2 * TAU * math.log(50), rel=0.01)


def test_counts_from_rising_enable_only(tmp_path):
    print("a falling EN edge before the rising one is not the start")
    def enable(moment):
        if moment < 0.5e-6:
            return 3.0
        if moment < EDGE:
            return 0.0
        return min((moment - EDGE) / 10e-9, 1.0) * 3.0
    found = seconds_of(run(write_trace(tmp_path / "en.txt", rising, enable=enable)))
    assert found == pytest.approx(TAU * math.log(50), rel=0.01)


# Two excursions, in both orders
@pytest.mark.parametrize("first, second", [(0.3, 0.05), (0.05, 0.3)])
def test_last_excursion_wins(tmp_path, first, second):
    print(f"excursions of {first} V then {second} V: the later one sets the time")
    def output(moment):
        value = rising(moment)
        if 2.5e-6 <= moment < 2.6e-6:
            value -= first
        if 3.5e-6 <= moment < 3.6e-6:
            value -= second
        return value
    found = seconds_of(run(write_trace(tmp_path / "two.txt", output)))
    assert found == pytest.approx(3.6e-6 - (EDGE + 5e-9), abs=2 * STEP)


# Bad inputs
def test_never_settles(tmp_path):
    print("an output still ramping at the end is refused")
    result = run(write_trace(tmp_path / "ramp.txt", lambda moment: 0.3e6 * moment))
    assert result.returncode != 0 and "never settles" in result.stderr and result.stdout == ""


def test_missing_trace(tmp_path):
    print("a missing trace is refused")
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0 and "cannot read" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("name, words", [("garbled_trace.txt", "not a number"), ("truncated_trace.txt", "fields")])
def test_garbled_trace(name, words):
    print(f"{name} is refused")
    result = run(CASES / name)
    assert result.returncode != 0 and words in result.stderr and result.stdout == ""


def test_missing_column(tmp_path):
    print("a trace without the output column is refused")
    path = tmp_path / "column.txt"
    path.write_text(" time v(en)\n" + "".join(f" {index * 1e-8} 0\n" for index in range(20)))
    result = run(path)
    assert result.returncode != 0 and "no column" in result.stderr


def test_no_enable_edge(tmp_path):
    print("an enable that never rises is refused")
    result = run(write_trace(tmp_path / "flat.txt", rising, enable=lambda moment: 0.0))
    assert result.returncode != 0 and "enable" in result.stderr


# Settled level against the expected rail
def run_expecting(path, level):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "wakeup.py"), str(path), "--expect", str(level)],
                          capture_output=True, text=True)


def test_expected_level_met(tmp_path):
    print("an output settling at 1.2 V passes a 1.2 V expectation")
    found = seconds_of(run_expecting(write_trace(tmp_path / "rise.txt", rising), 1.2))
    assert found == pytest.approx(TAU * math.log(50), rel=0.01)


@pytest.mark.parametrize("final", [0.005, 0.6, 2.4])
def test_output_away_from_expected_level(tmp_path, final):
    print(f"an output settling at {final} V is refused against 1.2 V")
    def output(moment):
        return 0.0 if moment < EDGE + 5e-9 else final * (1 - math.exp(-(moment - EDGE - 5e-9) / TAU))
    result = run_expecting(write_trace(tmp_path / "dead.txt", output), 1.2)
    assert result.returncode != 0 and "not within" in result.stderr and result.stdout == ""
