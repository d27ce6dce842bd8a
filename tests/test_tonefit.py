# =============================================================================
# test_tonefit.py  Tone fits on synthetic clocked records
# =============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import damped
from purif.tonefit import Tone, check_move, fit_tone, fit_tone_ring, later_offset, wrapped_degrees
from purif.waveform import WaveformError, sample

FS     = 42.8e6
FTONE  = 10.7e6
START  = 0.5e-6
DECK   = Path(__file__).resolve().parent.parent / "benches" / "fm_tone.sp"
SHORT  = 81  # samples of the earlier 3 us bench from its 1.1 us window start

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

# The same ring in the 6 us tt records from the settled start, fitted from
# 1.1 to 3.0 us with a drifting frequency: 120 mV beside the 514 mV tone, Q 27,
# and 0.0158 rad a sample above its final 10.70 MHz, a shift that decays with
# 1.15 us. The supply response rides on the same trajectory, 6.3 mV beside
# 3.1 mV of ring. The tone fit reads the tt signal 0.14 dB low from 1.1 to
# 3.0 us, and 0.12 dB low on this drift rebuilt with the record's own tone
# and ring phase.
DRIFT        = dict(end=10.70e6, q=27, shift=0.0158, shift_time=1.15e-6)
DRIFT_SIGNAL = dict(tone=0.51, ring=0.12, noise=0.2e-3)
DRIFT_SUPPLY = dict(tone=6.3e-3, ring=3.1e-3, noise=20e-6)
RING_PHASES  = 12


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
    stop = {"$&tstop": deck_param("tstop")}
    return [tuple(stop[token] if token in stop else spice_value(token) for token in line)
            for line in lines]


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
    # The second fit starts two ring time constants after the window start,
    # 72 samples at Q 28, and keeps the 81 samples that separate tone and ring
    # there. The earlier record of 81 samples left it too few.
    count = bench_count()
    for q in (16, 20, 24, 28):
        instants, values = level_samples(SIGNAL, count, FTONE, q)
        offset = later_offset(fit_tone_ring(instants, values, FTONE))
        assert count - offset >= SHORT, f"Q {q}: {count - offset} samples from the later start"
        assert fit_tone_ring(instants[offset:], values[offset:], FTONE).inflation < 40

    instants, values = level_samples(SIGNAL, SHORT, FTONE, 28)
    offset = later_offset(fit_tone_ring(instants, values, FTONE))
    with pytest.raises(WaveformError, match="samples"):
        fit_tone_ring(instants[offset:], values[offset:], FTONE)


def test_bench_deck_matches_window():
    # Both runs stop at tstop, and the sign-off post opens its window at tfit
    transients = deck_transients()
    assert len(transients) == 2
    assert all(stop == pytest.approx(deck_param("tstop")) for _, stop, _ in transients)
    config = (DECK.parent.parent / "tools" / "conditions.toml").read_text()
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


def chirped(count, ring_amplitude, shift, noise=SIGNAL["noise"], tone_amplitude=SIGNAL["tone"],
            ring_phase=2.0, end=CHIRP_END, q=CHIRP_Q, shift_time=None, seed=3):
    """Tone beside a ring whose frequency ends at end, shift rad a sample off at n = 0.

    The shift decays with the ring, or with the time constant shift_time (s).
    """
    n = np.arange(count)
    angle = 2 * np.pi * end / FS
    radius = np.exp(-angle / np.sqrt(4 * q ** 2 - 1))
    decay = radius if shift_time is None else np.exp(-1 / (FS * shift_time))
    phase = angle * n + shift * (1 - decay ** n) / (1 - decay) + ring_phase
    instants = START + (n + 0.3) / FS
    values = (1.65 + tone(instants, tone_amplitude, 0.7)
              + ring_amplitude * radius ** n * np.cos(phase)
              + noise * np.random.default_rng(seed).standard_normal(count))
    return instants, values


def drifting(level, count, ring_phase, seed=3):
    """The tt drift at a level, with the ring at one phase against the tone."""
    return chirped(count, level["ring"], DRIFT["shift"], level["noise"], level["tone"], ring_phase,
                   DRIFT["end"], DRIFT["q"], DRIFT["shift_time"], seed)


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
    # beside the tone, in a record of 81 samples
    instants, values = samples(SHORT, 0.5, 0.25, 10.75e6, 22, noise=0.2e-3)
    toggle = 0.05 * (-1.0) ** np.arange(len(values))
    with pytest.raises(WaveformError, match="second harmonic"):
        fit_tone_ring(instants, values + toggle, FTONE)

    instants, values = samples(SHORT, 0.5, 0.0, 10.75e6, 22, noise=0.2e-3)
    oscillation = 0.1 * np.cos(2 * np.pi * 10.9e6 * instants + 0.3)
    with pytest.raises(WaveformError, match="does not decay"):
        fit_tone_ring(instants, values + oscillation, FTONE)


