# ngspice wrdata files

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, columns=None):
    """Return the numbers of a wrdata file as a 2-D array, one row a line.

    Lines starting with '#' are skipped, and so is a first line of vector
    names (written under `set wr_vecnames`).
    """
    try:
        with open(path, encoding="utf-8") as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise MeasureError(f"not a text file (byte 0x{error.object[error.start]:02x} at offset "
                           f"{error.start} is not UTF-8)") from None

    # Parse every data line
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if not rows and fields[0] in ("frequency", "time"):
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"line {number}: not a number in {line.strip()!r}") from None
        if not np.all(np.isfinite(row)):
            raise MeasureError(f"line {number}: non-finite value in {line.strip()!r}")
        if rows and len(row) != len(rows[0]):
            raise MeasureError(f"line {number}: {len(row)} columns after {len(rows[0])}")
        rows.append(row)

    # Check the shape
    if not rows:
        raise MeasureError("no data")
    table = np.array(rows)
    if columns is not None and table.shape[1] != columns:
        raise MeasureError(f"{table.shape[1]} columns, expected {columns}")
    return table


def read_transient(path):
    """Return time and a 2-D array of vectors (one a row) from a transient wrdata file.

    The file must have the default layout (time, value) for every vector, as
    written without `set wr_singlescale`.
    """
    table = read_table(path)
    if table.shape[1] % 2:
        raise MeasureError(f"{table.shape[1]} columns, expected time and value pairs")
    time = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], time):
            raise MeasureError(f"column {column + 1} is not the time of column 1")
    return time, table[:, 1::2].T


def check_axis(axis, name, points=2):
    """Fail unless the axis is finite, strictly increasing and long enough."""
    axis = np.asarray(axis, float)
    if axis.ndim != 1 or len(axis) < points:
        raise MeasureError(f"{name} needs at least {points} points")
    if not np.all(np.isfinite(axis)):
        raise MeasureError(f"{name} is not finite")
    steps = np.flatnonzero(np.diff(axis) <= 0)
    if len(steps):
        index = steps[0]
        raise MeasureError(f"{name} is not increasing ({axis[index]:g} then {axis[index + 1]:g})")
    return axis
