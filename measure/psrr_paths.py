# Supply rejection by path

import argparse
import sys

import numpy as np

from measure.wrdata import MeasureError, read_table

PATHS = ("tail", "tail_gds", "output")
TOLERANCE = 0.005


def read_point(path, vectors=1):
    """Frequency and complex values of a one-point ac wrdata file."""
    table = read_table(path, columns=3 * vectors)
    if len(table) != 1:
        raise MeasureError(f"{path}: {len(table)} frequencies, expected one")
    row = table[0]
    for vector in range(1, vectors):
        if row[3 * vector] != row[0]:
            raise MeasureError(f"{path}: vector {vector + 1} is at {row[3 * vector]:g} Hz, not {row[0]:g} Hz")
    return row[0], [complex(row[3 * vector + 1], row[3 * vector + 2]) for vector in range(vectors)]


def path_figures(whole, ripple, parts):
    """Figures of the paths from the whole macro's transfer, vbp's ripple and each path's part.

    Each transfer is out over the supply ripple. A path's figure is in dB below the ripple
    with the phase of its part, and the sum of the parts must match the whole transfer.
    """
    if whole == 0 or any(part == 0 for part in parts.values()):
        raise MeasureError("a transfer is exactly zero")
    total = sum(parts.values())
    error = abs(total - whole) / abs(whole)
    if error > TOLERANCE:
        raise MeasureError(f"the paths add up to {abs(total):.4g} at {np.degrees(np.angle(total)):.1f} deg "
                           f"against {abs(whole):.4g} at {np.degrees(np.angle(whole)):.1f} deg for the whole macro")
    figures = {}
    for name, part in parts.items():
        figures[f"psrr_path_{name}_db"] = -20 * np.log10(abs(part))
        figures[f"psrr_path_{name}_deg"] = np.degrees(np.angle(part))
    figures["psrr_paths_total_db"] = -20 * np.log10(abs(whole))
    figures["psrr_paths_sum_error_db"] = 20 * np.log10(max(error, 1e-12))
    figures["psrr_vbp_ripple_db"] = 20 * np.log10(abs(ripple))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.psrr_paths",
        description="Print the supply rejection of each path at one frequency: in dB below the "
                    "supply ripple and with its phase, the whole macro's rejection, vbp's ripple "
                    "against vdda in dB, and the sum's error against the whole macro in dB "
                    "relative to it. Fails if the paths add up to more than 0.5% from the whole.")
    parser.add_argument("whole", help="wrdata file of out and of vbp's ripple, whole macro")
    parser.add_argument("parts", nargs=len(PATHS), metavar="part",
                        help="wrdata files of out with the ripple on one path: " + ", ".join(PATHS))
    args = parser.parse_args(argv)

    try:
        frequency, (whole, ripple) = read_point(args.whole, vectors=2)
        parts = {}
        for name, path in zip(PATHS, args.parts):
            at, (parts[name],) = read_point(path)
            if at != frequency:
                raise MeasureError(f"{path} is at {at:g} Hz, not {frequency:g} Hz")
        figures = path_figures(whole, ripple, parts)
    except MeasureError as error:
        sys.exit(f"measure.psrr_paths: {error}")

    print(f"measure.psrr_paths: paths at {frequency:g} Hz")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
