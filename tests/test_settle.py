# Settling measurement tests

import subprocess
import sys
from pathlib import Path

import pytest
from expected import EXPECTED

from measure.settle import settled_error, settling_time, slowest_settling_time
from measure.wrdata import MeasureError, read_transient

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# About 1.4 ns on the fastest case, well inside a factor of 2 or a first entry
SETTLE_TOLERANCE = 0.002
ERROR_TOLERANCE_MV = 0.001
START = 1e-6
BAND = 0.5e-3


TIMED = sorted(case for case in EXPECTED if case.startswith("settle_"))
ERRORS = sorted(case for case in EXPECTED if case.startswith("error_"))


def read(case):
    return read_transient(CASES / f"{case}.txt")


def run(*args):
    return subprocess.run([sys.executable, "-m", "measure.settle", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("case", TIMED)
def test_known_step(case):
    expected = EXPECTED[case]
    time, vectors = read(case)
    traces = [(time, value) for value in vectors]
    settle = slowest_settling_time(traces, expected["start_s"], expected["band_v"])
    print(case, settle * 1e6, "us")
    assert settle * 1e6 == pytest.approx(expected["settle_us"], rel=SETTLE_TOLERANCE)


@pytest.mark.parametrize("number, same_as", [(0, "settle_exp_rise"), (1, "settle_worst_second")])
def test_each_vector(number, same_as):
    time, vectors = read("settle_worst_second")
    settle = settling_time(time, vectors[number], START, BAND)
    assert settle * 1e6 == pytest.approx(EXPECTED[same_as]["settle_us"], rel=SETTLE_TOLERANCE)


@pytest.mark.parametrize("case, start, message", [
    ("settle_ripple", START, "still outside"),
    ("settle_drift", START, "still outside"),
    ("settle_exp_rise", 4e-6, "never leaves"),
    ("settle_exp_rise", 4.95e-6, "final-value window"),
])
def test_rejected_step(case, start, message):
    time, vectors = read(case)
    with pytest.raises(MeasureError, match=message):
        settling_time(time, vectors[0], start, BAND)


def test_glitch_in_final_window():
    time, vectors = read("settle_glitch")
    with pytest.raises(MeasureError, match="has not settled"):
        settling_time(time, vectors[0], START, BAND, tail=0.4)


@pytest.mark.parametrize("case", ERRORS)
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_settled_error(case, order):
    expected = EXPECTED[case]
    time, vectors = read(case)
    first, second = ((time, vectors[index]) for index in order)
    at = settled_error(first, second, at=expected["at_s"])
    window = settled_error(first, second, window=(expected["begin_s"], expected["end_s"]))
    assert at * 1e3 == pytest.approx(expected["error_mv"], abs=ERROR_TOLERANCE_MV)
    assert window * 1e3 == pytest.approx(expected["error_mv"], abs=ERROR_TOLERANCE_MV)


def test_error_outside_record():
    time, vectors = read("error_high")
    with pytest.raises(MeasureError, match="not inside the record"):
        settled_error((time, vectors[0]), (time, vectors[1]), at=6e-6)


def test_cli_prints_figures():
    result = run(CASES / "settle_glitch.txt", "--name", "wake_us", "--start", START, "--band", BAND)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "wake_us"
    assert float(value) == pytest.approx(EXPECTED["settle_glitch"]["settle_us"], rel=SETTLE_TOLERANCE)

    result = run(CASES / "settle_worst_second.txt", "--name", "fast_us", "--start", START,
                 "--band", BAND, "--vectors", 1)
    assert result.stdout.startswith("fast_us = 0.69")

    result = run(CASES / "error_low.txt", "--name", "error_mv", "--difference", 2, 1,
                 "--window", 4e-6, 5e-6)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "error_mv = 0.8\n"


@pytest.mark.parametrize("cases", [("settle_exp_rise", "settle_glitch"),
                                   ("settle_glitch", "settle_exp_rise")])
def test_cli_slowest_of_files(cases):
    result = run(*(CASES / f"{case}.txt" for case in cases), "--name", "wake_us",
                 "--start", START, "--band", BAND)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(
        EXPECTED["settle_glitch"]["settle_us"], rel=SETTLE_TOLERANCE)


@pytest.mark.parametrize("cases, options, message", [
    (["missing"], [], "cannot read"),
    (["empty"], [], "no data"),
    (["settle_singlescale"], [], "time and value pairs"),
    (["settle_time_mismatch"], [], "not the time of column 1"),
    (["settle_backward"], [], "not increasing"),
    (["settle_nan"], [], "non-finite"),
    (["settle_ripple"], [], "still outside"),
    (["settle_exp_rise", "settle_ripple"], [], "vector 2: still outside"),
    (["settle_worst_first"], ["--vectors", 3], "no vector 3"),
])
def test_cli_fails_without_figure(tmp_path, cases, options, message):
    paths = [CASES / f"{case}.txt" for case in cases]
    if cases in (["missing"], ["empty"]):
        paths = [tmp_path / f"{cases[0]}.txt"]
    if cases == ["empty"]:
        paths[0].write_text("")
    result = run(*paths, "--name", "wake_us", "--start", START, "--band", BAND, *options)
    print(result.stderr)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_cli_needs_a_time_or_window():
    result = run(CASES / "error_high.txt", "--name", "error_mv", "--difference", 1, 2)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "--at" in result.stderr
