# =============================================================================
# ringfit.py  Step-response ring fit and supply power
# =============================================================================
from dataclasses import dataclass

import numpy as np

from purif.waveform import WaveformError, clock_edges, integrate, sample, sample_instants

MIN_SAMPLES     = 20
MAX_RESIDUAL    = 0.02  # fit residual over the ring's RMS at the window start
SETTLE_PERIODS  = 2
POWER_PERIODS   = 8   # two whole cycles of a ring at a quarter of the clock

# Pole search and refinement
ANGLE_STEPS     = 90
LOG_RADII       = (-0.4, -0.2, -0.1, -0.06, -0.04, -0.025, -0.015, -0.008, -0.003, 0.0, 0.005)
LOG_RADIUS_SPAN = (-3.0, 0.2)
ITERATIONS      = 50
DIFFERENCE      = 1e-6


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
# Damped sinusoid beside fixed columns
# -----------------------------------------------------------------------------
def ring_columns(index, pole):
    """r^n*cos(theta*n) and r^n*sin(theta*n) for pole = (ln r, theta)."""
    log_radius, angle = pole
    envelope = np.exp(log_radius * index)
    return np.column_stack((envelope * np.cos(angle * index), envelope * np.sin(angle * index)))


def project(fixed, index, x, pole):
    """Least-squares amplitudes of the fixed columns and the ring, and the residual."""
    design = np.column_stack((fixed, ring_columns(index, pole)))
    coefficients = np.linalg.lstsq(design, x, rcond=None)[0]
    return coefficients, x - design @ coefficients


def _cost(fixed, index, x, pole):
    residual = project(fixed, index, x, pole)[1]
    return float(residual @ residual)


def _clip(pole):
    return np.array([np.clip(pole[0], *LOG_RADIUS_SPAN), np.clip(pole[1], 1e-6, np.pi - 1e-6)])


def search_pole(fixed, index, x):
    """Pole of least residual on a grid of angle and log radius."""
    best_cost, best_pole = np.inf, None
    for angle in np.linspace(0, np.pi, ANGLE_STEPS + 1)[1:-1]:
        for log_radius in LOG_RADII:
            pole = np.array([log_radius, angle])
            cost = _cost(fixed, index, x, pole)
            if cost < best_cost:
                best_cost, best_pole = cost, pole
    return best_pole


def refine_pole(fixed, index, x, pole):
    """Levenberg-Marquardt on the pole with the amplitudes projected out (variable projection)."""
    pole = _clip(np.asarray(pole, dtype=float))
    cost = _cost(fixed, index, x, pole)
    damping = 1e-3
    for _ in range(ITERATIONS):
        residual = project(fixed, index, x, pole)[1]
        jacobian = np.empty((len(x), 2))
        for column in range(2):
            step = np.zeros(2)
            step[column] = DIFFERENCE
            plus = project(fixed, index, x, pole + step)[1]
            minus = project(fixed, index, x, pole - step)[1]
            jacobian[:, column] = (plus - minus) / (2 * DIFFERENCE)

        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        improved = converged = False
        while damping < 1e8:
            scaled = normal + damping * np.diag(np.diag(normal) + 1e-300)
            try:
                change = -np.linalg.solve(scaled, gradient)
            except np.linalg.LinAlgError:
                break
            trial = _clip(pole + change)
            trial_cost = _cost(fixed, index, x, trial)
            if trial_cost < cost:
                improved = True
                converged = cost - trial_cost <= 1e-14 * cost or np.all(np.abs(change) < 1e-12)
                pole, cost = trial, trial_cost
                damping = max(damping / 10, 1e-9)
                break
            damping *= 10
        if not improved or converged:
            break

    coefficients, residual = project(fixed, index, x, pole)
    return pole, coefficients, residual


# -----------------------------------------------------------------------------
# Ring fit
# -----------------------------------------------------------------------------
def fit_ring(samples, fs):
    """Damped sinusoid and a constant, started from x[n] = a1*x[n-1] + a2*x[n-2] + c."""
    x = np.asarray(samples, dtype=float)
    if len(x) < MIN_SAMPLES:
        raise WaveformError(f"{len(x)} ring samples, expected at least {MIN_SAMPLES}")

    design = np.column_stack((x[1:-1], x[:-2], np.ones(len(x) - 2)))
    (a1, a2, _), _, rank, _ = np.linalg.lstsq(design, x[2:], rcond=None)
    if rank < 3:
        raise WaveformError("ring samples do not determine the predictor")

    # Roots of z^2 - a1*z - a2 are complex only when a1^2 + 4*a2 < 0.
    if a1 * a1 + 4 * a2 >= 0:
        raise WaveformError(f"ring pole is real (a1 = {a1:.6g}, a2 = {a2:.6g})")

    # The predictor alone is biased by sample noise, so the pole is refined by
    # fitting the samples themselves.
    start = (0.5 * np.log(-a2), np.arccos(a1 / (2 * np.sqrt(-a2))))
    index = np.arange(len(x), dtype=float)
    pole, coefficients, residual = refine_pole(np.ones((len(x), 1)), index, x, start)

    # A clipped limit cycle also fits a decaying pole, but only loosely.
    ring_rms = np.hypot(*coefficients[1:3]) / np.sqrt(2)
    misfit = np.sqrt(np.mean(residual ** 2)) / ring_rms if ring_rms > 0 else np.inf
    if misfit > MAX_RESIDUAL:
        raise WaveformError(f"ring samples are not a second-order ring "
                            f"(residual {100 * misfit:.3g}% of the ring's RMS)")

    log_radius, angle = pole
    radius = float(np.exp(log_radius))
    if radius >= 1:
        raise WaveformError(f"ring pole at r = {radius:.6g} does not decay")

    f0 = angle * fs / (2 * np.pi)
    q = np.hypot(angle, log_radius) / (-2 * log_radius)
    a1 = 2 * radius * np.cos(angle)
    a2 = -radius * radius
    c = coefficients[0] * (1 - a1 - a2)
    return RingFit(float(f0), float(q), radius, float(angle), float(a1), float(a2), float(c),
                   len(x))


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


def power_window(time, p1, step, periods=POWER_PERIODS):
    """Whole clock periods that end at the last p1 fall before step."""
    edges, _ = clock_edges(time, p1)
    edges = edges[edges < step]
    if len(edges) < periods + 1:
        raise WaveformError(f"{len(edges)} clock edges before the step, expected {periods + 1}")
    return edges[-periods - 1], edges[-1]


def supply_power(time, vdd, ivdd, p1, step, periods=POWER_PERIODS):
    """Mean vdd*ivdd over the clock periods that end at the last p1 fall before step."""
    start, stop = power_window(time, p1, step, periods)
    return integrate(time, vdd * ivdd, start, stop) / (stop - start)


def supply_current(time, ivdd, p1, step, periods=POWER_PERIODS):
    """Mean ivdd over the same periods as supply_power."""
    start, stop = power_window(time, p1, step, periods)
    return integrate(time, ivdd, start, stop) / (stop - start)
