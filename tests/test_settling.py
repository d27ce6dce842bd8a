# =============================================================================
# test_settling.py  Integrator settling and x1 release on synthetic records
# =============================================================================
import numpy as np
import pytest

from purif.settling import measure_release, measure_settling, phase_ends
from purif.waveform import WaveformError

FS      = 42.8e6
PERIOD  = 1 / FS
EDGE    = 0.3e-9
PERIODS = 40
BETA    = 0.27


# -----------------------------------------------------------------------------
# Two-phase integrator record
# -----------------------------------------------------------------------------
def clocks(periods=PERIODS):
    """Piecewise-linear knots of p1e (first half period) and p2e (second half)."""
    starts = np.arange(periods) * PERIOD
    gap = 0.02 * PERIOD
    p1 = [(start + gap, start + PERIOD / 2 - gap) for start in starts]
    p2 = [(start + PERIOD / 2 + gap, start + PERIOD - gap) for start in starts]
    return p1, p2


def wave(windows, end):
    knots, values = [0.0], [0.0]
    for rise, fall in windows:
        knots += [rise, rise + EDGE, fall, fall + EDGE]
        values += [0.0, 3.3, 3.3, 0.0]
    knots.append(end)
    values.append(0.0)
    return np.array(knots), np.array(values)


def integrator(error, steps, offset=0.4e-3, seed=3):
    """Output and virtual ground of an integrator that integrates in p2e and holds in p1e.

    In each p2e the output moves by its step and ends short by error times
    the step; the virtual ground ends beta times that residue away and
    returns to its settled level, which carries a small random part, while
    the following p1e completes the step.
    """
    p1, p2 = clocks(len(steps))
    end = len(steps) * PERIOD
    rng = np.random.default_rng(seed)
    times, output, ground = [0.0], [1.65], [1.5]
    level = 1.65
    for (rise1, fall1), (rise2, fall2), step in zip(p1, p2, steps):
        settled = 1.5 + rng.normal(0, 20e-6)
        residue = -error * step
        times += [rise1 + EDGE, fall1 + EDGE, rise2 + EDGE, fall2 + EDGE]
        output += [level, level, level + step - residue, level + step - residue]
        ground += [settled, settled, settled - BETA * residue + offset,
                   settled - BETA * residue + offset]
        level += step
    times.append(end)
    output.append(level)
    ground.append(1.5)
    grid = np.linspace(0, end, 40 * len(steps))
    t = np.unique(np.concatenate((grid, times)))
    k1, v1 = wave(p1, end)
    k2, v2 = wave(p2, end)
    return (t, np.interp(t, times, output), np.interp(t, times, ground),
            np.interp(t, k1, v1), np.interp(t, k2, v2))


def ring_steps(count=PERIODS):
    n = np.arange(count)
    return 0.4 * np.exp(-n / 60) * np.cos(np.pi / 2 * n + 0.3) + 0.05 * np.sin(0.7 * n)


# -----------------------------------------------------------------------------
# End-of-phase error
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("error", [-0.03, -0.002, 0.0015])
def test_settling_error_read_back(error):
    time, output, ground, p1e, p2e = integrator(error, ring_steps())
    fit = measure_settling(time, output, ground, p2e, p1e, BETA, 0.0)
    assert fit.error == pytest.approx(error, rel=0.02, abs=1e-4)


def test_settling_sign_short_of_final_is_negative():
    time, output, ground, p1e, p2e = integrator(-0.01, ring_steps())
    assert measure_settling(time, output, ground, p2e, p1e, BETA, 0.0).error < -0.009


def test_settling_needs_the_true_feedback_factor():
    # Twice the feedback factor reads half the error
    time, output, ground, p1e, p2e = integrator(-0.01, ring_steps())
    fit = measure_settling(time, output, ground, p2e, p1e, 2 * BETA, 0.0)
    assert fit.error == pytest.approx(-0.005, abs=2e-4)


def test_settling_with_swapped_phases_fails():
    # Read across the wrong interval the output barely steps
    time, output, ground, p1e, p2e = integrator(-0.01, ring_steps())
    with pytest.raises(WaveformError, match="output step spans"):
        measure_settling(time, output, ground, p1e, p2e, BETA, 0.0)


