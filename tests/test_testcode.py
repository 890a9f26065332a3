# =============================================================================
# test_testcode.py   Test-mode code decoding
# =============================================================================

import numpy as np
import pytest

from ampwell import testcode


def shifted(code, lead=5, tail=4):
    word = code & 0xFFF
    sdo = [0] * lead + [(word >> (11 - k)) & 1 for k in range(12)] + [0] * tail
    tdone = [0] * lead + [1] * 12 + [0] * tail
    return np.array(sdo), np.array(tdone)


@pytest.mark.parametrize("code", [6, -6, 1024, -1024, 0, 385])
def test_codes_decode_msb_first_in_twos_complement(code):
    value, first = testcode.decode(*shifted(code))
    assert value == code and first == 5


def test_lsb_first_reading_would_differ():
    value, _ = testcode.decode(*shifted(0b000000000110))
    assert value == 6 and value != 0b011000000000


def test_counted_window_ends_on_first_tdone_sample():
    dout = np.zeros(1100, dtype=int)
    first = 1060
    dout[first - 1023:first + 1] = 1
    assert testcode.counted(dout, first) == 1024
    dout[first - 1023] = 0
    assert testcode.counted(dout, first) == 1022
    dout[first + 1] = 1
    dout[first - 1024] = 1
    assert testcode.counted(dout, first) == 1022


def test_missing_tdone_fails():
    with pytest.raises(ValueError):
        testcode.decode(np.zeros(30, dtype=int), np.zeros(30, dtype=int))


def test_short_or_split_tdone_fails():
    sdo, tdone = shifted(6)
    tdone[10] = 0
    with pytest.raises(ValueError):
        testcode.decode(sdo, tdone)
    with pytest.raises(ValueError):
        testcode.decode(sdo[:-1], tdone)


def test_count_before_enough_bits_fails():
    with pytest.raises(ValueError):
        testcode.counted(np.ones(2000, dtype=int), 1000)


# -----------------------------------------------------------------------------
# Count uncertainty of the ideal loop
# -----------------------------------------------------------------------------

def test_count_error_is_small_for_either_sign_of_offset():
    # +0.25 of full scale counts 640 ones in 1024, a code of +256
    assert abs(testcode.count_error(0.25)) <= 3
    assert abs(testcode.count_error(-0.25)) <= 3
    assert abs(testcode.count_error(0.0371, history=[0.6] * 100)) <= 3


def test_count_error_spread_orders_its_ends_and_repeats():
    low, high = testcode.count_error_spread(40, seed=3)
    assert -4 < low <= high < 4
    assert (low, high) == testcode.count_error_spread(40, seed=3)


def test_count_error_spread_needs_a_trial():
    with pytest.raises(ValueError):
        testcode.count_error_spread(0)
