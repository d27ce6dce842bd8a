# =============================================================================
# test_posts.py  Bench post scripts on synthetic run folders
# =============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import Record, damped, write_dat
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
    assert list(result) == [name, "q", "power_mw", "idd_ma"]
    assert result[name] == pytest.approx(f0 / scale, rel=1e-5)
    assert result["q"] == pytest.approx(20, rel=1e-4)

    # p1 averages half its swing, so 3.3 V at 4.5 mA
    assert result["power_mw"] == pytest.approx(14.85, rel=1e-5)
    assert result["idd_ma"] == pytest.approx(4.5, rel=1e-5)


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
TONE_NAMES = ["time", "v(vout)", "v(vinp)", "v(vddpin)", "v(p1)", "v(v2)"]
BENCH      = 129  # clock periods of the bench's 3.0 us records
RECORD     = 236  # clock periods of 5.5 us records


def write_tones(folder, frequency=10.7e6, start=1.1e-6, periods=RECORD, skew=0.0, lag=1.0,
                drift=0.0, onset_radius=None):
    """Signal gain 20 (26.02 dB), supply gain 0.5 (PSR 32.04 dB), v2 at 1.5 times vout.

    The output lags vin by lag (rad) and carries 3 mV of the tone's second
    harmonic besides.

    Both runs share a start-up ring of 0.6 V at the filter's pole, over a hundred
    times the supply response, and its frequency lies drift rad a sample above
    the pole's at the record start, a shift that decays with 1.15 us. Before
    start the output follows other poles. The supply onset ring decays with the
    filter's pole, or with onset_radius a sample where given.
    """
    theta = 2 * np.pi * 10.72e6 / FS
    log_radius = -theta / np.sqrt(4 * 21.5 ** 2 - 1)
    shift_decay = np.exp(-1 / (FS * 1.15e-6))
    onset_log_radius = log_radius if onset_radius is None else np.log(onset_radius)
    for name, sign in [("tone_plus.dat", 1.0), ("tone_minus.dat", -1.0)]:
        clock = Record(FS, periods, seed=2 if sign > 0 else 5)
        clock.time = np.union1d(clock.time, clock.instants)
        p1 = clock.p1()
        on = clock.time >= 0.2e-6
        wave = np.cos(2 * np.pi * frequency * clock.time + 0.4) * on
        vin = 1.65 + 0.025 * wave
        vdd = 3.3 + sign * 0.01 * wave + 0.05 * p1 / 3.3

        n = np.arange(periods)
        held = np.cos(2 * np.pi * frequency * clock.instants + 0.4 - lag)
        ring_phase = theta * n + drift * (1 - shift_decay ** n) / (1 - shift_decay) + 0.8
        startup = 0.6 * np.exp(log_radius * n) * np.cos(ring_phase)
        startup[clock.instants < start] = 0.3 * np.cos(1.1 * n[clock.instants < start])
        onset = sign * 2e-3 * np.exp(onset_log_radius * n) * np.cos(theta * n + 2.0)
        harmonic = 0.003 * np.cos(4 * np.pi * frequency * clock.instants + 0.3)
        output = 0.5 * held + harmonic + sign * 0.005 * np.cos(2 * np.pi * frequency * clock.instants)
        vout = clock.held(1.65 + output + startup + onset, np.full(periods, 1.65))
        v2 = clock.held(1.65 - 0.75 * held - 0.8 * startup, np.full(periods, 1.65))
        delay = skew if sign < 0 else 0.0
        write_dat(folder / name, TONE_NAMES, [clock.time + delay, vout, vin, vdd, p1, v2])


def refusals(result):
    """{figure: reason} from the post's lines on stderr."""
    found = {}
    for line in result.stderr.splitlines():
        name, reason = line.removeprefix("tone_post: ").split(" refused: ", 1)
        found[name] = reason
    return found


def test_tone_post(tmp_path):
    write_tones(tmp_path)
    result = run_post("tone_post.py", tmp_path)
    found = figures(result)
    assert list(found) == ["gain_db", "psr_db", "vout_mv", "v2_ratio", "phase_deg"]
    assert found["gain_db"] == pytest.approx(26.0206, abs=1e-3)
    assert found["psr_db"] == pytest.approx(32.0412, abs=1e-3)
    assert found["vout_mv"] == pytest.approx(500.0, rel=1e-4)
    assert found["v2_ratio"] == pytest.approx(1.5, rel=1e-4)
    assert found["phase_deg"] == pytest.approx(-57.2958, abs=1e-3)
    assert result.stderr == ""


def test_tone_post_options(tmp_path):
    # A window from 0.3 us takes in the other poles before 0.8 us and fails
    write_tones(tmp_path, frequency=10.5e6, start=0.8e-6, periods=RECORD - 10)
    result = figures(run_post("tone_post.py", tmp_path, "--start-us", "0.8",
                              "--frequency-mhz", "10.5"))
    assert result["gain_db"] == pytest.approx(26.0206, abs=1e-3)
    assert result["psr_db"] == pytest.approx(32.0412, abs=1e-3)
    assert_failed(run_post("tone_post.py", tmp_path, "--start-us", "0.3",
                           "--frequency-mhz", "10.5"), "tone_post:")


def test_tone_post_phase_wraps(tmp_path):
    # An output 3.3 rad behind vin is 170.924 degrees ahead of it
    write_tones(tmp_path, lag=3.3)
    found = figures(run_post("tone_post.py", tmp_path))
    assert found["phase_deg"] == pytest.approx(170.9237, abs=1e-3)


