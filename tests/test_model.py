# Real-number model tests
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "model"
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402
import wakeup  # noqa: E402

STEP = 10e-12
SIMULATORS = ["icarus", "verilator"]
W100 = 2 * math.pi * 100e3
SHORT_RUN = {"t_enable": 1e-6, "t_stop": 5e-6}
RANGES = {"normal": 0, "fast": 1}
FAST_NAMES = {"i_tail": "i_tail_fast", "gm_ota": "gm_ota_fast", "r_zero": "r_zero_fast"}


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            values[words[0]] = float(words[1])
    return values


def write_parameters(path, values):
    path.write_text("".join(f"{name} {value!r}\n" for name, value in values.items()))
    return path


def in_range(values, load_range):
    """Parameters as the model uses them in a load range, the fast ones under the normal names."""
    if load_range == "normal":
        return values
    return {**values, **{name: values[fast_name] for name, fast_name in FAST_NAMES.items()}}


# The slew case has a Miller branch of 0.1 ns, so it runs on a build with the 10 ps step.
FINE = BUILD / "fine"
FINE_STEP = {"icarus": ["-Prapldo_tb.STEP_PS=10"], "verilator": ["-GSTEP_PS=10"]}


def build_command(simulator, fine=False):
    if fine:
        command = model_bench.build_command(simulator, str(FINE))
        return command[:1] + FINE_STEP[simulator] + command[1:]
    return model_bench.build_command(simulator, str(BUILD))


def run_command(simulator, fine=False):
    return model_bench.run_command(simulator, str(FINE if fine else BUILD))


@pytest.fixture(scope="session")
def built():
    # Build the testbench once in each simulator, warning-free
    FINE.mkdir(parents=True, exist_ok=True)
    for simulator in SIMULATORS:
        for fine in (False, True):
            command = build_command(simulator, fine)
            if shutil.which(command[0]) is None:
                pytest.fail(f"{command[0]} is not installed")
            print(f"building in {simulator}{' with the 10 ps step' if fine else ''}")
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            log = result.stdout + result.stderr
            assert result.returncode == 0, log
            assert "warning" not in log.lower(), log
    return True


runs = {}


def setting_text(value):
    return value if isinstance(value, str) else f"{value:g}"


def run_trace(simulator, params, fine=False, **settings):
    # Run the testbench, or reuse an identical earlier run of this session, and give its trace
    arguments = [f"+params={params}"] + [f"+{name}={setting_text(value)}" for name, value in sorted(settings.items())]
    key = (simulator, fine, *arguments)
    if key not in runs:
        trace = BUILD / "runs" / f"{simulator}_{len(runs)}.txt"
        trace.parent.mkdir(parents=True, exist_ok=True)
        command = run_command(simulator, fine) + arguments + [f"+trace={trace}"]
        print(f"running {simulator}: {' '.join(arguments)}")
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        runs[key] = trace
    return runs[key]


def simulate(simulator, params, fine=False, **settings):
    return wakeup.read_trace(run_trace(simulator, params, fine, **settings), ["time", "v(en)", "v(vout)"])


def sample_at(time, values, moment):
    # Take the first sample at or after moment
    return next(value for instant, value in zip(time, values) if instant >= moment)


