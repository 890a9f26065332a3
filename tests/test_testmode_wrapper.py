# =============================================================================
# test_testmode_wrapper.py   testctl_segment across segments against testctl
# =============================================================================

import ctypes
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ampwell import testcode

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "rtl" / "testctl_segment.so"
RTL = ROOT / "rtl" / "testctl.sv"
REGISTERS = "testctl_registers.txt"
KEPT = "kept.txt"

CLOCKS = 1075
CLK, RST_N, TEST, BIT, READY = range(5)
DOUT, SDO, TDONE = range(3)
START = (1, 0, 1, 0, 0)

# -----------------------------------------------------------------------------
# d_cosim's side of the library (ngspice's cosim.h and cmtypes.h)
# -----------------------------------------------------------------------------


class Digital(ctypes.Structure):
    _fields_ = [("state", ctypes.c_int), ("strength", ctypes.c_int)]


class CoInfo(ctypes.Structure):
    pass


HOOK = ctypes.CFUNCTYPE(None, ctypes.POINTER(CoInfo))
PORT = ctypes.CFUNCTYPE(None, ctypes.POINTER(CoInfo), ctypes.c_uint, ctypes.POINTER(Digital))
CoInfo._fields_ = [
    ("in_count", ctypes.c_uint), ("out_count", ctypes.c_uint), ("inout_count", ctypes.c_uint),
    ("cleanup", HOOK), ("step", HOOK), ("in_fn", PORT), ("out_fn", PORT),
    ("handle", ctypes.c_void_p), ("vtime", ctypes.c_double), ("method", ctypes.c_int),
    ("lib_argc", ctypes.c_uint), ("sim_argc", ctypes.c_uint),
    ("lib_argv", ctypes.c_void_p), ("sim_argv", ctypes.c_void_p),
    ("dlopen_fn", ctypes.c_void_p),
]


def library():
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing: run make rtl")
    return ctypes.CDLL(str(LIBRARY), mode=ctypes.RTLD_GLOBAL | os.RTLD_NOW)


class Load:
    """One circuit load as d_cosim makes it: a new model, every output low,
    the pins at time zero, one step, then one step after each pin change."""

    def __init__(self, shared, pins):
        self.outputs = [0, 0, 0]
        self.pins = list(pins)
        self.info = CoInfo()
        self.report = PORT(self.accept)
        self.info.out_fn = self.report
        shared.Cosim_setup(ctypes.byref(self.info))
        assert (self.info.in_count, self.info.out_count) == (5, 3)
        for index, level in enumerate(self.pins):
            self.info.in_fn(ctypes.byref(self.info), index, ctypes.byref(Digital(level, 0)))
        self.info.step(ctypes.byref(self.info))

    def accept(self, info, index, value):
        self.outputs[index] = value.contents.state

    def set(self, index, level):
        if self.pins[index] != level:
            self.pins[index] = level
            self.info.in_fn(ctypes.byref(self.info), index, ctypes.byref(Digital(level, 0)))
            self.info.step(ctypes.byref(self.info))


# -----------------------------------------------------------------------------
# Stimulus as the deck makes it
# -----------------------------------------------------------------------------

def bitstream(seed=5):
    return (np.random.default_rng(seed).random(CLOCKS) < 0.6).astype(int)


def events(bits):
    """Pin changes in time order, with a sample a quarter period after each rising edge."""
    out = []
    for clock in range(CLOCKS):
        if clock:
            out.append((CLK, 1))
        out.append((BIT, int(bits[clock])))
        if clock:
            out.append(("sample", clock))
        if clock == 1:
            out.append((RST_N, 1))
        out.append((CLK, 0))
    return out


def position(sequence, clock, after):
    """Index just after the sample of a clock (CLK high) or its falling edge (CLK low)."""
    sample = sequence.index(("sample", clock))
    return sample + 1 if after == "sample" else sequence.index((CLK, 0), sample) + 1


def run(shared, bits, cuts=(), stop=None, tamper=None, ready_at_load=False):
    """Outputs after each rising edge, with a new load at each cut (an index into the events).

    stop = (cut, count) runs that segment for count events, then again from
    its checkpoint, as the chain does after a stop. tamper edits the kept
    register file.
    """
    sequence = events(bits)
    Path(REGISTERS).unlink(missing_ok=True)
    pins = list(START)
    samples = np.full((CLOCKS, 3), -1)
    bounds = [0, *cuts, len(sequence)]
    for start, end in zip(bounds, bounds[1:]):
        if start:
            shutil.copyfile(REGISTERS, KEPT)
            if tamper:
                tamper(Path(KEPT))
        ends = [start + stop[1], end] if stop and stop[0] == start else [end]
        for last in ends:
            if start and Path(KEPT).exists():
                shutil.copyfile(KEPT, REGISTERS)
            elif start:
                Path(REGISTERS).unlink(missing_ok=True)
            load = Load(shared, pins[:READY] + [int(ready_at_load and start > 0)])
            # READY rises just after the start of every segment
            load.set(READY, 1)
            for event in sequence[start:last]:
                if event[0] == "sample":
                    samples[event[1]] = load.outputs
                else:
                    load.set(*event)
        pins = load.pins
    return samples[1:]


