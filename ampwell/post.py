# =============================================================================
# post.py   Figures from the modulator benches' waveform tables
# =============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import density, settle, testcode, waveform


def given_or_environment(given, option, variable, what):
    """A command-line value, else the one that signoff sets in the environment."""
    if given is not None:
        return given
    value = os.environ.get(variable)
    if value is None:
        raise waveform.WaveformError(f"no {what}: set {option} or {variable}")
    return float(value)


def high_level(given):
    return given_or_environment(given, "--high", "SIGNOFF_VDDD", "logic level")


def table_path(folder, name):
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise waveform.WaveformError("no run folder: set --folder or SIGNOFF_DIR")
    return Path(folder) / name


# -----------------------------------------------------------------------------
# Ones density
# -----------------------------------------------------------------------------

def full_scale(given):
    return given_or_environment(given, "--full-scale", "SIGNOFF_FS", "DC input")


SOURCES = ("vdd", "vddd", "vcm", "vrefp", "vrefn", "inp", "inn", "clk", "test")
POWER_FROM, POWER_TO = 32 * waveform.PERIOD, 288 * waveform.PERIOD


def run_table(folder, name):
    """The run's table: joined from its segments where the deck wrote them."""
    listing = table_path(folder, "segments.txt")
    if listing.exists():
        return waveform.read_segments(listing.parent)
    return waveform.read_table(table_path(folder, name))


def supplied_power(table, start=POWER_FROM, end=POWER_TO):
    """Power delivered by every source, averaged over start to end (whole cycles)."""
    time = waveform.column(table, "time")
    if time[0] > start or time[-1] < end:
        raise waveform.WaveformError(f"the run covers {time[0]:.4g} s to {time[-1]:.4g} s, not {start:.4g} s to {end:.4g} s")
    power = np.zeros_like(time)
    for name in SOURCES:
        level = waveform.column(table, f"v({name}_s)" if name not in ("vdd", "vddd") else f"v({name})")
        current = waveform.column(table, f"i(v{name})")
        power -= level * current
    inside = (time > start) & (time < end)
    grid = np.concatenate([[start], time[inside], [end]])
    values = np.interp(grid, time, power)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (end - start))


def bit_and_dout(table, high):
    """The bit just before falling edges 0 to 287, and DOUT after rising edges 1 to 288."""
    time = waveform.column(table, "time")
    count = density.SETTLE + density.WINDOW
    bits = waveform.logic(time, waveform.column(table, "v(bit)"), waveform.before_falling_edges(count), high)
    shown = waveform.logic(time, waveform.column(table, "v(dout)"), waveform.after_rising_edges(count), high)
    return bits, shown


def ones(arguments):
    """Ones density of the decisions as the capture flip-flop samples them.

    testctl captures the bit on the falling CLK edge and moves it to DOUT on
    the next rising edge. The bit is read just before falling edges 0 to 287,
    which DOUT shows after rising edges 1 to 288, except the first: reset is
    released 1.25 periods into the run, after falling edge 0. The deck's
    flip-flops can flip with no clock edge in the simulation (failure note
    on false flip-flop flips), so DOUT is only compared with the bit, clock
    by clock.
    """
    table = run_table(arguments.folder, arguments.table)
    bits, shown = bit_and_dout(table, high_level(arguments.high))
    value = density.ones_density(bits)
    print(f"ones_density = {value:.6f}")
    print(f"ones_error = {abs(value - density.ideal_density(full_scale(arguments.full_scale))):.6f}")
    print(f"dout_mismatches = {int(np.sum(bits[1:] != shown[1:]))}")
    if arguments.power:
        print(f"power_uw = {supplied_power(table) * 1e6:.3f}")


def held(arguments):
    """DOUT, the bit and the set-reset latch, each held to the quantiser's decision.

    The quantiser decides while CLK is high and its winning output is high
    at the end of that window, just before the falling edge, where the
    capture flip-flop samples the bit. The latch's D must then agree with
    the sign of setp - setn, the bit with D, and DOUT, one rising edge
    later, with the bit. A decision under half the supply at that time is
    counted as undecided. The ones error is read at DOUT.
    """
    table = run_table(arguments.folder, arguments.table)
    bits, shown = bit_and_dout(table, high_level(arguments.high))
    time = waveform.column(table, "time")
    before = waveform.before_falling_edges(density.SETTLE + density.WINDOW)
    supply = waveform.levels(time, waveform.column(table, "v(vdd)"), before)
    decided = waveform.levels(time, waveform.column(table, "v(xdut.setp)") - waveform.column(table, "v(xdut.setn)"), before)
    latch = (waveform.levels(time, waveform.column(table, "v(xdut.d)"), before) > supply / 2).astype(int)
    print(f"undecided = {int(np.sum(np.abs(decided) < supply / 2))}")
    print(f"latch_mismatches = {int(np.sum(latch != (decided > 0)))}")
    print(f"bit_mismatches = {int(np.sum(bits != latch))}")
    print(f"dout_mismatches = {int(np.sum(bits[1:] != shown[1:]))}")
    error = abs(density.ones_density(shown) - density.ideal_density(full_scale(arguments.full_scale)))
    print(f"dout_ones_error = {error:.6f}")


