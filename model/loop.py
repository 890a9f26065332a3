# =============================================================================
# loop.py   Second-order delta-sigma loop in units of full scale
# =============================================================================

import numpy as np

A1 = 1 / 3
A2 = 1 / 2


def modulate(u, a1=A1, a2=A2):
    """Ideal Boser-Wooley loop with two delaying integrators.

    u is the input in units of full scale, one sample a clock. Returns the
    bits (1 for v = +1, 0 for v = -1). v = +1 for x2 >= 0.
    """
    u = np.asarray(u, dtype=float)
    if u.ndim != 1:
        raise ValueError("input must be one-dimensional")
    if not np.all(np.isfinite(u)):
        raise ValueError("input holds a value that is not finite")
    bits = np.empty(u.size, dtype=np.int8)
    x1 = 0.0
    x2 = 0.0
    for n, un in enumerate(u):
        v = 1.0 if x2 >= 0 else -1.0
        bits[n] = 1 if v > 0 else 0
        x2 = x2 + a2 * (x1 - v)
        x1 = x1 + a1 * (un - v)
    return bits
