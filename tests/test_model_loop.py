# =============================================================================
# test_model_loop.py   Ideal and non-ideal loops and the SNDR reading
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from ampwell import density
from model import bench, loop, parameters, spectrum

CASES = Path(__file__).resolve().parent / "cases"


# -----------------------------------------------------------------------------
# SNDR reading
# -----------------------------------------------------------------------------

def test_two_tones_read_their_ratio():
    n = np.arange(spectrum.SAMPLES)
    main = 0.5 * np.sin(2 * np.pi * 53 * n / spectrum.SAMPLES)
    for ratio_db in (40.0, 70.0):
        spur = 0.5 * 10 ** (-ratio_db / 20) * np.sin(2 * np.pi * 159 * n / spectrum.SAMPLES + 0.3)
        assert spectrum.sndr_db(main + spur) == pytest.approx(ratio_db, abs=0.2)


def test_white_noise_reads_its_in_band_share():
    rng = np.random.default_rng(7)
    amplitude, sigma = 0.5, 1e-3
    noise_bins = spectrum.band_edge(spectrum.SAMPLES) - spectrum.DC_BINS + 1 - (2 * spectrum.TONE_HALF_WIDTH + 1)
    expected = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * noise_bins / (spectrum.SAMPLES / 2)))
    readings = [spectrum.sndr_db(spectrum.tone(amplitude) + sigma * rng.standard_normal(spectrum.SAMPLES))
                for _ in range(16)]
    assert 10 * np.log10(np.mean(10 ** (np.array(readings) / 10))) == pytest.approx(expected, abs=0.2)


def test_tone_outside_the_band_is_not_counted():
    n = np.arange(spectrum.SAMPLES)
    main = 0.5 * np.sin(2 * np.pi * 53 * n / spectrum.SAMPLES)
    inside = 0.005 * np.sin(2 * np.pi * 200 * n / spectrum.SAMPLES)
    outside = 0.5 * np.sin(2 * np.pi * 2000 * n / spectrum.SAMPLES)
    assert spectrum.sndr_db(main + inside + outside) == pytest.approx(40.0, abs=0.2)


@pytest.mark.parametrize("sequence", [np.zeros(10), np.full(4096, np.nan), np.ones((2, 4096))])
def test_bad_sequences_fail(sequence):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(sequence)


def test_tone_outside_the_band_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(spectrum.tone(0.5, cycles=300), cycles=300)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_takes_the_highest(order):
    levels = np.array([-6.0, -5.0, -4.0])[::order]
    sndr = np.array([70.0, 81.0, 75.0])[::order]
    assert spectrum.peak(levels, sndr) == (81.0, -5.0)


# -----------------------------------------------------------------------------
# Ideal loop
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cycles", [53, 101, 157, 211])
def test_ideal_loop_peak_sqnr(cycles):
    levels = spectrum.amplitudes_dbfs(-5, -1, 0.5)
    best, _ = spectrum.peak(levels, spectrum.sweep(loop.modulate, levels, cycles=cycles))
    assert 83.0 <= best <= 88.0
    if cycles == 53:
        assert best == pytest.approx(84.2, abs=1.0)


def test_ideal_loop_with_twice_a1_is_not_the_plan():
    levels = spectrum.amplitudes_dbfs(-5, -1, 1.0)
    best, _ = spectrum.peak(levels, spectrum.sweep(lambda u: loop.modulate(u, a1=2 / 3), levels))
    assert abs(best - 84.2) > 1.0


# -----------------------------------------------------------------------------
# Non-ideal terms
# -----------------------------------------------------------------------------

def test_linear_settling():
    assert loop.settle(0.1, 10e-9, 1e9, 30e-9) == pytest.approx(0.1 * (1 - np.exp(-3)))
    assert loop.settle(-0.1, 10e-9, 1e9, 30e-9) == pytest.approx(-0.1 * (1 - np.exp(-3)))


def test_slewing_then_settling():
    # 1 V at 10 V/us with tau 10 ns: slews for 90 ns, then 85 ns of settling
    reached = loop.settle(1.0, 10e-9, 10e6, 175e-9)
    assert reached == pytest.approx(1.0 - 0.1 * np.exp(-8.5))
    assert loop.settle(1.0, 10e-9, 2e6, 175e-9) == pytest.approx(0.35)
    assert loop.settle(-1.0, 10e-9, 2e6, 175e-9) == pytest.approx(-0.35)


