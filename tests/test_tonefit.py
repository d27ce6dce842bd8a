# =============================================================================
# test_tonefit.py  Tone fits on synthetic clocked records
# =============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import damped
from purif.tonefit import fit_tone, fit_tone_ring
from purif.waveform import WaveformError, sample

FS     = 42.8e6
FTONE  = 10.7e6
START  = 0.5e-6
DECK   = Path(__file__).resolve().parent.parent / "benches" / "fm_tone.sp"

# Levels of fm_tone at tt where its window opens: the half sum carries a 0.50 V
# tone beside 0.25 V of start-up ring, the half difference a 5.6 mV supply
# response beside 2.2 mV of ripple onset ring. The supply noise is that of
# the half difference once the ring has gone (14 uV from 4.5 us of a 5 us
# record), with some margin.
SIGNAL = dict(tone=0.50, ring=0.25, noise=0.2e-3)
SUPPLY = dict(tone=5.6e-3, ring=2.2e-3, noise=20e-6)

# The filter's ring under the 25 mV tone at tt (5 us record): its frequency
# rises to 10.83 MHz as the tone's envelope builds up, 0.0144 rad a sample
# lower at 0.5 us, and the shift decays with the ring
CHIRP_END   = 10.83e6
CHIRP_Q     = 22
CHIRP_SHIFT = -0.0144


def tone(time, amplitude, phase, frequency=FTONE):
    return amplitude * np.cos(2 * np.pi * frequency * time - phase)


SCALE = {"u": 1e-6, "n": 1e-9, "meg": 1e6}


def spice_value(text):
    number, suffix = re.fullmatch(r"([0-9.]+)(meg|u|n)", text).groups()
    return float(number) * SCALE[suffix]


def deck_param(name):
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", DECK.read_text(), flags=re.M))
    return spice_value(params[name])


def deck_transients():
    """(step, stop, largest step) of each tran line in the control block."""
    lines = re.findall(r"^tran\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)\s*$", DECK.read_text(), flags=re.M)
    return [tuple(spice_value(token) for token in line) for line in lines]


def bench_count():
    """Clock periods from the fit window start to the end of the fm_tone record."""
    return int((deck_param("tstop") - deck_param("tfit")) * deck_param("fclk"))


def samples(count, tone_amplitude, ring_amplitude, ring_frequency, q, noise=0.0, seed=3,
            phase=0.7, ring_phase=2.0, offset=1.65):
    """Instants one clock period apart from START and the tone, ring and noise there."""
    instants = START + (np.arange(count) + 0.3) / FS
    values = (offset + tone(instants, tone_amplitude, phase)
              + damped(count, ring_frequency, q, FS, ring_amplitude, ring_phase)
              + noise * np.random.default_rng(seed).standard_normal(count))
    return instants, values


def db_error(fit, amplitude):
    return abs(20 * np.log10(fit.amplitude / amplitude))


# -----------------------------------------------------------------------------
# Plain tone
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
    instants = np.arange(15) / FS
    with pytest.raises(WaveformError, match="15 tone samples"):
        fit_tone(instants, tone(instants, 0.2, 0.0), FTONE)


def test_fit_tone_rejects_tone_at_half_the_clock():
    instants = np.arange(50) / FS + 1e-9
    with pytest.raises(WaveformError, match="not resolved"):
        fit_tone(instants, tone(instants, 0.2, 0.3, FS / 2), FS / 2)


def test_fit_tone_rejects_a_ring():
    instants, values = samples(80, 0.5, 0.3, 10.6e6, 20)
    with pytest.raises(WaveformError, match="not a tone at 10.7 MHz"):
        fit_tone(instants, values, FTONE)


# -----------------------------------------------------------------------------
# Tone beside a ring
# -----------------------------------------------------------------------------
def test_fit_tone_ring_exact():
    instants, values = samples(60, 0.2, 0.7, 10.54e6, 24)
    fit = fit_tone_ring(instants, values, FTONE)
    assert fit.amplitude == pytest.approx(0.2, rel=1e-7)
    assert fit.phase == pytest.approx(0.7, abs=1e-7)
    assert fit.offset == pytest.approx(1.65, rel=1e-7)
    assert fit.ring_amplitude == pytest.approx(0.7, rel=1e-6)
    assert fit.angle * FS / (2 * np.pi) == pytest.approx(10.54e6, rel=1e-7)
    assert np.log(fit.radius) == pytest.approx(-fit.angle / np.sqrt(4 * 24 ** 2 - 1), rel=1e-6)
    assert fit.count == 60


