# Output swing tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.swing import read_sweep, swing
from measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def sweep_file(path, ideal, error):
    """A swing.txt as wrdata writes it: the dc sweep beside each of the three vectors."""
    sweep = np.linspace(-0.3, 2.1, len(ideal))
    out = ideal + error / 1000
    rows = np.column_stack([sweep, ideal, sweep, error, sweep, out])
    path.write_text("\n".join(" ".join(f"{value: .10e}" for value in row) for row in rows) + "\n")
    return path


def bathtub(ideal):
    """Error of 2 mV/V around 0.9 V that turns up steeply below 0.15 V and above 1.65 V."""
    return 2 * (ideal - 0.9) - 400 * np.clip(0.15 - ideal, 0, None) + 400 * np.clip(ideal - 1.65, 0, None)


def test_edges_of_a_known_curve(tmp_path):
    ideal = np.linspace(2.05, -0.25, 231)
    path = sweep_file(tmp_path / "swing.txt", ideal, bathtub(ideal))
    low, high = swing(*read_sweep(path), bound=10)
    print("swing", low, high)

    # Solve 402 x - 61.8 = -10 and 402 x - 661.8 = 10, error in mV
    low_ideal = (61.8 - 10) / 402
    high_ideal = (661.8 + 10) / 402
    assert low == pytest.approx(low_ideal - 0.010, abs=2e-4)
    assert high == pytest.approx(high_ideal + 0.010, abs=2e-4)


def test_the_stretch_around_the_centre_is_taken(tmp_path):
    ideal = np.linspace(2.05, -0.25, 231)
    error = bathtub(ideal)
    error[(ideal > 1.2) & (ideal < 1.25)] = 0
    error[(ideal > 0.4) & (ideal < 0.45)] = 12
    low, high = swing(*read_sweep(sweep_file(tmp_path / "swing.txt", ideal, error)), bound=10)
    assert 0.44 < low < 0.46 and high > 1.6


def test_error_outside_at_the_centre_fails(tmp_path):
    ideal = np.linspace(2.05, -0.25, 231)
    path = sweep_file(tmp_path / "swing.txt", ideal, bathtub(ideal) + 15)
    with pytest.raises(MeasureError, match="already outside 10 mV"):
        swing(*read_sweep(path), bound=10)


def test_sweep_that_ends_inside_the_bound_fails(tmp_path):
    ideal = np.linspace(1.5, 0.3, 121)
    path = sweep_file(tmp_path / "swing.txt", ideal, bathtub(ideal))
    with pytest.raises(MeasureError, match="low edge is not found"):
        swing(*read_sweep(path), bound=10)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "swing.txt"
    path.write_text("0 1.8 0 -3\n0.01 1.79 0.01 -2\n")
    with pytest.raises(MeasureError, match="4 columns, expected 6"):
        read_sweep(path)


def test_command_prints_both_figures(tmp_path):
    ideal = np.linspace(2.05, -0.25, 231)
    path = sweep_file(tmp_path / "swing.txt", ideal, bathtub(ideal))
    result = subprocess.run([sys.executable, "-m", "measure.swing", str(path), "--bound", "10"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["swing_low_v", "swing_high_v"]


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.swing", str(tmp_path / "swing.txt"), "--bound", "10"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "cannot read" in result.stderr and result.stdout == ""
