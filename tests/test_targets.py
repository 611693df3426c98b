# Make target argument tests

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("seeds", ["0", "1", "-3", "abc", "2.5", ""])
def test_mc_refuses_too_few_seeds(seeds):
    print(f"running make mc SEEDS={seeds!r}")
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "--no-print-directory", "mc", f"SEEDS={seeds}"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert f"SEEDS must be a whole number, 2 or more (got '{seeds}')" in result.stderr
    assert result.stdout == ""
