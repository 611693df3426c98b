# Supply rejection by path tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from expected import printed_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Nets of the split copy and the nets of the top level that they stand for
SPLIT_NETS = {"vdda_stage1": "vdda", "vbp_stage1": "vbp"}


def subcircuit(path, name):
    """Ports and element lines of one subcircuit, comments and blank lines dropped."""
    ports, body, inside = None, [], False
    for line in path.read_text().splitlines():
        fields = line.split(";", 1)[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[:2] == [".subckt", name]:
            ports, inside = fields[2:], True
        elif inside and fields[0] == ".ends":
            return ports, body
        elif inside:
            body.append(fields)
    raise AssertionError(f"{path} has no complete .subckt {name}")


def run(*args):
    return subprocess.run([sys.executable, "-m", "measure.psrr_paths", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_split_copy_follows_the_top_level():
    ports, body = subcircuit(ROOT / "analog" / "rajamp.spice", "rajamp")
    split_ports, split_body = subcircuit(ROOT / "benches" / "rajamp_split.spice", "rajamp_split")
    assert split_ports == ports + list(SPLIT_NETS) + ["vbp", "a"]

    # Only stage 1 is on the split nets
    renamed = [[SPLIT_NETS.get(field, field) for field in fields] for fields in split_body]
    changed = [fields[0] for fields, original in zip(split_body, renamed) if fields != original]
    assert changed == ["xstage1"]
    assert renamed == body


def test_paths_add_up():
    result = run(*(CASES / f"psrr_paths_{name}.ac" for name in ("whole", "tail", "tail_gds", "output")))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    printed = printed_figures(result.stdout)
    assert printed["psrr_path_tail_db"] == pytest.approx(-20 * np.log10(2e-4), abs=1e-4)
    assert abs(printed["psrr_path_tail_deg"]) == pytest.approx(180, abs=1e-4)
    assert printed["psrr_path_output_db"] == pytest.approx(-20 * np.log10(abs(1.3e-3 + 1e-5j)), abs=1e-4)
    assert printed["psrr_paths_total_db"] == pytest.approx(-20 * np.log10(abs(1e-3 + 2e-5j)), abs=1e-4)
    assert printed["psrr_vbp_ripple_db"] == pytest.approx(-40, abs=1e-4)
    assert printed["psrr_paths_sum_error_db"] < -200


def test_paths_that_disagree_fail():
    result = run(*(CASES / f"psrr_paths_{name}.ac" for name in ("whole", "tail", "tail_gds", "output_off")))
    print(result.stderr)
    assert result.returncode != 0
    assert "the paths add up to" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("files, message", [
    (("whole", "tail", "tail_gds", "two_points"), "2 frequencies, expected one"),
    (("whole", "tail", "tail_gds", "missing"), "cannot read"),
    (("tail", "tail", "tail_gds", "output"), "3 columns, expected 6"),
])
def test_bad_input_fails(files, message):
    result = run(*(CASES / f"psrr_paths_{name}.ac" for name in files))
    print(result.stderr)
    assert result.returncode != 0
    assert message in result.stderr
