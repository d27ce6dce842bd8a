# =============================================================================
# test_merge_fingers.py  Finger merging of extracted netlists
# =============================================================================
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from merge_fingers import NetlistError, merge, schematic_signatures, value  # noqa: E402

CASE = (ROOT / "tests/cases/extracted_fingers.spice").read_text()


def instances(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "sg13_hv" in line:
            params = dict(word.split("=", 1) for word in words[6:])
            found[words[0]] = (words[1:6], {key: value(text) for key, text in params.items()})
    return found


def test_flipped_fingers_merge_with_areas_on_their_nets():
    merged, summary = merge(CASE)
    nets, params = instances(merged)["X0"]
    assert nets == ["tail", "inp", "d1", "vss", "sg13_hv_nmos"]
    assert params["m"] == 2
    assert params["w"] * 1e6 == pytest.approx(5, abs=1e-9)
    # tail side: X0's as (2p) and X1's ad (3p); d1 side: X0's ad (1p) and X1's as (4p)
    assert params["as"] * 1e12 == pytest.approx(2.5, abs=1e-9)
    assert params["ad"] * 1e12 == pytest.approx(2.5, abs=1e-9)
    assert params["ps"] * 1e6 == pytest.approx(6.5, abs=1e-9)
    assert params["pd"] * 1e6 == pytest.approx(6.5, abs=1e-9)
    assert params["pre_layout"] == 0


def test_unequal_areas_stay_on_their_own_side():
    text = CASE.replace("X1 d1 inp tail vss sg13_hv_nmos ad=3p pd=7u as=4p",
                        "X1 d1 inp tail vss sg13_hv_nmos ad=7p pd=7u as=4p")
    params = instances(merge(text)[0])["X0"][1]
    assert params["as"] * 1e12 == pytest.approx(4.5, abs=1e-9)
    assert params["ad"] * 1e12 == pytest.approx(2.5, abs=1e-9)


def test_other_length_or_gate_is_not_merged():
    found = instances(merge(CASE)[0])
    assert "X2" in found and "X3" in found
    assert "m" not in found["X2"][1] and "m" not in found["X3"][1]
    assert found["X3"][1]["l"] * 1e6 == pytest.approx(0.5, abs=1e-9)


def test_device_on_one_net_dropped_and_kit_area_fingers_kept_apart():
    merged, summary = merge(CASE)
    found = instances(merged)
    assert "X4" not in found
    assert summary == {"fingers": 8, "dropped": 1, "kept": 0, "instances": 6}
    assert found["X5"][1]["as"] == 0 and found["X5"][1]["ad"] == 0
    assert found["X6"][1]["as"] * 1e12 == pytest.approx(5, abs=1e-9)


def test_wiring_and_other_devices_kept():
    merged, _ = merge(CASE)
    for line in ("Cw0 d1 vss 1.5e-15", "Cw1 out tail 2.5e-16", "Rfloat0 net_1_2 0 1e15",
                 "X8 out out vss rppd l=1u w=2u b=0", ".subckt pair inp inn out vdd vss", ".ends pair"):
        assert line in merged.splitlines()
    assert merged.splitlines()[-1] == ".ends pair"


def test_total_width_of_each_group_kept():
    merged, _ = merge(CASE)
    total = 0.0
    for nets, params in instances(merged).values():
        total += params["w"] * params.get("m", 1)
    # eight fingers less the one on a single net
    assert total * 1e6 == pytest.approx(5 * 6 + 4, abs=1e-9)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(" as=2p ps=6u", " ps=6u"), "no as"),
    (lambda text: text.replace("w=4u", "w=four"), "not a number"),
    (lambda text: text.replace("pre_layout=0\nX1", "pre_layout\nX1"), "without a value"),
    (lambda text: text.replace("X7 d1 d1 vdd vdd sg13_hv_pmos", "X7 d1 d1 vdd vdd sg13_hv_pmos ng=2"), "not one finger"),
    (lambda text: text.replace("X7 d1 d1 vdd vdd sg13_hv_pmos", "X7 d1 d1 vdd vdd sg13_hv_pmos m=2"), "not one finger"),
    (lambda text: text.replace(".ends pair", ""), "no complete"),
    (lambda text: "", "no complete"),
    (lambda text: re.sub(r"^X\d+ .*sg13_hv.*$\n", "", text, flags=re.M), "no MOS"),
    (lambda text: text + "X9 a b c d sg13_hv_nmos w=1u l=1u as=1p ad=1p ps=1u pd=1u\n", "outside"),
])
def test_garbled_netlist_fails(damage, message):
    with pytest.raises(NetlistError, match=message):
        merge(damage(CASE))


SCHEMATIC = """.subckt pair inp inn out vdd vss
xin_p  d1  inp tail vss sg13_hv_nmos w=10u l=0.45u ng=2
xin_n  out inn tail vss sg13_hv_nmos w=5u  l=0.45u ng=1
xload  d1  d1  vdd  vdd sg13_hv_pmos w=4u  l=0.5u  ng=1
.ends pair
"""


def test_kept_fingers_stay_apart_and_come_first():
    keep = schematic_signatures(SCHEMATIC, ["xin_p", "xload"])
    merged, summary = merge(CASE, keep)
    lines = [line for line in merged.splitlines() if line.startswith("X")]
    assert [line.split()[0] for line in lines[:3]] == ["X0", "X1", "X7"]
    assert lines[0] == "X0 tail inp d1 vss sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.45u pre_layout=0"
    assert summary == {"fingers": 8, "dropped": 1, "kept": 3, "instances": 7}
    assert "m=" not in " ".join(lines[:3])


def test_fingers_only_keeps_every_finger_in_the_same_order():
    keep = schematic_signatures(SCHEMATIC, ["xin_p", "xload"])
    merged, _ = merge(CASE, keep)
    fingers, summary = merge(CASE, keep, fingers_only=True)
    names = [line.split()[0] for line in fingers.splitlines() if line.startswith("X") and "sg13" in line]
    assert names == ["X0", "X1", "X7", "X2", "X3", "X5", "X6"]
    assert summary["instances"] == 7 and "m=" not in fingers
    first = [line.split()[0] for line in merged.splitlines() if line.startswith("X")][:3]
    assert names[:3] == first


def test_keep_of_an_unknown_device_fails():
    with pytest.raises(NetlistError, match="xnone"):
        schematic_signatures(SCHEMATIC, ["xin_p", "xnone"])


def test_keep_that_matches_no_finger_fails():
    keep = schematic_signatures(SCHEMATIC.replace("l=0.45u ng=2", "l=1u ng=2"), ["xin_p"])
    with pytest.raises(NetlistError, match="no finger"):
        merge(CASE, keep)


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()
