# Noise integration tests
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import noise  # noqa: E402

BAND = 100e3 - 10.0


def figures(capsys, raw, *extra):
    arguments = [str(CASES / raw), "--netlist", str(CASES / "noise_core.spice"), "--pair-source", "xota_tail"]
    assert noise.main(arguments + list(extra)) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    return printed


# white spectra: 6 and 8 nV in the core, 10 nV from the bench
def test_white_noise_integrates_over_the_band(capsys):
    printed = figures(capsys, "noise_white.txt")
    assert printed["noise_rms_uv"] == pytest.approx(math.sqrt(200e-18 * BAND) * 1e6, rel=1e-4)
    assert printed["core_noise_rms_uv"] == pytest.approx(math.sqrt(100e-18 * BAND) * 1e6, rel=1e-4)
    assert printed["core_density_1k_nv"] == pytest.approx(10.0, rel=1e-4)
    assert printed["core_density_100k_nv"] == pytest.approx(10.0, rel=1e-4)


def test_pair_share_counts_only_the_pair(capsys):
    printed = figures(capsys, "noise_white.txt")
    assert printed["pair_share_pct"] == pytest.approx(36.0, abs=0.01)


def test_a_narrower_band_integrates_less(capsys):
    printed = figures(capsys, "noise_white.txt", "--low", "1000", "--high", "10000")
    assert printed["noise_rms_uv"] == pytest.approx(math.sqrt(200e-18 * 9000) * 1e6, rel=1e-4)


# 1/f spectrum, 1e-12 V^2 at 1 Hz, integrates to 1e-12 ln(1e4)
def test_flicker_noise_integrates_as_a_logarithm(capsys):
    printed = figures(capsys, "noise_flicker.txt")
    assert printed["noise_rms_uv"] == pytest.approx(math.sqrt(1e-12 * math.log(1e4)) * 1e6, rel=1e-4)
    assert printed["core_density_1k_nv"] == pytest.approx(31.623, rel=1e-4)
    assert printed["core_density_100k_nv"] == pytest.approx(3.1623, rel=1e-4)


def test_a_source_under_its_element_is_not_counted_again():
    names, _ = noise.read_raw(CASES / "noise_white.txt")
    assert list(noise.elements(names)) == ["n.xdut.xcore.x1.nsg13_hv_nmos", "n.xdut.xcore.x2.nsg13_hv_pmos",
                                           "rreference"]


def test_elements_short_of_the_total_fail(capsys):
    arguments = [str(CASES / "noise_short_total.txt"), "--netlist", str(CASES / "noise_core.spice"),
                 "--pair-source", "xota_tail"]
    assert noise.main(arguments) == 1
    assert "add up to" in capsys.readouterr().err


@pytest.mark.parametrize("raw", ["noise_truncated.txt", "absent.raw"])
def test_a_missing_or_cut_file_fails(capsys, raw):
    arguments = [str(CASES / raw), "--netlist", str(CASES / "noise_core.spice"), "--pair-source", "xota_tail"]
    assert noise.main(arguments) == 1
    assert capsys.readouterr().err.startswith("noise: ")


def test_a_band_outside_the_sweep_fails(capsys):
    arguments = [str(CASES / "noise_white.txt"), "--netlist", str(CASES / "noise_core.spice"),
                 "--pair-source", "xota_tail", "--high", "1e6"]
    assert noise.main(arguments) == 1
    assert "outside the sweep" in capsys.readouterr().err


def test_a_pair_that_is_not_found_fails(capsys):
    arguments = [str(CASES / "noise_white.txt"), "--netlist", str(CASES / "noise_core.spice"),
                 "--pair-source", "tail"]
    assert noise.main(arguments) == 1
    assert "no device" in capsys.readouterr().err
