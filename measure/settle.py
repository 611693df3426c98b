# Settling time and settled error

import argparse
import re
import sys

import numpy as np

from measure.wrdata import MeasureError, check_axis, read_transient


def check_vector(time, value):
    value = np.asarray(value, float)
    if value.shape != time.shape:
        raise MeasureError(f"{value.size} values for {time.size} time points")
    return value


def window_mean(time, value, begin, end):
    """Time-weighted mean of value over [begin, end]."""
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"window {begin:g} to {end:g} s is not inside the record "
                           f"({time[0]:g} to {time[-1]:g} s)")
    inner = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inner], [end]))
    return np.trapezoid(np.interp(points, time, value), points) / (end - begin)


def settled_value(time, value, at=None, window=None):
    """Value at one time, or its time-weighted mean over window = (begin, end)."""
    time = check_axis(time, "time")
    value = check_vector(time, value)
    if (at is None) == (window is None):
        raise MeasureError("give either a time or a window")

    if window is not None:
        return window_mean(time, value, *window)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s is not inside the record ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(at, time, value))


def settled_error(first, second, at=None, window=None):
    """|first - second| once settled, for two (time, value) traces."""
    return abs(settled_value(*first, at, window) - settled_value(*second, at, window))


def settling_time(time, value, start, band, tail=0.02):
    """Seconds from start to the last exit of value from its final value +/- band.

    The final value is the time-weighted mean over the last `tail` fraction
    of the record, and the waveform must stay inside the band over that part.
    """
    time = check_axis(time, "time", points=3)
    value = check_vector(time, value)
    if not band > 0:
        raise MeasureError(f"band half-width {band:g} V is not positive")
    if not 0 < tail < 1:
        raise MeasureError(f"tail fraction {tail:g} is not between 0 and 1")
    tail_start = time[-1] - tail * (time[-1] - time[0])
    if not time[0] <= start < tail_start:
        raise MeasureError(f"start {start:g} s is not between {time[0]:g} s and the final-value "
                           f"window at {tail_start:g} s")
    final = window_mean(time, value, tail_start, time[-1])

    # Find the last sample outside the band
    after = time >= start
    outside = np.abs(value - final) > band
    if not np.any(outside & after):
        raise MeasureError(f"never leaves {final:.6g} +/- {band:g} V after {start:g} s "
                           f"(check the start time)")
    if np.all(outside[after]):
        raise MeasureError(f"never enters {final:.6g} +/- {band:g} V")
    last = np.flatnonzero(outside & after)[-1]
    if last == len(time) - 1:
        raise MeasureError(f"still outside {final:.6g} +/- {band:g} V at the end of the record")

    # Interpolate the exit at the band edge
    edge = final + np.copysign(band, value[last] - final)
    fraction = (value[last] - edge) / (value[last] - value[last + 1])
    exit_time = time[last] + fraction * (time[last + 1] - time[last])
    if exit_time >= tail_start:
        raise MeasureError(f"leaves {final:.6g} +/- {band:g} V at {exit_time:g} s, inside the "
                           f"final-value window from {tail_start:g} s, so it has not settled")
    return exit_time - start


def slowest_settling_time(traces, start, band, tail=0.02):
    """Largest settling time over (time, value) traces, failing if any trace fails."""
    times = []
    for number, (time, value) in enumerate(traces, 1):
        try:
            times.append(settling_time(time, value, start, band, tail))
        except MeasureError as error:
            raise MeasureError(f"vector {number}: {error}") from None
    return max(times)


def load(paths):
    """(time, value) of every vector of every file, in order."""
    traces = []
    for path in paths:
        try:
            time, vectors = read_transient(path)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        traces += [(time, value) for value in vectors]
    return traces


def pick(traces, numbers):
    """Traces by number, counted from 1."""
    for number in numbers:
        if not 1 <= number <= len(traces):
            raise MeasureError(f"no vector {number}, the files hold {len(traces)}")
    return [traces[number - 1] for number in numbers]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.settle",
        description="Print a settling time in microseconds (--band) or a settled error in "
                    "millivolts (--difference) from transient wrdata files in the default layout "
                    "(time and value columns for every vector, no wr_singlescale). Vectors are "
                    "numbered from 1 across the files in order.")
    parser.add_argument("files", nargs="+", metavar="FILE", help="wrdata file of real vectors")
    parser.add_argument("--name", required=True, help="figure name, e.g. wake_us or error_mv")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--band", type=float, metavar="VOLTS",
                      help="settling time to final value +/- VOLTS (e.g. 0.5e-3), counted from "
                           "--start to the last exit from the band; the slowest vector is printed")
    mode.add_argument("--difference", type=int, nargs=2, metavar=("A", "B"),
                      help="settled |A - B| of two vectors, at --at or averaged over --window")
    parser.add_argument("--start", type=float, metavar="SECONDS", help="start of the settling time")
    parser.add_argument("--tail", type=float, default=0.02, metavar="FRACTION",
                        help="the final value is the time-weighted mean over this last fraction of "
                             "the time span (default 0.02), and the waveform must stay inside the "
                             "band there")
    parser.add_argument("--vectors", type=int, nargs="+", metavar="N",
                        help="vectors to time (default all)")
    parser.add_argument("--at", type=float, metavar="SECONDS", help="time of the settled error")
    parser.add_argument("--window", type=float, nargs=2, metavar=("BEGIN", "END"),
                        help="window of the settled error, in seconds")
    args = parser.parse_args(argv)

    # Check the option set of each mode
    if not re.fullmatch(r"[A-Za-z_]\w*", args.name):
        parser.error(f"figure name {args.name!r} is not a plain identifier")
    if args.band is not None and args.start is None:
        parser.error("--band needs --start")
    if args.band is not None and (args.at is not None or args.window is not None):
        parser.error("--at and --window belong to --difference")
    if args.difference and (args.at is None) == (args.window is None):
        parser.error("--difference needs exactly one of --at and --window")
    if args.difference and (args.start is not None or args.vectors):
        parser.error("--start and --vectors belong to --band")

    try:
        traces = load(args.files)
        if args.band is not None:
            timed = pick(traces, args.vectors or range(1, len(traces) + 1))
            figure = slowest_settling_time(timed, args.start, args.band, args.tail) * 1e6
        else:
            first, second = pick(traces, args.difference)
            figure = settled_error(first, second, args.at, args.window) * 1e3
    except MeasureError as error:
        sys.exit(f"measure.settle: {error}")

    print(f"{args.name} = {figure:.6g}")


if __name__ == "__main__":
    main()
