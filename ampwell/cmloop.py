# =============================================================================
# cmloop.py   OTA common-mode loops broken at the second-stage drains
# =============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import characterise

from . import waveform

COPIES = ("11", "12", "21", "22")
DECK_NAME = "cmloop"
TABLE = "cmstep.txt"

# Charge kicked onto both outputs of each copy: 100 fC on OTA 1, whose
# outputs carry Cf1, and 25 fC on OTA 2, so that each kick stays a small
# signal of some tens of millivolts.
KICK_A = {"1": 2e-6, "2": 0.5e-6}
KICK_START = 100e-9
KICK_WIDTH = 50e-9
STEP_STOP = 1.5e-6
SETTLE_BAND = 0.01

INSTANCE = re.compile(r"^(XO(\d\d))\s+((?:\S+\s+){7}\S+)\s+ota\s*$", re.IGNORECASE)


class LoopError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_ota(netlist, name="ota", split="ota_cmbreak"):
    """The OTA subcircuit with the drains on each output moved to ports of their own.

    Every MOS device with its drain or source on outp or outn is moved to
    drainp or drainn, which follow the subcircuit's own ports. The rest of
    the output node (sense resistors, bypass and Miller capacitors, and
    anything else on it) stays on outp and outn, so a probe between the two
    opens every loop through the second stage."""
    lines = logical_lines(netlist)
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"^\.subckt\s+{name}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise LoopError(f"no .subckt {name} in the netlist")
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"^\.ends", lines[k], re.IGNORECASE)), None)
    if end is None:
        raise LoopError(f".subckt {name} has no .ends")
    ports = lines[start].split()[2:]
    for port in ("outp", "outn"):
        if port not in ports:
            raise LoopError(f".subckt {name} has no port {port}")
    moved = {"outp": 0, "outn": 0}
    body = []
    for line in lines[start + 1:end]:
        tokens = line.split()
        if tokens and tokens[0][0] in "XxMm" and len(tokens) > 5 and "mos" in tokens[5].lower():
            for position in (1, 3):
                if tokens[position] in moved:
                    moved[tokens[position]] += 1
                    tokens[position] = "drainp" if tokens[position] == "outp" else "drainn"
            line = " ".join(tokens)
        body.append(line)
    for port, count in moved.items():
        if count == 0:
            raise LoopError(f"no MOS drain on {port} in .subckt {name}")
    if moved["outp"] != moved["outn"]:
        raise LoopError(f"{moved['outp']} drains on outp but {moved['outn']} on outn")
    return "\n".join([f".subckt {split} {' '.join(ports)} drainp drainn"] + body + [f".ends {split}"])


def circuit_part(deck):
    """The deck up to its control block, without .end."""
    lines = []
    for line in deck.splitlines():
        if re.match(r"^\.control", line, re.IGNORECASE):
            break
        if re.match(r"^\.end\s*$", line, re.IGNORECASE):
            continue
        lines.append(line)
    return lines


def probed_circuit(deck, netlist):
    """The loop bench's circuit with each OTA copy split at its drains and probed."""
    lines = circuit_part(deck)
    found = []
    probed = []
    for line in lines:
        match = INSTANCE.match(line)
        if not match:
            probed.append(line)
            continue
        name, copy, nodes = match.group(1), match.group(2), match.group(3).split()
        found.append(copy)
        outp, outn = nodes[2], nodes[3]
        kick = KICK_A[copy[0]]
        pulse = f"pulse(0 {kick:g} {KICK_START:g} 1n 1n {KICK_WIDTH:g})"
        probed += [f"{name} {' '.join(nodes)} c{copy}p c{copy}n ota_cmbreak",
                   f"VC{copy}P {outp} c{copy}p dc 0 ac 0",
                   f"VC{copy}N {outn} c{copy}n dc 0 ac 0",
                   f"IC{copy}P 0 {outp} dc 0 ac 0 {pulse}",
                   f"IC{copy}N 0 {outn} dc 0 ac 0 {pulse}"]
    if sorted(found) != sorted(COPIES):
        raise LoopError(f"OTA copies {', '.join(found) or 'none'} in the deck, not {', '.join(COPIES)}")
    return probed + [split_ota(netlist)]


