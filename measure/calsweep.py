# Calibration sweep analysis

from dataclasses import dataclass

from measure.figures import sweep_where
from measure.wrdata import MeasureError

# The residual may reach half a code, plus this for the comparator's own error
RESIDUAL_MARGIN_MV = 0.1


@dataclass
class Point:
    forced_mv: float
    code: int | None = None
    residual_mv: float | None = None
    raw_mv: float | None = None
    error: str | None = None


@dataclass
class Trim:
    lsb_mv: float
    span_low_mv: float
    span_high_mv: float

    @property
    def bound_mv(self):
        return self.lsb_mv / 2 + RESIDUAL_MARGIN_MV

    def inside(self, forced_mv):
        """True where the trim can null the forced offset; a positive one needs the higher codes."""
        return -self.span_low_mv <= forced_mv <= self.span_high_mv


def read_trim(runs, corner):
    """lsb_mv, span_low_mv and span_high_mv of the trim bench at one corner."""
    run = runs.get(("trim", corner))
    if run is None:
        raise MeasureError(f"trim {corner}: no run printed")
    trim = Trim(run.figure("lsb_mv"), run.figure("span_low_mv"), run.figure("span_high_mv"))
    if not trim.lsb_mv > 0:
        raise MeasureError(f"trim {corner}: lsb_mv is {trim.lsb_mv:g}, so no residual bound exists")
    return trim


def read_points(runs, corner, forced_values, bench="calsweep", parameter="forced_mv"):
    """One point for every forced offset asked for; a failed or missing run keeps its error."""
    points = []
    for forced in forced_values:
        point = Point(float(forced))
        run = runs.get((bench, sweep_where(corner, parameter, forced)))
        try:
            if run is None:
                raise MeasureError(f"{bench} {corner} at {forced:g} mV: no run printed")
            code = run.figure("code")
            if code != round(code) or not 0 <= code <= 63:
                raise MeasureError(f"{bench} {corner} at {forced:g} mV: code {code:g} is not 0 to 63")
            applied = run.figure("applied_mv")
            if abs(applied - forced) > 1e-9:
                raise MeasureError(f"{bench} {corner} at {forced:g} mV: the deck applied {applied:g} mV")
            point.code = int(round(code))
            point.residual_mv = run.figure("residual_mv")
            point.raw_mv = run.figure("raw_mv")
        except MeasureError as error:
            point.error = str(error)
        points.append(point)
    if not points:
        raise MeasureError(f"{bench} {corner}: no forced offsets")
    return points


def monotonic(points):
    """Direction of the code over the sweep ('rising', 'falling', 'flat') and the steps against it.

    The points are taken in order of forced offset. A sweep with a failed point
    cannot be judged and raises.
    """
    ordered = sorted(points, key=lambda point: point.forced_mv)
    failed = [point for point in ordered if point.error is not None]
    if failed:
        raise MeasureError(f"{len(failed)} of {len(ordered)} points failed, first: {failed[0].error}")
    if len(ordered) < 2:
        raise MeasureError("a sweep needs at least two points")

    # Take the direction from the ends, then list every step against it
    steps = list(zip(ordered, ordered[1:]))
    span = ordered[-1].code - ordered[0].code
    if span == 0:
        moved = [(a, b) for a, b in steps if a.code != b.code]
        return ("flat" if not moved else "not monotonic"), moved
    sign = 1 if span > 0 else -1
    against = [(a, b) for a, b in steps if (b.code - a.code) * sign < 0]
    if against:
        return "not monotonic", against
    return ("rising" if sign > 0 else "falling"), []


def residual_misses(points, trim):
    """Points inside the trim span whose residual exceeds the bound, and the worst of all inside.

    Returns (misses, worst); worst is the inside point of largest |residual|.
    A failed point inside the span raises.
    """
    inside = [point for point in points if trim.inside(point.forced_mv)]
    if not inside:
        raise MeasureError("no forced offset lies inside the trim span")
    failed = [point for point in inside if point.error is not None]
    if failed:
        raise MeasureError(f"{len(failed)} of {len(inside)} points inside the span failed, "
                           f"first: {failed[0].error}")

    worst = max(inside, key=lambda point: abs(point.residual_mv))
    misses = [point for point in inside if abs(point.residual_mv) > trim.bound_mv]
    return misses, worst