def stiff(ratio, gain=1e9, swing=2.0, feedthrough=0.0, slew=1e12, tau=1e-12):
    output = np.linspace(-swing, swing, 9)
    return loop.Integrator(ratio=ratio, output=output, error=output / gain, offset=0.0,
                           tau=tau, slew=slew, time=175e-9, feedthrough=feedthrough)


def ideal_parts(a1=loop.A1, a2=loop.A2):
    return {"integrator1": stiff(a1), "integrator2": stiff(a2),
            "quantiser": loop.Quantiser(0.0, 0.0, 0.0, "previous"),
            "sigma_input": 0.0, "sigma_x1": 0.0, "kick": 0.0}


def test_nonideal_loop_with_ideal_blocks_is_the_ideal_loop():
    u = spectrum.tone(10 ** (-5 / 20))[:8192]
    assert np.array_equal(loop.modulate_nonideal(u, ideal_parts()), loop.modulate(u))


def test_a_zero_second_integrator_decides_one():
    # both integrators start at zero, and x2 = 0 gives v = +1
    assert loop.modulate(np.zeros(3)).tolist() == [1, 0, 0]
    assert loop.modulate_nonideal(np.zeros(3), ideal_parts()).tolist() == [1, 0, 0]


def test_finite_gain_leaks():
    gain, ratio = 100.0, 1 / 3
    integrator = stiff(ratio, gain=gain)
    expected = 0.5 * (1 + 1 / gain) / (1 + (1 + ratio) / gain)
    assert integrator.step(0.5, 0.0) == pytest.approx(expected, rel=1e-9)


def test_output_clips_at_the_end_of_the_swing():
    integrator = stiff(0.5, swing=0.6)
    assert integrator.step(0.5, 1.0) == pytest.approx(0.6)
    assert integrator.step(-0.5, -1.0) == pytest.approx(-0.6)


def test_feedthrough_lengthens_the_slew():
    plain = stiff(0.5, slew=1e6, tau=10e-9)
    thrown = stiff(0.5, slew=1e6, tau=10e-9, feedthrough=-1.0)
    # 0.5 of full scale is 0.25 V; at 1 V/us thrown back 0.25 V first
    assert plain.step(0.0, 1.0) > thrown.step(0.0, 1.0)
    assert thrown.step(0.0, 1.0) == pytest.approx(-0.5 + 0.175 / loop.FULL_SCALE)


def test_rejects_a_falling_transfer():
    output = np.linspace(-1, 1, 9)
    with pytest.raises(loop.LoopError):
        loop.Integrator(0.5, output, -output / 1e3, 0.0, 1e-9, 1e7, 175e-9)


def test_quantiser_hysteresis_and_late_decisions():
    quantiser = loop.Quantiser(trip_after_positive=-0.01, trip_after_negative=0.01, overdrive_min=0.0, late="previous")
    assert quantiser.decide(0.0, 1.0) == 1.0
    assert quantiser.decide(0.0, -1.0) == -1.0
    late = loop.Quantiser(0.0, 0.0, 0.005, "previous")
    assert late.decide(0.001, -1.0) == -1.0
    assert late.decide(0.01, -1.0) == 1.0
    wrong = loop.Quantiser(0.0, 0.0, 0.005, "wrong")
    assert wrong.decide(0.001, 1.0) == -1.0


class SwappedQuantiser(loop.Quantiser):
    def decide(self, x2, previous):
        return -super().decide(x2, previous)


def test_swapped_quantiser_sign_breaks_the_loop():
    parts = ideal_parts()
    u = spectrum.tone(10 ** (-5 / 20))
    assert spectrum.sndr_db(spectrum.bipolar(loop.modulate_nonideal(u, parts))) > 80
    assert density.ones_error(loop.modulate_nonideal(np.full(288, 0.5), parts), 0.5) < 0.01
    parts["quantiser"] = SwappedQuantiser(0.0, 0.0, 0.0, "previous")
    assert density.ones_error(loop.modulate_nonideal(np.full(288, 0.5), parts), 0.5) > 0.2
    # the swapped loop rails, so its bitstream holds no tone to read
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(spectrum.bipolar(loop.modulate_nonideal(u, parts)))


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------

