# =============================================================================
# parameters.py   Model parameter file and the loop built from it
# =============================================================================

import math
from pathlib import Path

import numpy as np

from . import loop as loops

FILE_NAME = "model_parameters.txt"

# -----------------------------------------------------------------------------
# Names and units
# -----------------------------------------------------------------------------

SCALARS = (
    "temp_c",
    "cs1_ff", "cf1_ff", "cs2_ff", "cf2_ff",
    "ota1_gain_db", "ota1_ugf_mhz", "ota1_slew_v_per_us", "ota1_feedthrough", "ota1_offset_mv",
    "ota1_swing_low_v", "ota1_swing_high_v",
    "ota2_gain_db", "ota2_ugf_mhz", "ota2_slew_v_per_us", "ota2_feedthrough", "ota2_offset_mv",
    "ota2_swing_low_v", "ota2_swing_high_v",
    "ota1_noise_white_estimate_nv", "ota1_noise_estimate_uv", "rppd_noise_ratio",
    "quantiser_trip_pos_mv", "quantiser_trip_neg_mv", "quantiser_late_wrong",
    "settle_time_ns", "latch_window_ns",
)
TABLES = (
    "ota1_vod_v", "ota1_vid_v",
    "ota2_vod_v", "ota2_vid_v",
    "quantiser_overdrive_mv", "quantiser_delay_ns",
)

OSR = 128


class ParameterError(ValueError):
    pass


# -----------------------------------------------------------------------------
# File
# -----------------------------------------------------------------------------

def write(path, values, heading=()):
    missing = [name for name in SCALARS + TABLES if name not in values]
    if missing:
        raise ParameterError(f"no value for {', '.join(missing)}")
    lines = [f"# {line}" for line in heading]
    for name in SCALARS:
        lines.append(f"{name} = {float(values[name])!r}")
    for name in TABLES:
        lines.append(f"{name} = " + " ".join(repr(float(x)) for x in values[name]))
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Every scalar and table of a parameter file; anything missing, unknown or unreadable fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, equals, rest = line.partition("=")
        name = name.strip()
        if not equals or not name:
            raise ParameterError(f"{path}:{number}: expected 'name = value'")
        if name not in SCALARS and name not in TABLES:
            raise ParameterError(f"{path}:{number}: unknown parameter {name!r}")
        if name in values:
            raise ParameterError(f"{path}:{number}: {name} given twice")
        try:
            numbers = [float(word) for word in rest.split()]
        except ValueError as error:
            raise ParameterError(f"{path}:{number}: {error}") from error
        if not numbers or not all(math.isfinite(x) for x in numbers):
            raise ParameterError(f"{path}:{number}: {name} has no finite value")
        if name in SCALARS:
            if len(numbers) != 1:
                raise ParameterError(f"{path}:{number}: {name} takes one value")
            values[name] = numbers[0]
        else:
            if len(numbers) < 2:
                raise ParameterError(f"{path}:{number}: table {name} needs at least two values")
            values[name] = np.array(numbers)
    missing = [name for name in SCALARS + TABLES if name not in values]
    if missing:
        raise ParameterError(f"{path}: no value for {', '.join(missing)}")
    for first, second in (("ota1_vod_v", "ota1_vid_v"), ("ota2_vod_v", "ota2_vid_v"),
                          ("quantiser_overdrive_mv", "quantiser_delay_ns")):
        if values[first].size != values[second].size:
            raise ParameterError(f"{path}: {first} and {second} differ in length")
    return values


# -----------------------------------------------------------------------------
# Loop
# -----------------------------------------------------------------------------

