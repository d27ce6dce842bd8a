# =============================================================================
# tonefit.py  Tone fits on clock-sampled records, beside the ring
# =============================================================================
from dataclasses import dataclass

import numpy as np

from purif.ringfit import project, refine_pole, ring_columns, search_pole
from purif.waveform import WaveformError

MIN_SAMPLES     = 16
MAX_RESIDUAL    = 0.02   # fit residual over the record's RMS about its mean
MAX_INFLATION   = 50.0   # tone variance over that of a lone tone in the same noise
MAX_TONE_ERROR  = 0.007  # standard error of the tone amplitude over the amplitude (0.06 dB)
EXPLAINED       = 1e-7   # plain-fit residual over the record's RMS that leaves no ring
RING_PARAMETERS = 7      # tone 2, constant 1, ring amplitude 2, pole 2
ALIASED         = 0.01   # harmonic column norm left beside the others, below which it is dropped
MAX_HARMONIC    = 0.05   # second harmonic over the tone, above which it is taken for a limit cycle
LATER_START     = 2.0    # ring time constants from the window start to the second fit's start
MAX_MOVE_DB     = 0.1    # change of a reading from that later start
MAX_MOVE_DEG    = 0.66   # phase change that moves a complex reading as far as 0.1 dB


@dataclass
class Tone:
    amplitude:      float
    phase:          float  # rad, of A*cos + B*sin written as amplitude*cos(wt - phase)
    offset:         float
    count:          int
    residual:       float = 0.0  # RMS
    ring_amplitude: float = 0.0  # at the first sample
    radius:         float = 0.0
    angle:          float = 0.0  # rad a sample
    inflation:      float = 1.0


# -----------------------------------------------------------------------------
# Plain tone
# -----------------------------------------------------------------------------
def _tone_columns(instants, frequency):
    omega_t = 2 * np.pi * frequency * instants
    return np.column_stack((np.cos(omega_t), np.sin(omega_t), np.ones(len(omega_t))))


def _steady_columns(instants, frequency):
    """Tone and constant, then the second harmonic as far as the sampling leaves it distinct.

    A clocked circuit's even-order products of a tone at a quarter of the
    clock all land on half the clock, where they make one column.
    """
    columns = _tone_columns(instants, frequency)
    omega_t = 4 * np.pi * frequency * instants
    for harmonic in (np.cos(omega_t), np.sin(omega_t)):
        left = harmonic - columns @ np.linalg.lstsq(columns, harmonic, rcond=None)[0]
        if np.linalg.norm(left) > ALIASED * np.linalg.norm(harmonic):
            columns = np.column_stack((columns, harmonic))
    return columns


def _rms(values):
    return float(np.sqrt(np.mean(values ** 2)))


def _record(instants, samples):
    instants = np.asarray(instants, dtype=float)
    x = np.asarray(samples, dtype=float)
    if len(x) < MIN_SAMPLES:
        raise WaveformError(f"{len(x)} tone samples, expected at least {MIN_SAMPLES}")
    if len(instants) != len(x):
        raise WaveformError(f"{len(instants)} instants for {len(x)} tone samples")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(instants))):
        raise WaveformError("tone samples are not finite")
    return instants, x


def _plain(instants, x, frequency, columns=_tone_columns):
    design = columns(instants, frequency)
    coefficients, _, rank, _ = np.linalg.lstsq(design, x, rcond=None)
    if rank < design.shape[1]:
        raise WaveformError(f"tone at {frequency:.6g} Hz is not resolved by these samples")
    return coefficients, _rms(x - design @ coefficients)


def _tone(coefficients, count, residual):
    a, b, c = coefficients[:3]
    return Tone(float(np.hypot(a, b)), float(np.arctan2(b, a)), float(c), count, residual)


def fit_tone(instants, samples, frequency):
    """Fit x = A*cos(2*pi*f*t) + B*sin(2*pi*f*t) + c, for a source that does not ring."""
    instants, x = _record(instants, samples)
    coefficients, residual = _plain(instants, x, frequency)
    spread = _rms(x - np.mean(x))
    if residual > MAX_RESIDUAL * spread:
        raise WaveformError(f"record is not a tone at {frequency / 1e6:.6g} MHz "
                            f"(residual {100 * residual / spread:.3g}% of its RMS)")
    return _tone(coefficients, len(x), residual)


# -----------------------------------------------------------------------------
# Tone beside the filter's own ring
# -----------------------------------------------------------------------------
def _variance(tone, index, pole, direction, free):
    """Tone amplitude variance per unit noise, with the ring's amplitudes (and pole) free."""
    ring = ring_columns(index, pole)
    columns = [tone, ring, index[:, None] * ring] if free else [tone, ring]
    design = np.column_stack(columns)
    scale = np.linalg.norm(design, axis=0)
    covariance = np.linalg.pinv((design / scale).T @ (design / scale))
    covariance = covariance[:2, :2] / np.outer(scale[:2], scale[:2])
    return float(direction @ covariance @ direction)


def _annihilated_pole(x, omega):
    """Ring pole from a predictor on the record with the tone, its harmonic and constant filtered out."""
    notch = np.convolve(np.convolve([1.0, -1.0], [1.0, -2 * np.cos(omega), 1.0]),
                        [1.0, -2 * np.cos(2 * omega), 1.0])
    ring = np.convolve(x, notch, mode="valid")
    design = np.column_stack((ring[1:-1], ring[:-2]))
    (a1, a2), _, rank, _ = np.linalg.lstsq(design, ring[2:], rcond=None)
    if rank < 2 or a1 * a1 + 4 * a2 >= 0:
        return None
    return np.array([0.5 * np.log(-a2), np.arccos(a1 / (2 * np.sqrt(-a2)))])


