#!/usr/bin/env python3
# Power-up dip extractor
import argparse
import math
import os
import sys

from wakeup import TraceError, read_trace, settled_band


def power_up_dip(time, supply, output, threshold=0.3, band=0.02, window=0.2, expect=None, tolerance=0.1):
    """Largest fall of the output below its running peak, in volts, with the time and supply at its deepest point.

    The window opens where the output first reaches threshold and closes at its last entry into the band around
    the final value. The running peak is capped at the band's lower edge.
    """
    # Take the final value over the last part of the trace
    if time[-1] - time[0] <= 0:
        raise TraceError("trace has no length in time")
    final, width, window_start = settled_band(time, output, time[0], band, window, expect, tolerance)

    # Open the window where the output first reaches the threshold
    start = next((index for index, value in enumerate(output) if value >= threshold), None)
    if start is None:
        raise TraceError(f"output never reaches {threshold:g} V")

    # Close it at the last sample outside the band
    outside = [index for index, value in enumerate(output) if abs(value - final) > width]
    if outside and (outside[-1] == len(output) - 1 or time[outside[-1]] >= window_start):
        raise TraceError("output never settles within the band before the end of the trace")
    stop = outside[-1] if outside else start

    # Track the capped running peak and the deepest fall below it
    ceiling = final - width
    peak = -math.inf
    dip, deepest = 0.0, None
    for index in range(start, stop + 1):
        peak = max(peak, min(output[index], ceiling))
        fall = peak - output[index]
        if fall > dip:
            dip, deepest = fall, index
    if deepest is None:
        return 0.0, None, None
    return dip, time[deepest], supply[deepest]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Power-up dip of the output from ngspice wrdata traces")
    parser.add_argument("traces", nargs="+", metavar="trace",
                        help="wrdata file; a relative path is taken in $SIGNOFF_DIR when that is set")
    parser.add_argument("--supply", default="v(vin)")
    parser.add_argument("--output", default="v(vout)")
    parser.add_argument("--threshold", type=float, default=0.3, help="output level that opens the window, in volts")
    parser.add_argument("--band", type=float, default=0.02, help="settling band as a share of the final value")
    parser.add_argument("--expect", type=float, required=True, help="level that the output must settle near, in volts")
    parser.add_argument("--tolerance", type=float, default=0.1, help="share of --expect within which it must settle")
    parser.add_argument("--name", default="power_up_dip_mv")
    arguments = parser.parse_args(argv)

    # Measure every trace before printing, so that one bad trace leaves no figure at all
    results = []
    failed = False
    for trace in arguments.traces:
        path = trace
        if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], path)
        try:
            time, supply, output = read_trace(path, ["time", arguments.supply, arguments.output])
            results.append((trace, *power_up_dip(time, supply, output, arguments.threshold, arguments.band,
                                                 expect=arguments.expect, tolerance=arguments.tolerance)))
        except TraceError as error:
            print(f"powerup: {trace}: {error}", file=sys.stderr)
            failed = True
    if failed:
        return 1

    # Report each trace
    for trace, dip, moment, level in results:
        print(f"{arguments.name} = {dip * 1e3:.2f}")
        if moment is None:
            print(f"# {trace}: the output never falls")
        else:
            print(f"# {trace}: deepest point at {moment * 1e6:.4f} us")
            print(f"# {trace}: VIN at the deepest point {level:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
