# Model tests

from pathlib import Path

import numpy as np
import pytest

from measure.loop import loop_figures
from model import loop, trimdac
from model.comparator import (Comparator, ComparatorError, at_decision, decision_gain, decision_shift,
                              first_rising_edge, from_runs)
from model.search import search
from model.trimdac import TrimDac

CASES = Path(__file__).resolve().parent / "cases"


def trip_table():
    return np.loadtxt(CASES / "model_trips.dat").ravel()


def comparator(trips, shift=0.0):
    return Comparator(trip=trips, shift=shift, noise=0.0, gain=3000.0)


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


# Comparator recovery
GM1 = 130e-6
R1 = 370e3
O1_TRIP = 0.556
SMALL_SIGNAL = {"r1_ohm": R1, "a2": 60.0, "o1_noise_v": 0.5e-3, "o1_trip": O1_TRIP}
RELEASE = 0.11e-6
TAU = 0.9e-6
STEP = 3e-9


def recovery_run(preset, current, drift=0.0, period=1e-6, points=1501):
    """o1 as one pole, clamped to preset for RELEASE after each rising edge.

    current is the current into o1 above the trip, and drift a move of o1 per
    second after the release that the current does not change.
    """
    time = np.linspace(0, 3e-6, points)
    since = time - 1e-6
    phase = np.mod(since, period)
    clock = np.where(since < 0, 0.0, np.clip(phase / 2e-9, 0, 1) * np.where(phase < period / 2, 1.8, 0))
    free = np.clip(phase - RELEASE, 0, None)
    level = O1_TRIP + R1 * current
    o1 = level + (preset - level) * np.exp(-free / TAU) + drift * free
    o1 = np.where(since < 0, O1_TRIP, o1)
    return {"time": time, "o1": o1, "clk": clock}


def recovery(preset, drift=0.0, step=STEP):
    return {"trip": recovery_run(preset, 0.0, drift), "stepped": recovery_run(preset, step, drift),
            "step_a": step}


def expected(preset, drift=0.0):
    """Left, input-referred gain and shift of the one-pole o1 at the decision."""
    decision = 1.001e-6 + 1e-6 - 5e-9
    free = decision - 1e-6 - RELEASE
    kept = np.exp(-free / TAU)
    left = (preset - O1_TRIP) * kept + drift * free
    gain = GM1 * R1 * (1 - kept)
    return left, gain, left / gain


def build(preset, drift=0.0):
    return from_runs(np.linspace(1e-6, -1e-6, 64), GM1, dict(SMALL_SIGNAL, vg6r=preset),
                     recovery(preset, drift))


def test_clock_edge_is_read_at_half_level():
    print("model: first rising edge of a 2 ns clock ramp from 1 us")
    run = recovery_run(O1_TRIP, 0.0)
    assert first_rising_edge(run["time"], run["clk"]) == pytest.approx(1.001e-6, abs=1e-12)


def test_decision_level_of_a_ramp():
    print("model: o1 read 5 ns before the next edge")
    time = np.linspace(0, 3e-6, 3001)
    assert at_decision(time, 2 * time, 1e-6, 1e-6) == pytest.approx(2 * 1.995e-6, rel=1e-9)


@pytest.mark.parametrize("left, gain, shift", [(1e-3, 20.0, 50e-6), (-1e-3, 20.0, -50e-6), (0.0, 20.0, 0.0)])
def test_decision_shift_sign(left, gain, shift):
    print(f"model: shift of o1 left {1e3 * left:g} mV from its trip with a gain of {gain:g}")
    assert decision_shift(left, gain) == pytest.approx(shift, abs=1e-12)


def test_decision_gain_of_known_step():
    print("model: o1 0.5 mV higher for 3 nA more")
    assert decision_gain(0.5560, 0.5565, 3e-9, GM1, 50.0) == pytest.approx(GM1 * 0.5e-3 / 3e-9, rel=1e-9)


@pytest.mark.parametrize("preset", [O1_TRIP + 2e-3, O1_TRIP - 3e-3])
def test_recovery_of_one_pole(preset):
    print(f"model: one-pole o1 preset {1e3 * (preset - O1_TRIP):+g} mV from its trip")
    comparator, figures = build(preset)
    left, gain, shift = expected(preset)
    assert figures["left_v"] == pytest.approx(left, rel=1e-3)
    assert figures["decision_gain"] == pytest.approx(gain, rel=1e-3)
    assert comparator.shift == pytest.approx(shift, rel=1e-3)

    # The shift of a one-pole o1 is the share f of the preset error left, over A1 (1 - f)
    kept = left / (preset - O1_TRIP)
    assert comparator.shift == pytest.approx(left / (GM1 * R1 * (1 - kept)), rel=1e-3)


