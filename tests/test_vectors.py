# =============================================================================
# test_vectors.py   Model bitstreams for the logic testbench
# =============================================================================

import numpy as np
import pytest

from ampwell import testcode
from model import vectors


def counted_ones(ones, clocks=vectors.CLOCKS):
    bits = np.zeros(clocks, dtype=int)
    bits[vectors.FIRST:vectors.FIRST + ones] = 1
    return bits


def read(path):
    lines = path.read_text().split("\n")
    header = dict(line.split() for line in lines[:4])
    bits = np.array([int(line) for line in lines[4:] if line])
    return header, bits


# ------------------------------------------------------------------------------
# Code of a known stream
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ones, code", [(600, 176), (400, -224), (1024, 1024), (0, -1024), (512, 0)])
def test_known_stream_gives_known_code(ones, code):
    assert vectors.counted_code(counted_ones(ones)) == code


def test_only_the_counted_clocks_count():
    bits = np.zeros(vectors.CLOCKS, dtype=int)
    bits[vectors.FIRST - 1] = 1
    bits[vectors.DONE] = 1
    assert vectors.counted_code(bits) == -1024
    bits[vectors.FIRST] = 1
    bits[vectors.DONE - 1] = 1
    assert vectors.counted_code(bits) == -1020


def test_sequence_matches_the_test_mode_decoding():
    assert vectors.FIRST == 33 and vectors.DONE == 1057
    assert testcode.done_edge(1) == vectors.DONE


@pytest.mark.parametrize("bits", [np.ones(vectors.DONE - 1, dtype=int), np.full(vectors.CLOCKS, 2)])
def test_short_or_non_binary_stream_fails(bits):
    with pytest.raises(ValueError):
        vectors.counted_code(bits)


# ------------------------------------------------------------------------------
# Model streams
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.5, -0.5, 0.25])
def test_model_code_follows_the_input(offset):
    code = vectors.counted_code(vectors.stream(offset))
    assert code == pytest.approx(1024 * offset, abs=4)
    assert code % 2 == 0


@pytest.mark.parametrize("offset", [1.5, -1.2, float("nan"), float("inf")])
def test_input_outside_full_scale_fails(offset):
    with pytest.raises(ValueError):
        vectors.stream(offset)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_files_hold_the_stream_and_its_code(tmp_path):
    assert vectors.main(["--out", str(tmp_path), "-0.3", "0.7"]) == 0
    names = (tmp_path / "vectors.txt").read_text().split()
    assert len(names) == 2
    for name, offset in zip(names, [-0.3, 0.7]):
        header, bits = read(tmp_path / name.split("/")[-1])
        assert float(header["offset"]) == offset
        assert int(header["done"]) == vectors.DONE
        assert int(header["clocks"]) == bits.size == vectors.CLOCKS
        assert int(header["code"]) == vectors.counted_code(bits)
        assert np.array_equal(bits, vectors.stream(offset))
    assert int(read(tmp_path / "vector_0.txt")[0]["code"]) < -300
    assert int(read(tmp_path / "vector_1.txt")[0]["code"]) > 700


@pytest.mark.parametrize("arguments", [["1.5"], ["-1.2"], ["abc"], ["0.3x"], ["nan"], []])
def test_bad_argument_fails(tmp_path, arguments):
    with pytest.raises(SystemExit) as stop:
        vectors.main(["--out", str(tmp_path), *arguments])
    assert stop.value.code != 0
    assert not (tmp_path / "vectors.txt").exists()
