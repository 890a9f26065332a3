# =============================================================================
# topcheck.py   The top-level rows from the runs that signoff voids
# =============================================================================
#
# signoff voids a run whose ngspice log holds "Timestep too small", also when
# the deck went on from its last checkpoint and reached its end
# (bench/segments.spice). For the rows of the segmented top-level decks this
# check reads each of signoff's run folders after `signoff run`, joins the
# segments with the benches' own post command, and holds the figure to the
# row's limit. It simulates nothing. A run folder that is missing, a run that
# did not reach its end (for the test mode, TDONE and the last shifted bit)
# or a figure past its limit fails the check, unless signoff/pending lists
# that case under the key topcheck.ROW.CORNER with its figure and reason; a
# listed case that is met fails, so that the list stays true.

import argparse
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

BENCHES = ("dc_neg", "dc_zero", "dc_pos", "startup", "testmode")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"error: cannot read {path}: {error}")


def rows_and_posts(config_path, benches=BENCHES):
    """Rows on the segmented benches, each with its corners, and each bench's post command."""
    config = load(config_path)
    specs, corners = [], []
    for included in [config.get("include")] if isinstance(config.get("include"), str) else config.get("include", []):
        limits = load(Path(config_path).parent.parent / included)
        specs += limits.get("spec", [])
        corners += limits.get("corner", [])
    specs += config.get("spec", [])
    corners += config.get("corner", [])
    # the logic level that signoff hands a post command as SIGNOFF_VDDD
    levels = {corner["name"]: corner.get("params", {}).get("vddd") for corner in corners}
    corners = [corner["name"] for corner in corners]
    posts = {bench["name"]: bench.get("post") for bench in config.get("bench", [])}
    rows = []
    for spec in specs:
        bench, _, name = spec["figure"].partition(".")
        if bench in benches:
            rows.append((spec["name"], bench, name, spec.get("max"), spec.get("min"), spec.get("corners", corners)))
    if not rows:
        raise SystemExit(f"error: {config_path} has no row on {', '.join(benches)}")
    return rows, posts, levels


def figures(post, folder, level):
    """Run a bench's post command on one run folder at a logic level; its printed figures."""
    if not post:
        raise ValueError("the bench has no post command")
    command = shlex.split(post)
    if "ampwell.post" not in command:
        raise ValueError(f"the post command is not ampwell.post: {post}")
    # --folder is an option of ampwell.post itself, before its subcommand
    at = command.index("ampwell.post") + 1
    command[at:at] = ["--folder", str(folder)]
    if level is None:
        raise ValueError("the corner sets no vddd")
    done = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, SIGNOFF_VDDD=str(level)))
    if done.returncode != 0:
        raise ValueError((done.stderr.strip() or done.stdout.strip() or f"exit code {done.returncode}").splitlines()[-1])
    values = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


LISTED = re.compile(r"^topcheck\.(\w+)\.(\w+)\s+\S", re.M)


def listed_cases(pending):
    """The (row, corner) cases that signoff/pending lists as known misses."""
    try:
        return set(LISTED.findall(Path(pending).read_text()))
    except OSError as error:
        raise SystemExit(f"error: cannot read {pending}: {error}")


def restarts(folder):
    found = re.findall(r"^restarts = (\d+)", (Path(folder) / "run.log").read_text(errors="replace"), re.M)
    return int(found[-1]) if found else None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ampwell.topcheck")
    parser.add_argument("--config", default="signoff/ampwell.toml")
    parser.add_argument("--runs", default="build/signoff/ampwell", help="signoff's output folder of that configuration")
    parser.add_argument("--pending", default="signoff/pending", help="the pending list with the known misses")
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="hold only this bench's rows (repeatable; default: every segmented bench)")
    arguments = parser.parse_args(argv)
    benches = tuple(arguments.bench) if arguments.bench else BENCHES
    rows, posts, levels = rows_and_posts(arguments.config, benches)
    listed = listed_cases(arguments.pending)
    if arguments.bench:
        # the cases of the rows left out are judged by a whole run
        listed = {case for case in listed if case[0] in {row[0] for row in rows}}
    failures, misses = 0, 0
    print(f"{'row':<14} {'corner':<8} {'figure':>12} {'limit':>10} {'restarts':>8}  verdict")
    for name, bench, figure, high, low, corners in rows:
        for corner in corners:
            folder = Path(arguments.runs) / "spec" / bench / corner
            limit = f"<= {high:g}" if high is not None else f">= {low:g}"
            try:
                if not (folder / "run.log").is_file():
                    raise ValueError(f"no run in {folder}")
                value = figures(posts.get(bench), folder, levels.get(corner)).get(figure)
                if value is None:
                    raise ValueError(f"the post printed no {figure}")
            except (ValueError, OSError) as error:
                if (name, corner) in listed:
                    misses += 1
                    print(f"{name:<14} {corner:<8} {'-':>12} {limit:>10} {'-':>8}  listed miss: {error}")
                else:
                    failures += 1
                    print(f"{name:<14} {corner:<8} {'-':>12} {limit:>10} {'-':>8}  FAIL: {error}")
                continue
            met = (high is None or value <= high) and (low is None or value >= low)
            count = restarts(folder)
            count = count if count is not None else "-"
            if (name, corner) in listed:
                if met:
                    failures += 1
                    verdict = "FAIL: met, but listed as a miss in the pending list"
                else:
                    misses += 1
                    verdict = "listed miss"
            else:
                failures += not met
                verdict = "met" if met else "MISSED"
            print(f"{name:<14} {corner:<8} {value:>12.6g} {limit:>10} {count:>8}  {verdict}")
    unused = listed - {(name, corner) for name, _, _, _, _, corners in rows for corner in corners}
    for name, corner in sorted(unused):
        failures += 1
        print(f"FAIL: the pending list names topcheck.{name}.{corner}, which is no case of this check")
    if failures:
        print(f"topcheck: {failures} failed, {misses} listed misses")
    else:
        print(f"topcheck: every case met but {misses} listed misses" if misses else "topcheck: every case met")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
