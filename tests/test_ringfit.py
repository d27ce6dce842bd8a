# =============================================================================
# test_ringfit.py  Ring fit and supply power on synthetic records
# =============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import damped
from purif.ringfit import (SETTLE_PERIODS, fit_ring, measure_ring, step_time, supply_current,
                           supply_power)
from purif.waveform import WaveformError, sample

BENCHES = Path(__file__).resolve().parent.parent / "benches"

CASES = [
    pytest.param(42.8e6, 10.7e6, 20, id="fm"),
    pytest.param(42.8e6, 10.55e6, 16, id="fm_low"),
    pytest.param(1.82e6, 458.6e3, 24, id="am_high"),
]

STEP_PERIOD = 40
PERIODS     = 200
OFFSET      = 1.2
DRIFT       = 0.5e-3 / (PERIODS - STEP_PERIOD)  # ramp a clock period
NOISE       = 0.1e-3  # about twice the 60 uV fit residual of the settled rings


# -----------------------------------------------------------------------------
# Synthetic ring record
# -----------------------------------------------------------------------------
def ring_record(record, fs, f0, q, drift=0.0, settling=0.0, periods=PERIODS, noise=0.0):
    """Step at STEP_PERIOD + 0.3, ring on v1 in phase 1, an unrelated ring in phase 2."""
    clock = record(fs, periods)
    n = np.arange(periods)
    after = n - STEP_PERIOD

    # A start-up ring at other poles before the step and a kick just after it,
    # both of which the fit window must leave out
    phase1 = OFFSET + damped(periods, 0.15 * fs, 30, fs, amplitude=0.04)
    phase1[STEP_PERIOD:STEP_PERIOD + 2] = OFFSET + 0.3
    ring = damped(periods - STEP_PERIOD, f0, q, fs, amplitude=0.05)
    baseline = drift * after / (periods - STEP_PERIOD) + settling * np.exp(-after / 60)
    phase1[STEP_PERIOD + 2:] = OFFSET + ring[2:] + baseline[STEP_PERIOD + 2:]
    phase1 += noise * np.random.default_rng(7).standard_normal(periods)

    phase2 = 1.0 + damped(periods, 0.1 * fs, 5, fs, amplitude=0.08, phase=1.0)

    step = (STEP_PERIOD + 0.3) * clock.period
    return clock, clock.held(phase1, phase2), clock.step(step, 1.65, 1.70)


# -----------------------------------------------------------------------------
# Predictor on samples
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("fs, f0, q", CASES)
def test_fit_ring_exact_samples(fs, f0, q):
    fit = fit_ring(0.6 + damped(100, f0, q, fs), fs)
    assert fit.f0 == pytest.approx(f0, rel=1e-9)
    assert fit.q == pytest.approx(q, rel=1e-7)
    assert fit.radius < 1
    assert fit.c == pytest.approx(0.6 * (1 - fit.a1 - fit.a2), rel=1e-6)


def test_fit_ring_q_formula_at_low_q():
    # Low Q tells the exact formula from theta/(-2 ln r)
    fit = fit_ring(damped(60, 10.7e6, 1.5, 42.8e6), 42.8e6)
    assert fit.q == pytest.approx(1.5, rel=1e-7)


def test_fit_ring_rejects_real_pole():
    n = np.arange(60)
    with pytest.raises(WaveformError, match="real"):
        fit_ring(0.9 ** n + 0.5 ** n + 0.1, 42.8e6)


def test_fit_ring_rejects_growing_ring():
    n = np.arange(60)
    with pytest.raises(WaveformError, match="decay"):
        fit_ring(1.05 ** n * np.cos(1.2 * n), 42.8e6)


def test_fit_ring_rejects_clipped_limit_cycle():
    # A rail-to-rail oscillation near 7 MHz, as a filter with a large-signal
    # limit cycle gives it: the predictor alone reads it as Q 11 at 7.35 MHz.
    n = np.arange(100)
    samples = np.clip(1.65 + 2.0 * np.sin(2 * np.pi * 7.13e6 / 42.8e6 * n), 0.0, 3.1)
    with pytest.raises(WaveformError, match="not a second-order ring"):
        fit_ring(samples, 42.8e6)


def test_fit_ring_accepts_small_settling_residue():
    # 0.1% of ring amplitude in clock-to-clock residue is still a ring
    n = np.arange(100)
    samples = 0.6 + damped(100, 10.7e6, 20, 42.8e6) + 1e-3 * (-1.0) ** n
    fit = fit_ring(samples, 42.8e6)
    assert fit.f0 == pytest.approx(10.7e6, rel=2e-3)


def test_fit_ring_rejects_constant_samples():
    with pytest.raises(WaveformError, match="determine"):
        fit_ring(np.full(40, 1.2), 42.8e6)


def test_fit_ring_rejects_too_few_samples():
    samples = damped(19, 10.7e6, 20, 42.8e6)
    with pytest.raises(WaveformError, match="19 ring samples"):
        fit_ring(samples, 42.8e6)


# -----------------------------------------------------------------------------
# Whole record
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("fs, f0, q", CASES)
def test_measure_ring_with_offset(record, fs, f0, q):
    clock, vout, vin = ring_record(record, fs, f0, q)
    fit = measure_ring(clock.time, vout, vin, clock.p1())
    assert fit.f0 == pytest.approx(f0, rel=1e-6)
    assert fit.q == pytest.approx(q, rel=1e-5)
    assert fit.count == PERIODS - STEP_PERIOD - 2


