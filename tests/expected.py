# Known answers of the measurement cases

from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def expected_figures():
    table = {}
    for line in (CASES / "expected.txt").read_text().splitlines():
        if not line.startswith("#"):
            case, figure, value = line.split()
            table.setdefault(case, {})[figure] = float(value)
    return table


EXPECTED = expected_figures()


def printed_figures(output):
    """Figures that a measurement script printed as name = value."""
    table = {}
    for line in output.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            table[name] = float(value)
    return table