# Wake-up against a slew then a single-pole settling
def slew_wake_time(values, vref=1.2, band=0.02):
    # The tail pulls the gate from the supply to the pass device's 1 mA point through c_gate and c_miller.
    pre_slew = (values["c_gate"] + values["c_miller"]) * values["pass_vsg_2"] / values["i_tail"]

    # The output then follows c_miller*dv/dt = i_tail*tanh(x), so sinh(x) decays with c_miller/gm_ota.
    tau = values["c_miller"] / values["gm_ota"]
    x_start = values["gm_ota"] * vref / values["i_tail"]
    x_band = values["gm_ota"] * band * vref / values["i_tail"]
    return values["t_bias"] + pre_slew + tau * math.log(math.sinh(x_start) / math.sinh(x_band))


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("load_range", RANGES)
def test_wake_up_closed_form(built, simulator, load_range):
    params = CASES / "model_slew.txt"
    expected = slew_wake_time(in_range(read_parameters(params), load_range))
    print(f"{simulator}, {load_range} range: slew-limited wake-up, closed form {expected * 1e6:.4f} us")
    time, enable, output = simulate(simulator, params, fine=True, **SHORT_RUN, fast=RANGES[load_range])
    found = wakeup.wake_time(time, enable, output, expect=1.2)
    print(f"{simulator}: model {found * 1e6:.4f} us")
    assert found == pytest.approx(expected, rel=0.02)
    assert max(abs(value) for instant, value in zip(time, output) if instant < 1e-6) < 1e-3


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("load_range", RANGES)
def test_double_tail_halves_slew(built, simulator, load_range, tmp_path):
    values = read_parameters(CASES / "model_slew.txt")
    release = 1e-6 + values["t_bias"]
    tail = "i_tail" if load_range == "normal" else "i_tail_fast"
    spans = []
    for scale in (1, 2):
        print(f"{simulator}: {tail} times {scale}")
        params = write_parameters(tmp_path / f"tail_{scale}.txt", {**values, tail: scale * values[tail]})
        time, enable, output = simulate(simulator, params, fine=True, **SHORT_RUN, fast=RANGES[load_range])
        half = wakeup.crossing(time, output, 0.6, 1)
        assert half is not None
        spans.append(half - release)
    print(f"{simulator}: bias release to 50% in {spans[0] * 1e9:.1f} ns, then {spans[1] * 1e9:.1f} ns")
    assert spans[1] / spans[0] == pytest.approx(0.5, rel=0.02)


# Supply step
def supply_step(simulator, values):
    # Step the supply by +0.1 V once the output has settled
    time, enable, output = simulate(simulator, CASES / "model_slew.txt", fine=True, **SHORT_RUN, vin_step=0.1,
                                    t_vin_step=4e-6)
    before = [value for instant, value in zip(time, output) if instant < 4e-6][-1]
    w_u = values["gm_ota"] / values["c_miller"]
    feedthrough = values["psr_100k"] * math.hypot(W100, w_u) / W100
    return time, [value - before for value in output], w_u, 0.1 * feedthrough


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_supply_step_peak(built, simulator):
    values = read_parameters(CASES / "model_slew.txt")
    time, deviation, w_u, peak = supply_step(simulator, values)
    moment = next(instant for instant in time if instant > 4e-6)
    expected = peak * math.exp(-w_u * (moment - 4e-6))
    found = sample_at(time, deviation, moment)
    print(f"{simulator}: {found * 1e3:.2f} mV after the step, expected {expected * 1e3:.2f} mV")
    assert found == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_supply_step_decay(built, simulator):
    values = read_parameters(CASES / "model_slew.txt")
    time, deviation, w_u, peak = supply_step(simulator, values)
    for count in (1, 2, 3):
        moment = 4e-6 + count / w_u
        expected = peak * math.exp(-count)
        found = sample_at(time, deviation, moment)
        print(f"{simulator}: {count}/w_u after the step {found * 1e3:.2f} mV, expected {expected * 1e3:.2f} mV")
        assert found == pytest.approx(expected, rel=0.1)


