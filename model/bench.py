# =============================================================================
# bench.py   Model bench: characterise, fit and sweep the peak SNDR
# =============================================================================

import sys
import traceback

import numpy as np

from . import characterise, parameters, spectrum
from .loop import modulate_nonideal

SWEEP_FILE = "model_sweep.txt"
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


def sweep(values, levels=None):
    """SNDR of the 53-cycle tone at each amplitude, each run with its own fixed seed."""
    levels = spectrum.amplitudes_dbfs() if levels is None else np.asarray(levels)
    loop = parameters.build_loop(values)
    results = []
    for k, level in enumerate(levels):
        u = spectrum.tone(10 ** (level / 20))
        bits = modulate_nonideal(u, loop, seed=k + 1)
        results.append(spectrum.sndr_db(spectrum.bipolar(bits)))
    return levels, np.array(results)


def write_sweep(folder, run, levels, sndr):
    lines = [f"# model SNDR against amplitude at {run['corner']}; {NOISE_LABEL}", "amplitude_dbfs sndr_db"]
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
        levels, sndr = sweep(values)
        best, where = spectrum.peak(levels, sndr)
        write_sweep(run["folder"], run, levels, sndr)
        write_spectrum(run["folder"], run, values, where, int(np.argmax(sndr)) + 1)
    except Exception as error:
        traceback.print_exc()
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"note: {NOISE_LABEL}")
    report(values, cost)
    for level, value in zip(levels, sndr):
        print(f"note: {level:+.1f} dBFS gives {value:.2f} dB")
    print(f"peak_dbfs = {where:.1f}")
    print(f"peak_sndr_db = {best:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
