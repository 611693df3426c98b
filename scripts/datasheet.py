#!/usr/bin/env python3
# rajamp datasheet

import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sweeps"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import record  # noqa: E402
from measure.config import read_config  # noqa: E402
from measure.calsweep import monotonic, read_points, read_trim, residual_misses  # noqa: E402
from measure.figures import judge, read_runs  # noqa: E402
from measure.wrdata import MeasureError, read_table, read_transient  # noqa: E402

CONFIG = "signoff/rajamp.toml"
CORE_CONFIG = "signoff/rajamp_core.toml"
PNG_LIMIT = 100_000
GENERATOR = "scripts/datasheet.py"

GROUPS = ["Amplifier", "Offset and calibration", "Power-down and wake", "Follower and input range", "Resistive load",
          "Supply current", "Noise and supply rejection", "Calibration logic"]


@dataclass
class Label:
    group: str
    text: str
    worst: str = ""
    source: str = ""
    where: str = ""


# Rows of the electrical table, in the order printed. Each gives its group,
# its label and, for a row with no bound, which end is the worst.
ROWS = {
    "gain": Label("Amplifier", "DC open-loop gain"),
    "ugb": Label("Amplifier", "Unity-gain bandwidth"),
    "phase_margin": Label("Amplifier", "Phase margin, unity-gain follower"),
    "core_phase_margin": Label("Amplifier", "Phase margin, rajamp_core sign-off run"),
    "offset": Label("Offset and calibration", "Offset after calibration, worst sample"),
    "offset_raw": Label("Offset and calibration", "Offset before trim (code 32), worst sample", "high"),
    "trim_span": Label("Offset and calibration", "Trim span, smaller side"),
    "cal_time": Label("Offset and calibration", "Calibration done after power-on"),
    "clock_independence": Label("Offset and calibration", "Code with a 4 us clock less code with a 1 us clock"),
    "clock_independence_fast": Label("Offset and calibration",
                                     "Code with a 0.8 us clock less code with a 1 us clock"),
    "preset_length": Label("Offset and calibration", "Longest o1 preset after a clock edge", "high"),
    "comparator_margin": Label("Offset and calibration", "Least distance of cmp_n from vccd/2 at a decision",
                               "low"),
    "model_agreement": Label("Offset and calibration", "Model against transistors, residual offset, worst seed",
                             source="model"),
    "residual_spread": Label("Offset and calibration", "Residual offset spread (sigma of 1000 draws)", "high",
                             source="model"),
    "wake": Label("Power-down and wake", "Wake to 0.1% of a 0.5 V step, codes 16 and 48"),
    "startup": Label("Power-down and wake", "Bias start-up"),
    "interrupted_offset": Label("Power-down and wake", "Offset after a search interrupted by power-down"),
    "interrupted_cal": Label("Power-down and wake", "Highest level of cal while asleep mid-search"),
    "interrupted_vccd": Label("Power-down and wake", "vccd current while asleep mid-search"),
    "vddsw_peak": Label("Power-down and wake", "Peak of vddsw above vdda at power-down entry"),
    "function_typ": Label("Follower and input range", "Settled follower error at 0.9 V (tt row)"),
    "function": Label("Follower and input range", "Settled follower error at 0.9 V"),
    "function_low": Label("Follower and input range", "Settled follower error at 0.4 V"),
    "function_low_fast_low_supply": Label("Follower and input range",
                                          "Settled follower error at 0.4 V, both supplies at 1.62 V"),
    "input_range": Label("Follower and input range", "Lowest input within 1.5 mV of the error at 0.9 V"),
    "input_range_fast_low_supply": Label("Follower and input range",
                                         "Lowest input, both supplies at 1.62 V"),
    "pm_mismatch": Label("Amplifier", "Phase margin with mismatch, worst of 10 samples"),
    "pm_heavy_low_supply": Label("Amplifier", "Phase margin with 6 pF, both supplies at 1.62 V"),
    "drive_error": Label("Resistive load", "Settled error, gain -1 into 2 kOhm, out at 0.2 V and vdda - 0.2 V"),
    "drive_gain": Label("Resistive load", "Loop gain of the follower into 2 kOhm and 5 pF"),
    "drive_pm": Label("Resistive load", "Phase margin of the follower into 2 kOhm and 5 pF"),
    "drive_pm_low": Label("Resistive load", "Phase margin of the follower into 2 kOhm and 5 pF, input at 0.4 V"),
    "drive_wake": Label("Resistive load", "Wake to 0.1% into 2 kOhm, input stepping from 0.9 V to 0.4 V"),
    "output_quiescent": Label("Resistive load", "Output-stage quiescent current", "high"),
    "g7_pole": Label("Resistive load", "Pole at M7's gate", "low"),
    "sink_peak": Label("Resistive load", "Sink current, out at 0.2 V", "low"),
    "source_peak": Label("Resistive load", "Source current, out at vdda - 0.2 V", "low"),
    "header_drop": Label("Resistive load", "Header drop at the source current", "high"),
    "slew_up": Label("Resistive load", "Rising slew into 2 kOhm and 5 pF", "low"),
    "slew_down": Label("Resistive load", "Falling slew into 2 kOhm and 5 pF", "low"),
    "idd_active": Label("Supply current", "Active current of vdda"),
    "ipd": Label("Supply current", "Power-down current of vdda at 70 C"),
    "register_leakage": Label("Supply current", "Held register leakage of vccd at 70 C", "high"),
    "noise": Label("Noise and supply rejection", "Input noise at 1 kHz"),
    "psrr": Label("Noise and supply rejection", "PSRR of vdda at 1 kHz"),
    "logic_bench": Label("Calibration logic", "Failed checks of the logic testbench", source="RTL",
                         where="once, at RTL"),
    "logic_reset": Label("Calibration logic", "Unknown outputs after reset", source="RTL", where="once, at RTL"),
    "flow_violations": Label("Calibration logic", "Routing violations", source="flow", where="once"),
    "flow_setup_slack": Label("Calibration logic", "Worst setup slack with a 5% derate", source="flow",
                              where="slow and fast Liberty"),
    "flow_hold_slack": Label("Calibration logic", "Worst hold slack with a 5% derate", source="flow",
                             where="slow and fast Liberty"),
}

SOURCES = {
    "core": "extracted core",
    "schematic": "schematic",
    "model": "model",
    "RTL": "RTL (Icarus)",
    "flow": "OpenROAD flow",
}

