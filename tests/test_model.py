# Model tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.loop import loop_figures
from model import loop, runs, spice, trimdac
from model.comparator import (Comparator, ComparatorError, at_time, band_noise, decision_gain, decision_shift,
                              find_trip, from_runs, latch_reads_high, latch_window, read_recovery)
from model.runs import read_decision, read_noise
from model.spice import SimulationError, flat_top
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


# Comparator decision at the strobe
GM1 = 200e-6
R1 = 250e3
A2 = 100.0
O1_TRIP = 0.549
OUT_TRIP = 1.2214
SMALL_SIGNAL = {"r1_ohm": R1, "a2": A2, "o1_trip": O1_TRIP, "out_trip": OUT_TRIP, "vg6r": 0.552}
RELEASE = 170e-9
STROBE = 420e-9
TAU = 80e-9
STEP = 3e-9

# Out falls 2.6 mV for each nA more into o1 at the strobe, so the decision gain is GM1 * 2.6e6 = 520
OUT_PER_AMPERE = 2.6e6


def latch_pulse(time, release=RELEASE, strobe=STROBE):
    """latch_open rising over 2 ns from release and falling over 2 ns from strobe."""
    return 1.8 * (np.clip((time - release) / 2e-9, 0, 1) - np.clip((time - strobe) / 2e-9, 0, 1))


def decision_run(left, current, strobe=STROBE, points=1801):
    """out from its preset 17 mV below its threshold, ending left above it at the strobe's half level.

    current is the current into o1 above the balance current, which lowers
    out at the strobe by OUT_PER_AMPERE times it.
    """
    time = np.linspace(0, 0.9e-6, points)
    free = np.clip(time - RELEASE, 0, None)
    settled = 1 - np.exp(-free / TAU)
    at_strobe = 1 - np.exp(-(strobe + 1e-9 - RELEASE) / TAU)
    preset = OUT_TRIP - 17e-3
    target = OUT_TRIP + left - OUT_PER_AMPERE * current
    out = preset + (target - preset) * settled / at_strobe
    return {"time": time, "out": out, "latch_open": latch_pulse(time, strobe=strobe)}


def decision_runs(left, step=STEP, current=66e-9):
    return {"trip": decision_run(left, 0.0), "stepped": decision_run(left, step), "step_a": step,
            "current_a": current}


def test_latch_window_of_a_known_pulse():
    print("model: latch_open rising at 170 ns and falling at 420 ns, 2 ns edges")
    time = np.linspace(0, 0.9e-6, 901)
    release, strobe = latch_window(time, latch_pulse(time))
    assert release == pytest.approx(171e-9, abs=1e-13)
    assert strobe == pytest.approx(421e-9, abs=1e-13)


def test_latch_window_takes_the_fall_after_the_rise():
    print("model: latch_open high at the start, falling, then a window from 300 to 500 ns")
    time = np.linspace(0, 0.9e-6, 901)
    level = latch_pulse(time, 300e-9, 500e-9) + 1.8 * (time < 50e-9)
    assert latch_window(time, level) == pytest.approx((301e-9, 501e-9), abs=1e-13)


def test_latch_that_never_closes_fails():
    print("model: a run that ends with the latch open")
    time = np.linspace(0, 0.9e-6, 901)
    with pytest.raises(ComparatorError, match="ends before the strobe"):
        latch_window(time, latch_pulse(time, strobe=1e-6))


def test_latch_that_never_opens_fails():
    print("model: latch_open flat at zero")
    time = np.linspace(0, 0.9e-6, 901)
    with pytest.raises(ComparatorError, match="never opens"):
        latch_window(time, np.zeros_like(time))


def test_coarse_window_fails():
    print("model: a run with 20 points over 0.9 us")
    time = np.linspace(0, 0.9e-6, 20)
    with pytest.raises(ComparatorError, match="points between the release and the strobe"):
        latch_window(time, latch_pulse(time))


def test_reading_outside_the_run_fails():
    print("model: out read at 1 us in a run that ends at 0.9 us")
    time = np.linspace(0, 0.9e-6, 901)
    with pytest.raises(ComparatorError, match="not 1e-06 s"):
        at_time(time, time, 1e-6)


@pytest.mark.parametrize("left, gain, shift", [(55e-3, 500.0, -110e-6), (-55e-3, 500.0, 110e-6), (0.0, 500.0, 0.0)])
def test_decision_shift_sign(left, gain, shift):
    print(f"model: out left {1e3 * left:g} mV from its threshold with a gain of {gain:g}")
    assert decision_shift(left, gain) == pytest.approx(shift, abs=1e-12)


