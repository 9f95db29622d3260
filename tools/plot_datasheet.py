#!/usr/bin/env python3
# Datasheet plots
import argparse
import functools
import glob
import math
import os
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

TOOLS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TOOLS)
sys.path.insert(0, TOOLS)
import wakeup  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot", "fast_cold"]
COLOURS = {"typical": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red", "fast_cold": "tab:cyan"}
SPARE_COLOURS = ["tab:green", "tab:orange", "tab:purple", "tab:brown"]
SIZE = (6.5, 3.5)
DPI = 100
BAND = 0.02
LOADS = [("0.0001", "0.1 mA"), ("0.002", "2 mA")]
FAST_LOADS = [("0.001", "1 mA"), ("0.01", "10 mA")]
FAST_HIGH = {"fast": 1}
FAST_WAKE_LOAD = {"fast": 1, "load": 240}
FAST_WAKE = [("typical", "black", "tab:orange"), ("slow_cold", "tab:blue", "tab:green")]
MODEL_TRACES = [("transistor", "transistors ({view})", "black"),
                ("icarus", "model in Icarus", "tab:orange"),
                ("verilator", "model in Verilator", "tab:green")]

RAMPS = [("0u5", "0.5 us ramp"), ("5u", "5 us ramp"), ("200u", "200 us ramp")]
LOADSTEP_FROM = 6e-6
MODE_TARGET = 1.2
MODE_BAND = 0.04


class PlotError(Exception):
    pass


def read(path, columns):
    # Read a wrdata trace through the wake-up extractor's reader, whose scale must come first
    print(f"reading {path}")
    try:
        values = wakeup.read_trace(path, columns)
        with open(path) as handle:
            scale = handle.readline().split()[:1]
    except wakeup.TraceError as error:
        raise PlotError(str(error))
    if [name.lower() for name in scale] != [columns[0]]:
        raise PlotError(f"{path} starts with column {' '.join(scale)}, expected {columns[0]}")
    return dict(zip(columns, values))


@functools.cache
def corner_names():
    # Read the corner names of the sign-off and crossing configurations
    names = set(CORNERS)
    configs = glob.glob(os.path.join(ROOT, "signoff", "*.toml")) + glob.glob(os.path.join(ROOT, "crossings", "*.toml"))
    for path in sorted(configs):
        try:
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise PlotError(f"cannot read corners from {path}: {error}")
        names.update(corner["name"] for corner in config.get("corner", []))
    return names


def number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


def readings(name, corners):
    # Read a run folder's name as CORNER or CORNER_NAME_VALUE..., in every way that fits
    found = []
    for corner in corners:
        if name == corner:
            found.append((corner, {}))
        elif name.startswith(corner + "_"):
            words = name[len(corner) + 1:].split("_")
            keys, values = words[0::2], words[1::2]
            paired = len(keys) == len(values) and all(number(value) for value in values)
            if paired and not any(number(key) for key in keys):
                found.append((corner, dict(zip(keys, values))))
    return found


def scan(roots, bench, corners=None):
    # List the bench's run folders over every run folder given, each with its corner and parameters
    # A name that reads as no corner, or as two, stops the script rather than being guessed at.
    corners = corner_names() if corners is None else corners
    runs = []
    for root in roots:
        folder = os.path.join(root, "spec", bench)
        if not os.path.isdir(folder):
            continue
        for name in sorted(os.listdir(folder)):
            path = os.path.join(folder, name)
            if not os.path.isdir(path):
                continue
            found = readings(name, corners)
            if not found:
                raise PlotError(f"{path} is neither a known corner nor a corner's parameter run"
                                f" (corners come from signoff/*.toml and crossings/*.toml)")
            if len(found) > 1:
                raise PlotError(f"{path} reads as more than one corner: {', '.join(corner for corner, _ in found)}")
            runs.append((found[0][0], found[0][1], path))
    return runs


def searched(roots):
    return ", ".join(roots) if len(roots) <= 2 else f"the {len(roots)} run folders given"


def find_corners(roots, bench, needed, corners=None):
    # Collect the bench's plain corner folders, leaving the parameter runs aside
    # A corner found in two folders is an error, to keep every figure traceable to exactly one run.
    found = {}
    for corner, parameters, path in scan(roots, bench, corners):
        if parameters:
            continue
        if corner in found:
            raise PlotError(f"{bench} at {corner} is in two runs: {found[corner]} and {path}")
        found[corner] = path

    missing = [corner for corner in needed if corner not in found]
    if missing:
        raise PlotError(f"no {bench} run at {', '.join(missing)} in {searched(roots)}")
    order = [corner for corner in CORNERS if corner in found]
    order += sorted(corner for corner in found if corner not in CORNERS)
    return [(corner, found[corner]) for corner in order]


def same_parameters(found, wanted):
    if set(found) != set(wanted):
        return False
    return all(math.isclose(float(found[key]), float(wanted[key]), rel_tol=1e-9) for key in wanted)


def describe(corner, parameters):
    return " ".join([corner] + [f"{key}={value}" for key, value in parameters.items()])


def find_run(roots, bench, corner, parameters, corners=None):
    # Pick the one run folder of the bench at this corner with exactly these parameters
    paths = [path for found_corner, found, path in scan(roots, bench, corners)
             if found_corner == corner and same_parameters(found, parameters)]
    if not paths:
        raise PlotError(f"no {bench} run at {describe(corner, parameters)} in {searched(roots)}")
    if len(paths) > 1:
        raise PlotError(f"{bench} at {describe(corner, parameters)} is in two runs: {paths[0]} and {paths[1]}")
    return paths[0]


def view(folders):
    # Name the netlist behind the runs from the core netlist that signoff left in each run folder
    names = []
    for folder in folders:
        netlists = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(folder))), "netlists")
        schematic = os.path.isfile(os.path.join(netlists, "rapldo_core.schematic.spice"))
        extracted = os.path.isfile(os.path.join(netlists, "rapldo_core.spice"))
        name = "schematic core" if schematic and not extracted else "extracted core"
        if name not in names:
            names.append(name)
    return listing(names)