WHERE = re.compile(r"^(?P<corner>[A-Za-z_]\w*)(?: sample (?P<sample>\d+))?(?P<settings>(?: \w+=\S+)*)$")
NAME = re.compile(r"^[A-Za-z_]\w*$")
FIGURE_LINE = re.compile(r"^(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")
EXTRACTED = re.compile(r"^\* (\w+), extracted by Magic$", re.M)
CORE = frozenset({"rajamp_stage1", "rajamp_stage2"})
REVISION = re.compile(r"revision ([0-9a-f]{7,40}(?:, with [^.]*)?)")


class DatasheetError(Exception):
    pass


# Sign-off values

@dataclass
class Value:
    row: str
    where: str
    corner: str
    sample: int | None
    settings: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    """Rows of a sign-off values.csv; a missing file or a garbled line raises."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path} ({getattr(error, 'strerror', None) or error})") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: the first line is not row,where,value,unit,netlist")

    values = []
    seen = set()
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != 5:
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, expected 5")
        row, where, text_value, unit, netlist = (item.strip() for item in fields)
        match = WHERE.match(where)
        if not NAME.match(row) or not match or not NAME.match(netlist):
            raise DatasheetError(f"{path} line {number}: cannot read {','.join(fields)!r}")
        try:
            number_value = float(text_value)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: value {text_value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path} line {number}: value is {text_value}")
        if (row, where) in seen:
            raise DatasheetError(f"{path} line {number}: {row} at {where} is given twice")
        seen.add((row, where))
        sample = int(match["sample"]) if match["sample"] is not None else None
        values.append(Value(row, where, match["corner"], sample, match["settings"].strip(), number_value,
                            unit, netlist))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def worst_direction(row, label):
    """'high' when the largest value is the worst, 'low' when the smallest is."""
    if row.get("max") is not None:
        return "high"
    if row.get("min") is not None:
        return "low"
    if label.worst not in ("high", "low"):
        raise DatasheetError(f"row {row['name']} has no bound, and the datasheet does not say which end is worst")
    return label.worst


def worst_of_samples(values, direction):
    """The worst of several values of one corner."""
    if not values:
        raise DatasheetError("no values to take the worst of")
    pick = max if direction == "high" else min
    return pick(values, key=lambda value: value.value)


@dataclass
class Summary:
    per_corner: dict
    minimum: float
    typical: float | None
    maximum: float
    samples: int
    settings: str
    unit: str


def summarise(values, direction, typical_corner="tt"):
    """Worst over the samples at each corner, then the least, typical and greatest over the corners."""
    if not values:
        raise DatasheetError("no values")
    rows = {value.row for value in values}
    if len(rows) != 1:
        raise DatasheetError(f"values of several rows summarised together: {', '.join(sorted(rows))}")
    units = {value.unit for value in values}
    if len(units) != 1:
        raise DatasheetError(f"row {values[0].row} has several units: {', '.join(sorted(units))}")

    # Group by corner
    groups = {}
    for value in values:
        groups.setdefault(value.corner, []).append(value)
    per_corner = {}
    counts = set()
    settings = set()
    for corner, group in groups.items():
        sampled = [value.sample is not None for value in group]
        if any(sampled) and not all(sampled):
            raise DatasheetError(f"row {group[0].row} at {corner} mixes samples and a nominal run")
        if not any(sampled) and len(group) > 1:
            raise DatasheetError(f"row {group[0].row} has {len(group)} nominal values at {corner}: "
                                 f"{', '.join(value.where for value in group)}")
        per_corner[corner] = worst_of_samples(group, direction).value
        counts.add(len(group) if all(sampled) else 0)
        settings |= {value.settings for value in group}
    if len(counts) != 1:
        raise DatasheetError(f"row {values[0].row} has unequal numbers of samples at its corners")
    if len(settings) != 1:
        raise DatasheetError(f"row {values[0].row} is run at several settings: {', '.join(sorted(settings))}")

    numbers = list(per_corner.values())
    return Summary(per_corner, min(numbers), per_corner.get(typical_corner), max(numbers), counts.pop(),
                   settings.pop(), values[0].unit)


# Configurations and runs

def load_config(path):
    """A configuration with its includes, as a list of tables."""
    try:
        return [table for _, table in read_config(path, ROOT)]
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


def spec_rows(tables):
    rows = {}
    for table in tables:
        for row in table.get("spec", []):
            rows[row["name"]] = row
    return rows


def corner_table(tables):
    corners = [corner for table in tables for corner in table.get("corner", [])]
    if not corners:
        raise DatasheetError("the configuration defines no corners")
    return corners


@dataclass
class SignoffRun:
    name: str
    folder: Path
    verdict_line: str
    revision: str
    report: dict
    values: list


def sha256(path):
    digest = hashlib.sha256()
    with open(path, "rb") as file:
        for block in iter(lambda: file.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def git(*arguments):
    try:
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"cannot run git ({error.strerror})") from None
    if result.returncode:
        raise DatasheetError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout


def run_revision(folder, inputs):
    """Revision of the checkout that a sign-off run was made from, checked by its input hashes.

    signoff records the hash of every input but not the revision, so each input
    must still match the checkout, and the inputs that differ from HEAD are named.
    """
    if not inputs:
        raise DatasheetError(f"{folder}/report.json lists no inputs, so its revision cannot be found")
    paths = []
    for name, digest in sorted(inputs.items()):
        path = os.path.normpath(name)

        # Skip what the build makes from tracked sources, because every redraw
        # stamps its write time into the GDS.
        if path.startswith("build/"):
            continue
        try:
            current = sha256(ROOT / path)
        except OSError as error:
            raise DatasheetError(f"{folder} was run on {path}, which cannot be read now ({error.strerror})") \
                from None
        if current != digest:
            raise DatasheetError(f"{folder} is not a run of this checkout: {path} has changed since; "
                                 "run signoff again")
        paths.append(path)

    head = git("rev-parse", "--short=12", "HEAD").strip()
    status = git("status", "--porcelain", "--", *sorted(set(paths))).splitlines()
    changed = sorted({line[3:] for line in status})
    if not changed:
        return f"{head}, with no uncommitted change to its inputs"
    return f"{head}, with uncommitted changes to {', '.join(changed)}"


def read_signoff_run(folder, log, name):
    folder, log = Path(folder), Path(log)
    report_path = folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {report_path} ({error.strerror}); run signoff run for {name}") \
            from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path} is not JSON ({error})") from None
    if report.get("name") != name or "verdict" not in report:
        raise DatasheetError(f"{report_path} is not the report of a run of {name}")

    # Take the verdict line, which must agree with the report
    try:
        lines = [line for line in log.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"cannot read the sign-off log {log} ({error.strerror})") from None
    if not lines or not lines[-1].startswith(f"SIGNOFF {report['verdict']} {name}"):
        last = lines[-1] if lines else "nothing"
        raise DatasheetError(f"{log} ends with {last!r}, not the verdict of {report_path} "
                             f"(SIGNOFF {report['verdict']} {name})")

    revision = run_revision(folder, report.get("inputs"))
    values = read_values(folder / "spec" / "values.csv")
    return SignoffRun(name, folder, lines[-1], revision, report, values)


def spec_reason(report, name):
    """signoff's text on a row, from its item or, for a stretch row, its note."""
    spec = report.get("checks", {}).get("spec", {})
    for item in spec.get("items", []):
        if item.get("name") == name:
            return item.get("text")
    for note in spec.get("notes", []):
        if note.startswith(f"stretch row {name}, "):
            return note.split(", ", 1)[1].removeprefix("not measured: ")
    return None


