# =============================================================================
# test_density.py   Ones density and its triangular weighting
# =============================================================================

import numpy as np
import pytest

from ampwell import density


def first_order_bits(full_scale, count=288):
    """Ideal first-order loop, whose weighted density lies within 1/128 of ideal."""
    state, bits = 0.0, []
    for _ in range(count):
        bit = 1 if state >= 0 else 0
        state += full_scale - (2 * bit - 1)
        bits.append(bit)
    return np.array(bits)


def test_weights_are_triangular():
    window = density.weights()
    assert window[0] == 1 and window[127] == 128 and window[128] == 128 and window[255] == 1
    assert window.sum() == 128 * 129


@pytest.mark.parametrize("full_scale, expected", [(0.5, 0.75), (-0.5, 0.25), (0.0, 0.5)])
def test_first_order_loop_density(full_scale, expected):
    value = density.ones_density(first_order_bits(full_scale))
    assert value == pytest.approx(expected, abs=0.008)
    assert density.ones_error(first_order_bits(full_scale), full_scale) < 0.008


def test_swapped_sign_is_a_large_error():
    assert density.ones_error(first_order_bits(0.5), -0.5) == pytest.approx(0.5, abs=0.008)


def test_weighting_is_not_rectangular():
    bits = np.zeros(288, dtype=int)
    bits[32:32 + 64] = 1
    assert density.ones_density(bits) == pytest.approx(2080 / 16512)


def test_settling_clocks_are_ignored():
    bits = np.zeros(288, dtype=int)
    bits[:32] = 1
    assert density.ones_density(bits) == 0.0
    bits[287] = 1
    assert density.ones_density(bits) == pytest.approx(1 / 16512)


@pytest.mark.parametrize("bits", [np.ones(287, dtype=int), np.full(288, 2), np.ones((2, 288), dtype=int)])
def test_bad_bitstreams_fail(bits):
    with pytest.raises(ValueError):
        density.ones_density(bits)


def test_input_outside_full_scale_fails():
    with pytest.raises(ValueError):
        density.ideal_density(1.5)