def test_decision_gain_of_known_step():
    print("model: out 7.8 mV lower for 3 nA more")
    assert decision_gain(1.2000, 1.1922, 3e-9, GM1, 5000.0) == pytest.approx(GM1 * 7.8e-3 / 3e-9, rel=1e-9)


@pytest.mark.parametrize("left", [-55e-3, 30e-3])
def test_recovery_of_known_run(left):
    print(f"model: out {1e3 * left:+g} mV from its threshold at a strobe of 421 ns")
    figures = read_recovery(GM1, SMALL_SIGNAL, decision_runs(left))
    assert figures["release_s"] == pytest.approx(171e-9, abs=1e-12)
    assert figures["strobe_s"] == pytest.approx(421e-9, abs=1e-12)
    assert figures["window_s"] == pytest.approx(250e-9, abs=1e-12)
    assert figures["left_v"] == pytest.approx(left, abs=2e-6)
    assert figures["decision_gain"] == pytest.approx(GM1 * OUT_PER_AMPERE, rel=1e-3)
    assert figures["out_shift_v"] == pytest.approx(-left / (GM1 * OUT_PER_AMPERE), rel=1e-3)
    assert figures["gain"] == pytest.approx(GM1 * R1 * A2, rel=1e-12)
    assert figures["preset_error_v"] == pytest.approx(3e-3, abs=1e-12)
    assert figures["out_preset_error_v"] == pytest.approx(-17e-3, abs=1e-9)


def test_recovery_read_at_the_release_would_differ():
    print("model: the shift read at the strobe and not where the latch opens")
    figures = read_recovery(GM1, SMALL_SIGNAL, decision_runs(-55e-3))
    run = decision_run(-55e-3, 0.0)
    at_release = at_time(run["time"], run["out"], figures["release_s"]) - OUT_TRIP
    assert abs(at_release - figures["left_v"]) > 10e-3


def test_gain_against_the_current_fails():
    print("model: out rises at the strobe for more current")
    runs = decision_runs(-55e-3, step=-STEP)
    runs["step_a"] = STEP
    with pytest.raises(ComparatorError, match="not positive"):
        read_recovery(GM1, SMALL_SIGNAL, runs)


def test_gain_without_a_move_fails():
    print("model: out the same at the strobe in both runs")
    runs = decision_runs(-55e-3)
    runs["stepped"] = runs["trip"]
    with pytest.raises(ComparatorError, match="not positive"):
        read_recovery(GM1, SMALL_SIGNAL, runs)


def test_gain_above_dc_gain_fails():
    print("model: out gains more at the strobe than the comparator at DC")
    runs = decision_runs(-55e-3, step=20 * STEP)
    runs["step_a"] = STEP
    with pytest.raises(ComparatorError, match="above the comparator's DC gain"):
        read_recovery(GM1, SMALL_SIGNAL, runs)


def test_strobe_that_moves_with_the_step_fails():
    print("model: the stepped run's strobe 20 ns later")
    runs = decision_runs(-55e-3)
    runs["stepped"] = decision_run(-55e-3, STEP, strobe=STROBE + 20e-9)
    with pytest.raises(ComparatorError, match="strobe moves"):
        read_recovery(GM1, SMALL_SIGNAL, runs)


def test_missing_vector_fails():
    print("model: a stepped run without out")
    runs = decision_runs(-55e-3)
    del runs["stepped"]["out"]
    with pytest.raises(ComparatorError, match="stepped run has no out"):
        read_recovery(GM1, SMALL_SIGNAL, runs)


def test_missing_run_fails():
    print("model: a recovery with the trip run alone")
    runs = decision_runs(-55e-3)
    del runs["stepped"]
    with pytest.raises(ComparatorError, match="no stepped run"):
        read_recovery(GM1, SMALL_SIGNAL, runs)


def test_missing_current_fails():
    print("model: a recovery that does not give its balance current")
    runs = decision_runs(-55e-3)
    del runs["current_a"]
    with pytest.raises(ComparatorError, match="does not give its currents"):
        read_recovery(GM1, SMALL_SIGNAL, runs)


def test_garbled_level_fails():
    print("model: a trip run with a value of out that is not a number")
    runs = decision_runs(-55e-3)
    runs["trip"]["out"][700] = np.nan
    with pytest.raises(ComparatorError, match="not a number"):
        read_recovery(GM1, SMALL_SIGNAL, runs)


