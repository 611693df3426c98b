# Calibration sweep analysis tests

from pathlib import Path

import pytest

from measure.calsweep import Point, Trim, monotonic, read_points, read_trim, residual_misses
from measure.figures import read_runs
from measure.wrdata import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
FORCED = [-3, -2, -1, 0, 1, 2, 3]
BENCHES = {"trim", "calsweep"}


def runs_of(case):
    return read_runs((CASES / f"{case}.out").read_text().splitlines(), BENCHES)


def known():
    runs = runs_of("calsweep_known")
    return read_points(runs, "tt", FORCED), read_trim(runs, "tt")


def test_known_table():
    points, trim = known()
    print("codes", [point.code for point in points])
    assert [point.code for point in points] == [24, 26, 28, 30, 32, 32, 32]
    assert [point.residual_mv for point in points] == [0.2, 0.1, -0.3, 0.05, 0.25, 0.8, 1.7]
    assert points[0].raw_mv == -3.8
    assert (trim.lsb_mv, trim.span_low_mv, trim.span_high_mv) == (0.5, 2.5, 1.5)
    assert trim.bound_mv == pytest.approx(0.35)

    # Rising, and the saturated top counts as no step back
    assert monotonic(points) == ("rising", [])

    # Only -2 to 1 mV lie inside; 0.8 mV at 2 mV is outside the high side
    misses, worst = residual_misses(points, trim)
    assert misses == []
    assert (worst.forced_mv, worst.residual_mv) == (-1.0, -0.3)


def test_span_sides_not_swapped():
    points, trim = known()
    swapped = Trim(trim.lsb_mv, trim.span_high_mv, trim.span_low_mv)
    misses, _ = residual_misses(points, swapped)
    assert [point.forced_mv for point in misses] == [2.0]


@pytest.mark.parametrize("residual, missed", [(0.34, False), (0.36, True), (-0.36, True), (0.26, False)])
def test_bound_is_half_a_code_plus_margin(residual, missed):
    points, trim = known()
    points[3].residual_mv = residual
    misses, _ = residual_misses(points, trim)
    assert (points[3] in misses) == missed


def test_non_monotonic_code_is_caught():
    points = read_points(runs_of("calsweep_dip"), "tt", FORCED)
    direction, against = monotonic(points)
    print("direction", direction, [(a.forced_mv, a.code, b.forced_mv, b.code) for a, b in against])
    assert direction == "not monotonic"
    assert [(a.forced_mv, a.code, b.forced_mv, b.code) for a, b in against] == [(0.0, 30, 1.0, 27)]


@pytest.mark.parametrize("codes, direction", [
    ([1, 2, 2, 5], "rising"),
    ([5, 2, 2, 1], "falling"),
    ([3, 3, 3, 3], "flat"),
    ([3, 4, 2, 3], "not monotonic"),
    ([2, 1, 5, 6], "not monotonic"),
    ([6, 5, 1, 2], "not monotonic"),
])
def test_direction_both_ways(codes, direction):
    points = [Point(float(forced), code, 0.0, 0.0) for forced, code in enumerate(codes)]
    assert monotonic(points)[0] == direction
    assert monotonic(list(reversed(points)))[0] == direction


@pytest.mark.parametrize("residuals, worst", [
    ([0.3, -0.1, 0.2], 0),
    ([0.2, -0.1, 0.3], 2),
    ([-0.3, 0.1, 0.2], 0),
    ([0.2, 0.1, -0.3], 2),
])
def test_worst_residual_in_both_orders(residuals, worst):
    points = [Point(float(forced), 32, residual, 0.0) for forced, residual in enumerate(residuals)]
    trim = Trim(0.5, 5.0, 5.0)
    assert residual_misses(points, trim)[1] is points[worst]


@pytest.mark.parametrize("old, new, message", [
    ("code=30,", "code=thirty,", "not one number"),
    ("code=30,", "code=30.5,", "is not 0 to 63"),
    ("code=30,", "code=64,", "is not 0 to 63"),
    (", residual_mv=0.05", "", "no figure residual_mv"),
    ("residual_mv=0.05", "residual_mv=nan", "nan"),
    ("residual_mv=0.05", "residual_mv=0.01..0.05", "not one number"),
    ("applied_mv=0,", "applied_mv=1,", "applied 1 mV"),
    ("forced_mv=0.0: raw", "forced_mv=0.0: ngspice: Error: no such device, and 3 more; raw", "run failed"),
])
def test_garbled_point_fails(old, new, message):
    text = (CASES / "calsweep_known.out").read_text()
    assert old in text
    runs = read_runs(text.replace(old, new, 1).splitlines(), BENCHES)
    points = read_points(runs, "tt", FORCED)
    failed = [point for point in points if point.error is not None]
    print("errors", [point.error for point in failed])
    assert [point.forced_mv for point in failed] == [0.0]
    assert message in failed[0].error
    with pytest.raises(MeasureError):
        monotonic(points)
    with pytest.raises(MeasureError):
        residual_misses(points, read_trim(runs, "tt"))


def test_missing_point_fails():
    lines = [line for line in (CASES / "calsweep_known.out").read_text().splitlines()
             if "forced_mv=-1.0:" not in line]
    points = read_points(read_runs(lines, BENCHES), "tt", FORCED)
    assert "no run printed" in points[2].error
    with pytest.raises(MeasureError, match="1 of 7 points failed"):
        monotonic(points)


def test_missing_or_broken_trim_fails():
    lines = (CASES / "calsweep_known.out").read_text().splitlines()
    with pytest.raises(MeasureError, match="no run printed"):
        read_trim(read_runs([line for line in lines if not line.startswith("trim ")], BENCHES), "tt")
    with pytest.raises(MeasureError, match="lsb_mv"):
        read_trim(read_runs([line.replace("lsb_mv=0.5", "lsb_mv=0") for line in lines], BENCHES), "tt")
    with pytest.raises(MeasureError, match="no figure span_high_mv"):
        read_trim(read_runs([line.replace("span_high_mv=1.5, ", "") for line in lines], BENCHES), "tt")


def test_duplicate_run_fails():
    lines = (CASES / "calsweep_known.out").read_text().splitlines()
    with pytest.raises(MeasureError, match="printed twice"):
        read_runs(lines + [lines[3]], BENCHES)


def test_nothing_inside_the_span_fails():
    points, _ = known()
    with pytest.raises(MeasureError, match="no forced offset"):
        residual_misses(points, Trim(0.5, -10.0, -10.0))