def colour(corner):
    # Give a corner outside the usual four the next spare colour
    if corner not in COLOURS:
        spare = len(COLOURS) - len(CORNERS)
        COLOURS[corner] = SPARE_COLOURS[spare % len(SPARE_COLOURS)]
    return COLOURS[corner]


def listing(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def title(bench, corners, netlist):
    where = f"{corners[0]} corner" if len(corners) == 1 else listing(corners)
    return f"{bench}, {where}, {netlist}"


def micro(values):
    return [value * 1e6 for value in values]


def settling(path, trace):
    time, enable, output = trace["time"], trace["v(en)"], trace["v(vout)"]

    # Find the enable edge and the final output as tools/wakeup.py does
    low, high = min(enable), max(enable)
    edge = wakeup.crossing(time, enable, (low + high) / 2, 1)
    if edge is None:
        raise PlotError(f"{path}: enable has no rising edge")
    window_start = time[-1] - 0.2 * (time[-1] - edge)
    tail = [value for moment, value in zip(time, output) if moment >= window_start]
    final = sum(tail) / len(tail)

    # Take the wake-up time from the sign-off's own extractor
    # An output that never settles is still drawn, because its curve shows why the wake-up row fails.
    try:
        wake = wakeup.wake_time(time, enable, output, BAND)
    except wakeup.TraceError as error:
        print(f"note: {path} gives no wake-up time ({error})")
        return edge, final, None, None
    entry = edge + wake
    index = next(index for index, moment in enumerate(time) if moment >= entry)
    return edge, final, wake, output[index]


def load_wake_traces(path_labels):
    curves = []
    for path, label, shade in path_labels:
        trace = read(path, ["time", "v(en)", "v(vout)"])
        edge, final, wake, level = settling(path, trace)
        curves.append({"trace": trace, "label": label, "colour": shade, "edge": edge, "final": final,
                       "wake": wake, "level": level})
    return curves


def draw_wake(curves, heading, output):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)

    # Draw enable and output at full scale
    for curve in curves:
        time = micro(curve["trace"]["time"])
        upper.plot(time, curve["trace"]["v(en)"], color=curve["colour"], linewidth=0.8, linestyle="--")
        upper.plot(time, curve["trace"]["v(vout)"], color=curve["colour"], linewidth=1.0)
    upper.set_ylabel("EN, VOUT (V)")
    upper.set_title(heading)

    # Zoom on the output with its 2% band
    for curve in curves:
        time = micro(curve["trace"]["time"])
        final = curve["final"]
        text = curve["label"]
        if curve["wake"] is not None:
            text += f", {curve['wake'] * 1e6:.2f} us"
        lower.plot(time, curve["trace"]["v(vout)"], color=curve["colour"], linewidth=1.0, label=text)
        for level in (final * (1 - BAND), final * (1 + BAND)):
            lower.axhline(level, color=curve["colour"], linewidth=0.6, linestyle=":")
        if curve["wake"] is not None:
            lower.plot([(curve["edge"] + curve["wake"]) * 1e6], [curve["level"]], "o",
                       color=curve["colour"], markersize=3)
    finals = [curve["final"] for curve in curves]
    lower.set_ylim(min(finals) * (1 - 3 * BAND), max(finals) * (1 + 3 * BAND))
    lower.set_ylabel("VOUT (V)")
    lower.set_xlabel("time (us)")
    handles, labels = lower.get_legend_handles_labels()
    upper.legend(handles, labels, loc="center right", fontsize=7, title="wake-up into 2% band", title_fontsize=7)

    # Mark the enable edge
    for axes in (upper, lower):
        axes.axvline(curves[0]["edge"] * 1e6, color="0.5", linewidth=0.8, linestyle="-.")
    top = max(max(curve["trace"]["v(en)"]) for curve in curves)
    upper.text(curves[0]["edge"] * 1e6 + 0.1, 0.85 * top, "EN edge", fontsize=7)

    save(figure, output)


