# =============================================================================
# restart.py   A top-level transient continued from its last checkpoint
# =============================================================================
#
# ngspice 45 retries a failed time step from the last Newton iterate of the
# failed attempt, not from the last accepted solution. The kit's MOS model
# runs through OSDI with no voltage limiting and no predictor, so an attempt
# that diverges across a fast latch flip can leave NaN in that iterate, and
# every smaller step then fails from it ("Timestep too small"). The benches
# therefore write a checkpoint (wrnodev, the accepted solution as .ic lines)
# at regular times, and after such a stop they load the same deck again with
# the checkpoint as its initial state and its sources shifted by the time
# reached (parameter t0). Nothing in the circuit or the tolerances changes.
#
# A deck with testctl in Icarus (d_cosim) cannot be continued: Icarus's run
# time cannot start a second simulation in the same ngspice process. A
# Verilator model starts afresh on each load, and a deck whose models keep
# state in files of the run folder names them with --carry: each such file
# is kept with every new checkpoint and put back for a retry from it, and
# removed for a run from the deck's own starting state.
#
# Commands, run by the deck through ngspice's shell command:
#   start   begins segments.txt with the first segment at t0 = 0
#   first   appends a retry of the first segment and writes start.sp, the
#           deck with its own starting state and no control block
#   next    appends the next segment and writes restart.sp

import argparse
import re
import shutil
import sys
from pathlib import Path

SEGMENTS = "segments.txt"
CHECKPOINT = "checkpoint.ic"
RESTART = "restart.sp"
START = "start.sp"


class RestartError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Segment list
# -----------------------------------------------------------------------------

def read_segments(path):
    """(index, t0) of every segment so far, in order."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RestartError(f"cannot read {path}: {error}") from error
    segments = []
    for number, words in enumerate(lines, start=1):
        if len(words) != 2:
            raise RestartError(f"{path}:{number}: expected 'index t0'")
        try:
            index, t0 = int(words[0]), float(words[1])
        except ValueError as error:
            raise RestartError(f"{path}:{number}: {error}") from error
        if index != len(segments):
            raise RestartError(f"{path}:{number}: segment {index} out of order")
        # a retry from the same checkpoint starts where the failed one did
        if segments and t0 < segments[-1][1]:
            raise RestartError(f"{path}:{number}: t0 {t0} goes back")
        segments.append((index, t0))
    if not segments:
        raise RestartError(f"{path}: no segments")
    return segments


# -----------------------------------------------------------------------------
# Checkpoint
# -----------------------------------------------------------------------------

RECORDED = re.compile(r"^\*\s*Recorded at simulation time:\s*(\S+)")
IC_LINE = re.compile(r"^\.ic\s+v\(([^()]+)\)\s*=\s*(\S+)\s*$")


def read_checkpoint(path):
    """Local time and node voltages of a wrnodev file; OSDI-internal nodes are left out."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RestartError(f"cannot read {path}: {error}") from error
    time, nodes = None, {}
    for number, line in enumerate(lines, start=1):
        match = RECORDED.match(line)
        if match:
            time = float(match.group(1))
            continue
        if not line.strip() or line.startswith("*"):
            continue
        match = IC_LINE.match(line)
        if not match:
            raise RestartError(f"{path}:{number}: not an .ic line: {line.strip()}")
        name, value = match.group(1), float(match.group(2))
        if value != value:
            raise RestartError(f"{path}:{number}: node {name} is NaN")
        # instance-internal nodes of the compiled models cannot be named in .ic
        if "#" in name:
            continue
        nodes[name] = value
    if time is None:
        raise RestartError(f"{path}: no recorded simulation time")
    if not nodes:
        raise RestartError(f"{path}: no node voltages")
    return time, nodes


# -----------------------------------------------------------------------------
# Restart deck
# -----------------------------------------------------------------------------

T0_PARAMETER = re.compile(r"^\.param\s+t0\s*=\s*0\s*$", re.IGNORECASE | re.MULTILINE)


def circuit_lines(deck, starting_state):
    """The deck's lines without its control blocks and .end; with or without its .ic and .nodeset lines."""
    out, in_control = [], False
    for line in deck.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
            continue
        if in_control:
            if word.startswith(".endc"):
                in_control = False
            continue
        if word == ".end":
            continue
        if not starting_state and (word.startswith(".nodeset") or word.startswith(".ic")):
            continue
        out.append(line)
    if in_control:
        raise RestartError("a .control block has no .endc")
    return out


def start_deck(deck):
    """The deck as it starts, without its control blocks, for a retry of the first segment."""
    return "\n".join(circuit_lines(deck, starting_state=True)) + "\n.end\n"


