#!/usr/bin/env python3
# Output noise of the noise bench
import argparse
import math
import os
import re
import sys

ELEMENT = re.compile(r"^onoise_(.+)$")


class NoiseError(Exception):
    pass


def read_raw(path):
    """Names and columns of an ASCII raw file of one real plot."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}")

    header = {}
    for index, line in enumerate(lines):
        if line in ("Variables:", "Values:"):
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    else:
        raise NoiseError(f"{path} has no variables")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path} has no variable or point count")
    if header.get("Flags") != "real":
        raise NoiseError(f"{path} is not a real plot")

    start = lines.index("Variables:")
    names = []
    for line in lines[start + 1:start + 1 + count]:
        words = line.split()
        if len(words) < 2 or words[0] != str(len(names)):
            raise NoiseError(f"{path}: garbled variable line: {line!r}")
        names.append(words[1])
    if "Values:" not in lines:
        raise NoiseError(f"{path} has no values")
    words = " ".join(lines[lines.index("Values:") + 1:]).split()
    if len(words) != points * (count + 1):
        raise NoiseError(f"{path} holds {len(words)} words, not {points} points of {count} variables")

    columns = [[] for _ in names]
    try:
        for point in range(points):
            row = words[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise NoiseError(f"{path}: point {point} is numbered {row[0]}")
            for column, word in zip(columns, row[1:]):
                column.append(float(word))
    except ValueError as error:
        raise NoiseError(f"{path}: {error}")
    return names, columns


def elements(names):
    """Each element's total spectrum column, by name.

    ngspice writes an element's total first and its sources after it under the same name with a suffix.
    """
    totals = {}
    current = None
    for index, name in enumerate(names):
        match = ELEMENT.match(name)
        if not match or name == "onoise_spectrum":
            continue
        if current and name.startswith(current + "_"):
            continue
        current = name
        if match.group(1) in totals:
            raise NoiseError(f"element {match.group(1)} is written twice")
        totals[match.group(1)] = index
    return totals


def integrate(frequency, density, low, high):
    """Integral of density squared from low to high, a power law between points, in V^2."""
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"band {low:g} to {high:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    total = 0.0
    for k in range(len(frequency) - 1):
        f1, f2 = max(frequency[k], low), min(frequency[k + 1], high)
        if f2 <= f1:
            continue
        p1, p2 = density_at(frequency, density, f1) ** 2, density_at(frequency, density, f2) ** 2
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 * ((f2 / f1) ** (slope + 1) - 1) / (slope + 1)
    return total


def density_at(frequency, density, f):
    """Density at f, a power law between the points around it."""
    for k in range(len(frequency) - 1):
        if frequency[k] * (1 - 1e-9) <= f <= frequency[k + 1] * (1 + 1e-9):
            f1, f2, d1, d2 = frequency[k], frequency[k + 1], density[k], density[k + 1]
            if d1 <= 0 or d2 <= 0:
                return d1 + (d2 - d1) * (f - f1) / (f2 - f1)
            return d1 * (d2 / d1) ** (math.log(f / f1) / math.log(f2 / f1))
    raise NoiseError(f"{f:g} Hz lies outside the sweep")


def pair_devices(netlist, cell, gates, source):
    """Instance names of the input pair: the cell's devices with a gate on one of gates and their source on source."""
    try:
        with open(netlist) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {netlist}: {error.strerror}")
    inside = False
    pair = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx" and len(words) > 5 and words[2] in gates and words[3] == source:
            pair.append(words[0].lower())
    if not pair:
        raise NoiseError(f"{netlist}: no device of {cell} has its gate on {' or '.join(gates)} and source on {source}")
    return pair


def main(argv=None):
    parser = argparse.ArgumentParser(description="Integrate the noise bench's spectra")
    parser.add_argument("raw", help="ASCII raw file of the noise1 plot; relative paths are taken in $SIGNOFF_DIR when that is set")
    parser.add_argument("--netlist", required=True, help="netlist of the run, for the input pair")
    parser.add_argument("--cell", default="rapldo_core")
    parser.add_argument("--instance", default="xdut.xcore", help="path of the cell in the bench")
    parser.add_argument("--pair-source", required=True, help="tail net of the input pair")
    parser.add_argument("--low", type=float, default=10.0)
    parser.add_argument("--high", type=float, default=100e3)
    args = parser.parse_args(argv)
    for name in ("raw", "netlist"):
        path = getattr(args, name)
        if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
            setattr(args, name, os.path.join(os.environ["SIGNOFF_DIR"], path))

    try:
        print(f"noise: reading {args.raw}", flush=True)
        names, columns = read_raw(args.raw)
        if names[0] != "frequency" or "onoise_spectrum" not in names:
            raise NoiseError(f"{args.raw} is not a noise spectrum plot")
        frequency = columns[0]
        total = columns[names.index("onoise_spectrum")]
        columns_of = elements(names)
        parts = {name: integrate(frequency, columns[index], args.low, args.high)
                 for name, index in columns_of.items()}
        if not parts:
            raise NoiseError(f"{args.raw} holds no element's spectrum")

        # Check the elements against the total, because ngspice's own per-element summary was seen to be wrong
        band = integrate(frequency, total, args.low, args.high)
        if abs(sum(parts.values()) - band) > 0.01 * band:
            raise NoiseError(f"elements add up to {math.sqrt(sum(parts.values())) * 1e6:.3f} uV, "
                             f"not the total {math.sqrt(band) * 1e6:.3f} uV")

        # Sort out the core's elements
        inside = "." + args.instance + "."
        core = {name: power for name, power in parts.items() if inside in "." + name}
        if not core:
            raise NoiseError(f"{args.raw} holds no element of {args.instance}")
        core_density = [math.sqrt(sum(columns[columns_of[name]][point] ** 2 for name in core))
                        for point in range(len(frequency))]
        pair = pair_devices(args.netlist, args.cell, ["VREF", "FB"], args.pair_source)
        pair_power = sum(power for name, power in core.items()
                         if name.split(".")[len(args.instance.split(".")) + 1] in pair)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print(f"noise: {len(parts)} elements, {len(core)} of them in {args.instance}, {len(pair)} pair devices")
    print(f"noise_rms_uv = {math.sqrt(band) * 1e6:.4f}")
    print(f"core_noise_rms_uv = {math.sqrt(sum(core.values())) * 1e6:.4f}")
    print(f"core_density_1k_nv = {density_at(frequency, core_density, 1e3) * 1e9:.3f}")
    print(f"core_density_100k_nv = {density_at(frequency, core_density, 100e3) * 1e9:.3f}")
    print(f"pair_share_pct = {100 * pair_power / sum(core.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