def load_wake(roots):
    corners = find_corners(roots, "wake", ["typical", "slow_cold", "fast_hot"])
    curves = load_wake_traces([(os.path.join(folder, "wake.txt"), corner, colour(corner)) for corner, folder in corners])
    return curves, title("wake bench", [corner for corner, _ in corners], view([folder for _, folder in corners]))


def load_fast_wake(roots):
    # Pair each corner's FAST low run at 1 mA with its FAST high run at 5 mA
    plain = dict(find_corners(roots, "wake", [corner for corner, _, _ in FAST_WAKE]))
    entries, folders = [], []
    for corner, low_shade, high_shade in FAST_WAKE:
        fast = find_run(roots, "wake", corner, FAST_WAKE_LOAD)
        entries.append((os.path.join(plain[corner], "wake.txt"), f"{corner}, FAST low, 1 mA", low_shade))
        entries.append((os.path.join(fast, "wake.txt"), f"{corner}, FAST high, 5 mA", high_shade))
        folders += [plain[corner], fast]
    heading = title("wake bench at 1 mA with FAST low and 5 mA with FAST high",
                    [corner for corner, _, _ in FAST_WAKE], view(folders))
    return load_wake_traces(entries), heading


def load_model(roots):
    try:
        corners = find_corners(roots, "model", ["typical"])
    except PlotError as error:
        raise PlotError(f"{error} (--skip model_wake leaves the model figure out)")
    folder = dict(corners)["typical"]
    core = view([folder])
    curves = load_wake_traces([(os.path.join(folder, f"{name}_wake.txt"), label.format(view=core), shade)
                               for name, label, shade in MODEL_TRACES])
    return curves, title("model bench", ["typical"], f"real-number model and {core}")


def crossover(frequency, gain, phase):
    # Interpolate the first falling 0 dB crossing and the phase there
    for index in range(1, len(frequency)):
        if gain[index - 1] > 0 >= gain[index]:
            share = gain[index - 1] / (gain[index - 1] - gain[index])
            where = frequency[index - 1] + share * (frequency[index] - frequency[index - 1])
            return where, phase[index - 1] + share * (phase[index] - phase[index - 1])
    return None, None


def loop_traces(folder, loads):
    return [(label, read(os.path.join(folder, f"loop_{load}.txt"), ["frequency", "loop_db", "loop_phase"]))
            for load, label in loads]


