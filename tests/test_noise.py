# Noise by block tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from expected import printed_figures

from measure.noise import BLOCKS, block_noise, read_netlist
from measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "noise_blocks.sp"

# Each block of tests/cases/noise_blocks.sp at 1 kHz, from tests/cases/make_noise_cases.py
EXPECTED_NV = {"pair": 50, "mirror": 60, "tail": 2, "sink": 25, "sink_reference": 25,
               "class_ab": 9, "output": 3, "trimdac": 12, "switches": 5, "bias": 10, "other": 5}

# Figures are printed to six digits
PRINTED = 1e-5


def run(*args):
    return subprocess.run([sys.executable, "-m", "measure.noise", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_blocks_add_up():
    frequency, density, others, error = block_noise(CASES / "noise_blocks.plot", NETLIST)
    print("other:", [name for name, _, _ in others])
    assert list(frequency) == [100, 1e3, 1e4]
    for block, value in EXPECTED_NV.items():
        assert density[block] * 1e9 == pytest.approx(np.array([2, 1, 0.5]) * value, rel=1e-9), block
    assert error < 1e-9
    assert sorted(name for name, _, _ in others) == ["rfb", "rin"]


def test_csv_and_figures(tmp_path):
    table = tmp_path / "noise_blocks.csv"
    result = run(CASES / "noise_blocks.plot", NETLIST, "--csv", table)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    lines = table.read_text().splitlines()
    assert lines[0] == "frequency_hz," + ",".join(BLOCKS)
    assert len(lines) == 4
    row = dict(zip(lines[0].split(","), map(float, lines[2].split(","))))
    assert row["frequency_hz"] == 1000
    assert row["mirror"] == pytest.approx(60)

    printed = printed_figures(result.stdout)
    assert printed["noise_mirror_nv"] == pytest.approx(60)
    assert printed["noise_pair_nv"] == pytest.approx(50)
    assert printed["noise_trimdac_nv"] == pytest.approx(12)
    assert printed["noise_sink_o1_nv"] == pytest.approx(25)
    assert printed["noise_sink_nv"] == pytest.approx(np.hypot(25, 25), rel=PRINTED)


def test_unknown_device_is_listed_in_other(tmp_path):
    result = run(CASES / "noise_unknown.plot", NETLIST, "--csv", tmp_path / "blocks.csv")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "in other, xdut.xstage1.x4 (rajamp_stage1, nets cs vdda cs vdda) 11 nV/rtHz" in result.stdout
    assert "xstage9.x0" in result.stdout and "not in the netlist" in result.stdout
    other = np.sqrt(5**2 + 11**2 + 13**2)
    assert printed_figures(result.stdout)["noise_other_nv"] == pytest.approx(other, rel=PRINTED)


def test_sum_that_disagrees_fails(tmp_path):
    with pytest.raises(MeasureError, match="add up to"):
        block_noise(CASES / "noise_disagree.plot", NETLIST)
    result = run(CASES / "noise_disagree.plot", NETLIST, "--csv", tmp_path / "blocks.csv")
    assert result.returncode != 0
    assert "add up to" in result.stderr
    assert not (tmp_path / "blocks.csv").exists()


@pytest.mark.parametrize("raw, netlist, message", [
    ("noise_garbled.plot", "noise_blocks.sp", "expected one value"),
    ("noise_missing.plot", "noise_blocks.sp", "cannot read"),
    ("noise_blocks.plot", "noise_missing.sp", "cannot read"),
    ("noise_blocks.sp", "noise_blocks.sp", "no Variables section"),
])
def test_bad_input_fails(tmp_path, raw, netlist, message):
    result = run(CASES / raw, CASES / netlist, "--csv", tmp_path / "blocks.csv")
    print(result.stderr)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_subcircuit_without_definition_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\nxdut a b rajamp_missing\n.end\n")
    with pytest.raises(MeasureError, match="no subcircuit rajamp_missing"):
        block_noise(CASES / "noise_blocks.plot", deck)


def test_netlist_reads_continuations_and_comments(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.subckt cell a b\nr1 a\n+ b 1k ; comment\n* note\n.ends cell\n"
                    "xtop n1 n2 cell\n.control\nr9 x y 1\n.endc\n.end\n")
    top, subcircuits = read_netlist(deck)
    assert top == [["xtop", "n1", "n2", "cell"]]
    assert subcircuits == {"cell": (["a", "b"], [["r1", "a", "b", "1k"]])}


def test_cases_are_current(tmp_path):
    subprocess.run([sys.executable, CASES / "make_noise_cases.py", tmp_path],
                   check=True, capture_output=True, timeout=60)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.glob("noise_*.plot"))
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name
