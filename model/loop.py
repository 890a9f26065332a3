# =============================================================================
# loop.py   Second-order delta-sigma loop in units of full scale
# =============================================================================

import bisect
import math

import numpy as np

A1 = 1 / 3
A2 = 1 / 2


def modulate(u, a1=A1, a2=A2):
    """Ideal Boser-Wooley loop with two delaying integrators.

    u is the input in units of full scale, one sample a clock. Returns the
    bits (1 for v = +1, 0 for v = -1). v = +1 for x2 >= 0.
    """
    u = np.asarray(u, dtype=float)
    if u.ndim != 1:
        raise ValueError("input must be one-dimensional")
    if not np.all(np.isfinite(u)):
        raise ValueError("input holds a value that is not finite")
    bits = np.empty(u.size, dtype=np.int8)
    x1 = 0.0
    x2 = 0.0
    for n, un in enumerate(u):
        v = 1.0 if x2 >= 0 else -1.0
        bits[n] = 1 if v > 0 else 0
        x2 = x2 + a2 * (x1 - v)
        x1 = x1 + a1 * (un - v)
    return bits


# -----------------------------------------------------------------------------
# Loop with the blocks' non-idealities
# -----------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
FULL_SCALE = 0.5


class LoopError(ValueError):
    pass


def settle(step, tau, slew, time):
    """Part of an output step reached in time: slewing at slew, then linear with tau.

    tau and time are in seconds, and slew is in the step's unit per second.
    """
    size = abs(step)
    if size == 0.0:
        return 0.0
    if size <= slew * tau:
        reached = size * (1.0 - math.exp(-time / tau))
    else:
        slewing = size / slew - tau
        if slewing >= time:
            reached = slew * time
        else:
            reached = size - slew * tau * math.exp(-(time - slewing) / tau)
    return math.copysign(reached, step)


class Integrator:
    """One delaying integrator with the OTA's static transfer and its settling.

    The OTA's input error e(vo) over the output swing holds the charge that
    the virtual ground keeps back, so charge balance at the summing node gives
        vo[n+1] + (1 + Cs/Cf) e(vo[n+1]) = vo[n] + e(vo[n]) + (Cs/Cf)(in - v - os)
    Past the ends of the swing table the output clips. The plates' step
    first throws the output the other way, by the feedthrough share of the
    step, and the OTA slews and settles from there within the phase. All
    levels are in units of full scale.
    """

    def __init__(self, ratio, output, error, offset, tau, slew, time, feedthrough=0.0):
        output = np.asarray(output, dtype=float)
        error = np.asarray(error, dtype=float)
        if output.size < 4 or output.size != error.size:
            raise LoopError("the OTA transfer needs at least four output and error points of equal count")
        if np.any(np.diff(output) <= 0) or np.any(np.diff(error) <= 0):
            raise LoopError("the OTA transfer must rise through its swing")
        if not output[0] < 0 < output[-1]:
            raise LoopError("the OTA swing must hold zero output")
        if not (ratio > 0 and tau > 0 and slew > 0 and time > 0):
            raise LoopError("ratio, time constant, slew rate and settling time must be positive")
        self.ratio = ratio
        self.offset = offset
        self.tau = tau
        self.slew = slew / FULL_SCALE
        self.time = time
        self.feedthrough = feedthrough
        # static error without the offset, which is a term of its own
        self.output = output.tolist()
        self.error = (error - np.interp(0.0, output, error)).tolist()
        self.balance = (output + (1 + ratio) * np.asarray(self.error)).tolist()

    def error_at(self, vo):
        return _interpolate(self.output, self.error, vo)

    def step(self, vo, signal):
        """Output after one integrating phase with input signal (in - v) from output vo."""
        target = vo + self.error_at(vo) + self.ratio * (signal - self.offset)
        settled = _interpolate(self.balance, self.output, target)
        start = vo + self.feedthrough * (settled - vo)
        return start + settle(settled - start, self.tau, self.slew, self.time)


def _interpolate(xs, ys, x):
    """Piecewise-linear table lookup, held at the ends."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    k = bisect.bisect_right(xs, x) - 1
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


class Quantiser:
    """Trip point after each decision, and the smallest overdrive resolved in the window."""

    def __init__(self, trip_after_positive, trip_after_negative, overdrive_min, late):
        if late not in ("previous", "wrong"):
            raise LoopError(f"a late decision is 'previous' or 'wrong', not {late!r}")
        if not overdrive_min >= 0:
            raise LoopError("the smallest resolved overdrive cannot be negative")
        self.trip = {1.0: trip_after_positive, -1.0: trip_after_negative}
        self.overdrive_min = overdrive_min
        self.late = late

    def decide(self, x2, previous):
        overdrive = x2 - self.trip[previous]
        v = 1.0 if overdrive >= 0 else -1.0
        if abs(overdrive) < self.overdrive_min:
            v = previous if self.late == "previous" else -v
        return v


def modulate_nonideal(u, loop, seed=1, trace=None):
    """The loop of modulate() with each block's terms; returns bits.

    loop holds integrator1, integrator2, quantiser, the per-sample noise
    sigmas (sigma_input for kT/C of integrator 1 and OTA 1 noise, sigma_x1
    for kT/C of integrator 2, in units of full scale) and kick, the share of
    the previous DAC level that integrator 2's sampling leaves on x1 after
    the phase-1 settling. A trace list, where given, receives for each clock
    the x1 that integrator 2 samples, x2 as the quantiser takes it, the
    decision and the decision before it.
    """
    u = np.asarray(u, dtype=float)
    if u.ndim != 1:
        raise ValueError("input must be one-dimensional")
    if not np.all(np.isfinite(u)):
        raise ValueError("input holds a value that is not finite")
    rng = np.random.default_rng(seed)
    noise_input = (rng.standard_normal(u.size) * loop["sigma_input"]).tolist()
    noise_x1 = (rng.standard_normal(u.size) * loop["sigma_x1"]).tolist()
    first, second, quantiser = loop["integrator1"], loop["integrator2"], loop["quantiser"]
    kick = loop["kick"]

    bits = np.empty(u.size, dtype=np.int8)
    x1 = 0.0
    x2 = 0.0
    v = 1.0
    for n, un in enumerate(u.tolist()):
        previous = v
        v = quantiser.decide(x2, previous)
        bits[n] = 1 if v > 0 else 0
        sampled = x1 + kick * (previous - x1) + noise_x1[n]
        if trace is not None:
            trace.append((sampled, x2, v, previous))
        x2 = second.step(x2, sampled - v)
        x1 = first.step(x1, un + noise_input[n] - v)
    return bits