# -----------------------------------------------------------------------------
# Test-mode code
# -----------------------------------------------------------------------------

def testmode(arguments):
    table = run_table(arguments.folder, arguments.table)
    time = waveform.column(table, "time")
    high = high_level(arguments.high)
    count = int((time[-1] / waveform.PERIOD) - 0.25)
    at = waveform.after_rising_edges(count)
    sampled = {name: waveform.logic(time, waveform.column(table, f"v({name})"), at, high) for name in ("dout", "sdo", "tdone")}
    # a run that stopped before TDONE or the last shifted bit fails here
    try:
        code, first = testcode.decode(sampled["sdo"], sampled["tdone"])
    except ValueError as error:
        raise waveform.WaveformError(f"the run ends {time[-1] * 1e6:.3f} us in, after rising edge {count}: {error}") from error
    total = testcode.counted(sampled["dout"], first)
    print(f"code_lsb = {code}")
    print(f"counted_lsb = {total}")
    print(f"code_error_lsb = {abs(code - total)}")
    print(f"abs_code_lsb = {abs(code)}")
    print(f"tdone_edge = {first + 1}")
    print(f"tdone_edge_error = {abs(first + 1 - testcode.done_edge(arguments.reset_edge))}")


# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------

def common_modes(table):
    """Both integrators' output common modes against VCM, from the node voltages."""
    vcm = waveform.column(table, "v(vcm)")
    return {
        "cm1": (waveform.column(table, "v(xdut.x1p)") + waveform.column(table, "v(xdut.x1n)")) / 2 - vcm,
        "cm2": (waveform.column(table, "v(xdut.x2p)") + waveform.column(table, "v(xdut.x2n)")) / 2 - vcm,
    }


def startup(arguments):
    table = run_table(arguments.folder, arguments.table)
    time = waveform.column(table, "time")
    modes = common_modes(table)
    count = int(time[-1] / waveform.PERIOD - arguments.phase)
    at = waveform.after_rising_edges(count, offset=arguments.phase)
    worst = np.max([np.abs(waveform.levels(time, modes[name], at)) for name in ("cm1", "cm2")], axis=0)
    value, settled = settle.settle_time(at, worst, arguments.band, arguments.ramp)
    if not settled:
        print(f"note: still outside +/-{arguments.band * 1e3:.0f} mV at the end of the run", file=sys.stderr)
    print(f"settle_us = {value * 1e6:.3f}")
    print(f"final_cm_mv = {worst[-1] * 1e3:.2f}")


# -----------------------------------------------------------------------------
# Long runs
# -----------------------------------------------------------------------------

def reach(arguments):
    """Clocks reached, and DOUT's ones density after the settling clocks."""
    table = run_table(arguments.folder, arguments.table)
    time = waveform.column(table, "time")
    if time[-1] < arguments.end:
        raise waveform.WaveformError(f"the run stopped at {time[-1]:.6g} s, before {arguments.end:.6g} s")
    clocks = int(time[-1] / waveform.PERIOD)
    at = waveform.after_rising_edges(clocks - 1)[density.SETTLE:]
    shown = waveform.logic(time, waveform.column(table, "v(dout)"), at, high_level(arguments.high))
    print(f"clocks = {clocks}")
    print(f"dout_density = {np.mean(shown):.6f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ampwell.post")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--high", type=float, help="logic high level in volts (default: $SIGNOFF_VDDD)")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("ones", help="ones density error of a DC run")
    one.add_argument("--full-scale", type=float, help="DC input in units of full scale (default: $SIGNOFF_FS)")
    one.add_argument("--table", default="bits.txt")
    one.add_argument("--power", action="store_true", help="also the power from every source over the 256 weighted clocks")
    one.set_defaults(run=ones)
    hold = commands.add_parser("held", help="DOUT, the bit and the set-reset latch against the quantiser's decision")
    hold.add_argument("--full-scale", type=float, help="DC input in units of full scale (default: $SIGNOFF_FS)")
    hold.add_argument("--table", default="bits.txt")
    hold.set_defaults(run=held)
    test = commands.add_parser("testmode", help="shifted-out code against the counted bits")
    test.add_argument("--table", default="test.txt")
    test.add_argument("--reset-edge", type=int, default=2, help="first rising CLK edge with RST_N high")
    test.set_defaults(run=testmode)
    start = commands.add_parser("startup", help="settling of the output common modes after the supply ramp")
    start.add_argument("--table", default="cm.txt")
    start.add_argument("--ramp", type=float, default=1e-6, help="end of the supply ramp in seconds")
    start.add_argument("--band", type=float, default=0.03, help="allowed common-mode error in volts")
    start.add_argument("--phase", type=float, default=0.45, help="sample point after each rising edge, in periods")
    start.set_defaults(run=startup)
    far = commands.add_parser("reach", help="clocks reached by a long run that must reach its end")
    far.add_argument("--table", default="bits.txt")
    far.add_argument("--end", type=float, required=True, help="end of the run in seconds")
    far.set_defaults(run=reach)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (waveform.WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
