# =============================================================================
# residual_limit.py   One-step residual of an OTA error costing 1 dB
# =============================================================================

import argparse
import math
import subprocess
import sys
from multiprocessing import Pool

import numpy as np

from . import agreement, bench, parameters, residual, spectrum
from .loop import modulate_nonideal

LOSS_DB = 1.0
GROWTH = 4.0
LARGEST = GROWTH ** 8
HALVINGS = 6

# Each term is scaled by a factor of one or more: the OTA's input error over
# its swing (gain divided by the factor), its unity-gain frequency (settling
# time constant times the factor) or its slew rate.
TERMS = {
    "gain": lambda values, k, factor: values.update({f"ota{k}_vid_v": values[f"ota{k}_vid_v"] * factor}),
    "settling": lambda values, k, factor: values.update({f"ota{k}_ugf_mhz": values[f"ota{k}_ugf_mhz"] / factor}),
    "slew": lambda values, k, factor: values.update({f"ota{k}_slew_v_per_us": values[f"ota{k}_slew_v_per_us"] / factor}),
}


class LimitError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

def degraded(values, term, integrator, factor):
    if factor < 1:
        raise LimitError(f"a degradation factor must be at least 1, not {factor}")
    changed = {name: (np.array(value) if isinstance(value, np.ndarray) else value) for name, value in values.items()}
    TERMS[term](changed, integrator, factor)
    return changed


# A far slower OTA makes the model's loop diverge, because the thrown start
# of each step is not clipped, and its states run to NaN. Such a run is
# given this SNDR, which counts as more than 1 dB lost.
DIVERGED_DB = -100.0


def one_run(task):
    loop, level, seed = task
    try:
        bits = modulate_nonideal(spectrum.tone(10 ** (level / 20)), loop, seed=seed)
        return spectrum.sndr_db(spectrum.bipolar(bits))
    except (IndexError, spectrum.SpectrumError):
        return DIVERGED_DB


class Peak:
    """Peak of the seeds' mean SNDR over a fixed grid of amplitudes, on a pool of workers."""

    def __init__(self, levels, seeds, pool):
        self.levels, self.seeds, self.pool = np.asarray(levels, dtype=float), tuple(seeds), pool

    def __call__(self, values):
        loop = parameters.build_loop(values)
        tasks = [(loop, level, seed) for level in self.levels for seed in self.seeds]
        runs = self.pool.map(one_run, tasks) if self.pool else [one_run(task) for task in tasks]
        by_seed = np.array(runs).reshape(self.levels.size, len(self.seeds))
        best, where, _, _ = bench.peak(self.levels, by_seed)
        return best, where


def residual_against(nominal, values):
    """rms one-step residuals, in mV, of the model made of values against the nominal model.

    The states are those of the noiseless run of the changed model at the
    agreement's input and clocks, so the figure is what the agreement bench
    would print if the transistors behaved as that model.
    """
    u = np.full(residual.CLOCKS, agreement.FULL_SCALE_INPUT)
    states = residual.trajectory(u, parameters.build_loop(values))
    used = {name: series[residual.FIRST:] for name, series in states.items()}
    errors = residual.residuals(parameters.build_loop(nominal), used)
    return {name: residual.rms(errors[name]) for name in residual.STATES}


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def one_db_factor(loss, growth=GROWTH, largest=LARGEST, halvings=HALVINGS):
    """Smallest factor found at which loss(factor) reaches LOSS_DB, or None if none does by largest.

    The factor grows by growth until the loss reaches LOSS_DB, and the
    bracket is then halved in log scale halvings times. The loss of a slew
    error jumps by several dB over a few percent of the factor, so the upper
    end of the bracket is taken, which costs at least LOSS_DB, and not an
    interpolation inside it.
    """
    low, high = 1.0, growth
    while loss(high) < LOSS_DB:
        if high >= largest:
            return None
        low, high = high, high * growth
    for _ in range(halvings):
        middle = math.sqrt(low * high)
        if loss(middle) >= LOSS_DB:
            high = middle
        else:
            low = middle
    return high


def search(values, peak):
    """For each term of each OTA: factor at 1 dB, the peak there and the residuals it makes."""
    reference, _ = peak(values)
    print(f"note: nominal peak {reference:.2f} dB on the search grid")
    found = []
    for integrator in (1, 2):
        for term in TERMS:
            def loss(factor):
                best, where = peak(degraded(values, term, integrator, factor))
                print(f"note: OTA {integrator} {term} / {factor:.4g}: {best:.2f} dB at {where:.1f} dBFS", flush=True)
                return reference - best
            factor = one_db_factor(loss)
            if factor is None:
                print(f"note: OTA {integrator} {term} costs less than {LOSS_DB} dB up to a factor of {LARGEST:g}")
                found.append((integrator, term, None, None, None))
                continue
            changed = degraded(values, term, integrator, factor)
            best, _ = peak(changed)
            found.append((integrator, term, factor, best, residual_against(values, changed)))
    return reference, found


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with changes not committed" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.residual_limit")
    parser.add_argument("parameters", help="model_parameters.txt of a model bench run")
    parser.add_argument("--jobs", type=int, default=1, help="model runs at once")
    parser.add_argument("--step", type=float, default=1.0, help="amplitude step of the search grid, dB")
    arguments = parser.parse_args(argv)
    try:
        values = parameters.read(arguments.parameters)
        levels = spectrum.amplitudes_dbfs(step=arguments.step)
        with Pool(arguments.jobs) if arguments.jobs > 1 else _NoPool() as pool:
            reference, found = search(values, Peak(levels, bench.SEEDS, pool))
    except (parameters.ParameterError, spectrum.SpectrumError, residual.ResidualError, LimitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"Residuals of the smallest OTA error costing {LOSS_DB:g} dB of the model's peak SNDR "
          f"({reference:.2f} dB), parameters {arguments.parameters}, commit {commit()}")
    print(f"{'OTA':<4} {'term':<9} {'factor':>8} {'peak dB':>8} {'x1 rms mV':>10} {'x2 rms mV':>10}")
    limits = {}
    for integrator, term, factor, best, rms in found:
        if factor is None:
            print(f"{integrator:<4} {term:<9} {'none':>8}")
            continue
        print(f"{integrator:<4} {term:<9} {factor:8.3g} {best:8.2f} {rms['x1']:10.4f} {rms['x2']:10.4f}")
        # an error of OTA k shows in the state of integrator k alone
        state = f"x{integrator}"
        limits[state] = min(limits.get(state, math.inf), rms[state])
    for state in residual.STATES:
        if state not in limits:
            print(f"error: no OTA {state[1]} term costs {LOSS_DB:g} dB, so x{state[1]} has no limit", file=sys.stderr)
            return 1
        print(f"residual_limit_{state}_mv = {limits[state]:.4f}")
    return 0


class _NoPool:
    def __enter__(self):
        return None

    def __exit__(self, *exception):
        return False


if __name__ == "__main__":
    sys.exit(main())
