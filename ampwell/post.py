# =============================================================================
# post.py   Figures from the modulator benches' waveform tables
# =============================================================================

import argparse
import os
import sys
from pathlib import Path

from . import density, testcode, waveform


def high_level(given):
    if given is not None:
        return given
    value = os.environ.get("SIGNOFF_VDDD")
    if value is None:
        raise waveform.WaveformError("no logic level: set --high or SIGNOFF_VDDD")
    return float(value)


def table_path(folder, name):
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise waveform.WaveformError("no run folder: set --folder or SIGNOFF_DIR")
    return Path(folder) / name


# -----------------------------------------------------------------------------
# Ones density
# -----------------------------------------------------------------------------

def ones(arguments):
    table = waveform.read_table(table_path(arguments.folder, arguments.table))
    time = waveform.column(table, "time")
    at = waveform.after_rising_edges(density.SETTLE + density.WINDOW)
    bits = waveform.logic(time, waveform.column(table, "v(dout)"), at, high_level(arguments.high))
    value = density.ones_density(bits)
    print(f"ones_density = {value:.6f}")
    print(f"ones_error = {abs(value - density.ideal_density(arguments.full_scale)):.6f}")


# -----------------------------------------------------------------------------
# Test-mode code
# -----------------------------------------------------------------------------

def testmode(arguments):
    table = waveform.read_table(table_path(arguments.folder, arguments.table))
    time = waveform.column(table, "time")
    high = high_level(arguments.high)
    count = int((time[-1] / waveform.PERIOD) - 0.25)
    at = waveform.after_rising_edges(count)
    sampled = {name: waveform.logic(time, waveform.column(table, f"v({name})"), at, high) for name in ("dout", "sdo", "tdone")}
    code, first = testcode.decode(sampled["sdo"], sampled["tdone"])
    total = testcode.counted(sampled["dout"], first)
    print(f"code_lsb = {code}")
    print(f"counted_lsb = {total}")
    print(f"code_error_lsb = {abs(code - total)}")
    print(f"abs_code_lsb = {abs(code)}")
    print(f"tdone_edge = {first + 1}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ampwell.post")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--high", type=float, help="logic high level in volts (default: $SIGNOFF_VDDD)")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("ones", help="ones density error of a DC run")
    one.add_argument("--full-scale", type=float, required=True, help="DC input in units of full scale")
    one.add_argument("--table", default="bits.txt")
    one.set_defaults(run=ones)
    test = commands.add_parser("testmode", help="shifted-out code against the counted bits")
    test.add_argument("--table", default="test.txt")
    test.set_defaults(run=testmode)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (waveform.WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