def limit_cycle_beside_ring_reads_right_or_fails(count):
    instants, values = samples(count, 0.5, 0.25, 10.75e6, 22, noise=0.2e-3)
    oscillation = 0.1 * np.cos(2 * np.pi * 10.9e6 * instants + 0.3)
    try:
        fit = fit_tone_ring(instants, values + oscillation, FTONE)
    except WaveformError:
        return
    assert db_error(fit, 0.5) < 0.1


@pytest.mark.xfail(strict=True, reason="listed miss: a sustained 0.1 V oscillation at 10.9 MHz "
                   "beside 0.25 V of decaying ring is fitted as one ring of Q 35, and the tone "
                   "reads 0.19 dB low with a residual of 0.86% of the record's RMS")
def test_fit_tone_ring_limit_cycle_beside_ring_reads_right_or_fails():
    limit_cycle_beside_ring_reads_right_or_fails(SHORT)


def test_fit_tone_ring_limit_cycle_beside_ring_at_bench_length():
    # The same oscillation in the bench's longer record is refused or read right
    limit_cycle_beside_ring_reads_right_or_fails(bench_count())


def test_fit_tone_ring_rejects_short_record():
    instants, values = samples(32, 0.5, 0.5, 10.7e6, 24, noise=0.2e-3)
    with pytest.raises(WaveformError, match="too few to separate"):
        fit_tone_ring(instants, values, FTONE)


def test_fit_tone_ring_rejects_noisy_tone():
    # Small against the ring's RMS, the noise is still 4% of the tone
    instants, values = samples(SHORT, 5e-3, 0.2, 10.6e6, 20, noise=0.2e-3)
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


# -----------------------------------------------------------------------------
# Readings checked from a later window start
# -----------------------------------------------------------------------------
def checked(instants, values, offset=None):
    """The fit, refused when a second fit from the later start moves it, as tone_post.py does."""
    first = fit_tone_ring(instants, values, FTONE)
    offset = later_offset(first) if offset is None else offset
    later = fit_tone_ring(instants[offset:], values[offset:], FTONE)
    check_move("tone", first.amplitude, later.amplitude, "ratio")
    return first


def ring_phases():
    return [2 * np.pi * index / RING_PHASES for index in range(RING_PHASES)]


LEVELS = [pytest.param(DRIFT_SIGNAL, id="signal"), pytest.param(DRIFT_SUPPLY, id="supply")]

# Samples from the window start at 1.1 us to the ends of 3.0, 4.5 and 5.5 us
DRIFT_COUNTS = [pytest.param(SHORT, id="81"), pytest.param(146, id="146"),
                pytest.param(188, id="188")]


@pytest.mark.parametrize("level", LEVELS)
def test_drift_biases_the_fit_of_short_records(level):
    # The fit's own limits accept readings more than 0.1 dB off
    errors = []
    for seed, ring_phase in enumerate(ring_phases(), 3):
        try:
            fit = fit_tone_ring(*drifting(level, SHORT, ring_phase, seed), FTONE)
        except WaveformError:
            continue
        errors.append(db_error(fit, level["tone"]))
    assert max(errors) > 0.1


@pytest.mark.parametrize("count", DRIFT_COUNTS)
@pytest.mark.parametrize("level", LEVELS)
def test_checked_fit_of_drifting_ring_reads_right_or_fails(level, count, request):
    if level is DRIFT_SUPPLY and count == 146:
        request.applymarker(pytest.mark.xfail(
            strict=True,
            reason="listed miss: at 146 samples one supply-level ring phase in twelve reads "
                   "0.104 dB high, and the second fit, which keeps some of that bias, moves it "
                   "by only 0.079 dB"))
    read = 0
    for seed, ring_phase in enumerate(ring_phases(), 3):
        instants, values = drifting(level, count, ring_phase, seed)
        try:
            fit = checked(instants, values)
        except WaveformError:
            continue
        assert db_error(fit, level["tone"]) < 0.1, f"ring phase {ring_phase:.3g} rad"
        read += 1

    # The second fit needs the longer records, and on the longest it reads every phase
    if count == SHORT:
        assert read == 0
    if count == 188:
        assert read == RING_PHASES


