# Loop gain measurement tests

import subprocess
import sys
from pathlib import Path

import numpy as np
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
MARGIN_TOLERANCE_DB = 0.02

# Three real poles of the loop_three_pole case
A0 = 1e4
THREE_POLES = (900, 18e6, 27e6)


MEASURED = sorted(case for case in EXPECTED if case.startswith("loop_"))
WITH_MARGIN = [case for case in MEASURED if "gain_margin_db" in EXPECTED[case]]
WITHOUT_MARGIN = [case for case in MEASURED if case not in WITH_MARGIN]


def measure(case, margin=False, end=None):
    table = read_table(CASES / f"{case}.txt", columns=3)
    if end is not None:
        table = table[table[:, 0] <= end]
    return loop_figures(table[:, 0], table[:, 1] + 1j * table[:, 2], margin=margin)


def run(*args):
    return subprocess.run([sys.executable, "-m", "measure.loop", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def check_figures(figures, expected):
    assert figures["gain_db"] == pytest.approx(expected["gain_db"], abs=GAIN_TOLERANCE_DB)
    assert figures["ugb_mhz"] == pytest.approx(expected["ugb_mhz"], rel=UGB_TOLERANCE)
    assert figures["pm_deg"] == pytest.approx(expected["pm_deg"], abs=PM_TOLERANCE_DEG)
    if "gain_margin_db" in expected:
        assert figures["gain_margin_db"] == pytest.approx(expected["gain_margin_db"],
                                                          abs=MARGIN_TOLERANCE_DB)


@pytest.mark.parametrize("case", MEASURED)
def test_known_loop(case):
    figures = measure(case, margin=case in WITH_MARGIN)
    print(case, figures)
    check_figures(figures, EXPECTED[case])


@pytest.mark.parametrize("case", WITHOUT_MARGIN)
def test_margin_refused_without_crossing(case):
    print(f"{case}: no crossing of -180 deg above the unity-gain frequency")
    assert "gain_margin_db" not in measure(case)
    with pytest.raises(MeasureError, match="never crosses -180 deg"):
        measure(case, margin=True)


def test_three_pole_margin_closed_form():
    # Check the three-pole phase identity: atan a + atan b + atan c = 180 deg when a + b + c = abc
    crossing = np.sqrt(THREE_POLES[0] * THREE_POLES[1] + THREE_POLES[1] * THREE_POLES[2]
                       + THREE_POLES[2] * THREE_POLES[0])
    assert np.degrees(sum(np.arctan(crossing / pole) for pole in THREE_POLES)) == pytest.approx(180)
    margin = 20 * np.log10(np.prod([np.hypot(1, crossing / pole) for pole in THREE_POLES]) / A0)
    print(f"three poles: -180 deg at {crossing / 1e6:.4f} MHz, margin {margin:.4f} dB")

    figures = measure("loop_three_pole", margin=True)
    assert figures["gain_margin_db"] == pytest.approx(margin, abs=MARGIN_TOLERANCE_DB)


@pytest.mark.parametrize("case, worse", [("loop_margin_first", "first"),
                                         ("loop_margin_later", "later")])
def test_margin_takes_worst_crossing(case, worse):
    whole = measure(case, margin=True)["gain_margin_db"]
    first = measure(case, margin=True, end=200e6)["gain_margin_db"]
    print(f"{case}: {first:.3f} dB at the first crossing, {whole:.3f} dB over the sweep")
    assert whole == pytest.approx(EXPECTED[case]["gain_margin_db"], abs=MARGIN_TOLERANCE_DB)
    if worse == "first":
        assert first == pytest.approx(whole, abs=1e-9)
    else:
        assert first > whole + 2


def test_margin_ignores_crossing_below_unity_gain():
    table = read_table(CASES / "loop_margin_below_ugb.txt", columns=3)
    loop_gain = table[:, 1] + 1j * table[:, 2]
    beyond = (table[:, 0] < 1e5) & (np.unwrap(np.angle(loop_gain)) < -np.pi)
    assert np.any(beyond)
    figures = measure("loop_margin_below_ugb", margin=True)
    print(f"phase below -180 deg with |L| of {np.abs(loop_gain[beyond]).min():.3g} or more; "
          f"margin {figures['gain_margin_db']:.3f} dB")
    assert np.abs(loop_gain[beyond]).min() > 1e3
    assert figures["gain_margin_db"] == pytest.approx(EXPECTED["loop_margin_below_ugb"]["gain_margin_db"],
                                                      abs=MARGIN_TOLERANCE_DB)


def test_margin_fails_on_cut_sweep():
    with pytest.raises(MeasureError, match="never crosses -180 deg .* up to 1.5e\\+07 Hz"):
        measure("loop_margin_cut", margin=True)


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


@pytest.mark.parametrize("case", ["loop_three_pole", "loop_margin_later"])
def test_cli_prints_figures(case):
    result = run(CASES / f"{case}.txt")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == ["gain_db", "ugb_mhz", "pm_deg", "gain_margin_db"]
    check_figures({name: float(value) for name, value in printed.items()}, EXPECTED[case])


def test_cli_prefixes_figures():
    result = run(CASES / "loop_three_pole.txt", "--prefix", "drive_")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == ["drive_gain_db", "drive_ugb_mhz", "drive_pm_deg", "drive_gain_margin_db"]
    check_figures({name.removeprefix("drive_"): float(value) for name, value in printed.items()},
                  EXPECTED["loop_three_pole"])


@pytest.mark.parametrize("prefix", ["2x_", "drive-", "a b"])
def test_cli_refuses_bad_prefix(prefix):
    result = run(CASES / "loop_p2_3p6gb.txt", "--prefix", prefix)
    print(result.stderr)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not a plain identifier" in result.stderr


def test_cli_reads_vector_names(tmp_path):
    lines = (CASES / "loop_three_pole.txt").read_text().splitlines()[1:]
    path = tmp_path / "named.txt"
    path.write_text("\n".join([" frequency       v(loop)         v(loop)"] + lines) + "\n")
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert "ugb_mhz = 7.90" in result.stdout
    assert "gain_margin_db = 13.9" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read"),
    ("empty", "no data"),
    ("loop_descending", "not increasing"),
    ("loop_text", "not a number"),
    ("loop_columns", "2 columns after 3"),
    ("loop_two_vectors", "6 columns"),
    ("loop_negated", "wrong sign"),
    ("loop_peak_after", "crosses 1"),
    ("loop_p2_3p6gb", "never crosses -180 deg"),
    ("loop_margin_cut", "never crosses -180 deg"),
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
