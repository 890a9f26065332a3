# =============================================================================
# test_model_characterise.py   Fits from block simulations and the agreement
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from model import agreement, characterise, parameters

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# -----------------------------------------------------------------------------
# OTA
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_lowest_gain_over_the_swing(order):
    # 1000 over the inner half, 100 outside it: the worst inside +/-0.56 V
    vid = np.concatenate([np.linspace(-3e-3, -0.3e-3, 10), np.linspace(-0.3e-3, 0.3e-3, 13)[1:-1],
                          np.linspace(0.3e-3, 3e-3, 10)])
    vod = np.where(np.abs(vid) <= 0.3e-3, 1000 * vid, np.sign(vid) * (0.3 + 100 * (np.abs(vid) - 0.3e-3)))
    vod, vid = characterise.rising_part(vod[::order], vid[::order])
    assert characterise.lowest_gain_db(vod, vid, 0.25) == pytest.approx(60.0, abs=0.01)
    assert characterise.lowest_gain_db(vod, vid, 0.56) == pytest.approx(40.0, abs=0.01)


def test_gain_needs_the_whole_swing():
    vid = np.linspace(-1e-3, 1e-3, 21)
    with pytest.raises(characterise.CharacterisationError):
        characterise.lowest_gain_db(300 * vid, vid, 0.56)


def test_rising_part_drops_the_clipped_ends():
    vid = np.linspace(-1, 1, 21)
    vod = np.clip(vid, -0.5, 0.5)
    kept, _ = characterise.rising_part(vod, vid)
    assert kept[0] == -0.5 and kept[-1] == 0.5 and np.all(np.diff(kept) > 0)


def stepped(slew_away, slew_back, ratio=1 / 3, throw=-0.4):
    """Differential output of the stepped copy: thrown back, then slewing, then held."""
    time = np.arange(0, 420e-9, 0.1e-9)
    final = ratio * characterise.STEP_INPUT_V
    output = np.zeros_like(time)
    for edge, level, target, rate in ((20e-9, 0.0, final, slew_away), (220e-9, final, 0.0, slew_back)):
        sign = np.sign(target - level)
        start = level + sign * throw
        after = time >= edge + 1e-9
        moved = start + sign * rate * 1e6 * (time - edge - 1e-9)
        reached = moved * sign >= target * sign
        output[after] = np.where(reached[after], target, moved[after])
    return time, output


@pytest.mark.parametrize("away, back", [(20.0, 5.0), (5.0, 20.0)])
def test_step_response_takes_the_slower_step(away, back):
    time, output = stepped(away, back)
    feedthrough, slew = characterise.step_response(time, output, 1 / 3)
    assert slew == pytest.approx(5.0, rel=0.02)
    assert feedthrough == pytest.approx(-0.4 / (1 / 3), rel=0.02)


def test_step_response_of_a_slow_ota():
    time, output = stepped(1.0, 1.0)
    _, slew = characterise.step_response(time, output, 1 / 3)
    assert slew == pytest.approx(1.0, rel=0.05)


def test_step_that_never_moves_fails():
    time = np.arange(0, 420e-9, 0.1e-9)
    with pytest.raises(characterise.CharacterisationError):
        characterise.step_response(time, np.zeros_like(time), 1 / 3)


def test_band_noise_of_a_white_floor():
    frequency = np.geomspace(10, 1e8, 141)
    density = np.full_like(frequency, 20e-9)
    power = characterise.band_noise(frequency, density, 20e-9, 16.0, 0.75)
    assert power == pytest.approx((20e-9) ** 2 * math.pi / 2 * 16e6 * 0.75 / 128, rel=1e-6)


def test_band_noise_of_flicker():
    # 1/f with 1 uV/sqrt(Hz) at 1 kHz over the band's bins 3 to 256
    frequency = np.geomspace(10, 1e8, 141)
    density = np.sqrt(1e-12 * 1e3 / frequency)
    low, high = 3 * 2.56e6 / 65536, 10e3
    power = characterise.band_noise(frequency, density, 0.0, 16.0, 0.75)
    assert power == pytest.approx(1e-9 * math.log(high / low), rel=0.01)


def test_band_noise_needs_the_band():
    frequency = np.geomspace(1e3, 1e8, 50)
    with pytest.raises(characterise.CharacterisationError):
        characterise.band_noise(frequency, np.full(50, 1e-8), 1e-8, 16.0, 0.75)


# -----------------------------------------------------------------------------
# Quantiser
# -----------------------------------------------------------------------------

