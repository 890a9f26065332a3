# =============================================================================
# vectors.py   Model bitstreams and codes for the logic testbench
# =============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from ampwell.density import bitstream
from model.loop import modulate

# Clock 0 is the clock in which TEST rises (or reset is released with TEST
# high), after its falling edge. The bit of clock n is captured on its
# falling edge and counted on the rising edge that starts clock n + 1. Edges 1
# and 2 clock the synchroniser, edge 3 leaves idle and edges 4 to 33 settle,
# so the bits of clocks 33 to 1056 are counted and TDONE rises with the last
# of them, on edge 1057.
FIRST = 33
COUNT = 1024
DONE = FIRST + COUNT
CLOCKS = 1120


def counted_code(bits, first=FIRST, count=COUNT):
    """C = 2 N1 - 1024 over the counted clocks of a stream."""
    bits = bitstream(bits, first + count)
    return int(2 * bits[first:first + count].sum() - count)


def stream(offset, clocks=CLOCKS):
    """The model loop's bits for a constant input, in units of full scale."""
    if not math.isfinite(offset) or abs(offset) > 1:
        raise ValueError(f"input {offset} lies outside full scale")
    return modulate(np.full(clocks, offset))


def write(path, offset, bits):
    lines = [
        f"offset {offset:.6g}",
        f"code   {counted_code(bits)}",
        f"done   {DONE}",
        f"clocks {bits.size}",
    ]
    lines += [str(int(bit)) for bit in bits]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write model bitstreams for the testctl testbench.")
    parser.add_argument("--out", required=True, help="folder for the streams and their index")
    parser.add_argument("offsets", nargs="+", type=float, help="constant inputs in units of full scale")
    arguments = parser.parse_args(argv)

    try:
        streams = [stream(offset) for offset in arguments.offsets]
    except ValueError as error:
        parser.error(str(error))

    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    names = []
    for index, (offset, bits) in enumerate(zip(arguments.offsets, streams)):
        name = folder / f"vector_{index}.txt"
        write(name, offset, bits)
        names.append(str(name))

    (folder / "vectors.txt").write_text("\n".join(names) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
