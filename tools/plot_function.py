#!/usr/bin/env python3
# Whole-regulator waveform plot
import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path):
    # Read a wrdata trace with a header line
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
    if not rows:
        sys.exit(f"plot_function: {path} holds no samples")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser(description="Plot the function bench's trace")
    parser.add_argument("trace", nargs="?", default="build/signoff/rapldo.sim.function/spec/function/typical/function.txt")
    parser.add_argument("--output", default="doc/function_typical.png")
    parser.add_argument("--title", default="function bench, typical corner, extracted core")
    arguments = parser.parse_args()

    print(f"reading {arguments.trace}")
    trace = read(arguments.trace)
    time = [moment * 1e6 for moment in trace["time"]]

    # Draw supply and enable above, output below
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=90)
    upper.plot(time, trace["v(vin)"], label="VIN")
    upper.plot(time, trace["v(en)"], "--", label="EN")
    upper.set_ylabel("V")
    upper.legend(loc="lower right")
    upper.set_title(arguments.title)
    lower.plot(time, trace["v(vout)"], color="black", label="VOUT")
    lower.set_ylabel("VOUT (V)")
    lower.set_xlabel("time (us)")
    for start, stop, text in ((13, 14, "to 2 mA"), (21, 22, "to 0.1 mA")):
        lower.axvspan(start, stop, color="0.9")
        lower.text(stop + 0.3, 0.2, text, fontsize=8)
    lower.axhline(1.2, color="0.6", linewidth=0.8)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
