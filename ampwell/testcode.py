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


# -----------------------------------------------------------------------------
# Count uncertainty of the ideal loop
# -----------------------------------------------------------------------------

def count_error(offset, history=()):
    """Code minus 1024 times the offset, in counts, for the ideal loop.

    The loop first runs the history (inputs in units of full scale, one a
    clock), then holds the offset through testctl's settling edges and
    the count."""
    from model.loop import modulate

    lead = list(history) + [offset] * (SYNCHRONISER + IDLE + SETTLE)
    bits = modulate(np.array(lead + [offset] * COUNT))
    window = bits[len(lead):]
    return int(2 * window.sum() - COUNT) - COUNT * offset


def count_error_spread(trials, seed=1, largest_offset=0.05, largest_history=0.8):
    """Lowest and highest count error over random offsets and loop states.

    Each trial draws an offset within largest_offset of zero and a history
    of 64 to 191 clocks at a constant input within largest_history, which
    leaves the integrators in the state that a signal would."""
    if trials < 1:
        raise ValueError("at least one trial is needed")
    generator = np.random.default_rng(seed)
    errors = []
    for _ in range(trials):
        offset = generator.uniform(-largest_offset, largest_offset)
        history = [generator.uniform(-largest_history, largest_history)] * int(generator.integers(64, 192))
        errors.append(count_error(offset, history))
    return min(errors), max(errors)


if __name__ == "__main__":
    import sys

    trials = int(sys.argv[1]) if len(sys.argv) > 1 else 4000
    low, high = count_error_spread(trials)
    print(f"trials = {trials}")
    print(f"count_error_min = {low:+.2f}")
    print(f"count_error_max = {high:+.2f}")
