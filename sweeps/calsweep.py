#!/usr/bin/env python3
# Calibration sweep and its record

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.calsweep import monotonic, read_points, read_trim, residual_misses  # noqa: E402
from measure.figures import read_runs  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402
from record import ROOT, revision, run_or_replay, trees, verdict  # noqa: E402

CONFIG = "sweeps/calsweep.toml"
CORNERS = ["tt", "slow_cold"]
FORCED_MV = list(range(-15, 16))


def run_all(args, out):
    forced = ",".join(str(value) for value in FORCED_MV)
    groups = [
        ("trim", [args.signoff, "sim", CONFIG, "trim", "--corner", ",".join(CORNERS), "--schematic",
                  "-j", str(args.jobs), "--out", f"{args.out}/trim"]),
        ("sweep", [args.signoff, "sim", CONFIG, "calsweep", "--corner", ",".join(CORNERS), "--schematic",
                   "--at", f"forced_mv={forced}", "-j", str(args.jobs), "--out", f"{args.out}/sweep"]),
    ]
    results = {}
    for name, command in groups:
        log = out / f"{name}.log"
        command, tree, status, lines, seconds = run_or_replay(args, command, log, f"calsweep {name}")
        results[name] = {"tree": tree, "command": command, "status": status, "lines": lines, "seconds": seconds}
    return results


def analyse(results):
    """Per corner: trim figures, points, monotonic verdict, residual verdict, and the failures."""
    trim_runs = read_runs(results["trim"]["lines"], {"trim"})
    sweep_runs = read_runs(results["sweep"]["lines"], {"calsweep"})
    report = {}
    for corner in CORNERS:
        corner_report = {"failures": [], "trim": None, "direction": None, "against": [],
                         "misses": [], "worst": None, "slope": None}
        points = read_points(sweep_runs, corner, FORCED_MV)
        good = [point for point in points if point.error is None]
        corner_report["points"] = points
        corner_report["failures"] += [point.error for point in points if point.error]

        # Fit the raw offset against the forced one
        if len(good) >= 2:
            corner_report["slope"] = float(np.polyfit([point.forced_mv for point in good],
                                                      [point.raw_mv for point in good], 1)[0])

        # Judge the code's direction
        try:
            corner_report["direction"], corner_report["against"] = monotonic(points)
        except MeasureError as error:
            corner_report["failures"].append(f"monotonic check not made: {error}")
            if len(good) >= 2:
                direction, _ = monotonic(good)
                corner_report["failures"].append(f"over the {len(good)} points that ran, the code is "
                                                 f"{direction}")

        # Judge the residual inside the trim span
        try:
            trim = read_trim(trim_runs, corner)
            corner_report["trim"] = trim
            corner_report["misses"], corner_report["worst"] = residual_misses(points, trim)
        except MeasureError as error:
            corner_report["failures"].append(f"residual check not made: {error}")
        report[corner] = corner_report
    return report


