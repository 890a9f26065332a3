# =============================================================================
# agreement.py   Model against its own transistor run at +0.5 FS
# =============================================================================

import os
import re
import subprocess
import sys
import traceback
from pathlib import Path

import numpy as np

from ampwell import density, post, speed, waveform

from . import bench, characterise, parameters, residual
from .loop import modulate_nonideal

FULL_SCALE_INPUT = 0.5
DECK = "run.sp"
LOG = "modulator.log"
STOP = 113.1e-6
SEED = 1

# The deck is dc_pos as signoff would write it, with the sign-off netlist in
# place of the schematic blocks and the segment chain of the DC benches. The
# bench fixtures are read into the deck, because ampwell.restart reloads
# run.sp without its control blocks and shifts its sources through the
# '.param t0=0' line of the fixture.
LEVELS = ("ip/wires.spice", "ip/integrator.spice", "ip/ampwell.spice")
FIXTURES = ("bench/modulator.spice", "bench/bitreg.spice", "bench/dc_run.spice")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
KEEP_LINE = re.compile(r"^\s*set\s+keep\s*=", re.IGNORECASE)
ENDED = re.compile(r"^restarts = (\d+)", re.M)

# Both integrators' outputs, the phases at which they are sampled, the input
# pins and the bit; the power sources of the DC benches are left out.
KEEP = ("v(bit)", "v(inp)", "v(inn)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)",
        "v(xdut.p1d)", "v(xdut.rst)")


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


def keep_states(lines):
    """The fixture lines with the DC benches' save list replaced by this bench's."""
    found = [k for k, line in enumerate(lines) if KEEP_LINE.match(line)]
    if len(found) != 1:
        raise AgreementError(f"the DC run fixture sets its save list {len(found)} times, not once")
    lines = list(lines)
    lines[found[0]] = f"set keep = ( {' '.join(KEEP)} )"
    return lines


def modulator_deck(run):
    lines = [f"agreement: whole modulator at {FULL_SCALE_INPUT} of full scale, 288 clocks",
             f".include {run['header']}",
             f".include {run['netlist']}"]
    lines += [f".include {run['root'] / level}" for level in LEVELS]
    lines += [".include sg13g2_stdcell.spice",
              f".param fs={FULL_SCALE_INPUT}",
              ".param testlevel=0"]
    fixtures = []
    for fixture in FIXTURES:
        fixtures += inline(run["root"] / fixture)
    lines += keep_states(fixtures)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_modulator(run, cost):
    """Run the deck in the bench's folder; returns its restart count."""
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
    found = ENDED.findall(text)
    if not found:
        raise AgreementError(f"the modulator run printed no restart count; see {LOG}")
    cost["transistor_newton"] = speed.iterations(text)["newton"]
    return int(found[-1])


def transistor_table(folder):
    """The joined segments of the run, which must reach its end."""
    table = post.run_table(str(folder), "bits.txt")
    time = waveform.column(table, "time")
    if time[-1] < STOP - 1e-12:
        raise AgreementError(f"the modulator run stopped at {time[-1]:.6g} s, before {STOP:.6g} s")
    return table


def transistor_density(table, high):
    """Ones density of the bit as the DC benches read it (ampwell.post)."""
    time = waveform.column(table, "time")
    count = density.SETTLE + density.WINDOW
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
        restarts = run_modulator(run, cost)
        table = transistor_table(run["folder"])
        high = post.high_level(None)
        transistors = transistor_density(table, high)
        states = residual.sample_states(table, run["vdd"], high)
        errors = residual.residuals(parameters.build_loop(values), states)
        model = model_density(values)
    except Exception as error:
        traceback.print_exc()
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"note: {bench.NOISE_LABEL}")
    bench.report(values, cost)
    print(f"restarts = {restarts}")
    print(f"transistor_newton_iterations = {cost['transistor_newton']}")
    print(f"transistor_cpu_s = {cost['transistor_cpu_s']:.1f}")
    print(f"density_transistors = {transistors:.6f}")
    print(f"density_model = {model:.6f}")
    print(f"density_delta = {abs(transistors - model):.6f}")
    residual.report(errors)
    return 0


if __name__ == "__main__":
    sys.exit(main())