# Typical parameters, 1 mA in the normal range and 5 mA in the fast range
TYPICAL_LOADS = {"normal": 1.2e3, "fast": 240}


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("load_range", RANGES)
def test_typical_wakes_in_time(built, simulator, load_range):
    rload = TYPICAL_LOADS[load_range]
    print(f"{simulator}, {load_range} range: typical parameters wake within 3 us into {rload:g} Ohm")
    time, enable, output = simulate(simulator, CASES / "model_typical.txt", fast=RANGES[load_range], rload=rload)
    found = wakeup.wake_time(time, enable, output, expect=1.2, tolerance=0.01)
    print(f"{simulator}: {found * 1e6:.4f} us")
    assert 0.3e-6 < found < 3e-6


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_fast_range_wakes_sooner(built, simulator):
    found = {}
    for load_range, fast in RANGES.items():
        time, enable, output = simulate(simulator, CASES / "model_typical.txt", fast=fast, rload=1.2e3)
        found[load_range] = wakeup.wake_time(time, enable, output, expect=1.2)
    print(f"{simulator}: typical at 1 mA, normal {found['normal'] * 1e6:.4f} us, fast {found['fast'] * 1e6:.4f} us")
    assert found["fast"] < 0.9 * found["normal"]


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_fast_switches_only_its_parameters(built, simulator, tmp_path):
    # Give the fast range the normal values, so that FAST high must leave the trace as it was
    values = read_parameters(CASES / "model_typical.txt")
    params = write_parameters(tmp_path / "same_ranges.txt",
                              {**values, **{fast_name: values[name] for name, fast_name in FAST_NAMES.items()}})
    traces = [simulate(simulator, params, **SHORT_RUN, fast=fast) for fast in RANGES.values()]
    print(f"{simulator}: FAST high with the normal values against FAST low")
    assert traces[0] == traces[1]


def test_simulators_agree(built):
    for name, settings in (("model_slew.txt", SHORT_RUN), ("model_typical.txt", {"fast": 0, "rload": 1.2e3}),
                           ("model_typical.txt", {"fast": 1, "rload": 240})):
        found = {}
        for simulator in SIMULATORS:
            time, enable, output = simulate(simulator, CASES / name, name == "model_slew.txt", **settings)
            found[simulator] = wakeup.wake_time(time, enable, output)
        print(f"{name} {settings}: " + ", ".join(f"{key} {value * 1e6:.6f} us" for key, value in found.items()))
        assert abs(found["icarus"] - found["verilator"]) <= STEP


# Parameter file faults
def drop(values, name):
    return "".join(f"{key} {value!r}\n" for key, value in values.items() if key != name)


def replace(values, name, text):
    return "".join(f"{key} {text if key == name else repr(value)}\n" for key, value in values.items())


