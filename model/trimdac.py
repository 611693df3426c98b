# Trim DAC as the follower offset at each code

from dataclasses import dataclass

import numpy as np

CODES = 64


@dataclass
class TrimDac:
    """Follower offset at 0.9 V (V) at each of the 64 codes."""
    offset: np.ndarray

    def __post_init__(self):
        self.offset = np.asarray(self.offset, float)
        if self.offset.shape != (CODES,):
            raise ValueError(f"trim table has {self.offset.size} codes, not {CODES}")
        if not np.all(np.isfinite(self.offset)):
            raise ValueError("trim table holds a value that is not a number")

    @property
    def lsb(self):
        """Mean step a code, from the ends of the table."""
        return (self.offset[0] - self.offset[-1]) / (CODES - 1)

    @property
    def bit_weights(self):
        """Offset moved by each bit alone, from code 0."""
        return np.array([self.offset[0] - self.offset[1 << bit] for bit in range(6)])

    def residual(self, code):
        return self.offset[code]