# Records of make crossings, make calsweep and make model

@dataclass
class SweepRecord:
    name: str
    revisions: list
    lines: list


MISSED_ROW = re.compile(r"^row \w+, missed ")
UNJUDGED_ROW = re.compile(r"^row \w+, not measured")


def only_misses(status, lines):
    """True when signoff sim exited 1 because rows missed, each run having given its figures.

    Such a log is a complete record whose misses the crossings table prints as missed. Any row
    not measured, or another exit status, leaves the record incomplete.
    """
    return (status == 1 and any(MISSED_ROW.match(line) for line in lines)
            and not any(UNJUDGED_ROW.match(line) for line in lines))


def read_sweep(folder, name):
    logs = sorted(Path(folder).glob("*.log"))
    if not logs:
        raise DatasheetError(f"no logs of make {name} in {folder}; run make {name}")
    revisions, lines = [], []
    for log in logs:
        try:
            _, tree, status, log_lines, _ = record.read_log(log)
        except SystemExit as error:
            raise DatasheetError(f"make {name}: {error.code}") from None
        if status and not only_misses(status, log_lines):
            raise DatasheetError(f"{log}: the last make {name} exited with {status}; run it again")
        if tree not in revisions:
            revisions.append(tree)
        lines += log_lines
    return SweepRecord(name, revisions, lines)


def crossing_worsts(sweep, rows):
    """Worst value of each bounded figure over the crossings, with the crossing that gave it."""
    benches = {figure.split(".")[0] for figure in rows}
    try:
        runs = read_runs(sweep.lines, benches)
    except MeasureError as error:
        raise DatasheetError(f"make crossings: {error}") from None
    if not runs:
        raise DatasheetError("make crossings: its logs print no run")
    # A sampled row's summary over its samples ("CORNER mismatch: name=least..greatest(sigma s)")
    # is not one run, and the table takes each figure from the runs without mismatch.
    runs = {key: run for key, run in runs.items() if not run.where.endswith(" mismatch")}
    failed = [run for run in runs.values() if run.error is not None]
    if failed:
        raise DatasheetError(f"make crossings: {failed[0].bench} {failed[0].where} failed ({failed[0].error})")

    worsts = {}
    for figure, row in rows.items():
        bench, name = figure.split(".")
        found = []
        for run in runs.values():
            if run.bench == bench and name in run.figures:
                try:
                    found.append((run.figure(name), run.where))
                except MeasureError as error:
                    raise DatasheetError(f"make crossings: {error}") from None
        if not found:
            continue
        pick = max if row.get("max") is not None else min
        worsts[figure] = (*pick(found), len(found))
    if not worsts:
        raise DatasheetError("make crossings: no bounded figure was printed")
    return worsts


def calsweep_summary(sweep):
    """Per corner: the trim bench, the code range and the worst residual inside the span."""
    try:
        trim_runs = read_runs(sweep.lines, {"trim"})
        sweep_runs = read_runs(sweep.lines, {"calsweep"})
    except MeasureError as error:
        raise DatasheetError(f"make calsweep: {error}") from None
    corners = {}
    for corner, where in (key[1].split(" ", 1) for key in sweep_runs):
        match = re.fullmatch(r"forced_mv=(\S+)", where)
        if not match:
            raise DatasheetError(f"make calsweep: cannot read the setting {where!r}")
        corners.setdefault(corner, []).append(float(match[1]))
    if not corners:
        raise DatasheetError("make calsweep: its logs print no sweep run")

    summary = {}
    for corner, forced in corners.items():
        forced = sorted(forced)
        try:
            points = read_points(sweep_runs, corner, [int(value) if value.is_integer() else value
                                                      for value in forced])
            trim = read_trim(trim_runs, corner)
            direction, _ = monotonic(points)
            misses, worst = residual_misses(points, trim)
        except MeasureError as error:
            raise DatasheetError(f"make calsweep at {corner}: {error}") from None
        summary[corner] = {"trim": trim, "points": points, "direction": direction, "misses": misses,
                           "worst": worst}
    return summary


@dataclass
class ModelValue:
    figure: str
    corner: str
    sample: int | None
    model: float
    transistor: float | None
    unit: str