def test_fit_tone_ring_pure_tone():
    instants, values = samples(40, 0.2, 0.0, 10.6e6, 20)
    fit = fit_tone_ring(instants, values, FTONE)
    assert fit.amplitude == pytest.approx(0.2, rel=1e-9)
    assert fit.ring_amplitude == 0


# f0 up to 1.5% either side of 10.7 MHz and Q from 16 to 28
RINGS = [pytest.param(frequency, q, id=f"{frequency / 1e6:.5g}MHz-q{q}")
         for frequency in (10.54e6, 10.62e6, 10.7e6, 10.78e6, 10.86e6)
         for q in (16, 20, 24, 28)]


def level_samples(level, count, ring_frequency, q, seed=3):
    return samples(count, level["tone"], level["ring"], ring_frequency, q, level["noise"], seed)


@pytest.mark.parametrize("ring_frequency, q", RINGS)
def test_fit_tone_ring_at_bench_length(ring_frequency, q):
    # An undecayed ring near the tone, as the bench's window holds it from its
    # start. The supply response is fitted with its own pole, as the post
    # script does, and at the signal's pole, as the stimuli are.
    count = bench_count()
    signal = fit_tone_ring(*level_samples(SIGNAL, count, ring_frequency, q), FTONE)
    assert db_error(signal, SIGNAL["tone"]) < 0.1
    assert signal.angle * FS / (2 * np.pi) == pytest.approx(ring_frequency, rel=2e-4)

    supply_samples = level_samples(SUPPLY, count, ring_frequency, q, seed=4)
    assert db_error(fit_tone_ring(*supply_samples, FTONE), SUPPLY["tone"]) < 0.1
    supply = fit_tone_ring(*supply_samples, FTONE, (signal.radius, signal.angle))
    assert db_error(supply, SUPPLY["tone"]) < 0.1


def test_bench_window_needs_its_length():
    # Q 28 on the tone's own frequency: the bench's count separates tone and
    # ring, and ten samples fewer do not
    count = bench_count()
    assert fit_tone_ring(*level_samples(SIGNAL, count, FTONE, 28), FTONE).inflation < 40
    with pytest.raises(WaveformError, match="too few to separate"):
        fit_tone_ring(*level_samples(SIGNAL, count - 10, FTONE, 28), FTONE)


def test_bench_deck_matches_window():
    # Both runs stop at tstop, and the sign-off post opens its window at tfit
    transients = deck_transients()
    assert len(transients) == 2
    assert all(stop == pytest.approx(deck_param("tstop")) for _, stop, _ in transients)
    config = (DECK.parent.parent / "signoff" / "purif.toml").read_text()
    start = re.search(r'tone_post\.py --start-us ([0-9.]+)', config).group(1)
    assert float(start) * 1e-6 == pytest.approx(deck_param("tfit"))


def test_bench_step_interpolates_tone():
    # vin and vdd are sampled between simulated points up to the largest step
    # apart. At that spacing linear interpolation costs under 0.05% of the
    # tone, and at four times the step it no longer would.
    step = max(largest for _, _, largest in deck_transients())
    count = bench_count()
    instants = START + (np.arange(count) + 0.3) / FS
    for spacing, within in ((step, True), (4 * step, False)):
        time = np.arange(0, instants[-1] + spacing, spacing)
        sampled = sample(time, 1.65 + tone(time, 25e-3, 0.7), instants)
        error = abs(fit_tone(instants, sampled, FTONE).amplitude / 25e-3 - 1)
        assert (error < 5e-4) == within, f"{spacing * 1e9:.2g} ns: {100 * error:.3g}%"


# Supply levels where the window opened at 0.5 us, 4.4 mV beside 3.4 mV of ring
EARLY_SUPPLY = dict(tone=4.4e-3, ring=3.4e-3, noise=20e-6)


@pytest.mark.parametrize("ring_frequency, q", [(10.6e6, 20), (10.7e6, 24), (10.86e6, 16)])
@pytest.mark.parametrize("level", [pytest.param(SIGNAL, id="signal"),
                                   pytest.param(SUPPLY, id="supply"),
                                   pytest.param(EARLY_SUPPLY, id="early-supply")])
