# Model bench helpers
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import model_bench  # noqa: E402

CORE = """* core
.subckt rapldo_core VIN VSS EN FAST VREF FB VOUT
X1 VOUT gate VIN VIN sg13_hv_pmos w=10u l=0.5u
X2 gate nbias VSS VSS sg13_hv_nmos w=10u l=1u
X3 ready ready VSS VSS sg13_hv_nmos w=1u l=1u
.ends rapldo_core
"""

TOP = """* top
.subckt rapldo VIN VSS EN FAST VREF FB VOUT
xcore VIN VSS EN FAST VREF FB VOUT rapldo_core
xcout1 VOUT VSS cap_cmim w=182.6u l=182.6u
.ends rapldo
"""


# worst error of two simulators
@pytest.mark.parametrize("times", [[1.1, 1.3], [1.3, 1.1]])
def test_worst_error_takes_the_larger_in_either_order(times):
    print(f"model times {times} against 1.0")
    assert model_bench.worst_error(times, 1.0) == pytest.approx(30.0)


def test_worst_error_counts_a_fast_model():
    # A model at half the transistors' time is 50% off, not -50%
    assert model_bench.worst_error([0.5], 1.0) == pytest.approx(50.0)
    assert model_bench.worst_error([2.0], 1.0) == pytest.approx(100.0)


@pytest.mark.parametrize("transistor, times", [(0.0, [1.0]), (-1.0, [1.0]), (1.0, [])])
def test_worst_error_refuses_nonsense(transistor, times):
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_error(times, transistor)


# figures from an ngspice log
def test_parse_figures_reads_values():
    log = "Circuit: x\ni_tail = 1.88e-05\nnoise line\ngm_ota = 9.979e-05\n"
    figures = model_bench.parse_figures(log, ["i_tail", "gm_ota"])
    assert figures == {"i_tail": 1.88e-05, "gm_ota": 9.979e-05}


@pytest.mark.parametrize("log", ["i_tail = 1e-5\n", "i_tail = 1e-5\ngm_ota = abc\n", "i_tail = 1e-5\ngm_ota = nan\n", ""])
def test_parse_figures_refuses_missing_or_garbled(log):
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_figures(log, ["i_tail", "gm_ota"])


# opened subcircuits
def test_open_subckt_brings_nets_out():
    opened = model_bench.open_subckt(CORE, "rapldo_core", "rapldo_core_open", ["gate", "nbias", "ready"])
    head = opened.splitlines()[0].split()
    assert head == [".subckt", "rapldo_core_open", "VIN", "VSS", "EN", "FAST", "VREF", "FB", "VOUT", "gate", "nbias",
                    "ready"]
    assert "X2 gate nbias VSS VSS" in opened


def test_open_subckt_refuses_an_absent_net():
    with pytest.raises(model_bench.BenchError, match="no net kick"):
        model_bench.open_subckt(CORE, "rapldo_core", "rapldo_core_open", ["gate", "kick"])


def test_open_subckt_refuses_an_absent_cell():
    with pytest.raises(model_bench.BenchError, match="expected one subcircuit"):
        model_bench.open_subckt(CORE, "nokit_core", "open", ["gate"])


def test_open_subckt_points_the_instance_at_the_opened_child():
    opened = model_bench.open_subckt(TOP, "rapldo", "rapldo_open", ["gate"],
                                     instance=("xcore", "rapldo_core", "rapldo_core_open"))
    assert "xcore VIN VSS EN FAST VREF FB VOUT gate rapldo_core_open" in opened
    assert opened.splitlines()[0].split()[-1] == "gate"


def test_open_subckt_refuses_a_missing_instance():
    with pytest.raises(model_bench.BenchError, match="no instance xother"):
        model_bench.open_subckt(TOP, "rapldo", "rapldo_open", ["gate"],
                                instance=("xother", "rapldo_core", "rapldo_core_open"))


# deck flattening
def test_flatten_writes_includes_in_place():
    lines = model_bench.flatten("bench/wake.spice")
    assert lines[0].startswith("rapldo wake-up")
    assert not any(line.lower().startswith(".include bench/") for line in lines)
    assert any(line.startswith("xdut ") for line in lines)


def test_flatten_refuses_a_missing_file():
    with pytest.raises(model_bench.BenchError, match="cannot read"):
        model_bench.flatten("bench/absent.spice")


# FAST tie
@pytest.mark.parametrize("fast, rail", [(True, "vin"), (False, "0"), (1, "vin"), (0, "0")])
def test_fast_tie_goes_to_the_rail_through_1k(fast, rail):
    assert model_bench.fast_tie(fast).split() == ["rfast", "fast", rail, "1k"]


# .param settings in a deck
def test_set_params_replaces_one_of_several():
    lines = ["* deck", ".param light=0 heavy=0.9m", ".param load=1.2k", "rload vout 0 {load}"]
    found = model_bench.set_params(lines, {"heavy": "5m", "load": 240})
    print("\n".join(found))
    assert found == ["* deck", ".param light=0 heavy=5m", ".param load=240", "rload vout 0 {load}"]


