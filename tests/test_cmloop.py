# =============================================================================
# test_cmloop.py   Drain split and common-mode kick measurement
# =============================================================================

import numpy as np
import pytest

from ampwell import cmloop

OTA = """* cells
.subckt ota inp inn outp outn vcm ibias vdd vss
XM5 outp d1n vss vss sg13_lv_nmos w=32u l=1.5u ng=8
XM6 outn d1p vss vss sg13_lv_nmos w=32u l=1.5u ng=8
XM7 outp ibias vdd vdd sg13_lv_pmos w=56u
+ l=2u ng=14
XM8 vdd ibias outn vdd sg13_lv_pmos w=56u l=2u ng=14
XRS1 outp cms vss rppd w=0.5u l=80u b=9
XRS2 outn cms vss rppd w=0.5u l=80u b=9
XCC1 zn outp cap_cmim w=34u l=34u
.ends ota
"""


# -----------------------------------------------------------------------------
# Drain split
# -----------------------------------------------------------------------------

def test_split_moves_only_the_mos_terminals_on_the_outputs():
    split = cmloop.split_ota(OTA).splitlines()
    assert split[0] == ".subckt ota_cmbreak inp inn outp outn vcm ibias vdd vss drainp drainn"
    assert "XM5 drainp d1n vss vss sg13_lv_nmos w=32u l=1.5u ng=8" in split
    assert "XM6 drainn d1p vss vss sg13_lv_nmos w=32u l=1.5u ng=8" in split
    assert "XM7 drainp ibias vdd vdd sg13_lv_pmos w=56u l=2u ng=14" in split
    # a device drawn with drain and source swapped still moves
    assert "XM8 vdd ibias drainn vdd sg13_lv_pmos w=56u l=2u ng=14" in split
    assert "XRS1 outp cms vss rppd w=0.5u l=80u b=9" in split
    assert "XCC1 zn outp cap_cmim w=34u l=34u" in split
    assert split[-1] == ".ends ota_cmbreak"


def test_split_fails_without_the_subcircuit_or_a_drain():
    with pytest.raises(cmloop.LoopError):
        cmloop.split_ota(OTA.replace(".subckt ota ", ".subckt amp "))
    with pytest.raises(cmloop.LoopError):
        cmloop.split_ota(OTA.replace(".ends ota", ""))
    lopsided = OTA.replace("XM6 outn", "XM6 nowhere").replace("vdd ibias outn", "vdd ibias nowhere")
    with pytest.raises(cmloop.LoopError):
        cmloop.split_ota(lopsided)


def test_probed_circuit_needs_all_four_copies():
    deck = "\n".join(["title",
                      "XO11 g11p g11n o11p o11n vcm ib1a vdd 0  ota",
                      "XO12 g12p g12n o12p o12n vcm ib1b vdd 0  ota",
                      "XO21 g21p g21n o21p o21n vcm ib2a vdd 0  ota",
                      ".control", "op", ".endc", ".end"])
    with pytest.raises(cmloop.LoopError):
        cmloop.probed_circuit(deck, OTA)
    full = deck.replace(".control", "XO22 g22p g22n o22p o22n vcm ib2b vdd 0  ota\n.control")
    lines = cmloop.probed_circuit(full, OTA)
    assert "XO22 g22p g22n o22p o22n vcm ib2b vdd 0 c22p c22n ota_cmbreak" in lines
    assert "VC22N o22n c22n dc 0 ac 0" in lines
    assert not any(line.startswith(".control") for line in lines)


def test_sampled_reads_the_mismatch_sections():
    assert cmloop.sampled(".lib /kit/cornerMOSlv.lib mos_ff_mismatch\n")
    assert not cmloop.sampled(".lib /kit/cornerMOSlv.lib mos_ff\n")


# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------

def test_margin_reads_a_negative_loop_and_rejects_others():
    values = {"cm_lowf_gain_db_11": 31.5, "cm_lowf_phase_deg_11": -0.2, "cm_margin_deg_11": 86.7}
    assert cmloop.margin(values, "11") == 86.7
    with pytest.raises(cmloop.LoopError):
        cmloop.margin(dict(values, cm_lowf_phase_deg_11=178.0), "11")
    with pytest.raises(cmloop.LoopError):
        cmloop.margin(dict(values, cm_lowf_gain_db_11=-3.0), "11")
    with pytest.raises(cmloop.LoopError):
        cmloop.margin({"cm_lowf_gain_db_11": 31.5}, "11")


# -----------------------------------------------------------------------------
# Common-mode kick
# -----------------------------------------------------------------------------

def test_kick_response_of_a_single_pole():
    time = np.arange(0, 2e-6, 0.1e-9)
    start, tau = 100e-9, 80e-9
    level = 0.45 + np.where(time >= start, 0.02 * np.exp(-(time - start) / tau), 0.0)
    settle, overshoot = cmloop.kick_response(time, level, start=start)
    assert settle == pytest.approx(tau * np.log(100), abs=0.2e-9)
    assert overshoot == 0.0


def test_kick_response_overshoot_either_sign():
    time = np.arange(0, 3e-6, 0.1e-9)
    start, tau, frequency = 100e-9, 200e-9, 5e6
    shape = np.where(time >= start, np.exp(-(time - start) / tau) * np.cos(2 * np.pi * frequency * (time - start)), 0.0)
    up = cmloop.kick_response(time, 0.45 + 0.03 * shape, start=start)
    down = cmloop.kick_response(time, 0.45 - 0.01 * shape, start=start)
    # first trough where tan(w t) = -1/(w tau)
    wt = 2 * np.pi * frequency * tau
    trough = (np.pi - np.arctan(1 / wt)) / (2 * np.pi * frequency)
    expected = np.exp(-trough / tau) * wt / np.sqrt(1 + wt ** 2)
    assert up[1] == pytest.approx(expected, rel=1e-4)
    assert down[1] == pytest.approx(up[1], rel=1e-6)
    assert up[0] == pytest.approx(down[0], abs=0.2e-9)


def test_kick_response_fails_on_bad_runs():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(cmloop.LoopError):
        cmloop.kick_response(time, np.full(time.size, 0.45))
    with pytest.raises(cmloop.LoopError):
        cmloop.kick_response(time[:2], np.array([0.45, 0.46]))
    ramp = 0.45 + np.where(time > 100e-9, 1e-3 * (time - 100e-9) / 1e-6, 0.0)
    with pytest.raises(cmloop.LoopError):
        cmloop.kick_response(time, ramp)
    garbled = np.full(time.size, 0.45)
    garbled[500] = np.nan
    with pytest.raises(cmloop.LoopError):
        cmloop.kick_response(time, garbled)
