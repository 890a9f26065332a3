# =============================================================================
# waveform.py   Reading ngspice wrdata tables and sampling them
# =============================================================================

from pathlib import Path

import numpy as np

from . import restart

PERIOD = 390.625e-9


class WaveformError(ValueError):
    pass


# -----------------------------------------------------------------------------
# wrdata tables
# -----------------------------------------------------------------------------

def read_table(path, minimum_rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if len(lines) < 1 + minimum_rows:
        raise WaveformError(f"{path}: fewer than {minimum_rows} data rows")
    names = lines[0]
    if names[0] != "time":
        raise WaveformError(f"{path}: the first column is {names[0]!r}, not time")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_segments(folder, stem="seg", listing="segments.txt"):
    """The tables of a run written in segments (bench/segments.spice), joined on one time axis.

    Segment k starts at t0[k] of the whole run and its table has local time.
    Each segment's rows are kept up to the start of the next one, which
    continued from a checkpoint before the point where segment k stopped.
    A restarted segment's row at its own time 0 is left out.
    """
    try:
        segments = restart.read_segments(Path(folder) / listing)
    except restart.RestartError as error:
        raise WaveformError(str(error)) from error
    starts = [t0 for _, t0 in segments] + [np.inf]
    joined, names = None, None
    for (index, t0), end in zip(segments, starts[1:]):
        table = read_table(Path(folder) / f"{stem}{index}", minimum_rows=1)
        if names is None:
            names = list(table)
        elif list(table) != names:
            raise WaveformError(f"{stem}{index} has columns {', '.join(table)}, not {', '.join(names)}")
        time = table["time"] + t0
        keep = time < end
        # A restarted segment's first row is its operating point, where the
        # .ic lines hold every node and the sources carry no current.
        if index > 0:
            keep &= table["time"] > 0
        part = {name: (time if name == "time" else table[name])[keep] for name in names}
        joined = part if joined is None else {name: np.concatenate([joined[name], part[name]]) for name in names}
    if np.any(np.diff(joined["time"]) <= 0):
        raise WaveformError(f"{folder}: the joined segments do not run forwards in time")
    return joined


def column(table, name):
    if name not in table:
        raise WaveformError(f"no column {name!r}; there are {', '.join(table)}")
    return table[name]


# -----------------------------------------------------------------------------
# Sampling
# -----------------------------------------------------------------------------

def levels(time, values, at):
    """Values at the given times, interpolated; every time must lie inside the run."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveformError(f"sample times {at.min():.4g} s to {at.max():.4g} s leave the run ({time[0]:.4g} s to {time[-1]:.4g} s)")
    return np.interp(at, time, values)


def logic(time, values, at, high, margin=0.2):
    """Logic levels at the given times, failing on any level between the thresholds."""
    sampled = levels(time, values, at)
    low_limit, high_limit = margin * high, (1 - margin) * high
    undecided = (sampled > low_limit) & (sampled < high_limit)
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise WaveformError(f"level {sampled[first]:.3f} V at {at[first]:.4g} s is neither 0 nor 1")
    return (sampled >= high_limit).astype(int)


def after_rising_edges(count, period=PERIOD, offset=0.25):
    """Times a quarter period after rising edges 1 to count, for a clock that starts high at 0."""
    return (np.arange(1, count + 1) + offset) * period


def before_falling_edges(count, period=PERIOD, ahead=2e-9):
    """Times just before falling edges 0 to count - 1, for a clock that starts high at 0."""
    return (np.arange(count) + 0.5) * period - ahead
