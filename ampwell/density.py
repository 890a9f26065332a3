# =============================================================================
# density.py   Triangular-weighted ones density of the bitstream
# =============================================================================

import numpy as np

SETTLE = 32
WINDOW = 256


def weights(length=WINDOW):
    """Triangular (sinc2) weights w[k] = min(k + 1, length - k)."""
    k = np.arange(length)
    return np.minimum(k + 1, length - k).astype(float)


def bitstream(bits, needed):
    """The bits as an array, failing unless it holds at least needed bits, each 0 or 1."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < needed:
        raise ValueError(f"need {needed} bits, got {bits.size}")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return bits


def ones_density(bits, settle=SETTLE, length=WINDOW):
    bits = bitstream(bits, settle + length)
    window = weights(length)
    return float(np.dot(window, bits[settle:settle + length]) / window.sum())


def ideal_density(full_scale):
    if not -1 <= full_scale <= 1:
        raise ValueError(f"input {full_scale} lies outside full scale")
    return (1 + full_scale) / 2


def ones_error(bits, full_scale, settle=SETTLE, length=WINDOW):
    return abs(ones_density(bits, settle, length) - ideal_density(full_scale))
