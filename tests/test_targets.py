# Make target argument tests

import os
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Make's own flags and the run conditions, which the tests give on the command line
LEFT_OUT = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "CORNER", "VDD", "TEMP", "SEEDS", "JOBS")

STUB = """#!/bin/sh
printf '%s\\n' "$*" >> "{record}"
printf 'environment CORNER=%s VDD=%s TEMP=%s\\n' "${{CORNER-unset}}" "${{VDD-unset}}" "${{TEMP-unset}}" >> "{record}"
"""

# Write the macro run at tt where signoff sim puts it under --out
MACRO_STUB = """#!/bin/sh
printf '%s\\n' "$*" >> "{record}"
out=
while [ $# -gt 0 ]; do
  [ "$1" = --out ] && out=$2
  shift
done
[ -n "$out" ] || {{ echo "signoff-stub: no --out" >&2; exit 2; }}
rm -rf "$out"
mkdir -p "$out/spec/macro/tt"
cp "{fixture}" "$out/spec/macro/tt/macro.txt"
"""


def environment(path=None):
    inherited = {name: value for name, value in os.environ.items() if name not in LEFT_OUT}
    if path is not None:
        inherited["PATH"] = f"{path}:{inherited.get('PATH', '')}"
    return inherited


def make(arguments, cwd=ROOT, env=None, timeout=60):
    command = ["make", "--no-print-directory", *arguments]
    print("running", " ".join(command), "in", cwd)
    result = subprocess.run(command, cwd=cwd, env=env or environment(), capture_output=True, text=True,
                            timeout=timeout)
    print(result.stdout, result.stderr)
    return result


def signoff_stub(folder, script=STUB, **fields):
    """A stand-in for signoff on PATH that records its arguments and exits 0."""
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    record = folder / "signoff.args"
    stub = bin_folder / "signoff-stub"
    stub.write_text(script.format(record=record, **fields))
    stub.chmod(stub.stat().st_mode | stat.S_IXUSR)
    return bin_folder, record


def git_status(folder):
    result = subprocess.run(["git", "status", "--porcelain"], cwd=folder, capture_output=True, text=True,
                            check=True, timeout=60)
    return result.stdout


def scratch_copy(tmp_path, commit=False):
    """The tracked files in a repository of their own, without build/, sharing the venv."""
    venv = ROOT / ".venv"
    stamp = venv / "done"
    assert stamp.is_file(), f"{stamp} is missing; run make setup first"
    assert stamp.stat().st_mtime >= (ROOT / "requirements.txt").stat().st_mtime, \
        f"{stamp} is older than requirements.txt; run make setup first"

    # Copy the tracked files
    copy = tmp_path / "copy"
    tracked = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    names = [name for name in tracked.stdout.split("\0") if name]
    print(f"copying {len(names)} tracked files to {copy}")
    for name in names:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, copy / name)
    assert not (copy / "build").exists()
    commands = [["git", "init", "-q"], ["git", "add", "-A"]]
    if commit:
        commands.append(["git", "-c", "user.name=scratch", "-c", "user.email=scratch@localhost",
                         "-c", "commit.gpgsign=false", "commit", "-q", "-m", "Tracked files"])
    for command in commands:
        print("running", " ".join(command), "in", copy)
        subprocess.run(command, cwd=copy, check=True, timeout=60)

    # Share the venv, so make setup finds it up to date and nothing is installed
    (copy / ".venv").symlink_to(venv)
    print(f"linking {copy / '.venv'} to {venv}")
    return copy


@pytest.mark.parametrize("seeds", ["0", "1", "-3", "abc", "2.5", ""])
def test_mc_refuses_too_few_seeds(seeds):
    result = make(["mc", f"SEEDS={seeds}"])
    assert result.returncode != 0
    assert f"SEEDS must be a whole number, 2 or more (got '{seeds}')" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("setting, message", [
    ("CORNER=nokit", "CORNER must be tt, ss or ff (got 'nokit')"),
    ("CORNER=", "CORNER must be tt, ss or ff (got '')"),
    ("VDD=abc", "VDD must be a number in volts, such as 1.62, or empty for the corner's own (got 'abc')"),
    ("VDD=1.8V", "VDD must be a number in volts, such as 1.62, or empty for the corner's own (got '1.8V')"),
    ("TEMP=x", "TEMP must be a number in degrees C, such as 27, or empty for the corner's own (got 'x')"),
    ("TEMP=1.2.3", "TEMP must be a number in degrees C, such as 27, or empty for the corner's own (got '1.2.3')"),
])
def test_wake_refuses_bad_conditions(tmp_path, setting, message):
    bin_folder, record = signoff_stub(tmp_path)
    result = make(["wake", setting, "SIGNOFF=signoff-stub"], env=environment(bin_folder), timeout=20)
    assert result.returncode != 0
    assert f"make wake: {message}" in result.stderr
    assert result.stdout == ""
    assert not record.exists(), "signoff ran after a refusal"


