# =============================================================================
# test_posts.py  Bench post scripts on synthetic run folders
# =============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import Record, write_dat
from test_phases import CASE_A, phase_record
from test_ringfit import ring_record

ROOT = Path(__file__).resolve().parent.parent
FS   = 42.8e6


def run_post(script, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def assert_failed(result, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


# -----------------------------------------------------------------------------
# ring_post.py
# -----------------------------------------------------------------------------
def write_ring(folder, fs, f0, q):
    clock, vout, vin = ring_record(Record, fs, f0, q)
    p1 = clock.p1()
    vdd = np.full(len(clock.time), 3.3)
    ivdd = 4e-3 + 1e-3 * (p1 / 3.3)  # 1 mA more while p1 is high
    names = ["time", "v(vout)", "v(vin)", "v(p1)", "v(vdd_pin)", "i(vdd)"]
    write_dat(folder / "ring.dat", names, [clock.time, vout, vin, p1, vdd, ivdd])


@pytest.mark.parametrize("mode, fs, f0, name, scale", [
    ("fm", 42.8e6, 10.7e6, "f0_mhz", 1e6),
    ("am", 1.82e6, 455e3, "f0_khz", 1e3),
])
def test_ring_post(tmp_path, mode, fs, f0, name, scale):
    write_ring(tmp_path, fs, f0, 20)
    result = figures(run_post("ring_post.py", tmp_path, mode))
    assert list(result) == [name, "q", "power_mw"]
    assert result[name] == pytest.approx(f0 / scale, rel=1e-5)
    assert result["q"] == pytest.approx(20, rel=1e-4)

    # p1 averages half its swing, so 3.3 V at 4.5 mA
    assert result["power_mw"] == pytest.approx(14.85, rel=1e-5)


def test_ring_post_rejects_garbled_row(tmp_path):
    write_ring(tmp_path, FS, 10.7e6, 20)
    lines = (tmp_path / "ring.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "ring.dat").write_text("\n".join(lines) + "\n")
    assert_failed(run_post("ring_post.py", tmp_path, "fm"), "not a number")


def test_ring_post_rejects_missing_file(tmp_path):
    assert_failed(run_post("ring_post.py", tmp_path, "fm"), "cannot read")


def test_ring_post_rejects_unknown_mode(tmp_path):
    write_ring(tmp_path, FS, 10.7e6, 20)
    result = run_post("ring_post.py", tmp_path, "sw")
    assert result.returncode != 0 and result.stdout == ""


# -----------------------------------------------------------------------------
# tone_post.py
# -----------------------------------------------------------------------------
def write_tones(folder, frequency=10.7e6, start=4.6648e-6, periods=300):
    """Signal gain 20 (26.02 dB), supply gain 0.5 (PSR 32.04 dB), v2 at 1.5 times vout."""
    names = ["time", "v(vout)", "v(vin)", "v(vdd_pin)", "v(p1)"]
    for name, signal_amplitude, supply_amplitude, gain in [
            ("tone_sig.dat", 0.01, 0.0, 20.0), ("tone_vdd.dat", 0.0, 0.01, 0.5)]:
        clock = Record(FS, periods)
        clock.time = np.union1d(clock.time, clock.instants)
        p1 = clock.p1()
        on = clock.time >= 0.5e-6
        wave = np.cos(2 * np.pi * frequency * clock.time + 0.4) * on
        vin = 1.65 + signal_amplitude * wave
        vdd = 3.3 + supply_amplitude * wave + 0.05 * p1 / 3.3

        # Settling shown as three times the final amplitude
        settled = np.where(clock.instants >= start, 1.0, 3.0)
        held = np.cos(2 * np.pi * frequency * clock.instants + 0.4 - 1.0) * settled
        amplitude = gain * max(signal_amplitude, supply_amplitude)
        vout = clock.held(1.65 + amplitude * held, np.full(periods, 1.65))
        if name == "tone_sig.dat":
            v2 = clock.held(1.65 - 1.5 * amplitude * held, np.full(periods, 1.65))
            write_dat(folder / name, names + ["v(v2)"], [clock.time, vout, vin, vdd, p1, v2])
        else:
            write_dat(folder / name, names, [clock.time, vout, vin, vdd, p1])


def test_tone_post(tmp_path):
    write_tones(tmp_path)
    result = figures(run_post("tone_post.py", tmp_path))
    assert list(result) == ["gain_db", "psr_db", "vout_mv", "v2_ratio"]
    assert result["gain_db"] == pytest.approx(26.0206, abs=1e-3)
    assert result["psr_db"] == pytest.approx(32.0412, abs=1e-3)
    assert result["vout_mv"] == pytest.approx(200.0, rel=1e-3)
    assert result["v2_ratio"] == pytest.approx(1.5, rel=1e-3)


def test_tone_post_options(tmp_path):
    # 10.5 MHz at 1.0 us: window from 1.0 + 7*20/(pi*10.5) = 5.2441 us
    write_tones(tmp_path, frequency=10.5e6, start=5.2441e-6)
    result = figures(run_post("tone_post.py", tmp_path, "--tone-on-us", "1.0",
                              "--frequency-mhz", "10.5", "--q", "20"))
    assert result["gain_db"] == pytest.approx(26.0206, abs=1e-3)


def test_tone_post_fewer_constants(tmp_path):
    # 0.3 us and 5 constants: window from 0.3 + 5*20/(pi*10.7) = 3.2748 us. The
    # record ends at 4.2 us, before a window of 7 constants would open.
    write_tones(tmp_path, start=3.2748e-6, periods=180)
    result = figures(run_post("tone_post.py", tmp_path, "--tone-on-us", "0.3",
                              "--constants", "5"))
    assert result["gain_db"] == pytest.approx(26.0206, abs=1e-3)


def test_tone_post_rejects_garbled_supply_record(tmp_path):
    write_tones(tmp_path)
    lines = (tmp_path / "tone_vdd.dat").read_text().splitlines()
    lines[-1] = lines[-1].rsplit(None, 1)[0]
    (tmp_path / "tone_vdd.dat").write_text("\n".join(lines) + "\n")
    assert_failed(run_post("tone_post.py", tmp_path), "4 values, expected 5")


def test_tone_post_needs_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "tone_post.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert_failed(result, "SIGNOFF_DIR")


# -----------------------------------------------------------------------------
# phase_post.py
# -----------------------------------------------------------------------------
def test_phase_post(tmp_path):
    time, waves = phase_record(**CASE_A)
    write_dat(tmp_path / "phases.dat", ["time", *waves], [time, *waves.values()])
    result = figures(run_post("phase_post.py", tmp_path))
    assert result == pytest.approx({"nonoverlap_min_ns": 0.60, "nonoverlap_max_ns": 0.90,
                                    "lead_min_ns": 0.21, "lead_max_ns": 0.40}, abs=1e-3)


def test_phase_post_rejects_too_few_edges(tmp_path):
    time, waves = phase_record(cycles=2, **CASE_A)
    write_dat(tmp_path / "phases.dat", ["time", *waves], [time, *waves.values()])
    assert_failed(run_post("phase_post.py", tmp_path), "falling clock edges")
