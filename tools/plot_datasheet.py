#!/usr/bin/env python3
# Datasheet plots
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wakeup  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot", "fast_cold"]
COLOURS = {"typical": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red", "fast_cold": "tab:cyan"}
SPARE_COLOURS = ["tab:green", "tab:orange", "tab:purple", "tab:brown"]
SIZE = (6.5, 3.5)
DPI = 100
BAND = 0.02
LOADS = [("0.1m", "0.1 mA"), ("2m", "2 mA")]
MODEL_TRACES = [("transistor", "transistors (extracted core)", "black"),
                ("icarus", "model in Icarus", "tab:orange"),
                ("verilator", "model in Verilator", "tab:green")]

RAMPS = [("0u5", "0.5 us ramp"), ("5u", "5 us ramp"), ("200u", "200 us ramp")]
LOADSTEP_FROM = 6e-6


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


def find_corners(roots, bench, needed):
    # Collect the bench's corner folders over every run folder given
    # A corner found in two folders is an error, to keep every figure traceable to exactly one run.
    found = {}
    for root in roots:
        folder = os.path.join(root, "spec", bench)
        if not os.path.isdir(folder):
            continue
        for corner in sorted(os.listdir(folder)):
            path = os.path.join(folder, corner)
            if not os.path.isdir(path):
                continue
            if corner in found:
                raise PlotError(f"{bench} at {corner} is in two runs: {found[corner]} and {path}")
            found[corner] = path

    missing = [corner for corner in needed if corner not in found]
    if missing:
        where = ", ".join(roots) if len(roots) <= 2 else f"the {len(roots)} run folders given"
        raise PlotError(f"no {bench} run at {', '.join(missing)} in {where}")
    order = [corner for corner in CORNERS if corner in found]
    order += sorted(corner for corner in found if corner not in CORNERS)
    return [(corner, found[corner]) for corner in order]


def colour(corner):
    # Give a corner outside the usual four the next spare colour
    if corner not in COLOURS:
        spare = len(COLOURS) - len(CORNERS)
        COLOURS[corner] = SPARE_COLOURS[spare % len(SPARE_COLOURS)]
    return COLOURS[corner]


def listing(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def title(bench, corners, view="extracted core"):
    where = f"{corners[0]} corner" if len(corners) == 1 else listing(corners)
    return f"{bench}, {where}, {view}"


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
    return curves, title("wake bench", [corner for corner, _ in corners])


def load_model(roots):
    try:
        corners = find_corners(roots, "model", ["typical"])
    except PlotError as error:
        raise PlotError(f"{error} (--skip-model leaves the model figure out)")
    folder = dict(corners)["typical"]
    curves = load_wake_traces([(os.path.join(folder, f"{name}_wake.txt"), label, shade)
                               for name, label, shade in MODEL_TRACES])
    return curves, title("model bench", ["typical"], "real-number model and extracted core")


def crossover(frequency, gain, phase):
    # Interpolate the first falling 0 dB crossing and the phase there
    for index in range(1, len(frequency)):
        if gain[index - 1] > 0 >= gain[index]:
            share = gain[index - 1] / (gain[index - 1] - gain[index])
            where = frequency[index - 1] + share * (frequency[index] - frequency[index - 1])
            return where, phase[index - 1] + share * (phase[index] - phase[index - 1])
    return None, None


def load_loop(roots):
    # Read the 0.1 mA and 2 mA loop gains at typical
    folder = dict(find_corners(roots, "stability", ["typical"]))["typical"]
    curves = []
    for load, label in LOADS:
        trace = read(os.path.join(folder, f"loop_{load}.txt"), ["frequency", "loop_db", "loop_phase"])
        curves.append((label, trace))
    return curves


def draw_loop(curves, output):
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
    upper.set_title(title("stability bench", ["typical"]))
    upper.legend(loc="lower left", fontsize=7)
    lower.axhline(-180, color="0.5", linewidth=0.6)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    save(figure, output)


def load_psrr(roots):
    corners = find_corners(roots, "psrr", ["typical"])
    return [(corner, read(os.path.join(folder, "psrr.txt"), ["frequency", "rejection"])) for corner, folder in corners]


def draw_psrr(curves, output):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, trace in curves:
        axes.semilogx(trace["frequency"], trace["rejection"], color=colour(corner), label=corner)
    axes.set_ylabel("rejection (dB)")
    axes.set_xlabel("frequency (Hz)")
    axes.set_title(title("psrr bench at 1 mA", [corner for corner, _ in curves]))
    axes.grid(True, which="major", color="0.9")
    axes.legend(fontsize=7)
    save(figure, output)


def load_loadstep(roots):
    corners = find_corners(roots, "loadstep", ["typical"])
    return [(corner, read(os.path.join(folder, "loadstep.txt"), ["time", "v(vout)", "load_ma"]))
            for corner, folder in corners]


def draw_loadstep(curves, output):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI,
                                          gridspec_kw={"height_ratios": [3, 1]})

    # Draw from 6 us on, to leave out the start-up after the enable at 0.5 us
    for corner, trace in curves:
        picks = [index for index, moment in enumerate(trace["time"]) if moment >= LOADSTEP_FROM]
        time = [trace["time"][index] * 1e6 for index in picks]
        upper.plot(time, [trace["v(vout)"][index] for index in picks], color=colour(corner), label=corner)
        lower.plot(time, [trace["load_ma"][index] for index in picks], color=colour(corner))
    upper.set_ylabel("VOUT (V)")
    upper.set_title(title("loadstep bench", [corner for corner, _ in curves]))
    upper.legend(loc="lower right", fontsize=7)
    lower.set_ylabel("load (mA)")
    lower.set_xlabel("time (us)")
    save(figure, output)


def load_power_up(roots):
    corners = find_corners(roots, "powerup", ["typical", "fast_hot"])
    curves = []
    for corner, folder in corners:
        if corner not in ("typical", "fast_hot"):
            continue
        for ramp, label in RAMPS:
            path = os.path.join(folder, f"powerup_{ramp}.txt")
            curves.append((corner, label, read(path, ["time", "v(vin)", "v(vout)"])))
    return curves


def draw_power_up(curves, output):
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
    axes.set_title(title("powerup bench", sorted({corner for corner, _, _ in curves})))
    axes.legend(loc="upper left", fontsize=7)
    save(figure, output)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"wrote {output} ({os.path.getsize(output) / 1000:.0f} kB)")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from the traces of sign-off runs")
    parser.add_argument("runs", nargs="*", default=["build/signoff/rapldo"],
                        help="run folders holding spec/BENCH/CORNER (default build/signoff/rapldo)")
    parser.add_argument("--out", default="doc", help="folder for the PNG files (default doc)")
    parser.add_argument("--skip-model", action="store_true", help="leave out the model's wake-up figure")
    arguments = parser.parse_args()
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8})

    # Read and check every trace before any figure is written
    try:
        figures = [("datasheet_wake.png", draw_wake, load_wake(arguments.runs)),
                   ("datasheet_loop.png", draw_loop, (load_loop(arguments.runs),)),
                   ("datasheet_psrr.png", draw_psrr, (load_psrr(arguments.runs),)),
                   ("datasheet_loadstep.png", draw_loadstep, (load_loadstep(arguments.runs),)),
                   ("datasheet_power_up.png", draw_power_up, (load_power_up(arguments.runs),))]
        if arguments.skip_model:
            print("note: the model's wake-up figure is left out (--skip-model)")
        else:
            figures.append(("datasheet_model_wake.png", draw_wake, load_model(arguments.runs)))
    except PlotError as error:
        sys.exit(f"plot_datasheet: {error}")

    # Draw the figures
    os.makedirs(arguments.out, exist_ok=True)
    for name, draw, data in figures:
        draw(*data, os.path.join(arguments.out, name))


if __name__ == "__main__":
    main()
