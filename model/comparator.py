# Amplifier as a comparator in calibration

from dataclasses import dataclass

import numpy as np


class ComparatorError(ValueError):
    pass


@dataclass
class Comparator:
    """The two stages in calibration, referred to the pair's input.

    trip holds W(c) = I_trip(c) / gm1 in V at each code, where I_trip is the
    current into o1 that puts cmp_n at vccd/2. Out is high with no current
    where W(c) is positive. shift is the part of the trip that the o1 preset
    leaves at the decision, and noise the rms input noise of one decision.
    """
    trip: np.ndarray
    shift: float
    noise: float
    gain: float
    settle: float

    def __post_init__(self):
        self.trip = np.asarray(self.trip, float)
        if self.trip.shape != (64,):
            raise ComparatorError(f"trip table has {self.trip.size} codes, not 64")
        if not np.all(np.isfinite(self.trip)):
            raise ComparatorError("trip table holds a value that is not a number")

    def out_high(self, code, noise=0.0):
        return self.trip[code] - self.shift + noise > 0


def recovery(time, o1, edge, period, o1_trip, preset):
    """Return (time to 1/e, error left at the next edge, share of the preset's error left).

    preset is vg6r, the level that the clamp holds. The time to 1/e runs from
    the clock edge, clamp included, until o1 is within 1/e of the preset's
    error from its trip level. At fast_hot o1 recovers in two steps, a fast
    one and a slow creep, so no single time constant fits it.
    """
    decision = edge + period
    error = preset - o1_trip
    if abs(error) < 1e-6:
        raise ComparatorError(f"vg6r is within 1 uV of o1's trip level ({error:g} V)")
    window = (time > edge) & (time < decision)
    if window.sum() < 10:
        raise ComparatorError(f"only {window.sum()} points of o1 between two clock edges")
    distance = np.abs(o1[window] - o1_trip)
    preset_end = int(np.argmax(distance))
    within = np.flatnonzero(distance[preset_end:] < abs(error) / np.e)
    settle = time[window][preset_end + within[0]] - edge if len(within) else float("inf")
    left = float(np.interp(decision - 0.005 * period, time, o1)) - o1_trip
    return settle, left, left / error


def from_runs(trip_current, gm1, small_signal, run, period=1e-6):
    """Build the comparator from the trip at every code, its gains, noise and recovery."""
    a1 = gm1 * small_signal["r1_ohm"]
    gain = a1 * small_signal["a2"]
    if a1 <= 1:
        raise ComparatorError(f"first-stage gain in calibration is {a1:.3g}")
    noise = small_signal["o1_noise_v"] / a1

    # Recovery from the o1 preset, from the first decision cycle
    clock = run["clk"]
    rising = np.flatnonzero((clock[:-1] < 0.5 * clock.max()) & (clock[1:] >= 0.5 * clock.max()))
    if len(rising) < 2:
        raise ComparatorError("the recovery run shows fewer than two rising clock edges")
    edge = run["time"][rising[0]]
    settle, left, fraction = recovery(run["time"], run["o1"], edge, period, small_signal["o1_trip"],
                                      small_signal["vg6r"])
    if not 0 <= fraction < 0.9:
        raise ComparatorError(f"o1 keeps {fraction:.2f} of its preset error at the decision")

    # o1 misses the trip level by left at the decision, which a signal must overcome
    shift = left / (a1 * (1 - fraction))
    return Comparator(trip=np.asarray(trip_current) / gm1, shift=shift, noise=noise, gain=gain,
                      settle=settle), {"a1": a1, "left_v": left, "fraction": fraction}
