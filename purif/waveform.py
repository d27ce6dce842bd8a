# =============================================================================
# waveform.py  ngspice wrdata reading, crossings and clock sampling
# =============================================================================
import math
import os
import sys
from pathlib import Path

import numpy as np

GUARD      = 0.02  # sampling instant before the p1 falling edge, in clock periods
MIN_ROWS   = 4
MIN_EDGES  = 3


class WaveformError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def _number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise WaveformError(f"{where}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise WaveformError(f"{where}: '{token}' is not finite")
    return value


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_columns(path, count, min_rows=MIN_ROWS):
    """Rows of a wrdata file with a header of vector names, as an array (rows, count)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty")

    number, header = lines[0]
    if len(header) != count:
        raise WaveformError(f"{path}:{number}: header has {len(header)} names, expected {count}")
    if any(_is_number(name) for name in header):
        raise WaveformError(f"{path}:{number}: header line of vector names missing")

    rows = []
    for number, tokens in lines[1:]:
        where = f"{path}:{number}"
        if len(tokens) != count:
            raise WaveformError(f"{where}: {len(tokens)} values, expected {count}")
        rows.append([_number(token, where) for token in tokens])
    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} rows, expected at least {min_rows}")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time goes backwards")
    return data


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------
def midlevel(values):
    return 0.5 * (np.min(values) + np.max(values))


def crossings(time, values, direction, level=None):
    """Times at which values cross level (default the middle of its swing)."""
    if level is None:
        level = midlevel(values)
    below = values < level
    if direction == "rising":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    elif direction == "falling":
        index = np.flatnonzero(~below[:-1] & below[1:])
    else:
        raise ValueError(f"direction must be rising or falling, not {direction}")

    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# -----------------------------------------------------------------------------
# Clock sampling
# -----------------------------------------------------------------------------
def clock_edges(time, clock, min_edges=MIN_EDGES):
    """Falling edges of the clock and the median period between them."""
    edges = crossings(time, clock, "falling")
    if len(edges) < min_edges:
        raise WaveformError(f"{len(edges)} falling clock edges, expected at least {min_edges}")
    period = float(np.median(np.diff(edges)))
    if not period > 0:
        raise WaveformError("clock period is not positive")
    return edges, period


def sample_instants(time, clock, guard=GUARD):
    """One instant a clock period, just before each falling edge, and fs."""
    edges, period = clock_edges(time, clock)
    instants = edges - guard * period
    return instants[instants >= time[0]], 1.0 / period


def sample(time, values, instants):
    if len(instants) and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise WaveformError("sampling instant outside the record")
    return np.interp(instants, time, values)


def integrate(time, values, start, stop):
    """Trapezoid integral from start to stop, interpolating at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError("integration window outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    heights = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * (heights[1:] + heights[:-1]) / 2))


# -----------------------------------------------------------------------------
# Post-script support
# -----------------------------------------------------------------------------
def record(name):
    """Path of a data file in the signoff run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def report(program, measure):
    """Print the figures that measure() returns, or the reason it failed; return the exit code."""
    try:
        with np.errstate(all="ignore"):
            figures = measure()
        broken = [name for name, value in figures.items() if not math.isfinite(value)]
        if broken:
            raise WaveformError(f"not finite: {', '.join(broken)}")
    except (OSError, ValueError, ArithmeticError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