FAULTS = {
    "missing_file": (None, ["cannot open", "absent.txt"]),
    "missing_name": (lambda values: drop(values, "c_gate"), ["no value for c_gate"]),
    "name_without_value": (lambda values: replace(values, "c_gate", ""), ["c_gate has no value"]),
    "garbled_value": (lambda values: replace(values, "c_out", "200p"), ["c_out", "not a number", "200p"]),
    "trailing_junk": (lambda values: replace(values, "i_tail", "10e-6x"), ["i_tail", "10e-6x"]),
    "unknown_name": (lambda values: drop(values, "") + "c_load 1e-12\n", ["unknown parameter c_load"]),
    "coarse_step": (lambda values: replace(values, "r_zero", "1"), ["fastest time constant", "r_zero*c_gate"]),
    "missing_fast_tail": (lambda values: drop(values, "i_tail_fast"), ["no value for i_tail_fast"]),
    "missing_fast_gm": (lambda values: drop(values, "gm_ota_fast"), ["no value for gm_ota_fast"]),
    "missing_fast_zero": (lambda values: drop(values, "r_zero_fast"), ["no value for r_zero_fast"]),
    "zero_fast_tail": (lambda values: replace(values, "i_tail_fast", "0"), ["i_tail_fast must be positive"]),
    "negative_fast_gm": (lambda values: replace(values, "gm_ota_fast", "-2e-4"), ["gm_ota_fast must be positive"]),
    "zero_fast_zero": (lambda values: replace(values, "r_zero_fast", "0"), ["r_zero_fast must be positive"]),
    "coarse_fast_step": (lambda values: replace(values, "r_zero_fast", "1"),
                         ["fastest time constant", "r_zero_fast*c_gate"]),
    "missing_pass_point": (lambda values: drop(values, "pass_gds_5"), ["no value for pass_gds_5"]),
    "missing_pull_down": (lambda values: drop(values, "r_pull"), ["no value for r_pull"]),
    "missing_diode": (lambda values: drop(values, "diode_nvt"), ["no value for diode_nvt"]),
    "infinite_value": (lambda values: replace(values, "c_out", "1e999"), ["c_out is not finite"]),
    "capacitance_in_pf": (lambda values: replace(values, "c_out", "200.5"), ["c_out = 200.5", "outside its range"]),
    "diode_in_mv": (lambda values: replace(values, "diode_nvt", "81.2"), ["diode_nvt = 81.2", "outside its range"]),
    "bias_step_count": (lambda values: replace(values, "t_bias", "1e30"), ["t_bias = 1e+30", "outside its range"]),
    "ready_levels_crossed": (lambda values: replace(values, "vin_ready_fall", "2.5"),
                             ["vin_ready_fall = 2.5", "outside its range"]),
    "negative_dropout": (lambda values: replace(values, "r_dropout", "-58"), ["r_dropout = -58", "outside its range"]),
    "pass_current_in_ma": (lambda values: replace(values, "pass_load_5", "10"), ["pass_load_5 = 10", "outside"]),
}


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("fault", FAULTS)
def test_parameter_fault_stops(built, simulator, fault, tmp_path):
    make, words = FAULTS[fault]
    params = tmp_path / "absent.txt"
    if make is not None:
        params = tmp_path / f"{fault}.txt"
        params.write_text(make(read_parameters(CASES / "model_slew.txt")))
    print(f"{simulator}: {fault} must stop the run")
    result = subprocess.run(run_command(simulator, fine=True) + [f"+params={params}",
                                                                 f"+trace={tmp_path / 'trace.txt'}"],
                            cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode != 0, log
    for word in words:
        assert word in log, log


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_fast_level_out_of_range_stops(built, simulator, tmp_path):
    print(f"{simulator}: +fast=2 must stop the run")
    result = subprocess.run(run_command(simulator, fine=True) + [f"+params={CASES / 'model_slew.txt'}", "+fast=2",
                                                      f"+trace={tmp_path / 'trace.txt'}"],
                            cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode != 0, log
    assert "+fast must be 0 or 1" in log, log


# Behaviour outside the wake-up, against transistor runs of the extracted core
# The transistor figures come from the model bench at typical, run with
# signoff sim signoff/rapldo.toml model --corner typical (extracted core, figures of the same names).
TYPICAL = CASES / "model_typical.txt"
T_PULL_DOWN = 9.850
VIN_OUTPUT_RISE = 2.1557
VIN_OUTPUT_FALL = 1.7017
V_DROPOUT = 72.68
V_PUSHED = 566.8


def settled_value(time, values, after):
    return [value for instant, value in zip(time, values) if instant >= after][-1]


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_wake_up_matches_the_10ps_model(built, simulator):
    # The fixed 10 ps forward-Euler model of commit 589fbd4 woke in 0.8854645 us on these parameters at 1 mA.
    time, enable, output = simulate(simulator, TYPICAL, fast=0, rload=1.2e3)
    found = wakeup.wake_time(time, enable, output, expect=1.2)
    print(f"{simulator}: {found * 1e6:.6f} us against 0.885465 us")
    assert found == pytest.approx(0.8854645e-6, rel=0.01)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_pull_down_with_en_low(built, simulator):
    # transistors: EN falls with no load, VOUT to 10% of 1.2 V in 9.85 us (t_pull_down_transistor_us)
    time, enable, output = simulate(simulator, TYPICAL, rload=0, t_enable=1e-6, t_disable=4e-6, t_stop=20e-6)
    assert sample_at(time, output, 3.9e-6) == pytest.approx(1.2, abs=0.005)
    start = next(index for index, instant in enumerate(time) if instant > 3.9e-6 and enable[index] == 0)
    fall = time[start]
    tenth = next((time[index] for index in range(start, len(time)) if output[index] <= 0.12), None)
    assert tenth is not None
    print(f"{simulator}: VOUT to 10% in {(tenth - fall) * 1e6:.3f} us after EN falls, transistors {T_PULL_DOWN} us")
    assert (tenth - fall) * 1e6 == pytest.approx(T_PULL_DOWN, rel=0.05)


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("supply", [1.0, 1.9])
def test_no_output_below_ready(built, simulator, supply):
    time, enable, output = simulate(simulator, TYPICAL, vin=supply, t_enable=1e-6, t_stop=5e-6)
    print(f"{simulator}: VIN {supply} V, highest VOUT {max(output) * 1e3:.3f} mV")
    assert max(output) < 1e-3


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_output_follows_ready_on_a_supply_ramp(built, simulator):
    # transistors: VIN ramped to 3 V in 10 us and back, EN on VIN, 1 mA at 1.2 V; VOUT crosses 0.6 V at VIN =
    # 2.156 V going up and 1.702 V going down (vin_output_rise_v, vin_output_fall_v)
    settings = {"t_enable": 0, "t_vin_ramp": 10e-6, "t_stop": 30e-6}
    time, supply, output = wakeup.read_trace(run_trace(simulator, TYPICAL, **settings),
                                             ["time", "v(vin)", "v(vout)"])
    rise = next(index for index, value in enumerate(output) if value > 0.6)
    fall = next(index for index, instant in enumerate(time) if instant > 20e-6 and output[index] < 0.6)
    found = [supply[rise], supply[fall]]
    print(f"{simulator}: VOUT crosses 0.6 V at VIN {found[0]:.3f} V rising and {found[1]:.3f} V falling")
    assert found[0] == pytest.approx(VIN_OUTPUT_RISE, abs=0.1)
    assert found[1] == pytest.approx(VIN_OUTPUT_FALL, abs=0.1)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_dropout(built, simulator):
    # transistors: VIN and VREF at 2.3 V, 1 mA, VOUT 72.7 mV below VIN (v_dropout_mv)
    time, enable, output = simulate(simulator, TYPICAL, vin=2.3, vref=2.3, rload=0, iload=1e-3, t_enable=1e-6,
                                    t_stop=10e-6)
    dropout = 2.3 - settled_value(time, output, 9e-6)
    print(f"{simulator}: dropout {dropout * 1e3:.2f} mV at 1 mA, transistors {V_DROPOUT} mV")
    assert max(output) < 2.3
    assert dropout * 1e3 == pytest.approx(V_DROPOUT, rel=0.2)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_current_pushed_into_vout(built, simulator):
    # transistors: EN high, 1 mA pushed into VOUT, VOUT settles 567 mV above VIN (v_pushed_above_vin_mv)
    time, enable, output = simulate(simulator, TYPICAL, rload=0, iload=-1e-3, t_enable=1e-6, t_stop=6e-6)
    above = settled_value(time, output, 5.9e-6) - 3.0
    print(f"{simulator}: VOUT {above * 1e3:.1f} mV above VIN with 1 mA pushed in, transistors {V_PUSHED} mV")
    assert above * 1e3 == pytest.approx(V_PUSHED, abs=20)


# X and Z on EN and FAST: Icarus stops, Verilator (two-state, built with --x-assign 0 --x-initial 0) reads 0
@pytest.mark.parametrize("pin, setting", [("EN", "en_high"), ("FAST", "fast")])
@pytest.mark.parametrize("level", ["x", "z"])
def test_unknown_level_stops_icarus(built, pin, setting, level, tmp_path):
    print(f"icarus: {pin} at {level} must stop the run")
    result = subprocess.run(run_command("icarus") + [f"+params={TYPICAL}", f"+{setting}={level}", "+t_stop=4e-6",
                                                     f"+trace={tmp_path / 'trace.txt'}"],
                            cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode != 0, log
    assert f"{pin} is {level}" in log, log


@pytest.mark.parametrize("level", ["x", "z"])
def test_unknown_enable_reads_low_in_verilator(built, level):
    time, enable, output = simulate("verilator", TYPICAL, en_high=level, t_stop=5e-6)
    print(f"verilator: EN at {level}, highest VOUT {max(output) * 1e3:.3f} mV")
    assert max(output) < 1e-3


@pytest.mark.parametrize("level", ["x", "z"])
def test_unknown_fast_reads_low_in_verilator(built, level):
    traces = [simulate("verilator", TYPICAL, fast=fast, t_stop=5e-6) for fast in (level, 0)]
    print(f"verilator: FAST at {level} against FAST low")
    assert traces[0] == traces[1]