def test_set_params_keeps_expressions_in_braces():
    found = model_bench.set_params([".PARAM fast = 0 swing={0.7*vdd}"], {"fast": 1})
    assert found == [".param fast=1 swing={0.7*vdd}"]


@pytest.mark.parametrize("lines", [["rload vout 0 {load}"], [".param load=1k", ".param load=2k"]])
def test_set_params_refuses_a_name_not_set_once(lines):
    with pytest.raises(model_bench.BenchError, match="load"):
        model_bench.set_params(lines, {"load": 240})


def test_wake_deck_takes_fast_and_load():
    lines = model_bench.set_params(model_bench.flatten("bench/wake.spice"), {"fast": 1, "load": 240})
    assert ".param fast=1" in lines
    assert ".param load=240" in lines


def test_wake_runs_load_the_output_with_1_5_01_and_2_ma():
    loads = {name: 1.2 / load for name, (fast, load) in model_bench.WAKE_RUNS.items()}
    assert loads == {"wake": pytest.approx(1e-3), "wake_fast": pytest.approx(5e-3),
                     "wake_100ua": pytest.approx(0.1e-3), "wake_2ma": pytest.approx(2e-3)}
    assert [fast for fast, load in model_bench.WAKE_RUNS.values()] == [0, 1, 0, 0]


# reverse path through the pass device
def test_diode_pair_gives_back_the_exponential():
    saturation, nvt = 1e-6, 0.08
    currents = [saturation * math.exp(volts / nvt) for volts in model_bench.DIODE_VOLTS]
    found = model_bench.diode_pair(*currents)
    print(f"found {found[0]:.6g} A, {found[1] * 1e3:.4f} mV")
    assert found == (pytest.approx(saturation), pytest.approx(nvt))


@pytest.mark.parametrize("currents", [(0.0, 1e-3), (1e-3, 1e-3), (2e-3, 1e-3)])
def test_diode_pair_refuses_currents_that_do_not_rise(currents):
    with pytest.raises(model_bench.BenchError, match="do not rise"):
        model_bench.diode_pair(*currents)


# parameter file text
def test_parameter_text_is_the_same_for_the_same_values():
    values = {"t_bias": 1.7944e-07, "c_out": 2.008e-10}
    text = model_bench.parameter_text("typical", values)
    print(text)
    assert text == model_bench.parameter_text("typical", dict(values))
    assert text.splitlines()[0].startswith("# Generated by tools/model_bench.py")
    assert text.splitlines()[1:] == ["t_bias 1.794400000e-07", "c_out 2.008000000e-10"]
    assert "/" not in text.splitlines()[0].replace("tools/model_bench.py", "")


# Miller branch from its current at 1 MHz
def branch_figures(resistance, capacitance):
    current = 1 / complex(resistance, -1 / (2 * math.pi * 1e6 * capacitance))
    return {"branch_real_1meg": current.real, "branch_imag_1meg": current.imag}


@pytest.mark.parametrize("resistance", [9.2e3, 4.2e3, 0.0])
def test_miller_branch_gives_back_r_and_c(resistance):
    capacitance, found = model_bench.miller_branch(branch_figures(resistance, 5.7e-12))
    print(f"{resistance:g} Ohm: {found:.6g} Ohm, {capacitance:.6g} F")
    assert capacitance == pytest.approx(5.7e-12)
    assert found == pytest.approx(resistance, abs=1e-6)


def test_miller_branch_refuses_no_current():
    with pytest.raises(model_bench.BenchError, match="no current"):
        model_bench.miller_branch({"branch_real_1meg": 0.0, "branch_imag_1meg": 0.0})


def test_miller_branch_refuses_an_inductive_branch():
    current = 1 / complex(1e3, 2 * math.pi * 1e6 * 1e-6)
    with pytest.raises(model_bench.BenchError, match="not capacitive"):
        model_bench.miller_branch({"branch_real_1meg": current.real, "branch_imag_1meg": current.imag})


# committed parameter file against a fresh one
def test_changed_lines_counts_nothing_for_the_same_text(tmp_path):
    text = model_bench.parameter_text("typical", {"t_bias": 1.8e-7, "i_tail": 1.9e-5})
    committed = tmp_path / "typical.txt"
    committed.write_text(text)
    assert model_bench.changed_lines(committed, text) == 0


def test_changed_lines_counts_a_changed_value_and_a_missing_line(tmp_path):
    committed = tmp_path / "typical.txt"
    committed.write_text(model_bench.parameter_text("typical", {"t_bias": 1.8e-7, "i_tail": 1.9e-5}))
    changed = model_bench.parameter_text("typical", {"t_bias": 1.8e-7, "i_tail": 2.0e-5})
    assert model_bench.changed_lines(committed, changed) == 1
    longer = model_bench.parameter_text("typical", {"t_bias": 1.8e-7, "i_tail": 1.9e-5, "gm_ota": 1.3e-4})
    assert model_bench.changed_lines(committed, longer) == 1


def test_changed_lines_refuses_a_missing_committed_file(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.changed_lines(tmp_path / "absent.txt", "t_bias 1\n")