def test_fit_tone_ring_reads_right_or_fails(level, ring_frequency, q, request):
    # Shorter records and a free pole at the supply level must fail rather
    # than read a wrong amplitude
    if level is EARLY_SUPPLY and ring_frequency == FTONE:
        request.applymarker(pytest.mark.xfail(
            strict=True,
            reason="listed miss: with the ring on the tone's own frequency, the free-pole "
                   "fit at the supply level reads 0.105 dB off at 68 samples, 1.75 times "
                   "the 0.06 dB standard error that the fit accepts"))
    outcomes = []
    for count in range(16, bench_count() + 1, 4):
        try:
            fit = fit_tone_ring(*level_samples(level, count, ring_frequency, q), FTONE)
        except WaveformError:
            outcomes.append("failed")
            continue
        assert db_error(fit, level["tone"]) < 0.1, f"{count} samples"
        outcomes.append("read")
    assert outcomes[0] == "failed"
    if level is not EARLY_SUPPLY:
        assert outcomes[-1] == "read"


def test_fit_tone_ring_slow_corner_ring():
    # The start-up ring that the plain fit read as 0.4 dB of supply rejection,
    # Q 65 at 10.23 MHz and 185 mV, beside a 4.4 mV supply response
    instants, values = samples(bench_count(), 4.4e-3, 0.185, 10.23e6, 65, SUPPLY["noise"])
    try:
        fit = fit_tone_ring(instants, values, FTONE)
    except WaveformError:
        return
    assert db_error(fit, 4.4e-3) < 0.1


@pytest.mark.parametrize("frequency", [FTONE, 10.5e6])
def test_fit_tone_ring_second_harmonic(frequency):
    # Even-order products of the tone, 0.47% of it as at ff_cold, which a
    # quarter-clock tone puts on half the clock
    instants = START + (np.arange(bench_count()) + 0.3) / FS
    values = (1.65 + tone(instants, 0.57, 0.7, frequency) + tone(instants, 2.7e-3, 0.4, 2 * frequency)
              + damped(len(instants), 10.75e6, 28, FS, 0.22, 2.0)
              + 0.2e-3 * np.random.default_rng(3).standard_normal(len(instants)))
    fit = fit_tone_ring(instants, values, frequency)
    assert fit.amplitude == pytest.approx(0.57, rel=2e-3)
    assert fit.residual < 0.3e-3


def test_fit_tone_ring_phase_sign():
    instants, values = samples(60, 0.2, 0.4, 10.6e6, 20, phase=-1.2)
    assert fit_tone_ring(instants, values, FTONE).phase == pytest.approx(-1.2, abs=1e-6)


def test_fit_tone_ring_at_given_pole():
    # A stimulus that carries 1% of the filter's ring, fitted at the output's pole
    instants, values = samples(60, 0.025, 2.5e-4, 10.725e6, 21.5, noise=5e-6)
    output = fit_tone_ring(*samples(60, 0.5, 0.7, 10.725e6, 21.5), FTONE)
    fit = fit_tone_ring(instants, values, FTONE, (output.radius, output.angle))
    assert db_error(fit, 0.025) < 0.01
    with pytest.raises(WaveformError, match="not a tone at"):
        fit_tone(*samples(60, 0.025, 2.5e-3, 10.725e6, 21.5), FTONE)


# -----------------------------------------------------------------------------
# Records the fit cannot explain
# -----------------------------------------------------------------------------
def test_fit_tone_ring_rejects_unexplained_component():
    instants, values = samples(bench_count(), 0.5, 0.5, 10.6e6, 20, noise=0.2e-3)
    values = values + 0.03 * np.cos(2 * np.pi * 7.1e6 * instants)
    with pytest.raises(WaveformError, match="not a tone and a ring"):
        fit_tone_ring(instants, values, FTONE)


def chirped(count, ring_amplitude, shift, noise=SIGNAL["noise"]):
    """Tone beside a ring whose frequency ends at CHIRP_END, shift rad a sample off at n = 0."""
    n = np.arange(count)
    angle = 2 * np.pi * CHIRP_END / FS
    radius = np.exp(-angle / np.sqrt(4 * CHIRP_Q ** 2 - 1))
    phase = angle * n + shift * (1 - radius ** n) / (1 - radius) + 2.0
    instants = START + (n + 0.3) / FS
    values = (1.65 + tone(instants, SIGNAL["tone"], 0.7) + ring_amplitude * radius ** n * np.cos(phase)
              + noise * np.random.default_rng(3).standard_normal(count))
    return instants, values