def test_recovery_with_tiny_preset_error_and_drift():
    print("model: o1 preset 0.5 uV from its trip, drifting 0.4 mV below it by the decision")
    preset = O1_TRIP + 0.5e-6
    drift = -0.4e-3 / 0.885e-6
    comparator, figures = build(preset, drift)
    left, gain, shift = expected(preset, drift)
    assert left < -0.39e-3
    assert figures["left_v"] == pytest.approx(left, rel=1e-3)
    assert figures["decision_gain"] == pytest.approx(gain, rel=1e-3)
    assert comparator.shift == pytest.approx(shift, rel=1e-3)
    assert comparator.shift < 0
    assert figures["preset_error_v"] == pytest.approx(0.5e-6, abs=1e-12)


def test_recovery_shift_is_felt_by_a_decision():
    print("model: o1 drifting below its trip keeps out high at a code just below its trip")
    comparator, _ = build(O1_TRIP, drift=-2e-3 / 0.885e-6)
    assert comparator.shift < 0
    comparator.trip[5] = comparator.shift / 2
    assert comparator.out_high(5)
    assert not Comparator(comparator.trip, 0.0, 0.0, 1.0).out_high(5)


def test_gain_against_the_current_fails():
    print("model: o1 falls at the decision for more current")
    runs = recovery(O1_TRIP, step=-STEP)
    runs["step_a"] = STEP
    with pytest.raises(ComparatorError, match="not positive"):
        from_runs(np.zeros(64), GM1, dict(SMALL_SIGNAL, vg6r=O1_TRIP), runs)


def test_gain_without_a_move_fails():
    print("model: o1 the same at the decision in both runs")
    runs = recovery(O1_TRIP)
    runs["stepped"] = runs["trip"]
    with pytest.raises(ComparatorError, match="not positive"):
        from_runs(np.zeros(64), GM1, dict(SMALL_SIGNAL, vg6r=O1_TRIP), runs)


def test_gain_above_dc_gain_fails():
    print("model: o1 gains more at the decision than the first stage at DC")
    runs = recovery(O1_TRIP, step=10 * STEP)
    runs["step_a"] = STEP
    with pytest.raises(ComparatorError, match="above the first stage's DC gain"):
        from_runs(np.zeros(64), GM1, dict(SMALL_SIGNAL, vg6r=O1_TRIP), runs)


def test_short_recovery_run_fails():
    print("model: a recovery run with 20 points over 3 us")
    runs = {"trip": recovery_run(O1_TRIP, 0.0, points=20), "stepped": recovery_run(O1_TRIP, STEP, points=20),
            "step_a": STEP}
    with pytest.raises(ComparatorError, match="points of o1 between two clock edges"):
        from_runs(np.zeros(64), GM1, dict(SMALL_SIGNAL, vg6r=O1_TRIP), runs)


def test_missing_vector_fails():
    print("model: a stepped run without o1")
    runs = recovery(O1_TRIP)
    del runs["stepped"]["o1"]
    with pytest.raises(ComparatorError, match="stepped run has no o1"):
        from_runs(np.zeros(64), GM1, dict(SMALL_SIGNAL, vg6r=O1_TRIP), runs)


def test_missing_run_fails():
    print("model: a recovery with the trip run alone")
    runs = recovery(O1_TRIP)
    del runs["stepped"]
    with pytest.raises(ComparatorError, match="no stepped run"):
        from_runs(np.zeros(64), GM1, dict(SMALL_SIGNAL, vg6r=O1_TRIP), runs)


def test_garbled_level_fails():
    print("model: a trip run with a value of o1 that is not a number")
    runs = recovery(O1_TRIP)
    runs["trip"]["o1"][700] = np.nan
    with pytest.raises(ComparatorError, match="not a number"):
        from_runs(np.zeros(64), GM1, dict(SMALL_SIGNAL, vg6r=O1_TRIP), runs)


def test_single_clock_edge_fails():
    print("model: a recovery run that ends before the second clock edge")
    runs = recovery(O1_TRIP)
    for run in (runs["trip"], runs["stepped"]):
        for name in run:
            run[name] = run[name][:900]
    with pytest.raises(ComparatorError, match="fewer than two rising clock edges"):
        from_runs(np.zeros(64), GM1, dict(SMALL_SIGNAL, vg6r=O1_TRIP), runs)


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


# Trim DAC prediction
BINARY_MV = 0.5 * 2.0 ** np.arange(6)
UNEVEN_MV = np.array([0.52, 1.07, 2.13, 4.31, 8.45, 17.2])


def expected_offset(offset_mv, weights_mv, code):
    """Offset at a code by hand: each bit set above code 32 takes its weight off, each one cleared adds it."""
    value = offset_mv
    for bit in range(6):
        now, middle = (code >> bit) & 1, (32 >> bit) & 1
        value += (middle - now) * weights_mv[bit]
    return value


@pytest.mark.parametrize("weights_mv", [BINARY_MV, UNEVEN_MV], ids=["binary", "uneven"])
def test_offset_at_every_code_from_weights(weights_mv):
    print(f"model: offset 1.1 mV at code 32 with bit weights {weights_mv} mV")
    trim = TrimDac(1.1e-3, 1e-3 * weights_mv)
    for code in range(64):
        assert 1e3 * trim.offset[code] == pytest.approx(expected_offset(1.1, weights_mv, code), abs=1e-9)
    assert trim.residual(32) == pytest.approx(1.1e-3, abs=1e-15)