def quantiser_table(schedule, delays_ns, cut_result, vdd=0.9):
    """rst, outputs and D for a schedule: each decision's output rises at its delay."""
    step = 0.1
    time = np.arange(0, len(schedule) * characterise.PERIOD_NS, step)
    rst = np.full_like(time, vdd)
    outp, outn, d = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    level = vdd
    for k, (_, window, want, kind) in enumerate(schedule):
        start = k * characterise.PERIOD_NS
        inside = (time >= start) & (time < start + characterise.PERIOD_NS)
        low = inside & (time >= start + 0.5) & (time < start + window + 0.5)
        rst[low] = 0.0
        if k == 0:
            rst[inside & (time < characterise.PERIOD_NS / 2)] = 0.0
            d[inside] = level
            continue
        if kind.startswith("delay"):
            delay = delays_ns[(float(kind.split()[1]), want)]
            rising = low & (time >= start + 0.5 + delay)
            (outp if want > 0 else outn)[rising] = vdd
            level = vdd if want > 0 else 0.0
        elif kind == "cut":
            level = level if cut_result == "previous" else vdd - level
        else:
            (outp if want > 0 else outn)[low & (time >= start + 40)] = vdd
            level = vdd if want > 0 else 0.0
        d[inside & (time >= start + window + 5)] = level
        d[inside & (time < start + window + 5)] = d[max(0, np.argmax(inside) - 1)]
    return {"time": time * 1e-9, "v(rst)": rst, "v(outp)": outp, "v(outn)": outn, "v(d)": d}


@pytest.mark.parametrize("worse", [1, -1])
def test_delays_take_the_slower_sign(worse):
    schedule = characterise.delay_schedule(0.2, -0.1)
    delays = {(x, s): 40.0 + 5 * math.log10(100 / x) + (7.0 if s == worse else 0.0)
              for x in characterise.OVERDRIVES_MV for s in (1, -1)}
    table = quantiser_table(schedule, delays, "previous")
    overdrives, measured, cuts = characterise.read_delays(table, schedule, 0.9)
    assert list(overdrives) == sorted(characterise.OVERDRIVES_MV)
    assert measured[0] == pytest.approx(40.0 + 15 + 7.0, abs=0.3)
    assert cuts == ["previous", "previous"]


def test_cut_short_decision_that_flips_is_wrong():
    schedule = characterise.delay_schedule(0.0, 0.0)
    delays = {(x, s): 50.0 for x in characterise.OVERDRIVES_MV for s in (1, -1)}
    _, _, cuts = characterise.read_delays(quantiser_table(schedule, delays, "wrong"), schedule, 0.9)
    assert cuts == ["wrong", "wrong"]


def test_wrong_output_winning_fails():
    schedule = characterise.delay_schedule(0.0, 0.0)
    delays = {(x, s): 50.0 for x in characterise.OVERDRIVES_MV for s in (1, -1)}
    table = quantiser_table(schedule, delays, "previous")
    table["v(outp)"], table["v(outn)"] = table["v(outn)"], table["v(outp)"]
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_delays(table, schedule, 0.9)


def test_schedule_sources_hold_each_slot():
    schedule = characterise.delay_schedule(0.2, -0.1)
    reset, positive, negative = characterise.pwl_sources(schedule, 0.9)
    points = [float(word.rstrip("n")) for word in positive.split()[::2]]
    assert points == sorted(points)
    levels = [float(word) for word in positive.split()[1::2]]
    assert levels[-1] == pytest.approx(0.45 - characterise.PRIME_MV * 1e-3 / 2)
    assert len(reset.split()) == 2 * (3 + 4 * (len(schedule) - 1))


# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

CLOCK = {"high_min_ns": 186.5, "reset_low_ns": 187.8, "decide_to_dac_ns": 196.0, "stale_edges": 0.0}


def test_clock_times_from_the_clock_run():
    times = characterise.clock_times(dict(CLOCK))
    assert times == {"settle_time_ns": 186.5, "latch_window_ns": pytest.approx(166.0)}


@pytest.mark.parametrize("reset_low, decide, window", [(150.0, 196.0, 150.0), (187.8, 170.0, 140.0)])
def test_the_shorter_decision_limit_is_taken(reset_low, decide, window):
    figures = dict(CLOCK, reset_low_ns=reset_low, decide_to_dac_ns=decide)
    assert characterise.clock_times(figures)["latch_window_ns"] == pytest.approx(window)


@pytest.mark.parametrize("name", ["high_min_ns", "reset_low_ns", "decide_to_dac_ns", "stale_edges"])
def test_a_clock_figure_missing_fails(name):
    figures = dict(CLOCK)
    del figures[name]
    with pytest.raises(characterise.CharacterisationError):
        characterise.clock_times(figures)


