# =============================================================================
# agreement.py   Model against transistors, ones density at +0.5 FS
# =============================================================================

import os
import re
import subprocess
import sys
import traceback
from pathlib import Path

import numpy as np

from ampwell import density, post, speed, waveform

from . import bench, characterise, parameters
from .loop import modulate_nonideal

FULL_SCALE_INPUT = 0.5
DECK = "run.sp"
LOG = "modulator.log"
STOP = 113.1e-6
SEED = 1

# The deck is dc_pos as signoff would write it, with the sign-off netlist in
# place of the schematic blocks. The bench fixtures are read into the deck,
# because ampwell.restart reloads run.sp without its control blocks and
# shifts its sources through the '.param t0=0' line of the fixture.
LEVELS = ("ip/wires.spice", "ip/integrator.spice", "ip/ampwell.spice")
FIXTURES = ("bench/modulator.spice", "bench/bitreg.spice", "bench/dc_run.spice")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class AgreementError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Transistor run
# -----------------------------------------------------------------------------

def inline(path):
    """A bench fixture with the fixtures it includes read in."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines += inline(Path(path).parent / match.group(1))
        else:
            lines.append(line)
    return lines


def modulator_deck(run):
    lines = [f"agreement: whole modulator at {FULL_SCALE_INPUT} of full scale, 288 clocks",
             f".include {run['header']}",
             f".include {run['netlist']}"]
    lines += [f".include {run['root'] / level}" for level in LEVELS]
    lines += [".include sg13g2_stdcell.spice",
              f".param fs={FULL_SCALE_INPUT}",
              ".param testlevel=0"]
    for fixture in FIXTURES:
        lines += inline(run["root"] / fixture)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_modulator(run, cost):
    folder = run["folder"]
    (folder / DECK).write_text(modulator_deck(run))
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), ROOT=str(run["root"]))
    before = characterise.child_cpu_seconds()
    with open(folder / LOG, "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    cost["transistor_cpu_s"] = characterise.child_cpu_seconds() - before
    text = (folder / LOG).read_text(errors="replace")
    if result.returncode != 0:
        raise AgreementError(f"ngspice exited {result.returncode} on the modulator deck")
    found = re.findall(r"^restarts = (\d+)", text, re.M)
    if not found:
        raise AgreementError(f"the modulator run printed no restart count; see {LOG}")
    counts = speed.iterations(text)
    cost["transistor_newton"] = counts["newton"]
    return int(found[-1]), text


def transistor_density(folder):
    """Ones density of the bit as the DC benches read it (ampwell.post)."""
    table = post.run_table(str(folder), "bits.txt")
    time = waveform.column(table, "time")
    if time[-1] < STOP - 1e-12:
        raise AgreementError(f"the modulator run stopped at {time[-1]:.6g} s, before {STOP:.6g} s")
    count = density.SETTLE + density.WINDOW
    high = post.high_level(None)
    bits = waveform.logic(time, waveform.column(table, "v(bit)"), waveform.before_falling_edges(count), high)
    return density.ones_density(bits)


# -----------------------------------------------------------------------------
# Model run
# -----------------------------------------------------------------------------

def model_density(values, full_scale=FULL_SCALE_INPUT, seed=SEED):
    count = density.SETTLE + density.WINDOW
    bits = modulate_nonideal(np.full(count, full_scale), parameters.build_loop(values), seed=seed)
    return density.ones_density(bits)


def main():
    try:
        run = characterise.environment()
        values, cost = bench.fit(run)
        restarts, _ = run_modulator(run, cost)
        print(f"restarts = {restarts}")
        transistors = transistor_density(run["folder"])
        model = model_density(values)
    except Exception as error:
        traceback.print_exc()
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"note: {bench.NOISE_LABEL}")
    bench.report(values, cost)
    print(f"transistor_newton_iterations = {cost['transistor_newton']}")
    print(f"transistor_cpu_s = {cost['transistor_cpu_s']:.1f}")
    print(f"density_transistors = {transistors:.6f}")
    print(f"density_model = {model:.6f}")
    print(f"density_delta = {abs(transistors - model):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
