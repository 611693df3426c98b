# Residual offset over draws of the kit's mismatch

import numpy as np

from model.search import search
from model.trimdac import TrimDac

DRAWS = 1000
DRAW_SEED = 1


def offset_sigma(pair_vth, mirror_vth, mirror_gain):
    """Input offset sigma of the pair and the mirror.

    pair_vth and mirror_vth are the sigmas of one side's Vth, and mirror_gain is
    a / vd = gm1 / (2 gm3), so the mirror's Vth reaches the input as gm3 / gm1.
    """
    mirror_to_input = 1 / (2 * mirror_gain)
    return np.sqrt(2 * pair_vth ** 2 + 2 * (mirror_vth * mirror_to_input) ** 2)


def residuals(trim, comparator, sigma_offset, sigma_unit, units, draws=DRAWS, seed=DRAW_SEED):
    """Return the residual offset (V) and the code of each draw.

    units holds the number of unit sinks in each bit's group. Each draw takes
    an input offset, a relative error for each group about the mean unit
    weight of this DAC, and fresh comparator noise at each decision. The trip
    keeps its mean distance from the follower's offset at this corner and seed.
    """
    units = np.asarray(units, float)
    if units.shape != (6,) or np.any(units < 0) or units.sum() == 0:
        raise ValueError(f"the trim DAC's groups hold {units} units")
    rng = np.random.default_rng(seed)
    unit_weight = np.sum(trim.weights) / units.sum()
    spread = sigma_unit / np.sqrt(np.maximum(units, 1))
    trip_distance = np.mean(comparator.trip - trim.offset)
    codes = np.arange(64)

    found = np.empty(draws, int)
    residual = np.empty(draws)
    for draw in range(draws):
        offset = rng.normal(0, sigma_offset)
        weights = unit_weight * units * (1 + spread * rng.normal(0, 1, 6))
        follower = TrimDac(offset, weights, trim.k2, trim.k3).at(codes)
        noise = rng.normal(0, comparator.noise, 6)
        decisions = iter(noise)

        def out_high(code):
            return follower[code] + trip_distance - comparator.shift + next(decisions) > 0

        code, _ = search(out_high)
        found[draw] = code
        residual[draw] = follower[code]
    return residual, found
