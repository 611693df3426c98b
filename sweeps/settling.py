#!/usr/bin/env python3
# Settling against load capacitance and its record

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.settling import FIGURE, LOADS_PF, settling_points  # noqa: E402
from record import ROOT, revision, run_or_replay, verdict  # noqa: E402

CONFIG = "sweeps/settling.toml"
CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:red", "fast_hot": "tab:green"}
PNG_LIMIT = 100_000


def load_setting(load_pf):
    """The --at value of a load, as signoff sim prints it back."""
    return f"{load_pf * 1e-12!r}"


def run(args, out):
    loads = ",".join(load_setting(load) for load in LOADS_PF)
    command = [args.signoff, "sim", CONFIG, "settling", "--corner", ",".join(CORNERS), "--samples", "0",
               "--at", f"cload={loads}", "-j", str(args.jobs), "--out", f"{args.out}/runs"]
    command, tree, status, lines, seconds = run_or_replay(args, command, out / "settling.log", "settling")
    return {"tree": tree, "command": command, "status": status, "lines": lines, "seconds": seconds}


def write_table(path, points, tree):
    with open(ROOT / path, "w", newline="") as file:
        file.write(f"# written by sweeps/settling.py (make settling) from revision {tree}\n")
        writer = csv.writer(file)
        writer.writerow(["corner", "cload_pf", FIGURE])
        for corner, by_load in points.items():
            for load_pf, value in sorted(by_load.items()):
                writer.writerow([corner, f"{load_pf:g}", f"{value:.6g}"])


def plot(points, path, tree):
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner, by_load in points.items():
        loads = sorted(by_load)
        axis.plot(loads, [by_load[load] for load in loads], "o-", color=COLOURS.get(corner), label=corner)
    axis.set_xlabel("load capacitance (pF)")
    axis.set_ylabel("settling time to 0.1% (us)")
    axis.set_xlim(0, max(LOADS_PF) + 1)
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.suptitle("rajamp follower, 0.4 V to 0.9 V step, settling to 0.5 mV\n"
                    f"make settling, revision {tree.split(',')[0]} (sweeps/settling.py)", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / path, dpi=72)
    plt.close(figure)
    size = (ROOT / path).stat().st_size
    if size > PNG_LIMIT:
        sys.exit(f"settling: {path} is {size} bytes, over {PNG_LIMIT}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the follower step at each load and corner, and write "
                                                 "its record and plot.")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/sweeps/settling")
    parser.add_argument("--image", default="doc/datasheet_settling.png")
    parser.add_argument("--from-logs", action="store_true",
                        help="rewrite the table and the plot from the log of the last run")
    args = parser.parse_args(argv)
    out = ROOT / args.out

    # Run the sweep
    args.tree = None if args.from_logs else revision({args.image})
    result = run(args, out)
    points, failures = settling_points(result["lines"], CORNERS, LOADS_PF)
    if result["status"]:
        failures.insert(0, f"signoff sim exited with {result['status']}: {verdict(result['lines'])}")

    # Record and plot what ran
    write_table(f"{args.out}/settling.csv", points, result["tree"])
    print(f"settling: wrote {args.out}/settling.csv", flush=True)
    for corner, by_load in points.items():
        listed = ", ".join(f"{value:.3g} us at {load:g} pF" for load, value in sorted(by_load.items()))
        print(f"settling: {corner}: {listed or 'nothing'}", flush=True)

    # Fail on any run that gave no figure, and keep the last plot then
    if failures:
        for failure in failures:
            print(f"settling: failed: {failure}", file=sys.stderr)
        print(f"settling: {args.image} is left as it was", file=sys.stderr)
        return 1
    plot(points, args.image, result["tree"])
    print(f"settling: wrote {args.image}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