# Latch's decision
def test_decision_case_reads_out_low():
    print("model: tests/cases/model_decision.wrdata, cmp_n high after the strobe")
    run = read_decision(CASES / "model_decision.wrdata")
    assert sorted(run) == ["cmp_n", "latch_open", "o1", "out", "time", "vccd"]
    assert latch_window(run["time"], run["latch_open"]) == pytest.approx((171e-9, 421e-9), abs=1e-13)
    assert at_time(run["time"], run["out"], 421e-9) == pytest.approx(1.160 + 0.044 * np.exp(-251 / 80),
                                                                   abs=1e-6)
    assert not latch_reads_high(run["time"], run["latch_open"], run["cmp_n"], 1.8)
    assert latch_reads_high(run["time"], run["latch_open"], 1.8 - run["cmp_n"], 1.8)


def test_latch_is_read_after_the_strobe():
    print("model: cmp_n falls 10 ns after the strobe, and rises again 30 ns after it")
    run = read_decision(CASES / "model_decision.wrdata")
    time = run["time"]
    cmp_n = np.where((time > 431e-9) & (time < 451e-9), 0.0, 1.8)
    assert latch_reads_high(time, run["latch_open"], cmp_n, 1.8)


def test_undecided_latch_fails():
    print("model: cmp_n at 0.95 V after the strobe")
    run = read_decision(CASES / "model_decision.wrdata")
    with pytest.raises(ComparatorError, match="between the rails"):
        latch_reads_high(run["time"], run["latch_open"], np.full_like(run["time"], 0.95), 1.8)


def test_garbled_decision_file_fails():
    print("model: tests/cases/model_decision_garbled.wrdata")
    with pytest.raises(SimulationError, match="not a number"):
        read_decision(CASES / "model_decision_garbled.wrdata")


def test_decision_file_without_a_vector_fails():
    print("model: tests/cases/model_decision_four.wrdata")
    with pytest.raises(SimulationError, match="holds 4 vectors, not 5"):
        read_decision(CASES / "model_decision_four.wrdata")


def test_missing_decision_file_fails(tmp_path):
    print("model: a decision run that wrote nothing")
    with pytest.raises(SimulationError, match="cannot read"):
        read_decision(tmp_path / "latch.txt")


@pytest.mark.parametrize("start", [45e-9, 30e-9, 43.1e-9, -80e-9, 160e-9])
def test_trip_search_finds_known_trip(start):
    print(f"model: latch trip at 43.1 nA, searched from {1e9 * start:g} nA")
    found, tried = find_trip(lambda current: current < 43.1e-9, start, 4e-9, 0.1e-9)
    assert found == pytest.approx(43.1e-9, abs=0.05e-9)
    assert tried[0][0] == start
    assert all(decision == (current < 43.1e-9) for current, decision in tried)


def test_trip_search_steps_towards_the_trip():
    print("model: out low at the start, so the search steps down")
    _, tried = find_trip(lambda current: current < 43.1e-9, 45e-9, 4e-9, 0.1e-9)
    assert [current for current, _ in tried[:2]] == pytest.approx([45e-9, 41e-9], abs=1e-15)


def test_trip_search_with_swapped_sense_fails():
    print("model: out high above the trip, against a current into o1")
    with pytest.raises(ComparatorError, match="does not change"):
        find_trip(lambda current: current > 43.1e-9, 45e-9, 4e-9, 0.1e-9)


def test_trip_search_out_of_reach_fails():
    print("model: a trip 1 uA away with six doublings of 4 nA")
    with pytest.raises(ComparatorError, match="does not change within 128 nA"):
        find_trip(lambda current: current < 1e-6, 0.0, 4e-9, 0.1e-9)


# Noise of a decision
def test_noise_of_white_density():
    print("model: 10 pA/rtHz from 100 kHz to 2 MHz")
    frequency = np.logspace(3, 9, 121)
    noise = band_noise(frequency, np.full(121, 10e-12), 100e3, 2e6)
    assert noise == pytest.approx(10e-12 * np.sqrt(1.9e6), rel=1e-6)


def test_noise_case_with_flicker_corner():
    print("model: tests/cases/model_noise.wrdata, 40 nV/rtHz with a 20 kHz corner, times 200 uS")
    frequency, density = read_noise(CASES / "model_noise.wrdata")
    noise = band_noise(frequency, density, 100e3, 2e6) / GM1
    expected = 40e-9 * np.sqrt(1.9e6 + 20e3 * np.log(20))
    assert noise == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("low, high", [(100.0, 2e6), (100e3, 2e9), (2e6, 100e3)])
def test_noise_band_outside_the_sweep_fails(low, high):
    print(f"model: noise from {low:g} to {high:g} Hz over a sweep of 1 kHz to 1 GHz")
    frequency = np.logspace(3, 9, 121)
    with pytest.raises(ComparatorError, match="not inside the sweep"):
        band_noise(frequency, np.full(121, 10e-12), low, high)


