# =============================================================================
# test_powerup.py  Power-up ring and settling time on synthetic records
# =============================================================================
import numpy as np
import pytest

from conftest import damped
from purif.powerup import decay, settle_time
from purif.waveform import WaveformError

FS    = 42.8e6
LEVEL = 1.652


def ring(count, amplitude, q=22.0, f0=10.69e6):
    return LEVEL + damped(count, f0, q, FS, amplitude=amplitude)


# -----------------------------------------------------------------------------
# Decay
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("q", [16, 22, 28])
def test_decay_reads_pole_level_and_end_amplitude(q):
    count = 40
    fit = decay(ring(count, 0.3, q), FS)
    theta = 2 * np.pi * 10.69e6 / FS
    radius = np.exp(-theta / np.sqrt(4 * q * q - 1))
    assert fit.f0 == pytest.approx(10.69e6, rel=1e-9)
    assert fit.q == pytest.approx(q, rel=1e-6)
    assert fit.level == pytest.approx(LEVEL, abs=1e-9)
    assert fit.envelope == pytest.approx(0.3 * radius ** (count - 1), rel=1e-6)
    assert fit.count == count


def test_decay_envelope_scales_with_the_ring():
    small, large = decay(ring(40, 0.1), FS), decay(ring(40, 0.2), FS)
    assert large.envelope / small.envelope == pytest.approx(2, rel=1e-6)
    assert large.level == pytest.approx(small.level, abs=1e-9)


def test_decay_level_below_vcm():
    fit = decay(LEVEL - 0.004 + damped(40, 10.7e6, 20, FS, 0.2), FS)
    assert fit.level - LEVEL == pytest.approx(-0.004, abs=1e-9)


def test_decay_rejects_growing_ring():
    n = np.arange(40)
    with pytest.raises(WaveformError, match="does not decay"):
        decay(LEVEL + 0.1 * 1.01 ** n * np.cos(1.57 * n), FS)


def test_decay_rejects_limit_cycle():
    n = np.arange(40)
    clipped = LEVEL + np.clip(1.5 * np.cos(2 * np.pi * n / 6), -1.0, 1.0)
    with pytest.raises(WaveformError):
        decay(clipped, FS)


# -----------------------------------------------------------------------------
# Settling time
# -----------------------------------------------------------------------------
def test_settle_time_at_the_last_sample_outside():
    count = 200
    instants = 0.2e-6 + np.arange(count) / FS
    values = ring(count, 0.35)
    band = 1e-3
    outside = np.flatnonzero(np.abs(values - LEVEL) > band)
    expected = instants[outside[-1] + 1]
    assert settle_time(instants, values, LEVEL, band) == pytest.approx(expected, abs=0)

    # A band twice as wide settles earlier, about tau*ln(2) for this Q
    wider = settle_time(instants, values, LEVEL, 2 * band)
    tau = 2 * 22.0 / (2 * np.pi * 10.69e6)
    assert expected - wider == pytest.approx(tau * np.log(2), abs=2 / FS)


def test_settle_time_fails_when_still_outside_at_the_end():
    count = 60
    instants = np.arange(count) / FS
    with pytest.raises(WaveformError, match="before the record ends"):
        settle_time(instants, ring(count, 0.35), LEVEL, 1e-3)


def test_settle_time_fails_without_settling():
    instants = np.arange(50) / FS
    with pytest.raises(WaveformError, match="no settling"):
        settle_time(instants, np.full(50, LEVEL), LEVEL, 1e-3)


def test_settle_time_rejects_mismatched_input():
    with pytest.raises(WaveformError):
        settle_time(np.arange(10) / FS, np.zeros(9), 0.0, 1e-3)
    with pytest.raises(WaveformError):
        settle_time(np.arange(10) / FS, np.zeros(10), 0.0, 0.0)
