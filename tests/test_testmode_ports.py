# =============================================================================
# test_testmode_ports.py   Node order of the test-mode deck's logic vectors
# =============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ampwell import testcode, waveform

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "bench" / "testctl_verilator.spice"
LIBRARY = ROOT / "build" / "rtl" / "testctl_segment.so"
HIGH = 1.2
CLOCKS = 1072

# The bit is high in the first 3 of every 7 clocks, from 60 ns after the
# rising edge, so DOUT, SDO and TDONE each carry their own pattern.
DECK = """* logic vectors of testctl_verilator.spice, logic alone

.param vddd={high}
.param period=390.625n

VCLK   clk_s  0 pulse({{vddd}} 0 {{0.5*period}} 1n 1n {{0.5*period - 1n}} {{period}})
RCLK   clk_s  clk   50
VRSTN  rst_n  0 pulse(0 {{vddd}} {{1.25*period}} 1n 1n 1 2)
VTEST  test_s 0 {{vddd}}
RTEST  test_s test  50
VBIT   bit_s  0 pulse(0 {{vddd}} 60n 1n 1n {{3*period - 1n}} {{7*period}})
RBIT   bit_s  bit   50

.include logic.spice

.control
save v(dout) v(sdo) v(tdone)
tran 50n {stop}
set wr_singlescale
set wr_vecnames
wrdata test.txt v(dout) v(sdo) v(tdone)
.endc
.end
"""


def bits():
    return np.array([1 if clock % 7 < 3 else 0 for clock in range(CLOCKS)])


def expected():
    """DOUT, SDO and TDONE a quarter period after rising edges 1 to CLOCKS - 1, from testctl's sequence."""
    decided = bits()
    dout = np.concatenate([[0], decided[1:CLOCKS - 1]])
    code = 2 * int(decided[34:1058].sum()) - 1024
    done = testcode.done_edge(2)
    tdone = np.zeros(CLOCKS - 1, dtype=int)
    tdone[done - 1:done + 11] = 1
    sdo = np.zeros(CLOCKS - 1, dtype=int)
    sdo[done - 1:done + 11] = [(code & 0xFFF) >> (11 - k) & 1 for k in range(12)]
    return {"dout": dout, "sdo": sdo, "tdone": tdone}, code


def simulate(folder, include):
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing: run make rtl")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (folder / "logic.spice").write_text(include.replace("$ROOT", str(ROOT)))
    (folder / "run.sp").write_text(DECK.format(high=HIGH, stop=f"{(CLOCKS - 0.5) * waveform.PERIOD:.6e}"))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    table = waveform.read_table(folder / "test.txt")
    at = waveform.after_rising_edges(CLOCKS - 1)
    return {name: waveform.logic(table["time"], table[f"v({name})"], at, HIGH) for name in ("dout", "sdo", "tdone")}


def test_known_patterns_reach_their_own_pins(tmp_path):
    want, code = expected()
    assert code == -146 and len(set(map(tuple, want.values()))) == 3
    got = simulate(tmp_path, INCLUDE.read_text())
    for name in want:
        assert np.array_equal(got[name], want[name]), f"{name} differs"


@pytest.mark.parametrize("old, new", [
    ("[clk_l rst_n_l test_l bit_l ready_l] [dout_l sdo_l tdone_l]", "[clk_l rst_n_l test_l bit_l ready_l] [tdone_l sdo_l dout_l]"),
    ("[clk_l rst_n_l test_l bit_l ready_l] [dout_l sdo_l tdone_l]", "[ready_l bit_l test_l rst_n_l clk_l] [dout_l sdo_l tdone_l]"),
])
def test_a_reversed_vector_is_caught(tmp_path, old, new):
    text = INCLUDE.read_text()
    assert old in text
    want, _ = expected()
    got = simulate(tmp_path, text.replace(old, new))
    assert any(not np.array_equal(got[name], want[name]) for name in want)
