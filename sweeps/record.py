# Shared parts of the sweep records

import shlex
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.config import read_config  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402


def run_signoff(arguments, log, label, tree):
    """Run one signoff sim, echo and keep its output, and return (exit status, lines, seconds).

    The log starts with the command and the tree's revision, and ends with the exit status.
    """
    log.parent.mkdir(parents=True, exist_ok=True)
    command = shlex.join(arguments)
    print(f"{label}: {command}", flush=True)
    start = time.monotonic()
    lines = []
    with open(log, "w") as file:
        file.write(f"$ {command}\n# revision {tree}\n")
        try:
            process = subprocess.Popen(arguments, cwd=ROOT, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            message = f"cannot start {arguments[0]} ({error.strerror})"
            file.write(message + "\n# exit 127 after 0 s\n")
            print(f"{label}: {message}", flush=True)
            return 127, [message], 0.0
        for line in process.stdout:
            file.write(line)
            lines.append(line.rstrip("\n"))
            print(f"{label}: {line}", end="", flush=True)
        status = process.wait()
        seconds = time.monotonic() - start
        file.write(f"# exit {status} after {seconds:.0f} s\n")
    print(f"{label}: exit {status} after {seconds:.0f} s", flush=True)
    return status, lines, seconds


def read_log(log):
    """Command, revision, exit status, lines and seconds of a log that run_signoff wrote."""
    try:
        lines = log.read_text().splitlines()
    except OSError as error:
        sys.exit(f"record: cannot read {log} ({error.strerror})")
    if (len(lines) < 3 or not lines[0].startswith("$ ") or not lines[1].startswith("# revision ")
            or not lines[-1].startswith("# exit ")):
        sys.exit(f"record: {log} is not a complete log of one run")
    fields = lines[-1].split()
    try:
        status, seconds = int(fields[2]), float(fields[4])
    except (IndexError, ValueError):
        sys.exit(f"record: cannot read the last line of {log}: {lines[-1]!r}")
    return shlex.split(lines[0][2:]), lines[1][len("# revision "):], status, lines[2:-1], seconds


def verdict(lines):
    """Last non-empty line of a signoff run, which names a configuration error."""
    for line in reversed(lines):
        if line.strip():
            return line.strip()
    return "no output"


def revision(written):
    """Git revision, with the files changed or added beside it (the records being written left out)."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode:
            sys.exit(f"record: git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout

    head = git("rev-parse", "--short=12", "HEAD").strip()
    status = [line for line in git("status", "--porcelain").splitlines() if line[3:] not in written]
    changed = sorted(line[3:] for line in status if not line.startswith("??"))
    added = sorted(line[3:] for line in status if line.startswith("??"))
    if not changed and not added:
        return f"{head}, with no uncommitted change"
    parts = []
    if changed:
        parts.append(f"uncommitted changes to {', '.join(changed)}")
    if added:
        parts.append(f"files not yet committed ({', '.join(added)})")
    return f"{head}, with {' and '.join(parts)}"


def trees(results):
    """Revisions of a set of runs, once each."""
    found = []
    for result in (results.values() if isinstance(results, dict) else results):
        if result["tree"] not in found:
            found.append(result["tree"])
    return "; then ".join(found)


def netlists_printed(lines):
    """signoff's own line on which blocks were simulated from their schematic."""
    found = []
    for line in lines:
        if line.startswith("Not a sign-off. "):
            text = line[len("Not a sign-off. "):].split("; runs in ")[0]
            if text not in found:
                found.append(text)
    return found


def load_config(path):
    """A configuration with its includes, as a list of (file, table)."""
    try:
        return read_config(path, ROOT)
    except MeasureError as error:
        sys.exit(f"record: {error}")


def rows_by_figure(tables):
    """[[spec]] rows of a configuration, keyed by their figure."""
    rows = {}
    for _, table in tables:
        for row in table.get("spec", []):
            rows.setdefault(row["figure"], []).append(row)
    return rows


def netlist_source(tables):
    """Which netlists the configuration simulates: the schematic, or extracted layouts of named cells."""
    drawn = sorted(cell["name"] for _, table in tables for cell in table.get("cell", [])
                   if cell.get("layout"))
    if not drawn:
        return "the schematic (no [[cell]] entry of the configuration has a layout)"
    return f"the extracted layout of {', '.join(drawn)} and the schematic of the other blocks"


def run_or_replay(args, command, log, label):
    """Run one signoff command into its log, or read the log again with --from-logs."""
    if args.from_logs:
        return read_log(log)
    status, lines, seconds = run_signoff(command, log, label, args.tree)
    return command, args.tree, status, lines, seconds