def test_settling_rejects_flat_steps():
    time, output, ground, p1e, p2e = integrator(-0.01, np.full(PERIODS, 1e-3))
    with pytest.raises(WaveformError, match="too little"):
        measure_settling(time, output, ground, p2e, p1e, BETA, 0.0)


def test_settling_rejects_short_record():
    time, output, ground, p1e, p2e = integrator(-0.01, ring_steps(6))
    with pytest.raises(WaveformError, match="integrating phases"):
        measure_settling(time, output, ground, p2e, p1e, BETA, 0.0)


def test_settling_rejects_bad_feedback_factor():
    time, output, ground, p1e, p2e = integrator(-0.01, ring_steps())
    with pytest.raises(WaveformError, match="feedback factor"):
        measure_settling(time, output, ground, p2e, p1e, 0.0, 0.0)


# -----------------------------------------------------------------------------
# x1 release
# -----------------------------------------------------------------------------
def release_record(per_v1, per_v2, periods=PERIODS):
    p1, _ = clocks(periods)
    end = periods * PERIOD
    n = np.arange(periods)
    v1 = 1.65 + 0.4 * np.cos(np.pi / 2 * n)
    v2 = 1.65 + 0.35 * np.sin(np.pi / 2 * n + 0.2) * np.exp(-n / 50)
    times, plate, level1, level2 = [0.0], [1.65], [1.65], [1.65]
    for (rise, fall), a, b in zip(p1, v1, v2):
        error = per_v1 * (a - 1.65) + per_v2 * (b - 1.65) + 0.2e-3
        times += [rise + EDGE, fall - 0.1 * PERIOD, fall + EDGE]
        plate += [1.65 + 5 * error, 1.65 + error, 1.65 + error]
        level1 += [a, a, a]
        level2 += [b, b, b]
    times.append(end)
    plate.append(1.65)
    level1.append(1.65)
    level2.append(1.65)
    t = np.unique(np.concatenate((np.linspace(0, end, 40 * periods), times)))
    knots, clock = wave(p1, end)
    interp = lambda values: np.interp(t, times, values)  # noqa: E731
    return t, interp(plate), np.full(len(t), 1.65), interp(level1), interp(level2), \
        np.interp(t, knots, clock)


@pytest.mark.parametrize("per_v1, per_v2", [(0.5e-3, 2e-3), (2e-3, 0.5e-3), (-1.2e-3, 0.3e-3)])
def test_release_slopes_read_back(per_v1, per_v2):
    time, plate, reference, v1, v2, p1e = release_record(per_v1, per_v2)
    fit = measure_release(time, plate, reference, v1, v2, p1e, 0.0)
    assert fit.per_v1 == pytest.approx(per_v1, abs=2e-5)
    assert fit.per_v2 == pytest.approx(per_v2, abs=2e-5)
    # the fit's constant is the error at v1 = v2 = 0
    assert fit.offset == pytest.approx(0.2e-3 - 1.65 * (per_v1 + per_v2), abs=2e-6)


def test_release_rejects_short_record():
    time, plate, reference, v1, v2, p1e = release_record(1e-3, 1e-3, periods=6)
    with pytest.raises(WaveformError, match="releases"):
        measure_release(time, plate, reference, v1, v2, p1e, 0.0)


def test_release_rejects_still_levels():
    time, plate, reference, v1, v2, p1e = release_record(1e-3, 1e-3)
    with pytest.raises(WaveformError, match="v2 spans"):
        measure_release(time, plate, reference, v1, np.full(len(time), 1.65), p1e, 0.0)


# -----------------------------------------------------------------------------
# Phase ends
# -----------------------------------------------------------------------------
def test_phase_end_is_the_start_of_the_fall():
    # A 0.5 ns fall from 3.3 V starts its last tenth 0.05 ns in
    time = np.array([0, 10e-9, 10.5e-9, 20e-9, 30e-9, 30.5e-9, 40e-9, 50e-9, 50.5e-9, 60e-9])
    clock = np.array([3.3, 3.3, 0, 0, 3.3, 0, 3.3, 3.3, 0, 0])
    ends = phase_ends(time, clock)
    assert ends[0] == pytest.approx(10.05e-9, abs=1e-13)
    assert ends[-1] == pytest.approx(50.05e-9, abs=1e-13)


def test_phase_ends_reject_a_still_clock():
    with pytest.raises(WaveformError, match="does not switch"):
        phase_ends(np.linspace(0, 1e-6, 50), np.full(50, 3.3))
