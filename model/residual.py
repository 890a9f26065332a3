# =============================================================================
# residual.py   One-step residuals of both integrator states
# =============================================================================

import math

import numpy as np

from ampwell import density, waveform

from .loop import FULL_SCALE, modulate_nonideal

PERIOD = waveform.PERIOD
FIRST = density.SETTLE
CLOCKS = density.SETTLE + density.WINDOW
STATES = ("x1", "x2")


class ResidualError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Transistor states
# -----------------------------------------------------------------------------

def falls(time, values, level):
    """Times at which values fall through level, interpolated."""
    above = values > level
    k = np.nonzero(above[:-1] & ~above[1:])[0]
    return time[k] + (values[k] - level) * (time[k + 1] - time[k]) / (values[k] - values[k + 1])


def one_per_clock(times, clocks, start, end, name):
    """The single time inside [k T + start, k T + end) of each clock k."""
    found = []
    for k in clocks:
        inside = times[(times >= k * PERIOD + start) & (times < k * PERIOD + end)]
        if inside.size != 1:
            raise ResidualError(f"clock {k} has {inside.size} falls of {name}, not one")
        found.append(inside[0])
    return np.array(found)


def sample_states(table, vdd, high, first=FIRST, clocks=CLOCKS):
    """Both integrator states, decision and input of clocks first to clocks - 1, in units of full scale.

    Clock k starts on the rising CLK edge at k T. x1 is read where p1d falls
    in clock k, the end of phase 1, when integrator 2's sampling switch opens
    on it. x2 is read where rst falls in clock k, the start of phase 1, when
    the quantiser starts its decision. The decision is the bit before the
    falling CLK edge of clock k, as the DC benches read it, and it sets the
    DAC in phase 2 of the same clock. The input is that of the pins where
    p1d falls. Each entry also holds the decision of the clock before.
    """
    if not 1 <= first < clocks - 1:
        raise ResidualError(f"clocks {first} to {clocks - 1} give no step")
    names = ("time", "v(bit)", "v(inp)", "v(inn)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)",
             "v(xdut.x2n)", "v(xdut.p1d)", "v(xdut.rst)")
    columns = {}
    for name in names:
        values = np.asarray(waveform.column(table, name), dtype=float)
        if values.ndim != 1 or values.size != np.asarray(table["time"]).size or not np.all(np.isfinite(values)):
            raise ResidualError(f"column {name} is not a finite series as long as time")
        columns[name] = values
    time = columns["time"]
    if time[-1] < clocks * PERIOD:
        raise ResidualError(f"the run ends at {time[-1]:.6g} s, before clock {clocks - 1} ends")

    middle = vdd / 2
    span = range(first, clocks)
    end_phase1 = one_per_clock(falls(time, columns["v(xdut.p1d)"], middle), span, PERIOD / 2, PERIOD, "p1d")
    start_phase1 = one_per_clock(falls(time, columns["v(xdut.rst)"], middle), span, 0.0, PERIOD / 2, "rst")

    def differential(positive, negative, at):
        return waveform.levels(time, columns[positive] - columns[negative], at) / FULL_SCALE

    bits = waveform.logic(time, columns["v(bit)"], waveform.before_falling_edges(clocks)[first - 1:], high)
    decisions = 2.0 * bits - 1.0
    return {"clock": np.array(span),
            "x1": differential("v(xdut.x1p)", "v(xdut.x1n)", end_phase1),
            "x2": differential("v(xdut.x2p)", "v(xdut.x2n)", start_phase1),
            "v": decisions[1:],
            "previous": decisions[:-1],
            "u": differential("v(inp)", "v(inn)", end_phase1)}


# -----------------------------------------------------------------------------
# Model states
# -----------------------------------------------------------------------------

def trajectory(u, loop):
    """The states of the model's own noiseless run, as sample_states gives them."""
    quiet = dict(loop, sigma_input=0.0, sigma_x1=0.0)
    trace = []
    modulate_nonideal(u, quiet, trace=trace)
    x1, x2, v, previous = (np.array(column) for column in zip(*trace))
    return {"clock": np.arange(len(trace)), "x1": x1, "x2": x2, "v": v, "previous": previous,
            "u": np.asarray(u, dtype=float)}


# -----------------------------------------------------------------------------
# Residuals
# -----------------------------------------------------------------------------

def predict(loop, states):
    """Each state one clock on, as the model steps it from the states of the clock before."""
    first, second, kick = loop["integrator1"], loop["integrator2"], loop["kick"]
    x1, x2 = states["x1"], states["x2"]
    v, previous, u = states["v"], states["previous"], states["u"]
    count = x1.size
    for name in ("x2", "v", "previous", "u"):
        if states[name].size != count:
            raise ResidualError(f"{name} holds {states[name].size} clocks, x1 {count}")
    if count < 2:
        raise ResidualError("at least two clocks are needed for one step")
    if not np.all(np.isin(v, (-1.0, 1.0))) or not np.all(np.isin(previous, (-1.0, 1.0))):
        raise ResidualError("decisions must be -1 or +1")

    ahead = {"x1": np.empty(count - 1), "x2": np.empty(count - 1)}
    for k in range(count - 1):
        # x1 as sampled holds the kick of the previous DAC level
        held = (x1[k] - kick * previous[k]) / (1.0 - kick)
        integrated = first.step(held, u[k] - v[k])
        ahead["x1"][k] = integrated + kick * (v[k] - integrated)
        ahead["x2"][k] = second.step(x2[k], x1[k] - v[k])
    return ahead


def residuals(loop, states):
    """Transistor (or any reference) state minus the model's one-step prediction, in mV differential."""
    ahead = predict(loop, states)
    out = {}
    for name in STATES:
        error = (states[name][1:] - ahead[name]) * FULL_SCALE * 1e3
        if not np.all(np.isfinite(error)):
            raise ResidualError(f"the {name} residual is not finite")
        out[name] = error
    return out


def rms(values):
    return math.sqrt(float(np.mean(np.square(values))))


def report(errors):
    print(f"residual_clocks = {errors['x1'].size}")
    for name in STATES:
        print(f"residual_{name}_rms_mv = {rms(errors[name]):.4f}")
        print(f"residual_{name}_mean_mv = {float(np.mean(errors[name])):.4f}")
