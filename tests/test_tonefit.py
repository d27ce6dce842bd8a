# =============================================================================
# test_tonefit.py  Tone fit on synthetic clocked records
# =============================================================================
import numpy as np
import pytest

from purif.tonefit import fit_tone, measure_tone, settling_start
from purif.waveform import WaveformError

FS = 42.8e6


def tone(time, amplitude, phase, frequency):
    return amplitude * np.cos(2 * np.pi * frequency * time - phase)


# -----------------------------------------------------------------------------
# Fit on samples
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("frequency", [10.7e6, 10.3e6, 455e3])
def test_fit_tone_amplitude_phase_offset(frequency):
    instants = np.arange(200) / FS + 3.1e-9
    fit = fit_tone(instants, 1.65 + tone(instants, 0.2, 0.7, frequency), frequency)
    assert fit.amplitude == pytest.approx(0.2, rel=1e-9)
    assert fit.phase == pytest.approx(0.7, abs=1e-9)
    assert fit.offset == pytest.approx(1.65, rel=1e-9)
    assert fit.count == 200


def test_fit_tone_rejects_too_few_samples():
    instants = np.arange(7) / FS
    with pytest.raises(WaveformError, match="7 tone samples"):
        fit_tone(instants, tone(instants, 0.2, 0.0, 10.7e6), 10.7e6)


def test_fit_tone_rejects_tone_at_half_the_clock():
    instants = np.arange(50) / FS + 1e-9
    with pytest.raises(WaveformError, match="not resolved"):
        fit_tone(instants, tone(instants, 0.2, 0.3, FS / 2), FS / 2)


def test_settling_start_is_seven_time_constants():
    # 7 * 20 / (pi * 10.7 MHz) = 4.1648 us
    assert settling_start(0.5e-6, 10.7e6, 20) == pytest.approx(4.6648e-6, abs=1e-10)


# -----------------------------------------------------------------------------
# Whole record
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("frequency", [10.7e6, 10.3e6])
def test_measure_tone_skips_settling(record, frequency):
    # Three times the amplitude before start and a constant in phase 2, so a
    # late window start or the wrong edge reads the wrong amplitude
    clock = record(FS, 300)
    start = 4.6648e-6
    settled = clock.instants >= start
    amplitude = np.where(settled, 0.2, 0.6)
    phase1 = 1.65 + amplitude * np.cos(2 * np.pi * frequency * clock.instants - 1.1)
    vout = clock.held(phase1, np.full(300, 1.65))

    fit = measure_tone(clock.time, vout, clock.p1(), frequency, start)
    assert fit.amplitude == pytest.approx(0.2, rel=1e-9)
    assert fit.phase == pytest.approx(1.1, abs=1e-9)
    assert fit.offset == pytest.approx(1.65, rel=1e-9)
    assert fit.count == np.count_nonzero(settled)


def test_measure_tone_rejects_window_past_the_end(record):
    clock = record(FS, 100)
    vout = clock.held(np.full(100, 1.6), np.full(100, 1.7))
    with pytest.raises(WaveformError, match="tone samples"):
        measure_tone(clock.time, vout, clock.p1(), 10.7e6, 98 / FS)