@pytest.mark.parametrize("fs, f0, q", CASES)
def test_measure_ring_with_drifting_baseline(record, fs, f0, q):
    # 0.5 mV of ramp and 0.5 mV of slow settling against a 50 mV ring.
    # Larger drift pulls Q down fast (2 mV of ramp reads Q 11% low).
    clock, vout, vin = ring_record(record, fs, f0, q, drift=0.5e-3, settling=0.5e-3)
    fit = measure_ring(clock.time, vout, vin, clock.p1())
    assert fit.f0 == pytest.approx(f0, rel=1e-3)
    assert fit.q == pytest.approx(q, rel=0.02)


# -----------------------------------------------------------------------------
# Record length of the ring benches
# -----------------------------------------------------------------------------
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9}


def spice_number(token):
    number, suffix = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnumkg])?", token.lower()).groups()
    return float(number) * SUFFIXES.get(suffix, 1.0)


def bench_count(name):
    """Clock periods from the ring fit window start to the end of the bench's record."""
    deck = (BENCHES / f"{name}.sp").read_text()
    params = {key: spice_number(value)
              for key, value in re.findall(r"^\.param\s+(\w+)\s*=\s*([-+0-9.e]+\w*)\s*$",
                                           deck, flags=re.M)}
    stop = re.search(r"^tran\s+\S+\s+(\S+)", deck, flags=re.M).group(1)
    if stop != "$&tstop":
        assert spice_number(stop) == params["tstop"], f"{name}: tran stops at {stop}, tstop is {params['tstop']}"
    return int((params["tstop"] - params["tstep"]) * params["fclk"]) - SETTLE_PERIODS


@pytest.mark.parametrize("bench, fs, centre", [
    pytest.param("fm_ring", 42.8e6, 10.7e6, id="fm"),
    pytest.param("am_ring", 1.82e6, 455e3, id="am"),
])
@pytest.mark.parametrize("detune", [-0.015, 0.0, 0.015])
@pytest.mark.parametrize("q", [16, 20, 24, 28])
def test_measure_ring_at_bench_length(record, bench, fs, centre, detune, q):
    # The drift, settling and start-up ring of the tests above, with sample noise
    count = bench_count(bench)
    periods = STEP_PERIOD + SETTLE_PERIODS + count
    f0 = centre * (1 + detune)
    clock, vout, vin = ring_record(record, fs, f0, q, drift=DRIFT * (periods - STEP_PERIOD),
                                   settling=0.5e-3, periods=periods, noise=NOISE)
    fit = measure_ring(clock.time, vout, vin, clock.p1())
    assert fit.count == count
    assert fit.f0 == pytest.approx(f0, rel=5e-4)
    assert fit.q == pytest.approx(q, rel=0.01)


def test_record_tells_the_edges_apart(record):
    # Sampling before the rising edge reads the phase 2 ring instead
    clock, vout, vin = ring_record(record, 42.8e6, 10.7e6, 20)
    window = clock.rise[STEP_PERIOD + 3:] - 0.02 * clock.period
    try:
        fit = fit_ring(sample(clock.time, vout, window), 1 / clock.period)
    except WaveformError:
        return
    assert abs(fit.f0 / 10.7e6 - 1) > 0.1


def test_measure_ring_rejects_short_ring(record):
    clock, vout, vin = ring_record(record, 42.8e6, 10.7e6, 20, periods=STEP_PERIOD + 20)
    with pytest.raises(WaveformError, match="ring samples"):
        measure_ring(clock.time, vout, vin, clock.p1())


def test_step_time_finds_falling_step(record):
    at = 7.4 / 42.8e6
    clock = record(42.8e6, 20, extra_times=[at, at + 0.3e-9])
    vin = clock.step(at, 1.70, 1.65) + 0.002 * np.sin(clock.time * 1e7)
    assert at <= step_time(clock.time, vin) < at + 0.3e-9


# -----------------------------------------------------------------------------
# Supply power
# -----------------------------------------------------------------------------
def test_supply_power_over_whole_periods(record):
    # Base 3.3 V at 4 mA with a 0.1-period pulse of 3.1 V at 24 mA after each
    # p1 rise: 0.9*13.2 + 0.1*74.4 = 19.32 mW. The mean of v times the mean of
    # i would read 19.68 mW. Other currents lie outside the 8 periods.
    pulse_edge = 1e-14
    period = 1 / 42.8e6
    rise = (np.arange(60) + 0.125) * period
    knots = np.column_stack((rise, rise + pulse_edge,
                             rise + 0.1 * period - pulse_edge, rise + 0.1 * period)).ravel()
    clock = record(42.8e6, 60, extra_times=knots)
    step = 40.3 * period

    pulse = np.interp(clock.time, knots, np.tile([0.0, 1.0, 1.0, 0.0], len(rise)))
    vdd = 3.3 - 0.2 * pulse
    ivdd = 4e-3 + 20e-3 * pulse
    ivdd += 4e-3 * (clock.time < 31.4 * period)
    ivdd += 2e-3 * clock.step(step, 0.0, 1.0)

    power = supply_power(clock.time, vdd, ivdd, clock.p1(), step)
    assert power == pytest.approx(19.32e-3, rel=1e-4)

    # 0.9*4 + 0.1*24 = 6 mA over the same periods
    current = supply_current(clock.time, ivdd, clock.p1(), step)
    assert current == pytest.approx(6e-3, rel=1e-4)


def test_supply_power_needs_eight_periods(record):
    clock = record(42.8e6, 30)
    p1 = clock.p1()
    volts = np.full(len(clock.time), 3.3)
    with pytest.raises(WaveformError, match="before the step"):
        supply_power(clock.time, volts, volts * 1e-3, p1, 7.5 * clock.period)
    with pytest.raises(WaveformError, match="before the step"):
        supply_current(clock.time, volts * 1e-3, p1, 7.5 * clock.period)
