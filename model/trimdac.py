# Trim DAC as bit weights about code 32

from dataclasses import dataclass

import numpy as np

CODES = 64
BITS = 6
MIDSCALE = 32


def code_bits(codes):
    """Return the six bits of each code, bit 0 first."""
    return (np.asarray(codes)[..., None] >> np.arange(BITS)) & 1


def finite(name, values):
    values = np.asarray(values, float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not a finite number: {values}")
    return values


def bit_weights(to_o1, to_a, slope_o1, slope_a):
    """Return the follower offset (V) that each bit takes off when it is set.

    to_o1 and to_a are the currents (A) that each bit's group sinks from o1 and
    from a, and slope_o1 and slope_a the follower offset moved by a current into
    o1 and into a. Setting a bit stops its sink on o1 and starts it on a, and a
    sink on a reaches o1 through the mirror, so both halves lower the offset.
    """
    to_o1 = finite("the group currents into o1", to_o1)
    to_a = finite("the group currents into a", to_a)
    for name, values in (("o1", to_o1), ("a", to_a)):
        if values.shape != (BITS,):
            raise ValueError(f"{values.size} group currents into {name}, not {BITS}")
    finite("the follower's slopes", [slope_o1, slope_a])
    return slope_a * to_a - slope_o1 * to_o1


def bend(currents, offsets, offset_32, slope_o1):
    """Return the second- and third-order terms of the offset in its own linear move.

    currents are test currents into o1 at code 32 and offsets the follower
    offsets with them. The pair's gm falls as its currents part, so a large
    current moves the offset by more than slope_o1 times it. With the linear
    move d = slope_o1 I, the offset is offset_32 + d + k2 d^2 + k3 d^3.
    """
    currents = finite("the bend's test currents", currents)
    offsets = finite("the bend's offsets", offsets)
    if currents.shape != offsets.shape or currents.size < 2:
        raise ValueError(f"{currents.size} test currents against {offsets.size} offsets")
    if slope_o1 == 0 or not np.isfinite(slope_o1):
        raise ValueError(f"the follower's slope into o1 is {slope_o1}")
    linear = slope_o1 * currents
    left = offsets - offset_32 - linear
    terms = np.column_stack([linear ** 2, linear ** 3])
    (k2, k3), *_ = np.linalg.lstsq(terms, left, rcond=None)
    return float(k2), float(k3)


@dataclass
class TrimDac:
    """Follower offset at 0.9 V (V) from its value at code 32 and the six bit weights (V)."""
    offset_32: float
    weights: np.ndarray
    k2: float = 0.0
    k3: float = 0.0

    def __post_init__(self):
        self.weights = finite("the bit weights", self.weights)
        if self.weights.shape != (BITS,):
            raise ValueError(f"the trim DAC has {self.weights.size} bit weights, not {BITS}")
        self.offset_32, self.k2, self.k3 = finite("the offset at code 32 and the bend",
                                                  [self.offset_32, self.k2, self.k3])

    def move(self, codes):
        """Linear move of the offset from code 32, the signed sum of the bits that differ."""
        return (code_bits(MIDSCALE) - code_bits(codes)) @ self.weights

    def at(self, codes):
        move = self.move(codes)
        return self.offset_32 + move + self.k2 * move ** 2 + self.k3 * move ** 3

    @property
    def offset(self):
        return self.at(np.arange(CODES))

    @property
    def lsb(self):
        """Mean step a code, from the ends of the range."""
        offset = self.offset
        return (offset[0] - offset[-1]) / (CODES - 1)

    def residual(self, code):
        if not 0 <= code < CODES:
            raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
        return float(self.at(code))