def read_model_values(path, corners):
    """Lines of build/model/values.csv; a missing file or a garbled line raises."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path} ({getattr(error, 'strerror', None) or error}); "
                             "run make model") from None
    lines = list(csv.reader(text.splitlines()))
    header = ["figure", "corner", "sample", "model", "transistor", "unit"]
    if not lines or lines[0] != header:
        raise DatasheetError(f"{path}: the first line is not {','.join(header)}")

    values = []
    seen = set()
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != 6:
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, expected 6")
        figure, corner, sample, model, transistor, unit = (item.strip() for item in fields)
        if not NAME.match(figure) or corner not in corners or not re.fullmatch(r"\d*", sample):
            raise DatasheetError(f"{path} line {number}: cannot read {','.join(fields)!r}")
        numbers = []
        for text_value in (model, transistor):
            if text_value == "":
                numbers.append(None)
                continue
            try:
                numbers.append(float(text_value))
            except ValueError:
                raise DatasheetError(f"{path} line {number}: {text_value!r} is not a number") from None
            if not math.isfinite(numbers[-1]):
                raise DatasheetError(f"{path} line {number}: {text_value} is not finite")
        if numbers[0] is None:
            raise DatasheetError(f"{path} line {number}: no model value")
        key = (figure, corner, sample)
        if key in seen:
            raise DatasheetError(f"{path} line {number}: {figure} at {corner} sample {sample or '-'} "
                                 "is given twice")
        seen.add(key)
        values.append(ModelValue(figure, corner, int(sample) if sample else None, numbers[0], numbers[1], unit))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def model_summary(values, corners):
    """Residual spread at each corner and the worst model-transistor difference of each figure."""
    spread = {}
    for value in values:
        if value.figure == "residual_sigma_mv":
            if value.corner in spread:
                raise DatasheetError(f"make model gives residual_sigma_mv twice at {value.corner}")
            spread[value.corner] = value.model
    missing = [corner for corner in corners if corner not in spread]
    if missing:
        raise DatasheetError(f"make model gives no residual_sigma_mv at {', '.join(missing)}")

    # Take the worst difference of each figure that has both
    differences = {}
    for value in values:
        if value.transistor is None:
            continue
        entry = differences.setdefault(value.figure, {"unit": value.unit, "corners": {}})
        difference = value.model - value.transistor
        best = entry["corners"].get(value.corner)
        if best is None or abs(difference) > abs(best[0]):
            entry["corners"][value.corner] = (difference, value.sample, value.model, value.transistor)
    if "residual_mv" not in differences or any(corner not in differences["residual_mv"]["corners"]
                                               for corner in corners):
        raise DatasheetError("make model gives no model and transistor residual_mv at every corner")
    return spread, differences


def record_revision(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({error.strerror}); run make {name}") from None
    found = REVISION.findall(" ".join(text.split()))
    if not found:
        raise DatasheetError(f"{path} names no revision, so the run of make {name} cannot be named")
    return found[0]


def check_png(path, name):
    try:
        head = Path(path).read_bytes()[:8]
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({error.strerror}); run make {name}") from None
    if head != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{path} is not a PNG file")
    size = Path(path).stat().st_size
    if size > PNG_LIMIT:
        raise DatasheetError(f"{path} is {size} bytes, over {PNG_LIMIT}")


def read_printed(path):
    """Figures that a deck printed as 'name = number' in its ngspice log."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({error.strerror})") from None
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match["name"]] = float(match["value"])
            except ValueError:
                continue
    return figures


# Plots

CORNER_COLOURS = {"tt": "tab:blue", "slow_cold": "tab:red", "fast_hot": "tab:green"}


def run_folder(run, bench, corner):
    folder = run.folder / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder} does not exist; the sign-off run has no {bench} run at {corner}")
    return folder


def read_wave(path, columns):
    try:
        return read_table(path, columns)
    except MeasureError as error:
        raise DatasheetError(f"{path}: {error}") from None


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > PNG_LIMIT:
        raise DatasheetError(f"{path} is {size} bytes, over {PNG_LIMIT}")
    print(f"datasheet: wrote {path} ({size // 1000} kB)", flush=True)


def plot_loop(run, corners, path, source):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.2), sharex=True)
    for corner in corners:
        table = read_wave(run_folder(run, "ac", corner) / "loop.txt", 3)
        loop = table[:, 1] + 1j * table[:, 2]
        colour = CORNER_COLOURS.get(corner)
        top.semilogx(table[:, 0], 20 * np.log10(np.abs(loop)), color=colour, label=corner)
        bottom.semilogx(table[:, 0], np.degrees(np.unwrap(np.angle(loop))), color=colour, label=corner)
    top.axhline(0, color="black", linewidth=0.6)
    bottom.axhline(-180, color="black", linewidth=0.6)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"rajamp loop gain of the follower, {source} ({GENERATOR})", fontsize=10)
    save(figure, path)


def plot_wake(run, corners, path, source, wake):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True, height_ratios=[1, 1.2])
    for corner in corners:
        folder = run_folder(run, "wake", corner)
        colour = CORNER_COLOURS.get(corner)
        for code, style in (("16", "-"), ("48", "--")):
            try:
                time, vectors = read_transient(folder / f"wake{code}.txt")
            except MeasureError as error:
                raise DatasheetError(f"{folder / f'wake{code}.txt'}: {error}") from None
            out = vectors[0]
            final = out[time >= time[-1] - 0.02 * (time[-1] - time[0])].mean()
            top.plot(time * 1e6, out, style, color=colour, linewidth=1, label=f"{corner}, code {code}")
            bottom.plot(time * 1e6, 1e3 * (out - final), style, color=colour, linewidth=1)
        bottom.axvline(2 + wake.per_corner[corner], color=colour, linestyle=":", linewidth=1)
    for sign in (1, -1):
        bottom.axhline(sign * 0.5, color="black", linewidth=0.6)
    top.set_ylabel("out (V)")
    top.legend(fontsize=7, ncol=3, loc="upper right")
    bottom.set_ylim(-5, 5)
    bottom.set_xlim(1.5, 5)
    bottom.set_ylabel("out less its final value (mV)")
    bottom.set_xlabel("time (us); pd falls at 2 us, dotted lines mark the wake figure")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"rajamp wake from power-down, 0.4 V to 0.9 V step, {source} ({GENERATOR})", fontsize=10)
    save(figure, path)


