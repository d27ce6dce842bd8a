# =============================================================================
# test_records.py  Area estimate and run-record helpers
# =============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import area  # noqa: E402
import merge_check  # noqa: E402
import run_records  # noqa: E402

NETLIST = """.subckt top a b vss
XC1  a   vss  cap_cmim w=10u l=20u
XA   a b vss  purif_child
XB   b a vss  purif_child
XO   a b vss  purif_opamp
.ends top
.subckt purif_child p m vss
XU   p   m    cap_cmim w=4u l=4u
XU2  p   m    cap_cmim w=4u l=4u
.ends purif_child
"""


# -----------------------------------------------------------------------------
# Area
# -----------------------------------------------------------------------------
def test_plate_area_counts_borders_and_calls(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    found = area.subcircuits([path])
    total, opamps = area.plate_area("top", found, 100.0)
    # 11.2 x 21.2 for the top cap, four 5.2 x 5.2 units in the two children
    assert total == pytest.approx(11.2 * 21.2 + 4 * 5.2 * 5.2, abs=1e-9)
    assert opamps == 1


def test_plate_area_of_a_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace(".subckt purif_child", ".subckt purif_other"))
    with pytest.raises(ValueError, match="purif_child"):
        area.plate_area("top", area.subcircuits([path]), 100.0)


# -----------------------------------------------------------------------------
# CPU time of a run
# -----------------------------------------------------------------------------
def test_children_cpu_reads_the_last_times_line():
    output = "figures\n0m0.010s 0m0.002s\n2m30.500s 0m1.500s\n"
    assert merge_check.children_cpu(output) == pytest.approx(152.0, abs=1e-9)


def test_children_cpu_without_times_fails():
    with pytest.raises(merge_check.CheckError):
        merge_check.children_cpu("no times here\n2m30s\n")


# -----------------------------------------------------------------------------
# Printed figures of a sign-off run
# -----------------------------------------------------------------------------
def test_printed_reads_deck_post_and_command_logs(tmp_path):
    deck = tmp_path / "spec" / "fm_ring" / "tt"
    deck.mkdir(parents=True)
    (deck / "run.log").write_text("vgs_peak_v = 3.2\nNote: chatter = words\n")
    (deck / "post.log").write_text("f0_mhz = 10.7\nq = nan\n")
    command = tmp_path / "spec" / "model" / "ss_cold"
    command.mkdir(parents=True)
    (command / "command.log").write_text("f0_error_pct = -0.02\n")
    runs = run_records.printed(tmp_path)
    assert runs == [("fm_ring", "tt", {"vgs_peak_v": "3.2", "f0_mhz": "10.7"}),
                    ("model", "ss_cold", {"f0_error_pct": "-0.02"})]


def test_printed_without_a_log_fails(tmp_path):
    (tmp_path / "spec" / "fm_ring" / "tt").mkdir(parents=True)
    with pytest.raises(run_records.RecordError, match="no log"):
        run_records.printed(tmp_path)
