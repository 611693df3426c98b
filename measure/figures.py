# Figures printed by signoff sim

import math
import re

from measure.wrdata import MeasureError

# One run's line is "BENCH WHERE: name=value, name=value", where WHERE is the
# corner and any --at settings. A run that failed prints its error in place of
# the figures.
RUN_LINE = re.compile(r"^(?P<bench>[A-Za-z_]\w*) (?P<where>[^:]+): (?P<body>.*)$")
FIGURE_LIST = re.compile(r"^\w+=[^,\s]+(, \w+=[^,\s]+)*$")


class Run:
    """Printed result of one bench at one corner and setting."""

    def __init__(self, bench, where, figures=None, error=None):
        self.bench = bench
        self.where = where
        self.figures = figures or {}
        self.error = error

    def figure(self, name):
        """The figure as a number; a failed run, a missing or garbled figure raise."""
        if self.error is not None:
            raise MeasureError(f"{self.bench} {self.where}: run failed ({self.error})")
        if name not in self.figures:
            raise MeasureError(f"{self.bench} {self.where}: no figure {name}")
        text = self.figures[name]
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{self.bench} {self.where}: {name} is {text!r}, not one number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{self.bench} {self.where}: {name} is {text}")
        return value


def read_runs(lines, benches):
    """Runs of the named benches, keyed by (bench, where), from signoff sim's output."""
    runs = {}
    for line in lines:
        match = RUN_LINE.match(line.rstrip("\n"))
        if not match or match["bench"] not in benches:
            continue
        key = (match["bench"], match["where"].strip())
        if key in runs:
            raise MeasureError(f"{key[0]} {key[1]} is printed twice")

        # Split the figures, or keep the line as the run's error
        body = match["body"].strip()
        if FIGURE_LIST.match(body):
            figures = dict(item.split("=", 1) for item in body.split(", "))
            runs[key] = Run(*key, figures=figures)
        else:
            runs[key] = Run(*key, error=body or "no figures printed")
    return runs


def sweep_where(corner, name, value):
    """WHERE of a run under --at NAME=VALUE, as signoff sim prints it."""
    return f"{corner} {name}={float(value)!r}"


def judge(value, minimum=None, maximum=None):
    """'met' or 'missed' against a row's bounds, or 'reported' for a row with none."""
    if minimum is None and maximum is None:
        return "reported"
    if minimum is not None and value < minimum:
        return "missed"
    if maximum is not None and value > maximum:
        return "missed"
    return "met"