def plot_drive(run, corners, path, source, row):
    """Settled error of the inverting gain of -1 into 2 kOhm against the ideal output."""
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in corners:
        table = read_wave(run_folder(run, "drive", corner) / "drivesweep.txt", 4)
        ideal, error = table[:, 1], table[:, 3]
        inside = (ideal > -0.05) & (ideal < 2.05)
        axis.plot(ideal[inside], error[inside], color=CORNER_COLOURS.get(corner), label=corner)
    bound = row.get("max")
    if bound is None:
        raise DatasheetError(f"row {row['name']} has no upper limit to draw")
    for sign in (1, -1):
        axis.axhline(sign * bound, color="gray", linestyle="--", linewidth=1,
                     label=f"{limit_text(row)} at 0.2 V and vdda - 0.2 V" if sign > 0 else None)
    axis.set_ylim(-3 * bound, 3 * bound)
    axis.set_xlim(0, 2.0)
    axis.set_xlabel("ideal output (V), 2 kOhm and 5 pF to 0.9 V")
    axis.set_ylabel("out less the ideal output (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.suptitle(f"rajamp settled error, inverting gain of -1, code 32, {source} ({GENERATOR})", fontsize=10)
    save(figure, path)


def plot_spectrum(run, corners, bench, file_name, scale, ylabel, title, path, logarithmic, row):
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in corners:
        table = read_wave(run_folder(run, bench, corner) / file_name, 2)
        if not np.all(table[:, 0] > 0):
            raise DatasheetError(f"{run_folder(run, bench, corner) / file_name}: frequency not above 0")
        plot = axis.loglog if logarithmic else axis.semilogx
        plot(table[:, 0], scale * table[:, 1], color=CORNER_COLOURS.get(corner), label=corner)
    bound = row.get("max", row.get("min"))
    if bound is not None:
        axis.axhline(bound, color="gray", linestyle="--", linewidth=1, label=f"{limit_text(row)} at 1 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.suptitle(f"{title} ({GENERATOR})", fontsize=10)
    save(figure, path)


# Text

def number(value, unit=""):
    if value is None:
        return ""
    if value == 0:
        return "0"
    if value == round(value) and unit == "" and abs(value) < 1e6:
        return str(int(value))
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    return f"{value:.3g}"


def span_text(summary, unit):
    low, high = number(summary.minimum), number(summary.maximum)
    return f"{low} {unit} at every corner" if low == high else f"{low} to {high} {unit} over the corners"


def limit_text(row):
    parts = []
    if row.get("min") is not None and row.get("max") is not None and row["min"] == row["max"]:
        parts.append(f"exactly {number(row['min'])}")
    else:
        if row.get("min") is not None:
            parts.append(f"at least {number(row['min'])}")
        if row.get("max") is not None:
            parts.append(f"at most {number(row['max'])}")
    if not parts:
        return "reported"
    text = " and ".join(parts)
    return f"stretch, {text}" if row.get("stretch") else text


def where_text(summary, corners):
    names = list(summary.per_corner)
    text = ", ".join(names) if len(names) < len(corners) else "every corner"
    if summary.samples:
        text += f", worst of {summary.samples} samples"
    for setting in summary.settings.split():
        name, value = setting.split("=", 1)
        text += f", {value} C" if name == "temp" else f", {'vdda' if name == 'vdd' else name} {value} V"
    return text


def status_text(row, summary):
    bound = {"minimum": row.get("min"), "maximum": row.get("max")}
    statuses = {judge(value, *bound.values()) for value in summary.per_corner.values()}
    if statuses == {"reported"}:
        return "reported"
    status = "missed" if "missed" in statuses else "met"
    return f"{status} (stretch)" if row.get("stretch") else status


def extracted_cells(run, bench):
    """Cells that every run of a bench simulated from their extracted layout.

    values.csv of a models configuration names every netlist "schematic", even
    where a cell with a layout key was extracted, so the runs' own netlists are read.
    """
    found = None
    netlists = sorted((run.folder / "spec" / bench).glob("*/cells.spice"))
    if not netlists:
        raise DatasheetError(f"{run.folder}/spec/{bench} holds no cells.spice, so the source of its "
                             "figures is unknown")
    for netlist in netlists:
        cells = frozenset(EXTRACTED.findall(netlist.read_text()))
        if found is not None and cells != found:
            raise DatasheetError(f"the runs of {bench} in {run.folder} do not simulate the same netlists")
        found = cells
    return found


def source_text(label, cells):
    if label.source:
        return SOURCES[label.source]
    if not cells:
        return SOURCES["schematic"]
    if not CORE <= cells:
        return f"extracted {', '.join(sorted(cells))}"
    others = sorted(cells - CORE)
    return SOURCES["core"] + (f" and {', '.join(others)}" if others else "")


def table_lines(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def readme_section(readme, title):
    """Text under a '## title' heading of the README, up to the next heading."""
    match = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## |\Z)", readme, re.M | re.S)
    if not match:
        raise DatasheetError(f"README.md has no '## {title}' section")
    return match[1].strip()


def readme_block(section, title):
    match = re.search(r"^```\n(.*?)^```", section, re.M | re.S)
    if not match:
        raise DatasheetError(f"the '{title}' section of README.md holds no diagram")
    return match[1].rstrip()


def readme_table(section, title):
    lines = [line for line in section.splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"the '{title}' section of README.md holds no table")
    return lines


# Electrical table

def electrical_rows(runs, config_rows, corner_names):
    """Lines of the electrical table by group, and the summaries by row name."""
    values = {}
    owner = {}
    for run in runs:
        for value in run.values:
            values.setdefault(value.row, []).append(value)
            if owner.setdefault(value.row, run) is not run:
                raise DatasheetError(f"row {value.row} is in more than one sign-off run")
    unknown = sorted(set(values) - set(config_rows))
    if unknown:
        raise DatasheetError(f"values.csv holds rows that no configuration defines: {', '.join(unknown)}")
    unlabelled = sorted(set(config_rows) - set(ROWS))
    if unlabelled:
        raise DatasheetError(f"rows with no datasheet label: {', '.join(unlabelled)}")

    groups = {group: [] for group in GROUPS}
    summaries = {}
    for name, label in ROWS.items():
        if name not in config_rows:
            raise DatasheetError(f"the datasheet lists row {name}, which no configuration defines")
        row = config_rows[name]
        if name not in values:
            reason = None
            for run in runs:
                reason = reason or spec_reason(run.report, name)
            if reason is None:
                raise DatasheetError(f"row {name} has no value in the sign-off runs, and their reports "
                                     "give no reason")
            groups[label.group].append([label.text, "", "", "", row.get("unit", ""), limit_text(row),
                                        SOURCES[label.source] if label.source else "", "",
                                        f"not measured in the sign-off run ({reason})"])
            continue
        summary = summarise(values[name], worst_direction(row, label))
        summaries[name] = summary
        unit = row.get("unit", "")
        if summary.unit != unit:
            raise DatasheetError(f"row {name}: values.csv gives unit {summary.unit!r}, the configuration {unit!r}")
        single = len(summary.per_corner) == 1
        groups[label.group].append([
            label.text,
            "" if single else number(summary.minimum, unit),
            number(summary.typical, unit) if summary.typical is not None else "",
            number(summary.maximum, unit) if not single or summary.typical is None else "",
            unit, limit_text(row),
            source_text(label, set() if label.source else extracted_cells(owner[name], row["figure"].split(".")[0])),
            label.where or where_text(summary, corner_names), status_text(row, summary)])
    return groups, summaries


# Document

def clock_sentence(summaries):
    """Say whether the code found depended on the clock period in the sign-off run."""
    differences = {}
    for name in ("clock_independence", "clock_independence_fast"):
        if name not in summaries:
            raise DatasheetError(f"the sign-off run has no value of {name}")
        differences.update({(name, corner): value for corner, value in summaries[name].per_corner.items()
                            if value != 0})
    if not differences:
        return "The code found with a 0.8 us or a 4 us clock is the code found with the 1 us clock at every corner."
    misses = ", ".join(f"{number(value)} at {corner} ({'4 us' if name == 'clock_independence' else '0.8 us'} "
                       "less 1 us)" for (name, corner), value in differences.items())
    return (f"The code found depended on the clock period in the sign-off run: {misses}. "
            "signoff/pending holds that row with its analysis.")


def write_document(args, context):
    runs = context["runs"]
    main_run, core_run = runs
    corners = context["corners"]
    corner_names = [corner["name"] for corner in corners]
    summaries = context["summaries"]
    links = context["links"]
    out = []

    def paragraph(*sentences):
        out.extend([" ".join(sentences), ""])

    out += ["# rajamp datasheet", ""]
    paragraph(f"This page is generated by {GENERATOR} (`make datasheet`) from the sign-off runs and the records of "
              "`make crossings`, `make calsweep` and `make model` that are listed under Records at the end. "
              "Do not edit it by hand.")

    # Description
    paragraph("rajamp is a duty-cycled, self-calibrating two-stage CMOS amplifier hard macro on SKY130 "
              "(sky130A). It is the general-purpose op amp of a low-power microcontroller and buffers ADC "
              "inputs and DAC outputs into a 5 pF load. The microcontroller powers it down between "
              "conversions. At power-on a successive-approximation search sets a 6-bit trim code for the "
              "input offset, and the code is kept in an always-on register through power-down.")
    paragraph("A PMOS input pair with an NMOS mirror load drives a class-AB second stage: M6 (NMOS) and M7 "
              "(PMOS, on a switched supply) share the output, and a floating control of Mfn and Mfp between "
              "o1 and M7's gate g7 holds their quiescent current at a device ratio times the bias current "
              "while either side can drive milliamperes. The Miller capacitor is in series with a triode "
              "NMOS whose gate comes from a replica of M6, so its resistance tracks 1/gm6 and the zero stays "
              "near the output pole over corners and supply.")

    out += ["## Block diagram", "", "```", context["diagram"], "```", ""]

    ports = [line.replace("see the input range under Results", "see the input range below")
             for line in context["ports"]]
    out += ["## Ports", ""] + ports + [""]
    input_range = summaries["input_range"]
    crossing_low, crossing_name, _ = context["crossings"]["worsts"]["range.input_low_v"]
    paragraph(f"The follower holds its error from {number(input_range.maximum)} V at the worst sign-off corner "
              f"and from {number(crossing_low)} V at the worst crossing ({crossing_name}) up to 0.9 V, "
              "the calibration common mode. Inputs above 0.9 V were not swept.")

    # Operating modes
    out += ["## Operating modes", ""]
    out += table_lines(["Mode", "pd", "rst_n", "cal", "Bias", "Inputs", "out"], [
        ["Reset", "0", "0", "0", "on", "pins, code 32", "follower"],
        ["Calibration", "0", "1", "1", "on", "pair gates on vcm, pins open", "comparator, sampled by a NAND2"],
        ["Active", "0", "1", "0", "on", "pins, code held", "follower"],
        ["Power-down", "1", "x", "0", "off", "pins", "high impedance"],
    ]) + [""]
    cal_time = summaries["cal_time"]
    paragraph("The calibration starts when rst_n is released. The logic samples cmp_n on every rising edge "
              "of clk and decides one bit a cycle, from bit 5 down to bit 0, starting from code 100000.",
              "A higher code pulls out down, so a bit is kept while out stays high.",
              "After the last decision the code is loaded into the register, cal falls and done rises.",
              f"With the supply ramped from 0 to 0.5 us, rst_n released at 1 us and a 1 MHz clock, done rises "
              f"at {span_text(cal_time, 'us')}.",
              clock_sentence(summaries))
    out += table_lines(["Rising clock edge after rst_n", "Action"], [
        ["1", "reset synchroniser"],
        ["2", "cal = 1, trial code 100000"],
        ["3", "decide bit 5, set bit 4"],
        ["4 to 8", "decide bits 4 to 0"],
        ["8", "load the code register, cal = 0, done = 1"],
    ]) + [""]
    wake, startup = summaries["wake"], summaries["startup"]
    interrupted = summaries["interrupted_offset"]
    paragraph("In power-down the bias lines go to their off rails, the supply of M7 is switched off, "
              "o1 and vfn are pulled to vssa, g7 and vfp to vdda, and the class-AB current Ib is off. pd high forces cal low at once. The code register is on "
              "vccd and keeps its code, so no calibration is needed after power-down.",
              f"When pd falls the bias starts within {number(startup.maximum)} us, and the follower settles to "
              f"0.1% of a 0.5 V step within {number(wake.maximum)} us at the worst corner.",
              "Power-down during the search holds it in its start state. Two clock edges after pd falls an "
              "unfinished search starts again from 100000, and a finished one keeps its code.",
              f"The offset after an interrupted search is at most {number(interrupted.maximum)} mV.")
    out += [f"![Wake from power-down]({links['wake']})", ""]

    # Electrical characteristics
    out += ["## Electrical characteristics", ""]
    paragraph("The corners of the sign-off run are:")
    out += table_lines(["Corner", "Process", "vdda and vccd (V)", "Temperature (C)", "Resistors and capacitors"],
                       [[corner["name"], corner["process"], number(corner["vdd"]), number(corner["temp"]),
                         corner.get("res", "nominal")] for corner in corners]) + [""]
    paragraph("The load is 5 pF and the input common mode 0.9 V. Minimum and maximum are taken over the "
              "corners at which a row is run, and typical is the tt value. Offsets are the worst of the "
              "mismatch samples at each corner, and the other figures are nominal.",
              "The Source column names the netlist. The extracted core is the layout of rajamp_stage1 and "
              "rajamp_stage2 extracted by Magic, with the other blocks and the sampling gate as schematics. "
              "The logic figures come from its RTL testbench in Icarus and from the OpenROAD flow, and the "
              "residual spread from the model.")
    header = ["Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Where", "Status"]
    for group in GROUPS:
        rows = context["groups"][group]
        if group == "Supply current":
            rows = rows[:1] + context["supply_rows"] + rows[1:]
        if not rows:
            raise DatasheetError(f"the group {group} has no row")
        out += [f"### {group}", ""] + table_lines(header, rows) + [""]

    # Crossings
    crossings = context["crossings"]
    out += ["### Crossings", ""]
    paragraph("The crossings of the supply and temperature ranges (slow and cold, fast and hot at 1.62 V, the "
              "passives against the transistors, and the skewed processes sf and fs) were run by "
              "`make crossings` without mismatch. signoff listed the blocks that they simulated from the schematic as "
              + " and ".join(f'"{text}"' for text in crossings["netlists"]) + ".",
              "The worst value of each figure over them is:")
    crossing_rows = []
    for figure, (value, where, count) in crossings["worsts"].items():
        row = crossings["rows"][figure]
        crossing_rows.append([ROWS[row["name"]].text, number(value, row.get("unit", "")), row.get("unit", ""),
                              limit_text(row), where, str(count), judge(value, row.get("min"), row.get("max"))])
    out += table_lines(["Parameter", "Worst", "Unit", "Limit", "Crossing", "Runs", "Status"], crossing_rows)
    out += [""]

    out += ["### Loop gain", "", f"![Loop gain of the follower at three corners]({links['loop']})", ""]

    # Calibration sweep
    out += ["### Calibration sweep", ""]
    sweep_rows = []
    for corner, item in context["calsweep"].items():
        trim, worst, points = item["trim"], item["worst"], item["points"]
        sweep_rows.append([corner, f"{number(-trim.span_low_mv)} to {number(trim.span_high_mv)}",
                           number(trim.lsb_mv), f"{min(p.code for p in points)} to {max(p.code for p in points)}",
                           item["direction"], number(worst.residual_mv), number(trim.bound_mv),
                           "met" if not item["misses"] else f"missed at {len(item['misses'])} points"])
    paragraph("`make calsweep` forces an input offset into the pair on the schematic and runs the start-up "
              "calibration at each point. Inside the trim span the residual offset must stay within half a "
              "code plus 0.1 mV.")
    out += table_lines(["Corner", "Trim span (mV)", "One code (mV)", "Codes found", "Code against offset",
                        "Largest residual in the span (mV)", "Bound (mV)", "Status"], sweep_rows) + [""]
    out += [f"![Final code and residual against the forced offset]({links['calsweep']})", ""]

    # Model
    spread, differences = context["model"]
    out += ["### Residual offset spread", ""]
    paragraph("The model (`make model`) predicts the spread of the residual offset after the search over 1000 "
              "mismatch draws at each corner:")
    out += table_lines(["Corner", "Residual sigma (mV)"],
                       [[corner, number(spread[corner])] for corner in corner_names if corner in spread]) + [""]
    paragraph("Where the model and the transistors were both run, the largest difference of each figure is:")
    difference_rows = []
    for figure, entry in differences.items():
        for corner in corner_names:
            if corner not in entry["corners"]:
                continue
            difference, sample, model, transistor = entry["corners"][corner]
            difference_rows.append([figure, corner, "" if sample is None else str(sample), number(model),
                                    number(transistor), number(difference), entry["unit"]])
    out += table_lines(["Figure", "Corner", "Sample", "Model", "Transistors", "Difference", "Unit"],
                       difference_rows) + [""]
    out += [f"![Residual offset over 1000 model draws]({links['model_residual']})", ""]

    out += ["### Resistive load", ""]
    error, gain = summaries["drive_error"], summaries["drive_gain"]
    sink, source_current = summaries["sink_peak"], summaries["source_peak"]
    paragraph("The drive bench loads the output with 2 kOhm and 5 pF returned to its own stiff 0.9 V source. "
              "An inverting gain of -1 with two 20 kOhm res_high_po resistors drives the output at code 32; "
              f"its settled error at 0.2 V and at vdda - 0.2 V is at most {number(error.maximum)} mV, and the "
              f"loop gain of the loaded follower is at least {number(gain.minimum)} dB.",
              f"With the output held 0.2 V from a rail the stage sinks at least {number(sink.minimum)} mA and "
              f"sources at least {number(source_current.minimum)} mA.",
              "The plot is the settled error of the same circuit against the ideal output, from a DC sweep "
              "of its input in the same runs.")
    out += [f"![Settled error into 2 kOhm against the output]({links['drive']})", ""]

    out += ["### Noise and supply rejection", ""]
    paragraph("The noise is an estimate from .noise of the follower with the clock held low, because ngspice "
              "has no periodic noise analysis. Both spectra are from the same runs as the figures at 1 kHz.")
    out += [f"![Input noise density]({links['noise']})", "", f"![PSRR of vdda]({links['psrr']})", ""]

    # Layout
    figures = core_run.report.get("figures", {})
    areas = []
    for cell in ("rajamp_stage1", "rajamp_stage2"):
        if f"{cell}.area_um2" not in figures:
            raise DatasheetError(f"{core_run.folder}/report.json gives no area of {cell}")
        areas.append([cell, f"{figures[f'{cell}.area_um2']:,.0f}"])
    out += ["## Layout", ""]
    paragraph("The amplifier core (rajamp_stage1 and rajamp_stage2) is drawn. Its DRC, LVS and extraction "
              f"are part of the sign-off run of {core_run.name}. The other blocks are schematics.")
    out += table_lines(["Cell", "Area (um2)"], areas) + [""]
    out += [f"![rajamp_stage1]({links['layout_stage1']}) ![rajamp_stage2]({links['layout_stage2']})", ""]

    # Records
    out += ["## Records", ""]
    paragraph("The figures on this page come from these runs:")
    for run in runs:
        out.append(f"- `signoff run signoff/{run.name}.toml` on revision {run.revision}, with results in "
                   f"{run.folder.relative_to(ROOT) if run.folder.is_relative_to(ROOT) else run.folder}, "
                   f"ending in `{run.verdict_line}`")
    for name in ("crossings", "calsweep"):
        sweep = context[f"{name}_record"]
        out.append(f"- `make {name}` on revision {'; then '.join(sweep.revisions)}")
    out.append(f"- `make model` on revision {context['model_revision']}")
    out.append("")

    text = "\n".join(out)
    Path(args.doc).write_text(text)
    print(f"datasheet: wrote {args.doc}", flush=True)


# Main

def supply_rows(run, corner_names):
    """Active current of vdda at 70 C at every corner, printed by the supply runs of the ipd row."""
    cells = []
    for corner in corner_names:
        log = run_folder(run, "supply", f"{corner}_temp_70") / "run.log"
        figures = read_printed(log)
        if "idd_ua" not in figures:
            raise DatasheetError(f"{log} prints no idd_ua")
        cells.append(figures["idd_ua"])
    return [["Active current of vdda at 70 C", number(min(cells)), number(cells[corner_names.index("tt")])
             if "tt" in corner_names else "", number(max(cells)), "uA", "reported",
             source_text(Label("", ""), extracted_cells(run, "supply")), "every corner, 70 C", "reported"]]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the rajamp datasheet from the last sign-off runs "
                                                 "and the records of the sweeps and the model.")
    parser.add_argument("--signoff", default="build/signoff/rajamp", help="folder of the sign-off run of rajamp")
    parser.add_argument("--signoff-log", default="build/rajamp.signoff.log")
    parser.add_argument("--core", default="build/signoff/rajamp_core", help="folder of the run of rajamp_core")
    parser.add_argument("--core-log", default="build/rajamp_core.signoff.log")
    parser.add_argument("--crossings", default="build/sweeps/crossings")
    parser.add_argument("--calsweep", default="build/sweeps/calsweep")
    parser.add_argument("--model", default="build/model/values.csv")
    parser.add_argument("--model-doc", default="doc/model.rst")
    parser.add_argument("--model-image", default="doc/model_residual.png")
    parser.add_argument("--doc", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    folder = Path(args.doc).parent

    try:
        # Check the model's records first, which may not exist yet
        print("datasheet: reading the records of make model", flush=True)
        tables = load_config(CONFIG)
        corners = corner_table(tables)
        corner_names = [corner["name"] for corner in corners]
        missing = [path for path in (args.model, args.model_image, args.model_doc)
                   if not (ROOT / path).is_file()]
        if missing:
            raise DatasheetError(f"the records of make model are missing ({', '.join(missing)}); "
                                 "run make model first")
        model = model_summary(read_model_values(args.model, corner_names), corner_names)
        check_png(args.model_image, "model")
        model_revision = record_revision(args.model_doc, "model")

        # Read the sign-off runs
        print(f"datasheet: reading {args.signoff} and {args.core}", flush=True)
        runs = [read_signoff_run(ROOT / args.signoff, ROOT / args.signoff_log, "rajamp"),
                read_signoff_run(ROOT / args.core, ROOT / args.core_log, "rajamp_core")]
        config_rows = spec_rows(tables) | spec_rows(load_config(CORE_CONFIG))
        groups, summaries = electrical_rows(runs, config_rows, corner_names)
        spread = [model[0][corner] for corner in corner_names]
        groups["Offset and calibration"].append([
            "Residual offset spread, sigma of 1000 draws (make model)", number(min(spread)),
            number(model[0]["tt"]) if "tt" in model[0] else "", number(max(spread)), "mV", "reported",
            SOURCES["model"], "every corner", "reported"])

        # Read the sweeps
        print("datasheet: reading the records of make crossings and make calsweep", flush=True)
        crossings_record = read_sweep(args.crossings, "crossings")

        # Judge each crossing figure by its row at every corner, else by its only row
        figure_rows = {}
        for name, row in spec_rows(tables).items():
            if (row.get("min") is None and row.get("max") is None) or "at" in row:
                continue
            if row["figure"] not in figure_rows or "corners" in figure_rows[row["figure"]]:
                figure_rows[row["figure"]] = row
        figure_rows = dict(sorted(figure_rows.items(), key=lambda item: list(ROWS).index(item[1]["name"])))
        worsts = crossing_worsts(crossings_record, figure_rows)
        if "range.input_low_v" not in worsts:
            raise DatasheetError("make crossings printed no input_low_v of the range bench")
        if not record.netlists_printed(crossings_record.lines):
            raise DatasheetError("the logs of make crossings do not say which netlists were simulated")
        calsweep_record = read_sweep(args.calsweep, "calsweep")
        calsweep = calsweep_summary(calsweep_record)
        images = {name: ROOT / "doc" / f"{name}.png" for name in ("calsweep", "layout_stage1", "layout_stage2")}
        for name, path in images.items():
            check_png(path, "calsweep" if name == "calsweep" else "layout-draw")
        images["model_residual"] = ROOT / args.model_image

        # Reuse the README's diagram and ports
        readme = (ROOT / "README.md").read_text()
        diagram = readme_block(readme_section(readme, "Block diagram"), "Block diagram")
        ports = readme_table(readme_section(readme, "Ports"), "Ports")

        # Draw the plots
        main_run = runs[0]
        source = {bench: source_text(Label("", ""), extracted_cells(main_run, bench))
                  for bench in ("ac", "wake", "noise", "psrr", "drive")}
        for name in ("loop", "wake", "noise", "psrr", "drive"):
            images[name] = folder / f"datasheet_{name}.png"
        plot_loop(main_run, corner_names, images["loop"], source["ac"])
        plot_wake(main_run, corner_names, images["wake"], source["wake"], summaries["wake"])
        plot_drive(main_run, corner_names, images["drive"], source["drive"], config_rows["drive_error"])
        plot_spectrum(main_run, corner_names, "noise", "noise.txt", 1e9, "input noise (nV/rtHz)",
                      f"rajamp input noise of the follower, {source['noise']}", images["noise"], True,
                      config_rows["noise"])
        plot_spectrum(main_run, corner_names, "psrr", "psrr.txt", 1.0, "PSRR (dB)",
                      f"rajamp rejection of vdda, follower, {source['psrr']}", images["psrr"], False,
                      config_rows["psrr"])

        context = {
            "runs": runs, "corners": corners, "groups": groups, "summaries": summaries,
            "diagram": diagram, "ports": ports,
            "supply_rows": supply_rows(main_run, corner_names),
            "crossings": {"worsts": worsts, "rows": figure_rows,
                          "netlists": record.netlists_printed(crossings_record.lines)},
            "crossings_record": crossings_record,
            "calsweep": calsweep, "calsweep_record": calsweep_record,
            "model": model, "model_revision": model_revision,
            "links": {name: os.path.relpath(ROOT / path, ROOT / folder) for name, path in images.items()},
        }
        write_document(args, context)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
