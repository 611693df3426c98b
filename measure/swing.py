# Output swing from a settled-error sweep

import argparse
import re
import sys

import numpy as np

from measure.wrdata import MeasureError, check_axis, read_table


def read_sweep(path):
    """Ideal output, error in mV and output of a swing.txt wrdata file, ordered by ideal output."""
    table = read_table(path, 6)
    sweep = table[:, 0]
    for column in (2, 4):
        if not np.array_equal(table[:, column], sweep):
            raise MeasureError(f"column {column + 1} is not the sweep of column 1")
    order = np.argsort(table[:, 1], kind="stable")
    ideal, error, out = table[order, 1], table[order, 3], table[order, 5]
    check_axis(ideal, "ideal output", points=3)
    return ideal, error, out


def edge(ideal, error, out, inside, outside, bound):
    """Output where |error| crosses the bound between two neighbouring points."""
    first, second = abs(error[inside]), abs(error[outside])
    fraction = (bound - first) / (second - first)
    return float(out[inside] + fraction * (out[outside] - out[inside]))


def swing(ideal, error, out, bound, centre=0.9):
    """Lowest and highest output of the unbroken stretch around centre where |error| <= bound."""
    if not bound > 0:
        raise MeasureError(f"bound {bound:g} mV is not positive")
    if not ideal[0] <= centre <= ideal[-1]:
        raise MeasureError(f"the sweep ({ideal[0]:g} to {ideal[-1]:g} V) does not reach {centre:g} V")
    start = int(np.argmin(np.abs(ideal - centre)))
    if abs(error[start]) > bound:
        raise MeasureError(f"the error at {ideal[start]:.3f} V is {error[start]:.3g} mV, already "
                           f"outside {bound:g} mV")

    # Walk out from the centre on each side
    low = start
    while low > 0 and abs(error[low - 1]) <= bound:
        low -= 1
    high = start
    while high < len(ideal) - 1 and abs(error[high + 1]) <= bound:
        high += 1
    if low == 0:
        raise MeasureError(f"the error stays within {bound:g} mV down to the end of the sweep at "
                           f"{ideal[0]:.3f} V, so the low edge is not found")
    if high == len(ideal) - 1:
        raise MeasureError(f"the error stays within {bound:g} mV up to the end of the sweep at "
                           f"{ideal[-1]:.3f} V, so the high edge is not found")
    return edge(ideal, error, out, low, low - 1, bound), edge(ideal, error, out, high, high + 1, bound)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.swing",
        description="Print swing_low_v and swing_high_v, the lowest and highest outputs of the "
                    "unbroken stretch around 0.9 V where the settled error stays within the bound, "
                    "from a wrdata file of the ideal output, the error in mV and the output.")
    parser.add_argument("file", help="wrdata file with the vectors ideal_out, error_mv and v(out)")
    parser.add_argument("--bound", type=float, required=True, metavar="MV", help="error bound in mV")
    parser.add_argument("--prefix", default="swing_", help="prefix of the figure names")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[A-Za-z_]\w*", args.prefix + "low_v"):
        parser.error(f"prefix {args.prefix!r} does not give plain identifiers")

    # Read and measure
    try:
        ideal, error, out = read_sweep(args.file)
        low, high = swing(ideal, error, out, args.bound)
    except MeasureError as error:
        sys.exit(f"measure.swing: {args.file}: {error}")

    print(f"{args.prefix}low_v = {low:.6g}")
    print(f"{args.prefix}high_v = {high:.6g}")


if __name__ == "__main__":
    main()
