# Amplifier as a comparator in calibration

from dataclasses import dataclass

import numpy as np

# Time after the strobe at which the latch is read, for its output to settle
LATCH_SETTLE = 20e-9
WINDOW_POINTS = 10
BRACKET_TRIES = 6


class ComparatorError(ValueError):
    pass


@dataclass
class Comparator:
    """The two stages in calibration, referred to the pair's input.

    trip holds W(c) = I_bal(c) / gm1 in V at each code, where I_bal is the
    current into o1 that holds out at the level detector's threshold with the
    clamps moved off. Out is high with no current where W(c) is positive.
    shift is the input that a decision at the strobe needs beyond W, and
    noise is the rms input noise of one decision.
    """
    trip: np.ndarray
    shift: float
    noise: float
    gain: float

    def __post_init__(self):
        self.trip = np.asarray(self.trip, float)
        if self.trip.shape != (64,):
            raise ComparatorError(f"trip table has {self.trip.size} codes, not 64")
        if not np.all(np.isfinite(self.trip)):
            raise ComparatorError("trip table holds a value that is not a number")

    def out_high(self, code, noise=0.0):
        return self.trip[code] - self.shift + noise > 0


def crossings(time, signal, level, rising):
    """Return the times at which signal crosses level upwards (rising) or downwards."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    before, after = signal[:-1] - level, signal[1:] - level
    found = np.flatnonzero((before < 0) & (after >= 0) if rising else (before >= 0) & (after < 0))
    share = (level - signal[found]) / (signal[found + 1] - signal[found])
    return time[found] + share * (time[found + 1] - time[found])


def latch_window(time, latch_open):
    """Return the release and the strobe: the first rise of latch_open and the fall after it.

    Both are read where latch_open crosses half its top level. The window must
    hold at least a few points, or the run was too coarse to read.
    """
    time = np.asarray(time, float)
    latch_open = np.asarray(latch_open, float)
    half = 0.5 * latch_open.max()
    rises = crossings(time, latch_open, half, rising=True)
    if len(rises) == 0:
        raise ComparatorError("the latch never opens in the run")
    falls = crossings(time, latch_open, half, rising=False)
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise ComparatorError("the run ends before the strobe closes the latch")
    release, strobe = float(rises[0]), float(falls[0])
    inside = np.count_nonzero((time > release) & (time < strobe))
    if inside < WINDOW_POINTS:
        raise ComparatorError(f"only {inside} points between the release and the strobe")
    return release, strobe


def at_time(time, vector, instant):
    """Return vector at instant, which must lie inside the run."""
    time = np.asarray(time, float)
    if not time[0] <= instant <= time[-1]:
        raise ComparatorError(f"the run covers {time[0]:.3g} to {time[-1]:.3g} s, not {instant:.3g} s")
    return float(np.interp(instant, time, vector))


def latch_reads_high(time, latch_open, cmp_n, vccd):
    """Return whether the latch holds out high (cmp_n low) after the strobe.

    A level within a quarter of half the supply of vccd/2 stops the run,
    because a latch left there has not decided.
    """
    _, strobe = latch_window(time, latch_open)
    level = at_time(time, cmp_n, strobe + LATCH_SETTLE)
    half = vccd / 2
    if abs(level - half) < 0.25 * half:
        raise ComparatorError(f"cmp_n is {level:.3f} V {1e9 * LATCH_SETTLE:g} ns after the strobe, "
                              "between the rails")
    return level < half


def decision_gain(level, stepped_level, step, gm1, limit):
    """Return out's gain at the strobe, referred to the pair's input.

    level and stepped_level are out at the strobe with the balance current and
    with step more, which lowers out. A decision cannot gain more than the
    comparator at DC (limit), so a gain above it means a broken run, as does
    one that is not positive.
    """
    if step <= 0:
        raise ComparatorError(f"the current step is {step:g} A, not positive")
    gain = gm1 * (level - stepped_level) / step
    if not np.isfinite(gain) or gain <= 0:
        raise ComparatorError(f"out falls {1e3 * (level - stepped_level):.4g} mV at the strobe "
                              f"for {1e9 * step:g} nA more, so its gain there is not positive")
    if gain > limit:
        raise ComparatorError(f"out's gain at the strobe ({gain:.3g}) is above the comparator's "
                              f"DC gain ({limit:.3g})")
    return gain


def decision_shift(left, gain):
    """Return the input that brings out back to the detector's threshold at the strobe.

    left is out less its threshold at the strobe with the balance current,
    and gain the input-referred gain of out there. Out left above its
    threshold is decided high, so a W that much below zero still keeps out
    high, and the shift is negative.
    """
    return -left / gain


def find_trip(out_high, start, step, width, tries=BRACKET_TRIES):
    """Return the current at which out_high(current) changes, within width.

    out_high must hold below the trip and not above it, as a current into o1
    lowers out. The search steps out from start by step, doubling it, until
    the decision changes, then bisects. It returns the middle of the last
    bracket and the list of (current, decision) that it tried.
    """
    if step <= 0 or width <= 0:
        raise ComparatorError(f"the bracket step ({step:g} A) and width ({width:g} A) must be positive")
    tried = []

    def decide(current):
        decision = bool(out_high(current))
        tried.append((current, decision))
        return decision

    # Step out from start until the decision changes
    if decide(start):
        low, high = start, None
        for attempt in range(tries):
            candidate = start + step * 2 ** attempt
            if not decide(candidate):
                high = candidate
                break
            low = candidate
    else:
        low, high = None, start
        for attempt in range(tries):
            candidate = start - step * 2 ** attempt
            if decide(candidate):
                low = candidate
                break
            high = candidate
    if low is None or high is None:
        reach = step * 2 ** (tries - 1)
        raise ComparatorError(f"the decision does not change within {1e9 * reach:.3g} nA of "
                              f"{1e9 * start:.4g} nA")

    # Bisect
    while high - low > width:
        middle = (low + high) / 2
        if decide(middle):
            low = middle
        else:
            high = middle
    return (low + high) / 2, tried


def band_noise(frequency, density, low, high):
    """Return the rms of a noise density integrated from low to high.

    The density is interpolated on a logarithmic frequency scale, and the
    band must lie inside the sweep.
    """
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ComparatorError(f"{frequency.size} frequencies against {density.size} noise densities")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ComparatorError("the noise density holds a value that is negative or not a number")
    if np.any(np.diff(frequency) <= 0):
        raise ComparatorError("the noise sweep's frequencies do not rise")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ComparatorError(f"the band {low:.3g} to {high:.3g} Hz is not inside the sweep "
                              f"({frequency[0]:.3g} to {frequency[-1]:.3g} Hz)")
    grid = np.geomspace(low, high, 2001)
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid))))


def vectors(recovery, name):
    """Return time, out and latch_open of one recovery run, or stop at a missing or short vector."""
    run = recovery.get(name)
    if run is None:
        raise ComparatorError(f"no {name} run in the recovery")
    missing = [vector for vector in ("time", "out", "latch_open") if vector not in run]
    if missing:
        raise ComparatorError(f"the {name} run has no {', '.join(missing)}")
    time, out, latch_open = (np.asarray(run[vector], float) for vector in ("time", "out", "latch_open"))
    if not len(time) == len(out) == len(latch_open):
        raise ComparatorError(f"the {name} run has {len(time)} times, {len(out)} levels of out "
                              f"and {len(latch_open)} of latch_open")
    if not (np.all(np.isfinite(out)) and np.all(np.isfinite(latch_open))):
        raise ComparatorError(f"the {name} run holds a value that is not a number")
    return time, out, latch_open


def read_recovery(gm1, small_signal, recovery):
    """Return the decision at the strobe of the recovery runs, read on out.

    The runs hold the balance current (current_a) and step_a more. The
    figures give out's gain at the strobe, the shift that out alone implies,
    the window and what the clamps leave of the balance.
    """
    a1 = gm1 * small_signal["r1_ohm"]
    gain = a1 * small_signal["a2"]
    if a1 <= 1:
        raise ComparatorError(f"first-stage gain in calibration is {a1:.3g}")
    if "step_a" not in recovery or "current_a" not in recovery:
        raise ComparatorError("the recovery does not give its currents")

    # Read out at the strobe of both runs
    levels = []
    windows = []
    for name in ("trip", "stepped"):
        time, out, latch_open = vectors(recovery, name)
        release, strobe = latch_window(time, latch_open)
        windows.append((release, strobe))
        levels.append(at_time(time, out, strobe))
    level, stepped_level = levels
    release, strobe = windows[0]
    if abs(windows[1][1] - strobe) > 0.01 * (strobe - release):
        raise ComparatorError(f"the strobe moves from {1e9 * strobe:.1f} to {1e9 * windows[1][1]:.1f} ns "
                              "with the current step")

    # Refer what out keeps at the strobe to the input
    left = level - small_signal["out_trip"]
    decision = decision_gain(level, stepped_level, recovery["step_a"], gm1, gain)
    time, out, _ = vectors(recovery, "trip")
    return {"a1": a1, "gain": gain, "current_a": recovery["current_a"], "left_v": left,
            "decision_gain": decision, "out_shift_v": decision_shift(left, decision),
            "release_s": release, "strobe_s": strobe, "window_s": strobe - release,
            "preset_error_v": small_signal["vg6r"] - small_signal["o1_trip"],
            "out_preset_error_v": float(out[0]) - small_signal["out_trip"]}


def from_runs(balance_current, gm1, small_signal, figures, latch_current, low_hz):
    """Build the comparator from the balance at every code, the strobe figures and the latch's trip.

    latch_current is the current into o1 at which the latch's decision
    changes at the code of the recovery, and low_hz the lowest frequency
    whose noise the search sees as random. The window integrates the input
    over its length T, so one decision's noise is the input noise density
    integrated up to 1 / 2T.
    """
    figures = dict(figures)

    # The latch's own trip sets the shift, because the detector lags out
    shift = (figures["current_a"] - latch_current) / gm1
    figures["shift_v"] = shift
    figures["detector_lag_v"] = shift - figures["out_shift_v"]

    # Noise of one decision
    bandwidth = 1 / (2 * figures["window_s"])
    figures["noise_bandwidth_hz"] = bandwidth
    noise = band_noise(small_signal["frequency"], small_signal["input_noise"], low_hz, bandwidth) / gm1
    comparator = Comparator(trip=np.asarray(balance_current) / gm1, shift=shift, noise=noise,
                            gain=figures["gain"])
    return comparator, figures
