# =============================================================================
# test_crossings.py  Figure parsing and judging of the crossing runs
# =============================================================================
import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools/crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

Row, Run = crossings.Row, crossings.Run

NGSPICE_LOG = """\
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
No. of Data Rows : 401
iq_ma = 2.52798
ugf_fm_mhz          =  2.958330e+02
pm_fm_deg = 60.0237
tdelay = 1.5e-09 targ= 3.0e-09 trig= 1.5e-09
Reference value =  1.00000e-09
"""

UGF  = Row("opamp_ugf", "opamp_ac", "ugf_fm_mhz", 150, None, "MHz")
PM   = Row("opamp_pm_fm", "opamp_ac", "pm_fm_deg", 55, None, "deg")
A1   = Row("a1_settling", "settle", "a1_error_pct", -0.3, 0.3, "%")
GAP  = Row("clock_nonoverlap_max", "clock_phases", "nonoverlap_max_ns", None, 0.8, "ns")


def run_with(text, bench_rows):
    run = Run("case", "bench")
    run.figures, run.garbled = crossings.parse_figures(text, {row.figure for row in bench_rows})
    return crossings.judge(run, bench_rows)


def sim_folder(tmp_path, run_log, post_log=None):
    folder = tmp_path / "spec/settle/tt_passive_wcs"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return tmp_path


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------
def test_figures_from_an_ngspice_log():
    figures, garbled = crossings.parse_figures(NGSPICE_LOG, {"ugf_fm_mhz", "pm_fm_deg"})
    assert figures == {"iq_ma": [2.52798], "ugf_fm_mhz": [295.833], "pm_fm_deg": [60.0237],
                       "tdelay": [1.5e-9]}
    assert garbled == {}


def test_repeated_figure_keeps_every_value():
    figures, _ = crossings.parse_figures("x1_per_v1_mv = 0.2\nx1_per_v1_mv = -0.7\n")
    assert figures == {"x1_per_v1_mv": [0.2, -0.7]}


@pytest.mark.parametrize("value", ["6o.2", "nan", "inf", "-", "60.0 deg"])
def test_garbled_expected_figure_fails(value):
    run = run_with(f"ugf_fm_mhz = 300\npm_fm_deg = {value}\n", [UGF, PM])
    assert run.status == "garbled figure: pm_fm_deg"
    assert run.garbled == {"pm_fm_deg": value}
    assert run.verdict == {"opamp_ugf": "yes", "opamp_pm_fm": "no figure"}


def test_missing_figure_fails():
    run = run_with("ugf_fm_mhz = 300\n", [UGF, PM])
    assert run.status == "missing figure: pm_fm_deg"
    assert run.verdict["opamp_pm_fm"] == "no figure"


def test_log_without_figures_fails():
    run = run_with("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", [UGF])
    assert run.status == "crash: no figures printed"


def test_failed_simulation_keeps_its_status():
    run = Run("case", "opamp_ac", status="time-out")
    run.figures = {"ugf_fm_mhz": [300.0]}
    assert crossings.judge(run, [UGF]).status == "time-out"


# -----------------------------------------------------------------------------
# Judging
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("value, verdict", [(149.9, "no"), (150.0, "yes"), (300.0, "yes")])
def test_lower_limit(value, verdict):
    run = run_with(f"ugf_fm_mhz = {value}\n", [UGF])
    assert run.status == "ok"
    assert run.verdict == {"opamp_ugf": verdict}


@pytest.mark.parametrize("value, verdict", [(0.81, "no"), (0.8, "yes"), (0.4, "yes")])
def test_upper_limit(value, verdict):
    assert run_with(f"nonoverlap_max_ns = {value}\n", [GAP]).verdict == {"clock_nonoverlap_max": verdict}


@pytest.mark.parametrize("value, verdict", [(-0.31, "no"), (-0.29, "yes"), (0.29, "yes"), (0.31, "no")])
def test_two_sided_limit(value, verdict):
    assert run_with(f"a1_error_pct = {value}\n", [A1]).verdict == {"a1_settling": verdict}


@pytest.mark.parametrize("values", [(0.1, 0.5), (0.5, 0.1)])
def test_every_value_must_meet(values):
    text = "".join(f"a1_error_pct = {value}\n" for value in values)
    assert run_with(text, [A1]).verdict == {"a1_settling": "no"}


# -----------------------------------------------------------------------------
# Run folders and configuration
# -----------------------------------------------------------------------------
def test_post_log_adds_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    folder = sim_folder(tmp_path, "Doing analysis at TEMP = 27\n", "a1_error_pct = 0.1\n")
    (figures, garbled), status = crossings.read_run(folder, [A1])
    assert (figures, garbled, status) == ({"a1_error_pct": [0.1]}, {}, "ok")


def test_ngspice_error_is_a_crash(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    folder = sim_folder(tmp_path, "Error: no such vector v(xdut.x1)\na1_error_pct = 0.1\n")
    _, status = crossings.read_run(folder, [A1])
    assert status.startswith("crash: ngspice Error: no such vector")


def test_run_folder_without_log_is_a_crash(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    parsed, status = crossings.read_run(tmp_path, [A1])
    assert parsed is None
    assert status == "crash: 0 run logs in ."


def test_rows_follow_includes(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "limits.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n'
        '[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 50\n'
        '[[spec]]\nname = "power"\nfigure = "ac.power_mw"\nmax = 2\ncorners = ["tt"]\n')
    (tmp_path / "own.toml").write_text(
        'include = "limits.toml"\n'
        '[[corner]]\nname = "tt_passive_bcs"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\nres = "bcs"\n'
        '[[spec]]\nname = "swing"\nfigure = "tran.swing_v"\nmin = -1\nmax = 1\n')
    tables = crossings.load_config(tmp_path / "own.toml")
    assert crossings.rows(tables) == [Row("gain", "ac", "gain_db", 50, None),
                                      Row("swing", "tran", "swing_v", -1, 1)]
    assert sorted(crossings.corners(tables)) == ["tt", "tt_passive_bcs"]


def test_garbled_configuration_fails(tmp_path):
    (tmp_path / "bad.toml").write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = \n')
    with pytest.raises(crossings.ConfigError):
        crossings.load_config(tmp_path / "bad.toml")


def test_record_lists_failed_runs(tmp_path):
    good = run_with("ugf_fm_mhz = 120\n", [UGF])
    bad = run_with("ugf_fm_mhz = 1e2x\n", [UGF])
    good.case, bad.case, good.bench, bad.bench = "tt_passive_wcs", "ss_cold_3v6", "opamp_ac", "opamp_ac"
    corners = {"tt_passive_wcs": {"process": "tt", "vdd": 3.3, "temp": 27, "res": "wcs", "cap": "wcs"},
               "ss_cold": {"process": "ss", "vdd": 3.0, "temp": -20, "res": "wcs", "cap": "wcs"}}
    path = tmp_path / "crossings.csv"
    crossings.write_record(path, [good, bad], corners, [UGF], "schematic view of every cell")

    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by tools/crossings.py, schematic view of every cell"
    table = list(csv.DictReader(lines[1:]))
    assert table[0]["status"] == "ok" and table[0]["missed"] == "opamp_ugf"
    assert table[0]["ugf_fm_mhz"] == "120" and table[0]["meets:opamp_ugf"] == "no"
    assert table[1]["vdd"] == "3.6" and table[1]["temp"] == "-20"
    assert table[1]["status"] == "garbled figure: ugf_fm_mhz" and table[1]["ugf_fm_mhz"] == "1e2x"