def test_second_fit_at_the_first_pole_repeats_the_bias():
    # The second fit searches its own pole, because at the first fit's pole it
    # moves a reading 0.1 dB off by less than 0.02 dB
    biased = 0
    for seed, ring_phase in enumerate(ring_phases(), 3):
        instants, values = drifting(DRIFT_SIGNAL, SHORT, ring_phase, seed)
        first = fit_tone_ring(instants, values, FTONE)
        if db_error(first, DRIFT_SIGNAL["tone"]) < 0.1:
            continue
        biased += 1
        offset = later_offset(first) // 2
        pole = (first.radius, first.angle)
        later = fit_tone_ring(instants[offset:], values[offset:], FTONE, pole)
        assert abs(20 * np.log10(later.amplitude / first.amplitude)) < 0.02
    assert biased >= 2


def test_second_fit_one_time_constant_later_is_too_close():
    # At the supply level on 110 samples, a second fit one ring time constant
    # later passes readings more than 0.1 dB off. Two time constants later it
    # has too few samples left, and they are refused.
    slipped = 0
    for seed, ring_phase in enumerate(ring_phases(), 3):
        instants, values = drifting(DRIFT_SUPPLY, 110, ring_phase, seed)
        first = fit_tone_ring(instants, values, FTONE)
        if db_error(first, DRIFT_SUPPLY["tone"]) < 0.1:
            continue
        try:
            checked(instants, values, later_offset(first) // 2)
            slipped += 1
        except WaveformError:
            pass
        with pytest.raises(WaveformError):
            checked(instants, values)
    assert slipped >= 2


# -----------------------------------------------------------------------------
# Later-window check
# -----------------------------------------------------------------------------
# Each unit with a first reading, one moved by 0.8 of the limit and one by 1.2
MOVES = [
    pytest.param("dB",    26.0,  26.08,                   26.12,                   "0.12 dB",
                 id="dB"),
    pytest.param("ratio", 0.5,   0.5 * 10 ** (0.08 / 20), 0.5 * 10 ** (0.12 / 20), "0.12 dB",
                 id="ratio"),
    pytest.param("deg",   179.8, -179.672,                -179.408,                "0.792 deg",
                 id="deg-across-180"),
]


@pytest.mark.parametrize("unit, first, within, beyond, moved", MOVES)
def test_check_move_both_ways(unit, first, within, beyond, moved):
    check_move("figure", first, within, unit)
    check_move("figure", within, first, unit)
    with pytest.raises(WaveformError, match=rf"figure moves by \+{moved}"):
        check_move("figure", first, beyond, unit)
    with pytest.raises(WaveformError, match=rf"figure moves by -{moved}"):
        check_move("figure", beyond, first, unit)


def test_check_move_limit_is_a_tenth_of_a_db():
    check_move("gain_db", 26.0, 26.0999, "dB")
    with pytest.raises(WaveformError):
        check_move("gain_db", 26.0, 26.1001, "dB")


@pytest.mark.parametrize("first, later", [(0.5, np.nan), (0.5, -0.5), (0.0, 0.5), (np.inf, 0.5)])
def test_check_move_refuses_readings_it_cannot_compare(first, later):
    with pytest.raises(WaveformError, match="moves by"):
        check_move("vout_mv", first, later, "ratio")


def test_check_move_rejects_unknown_unit():
    with pytest.raises(ValueError, match="unit"):
        check_move("gain_db", 26.0, 26.0, "V")


def test_later_offset_is_two_ring_time_constants():
    # A ring that falls by e in 34.4 samples
    fit = Tone(0.5, 0.0, 1.65, 100, radius=np.exp(-1 / 34.4), angle=1.6)
    assert later_offset(fit) == 69
    assert later_offset(Tone(0.5, 0.0, 1.65, 100)) == 1


@pytest.mark.parametrize("angle, wrapped", [(180, 180), (-180, 180), (190, -170), (-190, 170),
                                            (540, 180), (-57.3, -57.3), (359, -1), (0, 0)])
def test_wrapped_degrees(angle, wrapped):
    assert wrapped_degrees(angle) == pytest.approx(wrapped, abs=1e-9)
