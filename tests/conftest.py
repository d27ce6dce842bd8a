# =============================================================================
# conftest.py  Synthetic bench records for the measurement tests
# =============================================================================
import os
import sys
from pathlib import Path

# One BLAS thread, because the fits are tiny and the machine is shared
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

HIGH        = 3.3
EDGE        = 0.3e-9
RISE_AT     = 0.125  # p1 rising edge, in clock periods from the period start
FALL_AT     = 0.625
SETTLE      = 0.1    # held value settles this long after each edge, in periods
GUARD       = 0.02
RANDOM_STEP = 20     # random time points a clock period


# -----------------------------------------------------------------------------
# Clocked records
# -----------------------------------------------------------------------------
class Record:
    """A clock p1 on an uneven time grid, with helpers for held and stepped signals."""

    def __init__(self, fs, periods, seed=1, extra_times=()):
        self.period = 1 / fs
        self.periods = periods
        start = np.arange(periods) * self.period
        self.rise = start + RISE_AT * self.period
        self.fall = start + FALL_AT * self.period
        self.instants = self.fall - GUARD * self.period
        self.end = periods * self.period

        edge = min(EDGE, 0.01 * self.period)
        self.clock_knots = np.concatenate(
            ([0.0], self.rise - edge / 2, self.rise + edge / 2,
             self.fall - edge / 2, self.fall + edge / 2, [self.end]))
        self.clock_values = np.concatenate(
            ([0.0], np.zeros(periods), np.full(periods, HIGH),
             np.full(periods, HIGH), np.zeros(periods), [0.0]))
        order = np.argsort(self.clock_knots)
        self.clock_knots, self.clock_values = self.clock_knots[order], self.clock_values[order]

        rng = np.random.default_rng(seed)
        self.time = np.unique(np.concatenate((
            self.clock_knots,
            self.rise + SETTLE * self.period,
            self.fall + SETTLE * self.period,
            rng.uniform(0, self.end, RANDOM_STEP * periods),
            np.asarray(extra_times, dtype=float))))

    def p1(self):
        return np.interp(self.time, self.clock_knots, self.clock_values)

    def held(self, phase1, phase2):
        """Settles to phase1[n] in p1 of period n and to phase2[n] after it falls."""
        knots = np.column_stack((self.rise, self.rise + SETTLE * self.period,
                                 self.fall, self.fall + SETTLE * self.period)).ravel()
        values = np.column_stack((np.roll(phase2, 1), phase1, phase1, phase2)).ravel()
        values[0] = phase1[0]
        return np.interp(self.time, knots, values)

    def step(self, at, low, high, edge=EDGE):
        return np.interp(self.time, [at, at + edge], [low, high])


def write_dat(path, names, columns):
    """A file in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    lines = [" ".join(f"{name:<15}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" ".join(f"{value: .8e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def damped(count, f0, q, fs, amplitude=1.0, phase=0.3):
    """amplitude * r^n * cos(theta*n + phase) with the pole that has this f0 and Q."""
    theta = 2 * np.pi * f0 / fs
    log_radius = -theta / np.sqrt(4 * q * q - 1)
    n = np.arange(count)
    return amplitude * np.exp(log_radius * n) * np.cos(theta * n + phase)


@pytest.fixture
def record():
    return Record
