# =============================================================================
# test_waveform.py   wrdata reading and logic sampling
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from ampwell import waveform

CASES = Path(__file__).parent / "cases"


def square_clock(count, period=waveform.PERIOD, high=1.2):
    """A clock that starts high at 0 with 1 ns edges."""
    edge = 1e-9
    time, value = [0.0], [high]
    for k in range(count):
        start = k * period
        time += [start + period / 2, start + period / 2 + edge, start + period, start + period + edge]
        value += [high, 0.0, 0.0, high]
    return np.array(time), np.array(value)


def test_samples_fall_in_the_high_phase_after_rising_edges():
    time, clock = square_clock(10)
    bits = waveform.logic(time, clock, waveform.after_rising_edges(9), 1.2)
    assert bits.tolist() == [1] * 9
    late = waveform.logic(time, clock, waveform.after_rising_edges(9, offset=0.75), 1.2)
    assert late.tolist() == [0] * 9


def test_undecided_level_fails():
    time = np.array([0.0, 1e-6])
    with pytest.raises(waveform.WaveformError):
        waveform.logic(time, np.array([0.6, 0.6]), [0.5e-6], 1.2)


def test_sample_outside_the_run_fails():
    time = np.array([0.0, 1e-6])
    with pytest.raises(waveform.WaveformError):
        waveform.levels(time, np.array([0.0, 0.0]), [2e-6])


def test_table_reads_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time v(dout)\n 0 0\n 1e-9 1.2\n 2e-9 1.2\n")
    table = waveform.read_table(path)
    assert table["v(dout)"].tolist() == [0, 1.2, 1.2]
    with pytest.raises(waveform.WaveformError):
        waveform.column(table, "v(sdo)")


@pytest.mark.parametrize("name", ["garbled_table.txt", "short_row_table.txt", "backwards_table.txt", "no_header_table.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(CASES / name)


def test_missing_table_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(tmp_path / "absent.txt")
