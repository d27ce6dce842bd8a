# =============================================================================
# ringfit.py  Step-response ring fit and supply power
# =============================================================================
from dataclasses import dataclass

import numpy as np

from purif.waveform import WaveformError, clock_edges, integrate, sample, sample_instants

MIN_SAMPLES     = 20
MAX_RESIDUAL    = 0.02  # predictor residual over the ring's own RMS
SETTLE_PERIODS  = 2
POWER_PERIODS   = 16


@dataclass
class RingFit:
    f0:     float  # Hz
    q:      float
    radius: float
    angle:  float  # rad a sample
    a1:     float
    a2:     float
    c:      float
    count:  int


# -----------------------------------------------------------------------------
# Predictor fit
# -----------------------------------------------------------------------------
def fit_ring(samples, fs):
    """Fit x[n] = a1*x[n-1] + a2*x[n-2] + c and return the pole as f0 and Q."""
    x = np.asarray(samples, dtype=float)
    if len(x) < MIN_SAMPLES:
        raise WaveformError(f"{len(x)} ring samples, expected at least {MIN_SAMPLES}")

    design = np.column_stack((x[1:-1], x[:-2], np.ones(len(x) - 2)))
    (a1, a2, c), _, rank, _ = np.linalg.lstsq(design, x[2:], rcond=None)
    if rank < 3:
        raise WaveformError("ring samples do not determine the predictor")

    # A clipped limit cycle also fits a decaying pole, but only loosely.
    residual = x[2:] - design @ np.array([a1, a2, c])
    spread = np.sqrt(np.mean((x - np.mean(x)) ** 2))
    misfit = np.sqrt(np.mean(residual ** 2)) / spread
    if misfit > MAX_RESIDUAL:
        raise WaveformError(f"ring samples are not a second-order ring "
                            f"(residual {100 * misfit:.3g}% of the ring's RMS)")

    # Roots of z^2 - a1*z - a2 are complex only when a1^2 + 4*a2 < 0.
    if a1 * a1 + 4 * a2 >= 0:
        raise WaveformError(f"ring pole is real (a1 = {a1:.6g}, a2 = {a2:.6g})")
    radius = np.sqrt(-a2)
    if radius >= 1:
        raise WaveformError(f"ring pole at r = {radius:.6g} does not decay")
    angle = np.arccos(a1 / (2 * radius))

    log_radius = np.log(radius)
    f0 = angle * fs / (2 * np.pi)
    q = np.hypot(angle, log_radius) / (-2 * log_radius)
    return RingFit(f0, q, radius, angle, a1, a2, c, len(x))


# -----------------------------------------------------------------------------
# Ring bench figures
# -----------------------------------------------------------------------------
def step_time(time, vin):
    """Start of the largest jump of vin between successive points."""
    if len(vin) < 2:
        raise WaveformError("no input step in a record of one point")
    return float(time[np.argmax(np.abs(np.diff(vin)))])


def ring_samples(time, vout, vin, p1, settle_periods=SETTLE_PERIODS):
    """Sampling instants after the step, the vout samples there, and fs."""
    instants, fs = sample_instants(time, p1)
    start = step_time(time, vin) + settle_periods / fs
    window = instants[instants >= start]
    return window, sample(time, vout, window), fs


def measure_ring(time, vout, vin, p1, settle_periods=SETTLE_PERIODS):
    _, samples, fs = ring_samples(time, vout, vin, p1, settle_periods)
    return fit_ring(samples, fs)


def supply_power(time, vdd, ivdd, p1, step, periods=POWER_PERIODS):
    """Mean vdd*ivdd over the clock periods that end at the last p1 fall before step."""
    edges, _ = clock_edges(time, p1)
    edges = edges[edges < step]
    if len(edges) < periods + 1:
        raise WaveformError(f"{len(edges)} clock edges before the step, expected {periods + 1}")
    start, stop = edges[-periods - 1], edges[-1]
    return integrate(time, vdd * ivdd, start, stop) / (stop - start)
