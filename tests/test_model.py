# Model tests

from pathlib import Path

import numpy as np
import pytest

from measure.loop import loop_figures
from model import loop
from model.comparator import Comparator
from model.search import search
from model.trimdac import TrimDac

CASES = Path(__file__).resolve().parent / "cases"


def trip_table():
    return np.loadtxt(CASES / "model_trips.dat").ravel()


def comparator(trips, shift=0.0):
    return Comparator(trip=trips, shift=shift, noise=0.0, gain=3000.0, settle=0.3e-6)


# Search
def test_search_lands_on_known_code():
    print("model: search over the tt sample 1 trip table")
    code, trials = search(comparator(trip_table()).out_high)
    assert code == 36
    assert trials == [0b100000, 0b110000, 0b101000, 0b100100, 0b100110, 0b100101]


@pytest.mark.parametrize("known", [0, 1, 21, 31, 32, 62, 63])
def test_search_lands_on_every_kind_of_code(known):
    print(f"model: search over an ideal table crossing after code {known}")
    trips = known + 0.5 - np.arange(64)
    code, _ = search(comparator(trips).out_high)
    assert code == known


def test_search_with_swapped_sense_gives_another_code():
    print("model: search with the comparator's sense swapped")
    code, _ = search(comparator(trip_table()).out_high, sense_swapped=True)
    assert code != 36


def test_recovery_shift_moves_a_close_decision():
    print("model: a shift larger than the trip at code 36 drops its bit")
    code, _ = search(comparator(trip_table(), shift=0.05).out_high)
    assert code == 35


# Loop gain
def nodal_response(stages, frequency):
    """Solve o1, g7 and out of the stages as a three-node circuit driven by vd = 1.

    g7 follows o1 as k7 / (1 + s / p7), M7 draws gm7 v(g7) from out as M6
    draws gm6 v(o1), and Rz and Cc are in series between o1 and out.
    """
    nodes = []
    for f in frequency:
        s = 2j * np.pi * f
        pm = 2 * np.pi * stages.mirror_hz
        mirror = (1 + s / (2 * pm)) / (1 + s / pm)
        branch = s * stages.cc / (1 + s * stages.rz * stages.cc)
        admittance = np.array([
            [stages.g1 + s * stages.c1 + branch, 0, -branch],
            [-stages.g7_gain, 1 + s / (2 * np.pi * stages.g7_hz), 0],
            [stages.gm6 - branch, stages.gm7, stages.g2 + s * stages.c2 + branch],
        ])
        nodes.append(np.linalg.solve(admittance, [-stages.gm1 * mirror, 0, 0]))
    return np.array(nodes).T


@pytest.mark.parametrize("case", ["model_stages", "model_stages_slow_gate"])
def test_loop_gain_matches_nodal_circuit(case):
    print(f"model: T(s) of {case} against the three-node circuit")
    stages = loop.read_stages(CASES / f"{case}.par")
    frequency = np.logspace(0, 9, 91)
    _, _, out = nodal_response(stages, frequency)
    model = loop.response(loop.loop_gain(stages), frequency)
    assert np.max(np.abs(model / out - 1)) < 1e-6


@pytest.mark.parametrize("case", ["model_stages", "model_stages_slow_gate"])
def test_loop_gain_matches_measure_loop(case):
    print(f"model: loop gain of {case} against measure.loop")
    stages = loop.read_stages(CASES / f"{case}.par")
    transfer = loop.loop_gain(stages)
    frequency = np.logspace(0, 9, 361)
    measured = loop_figures(frequency, loop.response(transfer, frequency))
    model = loop.margins(transfer)
    assert model["gain_db"] == pytest.approx(20 * np.log10(stages.a1 * stages.a2), abs=1e-6)
    assert model["gain_db"] == pytest.approx(measured["gain_db"], abs=0.01)
    assert model["ugb_mhz"] == pytest.approx(measured["ugb_mhz"], rel=0.002)
    assert model["pm_deg"] == pytest.approx(measured["pm_deg"], abs=0.2)


