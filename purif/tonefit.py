# =============================================================================
# tonefit.py  Least-squares tone fit on clock-sampled records
# =============================================================================
from dataclasses import dataclass

import numpy as np

from purif.waveform import WaveformError, sample, sample_instants

MIN_SAMPLES         = 8
SETTLING_CONSTANTS  = 7


@dataclass
class Tone:
    amplitude:  float
    phase:      float  # rad, of A*cos + B*sin written as amplitude*cos(wt - phase)
    offset:     float
    count:      int


def fit_tone(instants, samples, frequency):
    """Fit x = A*cos(2*pi*f*t) + B*sin(2*pi*f*t) + c at the given instants."""
    if len(samples) < MIN_SAMPLES:
        raise WaveformError(f"{len(samples)} tone samples, expected at least {MIN_SAMPLES}")
    omega_t = 2 * np.pi * frequency * np.asarray(instants)
    design = np.column_stack((np.cos(omega_t), np.sin(omega_t), np.ones(len(omega_t))))
    (a, b, c), _, rank, _ = np.linalg.lstsq(design, samples, rcond=None)
    if rank < 3:
        raise WaveformError(f"tone at {frequency:.6g} Hz is not resolved by these samples")
    return Tone(float(np.hypot(a, b)), float(np.arctan2(b, a)), float(c), len(samples))


def settling_start(tone_on, frequency, q, constants=SETTLING_CONSTANTS):
    """Tone start plus a number of decay time constants Q/(pi*f)."""
    return tone_on + constants * q / (np.pi * frequency)


def measure_tone(time, values, p1, frequency, start):
    """Tone in values sampled just before each p1 falling edge from start to the end."""
    instants, _ = sample_instants(time, p1)
    instants = instants[instants >= start]
    return fit_tone(instants, sample(time, values, instants), frequency)
