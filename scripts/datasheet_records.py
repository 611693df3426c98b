# Datasheet records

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

import record  # noqa: E402
from measure.config import read_config  # noqa: E402
from measure.settling import LOADS_PF, settling_points  # noqa: E402
from measure.wrdata import MeasureError, read_table  # noqa: E402

PNG_LIMIT = 100_000
GENERATOR = "scripts/datasheet.py"

WHERE = re.compile(r"^(?P<corner>[A-Za-z_]\w*)(?: sample (?P<sample>\d+))?(?P<settings>(?: \w+=\S+)*)$")
NAME = re.compile(r"^[A-Za-z_]\w*$")
FIGURE_LINE = re.compile(r"^(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")
EXTRACTED = re.compile(r"^\* (\w+), extracted by Magic$", re.M)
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


def read_settling(folder, corners):
    """The record of make settling and its settling time at every corner and load."""
    sweep = read_sweep(folder, "settling")
    points, failures = settling_points(sweep.lines, corners, LOADS_PF)
    if failures:
        more = f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""
        raise DatasheetError(f"make settling: {failures[0]}{more}; run make settling again")
    return sweep, points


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


def run_folder(run, bench, corner):
    folder = run.folder / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder} does not exist; the sign-off run has no {bench} run at {corner}")
    return folder


def macro_record(folder):
    """macro.txt of the macro bench's run at tt in a sign-off run's folder."""
    path = Path(folder) / "spec" / "macro" / "tt" / "macro.txt"
    if not path.is_file():
        raise DatasheetError(f"the macro run at tt of the last sign-off run is missing ({path}); "
                             "run make test first")
    return path


def read_wave(path, columns):
    try:
        return read_table(path, columns)
    except MeasureError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_noise_blocks(path):
    """Frequencies and each block's input-referred density in nV/rtHz from a noise_blocks.csv."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing; the noise bench must write each block's input-referred "
                             "density there for the contributions plot") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path} ({getattr(error, 'strerror', None) or error})") from None
    lines = list(csv.reader(text.splitlines()))

    # Check the header
    header = [item.strip() for item in lines[0]] if lines else []
    if len(header) < 2 or header[0] != "frequency_hz":
        raise DatasheetError(f"{path}: the first line is not frequency_hz followed by the block names")
    blocks = header[1:]
    for block in blocks:
        if not NAME.match(block):
            raise DatasheetError(f"{path}: block name {block!r} is not a plain name")
    if len(set(blocks)) != len(blocks):
        raise DatasheetError(f"{path}: a block is named twice in the first line")

    # Read every row
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DatasheetError(f"{path} line {number}: not a number in {','.join(fields)!r}") from None
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise DatasheetError(f"{path} line {number}: a value is negative or not finite")
        if rows and values[0] <= rows[-1][0]:
            raise DatasheetError(f"{path} line {number}: frequency {fields[0]} does not rise")
        rows.append(values)
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than two frequencies")
    if rows[0][0] <= 0:
        raise DatasheetError(f"{path}: frequency {rows[0][0]:g} Hz is not above 0")
    frequency = [row[0] for row in rows]
    return frequency, {block: [row[index] for row in rows] for index, block in enumerate(blocks, 1)}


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
