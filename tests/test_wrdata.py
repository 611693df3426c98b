# Undecodable input file tests

import random
import subprocess
import sys
from pathlib import Path

import pytest

from measure.wrdata import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
SEED = 7


def random_bytes(path, count=4096):
    """Write bytes of a fixed seed that are not UTF-8 text."""
    data = random.Random(SEED).randbytes(count)
    with pytest.raises(UnicodeDecodeError):
        data.decode("utf-8")
    path.write_bytes(data)
    return path


@pytest.mark.parametrize("tool, options", [
    ("measure.loop", []),
    ("measure.settle", ["--name", "wake_us", "--start", 1e-6, "--band", 0.5e-3]),
])
def test_cli_rejects_binary_file(tmp_path, tool, options):
    path = random_bytes(tmp_path / "binary.txt")
    print(f"running {tool} on {path}")
    result = subprocess.run([sys.executable, "-m", tool, path, *map(str, options)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "Traceback" not in result.stderr
    assert str(path) in result.stderr
    assert "not a text file" in result.stderr


def test_read_table_rejects_binary_file(tmp_path):
    with pytest.raises(MeasureError, match="not a text file"):
        read_table(random_bytes(tmp_path / "binary.txt"))