def restart_deck(deck, t0, ic_file):
    """The deck without its control blocks and starting state, shifted to t0, starting from ic_file."""
    if not T0_PARAMETER.search(deck):
        raise RestartError("the deck has no line '.param t0=0' to shift its sources by")
    text = T0_PARAMETER.sub(f".param t0={t0!r}", "\n".join(circuit_lines(deck, starting_state=False)))
    # A source corner 1 ps after the start makes the first step short, so the
    # restart does not open with the long step that failed.
    return (f"{text}\n"
            f"* restart from the checkpoint at t0 = {t0!r} s\n"
            f".include {ic_file}\n"
            f"VRESTART restart_corner 0 pwl(0 0 1p 0 2p 0)\n"
            f"RRESTART restart_corner 0 1k\n"
            f".end\n")


def format_ic(nodes):
    return "".join(f".ic v({name})={value!r}\n" for name, value in sorted(nodes.items()))


# -----------------------------------------------------------------------------
# Commands
# -----------------------------------------------------------------------------

# Icarus's d_cosim library, on any line that is not a comment
ICARUS = re.compile(r"^[^*\n][^\n]*\bivlng\b", re.IGNORECASE | re.MULTILINE)


def start(folder, carried=()):
    forget(folder, carried)
    (folder / SEGMENTS).write_text("0 0.0\n")


def reloadable_deck(folder, deck_name):
    """The run's deck, refused if it cannot be loaded a second time in one ngspice process."""
    deck = (folder / deck_name).read_text()
    if ICARUS.search(deck):
        raise RestartError("the deck runs logic in Icarus, which cannot start again in the same ngspice process")
    return deck


# -----------------------------------------------------------------------------
# Files carried with each checkpoint
# -----------------------------------------------------------------------------

def kept_name(name, index):
    return f"checkpoint{index}-{name}"


def forget(folder, carried):
    """Remove the carried files, so that the deck's models start from their own state."""
    for name in carried:
        (folder / name).unlink(missing_ok=True)


def carry(folder, carried, segments, t0, index):
    """Keep each carried file with a new checkpoint, or put back the one kept with the checkpoint retried."""
    if not carried:
        return
    if t0 > segments[-1][1]:
        source, target = None, index
    else:
        source = min(number for number, start in segments if start == t0)
        target = None
    for name in carried:
        if source is None:
            if not (folder / name).is_file():
                raise RestartError(f"the segment ending at t0 = {t0!r} s left no {name}")
            shutil.copyfile(folder / name, folder / kept_name(name, target))
        else:
            kept = folder / kept_name(name, source)
            if not kept.is_file():
                raise RestartError(f"no {kept.name} was kept with the checkpoint at t0 = {t0!r} s")
            shutil.copyfile(kept, folder / name)


def append_segment(folder, index, t0):
    with open(folder / SEGMENTS, "a") as handle:
        handle.write(f"{index} {t0!r}\n")


def first_again(folder, deck_name, carried=()):
    """Write the deck that runs the first segment again from the deck's own starting state."""
    segments = read_segments(folder / SEGMENTS)
    if any(t0 != 0 for _, t0 in segments):
        raise RestartError("the first segment cannot be run again after a later one has started")
    deck = reloadable_deck(folder, deck_name)
    forget(folder, carried)
    (folder / START).write_text(start_deck(deck))
    index = len(segments)
    append_segment(folder, index, 0.0)
    print(f"restart {index} at t0 = 0 from the deck's starting state")


def next_segment(folder, deck_name, t0, carried=()):
    """Write the deck that continues from the checkpoint, which was taken at t0."""
    segments = read_segments(folder / SEGMENTS)
    local, nodes = read_checkpoint(folder / CHECKPOINT)
    if t0 < segments[-1][1]:
        raise RestartError(f"t0 {t0} lies before the start of the last segment, {segments[-1][1]}")
    index = len(segments)
    deck = reloadable_deck(folder, deck_name)
    carry(folder, carried, segments, t0, index)
    ic_file = f"checkpoint{index}.ic"
    (folder / ic_file).write_text(format_ic(nodes))
    (folder / RESTART).write_text(restart_deck(deck, t0, ic_file))
    append_segment(folder, index, t0)
    print(f"restart {index} at t0 = {t0:.6e} s (checkpoint at {local:.6e} s of its segment) from {len(nodes)} node voltages")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ampwell.restart")
    parser.add_argument("command", choices=["start", "first", "next"])
    parser.add_argument("--folder", default=".", help="run folder (default: the current one)")
    parser.add_argument("--deck", default="run.sp", help="the deck to restart")
    parser.add_argument("--t0", type=float, help="time of the checkpoint in the whole run (next)")
    parser.add_argument("--carry", nargs="+", default=[], metavar="FILE",
                        help="files of the run folder that the deck's models read at their start and rewrite as they run")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    carried = arguments.carry
    try:
        for name in carried:
            if Path(name).name != name:
                raise RestartError(f"a carried file must lie in the run folder: {name}")
        if arguments.command == "start":
            start(folder, carried)
        elif arguments.command == "first":
            first_again(folder, arguments.deck, carried)
        else:
            if arguments.t0 is None:
                raise RestartError("next needs --t0")
            next_segment(folder, arguments.deck, arguments.t0, carried)
    except RestartError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
