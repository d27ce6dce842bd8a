# =============================================================================
# test_phases.py  Clock non-overlap and lead on synthetic phases
# =============================================================================
import numpy as np
import pytest

from purif.phases import NAMES, measure_phases
from purif.waveform import WaveformError

PERIOD = 1 / 42.8e6
START  = 2e-9
EDGE   = 0.3e-9
NS     = 1e-9

# Swing of each waveform, unequal so that a shared threshold moves the crossings
SWING = {name: (0.0, 3.3) for name in NAMES} | {"p1e": (0.5, 3.0), "p2b": (0.0, 3.6)}


# -----------------------------------------------------------------------------
# Synthetic phases
# -----------------------------------------------------------------------------
def cycle_events(gap_12, gap_21, lead_1, lead_1b, lead_2, lead_2b):
    """Edge times (ns from the cycle start) as {name: (rise, fall)}.

    Phase 1 is last turned off by p1b and first turned on by p1e. Phase 2 is
    first turned on by p2b and last turned off by p2 itself.
    """
    off_1 = 11.0
    on_2 = off_1 + gap_12
    off_2 = PERIOD / NS - gap_21
    return {
        "p1":   (0.08, off_1 - 0.12),
        "p1e":  (0.0, off_1 - 0.12 - lead_1),
        "p1b":  (off_1, 0.20),
        "p1eb": (off_1 - lead_1b, 0.10),
        "p2":   (on_2 + 0.10, off_2),
        "p2e":  (on_2 + 0.05, off_2 - lead_2),
        "p2b":  (off_2 - 0.05, on_2),
        "p2eb": (off_2 - 0.05 - lead_2b, on_2 + 0.15),
    }


def phase_record(cycles=20, end=None, **timing):
    """Clocks whose first cycle is a start-up one with 50 ps of non-overlap."""
    first = cycle_events(**(timing | dict(gap_12=0.05, gap_21=0.05)))
    steady = cycle_events(**timing)

    knots, values = {}, {}
    for name in NAMES:
        low, high = SWING[name]
        complement = name.endswith("b")
        times, levels = [0.0], [high if complement else low]
        for n in range(cycles):
            rise, fall = (first if n == 0 else steady)[name]
            base = START + n * PERIOD
            for at, level in sorted([(rise, high), (fall, low)]):
                centre = base + at * NS
                times += [centre - EDGE / 2, centre + EDGE / 2]
                levels += [levels[-1], level]
        knots[name], values[name] = np.array(times), np.array(levels)

    stop = end if end is not None else START + cycles * PERIOD
    rng = np.random.default_rng(7)
    time = np.unique(np.concatenate(
        [knot[knot < stop] for knot in knots.values()]
        + [rng.uniform(0, stop, 30 * cycles), [stop]]))
    waves = {name: np.interp(time, knots[name], values[name]) for name in NAMES}
    return time, waves


CASE_A = dict(gap_12=0.90, gap_21=0.60, lead_1=0.40, lead_1b=0.33, lead_2=0.26, lead_2b=0.21)
CASE_B = dict(gap_12=0.55, gap_21=0.85, lead_1=0.22, lead_1b=0.18, lead_2=0.45, lead_2b=0.30)


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("timing", [CASE_A, CASE_B], ids=["12_wider", "21_wider"])
def test_phase_timing(timing):
    time, waves = phase_record(**timing)
    result = measure_phases(time, waves)

    assert result.nonoverlap_12 / NS == pytest.approx(timing["gap_12"], abs=1e-3)
    assert result.nonoverlap_21 / NS == pytest.approx(timing["gap_21"], abs=1e-3)
    assert result.lead_1 / NS == pytest.approx(timing["lead_1"], abs=1e-3)
    assert result.lead_1b / NS == pytest.approx(timing["lead_1b"], abs=1e-3)
    assert result.lead_2 / NS == pytest.approx(timing["lead_2"], abs=1e-3)
    assert result.lead_2b / NS == pytest.approx(timing["lead_2b"], abs=1e-3)
    assert len(result.nonoverlap_12) == 19


def test_phase_extremes_in_both_orders():
    a = measure_phases(*phase_record(**CASE_A))
    b = measure_phases(*phase_record(**CASE_B))
    assert a.nonoverlap.min() / NS == pytest.approx(0.60, abs=1e-3)
    assert a.nonoverlap.max() / NS == pytest.approx(0.90, abs=1e-3)
    assert a.lead.min() / NS == pytest.approx(0.21, abs=1e-3)
    assert a.lead.max() / NS == pytest.approx(0.40, abs=1e-3)
    assert b.nonoverlap.min() / NS == pytest.approx(0.55, abs=1e-3)
    assert b.nonoverlap.max() / NS == pytest.approx(0.85, abs=1e-3)
    assert b.lead.min() / NS == pytest.approx(0.18, abs=1e-3)
    assert b.lead.max() / NS == pytest.approx(0.45, abs=1e-3)


def test_record_cut_inside_a_transition():
    # Ends after phase 1 turns off and before phase 2 turns on
    cut = START + 19 * PERIOD + (11.0 + 0.45) * NS
    result = measure_phases(*phase_record(end=cut, **CASE_A))
    assert result.nonoverlap.min() / NS == pytest.approx(0.60, abs=1e-3)
    assert result.nonoverlap.max() / NS == pytest.approx(0.90, abs=1e-3)


def test_stuck_phase_fails():
    time, waves = phase_record(**CASE_A)
    waves["p2eb"] = np.full(len(time), 3.3)
    with pytest.raises(WaveformError, match="never switches"):
        measure_phases(time, waves)


def test_missing_edge_fails():
    time, waves = phase_record(**CASE_A)
    hold = (time > START + 8.3 * PERIOD) & (time < START + 9.3 * PERIOD)
    waves["p2e"][hold] = 0.0
    with pytest.raises(WaveformError, match="misses an edge"):
        measure_phases(time, waves)
