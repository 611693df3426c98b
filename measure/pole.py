# Pole of a node against the loop's unity-gain frequency

import argparse
import re
import sys

import numpy as np

from measure.loop import loop_figures
from measure.wrdata import MeasureError, check_axis, read_table

# The reference is taken a decade below the unity-gain frequency, where the node's impedance is
# flat, and not at the lowest frequency of the sweep.
REFERENCE_BELOW_UGB = 10


def pole_frequency(frequency, transfer, reference_hz):
    """First frequency above reference_hz where |transfer| falls 3 dB below its value there.

    The value at reference_hz and the crossing are interpolated in log frequency and log
    magnitude between the points either side.
    """
    frequency = check_axis(frequency, "frequency")
    magnitude = np.abs(np.asarray(transfer, complex))
    if magnitude.shape != frequency.shape:
        raise MeasureError(f"{magnitude.size} points for {frequency.size} frequencies")
    if frequency[0] <= 0 or np.any(magnitude <= 0):
        raise MeasureError("the sweep must start above 0 Hz with a transfer above 0")
    if not frequency[0] <= reference_hz < frequency[-1]:
        raise MeasureError(f"reference {reference_hz:g} Hz is outside the sweep "
                           f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    log_frequency = np.log10(frequency)
    log_magnitude = np.log10(magnitude)
    level = np.interp(np.log10(reference_hz), log_frequency, log_magnitude) - np.log10(2) / 2

    # Find the first point below the level past the reference
    below = np.flatnonzero((frequency > reference_hz) & (log_magnitude < level))
    if not len(below):
        raise MeasureError(f"|transfer| stays within 3 dB of its value at {reference_hz:g} Hz "
                           f"up to {frequency[-1]:g} Hz")
    index = max(below[0] - 1, int(np.searchsorted(frequency, reference_hz)) - 1)
    weight = (log_magnitude[index] - level) / (log_magnitude[index] - log_magnitude[index + 1])
    return 10 ** (log_frequency[index] + weight * (log_frequency[index + 1] - log_frequency[index]))


def read_complex(path):
    table = read_table(path, columns=3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.pole",
        description="Print NAME_mhz, the first frequency where a transfer falls 3 dB below its "
                    "value at a tenth of the loop's unity-gain frequency, and NAME_ratio, that "
                    "frequency over the unity-gain frequency. The unity-gain frequency is measured "
                    "from the loop gain file as measure.loop does.")
    parser.add_argument("file", help="wrdata file of the transfer: frequency, real, imaginary")
    parser.add_argument("--loop", required=True, help="wrdata file of the loop gain")
    parser.add_argument("--name", required=True, help="figure name, e.g. mirror_pole")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[A-Za-z_]\w*", args.name):
        parser.error(f"name {args.name!r} is not a plain identifier")

    try:
        ugb = loop_figures(*read_complex(args.loop))["ugb_mhz"] * 1e6
    except MeasureError as error:
        sys.exit(f"measure.pole: {args.loop}: {error}")
    try:
        pole = pole_frequency(*read_complex(args.file), ugb / REFERENCE_BELOW_UGB)
    except MeasureError as error:
        sys.exit(f"measure.pole: {args.file}: {error}")

    print(f"{args.name}_mhz = {pole / 1e6:.6g}")
    print(f"{args.name}_ratio = {pole / ugb:.6g}")


if __name__ == "__main__":
    main()