# -----------------------------------------------------------------------------
# Analyses
# -----------------------------------------------------------------------------

def sampled(deck):
    """Whether the deck draws a mismatch sample (the kit's mismatch sections)."""
    return any(re.match(r"^\.lib\s.*_mismatch\s*$", line) for line in deck.splitlines())


def control(kick=True):
    injections = [f"alter @vc{c}{s}[acmag] = 0.5" for c in COPIES for s in "pn"]
    quiet = [f"alter @vc{c}{s}[acmag] = 0" for c in COPIES for s in "pn"]
    currents = [f"alter @ic{c}{s}[acmag] = 0.5" for c in COPIES for s in "pn"]
    still = [f"alter @ic{c}{s}[acmag] = 0" for c in COPIES for s in "pn"]
    lines = [".control", "set num_threads=1", "op", "", "* run 1: common-mode voltage injection"]
    lines += injections + ["ac dec 40 1k 1g", "", "* run 2: common-mode current injection"]
    lines += quiet + currents + ["ac dec 40 1k 1g", ""]
    for c in COPIES:
        lines += [f"let tv{c} = -(ac1.v(c{c}p) + ac1.v(c{c}n))/(ac1.v(o{c}p) + ac1.v(o{c}n))",
                  f"let ic{c} = ac2.i(vc{c}p) + ac2.i(vc{c}n)",
                  f"let ti{c} = ic{c}/(1 - ic{c})",
                  f"let t{c} = (tv{c}*ti{c} - 1)/(tv{c} + ti{c} + 2)",
                  f"let m{c} = db(t{c})",
                  f"let p{c} = 180 + cph(t{c})*180/pi",
                  f"let lf{c} = cph(t{c})[0]*180/pi",
                  f"let lg{c} = m{c}[0]",
                  f"meas ac fk{c} when m{c}=0 fall=1",
                  f"meas ac cm{c} find p{c} at=fk{c}",
                  f"echo \"cm_lowf_gain_db_{c} = $&lg{c}\"",
                  f"echo \"cm_lowf_phase_deg_{c} = $&lf{c}\"",
                  f"echo \"cm_margin_deg_{c} = $&cm{c}\"",
                  f"echo \"cm_crossover_hz_{c} = $&fk{c}\""]
    if kick:
        saves = " ".join(f"v(o{c}p) v(o{c}n)" for c in COPIES)
        lines += ["", "* common-mode kick"] + still
        lines += [f"save {saves}", f"tran 1n {STEP_STOP:g} 0 2n",
                  "set wr_singlescale", "set wr_vecnames", f"wrdata {TABLE} {saves}"]
    return lines + ["rusage all", ".endc", ".end"]


def environment_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LoopError("no run folder: set --folder or SIGNOFF_DIR")
    folder = Path(folder)
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise LoopError(f"no {name} in {folder}")
    return folder


def simulate(folder):
    """Run the probed circuit in the run folder; its echoed figures."""
    deck = (folder / "run.sp").read_text(errors="replace")
    netlist = (folder / "cells.spice").read_text(errors="replace")
    text = "\n".join([f"{deck.splitlines()[0]}: common-mode loops broken at the second-stage drains"]
                     + probed_circuit(deck, netlist)[1:] + control(not sampled(deck))) + "\n"
    characterise.prepare(folder)
    return characterise.ngspice(folder, DECK_NAME, text, {})


# -----------------------------------------------------------------------------
# Margins and the common-mode kick
# -----------------------------------------------------------------------------