def test_parameter_case_gives_its_peak():
    values = parameters.read(CASES / "model_parameters_tt.txt")
    levels, by_seed = bench.sweep(values, levels=[-5.0, -4.0, -3.0], seeds=(1, 2))
    assert by_seed.shape == (3, 2)
    best, _, deviation, spread = bench.peak(levels, by_seed)
    assert 77.0 < best < 84.0
    assert 0.0 < deviation < 2.0 and spread >= deviation


@pytest.mark.parametrize("order", [1, -1])
def test_peak_takes_the_highest_mean_over_seeds(order):
    # -5 dBFS holds the highest single run, -4 dBFS the highest mean
    levels = np.array([-6.0, -5.0, -4.0])[::order]
    by_seed = np.array([[70.0, 71.0, 72.0], [77.0, 84.0, 77.0], [79.0, 80.0, 81.0]])[::order]
    best, where, deviation, spread = bench.peak(levels, by_seed)
    assert (best, where) == (80.0, -4.0)
    assert deviation == pytest.approx(1.0)
    assert spread == pytest.approx(2.0)


@pytest.mark.parametrize("by_seed", [np.array([[80.0], [81.0]]), np.array([[80.0, np.nan], [81.0, 82.0]]),
                                     np.array([80.0, 81.0])])
def test_peak_without_two_finite_seeds_fails(by_seed):
    with pytest.raises(spectrum.SpectrumError):
        bench.peak([-5.0, -4.0], by_seed)


def test_sweep_needs_two_seeds():
    values = parameters.read(CASES / "model_parameters_tt.txt")
    with pytest.raises(ValueError):
        bench.sweep(values, levels=[-4.0], seeds=(1,))


def test_parameter_file_round_trip(tmp_path):
    values = parameters.read(CASES / "model_parameters_tt.txt")
    parameters.write(tmp_path / "p.txt", values, ["round trip"])
    again = parameters.read(tmp_path / "p.txt")
    for name in parameters.SCALARS:
        assert again[name] == values[name]
    for name in parameters.TABLES:
        assert np.array_equal(again[name], values[name])


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.read(tmp_path / "none.txt")


@pytest.mark.parametrize("case", ["model_garbled_parameters.txt", "model_short_table_parameters.txt"])
def test_garbled_parameter_files_fail(case):
    with pytest.raises(parameters.ParameterError):
        parameters.read(CASES / case)


@pytest.mark.parametrize("edit", ["drop", "unknown", "twice", "nan"])
def test_edited_parameter_files_fail(tmp_path, edit):
    lines = (CASES / "model_parameters_tt.txt").read_text().splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("cs1_ff"))
    if edit == "drop":
        del lines[index]
    elif edit == "unknown":
        lines.append("cs3_ff = 1.0")
    elif edit == "twice":
        lines.append(lines[index])
    else:
        lines[index] = "cs1_ff = nan"
    (tmp_path / "p.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(parameters.ParameterError):
        parameters.read(tmp_path / "p.txt")


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_resolved_overdrive(order):
    # 10 ns more per decade: 60 ns at 0.1 mV, so 80 ns at 1 uV
    overdrive = np.array([0.1, 1.0, 10.0])[::order]
    delay = np.array([60.0, 50.0, 40.0])[::order]
    assert parameters.smallest_resolved(overdrive, delay, 80.0) == pytest.approx(0.001)
    assert parameters.smallest_resolved(overdrive, delay, 55.0) == pytest.approx(np.sqrt(0.1))


def test_unresolved_large_overdrive_fails():
    with pytest.raises(parameters.ParameterError):
        parameters.smallest_resolved([1.0, 100.0], [200.0, 160.0], 145.0)


def test_noise_sigmas_follow_ktc():
    values = parameters.read(CASES / "model_parameters_tt.txt")
    values = dict(values, ota1_noise_estimate_uv=0.0, temp_c=27.0, cs1_ff=2000.0, cs2_ff=250.0)
    sigma_input, sigma_x1 = parameters.noise_sigmas(values)
    kt = loop.BOLTZMANN * 300.15
    assert sigma_input == pytest.approx(np.sqrt(4 * kt / 2e-12) / loop.FULL_SCALE)
    assert sigma_x1 == pytest.approx(np.sqrt(4 * kt / 0.25e-12) / loop.FULL_SCALE)
