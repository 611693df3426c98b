#!/usr/bin/env python3
"""Plot the macro bench: power-up, calibration and the follower step."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot out, inp, cal and done of a macro bench run.")
    parser.add_argument("folder", help="output folder of signoff sim, searched for macro.txt")
    parser.add_argument("png", help="picture to write")
    args = parser.parse_args()

    # Find the run
    runs = sorted(pathlib.Path(args.folder).rglob("macro.txt"))
    if len(runs) != 1:
        sys.exit(f"plot_macro: expected one macro.txt under {args.folder}, found {len(runs)}")
    print(f"plot_macro: reading {runs[0]}")
    data = np.loadtxt(runs[0])
    if data.ndim != 2 or data.shape[1] != 8:
        sys.exit(f"plot_macro: {runs[0]} does not hold out, inp, cal and done")
    time_us = data[:, 0] * 1e6

    # Draw the waveforms
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True, height_ratios=[2, 1])
    top.plot(time_us, data[:, 1], label="out")
    top.plot(time_us, data[:, 3], label="inp", linestyle="--")
    top.set_ylabel("V")
    top.legend(loc="upper left")
    top.grid(True, alpha=0.3)
    bottom.plot(time_us, data[:, 5], label="cal")
    bottom.plot(time_us, data[:, 7], label="done")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper left")
    bottom.grid(True, alpha=0.3)
    figure.suptitle("rajamp at tt: power-up, calibration, follower step (schematic)")
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    print(f"plot_macro: wrote {args.png}")


if __name__ == "__main__":
    main()