def smallest_resolved(overdrive_mv, delay_ns, window_ns):
    """Overdrive in mV whose decision takes exactly the window.

    Below the smallest measured overdrive the delay grows with the log of
    1/overdrive at the slope of the two smallest points, as a regenerating
    latch does.
    """
    overdrive = np.asarray(overdrive_mv, dtype=float)
    delay = np.asarray(delay_ns, dtype=float)
    order = np.argsort(overdrive)
    overdrive, delay = overdrive[order], delay[order]
    if np.any(overdrive <= 0):
        raise ParameterError("overdrives must be positive")
    if delay[-1] > window_ns:
        raise ParameterError(f"even {overdrive[-1]} mV takes {delay[-1]:.1f} ns, past the {window_ns} ns window")
    if delay[0] > window_ns:
        late = np.nonzero(delay > window_ns)[0][-1]
        return float(np.exp(np.interp(window_ns, [delay[late + 1], delay[late]],
                                      [np.log(overdrive[late + 1]), np.log(overdrive[late])])))
    slope = (delay[0] - delay[1]) / np.log(overdrive[1] / overdrive[0])
    if slope <= 0:
        raise ParameterError("the delay does not grow as the overdrive falls")
    return float(overdrive[0] * np.exp(-(window_ns - delay[0]) / slope))


def time_constant(ugf_mhz, feedback):
    return 1.0 / (2 * math.pi * ugf_mhz * 1e6 * feedback)


def noise_sigmas(values):
    """Per-sample noise in units of full scale: kT/C of both integrators and OTA 1 (an estimate)."""
    kt = loops.BOLTZMANN * (values["temp_c"] + 273.15)
    ktc1 = 4 * kt / (values["cs1_ff"] * 1e-15)
    ktc2 = 4 * kt / (values["cs2_ff"] * 1e-15)
    # The in-band estimate is spread as white noise over the Nyquist band.
    ota = OSR * (values["ota1_noise_estimate_uv"] * 1e-6) ** 2
    scale = loops.FULL_SCALE ** 2
    return math.sqrt((ktc1 + ota) / scale), math.sqrt(ktc2 / scale)


def build_loop(values):
    """The loop of loop.modulate_nonideal from a parameter set."""
    fs = loops.FULL_SCALE
    time = values["settle_time_ns"] * 1e-9
    integrators = []
    for k, (cs, cf) in ((1, ("cs1_ff", "cf1_ff")), (2, ("cs2_ff", "cf2_ff"))):
        ratio = values[cs] / values[cf]
        feedback = values[cf] / (values[cf] + values[cs])
        integrators.append(loops.Integrator(
            ratio=ratio,
            output=np.asarray(values[f"ota{k}_vod_v"]) / fs,
            error=np.asarray(values[f"ota{k}_vid_v"]) / fs,
            offset=values[f"ota{k}_offset_mv"] * 1e-3 / fs,
            tau=time_constant(values[f"ota{k}_ugf_mhz"], feedback),
            slew=values[f"ota{k}_slew_v_per_us"] * 1e6,
            feedthrough=values[f"ota{k}_feedthrough"],
            time=time))

    # Integrator 2's sampling capacitor, left at the last DAC level, shares
    # its charge with Cf1 when it connects, and OTA 1 settles the kick out
    # in phase 1 with Cf1 alone in its feedback. The unity-gain frequency
    # under the heavier phase-2 load stands in for the phase-1 one.
    share = values["cs2_ff"] / (values["cs2_ff"] + values["cf1_ff"])
    kick = share * math.exp(-time / time_constant(values["ota1_ugf_mhz"], 1.0))

    window = values["latch_window_ns"]
    overdrive_min = smallest_resolved(values["quantiser_overdrive_mv"], values["quantiser_delay_ns"], window)
    quantiser = loops.Quantiser(
        trip_after_positive=values["quantiser_trip_pos_mv"] * 1e-3 / fs,
        trip_after_negative=values["quantiser_trip_neg_mv"] * 1e-3 / fs,
        overdrive_min=overdrive_min * 1e-3 / fs,
        late="wrong" if values["quantiser_late_wrong"] > 0.5 else "previous")

    sigma_input, sigma_x1 = noise_sigmas(values)
    return {"integrator1": integrators[0], "integrator2": integrators[1], "quantiser": quantiser,
            "sigma_input": sigma_input, "sigma_x1": sigma_x1, "kick": kick}
