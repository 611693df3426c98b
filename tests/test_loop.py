# Loop gain measurement tests

import subprocess
import sys
from pathlib import Path

import pytest
from expected import EXPECTED

from measure.loop import loop_figures
from measure.wrdata import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Tight enough to catch a factor of 2, a dropped second pole or a lost unwrap
GAIN_TOLERANCE_DB = 0.01
UGB_TOLERANCE = 0.002
PM_TOLERANCE_DEG = 0.2


MEASURED = sorted(case for case in EXPECTED if case.startswith("loop_"))


def measure(case):
    table = read_table(CASES / f"{case}.txt", columns=3)
    return loop_figures(table[:, 0], table[:, 1] + 1j * table[:, 2])


def run(*args):
    return subprocess.run([sys.executable, "-m", "measure.loop", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def check_figures(figures, expected):
    assert figures["gain_db"] == pytest.approx(expected["gain_db"], abs=GAIN_TOLERANCE_DB)
    assert figures["ugb_mhz"] == pytest.approx(expected["ugb_mhz"], rel=UGB_TOLERANCE)
    assert figures["pm_deg"] == pytest.approx(expected["pm_deg"], abs=PM_TOLERANCE_DEG)


@pytest.mark.parametrize("case", MEASURED)
def test_known_loop(case):
    figures = measure(case)
    print(case, figures)
    check_figures(figures, EXPECTED[case])


@pytest.mark.parametrize("case, message", [
    ("loop_negated", "wrong sign"),
    ("loop_starts_high", "starts too high"),
    ("loop_ends_early", "never falls"),
    ("loop_below_unity", "not above 1"),
    ("loop_peak_after", "crosses 1 3 times"),
    ("loop_dip_before", "crosses 1 3 times"),
])
def test_rejected_loop(case, message):
    with pytest.raises(MeasureError, match=message):
        measure(case)


def test_descending_arrays():
    table = read_table(CASES / "loop_p2_2gb.txt", columns=3)[::-1]
    with pytest.raises(MeasureError, match="not increasing"):
        loop_figures(table[:, 0], table[:, 1] + 1j * table[:, 2])


def test_cli_prints_figures():
    result = run(CASES / "loop_p2_3p6gb.txt")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == ["gain_db", "ugb_mhz", "pm_deg"]
    check_figures({name: float(value) for name, value in printed.items()}, EXPECTED["loop_p2_3p6gb"])


def test_cli_prefixes_figures():
    result = run(CASES / "loop_p2_3p6gb.txt", "--prefix", "drive_")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == ["drive_gain_db", "drive_ugb_mhz", "drive_pm_deg"]
    check_figures({name.removeprefix("drive_"): float(value) for name, value in printed.items()},
                  EXPECTED["loop_p2_3p6gb"])


@pytest.mark.parametrize("prefix", ["2x_", "drive-", "a b"])
def test_cli_refuses_bad_prefix(prefix):
    result = run(CASES / "loop_p2_3p6gb.txt", "--prefix", prefix)
    print(result.stderr)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not a plain identifier" in result.stderr


def test_cli_reads_vector_names(tmp_path):
    lines = (CASES / "loop_p2_2gb.txt").read_text().splitlines()[1:]
    path = tmp_path / "named.txt"
    path.write_text("\n".join([" frequency       v(loop)         v(loop)"] + lines) + "\n")
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert "ugb_mhz = 8.1" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read"),
    ("empty", "no data"),
    ("loop_descending", "not increasing"),
    ("loop_text", "not a number"),
    ("loop_columns", "2 columns after 3"),
    ("loop_two_vectors", "6 columns"),
    ("loop_negated", "wrong sign"),
    ("loop_peak_after", "crosses 1"),
])
def test_cli_fails_without_figure(tmp_path, case, message):
    path = CASES / f"{case}.txt"
    if case in ("missing", "empty"):
        path = tmp_path / f"{case}.txt"
    if case == "empty":
        path.write_text("")
    result = run(path)
    print(result.stderr)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_cases_are_current(tmp_path):
    subprocess.run([sys.executable, CASES / "make_cases.py", tmp_path],
                   check=True, capture_output=True, timeout=120)
    for committed in sorted(CASES.glob("*.txt")):
        fresh = (tmp_path / committed.name).read_text().split()
        stored = committed.read_text().split()
        assert len(fresh) == len(stored), committed.name
        for new, old in zip(fresh, stored):
            try:
                assert float(new) == pytest.approx(float(old), rel=1e-7, abs=1e-12, nan_ok=True), \
                    committed.name
            except ValueError:
                assert new == old, committed.name
    assert sorted(path.name for path in tmp_path.glob("*.txt")) == \
        sorted(path.name for path in CASES.glob("*.txt"))
