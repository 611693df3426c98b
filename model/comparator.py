# Amplifier as a comparator in calibration

from dataclasses import dataclass

import numpy as np

DECISION_LEAD = 0.005
WINDOW_POINTS = 10


class ComparatorError(ValueError):
    pass


@dataclass
class Comparator:
    """The two stages in calibration, referred to the pair's input.

    trip holds W(c) = I_trip(c) / gm1 in V at each code, where I_trip is the
    current into o1 that puts cmp_n at vccd/2. Out is high with no current
    where W(c) is positive. shift is the input that a decision needs beyond
    the trip because o1 is not back at its trip level when out is sampled,
    and noise is the rms input noise of one decision.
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


def first_rising_edge(time, clock):
    """Return the time at which the clock first crosses half its top level upwards.

    Another rising edge must follow, because it samples the decision.
    """
    time = np.asarray(time, float)
    clock = np.asarray(clock, float)
    half = 0.5 * clock.max()
    rising = np.flatnonzero((clock[:-1] < half) & (clock[1:] >= half))
    if len(rising) < 2:
        raise ComparatorError("the recovery run shows fewer than two rising clock edges")
    index = rising[0]
    share = (half - clock[index]) / (clock[index + 1] - clock[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def at_decision(time, o1, edge, period):
    """Return o1 just before the edge that samples the cycle starting at edge.

    The level is read half a percent of the period early, so the kick of the
    next preset is not part of it.
    """
    time = np.asarray(time, float)
    decision = edge + period
    window = (time > edge) & (time < decision)
    if window.sum() < WINDOW_POINTS:
        raise ComparatorError(f"only {window.sum()} points of o1 between two clock edges")
    if time[-1] < decision:
        raise ComparatorError(f"the recovery run ends at {time[-1]:.3g} s, before the decision")
    return float(np.interp(decision - DECISION_LEAD * period, time, o1))


def decision_gain(level, stepped_level, step, gm1, a1):
    """Return o1's gain at the decision, referred to the pair's input.

    level and stepped_level are o1 at the decision with the trip current and
    with step more. A preset node cannot gain more by the decision than it
    does at DC, so a gain above a1 means a broken run, as does one that is
    not positive.
    """
    if step <= 0:
        raise ComparatorError(f"the current step is {step:g} A, not positive")
    gain = gm1 * (stepped_level - level) / step
    if not np.isfinite(gain) or gain <= 0:
        raise ComparatorError(f"o1 moves {1e3 * (stepped_level - level):.4g} mV at the decision "
                              f"for {1e9 * step:g} nA more, so its gain there is not positive")
    if gain > a1:
        raise ComparatorError(f"o1's gain at the decision ({gain:.3g}) is above the first stage's "
                              f"DC gain ({a1:.3g})")
    return gain


def decision_shift(left, gain):
    """Return the input that brings o1 back to its trip level at the decision.

    left is o1 less its trip level at the decision, and gain the input-referred
    gain of o1 there. A current into o1 raises it and takes out low, so o1
    left above its trip level needs a larger W to keep out high.
    """
    return left / gain


def vectors(recovery, name):
    """Return time, o1 and the clock of one recovery run, or stop at a missing or short vector."""
    run = recovery.get(name)
    if run is None:
        raise ComparatorError(f"no {name} run in the recovery")
    missing = [vector for vector in ("time", "o1", "clk") if vector not in run]
    if missing:
        raise ComparatorError(f"the {name} run has no {', '.join(missing)}")
    time, o1, clock = (np.asarray(run[vector], float) for vector in ("time", "o1", "clk"))
    if not len(time) == len(o1) == len(clock):
        raise ComparatorError(f"the {name} run has {len(time)} times, {len(o1)} levels of o1 "
                              f"and {len(clock)} of the clock")
    if not (np.all(np.isfinite(o1)) and np.all(np.isfinite(clock))):
        raise ComparatorError(f"the {name} run holds a value that is not a number")
    return time, o1, clock


def from_runs(trip_current, gm1, small_signal, recovery, period=1e-6):
    """Build the comparator from the trip at every code, its gains, noise and recovery."""
    a1 = gm1 * small_signal["r1_ohm"]
    gain = a1 * small_signal["a2"]
    if a1 <= 1:
        raise ComparatorError(f"first-stage gain in calibration is {a1:.3g}")
    noise = small_signal["o1_noise_v"] / a1

    # Read o1 at the first decision of both runs
    if "step_a" not in recovery:
        raise ComparatorError("the recovery does not give its current step")
    levels = []
    for name in ("trip", "stepped"):
        time, o1, clock = vectors(recovery, name)
        edge = first_rising_edge(time, clock)
        levels.append(at_decision(time, o1, edge, period))
    level, stepped_level = levels

    # Refer what o1 keeps at the decision to the input
    left = level - small_signal["o1_trip"]
    decision = decision_gain(level, stepped_level, recovery["step_a"], gm1, a1)
    shift = decision_shift(left, decision)
    figures = {"a1": a1, "left_v": left, "decision_gain": decision,
               "preset_error_v": small_signal["vg6r"] - small_signal["o1_trip"]}
    return Comparator(trip=np.asarray(trip_current) / gm1, shift=shift, noise=noise, gain=gain), figures
