# =============================================================================
# speed.py   CPU time per clock of a top-level run
# =============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(folder, ngspice="ngspice"):
    """Rerun a signoff run folder's deck in ngspice alone; return its CPU seconds and its log."""
    folder = Path(folder).resolve()
    deck = folder / "run.sp"
    if not deck.is_file():
        raise FileNotFoundError(f"{deck} is missing; run the bench with signoff sim first")
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder.parents[2] / "spice"))
    before = child_cpu_seconds()
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    spent = child_cpu_seconds() - before
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode} on {deck}")
    return spent, result.stdout


def iterations(log):
    """Newton iterations, accepted and rejected time points, summed over every transient of the log.

    A deck that runs as a chain of segments (bench/segments.spice) prints
    its counts after each segment, and a segment that stopped counts too.
    """
    found = {}
    for name, pattern in (("newton", r"Transient iterations = (\d+)"),
                          ("accepted", r"Accepted timepoints = (\d+)"),
                          ("rejected", r"Rejected timepoints = (\d+)")):
        values = [int(value) for value in re.findall(pattern, log)]
        if not values:
            raise RuntimeError(f"the log has no line matching {pattern!r}; the deck must run 'rusage all'")
        found[name] = values
    if len({len(values) for values in found.values()}) != 1:
        raise RuntimeError("the log's rusage lines do not come in whole sets")
    return {name: sum(values) for name, values in found.items()}


def per_clock(seconds, clocks):
    if clocks <= 0:
        raise ValueError("the run must have at least one clock")
    if seconds <= 0:
        raise ValueError("no CPU time was measured")
    return seconds / clocks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ampwell.speed")
    parser.add_argument("folder", help="a signoff run folder holding run.sp")
    parser.add_argument("--clocks", type=int, required=True)
    parser.add_argument("--ngspice", default="ngspice")
    arguments = parser.parse_args(argv)
    try:
        seconds, log = run_deck(arguments.folder, arguments.ngspice)
        counts = iterations(log)
        print(f"cpu_s = {seconds:.2f}")
        print(f"cpu_s_per_clock = {per_clock(seconds, arguments.clocks):.3f}")
        print(f"newton_per_clock = {per_clock(counts['newton'], arguments.clocks):.1f}")
        print(f"accepted_points = {counts['accepted']}")
        print(f"rejected_points = {counts['rejected']}")
    except (OSError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