def test_tone_post_refuses_bench_length_records(tmp_path):
    # The second window of a 3.0 us record is too short to check any figure
    write_tones(tmp_path, periods=BENCH)
    result = run_post("tone_post.py", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    reasons = refusals(result)
    assert list(reasons) == ["gain_db", "psr_db", "vout_mv", "v2_ratio", "phase_deg"]
    assert all("cannot check it" in reason for reason in reasons.values())


def test_tone_post_keeps_signal_figures_beside_refused_supply(tmp_path):
    # An onset ring that grows in the supply response alone
    write_tones(tmp_path, onset_radius=1.01)
    result = run_post("tone_post.py", tmp_path)
    found = figures(result)
    assert list(found) == ["gain_db", "vout_mv", "v2_ratio", "phase_deg"]
    assert found["gain_db"] == pytest.approx(26.0206, abs=1e-3)
    assert found["v2_ratio"] == pytest.approx(1.5, rel=1e-4)
    assert list(refusals(result)) == ["psr_db"]
    assert "supply fit: ring pole at 10.72 MHz" in refusals(result)["psr_db"]


def test_tone_post_refuses_figures_that_move(tmp_path):
    # A start-up ring that drifts in frequency, read from 0.5 us on 150 periods:
    # gain, vout and psr read 0.15 dB low and move by 0.125 dB from 1.65 us on
    write_tones(tmp_path, start=0.5e-6, periods=150, drift=0.08)
    result = run_post("tone_post.py", tmp_path, "--start-us", "0.5")
    found = figures(result)
    assert list(found) == ["v2_ratio", "phase_deg"]
    assert found["v2_ratio"] == pytest.approx(1.5, rel=0.0116)
    assert found["phase_deg"] == pytest.approx(-57.2958, abs=0.66)
    reasons = refusals(result)
    assert list(reasons) == ["gain_db", "psr_db", "vout_mv"]
    for name, reason in reasons.items():
        assert reason.startswith(f"{name} moves by +0.1")


def test_tone_post_rejects_garbled_record(tmp_path):
    write_tones(tmp_path)
    lines = (tmp_path / "tone_minus.dat").read_text().splitlines()
    lines[-1] = lines[-1].rsplit(None, 1)[0]
    (tmp_path / "tone_minus.dat").write_text("\n".join(lines) + "\n")
    assert_failed(run_post("tone_post.py", tmp_path), "5 values, expected 6")


def test_tone_post_rejects_missing_run(tmp_path):
    write_tones(tmp_path)
    (tmp_path / "tone_minus.dat").unlink()
    assert_failed(run_post("tone_post.py", tmp_path), "cannot read")


def test_tone_post_rejects_runs_on_other_clocks(tmp_path):
    write_tones(tmp_path, skew=0.1 / FS)
    assert_failed(run_post("tone_post.py", tmp_path), "do not share their clock")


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


# -----------------------------------------------------------------------------
# powerup_post.py
# -----------------------------------------------------------------------------
POWERUP_NAMES = ["time", "v(vout)", "v(vcms)", "v(xdut.p1)", "v(vddpin)"]


def write_powerup(folder, periods, amplitude):
    """A ring about 2 mV above a 1.65 V vcm in powerup.dat; its samples."""
    clock = Record(FS, periods)
    samples = 1.652 + damped(periods, 10.69e6, 22, FS, amplitude=amplitude)
    level = np.full(len(clock.time), 1.650)
    write_dat(folder / "powerup.dat", POWERUP_NAMES,
              [clock.time, clock.held(samples, samples), level, clock.p1(), level * 2])
    return clock, samples


def test_powerup_post_reads_the_ring(tmp_path):
    # The ring from the 20th period on
    periods = 64
    write_powerup(tmp_path, periods, 0.2)
    found = figures(run_post("powerup_post.py", tmp_path, "--start-us", f"{20e6 / FS:.6f}"))
    assert found["powerup_f0_mhz"] == pytest.approx(10.69, rel=1e-5)
    assert found["powerup_q"] == pytest.approx(22, rel=1e-3)
    assert found["powerup_level_mv"] == pytest.approx(2.0, rel=1e-3)
    theta = 2 * np.pi * 10.69e6 / FS
    radius = np.exp(-theta / np.sqrt(4 * 22 * 22 - 1))
    assert found["powerup_ring_mv"] == pytest.approx(200 * radius ** (periods - 1), rel=1e-3)


def test_powerup_post_rejects_garbled_record(tmp_path):
    (tmp_path / "powerup.dat").write_text("time v(vout) v(vcms) v(xdut.p1) v(vddpin)\n0 1 2 x 4\n")
    assert_failed(run_post("powerup_post.py", tmp_path), "not a number")


def test_powerup_post_needs_its_record(tmp_path):
    assert_failed(run_post("powerup_post.py", tmp_path), "powerup.dat")


def test_powerup_post_settling_time(tmp_path):
    # Level from the last 44 samples; the first sample from which the ring
    # stays within 1 mV of it
    clock, samples = write_powerup(tmp_path, 300, 0.3)
    found = figures(run_post("powerup_post.py", tmp_path, "--settle-mv", "1"))
    settled = np.mean(samples[-44:])
    outside = np.flatnonzero(np.abs(samples - settled) > 1e-3)
    instants = clock.instants
    assert found["powerup_settle_us"] == pytest.approx(instants[outside[-1] + 1] * 1e6, rel=1e-6)
    wider = figures(run_post("powerup_post.py", tmp_path, "--settle-mv", "2"))
    assert found["powerup_settle_us"] - wider["powerup_settle_us"] > 0.3
