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
def test_loop_gain_matches_measure_loop():
    print("model: loop gain of known stages against measure.loop")
    stages = loop.read_stages(CASES / "model_stages.par")
    transfer = loop.loop_gain(stages)
    frequency = np.logspace(0, 9, 361)
    measured = loop_figures(frequency, loop.response(transfer, frequency))
    model = loop.margins(transfer)
    assert model["gain_db"] == pytest.approx(20 * np.log10(stages.a1 * stages.a2), abs=1e-6)
    assert model["gain_db"] == pytest.approx(measured["gain_db"], abs=0.01)
    assert model["ugb_mhz"] == pytest.approx(measured["ugb_mhz"], rel=0.002)
    assert model["pm_deg"] == pytest.approx(measured["pm_deg"], abs=0.2)


def test_loop_gain_of_known_stages():
    print("model: gain, GB and phase margin of the tt sample 1 stages")
    figures = loop.margins(loop.loop_gain(loop.read_stages(CASES / "model_stages.par")))
    assert figures["gain_db"] == pytest.approx(70.28, abs=0.01)
    assert figures["ugb_mhz"] == pytest.approx(8.78, abs=0.01)
    assert figures["pm_deg"] == pytest.approx(66.7, abs=0.1)


def test_fit_recovers_known_stages():
    print("model: stage fit of a response made from known stages")
    stages = loop.read_stages(CASES / "model_stages.par")
    frequency = np.logspace(0, 9, 181)
    s = 2j * np.pi * frequency
    pm = 2 * np.pi * stages.mirror_hz
    mirror = (1 + s / (2 * pm)) / (1 + s / pm)
    branch = s * stages.cc / (1 + s * stages.rz * stages.cc)
    y11 = stages.g1 + s * stages.c1 + branch
    y21 = stages.gm6 - branch
    y22 = stages.g2 + s * stages.c2 + branch
    vd = np.ones_like(s)
    drive = -stages.gm1 * mirror * vd
    determinant = y11 * y22 + branch * y21
    o1 = drive * y22 / determinant
    out = -drive * y21 / determinant
    a = 0.63 * vd / (1 + s / pm)
    fitted, extra = loop.fit_stages(frequency, vd, o1, a, out, stages.gm1, 4.8e-12)
    for name in ("g1", "c1", "gm6", "g2", "cc", "rz"):
        assert getattr(fitted, name) == pytest.approx(getattr(stages, name), rel=0.01), name
    assert fitted.c2 == pytest.approx(stages.c2, rel=0.01)
    assert extra["mirror_gain"] == pytest.approx(0.63, rel=0.01)


# Bad parameters
def test_missing_parameter_is_named():
    print("model: a stage file without rz")
    with pytest.raises(loop.ParameterError, match="rz missing"):
        loop.read_stages(CASES / "model_stages_missing.par")


def test_garbled_parameter_is_named():
    print("model: a stage file with a unit in a number")
    with pytest.raises(loop.ParameterError, match=r"cc is '2.17 pF', not a number"):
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
