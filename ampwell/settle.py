# =============================================================================
# settle.py   Settling time of sampled levels into a band
# =============================================================================

import numpy as np


def settle_time(at, errors, band, start):
    """Time from start to the first sample after which every sample stays inside the band.

    Returns (time, settled); when the last sample is still outside, time is that of the
    last sample and settled is False.
    """
    at, errors = np.asarray(at, dtype=float), np.asarray(errors, dtype=float)
    if at.shape != errors.shape or at.size == 0:
        raise ValueError("sample times and errors must be equal, non-empty arrays")
    if band <= 0:
        raise ValueError("the band must be positive")
    outside = np.flatnonzero(np.abs(errors) > band)
    if outside.size and outside[-1] == at.size - 1:
        return at[-1] - start, False
    first_inside = outside[-1] + 1 if outside.size else 0
    return max(at[first_inside] - start, 0.0), True