def test_fit_tone_ring_chirp_at_bench_window():
    # From 1.1 us the ring is 0.25 V and its shift has decayed to 0.0055 rad
    fit = fit_tone_ring(*chirped(bench_count(), 0.25, -0.0055), FTONE)
    assert db_error(fit, SIGNAL["tone"]) < 0.1


def test_fit_tone_ring_rejects_strong_chirp():
    with pytest.raises(WaveformError, match="uncertain"):
        fit_tone_ring(*chirped(73, 0.62, -0.05), FTONE)


@pytest.mark.xfail(strict=True, reason="listed miss: the chirp of the tt record from a 0.5 us "
                   "window start (0.62 V of ring, 73 samples) reads 0.41 dB low with a fit "
                   "residual of 0.47% of the tone, which the fit's limits accept")
def test_fit_tone_ring_chirp_from_early_window_reads_right_or_fails():
    try:
        fit = fit_tone_ring(*chirped(73, 0.62, CHIRP_SHIFT), FTONE)
    except WaveformError:
        return
    assert db_error(fit, SIGNAL["tone"]) < 0.1


def test_fit_tone_ring_rejects_growing_ring():
    instants = START + np.arange(60) / FS
    growing = 0.3 * 1.01 ** np.arange(60) * np.cos(1.5 * np.arange(60))
    with pytest.raises(WaveformError, match="does not decay"):
        fit_tone_ring(instants, 1.65 + tone(instants, 0.2, 0.5) + growing, FTONE)


def test_fit_tone_ring_rejects_limit_cycles():
    # A toggle at half the clock, 10% of the tone, and a sustained oscillation
    # beside the tone
    instants, values = samples(bench_count(), 0.5, 0.25, 10.75e6, 22, noise=0.2e-3)
    toggle = 0.05 * (-1.0) ** np.arange(len(values))
    with pytest.raises(WaveformError, match="second harmonic"):
        fit_tone_ring(instants, values + toggle, FTONE)

    instants, values = samples(bench_count(), 0.5, 0.0, 10.75e6, 22, noise=0.2e-3)
    oscillation = 0.1 * np.cos(2 * np.pi * 10.9e6 * instants + 0.3)
    with pytest.raises(WaveformError, match="does not decay"):
        fit_tone_ring(instants, values + oscillation, FTONE)


@pytest.mark.xfail(strict=True, reason="listed miss: a sustained 0.1 V oscillation at 10.9 MHz "
                   "beside 0.25 V of decaying ring is fitted as one ring of Q 35, and the tone "
                   "reads 0.19 dB low with a residual of 0.86% of the record's RMS")
def test_fit_tone_ring_limit_cycle_beside_ring_reads_right_or_fails():
    instants, values = samples(bench_count(), 0.5, 0.25, 10.75e6, 22, noise=0.2e-3)
    oscillation = 0.1 * np.cos(2 * np.pi * 10.9e6 * instants + 0.3)
    try:
        fit = fit_tone_ring(instants, values + oscillation, FTONE)
    except WaveformError:
        return
    assert db_error(fit, 0.5) < 0.1


def test_fit_tone_ring_rejects_short_record():
    instants, values = samples(32, 0.5, 0.5, 10.7e6, 24, noise=0.2e-3)
    with pytest.raises(WaveformError, match="too few to separate"):
        fit_tone_ring(instants, values, FTONE)


def test_fit_tone_ring_rejects_noisy_tone():
    # Small against the ring's RMS, the noise is still 4% of the tone
    instants, values = samples(bench_count(), 5e-3, 0.2, 10.6e6, 20, noise=0.2e-3)
    with pytest.raises(WaveformError, match="uncertain"):
        fit_tone_ring(instants, values, FTONE)


def test_fit_tone_ring_rejects_garbled_record():
    instants, values = samples(60, 0.5, 0.5, 10.6e6, 20)
    values[17] = np.nan
    with pytest.raises(WaveformError, match="not finite"):
        fit_tone_ring(instants, values, FTONE)

    noise = 1.65 + 0.1 * np.random.default_rng(5).standard_normal(60)
    with pytest.raises(WaveformError):
        fit_tone_ring(instants, noise, FTONE)

    with pytest.raises(WaveformError, match="15 tone samples"):
        fit_tone_ring(instants[:15], values[:15], FTONE)