def test_binary_weights_give_straight_line():
    print("model: binary weights of 0.5 mV a code")
    trim = TrimDac(1.1e-3, 1e-3 * BINARY_MV)
    assert trim.offset == pytest.approx(1.1e-3 + 0.5e-3 * (32 - np.arange(64)), abs=1e-12)
    assert trim.lsb == pytest.approx(0.5e-3, rel=1e-9)


@pytest.mark.parametrize("offset_mv, code, residual_mv", [(1.1, 34, 0.1), (-0.8, 30, 0.2), (-15.8, 0, 0.2),
                                                          (15.7, 63, 0.2)])
def test_search_on_predicted_offsets(offset_mv, code, residual_mv):
    print(f"model: search with {offset_mv} mV at code 32 and binary weights of 0.5 mV")
    trim = TrimDac(1e-3 * offset_mv, 1e-3 * BINARY_MV)
    found, _ = search(comparator(trim.offset).out_high)
    assert found == code
    assert 1e3 * trim.residual(found) == pytest.approx(residual_mv, abs=1e-9)


def test_search_on_uneven_weights():
    print("model: search with 0.3 mV at code 32 and uneven weights")
    trim = TrimDac(0.3e-3, 1e-3 * UNEVEN_MV)
    found, trials = search(comparator(trim.offset).out_high)
    assert trials == [0b100000, 0b110000, 0b101000, 0b100100, 0b100010, 0b100001]
    assert found == 0b100000
    assert 1e3 * trim.residual(found) == pytest.approx(0.3, abs=1e-9)


def test_bend_terms_add_to_the_linear_move():
    print("model: bend of 0.8/V and 27/V^2 on binary weights")
    trim = TrimDac(1.1e-3, 1e-3 * BINARY_MV, 0.8, 27.0)
    move = 0.5e-3 * (32 - np.arange(64))
    assert trim.offset == pytest.approx(1.1e-3 + move + 0.8 * move ** 2 + 27.0 * move ** 3, abs=1e-12)


def test_bend_is_recovered_from_test_currents():
    print("model: bend from four test currents into o1")
    slope, k2, k3 = -1.02e4, 0.75, 27.0
    currents = np.array([0.85e-6, -0.85e-6, 1.7e-6, -1.7e-6])
    move = slope * currents
    offsets = -1.1e-3 + move + k2 * move ** 2 + k3 * move ** 3
    assert trimdac.bend(currents, offsets, -1.1e-3, slope) == pytest.approx((k2, k3), rel=1e-6)


def test_bit_weights_from_group_currents():
    print("model: weights from 27 nA units on o1 and 26.8 nA units on a")
    sizes = 2.0 ** np.arange(6)
    weights = trimdac.bit_weights(27e-9 * sizes, 26.8e-9 * sizes, -1.0e4, 0.98e4)
    assert weights == pytest.approx((27e-9 * 1.0e4 + 26.8e-9 * 0.98e4) * sizes, rel=1e-12)


def test_missing_bit_weight_fails():
    print("model: five bit weights")
    with pytest.raises(ValueError, match="5 bit weights, not 6"):
        TrimDac(0.0, 1e-3 * BINARY_MV[:5])


@pytest.mark.parametrize("offset, weight", [(float("nan"), 0.5e-3), (float("inf"), 0.5e-3),
                                            (0.0, float("nan")), (0.0, float("-inf"))])
def test_non_finite_input_fails(offset, weight):
    print(f"model: offset {offset} at code 32 and bit 3 weight {weight}")
    weights = 1e-3 * BINARY_MV.copy()
    weights[3] = weight
    with pytest.raises(ValueError, match="not a finite number"):
        TrimDac(offset, weights)


def test_non_finite_bend_fails():
    print("model: a bend term that is not a number")
    with pytest.raises(ValueError, match="not a finite number"):
        TrimDac(0.0, 1e-3 * BINARY_MV, float("nan"))


def test_missing_group_current_fails():
    print("model: five group currents into a")
    with pytest.raises(ValueError, match="5 group currents into a"):
        trimdac.bit_weights(np.ones(6), np.ones(5), -1.0e4, 1.0e4)


def test_non_finite_group_current_fails():
    print("model: a group current into o1 that is not a number")
    with pytest.raises(ValueError, match="not a finite number"):
        trimdac.bit_weights([1, 2, 4, float("nan"), 16, 32], np.ones(6), -1.0e4, 1.0e4)


def test_non_finite_bend_run_fails():
    print("model: a bend run with an offset that is not a number")
    with pytest.raises(ValueError, match="not a finite number"):
        trimdac.bend([1e-6, -1e-6], [1e-3, float("nan")], 0.0, -1.0e4)


def test_code_outside_range_fails():
    print("model: residual at code 64")
    with pytest.raises(ValueError, match="code 64"):
        TrimDac(0.0, 1e-3 * BINARY_MV).residual(64)
