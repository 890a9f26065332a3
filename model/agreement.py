# =============================================================================
# agreement.py   Model against transistors, ones density at +0.5 FS
# =============================================================================

import os
import re
import subprocess
import sys
import time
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


# The dc_pos bench runs this same deck at each corner. Where a sign-off run
# holds that bench's run at the same corner, with the same netlist and
# header, its transistor run is read instead of simulated again: one
# transistor run, as the plan has it, not two of the same deck. A dc_pos run
# still going is waited for, at most WAITS times POLL_S seconds; where there
# is none, or it is not the same deck, or it did not reach its end, the
# bench runs its own.
DC_BENCH = "dc_pos"
WAITS = 180
POLL_S = 10.0
ENDED = re.compile(r"^restarts = (\d+)", re.M)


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
    found = ENDED.findall(text)
    if not found:
        raise AgreementError(f"the modulator run printed no restart count; see {LOG}")
    counts = speed.iterations(text)
    cost["transistor_newton"] = counts["newton"]
    return int(found[-1]), text


def same_deck(folder, run):
    """Why the dc_pos run in folder is not this bench's deck, or None if it is.

    Every subcircuit of this bench's netlist must stand in the dc_pos run's
    netlist line for line (signoff adds there the standard cells that the
    deck uses, which this bench reads from the kit), every line of the
    header must stand in the dc_pos deck before its netlist, and the deck
    must set the same input."""
    deck_path = Path(folder) / "run.sp"
    cells_path = Path(folder) / "cells.spice"
    if not deck_path.is_file() or not cells_path.is_file():
        return "it has no run.sp and cells.spice"
    ours = characterise.subcircuits(Path(run["netlist"]).read_text(errors="replace"))
    theirs = characterise.subcircuits(cells_path.read_text(errors="replace"))
    if not ours:
        return "this bench's netlist holds no subcircuit"
    for name, body in ours.items():
        if theirs.get(name) != body:
            return f"its netlist's {name} differs"
    deck = deck_path.read_text(errors="replace").splitlines()
    try:
        head = deck[:deck.index(".include cells.spice")]
    except ValueError:
        return "its deck does not include cells.spice"
    for line in Path(run["header"]).read_text().splitlines():
        if line.strip() and not line.startswith("*") and line not in head:
            return f"its deck lacks the header line '{line.strip()}'"
    if f".param fs={FULL_SCALE_INPUT}" not in deck:
        return f"its deck does not set fs={FULL_SCALE_INPUT}"
    return None


def shared_run(run, cost, waits=WAITS, poll_s=POLL_S):
    """The dc_pos run of this corner in the same sign-off run, once it has
    ended: (restarts, ones density), or None with the reason printed."""
    folder = Path(run["folder"])
    dc_folder = folder.parent.parent / DC_BENCH / folder.name
    if not dc_folder.is_dir():
        print(f"note: no {DC_BENCH} run at {folder.name} beside this one, so the transistor run is this bench's own")
        return None
    reason = same_deck(dc_folder, run)
    if reason:
        print(f"note: the {DC_BENCH} run at {folder.name} is not this deck ({reason}), so the transistor run is this bench's own")
        return None
    log = dc_folder / "run.log"
    for _ in range(waits + 1):
        text = log.read_text(errors="replace") if log.is_file() else ""
        found = ENDED.findall(text)
        if found:
            break
        time.sleep(poll_s)
    else:
        print(f"note: the {DC_BENCH} run at {folder.name} had not ended after {waits} waits of {poll_s:g} s, so the transistor run is this bench's own")
        return None
    try:
        density_read = transistor_density(dc_folder)
        newton = speed.iterations(text)["newton"]
    except Exception as error:
        print(f"note: the {DC_BENCH} run at {folder.name} cannot be read ({error}), so the transistor run is this bench's own")
        return None
    cost["transistor_newton"] = newton
    print(f"note: the transistor run is the {DC_BENCH} run at {folder.name}, the same deck and netlist, read from {dc_folder}")
    return int(found[-1]), density_read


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
        shared = shared_run(run, cost)
        if shared:
            restarts, transistors = shared
        else:
            restarts, _ = run_modulator(run, cost)
            transistors = transistor_density(run["folder"])
        print(f"restarts = {restarts}")
        model = model_density(values)
    except Exception as error:
        traceback.print_exc()
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"note: {bench.NOISE_LABEL}")
    bench.report(values, cost)
    print(f"transistor_newton_iterations = {cost['transistor_newton']}")
    if "transistor_cpu_s" in cost:
        print(f"transistor_cpu_s = {cost['transistor_cpu_s']:.1f}")
    print(f"density_transistors = {transistors:.6f}")
    print(f"density_model = {model:.6f}")
    print(f"density_delta = {abs(transistors - model):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
