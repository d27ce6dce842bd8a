# =============================================================================
# test_waveform.py  Record reading, crossings and clock sampling
# =============================================================================
from pathlib import Path

import numpy as np
import pytest

from purif.waveform import (WaveformError, clock_edges, crossings, integrate, read_columns,
                            sample, sample_instants)

CASES = Path(__file__).parent / "cases"


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def test_read_ngspice_wrdata():
    data = read_columns(CASES / "wrdata_ok.dat", 4)
    assert data.shape == (10, 4)
    assert data[0, 0] == 1e-9
    assert data[6, 1] == 3.3
    assert data[-1, 3] == pytest.approx(6.33229066e-05)


@pytest.mark.parametrize("name, reason", [
    ("garbled_token.dat",  "not a number"),
    ("short_row.dat",      "3 values, expected 4"),
    ("nan_value.dat",      "not finite"),
    ("no_header.dat",      "header line"),
    ("header_only.dat",    "0 rows"),
    ("time_backwards.dat", "backwards"),
    ("absent.dat",         "cannot read"),
])
def test_bad_files_raise(name, reason):
    with pytest.raises(WaveformError, match=reason):
        read_columns(CASES / name, 4)


def test_wrong_column_count_raises():
    with pytest.raises(WaveformError, match="header has 4 names, expected 6"):
        read_columns(CASES / "wrdata_ok.dat", 6)


def test_short_file_raises():
    with pytest.raises(WaveformError, match="10 rows"):
        read_columns(CASES / "wrdata_ok.dat", 4, min_rows=11)


# -----------------------------------------------------------------------------
# Crossings and sampling
# -----------------------------------------------------------------------------
def test_crossings_at_the_middle_of_the_own_swing():
    # 0.6 V to 3.0 V, so the middle is 1.8 V and not 1.65 V
    time = np.array([0.0, 1.0, 1.5, 2.0, 5.0, 5.2, 6.0, 9.0])
    volts = np.array([0.6, 0.6, 1.2, 3.0, 3.0, 2.4, 0.6, 0.6])
    assert crossings(time, volts, "rising") == pytest.approx([1.5 + 0.5 * 0.6 / 1.8])
    assert crossings(time, volts, "falling") == pytest.approx([5.2 + 0.8 * 0.6 / 1.8])


def test_crossings_need_a_direction():
    with pytest.raises(ValueError):
        crossings(np.arange(3.0), np.arange(3.0), "up")


def test_clock_needs_three_falling_edges(record):
    clock = record(42.8e6, 2)
    with pytest.raises(WaveformError, match="2 falling clock edges"):
        clock_edges(clock.time, clock.p1())


def test_clock_period_ignores_a_missing_pulse(record):
    clock = record(42.8e6, 30)
    p1 = clock.p1()
    p1[(clock.time > 2 * clock.period) & (clock.time < 3 * clock.period)] = 0.0
    edges, period = clock_edges(clock.time, p1)
    assert len(edges) == 29
    assert period == pytest.approx(clock.period, rel=1e-9)


def test_samples_just_before_each_falling_edge(record):
    clock = record(42.8e6, 30)
    instants, fs = sample_instants(clock.time, clock.p1())
    assert fs == pytest.approx(42.8e6, rel=1e-9)
    assert instants == pytest.approx(clock.instants, abs=1e-15)


def test_sample_outside_the_record_raises():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(WaveformError, match="outside"):
        sample(time, time, np.array([0.5, 2.5]))


def test_integrate_interpolates_the_ends():
    time = np.array([0.0, 0.7, 2.0, 3.0])
    values = 2.0 * time + 1.0
    assert integrate(time, values, 0.5, 2.5) == pytest.approx(8.0, rel=1e-12)
    with pytest.raises(WaveformError, match="outside"):
        integrate(time, values, -1.0, 2.0)