@pytest.mark.parametrize("change", [{"stale_edges": 1.0}, {"high_min_ns": 250.0}, {"decide_to_dac_ns": 20.0},
                                    {"high_min_ns": float("nan")}])
def test_a_stale_or_impossible_clock_run_fails(change):
    with pytest.raises(characterise.CharacterisationError):
        characterise.clock_times(dict(CLOCK, **change))


def test_the_clock_deck_takes_the_cells_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "ip/clkgen.spice").read_text() + (ROOT / "ip/bootsw.spice").read_text())
    run = {"header": tmp_path / "header.spice", "netlist": netlist, "root": ROOT}
    lines = characterise.clock_deck(run).splitlines()
    assert lines[0] == (ROOT / characterise.CLOCK_BENCH).read_text().splitlines()[0]
    includes = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    # dacsw is not in this netlist, so the bench's own copy stays
    assert includes == [str(run["header"]), str(netlist), str(ROOT / "ip/dacsw.spice")]
    assert sum(line.strip() == ".control" for line in lines) == 1
    assert 'echo "decide_to_dac_ns = $&decide_to_dac_ns"' in lines
    assert lines[-1] == ".end"


def test_a_clock_bench_without_its_end_fails(tmp_path):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench/clkgen.sp").write_text("title\n.control\ntran 1n 1u\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(characterise.CharacterisationError):
        characterise.clock_deck({"header": tmp_path / "h", "netlist": netlist, "root": tmp_path})


# -----------------------------------------------------------------------------
# Decks and files
# -----------------------------------------------------------------------------

def test_capacitor_sizes_from_the_integrators():
    sizes = characterise.capacitor_sizes(ROOT)
    assert sizes == {"s1": ("36.46u", "36.46u"), "f1": ("63.19u", "63.19u"),
                     "s2": ("12.86u", "12.86u"), "f2": ("18.20u", "18.20u")}


def test_missing_capacitor_fails(tmp_path):
    (tmp_path / "ip").mkdir()
    text = (ROOT / "ip/integrator.spice").read_text().replace("XCFP  vgn outp  cap_cmim w=18.20u", "XCFP  vgn outp  rppd w=18.20u")
    (tmp_path / "ip/integrator.spice").write_text(text)
    with pytest.raises(characterise.CharacterisationError):
        characterise.capacitor_sizes(tmp_path)


def test_unfilled_placeholder_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.fill("x @HEADER@ @NETLIST@", {"HEADER": "h"})


def test_garbled_table_fails(tmp_path):
    (tmp_path / "t.txt").write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_table(tmp_path / "t.txt")


def test_not_run_by_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(characterise.CharacterisationError):
        characterise.environment()


# -----------------------------------------------------------------------------
# Agreement
# -----------------------------------------------------------------------------

def test_modulator_deck_reads_in_the_fixtures(tmp_path):
    run = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "root": ROOT}
    deck = agreement.modulator_deck(run)
    assert ".param t0=0" in deck.splitlines()
    assert "tran $step $segend" in deck
    assert not any(line.strip().endswith(("modulator.spice", "segments.spice", "netlist.spice"))
                   for line in deck.splitlines() if line.lower().startswith(".include"))
    assert ".param fs=0.5" in deck


def test_model_density_at_half_scale():
    values = parameters.read(CASES / "model_parameters_tt.txt")
    assert agreement.model_density(values, 0.5) == pytest.approx(0.75, abs=0.005)
    assert agreement.model_density(values, -0.5) == pytest.approx(0.25, abs=0.005)


def test_a_run_that_stopped_short_fails(tmp_path):
    (tmp_path / "segments.txt").write_text("0 0.0\n")
    (tmp_path / "seg0").write_text("time v(bit)\n0 0\n1e-6 0\n2e-6 1.2\n")
    with pytest.raises(agreement.AgreementError):
        agreement.transistor_table(tmp_path)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(Exception):
        agreement.transistor_table(tmp_path)


def test_the_deck_saves_both_integrators():
    run = {"header": Path("header.spice"), "netlist": Path("cells.spice"), "root": ROOT}
    saved = [line for line in agreement.modulator_deck(run).splitlines() if line.startswith("set keep")]
    assert len(saved) == 1
    for node in ("v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)", "v(xdut.p1d)", "v(xdut.rst)", "v(bit)"):
        assert node in saved[0].split()


@pytest.mark.parametrize("count", [0, 2])
def test_a_fixture_without_one_save_list_fails(count):
    lines = ["* fixture"] + ["set keep = ( v(bit) )"] * count
    with pytest.raises(agreement.AgreementError):
        agreement.keep_states(lines)