def load_loop(roots):
    # Read the 0.1 mA and 2 mA loop gains at typical with FAST low
    folder = dict(find_corners(roots, "stability", ["typical"]))["typical"]
    return loop_traces(folder, LOADS), title("stability bench", ["typical"], view([folder]))


def load_fast_loop(roots):
    # Read the 1 mA and 10 mA loop gains at typical with FAST high
    folder = find_run(roots, "stability", "typical", FAST_HIGH)
    return loop_traces(folder, FAST_LOADS), title("stability bench with FAST high", ["typical"], view([folder]))


def draw_loop(curves, heading, output):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)

    # Draw each load with its crossover
    for (label, trace), shade in zip(curves, ["tab:blue", "tab:red"]):
        frequency, gain, phase = trace["frequency"], trace["loop_db"], trace["loop_phase"]
        where, phase_there = crossover(frequency, gain, phase)
        if where is not None:
            label += f", PM {180 + phase_there:.0f} deg at {where / 1e6:.2f} MHz"
            for axes in (upper, lower):
                axes.axvline(where, color=shade, linewidth=0.6, linestyle=":")
        upper.semilogx(frequency, gain, color=shade, label=label)
        lower.semilogx(frequency, phase, color=shade)
    upper.axhline(0, color="0.5", linewidth=0.6)
    upper.set_ylabel("loop gain (dB)")
    upper.set_title(heading)
    upper.legend(loc="lower left", fontsize=7)
    lower.axhline(-180, color="0.5", linewidth=0.6)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    save(figure, output)


def load_psrr(roots):
    corners = find_corners(roots, "psrr", ["typical"])
    curves = [(corner, read(os.path.join(folder, "psrr.txt"), ["frequency", "rejection"]))
              for corner, folder in corners]
    heading = title("psrr bench at 1 mA", [corner for corner, _ in corners], view([folder for _, folder in corners]))
    return curves, heading


def draw_psrr(curves, heading, output):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, trace in curves:
        axes.semilogx(trace["frequency"], trace["rejection"], color=colour(corner), label=corner)
    axes.set_ylabel("rejection (dB)")
    axes.set_xlabel("frequency (Hz)")
    axes.set_title(heading)
    axes.grid(True, which="major", color="0.9")
    axes.legend(fontsize=7)
    save(figure, output)


def load_loadstep(roots):
    corners = find_corners(roots, "loadstep", ["typical"])
    curves = [(corner, read(os.path.join(folder, "loadstep.txt"), ["time", "v(vout)", "load_ma"]))
              for corner, folder in corners]
    heading = title("loadstep bench, 0.1 to 1 mA and back", [corner for corner, _ in corners],
                    view([folder for _, folder in corners]))
    return curves, heading


def draw_loadstep(curves, heading, output):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI,
                                          gridspec_kw={"height_ratios": [3, 1]})

    # Draw from 6 us on, to leave out the start-up after the enable at 0.5 us
    for corner, trace in curves:
        picks = [index for index, moment in enumerate(trace["time"]) if moment >= LOADSTEP_FROM]
        time = [trace["time"][index] * 1e6 for index in picks]
        upper.plot(time, [trace["v(vout)"][index] for index in picks], color=colour(corner), label=corner)
        lower.plot(time, [trace["load_ma"][index] for index in picks], color=colour(corner))
    upper.set_ylabel("VOUT (V)")
    upper.set_title(heading)
    upper.legend(loc="lower right", fontsize=7)
    lower.set_ylabel("load (mA)")
    lower.set_xlabel("time (us)")
    save(figure, output)


def load_mode_change(roots):
    folder = dict(find_corners(roots, "mode_change", ["typical"]))["typical"]
    trace = read(os.path.join(folder, "mode_change.txt"), ["time", "v(fast)", "v(vout)"])
    heading = title("mode_change bench, FAST toggled at 1 and 2 mA, held high at 5 mA", ["typical"], view([folder]))
    return trace, heading


