# =============================================================================
# test_model_residual.py   One-step residuals from a modulator run
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from ampwell import waveform
from model import loop, parameters, residual, residual_limit

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = residual.PERIOD
VDD = 0.9
HIGH = 1.2
CLOCKS = residual.CLOCKS


def ideal_loop():
    """Integrators with a gain of 1e12 that settle at once, so each step is vo + ratio * signal."""
    swing = np.linspace(-1.8, 1.8, 9)
    parts = {}
    for name, ratio in (("integrator1", 1 / 3), ("integrator2", 1 / 2)):
        parts[name] = loop.Integrator(ratio=ratio, output=swing, error=swing * 1e-12, offset=0.0,
                                      tau=1e-15, slew=1e30, time=175e-9)
    parts["kick"] = 0.0
    parts["quantiser"] = loop.Quantiser(0.0, 0.0, 0.0, "previous")
    parts["sigma_input"] = parts["sigma_x1"] = 0.0
    return parts


def run_table(states, step=0.5e-9, p1d_fall=PERIOD / 2 + 3e-9, rst_fall=5e-9):
    """A run as the agreement deck writes it, clock k carrying entry k of states.

    Both integrators hold in phase 1 and move in a straight line to their
    next state between 10 ns after the falling CLK edge and 10 ns before the
    next rising edge. The bit changes 60 ns into each clock.
    """
    count = states["x1"].size
    time = np.arange(0.0, (count + 1.5) * PERIOD, step)
    clock = np.minimum((time // PERIOD).astype(int), count - 1)
    inside = time - clock * PERIOD
    ramp = np.clip((inside - PERIOD / 2 - 10e-9) / (PERIOD / 2 - 20e-9), 0.0, 1.0)
    following = np.minimum(clock + 1, count - 1)

    def moving(values):
        return values[clock] + ramp * (values[following] - values[clock])

    def pulse(start, end):
        # high from start to end of each clock, 1 ns edges
        rise = np.clip((inside - start) / 1e-9 + 0.5, 0.0, 1.0)
        fall = np.clip((end - inside) / 1e-9 + 0.5, 0.0, 1.0)
        return VDD * np.minimum(rise, fall)

    x1, x2 = moving(states["x1"]) * loop.FULL_SCALE, moving(states["x2"]) * loop.FULL_SCALE
    level = np.where(inside >= 60e-9, states["v"][clock], states["previous"][clock])
    return {"time": time,
            "v(bit)": HIGH * (level > 0),
            "v(inp)": VDD / 2 + states["u"][clock] * loop.FULL_SCALE / 2,
            "v(inn)": VDD / 2 - states["u"][clock] * loop.FULL_SCALE / 2,
            "v(xdut.x1p)": VDD / 2 + x1 / 2, "v(xdut.x1n)": VDD / 2 - x1 / 2,
            "v(xdut.x2p)": VDD / 2 + x2 / 2, "v(xdut.x2n)": VDD / 2 - x2 / 2,
            "v(xdut.p1d)": pulse(6e-9, p1d_fall),
            "v(xdut.rst)": VDD - pulse(rst_fall, PERIOD / 2 + 1e-9)}


def model_states():
    model = parameters.build_loop(parameters.read(CASES / "model_parameters_tt.txt"))
    return model, residual.trajectory(np.full(CLOCKS + 1, 0.5), model)


def random_states(seed=3):
    rng = np.random.default_rng(seed)
    decisions = np.where(rng.random(CLOCKS + 2) > 0.3, 1.0, -1.0)
    return {"x1": rng.uniform(-0.6, 0.6, CLOCKS + 1), "x2": rng.uniform(-0.8, 0.8, CLOCKS + 1),
            "v": decisions[1:], "previous": decisions[:-1], "u": np.full(CLOCKS + 1, 0.5)}


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_a_linear_loop_gives_its_known_residual():
    states = random_states()
    sampled = residual.sample_states(run_table(states), VDD, HIGH)
    errors = residual.residuals(ideal_loop(), sampled)
    k = np.arange(residual.FIRST, CLOCKS - 1)
    expected_x1 = (states["x1"][k + 1] - states["x1"][k] - (states["u"][k] - states["v"][k]) / 3) * 500
    expected_x2 = (states["x2"][k + 1] - states["x2"][k] - (states["x1"][k] - states["v"][k]) / 2) * 500
    assert errors["x1"].size == CLOCKS - 1 - residual.FIRST
    assert np.allclose(errors["x1"], expected_x1, atol=1e-6)
    assert np.allclose(errors["x2"], expected_x2, atol=1e-6)
    assert residual.rms(errors["x1"]) == pytest.approx(np.sqrt(np.mean(expected_x1 ** 2)), rel=1e-9)
    assert residual.rms(errors["x2"]) > 100


def test_the_model_against_its_own_run_leaves_nothing():
    model, states = model_states()
    sampled = residual.sample_states(run_table(states), VDD, HIGH)
    assert np.allclose(sampled["x1"], states["x1"][residual.FIRST:CLOCKS], atol=1e-9)
    assert np.array_equal(sampled["v"], states["v"][residual.FIRST:CLOCKS])
    errors = residual.residuals(model, sampled)
    assert residual.rms(errors["x1"]) < 1e-6
    assert residual.rms(errors["x2"]) < 1e-6


def test_the_report_names_every_figure(capsys):
    residual.report({"x1": np.array([3.0, -4.0]), "x2": np.array([1.0, 1.0])})
    out = capsys.readouterr().out
    assert "residual_clocks = 2" in out
    assert "residual_x1_rms_mv = 3.5355" in out
    assert "residual_x1_mean_mv = -0.5000" in out
    assert "residual_x2_rms_mv = 1.0000" in out


# -----------------------------------------------------------------------------
# Errors that must show
# -----------------------------------------------------------------------------

def test_a_sample_inside_the_integrating_phase_shows():
    model, states = model_states()
    table = run_table(states, p1d_fall=0.75 * PERIOD)
    errors = residual.residuals(model, residual.sample_states(table, VDD, HIGH))
    assert residual.rms(errors["x1"]) > 5
    assert residual.rms(errors["x2"]) > 5


@pytest.mark.parametrize("first, second", [("v(xdut.x1p)", "v(xdut.x1n)"), ("v(xdut.x2p)", "v(xdut.x2n)"),
                                           ("v(inp)", "v(inn)")])
def test_a_swapped_sign_shows(first, second):
    model, states = model_states()
    table = run_table(states)
    table[first], table[second] = table[second], table[first]
    errors = residual.residuals(model, residual.sample_states(table, VDD, HIGH))
    assert max(residual.rms(errors["x1"]), residual.rms(errors["x2"])) > 50


def test_an_inverted_bit_shows():
    model, states = model_states()
    table = run_table(states)
    table["v(bit)"] = HIGH - table["v(bit)"]
    errors = residual.residuals(model, residual.sample_states(table, VDD, HIGH))
    assert residual.rms(errors["x1"]) > 50 and residual.rms(errors["x2"]) > 50


# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------

def test_a_missing_column_fails():
    table = run_table(random_states())
    del table["v(xdut.x2n)"]
    with pytest.raises(waveform.WaveformError):
        residual.sample_states(table, VDD, HIGH)


def test_a_value_that_is_not_finite_fails():
    table = run_table(random_states())
    table["v(xdut.x1p)"][5000] = np.nan
    with pytest.raises(residual.ResidualError):
        residual.sample_states(table, VDD, HIGH)


def test_a_short_run_fails():
    table = run_table(random_states())
    keep = table["time"] < 200 * PERIOD
    with pytest.raises(residual.ResidualError):
        residual.sample_states({name: values[keep] for name, values in table.items()}, VDD, HIGH)


def test_a_clock_without_its_phase_edge_fails():
    table = run_table(random_states())
    clock = (table["time"] >= 100 * PERIOD) & (table["time"] < 101 * PERIOD)
    table["v(xdut.p1d)"][clock] = VDD
    with pytest.raises(residual.ResidualError, match="clock 100"):
        residual.sample_states(table, VDD, HIGH)


def test_reset_falling_in_the_integrating_phase_fails():
    with pytest.raises(residual.ResidualError):
        residual.sample_states(run_table(random_states(), rst_fall=0.6 * PERIOD), VDD, HIGH)


def test_an_undecided_bit_fails():
    table = run_table(random_states())
    table["v(bit)"] = np.full_like(table["time"], HIGH / 2)
    with pytest.raises(waveform.WaveformError):
        residual.sample_states(table, VDD, HIGH)


def test_states_of_unequal_length_fail():
    states = random_states()
    states["u"] = states["u"][:-1]
    with pytest.raises(residual.ResidualError):
        residual.residuals(ideal_loop(), states)


def test_a_decision_that_is_not_one_fails():
    states = random_states()
    states["v"][7] = 0.3
    with pytest.raises(residual.ResidualError):
        residual.residuals(ideal_loop(), states)


# -----------------------------------------------------------------------------
# Residual limit search
# -----------------------------------------------------------------------------

def test_the_search_finds_a_smooth_loss():
    factor = residual_limit.one_db_factor(lambda f: 0.1 * f)
    assert 10.0 <= factor < 10.0 * 4 ** (1 / 64) * 1.0001


def test_the_search_takes_the_costly_side_of_a_step():
    tried = []

    def loss(factor):
        tried.append(factor)
        return -1.0 if factor < 3.0 else 6.0
    factor = residual_limit.one_db_factor(loss)
    assert loss(factor) >= residual_limit.LOSS_DB
    assert factor < 3.0 * 1.03


def test_a_loss_never_reached_gives_none():
    assert residual_limit.one_db_factor(lambda f: 0.5) is None


def test_a_degraded_gain_scales_the_error_table():
    values = parameters.read(CASES / "model_parameters_tt.txt")
    changed = residual_limit.degraded(values, "gain", 1, 10.0)
    assert np.allclose(changed["ota1_vid_v"], 10 * values["ota1_vid_v"])
    assert np.array_equal(changed["ota2_vid_v"], values["ota2_vid_v"])
    slower = residual_limit.degraded(values, "slew", 2, 2.0)
    assert slower["ota2_slew_v_per_us"] == values["ota2_slew_v_per_us"] / 2
    with pytest.raises(residual_limit.LimitError):
        residual_limit.degraded(values, "settling", 1, 0.5)


def test_the_nominal_model_against_itself_leaves_nothing():
    values = parameters.read(CASES / "model_parameters_tt.txt")
    same = residual_limit.residual_against(values, values)
    assert same["x1"] < 1e-9 and same["x2"] < 1e-9
    slower = residual_limit.residual_against(values, residual_limit.degraded(values, "gain", 1, 30.0))
    assert slower["x1"] > 0.1 and slower["x2"] == 0.0