def margin(values, copy):
    """Phase margin of one copy's common-mode loop, or an error where it has none.

    The loop must be negative with a gain above one at low frequency, so
    that its first crossover is a Nyquist margin read straight from the
    unwrapped phase."""
    names = [f"cm_lowf_gain_db_{copy}", f"cm_lowf_phase_deg_{copy}", f"cm_margin_deg_{copy}"]
    missing = [name for name in names if name not in values]
    if missing:
        raise LoopError(f"copy {copy}: no {', '.join(missing)}")
    if values[names[0]] <= 0:
        raise LoopError(f"copy {copy}: common-mode loop gain {values[names[0]]:.1f} dB at low frequency, no crossover")
    if abs(values[names[1]]) >= 90:
        raise LoopError(f"copy {copy}: common-mode loop phase {values[names[1]]:.0f} deg at low frequency, not a negative loop")
    return values[names[2]]


def kick_response(time, level, start=KICK_START, band=SETTLE_BAND):
    """Settling time to within band of the peak excursion, and the overshoot.

    The excursion is taken from the level just before the kick. Settling is
    counted from the start of the kick to the last instant outside the
    band; the overshoot is the largest excursion of the other sign, as a
    share of the peak."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    if time.size < 3 or time.size != level.size or not np.all(np.isfinite(level)):
        raise LoopError("kick response: too few or unreadable points")
    before = time < start
    if not before.any() or time[-1] <= start:
        raise LoopError("kick response: the run does not cover the kick")
    rest = level[before][-1]
    excursion = level - rest
    after = ~before
    peak_index = np.argmax(np.abs(excursion) * after)
    peak = excursion[peak_index]
    if peak == 0:
        raise LoopError("kick response: no excursion")
    outside = after & (np.abs(excursion) > band * abs(peak))
    last = np.nonzero(outside)[0]
    if last[-1] == time.size - 1:
        raise LoopError("kick response: not settled by the end of the run")
    settle = time[last[-1] + 1] - start
    later = excursion[peak_index:] * np.sign(peak)
    overshoot = max(0.0, -later.min()) / abs(peak)
    return settle, overshoot


def report(folder):
    """Margins of every copy, and the kick's settling at the nominal corners.

    A mismatch sample runs the margins alone: the kick is a view of the
    corner, and no row holds it."""
    kick = not sampled((folder / "run.sp").read_text(errors="replace"))
    values = simulate(folder)
    if kick:
        table = waveform.read_table(folder / TABLE)
        time = waveform.column(table, "time")
    lines = []
    for otas in ("1", "2"):
        margins, settles, overshoots = [], [], []
        for phase in ("1", "2"):
            copy = otas + phase
            pm = margin(values, copy)
            margins.append(pm)
            lines += [f"cm{otas}_phase{phase}_deg = {pm:.2f}",
                      f"cm{otas}_crossover{phase}_mhz = {values[f'cm_crossover_hz_{copy}'] / 1e6:.3f}"]
            if kick:
                level = (waveform.column(table, f"v(o{copy}p)") + waveform.column(table, f"v(o{copy}n)")) / 2
                settle, overshoot = kick_response(time, level)
                settles.append(settle)
                overshoots.append(overshoot)
                lines += [f"cmstep{otas}_phase{phase}_settle_ns = {settle * 1e9:.1f}",
                          f"cmstep{otas}_phase{phase}_overshoot_pct = {100 * overshoot:.1f}"]
        lines.append(f"cm{otas}_pm_deg = {min(margins):.2f}")
        if kick:
            lines += [f"cmstep{otas}_settle_ns = {max(settles) * 1e9:.1f}",
                      f"cmstep{otas}_overshoot_pct = {100 * max(overshoots):.1f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="OTA common-mode loops broken at the second-stage drains")
    parser.add_argument("--folder", help="the ota_loop run folder (default: SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        lines = report(environment_folder(arguments.folder))
    except (LoopError, characterise.CharacterisationError, waveform.WaveformError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