def test_garbled_noise_density_fails():
    print("model: a noise density that is not a number")
    frequency = np.logspace(3, 9, 121)
    density = np.full(121, 10e-12)
    density[50] = np.nan
    with pytest.raises(ComparatorError, match="not a number"):
        band_noise(frequency, density, 100e3, 2e6)


def test_noise_file_with_two_vectors_fails():
    print("model: tests/cases/model_decision.wrdata read as a noise run")
    with pytest.raises(SimulationError, match="holds 5 vectors, not 1"):
        read_noise(CASES / "model_decision.wrdata")


# Comparator from its runs
def test_comparator_from_runs():
    print("model: balance 66 nA, latch trip 43 nA, window 250 ns, 10 pA/rtHz of input noise")
    frequency = np.logspace(3, 9, 121)
    small_signal = dict(SMALL_SIGNAL, frequency=frequency, input_noise=np.full(121, 10e-12))
    figures = read_recovery(GM1, small_signal, decision_runs(-55e-3))
    balance = np.linspace(3e-6, -3e-6, 64)
    comparator, figures = from_runs(balance, GM1, small_signal, figures, 43e-9, 100e3)
    assert comparator.shift == pytest.approx(23e-9 / GM1, rel=1e-9)
    assert figures["detector_lag_v"] == pytest.approx(comparator.shift - figures["out_shift_v"], rel=1e-9)
    assert figures["noise_bandwidth_hz"] == pytest.approx(2e6, rel=1e-9)
    assert comparator.noise == pytest.approx(10e-12 * np.sqrt(1.9e6) / GM1, rel=1e-6)
    assert comparator.trip == pytest.approx(balance / GM1, rel=1e-12)
    assert comparator.gain == pytest.approx(GM1 * R1 * A2, rel=1e-12)


def test_shift_keeps_out_low_just_above_balance():
    print("model: W of 50 uV at code 5 with a shift of 115 uV")
    trips = np.zeros(64)
    trips[5] = 50e-6
    assert not Comparator(trips, 115e-6, 0.0, 5000.0).out_high(5)
    assert Comparator(trips, 0.0, 0.0, 5000.0).out_high(5)
    assert Comparator(trips, -115e-6, 0.0, 5000.0).out_high(5)


def test_model_cases_are_current(tmp_path):
    print("model: tests/cases/make_model_cases.py against the committed cases")
    subprocess.run([sys.executable, CASES / "make_model_cases.py", tmp_path],
                   check=True, capture_output=True, timeout=60)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.glob("model_*.wrdata"))
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# Decks
def test_clamps_are_moved_off_o1_and_g7_alone():
    print("model: the macro flattened with the switches' o1 and g7 on their own nets")
    body = flat_top(rewire=runs.CLAMPS_OFF)
    lines = {line.split()[0]: line.split()[1:] for line in body}
    switches = lines["xswitches"]
    assert "o1" not in switches and "g7" not in switches
    assert switches.count("o1_clamp") == 1 and switches.count("g7_clamp") == 1
    assert "out" in switches and "detect" in switches
    assert "o1" in lines["xstage1"] and "o1" in lines["xstage2"] and "g7" in lines["xstage2"]
    assert switches.index("o1_clamp") + 1 == switches.index("g7_clamp")


def test_rewire_of_an_unknown_net_fails():
    print("model: the switches' port o2 moved")
    with pytest.raises(SimulationError, match="no net to move"):
        flat_top(rewire={"xswitches": {"o2": "o2_clamp"}})


def filled(deck, lp):
    """The deck's body in one mode, with its other fields filled with placeholders."""
    text = (spice.DECKS / f"{deck}.sp").read_text()
    fields = {name: "0" for name in ("steps", "a", "o1", "output") if "{{" + name + "}}" in text}
    return spice.template(deck, lp=runs.mode(lp)[0], **fields).splitlines()


@pytest.mark.parametrize("deck", ["follower", "trimdac", "loop"])
def test_low_power_decks_raise_lp_on(deck):
    print(f"model: the {deck} deck in the low-power mode and at full power")
    assert "vlp lp_on 0 {vccd}" in filled(deck, True)
    assert "vlp lp_on 0 0" in filled(deck, False)
    assert runs.mode(True)[1] == "_lp" and runs.mode(False)[1] == ""


def test_deck_without_its_mode_fails():
    print("model: the follower deck with lp left open")
    with pytest.raises(SimulationError, match="fields not filled: lp"):
        spice.template("follower", steps="")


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
