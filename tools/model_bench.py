#!/usr/bin/env python3
# Model bench
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wakeup  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# pass points of both load ranges
LOADS = ["0.1m", "1m", "2m", "5m", "10m"]
MIDDLE = 1
OPEN_PORTS = ["gate", "nbias", "ready"]
SIMULATORS = ("icarus", "verilator")

# wake-up runs: FAST level and load in Ohm, 1 mA, 5 mA, 0.1 mA and 2 mA at 1.2 V
WAKE_RUNS = {"wake": (0, 1200), "wake_fast": (1, 240), "wake_100ua": (0, 12000), "wake_2ma": (0, 600)}
CORNERS = ["typical", "slow_cold", "fast_hot", "fast_cold"]

# reverse current through the pass device: VOUT held this far above VIN
DIODE_VOLTS = (0.5, 0.6)
# dropout check: VIN and VREF together, 1 mA
DROPOUT_SUPPLY = 2.3
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def environment():
    # Read what signoff passes to a command bench
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def open_subckt(text, name, new_name, ports, instance=None):
    """Copy a subcircuit under a new name with inner nets brought out as ports.

    With instance given, the instance line of that name is pointed at the opened child as well.
    """
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(heads) != 1:
        raise BenchError(f"expected one subcircuit {name}, found {len(heads)}")
    head = heads[0]
    end = next((index for index in range(head, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise BenchError(f"subcircuit {name} has no .ends")

    # Check that every net to open exists inside, unless it only passes down to the instance
    body = lines[head + 1:end]
    if not instance:
        words = {word.lower() for line in body for word in line.split() if "=" not in word}
        absent = [port for port in ports if port.lower() not in words]
        if absent:
            raise BenchError(f"subcircuit {name} has no net {', '.join(absent)}")

    opened = [" ".join(lines[head].split()[:1] + [new_name] + lines[head].split()[2:] + ports)]
    for line in body:
        words = line.split()
        if instance and words and words[0].lower() == instance[0].lower():
            if words[-1].lower() != instance[1].lower():
                raise BenchError(f"instance {words[0]} is not a {instance[1]}")
            line = " ".join(words[:-1] + ports + [instance[2]])
        opened.append(line)
    if instance and not any(line.split()[:1] and line.split()[0].lower() == instance[0].lower() for line in body):
        raise BenchError(f"subcircuit {name} has no instance {instance[0]}")
    opened.append(lines[end])
    return "\n".join(opened) + "\n"


def parse_figures(log, names):
    # Pick "name = value" lines out of an ngspice log
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"figure {match.group(1)} is not a number: {match.group(2)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)} in the log")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise BenchError(f"figure {', '.join(bad)} is not finite")
    return found


def fast_tie(fast):
    """Resistor that ties the core's FAST pin high or low."""
    return f"rfast fast {'vin' if fast else '0'} 1k"


def set_params(lines, settings):
    """Deck lines with the named .param values replaced, each name found exactly once."""
    found = {name: 0 for name in settings}
    out = []
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".param":
            assignments = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line.split(None, 1)[1] if len(words) > 1 else "")
            if any(name in settings for name, _ in assignments):
                for name, _ in assignments:
                    if name in settings:
                        found[name] += 1
                line = ".param " + " ".join(f"{name}={settings.get(name, value)}" for name, value in assignments)
        out.append(line)
    wrong = [name for name, count in found.items() if count != 1]
    if wrong:
        raise BenchError(f"deck sets {', '.join(wrong)} in .param not exactly once")
    return out


def miller_branch(held):
    """Miller capacitance and zero resistance from the branch current at 1 MHz with 1 V across it."""
    branch = complex(held["branch_real_1meg"], held["branch_imag_1meg"])
    if abs(branch) == 0:
        raise BenchError("Miller branch carries no current")
    impedance = 1 / branch
    if not impedance.imag < 0:
        raise BenchError(f"Miller branch is not capacitive at 1 MHz: {impedance:.4g} Ohm")
    return -1 / (2 * math.pi * 1e6 * impedance.imag), impedance.real


def worst_error(model_times, transistor_time):
    """Largest relative error of the model's wake-up times against the transistors', in percent."""
    if transistor_time <= 0:
        raise BenchError("transistor wake-up time is not positive")
    if not model_times:
        raise BenchError("no model wake-up time")
    return max(abs(time - transistor_time) / transistor_time * 100 for time in model_times)


class Bench:
    def __init__(self, env):
        self.env = env
        self.folder = env["SIGNOFF_DIR"]
        self.vdd = float(env["SIGNOFF_VDD"])

    # Run a deck and return its figures
    def spice(self, name, text, figures):
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        print(f"model bench: running {name}.sp", flush=True)
        with open(os.path.join(self.folder, f"{name}.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        with open(os.path.join(self.folder, f"{name}.log")) as handle:
            log = handle.read()
        if result.returncode != 0:
            raise BenchError(f"{name}.sp: ngspice exit {result.returncode}, see {name}.log")
        for line in log.splitlines():
            if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
                raise BenchError(f"{name}.sp: {line.strip()}")
        return parse_figures(log, figures)

    # Include the whole netlist as well, because the schematic core's blocks are subcircuits of their own
    def deck(self, title, body):
        return (f"{title}\n.include {self.env['SIGNOFF_HEADER']}\n.include {self.env['SIGNOFF_NETLIST']}\n"
                f".include core_open.spice\n{body}\n.end\n")

    # Write the core and the top cell with gate, nbias and ready as ports
    def open_core(self):
        with open(self.env["SIGNOFF_NETLIST"]) as handle:
            core = open_subckt(handle.read(), "rapldo_core", "rapldo_core_open", OPEN_PORTS)
        with open(os.path.join(ROOT, "netlist", "rapldo.spice")) as handle:
            top = open_subckt(handle.read(), "rapldo", "rapldo_open", OPEN_PORTS,
                              instance=("xcore", "rapldo_core", "rapldo_core_open"))
        with open(os.path.join(self.folder, "core_open.spice"), "w") as handle:
            handle.write(core + top)

    # Bias start-up from the enable edge
    # The bias overshoots for a few hundred ns after READY lets the gate go. The model's step of the final tail
    # current starts where it delivers the same charge by the end of the run, so that overshoot is not lost.
    def bias(self):
        body = """
vsupply vin 0 {vdd}
venable enable 0 pulse(0 {vdd} 0.2u 10n 10n 20u 40u)
renable enable en 1k
rfast fast 0 1k
vreference vref 0 1.2
voutput vout 0 0
xdut vin 0 en fast vref vout vout gate nbias ready rapldo_open

* unit mirror that copies NBIAS
bprobe probe_gate 0 v=v(nbias)
xprobe probe_drain probe_gate 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vprobe probe_drain 0 0.4

.control
save v(en) v(ready) i(vprobe)
tran 1n 3u
let enable_half = vecmax(v(en)) / 2
meas tran t_enable when v(en)=$&enable_half rise=1
meas tran t_ready when v(ready)=$&enable_half rise=1
meas tran unit_final find i(vprobe) at=2.9u
let unit_half = unit_final / 2
meas tran t_unit_half when i(vprobe)=$&unit_half fall=1
meas tran unit_charge integ i(vprobe) from=$&t_ready to=2.9u
let ready_s = t_ready - t_enable
let tail_s = t_unit_half - t_enable
let start_s = 2.9e-6 - t_enable - unit_charge / unit_final
echo "ready_s = $&ready_s"
echo "tail_s = $&tail_s"
echo "start_s = $&start_s"
.endc"""
        figures = self.spice("block_bias", self.deck("model block run: bias start-up", body),
                             ["ready_s", "tail_s", "start_s"])
        return figures["start_s"], figures

    # Closed loop at each load: gate voltage, and the supply path at 1 mA
    def closed_loop(self):
        loop = "\n".join(f"""
alter iload dc = {load}
op
let bias_check = v(nbias)
if bias_check < 0.3
  echo "Error: bias not running at {load}"
  quit 1
end
let offset = abs(v(vout) - 1.2)
if offset gt 0.05
  echo "Error: output more than 50 mV from 1.2 V at {load}"
  quit 1
end
let vgate = v(gate)
echo "vgate_{index} = $&vgate"
let vout_op = v(vout)
echo "vout_{index} = $&vout_op" """ for index, load in enumerate(LOADS))
        body = f"""
vsupply vin 0 dc {{vdd}} ac 1
venable en 0 {{vdd}}
vreference reference 0 1.2
rreference reference vref 10k
rfast fast 0 1k
xdut vin 0 en fast vref vout vout gate nbias ready rapldo_open
iload vout 0 1m
.nodeset v(vout)=1.2 v(nbias)=0.7 v(gate)={{vdd-1.0}}

.control
{loop}

* supply path at 1 mA
alter iload dc = {LOADS[MIDDLE]}
ac lin 1 100k 100k
let path = abs(v(vout) / v(vin))
let path_real = real(path)
echo "psr_100k = $&path_real"

* dropout with VREF at VIN, 1 mA
alter vreference dc = {self.vdd}
op
let r_dropout = (v(vin) - v(vout)) / {LOADS[MIDDLE].replace("m", "e-3")}
echo "r_dropout = $&r_dropout"
.endc"""
        names = [f"vgate_{index}" for index in range(len(LOADS))]
        names += [f"vout_{index}" for index in range(len(LOADS))] + ["psr_100k", "r_dropout"]
        return self.spice("block_loop", self.deck("model block run: closed loop", body), names)

    # Gate and output held: pass device, OTA and the node admittances, in one range
    def held(self, gates, fast):
        points = "\n".join(f"""
alter vgate dc = {gate}
alter vgate acmag = 1
alter voutput acmag = 0
ac lin 1 1k 1k
let gm = -real(i(voutput))
echo "pass_gm_{index} = $&gm"
alter vgate acmag = 0
alter voutput acmag = 1
ac lin 1 1k 1k
let gds = -real(i(voutput))
echo "pass_gds_{index} = $&gds"
op
let current = i(voutput)
echo "pass_current_{index} = $&current" """ for index, gate in enumerate(gates))
        middle = gates[MIDDLE]
        body = f"""
vsupply vin 0 {{vdd}}
venable en 0 {{vdd}}
vreference vref 0 1.2
vgate gate 0 dc {middle} ac 0
voutput vout 0 dc 1.2 ac 0
vfeedback fb 0 dc 1.2 ac 0
{fast_tie(fast)}
xdut vin 0 en fast vref fb vout gate nbias ready rapldo_open
.nodeset v(nbias)=0.7

.control
{points}

* bleed with the pass device off
alter vgate dc = {self.vdd}
op
let bleed = -i(voutput)
echo "i_bleed = $&bleed"
set bleed_amps = $&bleed

* Miller branch seen from the held gate, output driven
alter vgate dc = {middle}
alter vgate acmag = 0
alter voutput acmag = 1
ac lin 1 100k 100k
let branch_real_100k = real(i(vgate))
let branch_imag_100k = imag(i(vgate))
let output_imag_100k = imag(-i(voutput))
echo "branch_real_100k = $&branch_real_100k"
echo "branch_imag_100k = $&branch_imag_100k"
echo "output_imag_100k = $&output_imag_100k"
ac lin 1 1meg 1meg
let branch_real_1meg = real(i(vgate))
let branch_imag_1meg = imag(i(vgate))
echo "branch_real_1meg = $&branch_real_1meg"
echo "branch_imag_1meg = $&branch_imag_1meg"

* gate node driven
alter vgate acmag = 1
alter voutput acmag = 0
ac lin 1 100k 100k
let gate_imag_100k = imag(-i(vgate))
echo "gate_imag_100k = $&gate_imag_100k"

* input pair at balance
alter vgate acmag = 0
alter vfeedback acmag = 1
ac lin 1 1k 1k
let transconductance = real(i(vgate))
echo "gm_ota = $&transconductance"

* tail current with the pair fully switched
alter vfeedback dc = 0
op
let tail = -i(vgate)
echo "i_tail = $&tail"

* Reverse current with the gate at VIN and VOUT above VIN, past the bleed
alter vfeedback dc = 1.2
alter vgate dc = {self.vdd}
alter voutput dc = {self.vdd + DIODE_VOLTS[0]:.4f}
op
let reverse = -i(voutput) - $bleed_amps
echo "reverse_1 = $&reverse"
alter voutput dc = {self.vdd + DIODE_VOLTS[1]:.4f}
op
let reverse = -i(voutput) - $bleed_amps
echo "reverse_2 = $&reverse"
.endc"""
        names = []
        for index in range(len(gates)):
            names += [f"pass_gm_{index}", f"pass_gds_{index}", f"pass_current_{index}"]
        names += ["i_bleed", "branch_real_100k", "branch_imag_100k", "branch_real_1meg", "branch_imag_1meg",
                  "output_imag_100k", "gate_imag_100k", "gm_ota", "i_tail", "reverse_1", "reverse_2"]
        name, title = ("block_held_fast", "FAST high") if fast else ("block_held", "FAST low")
        return self.spice(name, self.deck(f"model block run: gate and output held, {title}", body), names)

    # Output pull-down with EN low, from 1.2 V with no load
    def pull_down(self):
        body = """
vsupply vin 0 {vdd}
venable en 0 0
rfast fast 0 1k
vreference vref 0 1.2
xdut vin 0 en fast vref vout vout gate nbias ready rapldo_open
.ic v(vout)=1.2

.control
save v(vout)
tran 20n 20u
meas tran t_pull when v(vout)=0.12 fall=1
echo "t_pull_s = $&t_pull"
.endc"""
        return self.spice("block_pull_down", self.deck("model block run: pull-down with EN low", body),
                          ["t_pull_s"])["t_pull_s"]

    # READY levels on a supply ramp up and down, EN tied to VIN, 1 mA at 1.2 V
    # The output's own levels on the same ramp are kept as a transistor figure for the model's tests.
    def supply_ramp(self):
        body = """
vsupply vin 0 pwl(0 0 10u {vdd} 20u {vdd} 30u 0)
renable vin en 1k
rfast fast 0 1k
vreference vref 0 1.2
rload vout 0 1.2k
xdut vin 0 en fast vref vout vout gate nbias ready rapldo_open
bready ready_margin 0 v=v(ready)-v(vin)/2
bout out_margin 0 v=v(vout)-0.6

.control
save v(vin) v(ready_margin) v(out_margin)
tran 10n 30u
meas tran vin_ready_rise find v(vin) when v(ready_margin)=0 rise=1
meas tran vin_ready_fall find v(vin) when v(ready_margin)=0 fall=1 td=20u
meas tran vin_output_rise find v(vin) when v(out_margin)=0 rise=1
meas tran vin_output_fall find v(vin) when v(out_margin)=0 fall=1 td=20u
echo "vin_ready_rise = $&vin_ready_rise"
echo "vin_ready_fall = $&vin_ready_fall"
echo "vin_output_rise = $&vin_output_rise"
echo "vin_output_fall = $&vin_output_fall"
.endc"""
        return self.spice("block_supply_ramp", self.deck("model block run: READY on a supply ramp", body),
                          ["vin_ready_rise", "vin_ready_fall", "vin_output_rise", "vin_output_fall"])

    # Transistor figures that the model's tests compare with: disable, current pushed in, dropout
    def checks(self):
        disable = """
vsupply vin 0 {vdd}
venable en 0 pulse(0 {vdd} 1u 10n 10n 4u 40u)
rfast fast 0 1k
vreference vref 0 1.2
xdut vin 0 en fast vref vout vout gate nbias ready rapldo_open

.control
save v(en) v(vout)
tran 20n 20u
let enable_half = vecmax(v(en)) / 2
meas tran t_fall when v(en)=$&enable_half fall=1
meas tran t_tenth when v(vout)=0.12 fall=1
let t_pull_down_us = (t_tenth - t_fall) * 1e6
echo "t_pull_down_us = $&t_pull_down_us"
.endc"""
        figures = self.spice("transistor_disable", self.deck("model transistor run: EN falls with no load", disable),
                             ["t_pull_down_us"])
        pushed = """
vsupply vin 0 {vdd}
venable en 0 {vdd}
rfast fast 0 1k
vreference vref 0 1.2
ipushed 0 vout 1m
xdut vin 0 en fast vref vout vout gate nbias ready rapldo_open

.control
save v(vout) v(vin)
tran 10n 5u
meas tran v_out_end find v(vout) at=4.9u
meas tran v_in_end find v(vin) at=4.9u
let v_pushed_above_vin = v_out_end - v_in_end
echo "v_pushed_above_vin = $&v_pushed_above_vin"
.endc"""
        figures.update(self.spice("transistor_pushed", self.deck("model transistor run: 1 mA pushed into VOUT", pushed),
                                  ["v_pushed_above_vin"]))
        dropout = f"""
vsupply vin 0 {DROPOUT_SUPPLY}
venable en 0 {DROPOUT_SUPPLY}
rfast fast 0 1k
vreference vref 0 {DROPOUT_SUPPLY}
iload vout 0 1m
xdut vin 0 en fast vref vout vout gate nbias ready rapldo_open
.nodeset v(vout)=1.2 v(nbias)=0.7 v(gate)=1.2

.control
op
let v_dropout = v(vin) - v(vout)
echo "v_dropout = $&v_dropout"
.endc"""
        figures.update(self.spice("transistor_dropout",
                                  self.deck(f"model transistor run: VIN and VREF at {DROPOUT_SUPPLY} V, 1 mA", dropout),
                                  ["v_dropout"]))
        return figures

    # Turn the block runs into the model's parameters
    def parameters(self):
        self.open_core()
        t_bias, bias = self.bias()
        loop = self.closed_loop()
        gates = [loop[f"vgate_{index}"] for index in range(len(LOADS))]
        held = self.held(gates, fast=False)
        held_fast = self.held(gates, fast=True)

        t_pull = self.pull_down()
        ramp = self.supply_ramp()
        c_miller, r_zero = miller_branch(held)
        c_miller_fast, r_zero_fast = miller_branch(held_fast)
        diode_is, diode_nvt = diode_pair(held["reverse_1"], held["reverse_2"])
        branch_100k = complex(held["branch_real_100k"], held["branch_imag_100k"])
        omega_100k = 2 * math.pi * 1e5
        c_out = (held["output_imag_100k"] - branch_100k.imag) / omega_100k
        values = {
            "t_bias": t_bias,
            "i_tail": held["i_tail"],
            "gm_ota": held["gm_ota"],
            "c_miller": c_miller,
            "r_zero": r_zero,
            "c_gate": (held["gate_imag_100k"] - branch_100k.imag) / omega_100k,
            "c_out": c_out,
            "i_bleed": held["i_bleed"],
            "pass_vsd": self.vdd - 1.2,
            "psr_100k": loop["psr_100k"],
            "i_tail_fast": held_fast["i_tail"],
            "gm_ota_fast": held_fast["gm_ota"],
            "r_zero_fast": r_zero_fast,
            "r_pull": t_pull / (c_out * math.log(10)),
            "vin_ready_rise": ramp["vin_ready_rise"],
            "vin_ready_fall": ramp["vin_ready_fall"],
            "r_dropout": loop["r_dropout"],
            "diode_is": diode_is,
            "diode_nvt": diode_nvt,
        }
        for index, load in enumerate(LOADS):
            amps = float(load.replace("m", "e-3"))
            values[f"pass_load_{index + 1}"] = amps
            values[f"pass_vsg_{index + 1}"] = self.vdd - gates[index]
            values[f"pass_gm_{index + 1}"] = held[f"pass_gm_{index}"]
            values[f"pass_gds_{index + 1}"] = held[f"pass_gds_{index}"]

            # Check that the held point carries the load of the closed loop
            if abs(held[f"pass_current_{index}"] - amps) > 0.05 * amps:
                raise BenchError(f"held gate at {load} gives {held[f'pass_current_{index}']:.4g} A")

        # Check signs and sizes before the model sees them
        for name in ["t_bias", "i_tail", "gm_ota", "c_miller", "r_zero", "c_gate", "c_out", "i_bleed", "psr_100k",
                     "i_tail_fast", "gm_ota_fast", "r_zero_fast", "r_pull", "vin_ready_rise", "vin_ready_fall",
                     "r_dropout"]:
            if not values[name] > 0:
                raise BenchError(f"parameter {name} = {values[name]:.4g} is not positive")
        for index in range(1, len(LOADS) + 1):
            if not values[f"pass_gm_{index}"] > 0:
                raise BenchError(f"pass_gm_{index} is not positive")

        # Check that FAST leaves the Miller capacitor alone, since the model has one for both ranges
        if abs(c_miller_fast - c_miller) > 0.05 * c_miller:
            raise BenchError(f"c_miller is {c_miller_fast:.4g} F with FAST high against {c_miller:.4g} F")
        if not values["vin_ready_fall"] < values["vin_ready_rise"]:
            raise BenchError(f"READY falls at {values['vin_ready_fall']:.4g} V, not below its rise")
        return values, ramp

    def write_parameters(self, values):
        # The file is compared byte for byte with model/params, so it holds no date and no absolute path
        corner = self.env["SIGNOFF_CORNER"]
        folder = os.path.join(self.folder, "params")
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, f"{corner}.txt")
        with open(path, "w") as handle:
            handle.write(parameter_text(corner, values))
        print(f"model bench: wrote {path}", flush=True)
        return path


def diode_pair(current_1, current_2):
    """Saturation current and n*Vt of the reverse path from its currents at the two DIODE_VOLTS."""
    if not 0 < current_1 < current_2:
        raise BenchError(f"reverse currents {current_1:.4g} and {current_2:.4g} A do not rise from zero")
    nvt = (DIODE_VOLTS[1] - DIODE_VOLTS[0]) / math.log(current_2 / current_1)
    return current_1 * math.exp(-DIODE_VOLTS[0] / nvt), nvt


def parameter_text(corner, values):
    """Parameter file text, the same bytes for the same values."""
    lines = [f"# Generated by tools/model_bench.py: rapldo model parameters at {corner}, "
             "from block runs of the extracted core"]
    lines += [f"{name} {value:.9e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def changed_lines(committed_path, text):
    """Lines of text that differ from the committed parameter file, counting lines that either lacks."""
    try:
        with open(committed_path) as handle:
            committed = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the committed parameter file {committed_path}: {error.strerror}")
    fresh = text.splitlines()
    changed = sum(1 for old, new in zip(committed, fresh) if old != new)
    return changed + abs(len(committed) - len(fresh))


def flatten(path, seen=()):
    """Text of a deck with its project-relative includes written in place."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    try:
        with open(os.path.join(ROOT, path)) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    out = []
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".include" and len(words) == 2 and not os.path.isabs(words[1]):
            out.extend(flatten(words[1], seen + (path,)))
        else:
            out.append(line)
    return out


def transistor_wake(bench, name, fast, load):
    # Run the wake bench's own deck on the core, with FAST and the load set
    lines = set_params(flatten("bench/wake.spice"), {"fast": fast, "load": load})
    if lines and lines[-1].strip().lower() == ".end":
        lines = lines[:-1]
    text = "\n".join([lines[0], f".include {bench.env['SIGNOFF_HEADER']}",
                      f".include {bench.env['SIGNOFF_NETLIST']}"] + lines[1:] + [".end", ""])
    bench.spice(f"transistor_{name}", text, [])
    os.replace(os.path.join(bench.folder, "wake.txt"), os.path.join(bench.folder, f"transistor_{name}.txt"))


def run(command, folder, log_name):
    # Run one build or simulation step and keep its log
    print(f"model bench: {' '.join(command)}", flush=True)
    with open(os.path.join(folder, log_name), "a") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_name}")


def build_command(simulator, folder):
    """Command that builds the model with its testbench into folder."""
    sources = [os.path.join(ROOT, "model", "rapldo.sv"), os.path.join(ROOT, "model", "rapldo_tb.sv")]
    if simulator == "icarus":
        return ["iverilog", "-g2012", "-Wall", "-o", os.path.join(folder, "rapldo_tb.vvp")] + sources
    return ["verilator", "--binary", "--timing", "-Wall", "--x-assign", "0", "--x-initial", "0", "-j", "1",
            "--top-module", "rapldo_tb",
            "--Mdir", os.path.join(folder, "verilator"), "-o", "rapldo_tb"] + sources


def run_command(simulator, folder):
    """Command that runs the model built into folder, before its plusargs."""
    if simulator == "icarus":
        return ["vvp", "-n", os.path.join(folder, "rapldo_tb.vvp")]
    return [os.path.join(folder, "verilator", "rapldo_tb")]


def model_build(bench, simulator):
    # Build the model with its testbench
    run(build_command(simulator, bench.folder), bench.folder, f"{simulator}.log")


def model_wake(bench, simulator, parameters, name, fast, load):
    # Run the model's wake-up
    folder = bench.folder
    arguments = [f"+params={parameters}", f"+trace={os.path.join(folder, f'{simulator}_{name}.txt')}",
                 f"+vin={bench.vdd}", "+vref=1.2", f"+fast={fast}", f"+rload={load}", "+t_enable=2e-6",
                 "+t_stop=10e-6"]
    log = f"{simulator}.log"
    run(run_command(simulator, folder) + arguments, folder, log)

    # Refuse a build or run that warned
    with open(os.path.join(folder, log)) as handle:
        warnings = [line.strip() for line in handle if "warning" in line.lower()]
    if warnings:
        raise BenchError(f"{simulator} warned: {warnings[0]}")


def wake_of(path):
    time, enable, output = wakeup.read_trace(path, ["time", "v(en)", "v(vout)"])
    return wakeup.wake_time(time, enable, output, expect=1.2)


def print_wake(label, times):
    # Wake-up times of one run and the model's errors
    model_times = [times["icarus"], times["verilator"]]
    print(f"t_{label}_transistor_us = {times['transistor'] * 1e6:.4f}")
    print(f"t_{label}_icarus_us = {times['icarus'] * 1e6:.4f}")
    print(f"t_{label}_verilator_us = {times['verilator'] * 1e6:.4f}")
    print(f"t_{label}_model_us = {max(model_times) * 1e6:.4f}")
    print(f"{label}_error_icarus_pct = {worst_error([times['icarus']], times['transistor']):.2f}")
    print(f"{label}_error_verilator_pct = {worst_error([times['verilator']], times['transistor']):.2f}")
    print(f"{label}_error_pct = {worst_error(model_times, times['transistor']):.2f}")


def main():
    try:
        bench = Bench(environment())
        values, ramp = bench.parameters()
        parameters = bench.write_parameters(values)
        corner = bench.env["SIGNOFF_CORNER"]
        changed = changed_lines(os.path.join(ROOT, "model", "params", f"{corner}.txt"), parameter_text(corner, values))
        checks = bench.checks()

        for simulator in SIMULATORS:
            model_build(bench, simulator)
        times = {}
        for name, (fast, load) in WAKE_RUNS.items():
            transistor_wake(bench, name, fast, load)
            for simulator in SIMULATORS:
                model_wake(bench, simulator, parameters, name, fast, load)
            times[name] = {source: wake_of(os.path.join(bench.folder, f"{source}_{name}.txt"))
                           for source in ("transistor",) + SIMULATORS}
    except (BenchError, wakeup.TraceError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    # Parameters for the record
    print(f"t_bias_ns = {values['t_bias'] * 1e9:.2f}")
    print(f"i_tail_ua = {values['i_tail'] * 1e6:.3f}")
    print(f"gm_ota_us = {values['gm_ota'] * 1e6:.2f}")
    print(f"c_miller_pf = {values['c_miller'] * 1e12:.3f}")
    print(f"r_zero_kohm = {values['r_zero'] * 1e-3:.3f}")
    print(f"c_gate_pf = {values['c_gate'] * 1e12:.3f}")
    print(f"c_out_pf = {values['c_out'] * 1e12:.1f}")
    print(f"psr_100k_db = {-20 * math.log10(values['psr_100k']):.2f}")
    print(f"i_tail_fast_ua = {values['i_tail_fast'] * 1e6:.3f}")
    print(f"gm_ota_fast_us = {values['gm_ota_fast'] * 1e6:.2f}")
    print(f"r_zero_fast_kohm = {values['r_zero_fast'] * 1e-3:.3f}")
    print(f"r_pull_kohm = {values['r_pull'] * 1e-3:.3f}")
    print(f"vin_ready_rise_v = {values['vin_ready_rise']:.4f}")
    print(f"vin_ready_fall_v = {values['vin_ready_fall']:.4f}")
    print(f"r_dropout_ohm = {values['r_dropout']:.2f}")
    print(f"diode_nvt_mv = {values['diode_nvt'] * 1e3:.2f}")

    # Committed parameter file against this run's
    print(f"params_changed_lines = {changed}")

    # Transistor figures for the model's tests
    print(f"vin_output_rise_v = {ramp['vin_output_rise']:.4f}")
    print(f"vin_output_fall_v = {ramp['vin_output_fall']:.4f}")
    print(f"t_pull_down_transistor_us = {checks['t_pull_down_us']:.3f}")
    print(f"v_pushed_above_vin_mv = {checks['v_pushed_above_vin'] * 1e3:.1f}")
    print(f"v_dropout_mv = {checks['v_dropout'] * 1e3:.2f}")

    # Wake-up at 1 mA in the normal range and at 5 mA in the fast range
    print_wake("wake", times["wake"])
    wake = times["wake"]
    print(f"simulator_difference_ns = {abs(wake['icarus'] - wake['verilator']) * 1e9:.3f}")
    print_wake("wake_fast", times["wake_fast"])

    # Wake-up at 0.1 mA and 2 mA in the normal range
    print_wake("wake_100ua", times["wake_100ua"])
    print_wake("wake_2ma", times["wake_2ma"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