def draw_mode_change(trace, heading, output):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    time = micro(trace["time"])

    # Draw FAST and the output at full scale
    upper.plot(time, trace["v(fast)"], color="tab:orange", linewidth=0.8, linestyle="--", label="FAST")
    upper.plot(time, trace["v(vout)"], color="black", linewidth=1.0, label="VOUT")
    upper.set_ylabel("FAST, VOUT (V)")
    upper.set_title(heading)
    upper.legend(loc="center right", fontsize=7)

    # Zoom on the output with the 40 mV band around 1.2 V
    low, high = MODE_TARGET - MODE_BAND, MODE_TARGET + MODE_BAND
    lower.axhspan(low, high, color="0.93", linewidth=0)
    for level in (low, high):
        lower.axhline(level, color="0.5", linewidth=0.6, linestyle=":")
    lower.plot(time, trace["v(vout)"], color="black", linewidth=1.0)
    lower.set_ylim(MODE_TARGET - 1.5 * MODE_BAND, MODE_TARGET + 1.5 * MODE_BAND)
    lower.set_ylabel("VOUT (V)")
    lower.set_xlabel("time (us)")
    lower.text(time[-1], high, "1.2 V +/- 40 mV ", fontsize=7, ha="right", va="bottom")
    save(figure, output)


def load_power_up(roots):
    corners = find_corners(roots, "powerup", ["typical", "fast_hot"])
    curves, folders = [], []
    for corner, folder in corners:
        if corner not in ("typical", "fast_hot"):
            continue
        folders.append(folder)
        for ramp, label in RAMPS:
            path = os.path.join(folder, f"powerup_{ramp}.txt")
            curves.append((corner, label, read(path, ["time", "v(vin)", "v(vout)"])))
    return curves, title("powerup bench", sorted({corner for corner, _, _ in curves}), view(folders))


def draw_power_up(curves, heading, output):
    figure, axes = plt.subplots(1, 1, figsize=SIZE, dpi=DPI)

    # Draw the output against the rising input, one line style a ramp
    styles = {label: style for (_, label), style in zip(RAMPS, ["-", "--", ":"])}
    for corner, label, trace in curves:
        axes.plot(trace["v(vin)"], trace["v(vout)"], color=colour(corner), linestyle=styles[label],
                  label=f"{corner}, {label}")
    axes.axhline(1.2, color="0.6", linewidth=0.6)
    axes.axhline(1.32, color="0.6", linewidth=0.6, linestyle="--")
    axes.set_xlabel("VIN = EN (V)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title(heading)
    axes.legend(loc="upper left", fontsize=7)
    save(figure, output)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"wrote {output} ({os.path.getsize(output) / 1000:.0f} kB)")


FIGURES = [("wake", load_wake, draw_wake),
           ("fast_wake", load_fast_wake, draw_wake),
           ("model_wake", load_model, draw_wake),
           ("loop", load_loop, draw_loop),
           ("fast_loop", load_fast_loop, draw_loop),
           ("psrr", load_psrr, draw_psrr),
           ("loadstep", load_loadstep, draw_loadstep),
           ("mode_change", load_mode_change, draw_mode_change),
           ("power_up", load_power_up, draw_power_up)]


def main(argv=None):
    names = [name for name, _, _ in FIGURES]
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from the traces of sign-off runs")
    parser.add_argument("runs", nargs="*", default=["build/signoff/rapldo"],
                        help="run folders holding spec/BENCH/CORNER (default build/signoff/rapldo)")
    parser.add_argument("--out", default="doc", help="folder for the PNG files (default doc)")
    parser.add_argument("--skip", action="append", default=[], choices=names, metavar="FIGURE",
                        help=f"leave out datasheet_FIGURE.png, one of {', '.join(names)}; may be repeated")
    arguments = parser.parse_args(argv)
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8})

    # Read and check every trace before any figure is written
    figures = []
    try:
        for name, load, draw in FIGURES:
            if name in arguments.skip:
                print(f"note: datasheet_{name}.png is left out (--skip {name})")
                continue
            print(f"== datasheet_{name}.png")
            figures.append((f"datasheet_{name}.png", draw, load(arguments.runs)))
    except PlotError as error:
        sys.exit(f"plot_datasheet: {error}")

    # Draw the figures
    os.makedirs(arguments.out, exist_ok=True)
    for name, draw, data in figures:
        draw(*data, os.path.join(arguments.out, name))


if __name__ == "__main__":
    main()
