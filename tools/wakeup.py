#!/usr/bin/env python3
# Wake-up time extractor
import argparse
import math
import os
import sys


class TraceError(Exception):
    pass


def read_trace(path, columns):
    # Read an ngspice wrdata file written with wr_singlescale and wr_vecnames
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TraceError(f"cannot read trace {path}: {error.strerror}")
    if not lines:
        raise TraceError(f"trace {path} is empty")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise TraceError(f"trace {path} has no column {', '.join(missing)} (it has {', '.join(header)})")
    picks = [header.index(name.lower()) for name in columns]

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise TraceError(f"trace {path} line {number}: {len(words)} fields, expected {len(header)}")
        try:
            values = [float(words[index]) for index in picks]
        except ValueError:
            raise TraceError(f"trace {path} line {number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise TraceError(f"trace {path} line {number}: value is not finite")
        rows.append(values)

    if len(rows) < 10:
        raise TraceError(f"trace {path} has only {len(rows)} samples")
    for before, after in zip(rows, rows[1:]):
        if after[0] < before[0]:
            raise TraceError(f"trace {path}: time runs backwards at {after[0]:g} s")
    return [list(column) for column in zip(*rows)]


def crossing(time, values, level, start):
    # Find the first rising crossing of level at or after index start, interpolated
    for index in range(max(start, 1), len(time)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def settled_band(time, output, start, band, window, expect=None, tolerance=0.1):
    """Final value over the last share window of the trace after start, the band's half width and the window's start."""
    window_start = time[-1] - window * (time[-1] - start)
    tail = [value for moment, value in zip(time, output) if moment >= window_start]
    final = sum(tail) / len(tail)
    if expect is not None and abs(final - expect) > tolerance * abs(expect):
        raise TraceError(f"output settles at {final:.4g} V, not within {tolerance:.0%} of the expected {expect:g} V")
    width = band * abs(final)
    if width <= 0:
        raise TraceError("final output is zero, so the band has no width")
    return final, width, window_start


def wake_time(time, enable, output, band=0.02, window=0.2, expect=None, tolerance=0.1):
    """Seconds from the enable's first rising 50% crossing to the output's last entry into the band."""
    low, high = min(enable), max(enable)
    if high - low <= 0:
        raise TraceError("enable never moves")
    edge = crossing(time, enable, (low + high) / 2, 1)
    if edge is None:
        raise TraceError("enable has no rising edge")

    # Take the final value over the last part of the run after the edge
    if time[-1] - edge <= 0:
        raise TraceError("trace ends at the enable edge")
    final, width, window_start = settled_band(time, output, edge, band, window, expect, tolerance)

    # Find the last sample outside the band, then interpolate the entry after it
    outside = [index for index, value in enumerate(output) if abs(value - final) > width]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(output) - 1 or time[last] >= window_start:
        raise TraceError("output never settles within the band before the end of the trace")
    before, after = output[last], output[last + 1]
    edge_level = final + math.copysign(width, before - final)
    share = (before - edge_level) / (before - after)
    entry = time[last] + share * (time[last + 1] - time[last])
    return max(entry - edge, 0.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake-up time from an ngspice wrdata trace")
    parser.add_argument("trace", help="wrdata file; a relative path is taken in $SIGNOFF_DIR when that is set")
    parser.add_argument("--enable", default="v(en)")
    parser.add_argument("--output", default="v(vout)")
    parser.add_argument("--band", type=float, default=0.02, help="settling band as a share of the final value")
    parser.add_argument("--expect", type=float, help="level that the output must settle near, in volts")
    parser.add_argument("--tolerance", type=float, default=0.1, help="share of --expect within which it must settle")
    parser.add_argument("--name", default="t_wake_us")
    arguments = parser.parse_args(argv)

    path = arguments.trace
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        time, enable, output = read_trace(path, ["time", arguments.enable, arguments.output])
        seconds = wake_time(time, enable, output, arguments.band, expect=arguments.expect,
                            tolerance=arguments.tolerance)
    except TraceError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.name} = {seconds * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