def reference(bits, folder):
    """testctl alone in Icarus, one uninterrupted run on the same timing."""
    (folder / "bits.txt").write_text("".join(f"{bit}\n" for bit in bits))
    (folder / "reference.sv").write_text(f"""
`timescale 1ns / 1ps
module reference;
    logic clk = 1'b1, rst_n = 1'b0, test = 1'b1, bit_in = 1'b0;
    logic dout, sdo, tdone;
    logic bits [{CLOCKS}];
    testctl dut (.*);
    initial begin
        $readmemb("bits.txt", bits);
        for (int clock = 0; clock < {CLOCKS}; clock++) begin
            if (clock > 0) clk = 1'b1;
            #60 bit_in = bits[clock];
            #37.65625 if (clock > 0) $display("%0d %b %b %b", clock, dout, sdo, tdone);
            if (clock == 1) rst_n = 1'b1;
            #97.65625 clk = 1'b0;
            #195.3125;
        end
        $finish;
    end
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "reference.vvp"), str(folder / "reference.sv"), str(RTL)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(folder / "reference.vvp")], cwd=folder, check=True,
                          capture_output=True, text=True)
    rows = [line.split() for line in done.stdout.splitlines() if line[:1].isdigit()]
    assert [int(row[0]) for row in rows] == list(range(1, CLOCKS))
    return np.array([[int(value) for value in row[1:]] for row in rows])


@pytest.fixture(scope="module")
def shared():
    return library()


@pytest.fixture
def case(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    bits = bitstream()
    return bits, reference(bits, tmp_path)


def boundaries(bits):
    sequence = events(bits)
    return [position(sequence, 500, "sample"), position(sequence, 700, "fall"), position(sequence, 1062, "sample")]


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

def test_reference_gives_the_known_sequence(case):
    bits, expected = case
    tdone = np.flatnonzero(expected[:, TDONE]) + 1
    assert list(tdone) == list(range(testcode.done_edge(2), testcode.done_edge(2) + 12))
    code, first = testcode.decode(expected[:, SDO], expected[:, TDONE])
    # the bits decided in clocks 34 to 1057 of the run, counted on edges 35 to 1058
    assert code == testcode.counted(expected[:, DOUT], first) == 2 * int(bits[34:1058].sum()) - 1024
    assert code not in (0, -1024, 1024)
    assert np.array_equal(expected[1:, DOUT], bits[1:CLOCKS - 1])


def test_one_load_equals_testctl(shared, case):
    bits, expected = case
    assert np.array_equal(run(shared, bits), expected)


def test_segments_equal_testctl_clock_by_clock(shared, case):
    bits, expected = case
    got = run(shared, bits, cuts=boundaries(bits))
    for output in (DOUT, SDO, TDONE):
        assert np.array_equal(got[:, output], expected[:, output]), f"output {output} differs"


def test_a_stopped_segment_runs_again_from_its_checkpoint(shared, case):
    bits, expected = case
    cuts = boundaries(bits)
    # the segment from the cut in the count runs 300 events on, then stops
    assert np.array_equal(run(shared, bits, cuts=cuts, stop=(cuts[0], 300)), expected)
    assert np.array_equal(run(shared, bits, cuts=cuts, stop=(cuts[2], 10)), expected)


def test_segments_without_the_registers_differ(shared, case):
    bits, expected = case
    got = run(shared, bits, cuts=boundaries(bits)[:1], tamper=lambda path: path.unlink())
    assert not np.array_equal(got[:, TDONE], expected[:, TDONE])


def test_the_clock_level_of_the_checkpoint_decides_the_first_edge(shared, case):
    bits, expected = case
    clock = next(clock for clock in range(500, CLOCKS) if bits[clock] != bits[clock - 1])

    def clock_low(path):
        path.write_text(f"{int(path.read_text(), 16) & ~1:012x}\n")

    # the cut lies with CLK high; a low level in the checkpoint hides the
    # falling edge that follows, so DOUT repeats the bit before, and the
    # counter counts it
    got = run(shared, bits, cuts=[position(events(bits), clock, "sample")], tamper=clock_low)
    assert list(np.flatnonzero(got[:, DOUT] != expected[:, DOUT]) + 1) == [clock + 1]
    assert got[clock, DOUT] == bits[clock - 1] != expected[clock, DOUT]
    shift = testcode.decode(got[:, SDO], got[:, TDONE])[0] - testcode.decode(expected[:, SDO], expected[:, TDONE])[0]
    assert shift == 2 * (bits[clock - 1] - bits[clock])


def test_outputs_held_until_ready_are_reported_again(shared, case):
    bits, expected = case
    # with READY already high at a load, a high output from the last load is never reported
    got = run(shared, bits, cuts=boundaries(bits)[2:], ready_at_load=True)
    assert not np.array_equal(got[:, TDONE], expected[:, TDONE])


@pytest.mark.parametrize("text", ["garbled\n", "1000000000000\n", "0c7f 0c7f\n"])
def test_a_garbled_register_file_stops_the_model(tmp_path, text):
    library()
    (tmp_path / REGISTERS).write_text(text)
    script = (f"import sys; sys.path[:0] = [{str(ROOT)!r}, {str(Path(__file__).parent)!r}]; "
              f"import test_testmode_wrapper as t; t.Load(t.library(), t.START)")
    done = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert "holds no register word" in done.stderr
