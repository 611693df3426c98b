#!/usr/bin/env python3
"""Plot the macro bench: power-up, calibration and the follower step."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# Vectors of wrdata in benches/macro.sp, each after its own time column
VECTORS = ["out", "inp", "cal", "done", "rst_n", "vccd"] + [f"trim{bit}" for bit in range(6)]

# Times of the bench, in us
STEP_US = 12.0
CODE_US = 15.0
SETTLED_US = (15.0, 16.0)
ZOOM_US = (12.5, 16.0)


def crossing(time_us, value, level, after=0.0):
    """First rising crossing of level after a time, interpolated."""
    index = np.flatnonzero((time_us[:-1] >= after) & (value[:-1] < level) & (value[1:] >= level))
    if not len(index):
        return None
    first = index[0]
    weight = (level - value[first]) / (value[first + 1] - value[first])
    return time_us[first] + weight * (time_us[first + 1] - time_us[first])


def window_mean(time_us, value, begin, end):
    """Time-weighted mean over [begin, end], as ngspice's meas avg takes it."""
    inner = (time_us > begin) & (time_us < end)
    points = np.concatenate(([begin], time_us[inner], [end]))
    return np.trapezoid(np.interp(points, time_us, value), points) / (end - begin)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot out, inp, rst_n, cal, done, the code found "
                                                 "and the settled error of a macro bench run.")
    parser.add_argument("folder", help="output folder of signoff sim, searched for macro.txt")
    parser.add_argument("png", help="picture to write")
    args = parser.parse_args(argv)

    # Find the run
    runs = sorted(pathlib.Path(args.folder).rglob("macro.txt"))
    if len(runs) != 1:
        sys.exit(f"plot_macro: expected one macro.txt under {args.folder}, found {len(runs)}")
    print(f"plot_macro: reading {runs[0]}")
    try:
        data = np.loadtxt(runs[0])
    except ValueError as error:
        sys.exit(f"plot_macro: {runs[0]} is not a table of numbers ({error})")
    if data.ndim != 2 or data.shape[1] != 2 * len(VECTORS):
        sys.exit(f"plot_macro: {runs[0]} does not hold {', '.join(VECTORS)}")
    time_us = data[:, 0] * 1e6
    wave = {name: data[:, 2 * index + 1] for index, name in enumerate(VECTORS)}
    if time_us[-1] < SETTLED_US[1]:
        sys.exit(f"plot_macro: {runs[0]} ends at {time_us[-1]:.3g} us, before {SETTLED_US[1]:g} us")

    # Find the reset release, the end of calibration and the code
    half = np.interp(CODE_US, time_us, wave["vccd"]) / 2
    release_us = crossing(time_us, wave["rst_n"], half)
    done_us = crossing(time_us, wave["done"], half)
    if release_us is None or done_us is None:
        sys.exit("plot_macro: rst_n or done never rises")
    code = sum(1 << bit for bit in range(6) if np.interp(CODE_US, time_us, wave[f"trim{bit}"]) > half)
    print(f"plot_macro: rst_n released at {release_us:.3f} us, done at {done_us:.3f} us, code {code}")

    # Take the settled error after the step
    error_mv = (wave["out"] - wave["inp"]) * 1e3
    settled_mv = window_mean(time_us, error_mv, *SETTLED_US)
    print(f"plot_macro: settled error {settled_mv:.4f} mV over {SETTLED_US[0]:g} to {SETTLED_US[1]:g} us")

    # Draw the follower
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(8, 7.5), height_ratios=[2, 1, 1.6])
    top.plot(time_us, wave["out"], label="out")
    top.plot(time_us, wave["inp"], label="inp", linestyle="--")
    for axis in (top, middle):
        axis.axvline(release_us, color="gray", linestyle=":")
        axis.axvline(done_us, color="gray", linestyle="-.")
    top.sharex(middle)
    top.annotate(f"rst_n released\n{release_us:.2f} us", (release_us, 0.97), xycoords=("data", "axes fraction"),
                 xytext=(4, 0), textcoords="offset points", va="top", fontsize=8)
    top.annotate(f"done at {done_us:.2f} us\ncode found {code} ({code:06b})", (done_us, 0.97),
                 xycoords=("data", "axes fraction"), xytext=(4, 0), textcoords="offset points",
                 va="top", fontsize=8)
    top.set_ylabel("V")
    top.legend(loc="lower right")
    top.grid(True, alpha=0.3)

    # Draw the logic
    middle.plot(time_us, wave["rst_n"], label="rst_n", color="tab:gray")
    middle.plot(time_us, wave["cal"], label="cal", color="tab:green")
    middle.plot(time_us, wave["done"], label="done", color="tab:red")
    middle.set_xlabel("time (us)")
    middle.set_ylabel("V")
    middle.legend(loc="center right", fontsize=8)
    middle.grid(True, alpha=0.3)
    middle.set_xlim(0, time_us[-1])
    top.tick_params(labelbottom=False)

    # Zoom on the settled error
    zoom = (time_us >= ZOOM_US[0]) & (time_us <= ZOOM_US[1])
    bottom.plot(time_us[zoom], error_mv[zoom], color="tab:purple", label="out - inp")
    bottom.axvspan(*SETTLED_US, color="tab:purple", alpha=0.1)
    bottom.axhline(0, color="black", linewidth=0.5)
    bottom.hlines(settled_mv, *SETTLED_US, color="black", linestyle="--", label="mean")
    bottom.annotate(f"mean {settled_mv:.3f} mV", (np.mean(SETTLED_US), 0.95), xycoords=("data", "axes fraction"),
                    ha="center", va="top", fontsize=8)
    span = max(0.05, 1.3 * np.max(np.abs(error_mv[zoom])))
    bottom.set_ylim(-span, span)
    bottom.set_xlim(*ZOOM_US)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("mV")
    bottom.set_title(f"settled error, from {ZOOM_US[0] - STEP_US:g} us after the step at {STEP_US:g} us", fontsize=9)
    bottom.legend(loc="lower left", fontsize=8)
    bottom.grid(True, alpha=0.3)

    figure.suptitle("rajamp at tt: power-up, calibration, follower step (extracted core, scripts/plot_macro.py)")
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    plt.close(figure)
    print(f"plot_macro: wrote {args.png}")


if __name__ == "__main__":
    main()