# Leave the build out with -o build, so only the check and the bench command run
@pytest.mark.parametrize("settings, notes, at", [
    (["VDD=2.5"], ["VDD=2.5 V is outside the specified supply range of 1.62 to 1.98 V"],
     "--corner tt --at vdd=2.5 --at vccd=2.5 --out"),
    (["TEMP=200"], ["TEMP=200 C is outside the specified temperature range of 0 to 70 C"],
     "--corner tt --at temp=200 --out"),
    (["CORNER=ff", "VDD=1.5", "TEMP=-40"],
     ["VDD=1.5 V is outside the specified supply range", "TEMP=-40 C is outside the specified temperature range"],
     "--corner fast_hot --at vdd=1.5 --at vccd=1.5 --at temp=-40 --out"),
    (["CORNER=ss", "VDD=1.62", "TEMP=0"], [], "--corner slow_cold --at vdd=1.62 --at vccd=1.62 --at temp=0 --out"),
    (["CORNER=ff", "VDD=", "TEMP="], [], "--corner fast_hot --out"),
])
def test_wake_runs_outside_the_specification_with_a_note(tmp_path, settings, notes, at):
    bin_folder, record = signoff_stub(tmp_path)
    result = make(["-o", "build", "wake", *settings, "SIGNOFF=signoff-stub"], env=environment(bin_folder),
                  timeout=20)
    assert result.returncode == 0
    for note in notes:
        assert f"make wake: note that {note}" in result.stderr
    if not notes:
        assert "note that" not in result.stderr
    assert record.exists(), "the bench command did not run"
    arguments = record.read_text()
    print("signoff-stub was called with:", arguments)
    assert f"sim signoff/rajamp.toml wake {at} build/wake" in arguments
    assert "environment CORNER=unset VDD=unset TEMP=unset" in arguments


def test_wake_builds_in_a_fresh_copy(tmp_path):
    copy = scratch_copy(tmp_path)
    bin_folder, record = signoff_stub(tmp_path)
    result = make(["wake", "CORNER=ss", "VDD=1.62", "TEMP=0", "SIGNOFF=signoff-stub"], cwd=copy,
                  env=environment(bin_folder), timeout=120)
    assert "Error opening temporary file" not in result.stderr
    assert result.returncode == 0
    assert "iverilog -g2012 -Wall -s rajamp_cal" in result.stdout
    assert (copy / "build/cosim/rajamp_cal.vvp").is_file()
    assert "pip install" not in result.stdout, "make setup reinstalled the shared venv"
    assert record.exists(), "the bench command did not run"
    arguments = record.read_text()
    print("signoff-stub was called with:", arguments)
    assert "sim signoff/rajamp.toml wake --corner slow_cold" in arguments
    assert "--at vdd=1.62 --at vccd=1.62" in arguments
    assert "--at temp=0" in arguments
    assert "environment CORNER=unset VDD=unset TEMP=unset" in arguments


def test_typ_leaves_the_tree_clean(tmp_path):
    copy = scratch_copy(tmp_path, commit=True)
    assert git_status(copy) == ""
    bin_folder, record = signoff_stub(tmp_path, MACRO_STUB, fixture=CASES / "macro_tt.txt")
    result = make(["typ", "SIGNOFF=signoff-stub"], cwd=copy, env=environment(bin_folder), timeout=120)
    assert result.returncode == 0
    arguments = record.read_text()
    print("signoff-stub was called with:", arguments)
    assert "sim signoff/rajamp.toml macro --corner tt --out build/typ" in arguments

    # Check the picture under build/ and the tree
    picture = copy / "build" / "typ" / "macro_tt.png"
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "code 33" in result.stdout
    status = git_status(copy)
    print("git status after make typ:", status or "clean")
    assert status == ""


def test_datasheet_refuses_without_the_macro_run(tmp_path):
    copy = scratch_copy(tmp_path, commit=True)

    # Give the records of make model, which the datasheet reads first
    (copy / "build" / "model").mkdir(parents=True)
    shutil.copy2(CASES / "datasheet_model.csv", copy / "build" / "model" / "values.csv")
    result = make(["datasheet"], cwd=copy, timeout=120)
    assert result.returncode != 0
    assert ("datasheet: the macro run at tt of the last sign-off run is missing "
            f"({copy}/build/signoff/rajamp/spec/macro/tt/macro.txt); run make test first") in result.stderr
    assert "datasheet: wrote" not in result.stdout
    assert git_status(copy) == ""