def plot(report, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    colours = {"tt": "tab:blue", "slow_cold": "tab:red"}
    for corner, corner_report in report.items():
        good = [point for point in corner_report["points"] if point.error is None]
        failed = [point for point in corner_report["points"] if point.error is not None]
        colour = colours.get(corner)
        top.plot([point.forced_mv for point in good], [point.code for point in good], "o-",
                 markersize=3, color=colour, label=corner)
        bottom.plot([point.forced_mv for point in good], [point.residual_mv for point in good], "o-",
                    markersize=3, color=colour, label=corner)
        for axis in (top, bottom):
            axis.plot([point.forced_mv for point in failed], [0] * len(failed), "x", color=colour,
                      markersize=8, label=f"{corner} failed" if failed and axis is top else None)

        # Draw the bound over the span
        trim = corner_report["trim"]
        if trim is not None:
            low, high = max(-trim.span_low_mv, FORCED_MV[0]), min(trim.span_high_mv, FORCED_MV[-1])
            for sign in (1, -1):
                bottom.plot([low, high], [sign * trim.bound_mv] * 2, "--", color=colour, linewidth=1,
                            label=f"{corner} bound" if sign > 0 else None)
    top.set_ylabel("final code")
    top.set_ylim(-2, 65)
    top.legend(loc="upper left", fontsize=7)
    top.grid(True, alpha=0.3)
    bottom.set_ylabel("residual offset (mV)")
    bottom.set_xlabel("forced offset, threshold shift of the inn side (mV)")
    bottom.legend(loc="best", fontsize=7, ncol=2)
    bottom.grid(True, alpha=0.3)
    figure.suptitle("rajamp calibration sweep, schematic (sweeps/calsweep.py)")
    figure.tight_layout()
    figure.savefig(ROOT / path, dpi=72)
    plt.close(figure)


def corner_text(corner, corner_report):
    """Plain sentences on one corner's direction, residual and failures."""
    lines = []
    direction, against = corner_report["direction"], corner_report["against"]
    if direction == "rising":
        lines.append(f"At {corner} the code rises monotonically with the forced offset.")
    elif direction == "falling":
        lines.append(f"At {corner} the code falls monotonically with the forced offset, which is the "
                     "wrong sense for a higher code that pulls out down.")
    elif direction == "flat":
        lines.append(f"At {corner} the code does not move with the forced offset.")
    elif direction == "not monotonic":
        steps = "; ".join(f"{a.forced_mv:g} mV gives code {a.code}, {b.forced_mv:g} mV gives code {b.code}"
                          for a, b in against)
        lines.append(f"At {corner} the code is not monotonic in the forced offset ({steps}).")

    if corner_report["slope"] is not None:
        lines.append(f"The raw offset at code 32 moves {corner_report['slope']:.3f} mV for each mV of "
                     "forced offset.")

    trim, worst, misses = corner_report["trim"], corner_report["worst"], corner_report["misses"]
    if trim is not None and worst is not None:
        span = (f"from {-trim.span_low_mv:.2f} to {trim.span_high_mv:.2f} mV, with one code of "
                f"{trim.lsb_mv:.3f} mV, so the bound is {trim.bound_mv:.3f} mV")
        if misses:
            listed = ", ".join(f"{point.residual_mv:.3f} mV at {point.forced_mv:g} mV" for point in misses)
            lines.append(f"The trim span at {corner} runs {span}. The residual misses the bound at "
                         f"{len(misses)} points inside the span: {listed}.")
        else:
            lines.append(f"The trim span at {corner} runs {span}. The residual stays within it at every "
                         f"point inside the span, and the largest is {worst.residual_mv:.3f} mV at "
                         f"{worst.forced_mv:g} mV.")
    for failure in corner_report["failures"]:
        lines.append(f"Failure at {corner}: {failure}.")
    return " ".join(lines)


def points_table(report):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Forced (mV)"]
    for corner in report:
        lines += [f"     - Raw at {corner} (mV)", f"     - Code at {corner}",
                  f"     - Residual at {corner} (mV)"]
    for index, forced in enumerate(FORCED_MV):
        lines.append(f"   * - {forced}")
        for corner_report in report.values():
            point = corner_report["points"][index]
            if point.error is not None:
                lines += ["     - failed", "     - failed", "     - failed"]
                continue
            trim = corner_report["trim"]
            mark = ""
            if trim is not None and trim.inside(point.forced_mv) and abs(point.residual_mv) > trim.bound_mv:
                mark = " (missed)"
            elif trim is not None and not trim.inside(point.forced_mv):
                mark = " (outside span)"
            lines += [f"     - {point.raw_mv:.3f}", f"     - {point.code}",
                      f"     - {point.residual_mv:.3f}{mark}"]
    return lines


def write_doc(path, image, results, report, jobs):
    total = sum(result["seconds"] for result in results.values())
    lines = [
        ".. Generated by sweeps/calsweep.py (make calsweep). Do not edit by hand.",
        "",
        "Calibration sweep",
        "=================",
        "",
        "The start-up calibration is run with an input offset forced into the pair, from -15 mV to",
        "+15 mV in 1 mV steps, at tt and slow_cold. The offset is forced as mismatch would set it: the",
        "threshold of each of the eight fingers on the inn side of the pair (xm1a to xm1h in",
        "rajamp_stage1) is shifted through its BSIM4 instance parameter delvto. The shift is added to",
        "the value that the PDK's expression already gave the finger, so the corner's own threshold shift",
        "and the mismatch term are kept. These runs draw no mismatch, so that term is zero here. A positive",
        "forced offset lowers the inn side's threshold magnitude and moves out above inp. Note that the",
        "offset seen at the input is a little smaller than the threshold shift, and the results give",
        "the slope of the raw offset at code 32 for each corner.",
        "",
        "Each run holds reset until 4 us with the follower at code 32 (the raw offset is taken from 3 to",
        "4 us), then lets the search run, and takes the final code at 13 us and the residual offset",
        "(out minus inp) from 13 to 14 us. The code is expected to rise with the forced offset, because",
        "a higher code pulls out down. The residual must stay within half a code plus 0.1 mV wherever",
        "the forced offset lies inside the trim span, which runs from minus span_low_mv to span_high_mv",
        "of the trim bench at the same corner. One code is that bench's lsb_mv.",
        "",
        f".. figure:: {Path(image).name}",
        "",
        "   Final code and residual offset against the forced offset. Dashed lines are the residual",
        "   bound over the trim span.",
        "",
        "Results",
        "-------",
        "",
    ]
    for corner, corner_report in report.items():
        lines += [corner_text(corner, corner_report), ""]
    lines += [*points_table(report), "", "Running the sweep", "-----------------", "",
              "You run the sweep and rewrite this page and its figure with::", "", "   make calsweep", "",
              f"The target runs these commands with ``-j {jobs}``, each in its own folder under "
              "build/sweeps/calsweep:", ""]
    for name, result in results.items():
        command = " ".join(result["command"]).replace(f"{ROOT}/", "")
        lines.append(f"* ``{command}`` (exit {result['status']}, "
                     f"{result['seconds']:.0f} s)")
    lines += [
        "",
        f"This page was written from revision {trees(results)}. Every figure is from the schematic,",
        "because the device names that the sweep alters exist only under ``--schematic``. The testbench",
        "is benches/calsweep.sp and the analysis is measure/calsweep.py. The make target fails when",
        f"the code is not monotonic, a residual misses its bound or a run failed. The runs took {total:.0f} s.",
        "",
    ]
    (ROOT / path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="Run the calibration sweep and write its record.")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/sweeps/calsweep")
    parser.add_argument("--doc", default="doc/calsweep.rst")
    parser.add_argument("--image", default="doc/calsweep.png")
    parser.add_argument("--from-logs", action="store_true",
                        help="rewrite the record from the logs of the last run")
    args = parser.parse_args()

    # Run the trim bench and the sweep
    args.tree = None if args.from_logs else revision({args.doc, args.image})
    results = run_all(args, ROOT / args.out)
    for name, result in results.items():
        if result["status"]:
            print(f"calsweep: {name} exited with {result['status']}: {verdict(result['lines'])}")

    # Analyse and record
    report = analyse(results)
    plot(report, args.image)
    write_doc(args.doc, args.image, results, report, args.jobs)
    print(f"calsweep: wrote {args.doc} and {args.image}")

    # Fail on any miss
    bad = False
    for corner, corner_report in report.items():
        print(f"calsweep: {corner_text(corner, corner_report)}")
        if (corner_report["failures"] or corner_report["misses"]
                or corner_report["direction"] != "rising"):
            bad = True
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
