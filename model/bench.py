# =============================================================================
# bench.py   Model bench: characterise, fit and sweep the peak SNDR
# =============================================================================

import sys
import traceback

import numpy as np

from . import characterise, parameters, spectrum
from .loop import modulate_nonideal

SWEEP_FILE = "model_sweep.txt"
SEEDS = tuple(range(1, 9))
SPECTRUM_FILE = "model_spectrum.txt"
NOISE_LABEL = "OTA 1 noise is an estimate from .noise of OTA 1 in its integrator feedback"


def heading(run):
    return (f"Ampwell model parameters at {run['corner']}, {run['vdd']} V, {run['temp_c']} C",
            "block simulations through the sign-off netlist (quantiser extracted)",
            NOISE_LABEL)


def fit(run):
    """Characterise the blocks, write the parameter file and read it back."""
    values, cost = characterise.characterise(run)
    path = run["folder"] / parameters.FILE_NAME
    parameters.write(path, values, heading(run))
    return parameters.read(path), cost


def sweep(values, levels=None, seeds=SEEDS):
    """SNDR of the 53-cycle tone at each amplitude for each fixed seed, an array of amplitudes by seeds."""
    levels = spectrum.amplitudes_dbfs() if levels is None else np.asarray(levels, dtype=float)
    if len(seeds) < 2:
        raise ValueError("the spread needs at least two seeds")
    loop = parameters.build_loop(values)
    results = np.empty((levels.size, len(seeds)))
    for k, level in enumerate(levels):
        u = spectrum.tone(10 ** (level / 20))
        for j, seed in enumerate(seeds):
            results[k, j] = spectrum.sndr_db(spectrum.bipolar(modulate_nonideal(u, loop, seed=seed)))
    return levels, results


def peak(levels, by_seed):
    """Highest mean SNDR over the seeds, its amplitude, and the standard deviation and range there."""
    by_seed = np.asarray(by_seed, dtype=float)
    if by_seed.ndim != 2 or by_seed.shape[1] < 2:
        raise spectrum.SpectrumError("the sweep needs at least two seeds at each amplitude")
    best, where = spectrum.peak(levels, by_seed.mean(axis=1))
    at_peak = by_seed[int(np.argmax(by_seed.mean(axis=1)))]
    return best, where, float(np.std(at_peak, ddof=1)), float(np.ptp(at_peak))


def write_sweep(folder, run, levels, sndr):
    lines = [f"# model SNDR against amplitude at {run['corner']}, mean of seeds {SEEDS[0]} to {SEEDS[-1]}; {NOISE_LABEL}",
             "amplitude_dbfs sndr_db"]
    lines += [f"{a:.2f} {s:.4f}" for a, s in zip(levels, sndr)]
    (folder / SWEEP_FILE).write_text("\n".join(lines) + "\n")


def write_spectrum(folder, run, values, level, seed):
    """Hann-windowed output spectrum at the peak amplitude, in dBFS."""
    loop = parameters.build_loop(values)
    bits = modulate_nonideal(spectrum.tone(10 ** (level / 20)), loop, seed=seed)
    power = spectrum.power_spectrum(spectrum.bipolar(bits))
    # a full-scale coherent sine reads 0 dBFS
    reference = (np.hanning(spectrum.SAMPLES + 1)[:-1].sum() / 2) ** 2
    lines = [f"# model output spectrum at {level:.1f} dBFS, {run['corner']}; {NOISE_LABEL}", "bin dbfs"]
    lines += [f"{k} {10 * np.log10(p / reference + 1e-30):.3f}" for k, p in enumerate(power)]
    (folder / SPECTRUM_FILE).write_text("\n".join(lines) + "\n")


def report(values, cost):
    for name in parameters.SCALARS:
        print(f"{name} = {values[name]:.6g}")
    print(f"quantiser_delay_1mv_ns = {np.interp(1.0, values['quantiser_overdrive_mv'], values['quantiser_delay_ns']):.4g}")
    print(f"newton_iterations = {cost['newton']}")
    print(f"simulation_cpu_s = {cost.get('cpu_s', 0.0):.1f}")


def main():
    try:
        run = characterise.environment()
        values, cost = fit(run)
        levels, by_seed = sweep(values)
        best, where, deviation, spread = peak(levels, by_seed)
        write_sweep(run["folder"], run, levels, by_seed.mean(axis=1))
        write_spectrum(run["folder"], run, values, where, SEEDS[0])
    except Exception as error:
        traceback.print_exc()
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"note: {NOISE_LABEL}")
    report(values, cost)
    for level, row in zip(levels, by_seed):
        print(f"note: {level:+.1f} dBFS gives {row.mean():.2f} dB, {row.min():.2f} to {row.max():.2f} dB over {row.size} seeds")
    print(f"peak_dbfs = {where:.1f}")
    print(f"peak_sndr_db = {best:.2f}")
    print(f"peak_sndr_spread_db = {deviation:.3f}")
    print(f"peak_sndr_range_db = {spread:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