@pytest.mark.parametrize("case, gain_db, ugb_mhz, pm_deg", [
    ("model_stages", 73.98, 10.52, 77.31),
    ("model_stages_slow_gate", 73.98, 10.17, 71.74),
])
def test_loop_gain_of_known_stages(case, gain_db, ugb_mhz, pm_deg):
    print(f"model: gain, GB and phase margin of {case}")
    figures = loop.margins(loop.loop_gain(loop.read_stages(CASES / f"{case}.par")))
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert figures["ugb_mhz"] == pytest.approx(ugb_mhz, abs=0.01)
    assert figures["pm_deg"] == pytest.approx(pm_deg, abs=0.1)


def test_g7_pole_is_felt():
    print("model: the pole at g7 moved from the tt fit down to 4 MHz")
    fitted = loop.margins(loop.loop_gain(loop.read_stages(CASES / "model_stages.par")))
    slow = loop.margins(loop.loop_gain(loop.read_stages(CASES / "model_stages_slow_gate.par")))
    assert fitted["pm_deg"] - slow["pm_deg"] > 5


def synthetic_run(stages):
    frequency = np.logspace(0, 9, 181)
    s = 2j * np.pi * frequency
    o1, g7, out = nodal_response(stages, frequency)
    pm = 2 * np.pi * stages.mirror_hz
    vd = np.ones_like(s)
    a = 0.63 * vd / (1 + s / pm)
    return frequency, vd, o1, a, out, g7


def test_fit_recovers_known_stages():
    print("model: stage fit of a response made from known stages")
    stages = loop.read_stages(CASES / "model_stages.par")
    frequency, vd, o1, a, out, g7 = synthetic_run(stages)
    fitted, extra = loop.fit_stages(frequency, vd, o1, a, out, g7, stages.gm1, 4.8e-12)
    for name in ("g1", "c1", "gm6", "gm7", "g7_gain", "g7_hz", "g2", "cc", "rz"):
        assert getattr(fitted, name) == pytest.approx(getattr(stages, name), rel=0.01), name
    assert fitted.c2 == pytest.approx(stages.c2, rel=0.01)
    assert extra["mirror_gain"] == pytest.approx(0.63, rel=0.01)


def test_fit_refuses_g7_against_o1():
    print("model: stage fit with v(g7) of the wrong sign")
    stages = loop.read_stages(CASES / "model_stages.par")
    frequency, vd, o1, a, out, g7 = synthetic_run(stages)
    with pytest.raises(loop.ParameterError, match="M7 works against M6"):
        loop.fit_stages(frequency, vd, o1, a, out, -g7, stages.gm1, 4.8e-12)


# Bad parameters
def test_missing_parameter_is_named():
    print("model: a stage file without rz")
    with pytest.raises(loop.ParameterError, match="rz missing"):
        loop.read_stages(CASES / "model_stages_missing.par")


def test_stages_without_g7_path_are_refused():
    print("model: a stage file from before the class-AB output stage")
    with pytest.raises(loop.ParameterError, match="gm7, g7_gain, g7_hz missing"):
        loop.read_stages(CASES / "model_stages_without_g7.par")


def test_garbled_parameter_is_named():
    print("model: a stage file with a unit in a number")
    with pytest.raises(loop.ParameterError, match=r"cc is '2.37 pF', not a number"):
        loop.read_stages(CASES / "model_stages_garbled.par")


@pytest.mark.parametrize("value", [-1.0, 0.0, float("nan"), "2p", None])
def test_bad_parameter_value_is_named(value):
    print(f"model: cc = {value!r}")
    values = {name: 1.0 for name in loop.Stages.__dataclass_fields__}
    values["cc"] = value
    with pytest.raises(loop.ParameterError, match="cc"):
        loop.Stages.from_mapping(values)


def test_short_trim_table_fails():
    print("model: a trim table of 63 codes")
    with pytest.raises(ValueError, match="63 codes"):
        TrimDac(np.zeros(63))
