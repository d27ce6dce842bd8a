# =============================================================================
# powerup.py  Power-up ring and settling time of vout
# =============================================================================
from dataclasses import dataclass

import numpy as np

from purif.ringfit import fit_ring, project
from purif.waveform import WaveformError

MIN_TAIL = 8  # samples after the last one outside the band


@dataclass
class Decay:
    f0:       float  # Hz
    q:        float
    level:    float  # V, the level the ring decays to
    envelope: float  # V, ring amplitude at the last sample
    count:    int


def decay(samples, fs):
    """Damped sinusoid and constant fitted to clock-sampled vout, with its end amplitude."""
    x = np.asarray(samples, dtype=float)
    fit = fit_ring(x, fs)
    index = np.arange(len(x), dtype=float)
    pole = (np.log(fit.radius), fit.angle)
    coefficients, _ = project(np.ones((len(x), 1)), index, x, pole)
    amplitude = float(np.hypot(*coefficients[1:3]))
    return Decay(fit.f0, fit.q, float(coefficients[0]),
                 amplitude * fit.radius ** (len(x) - 1), len(x))


def settle_time(instants, samples, level, band):
    """First instant from which every sample stays within band of level."""
    instants = np.asarray(instants, dtype=float)
    x = np.asarray(samples, dtype=float)
    if len(instants) != len(x) or not len(x):
        raise WaveformError(f"{len(instants)} instants for {len(x)} samples")
    if not band > 0:
        raise WaveformError(f"settling band {band} is not positive")
    outside = np.flatnonzero(np.abs(x - level) > band)
    if not len(outside):
        raise WaveformError("vout starts inside the band, so the record shows no settling")
    last = outside[-1]
    if len(x) - last - 1 < MIN_TAIL:
        raise WaveformError(f"vout leaves the {band * 1e3:.3g} mV band "
                            f"{len(x) - last - 1} samples before the record ends")
    return float(instants[last + 1])
