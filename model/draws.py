# Residual offset over draws of the kit's mismatch

import numpy as np

from model.search import search

DRAWS = 1000
DRAW_SEED = 1


def offset_sigma(pair_vth, mirror_vth, mirror_gain):
    """Input offset sigma of the pair and the mirror.

    pair_vth and mirror_vth are the sigmas of one side's Vth, and mirror_gain is
    a / vd = gm1 / (2 gm3), so the mirror's Vth reaches the input as gm3 / gm1.
    """
    mirror_to_input = 1 / (2 * mirror_gain)
    return np.sqrt(2 * pair_vth ** 2 + 2 * (mirror_vth * mirror_to_input) ** 2)


def residuals(trim, comparator, sigma_offset, sigma_unit, draws=DRAWS, seed=DRAW_SEED):
    """Return the residual offset (V) and the code of each draw.

    Each draw takes an input offset, a relative error for each bit group of
    2^k units, and fresh comparator noise at each decision. The trip keeps its
    mean distance from the follower's offset at this corner and seed.
    """
    rng = np.random.default_rng(seed)
    codes = np.arange(64)
    bits = (codes[:, None] >> np.arange(6)) & 1
    sizes = 2 ** np.arange(6)
    trip_distance = np.mean(comparator.trip - trim.offset)
    lsb = trim.lsb

    found = np.empty(draws, int)
    residual = np.empty(draws)
    for draw in range(draws):
        offset = rng.normal(0, sigma_offset)
        weights = lsb * sizes * (1 + rng.normal(0, sigma_unit, 6) / np.sqrt(sizes))
        follower = offset + weights[5] - bits @ weights
        noise = rng.normal(0, comparator.noise, 6)
        decisions = iter(noise)

        def out_high(code):
            return follower[code] + trip_distance - comparator.shift + next(decisions) > 0

        code, _ = search(out_high)
        found[draw] = code
        residual[draw] = follower[code]
    return residual, found
