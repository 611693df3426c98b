# Node pole tests

import numpy as np
import pytest

from measure.pole import pole_frequency
from measure.wrdata import MeasureError

FREQUENCY = np.logspace(0, 9, 9 * 40 + 1)


def transfer(pole, low=1.0, corner=1e3):
    """One pole, with the part below corner scaled by low, as o1's swing does in the mirror."""
    s = 1j * FREQUENCY
    return (1 + (low - 1) / (1 + s / corner)) / (1 + s / pole)


def test_single_pole():
    assert pole_frequency(FREQUENCY, transfer(20e6), 1e6) == pytest.approx(20e6, rel=0.01)


def test_low_end_is_left_out():
    lowered = transfer(20e6, low=10 ** (-4.6 / 20))
    assert pole_frequency(FREQUENCY, lowered, 1e6) == pytest.approx(20e6, rel=0.01)

    # From the lowest frequency the pole would read more than twice as high
    assert pole_frequency(FREQUENCY, lowered, FREQUENCY[0]) > 40e6


@pytest.mark.parametrize("reference, message", [
    (0.5, "outside the sweep"),
    (2e9, "outside the sweep"),
])
def test_reference_outside_fails(reference, message):
    with pytest.raises(MeasureError, match=message):
        pole_frequency(FREQUENCY, transfer(20e6), reference)


def test_no_pole_fails():
    with pytest.raises(MeasureError, match="stays within 3 dB"):
        pole_frequency(FREQUENCY, np.ones_like(FREQUENCY), 1e6)
