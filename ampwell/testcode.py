# =============================================================================
# testcode.py   Test-mode code decoding against the counted bits
# =============================================================================

import numpy as np

COUNT = 1024
BITS = 12

# testctl's sequence in rising CLK edges: two synchroniser edges, one idle
# edge, 30 settling edges, then the count, whose last edge raises TDONE
SYNCHRONISER = 2
IDLE = 1
SETTLE = 30


def decode(sdo, tdone):
    """The two's-complement code shifted out MSB first while TDONE is high."""
    sdo, tdone = np.asarray(sdo), np.asarray(tdone)
    if sdo.shape != tdone.shape:
        raise ValueError("SDO and TDONE have different lengths")
    high = np.flatnonzero(tdone)
    if high.size == 0:
        raise ValueError("TDONE never rose")
    first = int(high[0])
    if high.size != BITS or high[-1] != first + BITS - 1:
        raise ValueError(f"TDONE was high for {high.size} samples, not one run of {BITS}")
    value = 0
    for bit in sdo[first:first + BITS]:
        value = value << 1 | int(bit)
    if value >= 1 << (BITS - 1):
        value -= 1 << BITS
    return value, first


def counted(dout, first_done):
    """Up/down count of the DOUT samples that the counter saw: the COUNT samples ending at TDONE's first."""
    dout = np.asarray(dout)
    start = first_done - COUNT + 1
    if start < 0:
        raise ValueError(f"TDONE rose at sample {first_done}, before {COUNT} bits were counted")
    window = dout[start:first_done + 1]
    return int(2 * window.sum() - COUNT)


def done_edge(reset_edge):
    """The rising edge on which TDONE rises, for TEST high and reset released before reset_edge."""
    return reset_edge + SYNCHRONISER + IDLE + SETTLE + COUNT - 1