def fit_tone_ring(instants, samples, frequency, pole=None):
    """Fit the tone, a constant, the tone's second harmonic and one damped sinusoid, or fail.

    The ring's pole is searched for unless pole = (radius, angle a sample) is given,
    for example the output's pole when fitting a stimulus that the filter loads.
    """
    instants, x = _record(instants, samples)
    coefficients, plain_residual = _plain(instants, x, frequency, _steady_columns)
    spread = _rms(x - np.mean(x))
    if plain_residual <= EXPLAINED * spread:
        return _tone(coefficients, len(x), plain_residual)
    if pole is not None and not pole[0] > 0:
        return fit_tone(instants, x, frequency)

    period = float(np.median(np.diff(instants)))
    index = np.rint((instants - instants[0]) / period)
    tone = _steady_columns(instants, frequency)
    steady = tone.shape[1]

    free = pole is None
    if free:
        # Refine from the best grid pole and from the predictor's pole, keep the better
        starts = [search_pole(tone, index, x),
                  _annihilated_pole(x, 2 * np.pi * frequency * period)]
        fits = [refine_pole(tone, index, x, start) for start in starts if start is not None]
        pole, coefficients, residual = min(fits, key=lambda fit: float(fit[2] @ fit[2]))
    else:
        pole = np.array([np.log(pole[0]), pole[1]])
        coefficients, residual = project(tone, index, x, pole)

    fit = _tone(coefficients, len(x), _rms(residual))
    if not fit.amplitude > 0:
        raise WaveformError(f"no tone at {frequency / 1e6:.6g} MHz in the record")
    harmonic = float(np.max(np.abs(tone[:, 3:steady] @ coefficients[3:steady]), initial=0.0))
    if harmonic > MAX_HARMONIC * fit.amplitude:
        raise WaveformError(f"second harmonic of {harmonic * 1e3:.3g} mV beside a tone of "
                            f"{fit.amplitude * 1e3:.3g} mV, more than distortion gives")
    log_radius, angle = pole
    fit.radius = float(np.exp(log_radius))
    fit.angle = float(angle)
    fit.ring_amplitude = float(np.hypot(*coefficients[steady:steady + 2]))
    ring_mhz = angle / (2 * np.pi * period) / 1e6

    if fit.residual > MAX_RESIDUAL * spread:
        raise WaveformError(f"record is not a tone and a ring "
                            f"(residual {100 * fit.residual / spread:.3g}% of its RMS)")
    if fit.radius >= 1:
        raise WaveformError(f"ring pole at {ring_mhz:.4g} MHz, r = {fit.radius:.6g}, "
                            f"does not decay")

    # Noise gain of the tone amplitude against a lone tone of as many samples
    variance = _variance(tone, index, pole, coefficients[:2] / fit.amplitude, free)
    fit.inflation = variance * len(x) / 2
    if fit.inflation > MAX_INFLATION:
        raise WaveformError(f"{len(x)} samples are too few to separate the tone from a ring "
                            f"at {ring_mhz:.4g} MHz (noise gain {fit.inflation:.3g})")
    parameters = (RING_PARAMETERS if free else RING_PARAMETERS - 2) + steady - 3
    error = fit.residual * np.sqrt(variance * len(x) / (len(x) - parameters))
    if error > MAX_TONE_ERROR * fit.amplitude:
        raise WaveformError(f"tone amplitude uncertain by {100 * error / fit.amplitude:.3g}% "
                            f"for a fit residual of {fit.residual * 1e3:.3g} mV")
    return fit


# -----------------------------------------------------------------------------
# Readings checked from a later window start
# -----------------------------------------------------------------------------
def later_offset(fit):
    """Samples from the window start to the start of the second fit.

    A ring whose frequency drifts biases the tone by an amount that falls with
    the ring, so the second fit starts where the ring has decayed and searches
    its own pole. At the first fit's pole it would repeat the first fit's bias.
    One time constant was too close: the second reading kept half the bias, and
    readings of the tt records up to 0.19 dB off passed.
    """
    if not 0 < fit.radius < 1:
        return 1
    return max(1, int(np.ceil(-LATER_START / np.log(fit.radius))))


def wrapped_degrees(angle):
    """Angle in degrees wrapped to (-180, 180]."""
    return float(180 - (180 - angle) % 360)


def check_move(name, first, later, unit):
    """Refuse a reading that the second fit moves by more than the limit.

    unit is "dB" for readings in dB, "ratio" for amplitudes and their ratios
    (compared in dB) and "deg" for phases.
    """
    if unit == "deg":
        move, limit = wrapped_degrees(later - first), MAX_MOVE_DEG
    elif unit == "dB":
        move, limit = later - first, MAX_MOVE_DB
    elif unit == "ratio":
        with np.errstate(all="ignore"):
            move, limit = 20 * np.log10(np.float64(later) / first), MAX_MOVE_DB
        unit = "dB"
    else:
        raise ValueError(f"unit must be dB, ratio or deg, not {unit}")
    if not abs(move) <= limit:
        raise WaveformError(f"{name} moves by {move:+.4g} {unit} (limit {limit:g} {unit})")
