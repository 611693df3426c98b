# Settling times of the load sweep

import re

from measure.figures import read_runs
from measure.wrdata import MeasureError

FIGURE = "settle_us"
LOADS_PF = [2, 4, 6, 8, 10]
WHERE = re.compile(r"(?P<corner>\w+) cload=(?P<load>\S+)")


def settling_points(lines, corners, loads_pf, bench="settling"):
    """{corner: {load in pF: settling time in us}} from signoff sim's output, and the failures.

    Every corner and load must print its figure. A run at a corner or load that the
    sweep does not hold is a failure too, so nothing is left out or added silently.
    """
    try:
        runs = read_runs(lines, {bench})
    except MeasureError as error:
        return {corner: {} for corner in corners}, [str(error)]
    points = {corner: {} for corner in corners}
    failures = []
    reported = set()
    for (_, where), run in runs.items():
        match = WHERE.fullmatch(where)
        try:
            load_pf = round(float(match["load"]) * 1e12, 6) if match else None
        except ValueError:
            load_pf = None
        if load_pf is None or match["corner"] not in points or load_pf not in loads_pf:
            failures.append(f"{bench} {where}: not a corner and load of the sweep")
            continue
        reported.add((match["corner"], load_pf))
        try:
            points[match["corner"]][load_pf] = run.figure(FIGURE)
        except MeasureError as error:
            failures.append(str(error))

    # Name every run that printed nothing
    for corner in corners:
        for load_pf in loads_pf:
            if (corner, load_pf) not in reported:
                failures.append(f"{bench} {corner} at {load_pf:g} pF: no run printed")
    return points, failures
