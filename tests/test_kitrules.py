# =============================================================================
# test_kitrules.py  Tie reach and wide-metal spacing on drawn layouts
# =============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from purif.kitrules import KitRuleError, measure_tie_reach, measure_wide_spacing

# Layer numbers typed out again, so that a swapped layer in the module shows
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
TOPMETAL2   = (134, 0)
UPPER_METAL = {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}

TOP       = "top"
TOLERANCE = 0.005  # um
LENGTH    = 5.0    # um, run of the ordinary spacing cases


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
def draw(folder, shapes, name="layout.gds"):
    """Write shapes, a list of (layer, x1, y1, x2, y2) in um, to a GDS with one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / name
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def pair(layer, width, space, run=LENGTH, other=None):
    """Two lines along x, the lower one width wide, the upper one other wide."""
    other = width if other is None else other
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + other)]


def shifted(shapes, dx=0.0, dy=0.0):
    return [(layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy) for layer, x1, y1, x2, y2 in shapes]


def reference():
    """A Metal3 pair with 0.26 um of margin, far from the rest, so that one gap is measured."""
    return shifted(pair(METAL3, 0.5, 0.5), dy=-50)


def padded(layer, width, space, pads, run=LENGTH, pitch=1.0, offset=0.0):
    """A line width wide, and above it a 0.3 um line carrying 0.4 um pads on its far side."""
    shapes = [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + 0.3)]
    for k in range(pads):
        x = pitch * (k + 0.5)
        y = width + space + offset
        shapes.append((layer, x - 0.2, y, x + 0.2, y + 0.4))
    return shapes


def mirrored(shapes):
    """Upside down about y = 0."""
    return [(layer, x1, -y2, x2, -y1) for layer, x1, y1, x2, y2 in shapes]


# -----------------------------------------------------------------------------
# Substrate tie reach
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("far, failing", [(19.0, False), (21.0, True)])
def test_tie_distance(tmp_path, far, failing):
    path = draw(tmp_path, tie(0, 0, 1, 2) + nplus(10, 0, 1 + far, 2))
    reach = measure_tie_reach(path, TOP)
    assert reach.max_um == pytest.approx(far, abs=TOLERANCE)
    assert reach.far_um2 == pytest.approx(2 * (far - 20) if failing else 0, abs=0.01)
    assert reach.nplus_um2 == pytest.approx(2 * (far - 9), abs=0.01)
    assert reach.tie_um2 == pytest.approx(2, abs=0.01)


def test_tie_distance_is_euclidean(tmp_path):
    # Corner to corner at (9, 12), where Manhattan reads 21 and Chebyshev 12
    path = draw(tmp_path, tie(0, 0, 1, 1) + nplus(7, 9, 10, 13))
    assert measure_tie_reach(path, TOP).max_um == pytest.approx(15, abs=TOLERANCE)


def test_tie_reach_inside_ring(tmp_path):
    ring = (tie(0, 0, 50, 1) + tie(0, 49, 50, 50) + tie(0, 1, 1, 49) + tie(49, 1, 50, 49))
    path = draw(tmp_path, ring + nplus(24.5, 24.5, 25.5, 25.5))
    assert measure_tie_reach(path, TOP).max_um == pytest.approx(24, abs=TOLERANCE)


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_tie_worst_of_two_areas(tmp_path, order):
    areas = [nplus(3, 0, 8, 2), nplus(-14, 0, -10, 2)]
    if order == "far_first":
        areas.reverse()
    path = draw(tmp_path, areas[0] + tie(0, 0, 1, 2) + areas[1])
    assert measure_tie_reach(path, TOP).max_um == pytest.approx(14, abs=TOLERANCE)


@pytest.mark.parametrize("order", ["left_first", "right_first"])
def test_tie_nearest_of_two(tmp_path, order):
    ties = [tie(0, 0, 1, 2), tie(31, 0, 32, 2)]
    if order == "right_first":
        ties.reverse()
    path = draw(tmp_path, ties[0] + nplus(1.5, 0, 30.5, 2) + ties[1])
    assert measure_tie_reach(path, TOP).max_um == pytest.approx(15, abs=TOLERANCE)


@pytest.mark.parametrize("cover", [PSD, NSD_BLOCK, NWELL, PWELL_BLOCK])
def test_tie_reach_skips_covered_activ(tmp_path, cover):
    path = draw(tmp_path, tie(0, 0, 1, 2) + nplus(3, 0, 6, 2)
                + nplus(40, 0, 45, 2) + [(cover, 39, -1, 46, 3)])
    assert measure_tie_reach(path, TOP).max_um == pytest.approx(5, abs=TOLERANCE)


def test_tie_in_nwell_is_no_tie(tmp_path):
    path = draw(tmp_path, tie(0, 0, 1, 2) + [(NWELL, -1, -1, 2, 3)] + nplus(5, 0, 6, 2))
    with pytest.raises(KitRuleError, match="no substrate tie"):
        measure_tie_reach(path, TOP)


def test_no_nplus_reads_zero(tmp_path):
    path = draw(tmp_path, tie(0, 0, 1, 2) + [(METAL1, 0, 0, 1, 1)])
    reach = measure_tie_reach(path, TOP)
    assert (reach.max_um, reach.far_um2, reach.nplus_um2) == (0, 0, 0)


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("space, count", [(0.21, 1), (0.22, 0), (0.23, 0)])
def test_metal1_wide(tmp_path, space, count):
    spacing = measure_wide_spacing(draw(tmp_path, pair(METAL1, 0.5, space)), TOP)
    assert spacing.violations["Metal1"] == count
    assert spacing.total == count
    assert spacing.margin_um == pytest.approx(space - 0.22, abs=1e-6)


def test_metal1_wide_beside_narrow(tmp_path):
    spacing = measure_wide_spacing(draw(tmp_path, pair(METAL1, 0.5, 0.2, other=0.2)), TOP)
    assert spacing.violations["Metal1"] == 1
    assert spacing.margin_um == pytest.approx(-0.02, abs=1e-6)


@pytest.mark.parametrize("width", [0.28, 0.30])
def test_metal1_narrow_does_not_count(tmp_path, width):
    spacing = measure_wide_spacing(draw(tmp_path, pair(METAL1, width, 0.2) + reference()), TOP)
    assert spacing.total == 0
    assert spacing.pairs == 1
    assert spacing.margin_um == pytest.approx(0.26, abs=1e-6)


@pytest.mark.parametrize("run, count", [(0.9, 0), (1.0, 0), (1.2, 1)])
def test_metal1_short_run_does_not_count(tmp_path, run, count):
    shapes = pair(METAL1, 0.5, 0.2, run=run) + reference()
    spacing = measure_wide_spacing(draw(tmp_path, shapes), TOP)
    assert spacing.total == count
    assert spacing.pairs == 1 + count


def test_metal1_offset_run(tmp_path):
    # Lines 5 um long that overlap by 0.8 um along x
    lines = pair(METAL1, 0.5, 0.2)
    path = draw(tmp_path, [lines[0], shifted([lines[1]], dx=4.2)[0]] + reference())
    spacing = measure_wide_spacing(path, TOP)
    assert (spacing.total, spacing.pairs) == (0, 1)


@pytest.mark.parametrize("flip", [False, True], ids=["pads_above", "pads_below"])
@pytest.mark.parametrize("layer, space, count", [
    (METAL1, 0.20, 1), (METAL2, 0.22, 1), (METAL2, 0.25, 0)])
def test_padded_line(tmp_path, flip, layer, space, count):
    # Pads every 1 um leave 0.6 um of bare line between them, shorter than
    # the 1 um run, so the run counts only on the merged line.
    shapes = padded(layer, 0.8, space, pads=5)
    spacing = measure_wide_spacing(draw(tmp_path, mirrored(shapes) if flip else shapes), TOP)
    name = "Metal1" if layer == METAL1 else "Metal2"
    required = 0.22 if layer == METAL1 else 0.24
    assert spacing.violations[name] == count
    assert spacing.total == count
    assert spacing.pairs == 1
    assert spacing.margin_um == pytest.approx(space - required, abs=1e-6)


@pytest.mark.parametrize("order", ["padded_first", "plain_first"])
def test_padded_line_sets_the_margin(tmp_path, order):
    groups = [padded(METAL2, 0.8, 0.22, pads=5), shifted(pair(METAL2, 0.8, 0.30), dy=10)]
    if order == "plain_first":
        groups.reverse()
    spacing = measure_wide_spacing(draw(tmp_path, sum(groups, [])), TOP)
    assert spacing.violations["Metal2"] == 1
    assert spacing.pairs == 2
    assert spacing.margin_um == pytest.approx(-0.02, abs=1e-6)


def test_narrow_line_of_one_polygon(tmp_path):
    # A 0.3 um line joined to a 0.8 um line at one end, 0.22 um beside it
    shapes = pair(METAL2, 0.8, 0.22, other=0.3) + [(METAL2, 4.5, 0, 5, 1.32)]
    spacing = measure_wide_spacing(draw(tmp_path, shapes), TOP)
    assert spacing.violations["Metal2"] == 1
    assert spacing.margin_um == pytest.approx(-0.02, abs=1e-6)


def test_nothing_measured_fails(tmp_path):
    # Only narrow lines and a wide line with nothing near it
    shapes = pair(METAL2, 0.3, 0.22) + [(METAL2, 0, 20, 5, 25)]
    with pytest.raises(KitRuleError, match="nothing was measured"):
        measure_wide_spacing(draw(tmp_path, shapes), TOP)


@pytest.mark.parametrize("layer", UPPER_METAL)
@pytest.mark.parametrize("space, count", [(0.23, 1), (0.25, 0)])
def test_upper_metal_wide(tmp_path, layer, space, count):
    spacing = measure_wide_spacing(draw(tmp_path, pair(UPPER_METAL[layer], 0.5, space)), TOP)
    assert spacing.violations[layer] == count
    assert spacing.total == count
    assert spacing.margin_um == pytest.approx(space - 0.24, abs=1e-6)


@pytest.mark.parametrize("layer", UPPER_METAL)
def test_upper_metal_width_threshold(tmp_path, layer):
    # 0.35 um is wide on Metal1 and not above
    shapes = pair(METAL1, 0.35, 0.21) + pair(UPPER_METAL[layer], 0.35, 0.21)
    spacing = measure_wide_spacing(draw(tmp_path, shapes), TOP)
    assert spacing.violations["Metal1"] == 1
    assert spacing.violations[layer] == 0


@pytest.mark.parametrize("layer", [METAL1, *UPPER_METAL.values()])
@pytest.mark.parametrize("space, run, count", [(0.59, 12, 1), (0.61, 12, 0), (0.59, 9, 0)])
def test_ten_micron_rule(tmp_path, layer, space, run, count):
    spacing = measure_wide_spacing(draw(tmp_path, pair(layer, 12, space, run=run)), TOP)
    assert spacing.total == count
    if run > 10:
        assert spacing.margin_um == pytest.approx(space - 0.6, abs=1e-6)


def test_ten_micron_rule_needs_width(tmp_path):
    spacing = measure_wide_spacing(draw(tmp_path, pair(METAL2, 9, 0.5, run=12)), TOP)
    assert spacing.total == 0
    assert spacing.margin_um == pytest.approx(0.26, abs=1e-6)


@pytest.mark.parametrize("width, space, run, count, margin", [
    (6, 4.9, 60, 1, -0.1), (6, 5.1, 60, 0, 0.1), (6, 4.9, 40, 0, 0.26), (4, 4.9, 60, 0, 0.26)])
def test_topmetal2(tmp_path, width, space, run, count, margin):
    shapes = pair(TOPMETAL2, width, space, run=run) + reference()
    spacing = measure_wide_spacing(draw(tmp_path, shapes), TOP)
    assert spacing.violations["TopMetal2"] == count
    assert spacing.total == count
    assert spacing.margin_um == pytest.approx(margin, abs=1e-6)


def test_gap_on_both_rules_counts_once(tmp_path):
    spacing = measure_wide_spacing(draw(tmp_path, pair(METAL1, 12, 0.2, run=12)), TOP)
    assert spacing.violations["Metal1"] == 1
    assert spacing.margin_um == pytest.approx(-0.4, abs=1e-6)


@pytest.mark.parametrize("order", ["metal1_first", "metal2_first"])
def test_smallest_margin(tmp_path, order):
    groups = [pair(METAL1, 0.5, 0.25), shifted(pair(METAL1, 0.5, 0.30), dy=10),
              shifted(pair(METAL2, 0.5, 0.26), dy=20)]
    if order == "metal2_first":
        groups.reverse()
    spacing = measure_wide_spacing(draw(tmp_path, sum(groups, [])), TOP)
    assert spacing.total == 0
    assert spacing.pairs == 3
    assert spacing.margin_um == pytest.approx(0.02, abs=1e-6)


# -----------------------------------------------------------------------------
# Against the kit's deck
# -----------------------------------------------------------------------------
# Each case is a cell of one layout, which the kit's KLayout deck checks in one
# run on one thread. The counts are ours and the deck's. The deck faces the
# wide parts against the metal with shielding, so it misses two wide lines and
# a line of the wide line's own polygon.
DECK_CASES = {
    # name                   shapes                                              ours  kit
    "metal1_wide_021":       (pair(METAL1, 0.5, 0.21),                              1,   0),
    "metal1_narrow_020":     (pair(METAL1, 0.5, 0.20, other=0.2),                   1,   1),
    "metal1_narrow_022":     (pair(METAL1, 0.5, 0.22, other=0.2),                   0,   0),
    "metal1_thin_030":       (pair(METAL1, 0.30, 0.20),                             0,   0),
    "metal1_run_100":        (pair(METAL1, 0.5, 0.20, run=1.0, other=0.2),          0,   0),
    "metal1_run_120":        (pair(METAL1, 0.5, 0.20, run=1.2, other=0.2),          1,   1),
    "metal2_padded_022":     (padded(METAL2, 0.8, 0.22, pads=5),                    1,   1),
    "metal2_padded_025":     (padded(METAL2, 0.8, 0.25, pads=5),                    0,   0),
    "metal2_padded_below":   (mirrored(padded(METAL2, 0.8, 0.22, pads=5)),          1,   1),
    "metal2_wide_023":       (pair(METAL2, 0.8, 0.23),                              1,   0),
    "metal2_one_polygon":    (pair(METAL2, 0.8, 0.22, other=0.3)
                              + [(METAL2, 4.5, 0, 5, 1.32)],                        1,   0),
    "metal3_narrow_023":     (pair(METAL3, 0.5, 0.23, other=0.3),                   1,   1),
    "metal4_ten_059":        (pair(UPPER_METAL["Metal4"], 12, 0.59, run=12,
                                   other=0.3),                                      1,   1),
    "metal5_ten_run_9":      (pair(UPPER_METAL["Metal5"], 12, 0.59, run=9,
                                   other=0.3),                                      0,   0),
    "topmetal2_49":          (pair(TOPMETAL2, 6, 4.9, run=60, other=3),             1,   1),
    "topmetal2_run_40":      (pair(TOPMETAL2, 6, 4.9, run=40, other=3),             0,   0),
}
DECK_RULE = re.compile(r"(M[1-5]|TM2)\.(e|f|bR)")
DECK_LAYER = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5",
              "TM2": "TopMetal2"}
DECK_PITCH = 100.0  # um between cases


def kit_deck():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's deck cannot run"
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    assert path.is_file(), f"{path}: the kit's DRC runner is missing"
    return path


@pytest.fixture(scope="module")
def deck_counts(tmp_path_factory):
    """Merged markers of the kit's wide-metal rules, by case and layer."""
    folder = tmp_path_factory.mktemp("deck")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    for index, (name, (shapes, _, _)) in enumerate(DECK_CASES.items()):
        cell = layout.create_cell(name)
        for layer, *box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, index * DECK_PITCH)))
    path = folder / "cases.gds"
    layout.write(str(path))

    run = folder / "drc"
    command = [sys.executable, str(kit_deck()), f"--path={path}", f"--topcell={TOP}",
               "--table=metal1", "--table=metaln", "--table=topmetal2", "--mp=1",
               "--density_thr=1", "--no_density", "--no_feol", f"--run_dir={run}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    reports = sorted(run.glob("*.lyrdb"))
    log = result.stdout[-2000:] + result.stderr[-2000:]
    assert len(reports) == 1, f"the kit's deck wrote no report:\n{log}"

    # The deck runs hierarchically and reports each marker in its case's cell
    report = rdb.ReportDatabase("deck")
    report.load(str(reports[0]))
    markers = {}
    for category in report.each_category():
        match = DECK_RULE.fullmatch(category.name())
        if not match:
            continue
        for item in report.each_item_per_category(category.rdb_id()):
            case = report.cell_by_id(item.cell_id()).name()
            assert case in DECK_CASES, f"{category.name()}: marker in cell {case}"
            for value in item.each_value():
                assert value.is_edge_pair(), f"{category.name()}: marker is no edge pair"
                pair = value.edge_pair().to_itype(layout.dbu)
                region = markers.setdefault((case, DECK_LAYER[match.group(1)]), db.Region())
                region.insert(pair.polygon(1))
    return {key: region.merged().count() for key, region in markers.items()}


def own_counts(folder, name):
    shapes = DECK_CASES[name][0]
    try:
        return measure_wide_spacing(draw(folder, shapes), TOP).violations
    except KitRuleError as error:
        assert "nothing was measured" in str(error)
        return {}


@pytest.mark.parametrize("name", DECK_CASES)
def test_against_kit_deck(tmp_path, deck_counts, name):
    _, ours, kit = DECK_CASES[name]
    own = own_counts(tmp_path, name)
    layers = {layer for case, layer in deck_counts if case == name}
    layers |= {layer for layer, count in own.items() if count}
    assert sum(own.values()) == ours
    assert sum(count for (case, _), count in deck_counts.items() if case == name) == kit
    for layer in layers:
        if ours == kit:
            assert own.get(layer, 0) == deck_counts.get((name, layer), 0), layer


def test_kit_deck_flags_something(deck_counts):
    assert sum(deck_counts.values()) == sum(kit for _, _, kit in DECK_CASES.values())


# -----------------------------------------------------------------------------
# Broken inputs
# -----------------------------------------------------------------------------
MEASURES = [measure_tie_reach, measure_wide_spacing]


@pytest.mark.parametrize("measure", MEASURES)
def test_missing_file(tmp_path, measure):
    with pytest.raises(KitRuleError, match="no such layout"):
        measure(tmp_path / "absent.gds", TOP)


@pytest.mark.parametrize("measure", MEASURES)
@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)),
                                     b"not a layout\n" * 20])
def test_garbled_file(tmp_path, measure, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(KitRuleError, match="unreadable"):
        measure(path, TOP)


@pytest.mark.parametrize("measure", MEASURES)
def test_truncated_file(tmp_path, measure):
    path = draw(tmp_path, tie(0, 0, 1, 2) + nplus(3, 0, 6, 2))
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(KitRuleError, match="unreadable"):
        measure(path, TOP)


@pytest.mark.parametrize("measure", MEASURES)
def test_empty_cell(tmp_path, measure):
    with pytest.raises(KitRuleError, match="empty"):
        measure(draw(tmp_path, []), TOP)


@pytest.mark.parametrize("measure", MEASURES)
def test_missing_cell(tmp_path, measure):
    with pytest.raises(KitRuleError, match="no cell"):
        measure(draw(tmp_path, tie(0, 0, 1, 2)), "nocell")


def test_nplus_without_tie(tmp_path):
    with pytest.raises(KitRuleError, match="no substrate tie"):
        measure_tie_reach(draw(tmp_path, nplus(0, 0, 5, 2)), TOP)


# -----------------------------------------------------------------------------
# Link to the extracted netlist
# -----------------------------------------------------------------------------
def load_bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "kit_rules.py"
    spec = importlib.util.spec_from_file_location("kit_rules_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_netlist_defines_the_cell(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* extracted\n.subckt purif_opamp inp inn out\n.ends\n")
    load_bench().check_netlist(netlist, "purif_opamp")


@pytest.mark.parametrize("content", ["* nothing\n", ".subckt other a b\n.ends\n",
                                     ".subckt purif_opamp_x a\n.ends\n"])
def test_netlist_without_the_cell_fails(tmp_path, content):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(content)
    with pytest.raises(KitRuleError, match="no subcircuit purif_opamp"):
        load_bench().check_netlist(netlist, "purif_opamp")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(KitRuleError, match="cannot read"):
        load_bench().check_netlist(tmp_path / "none.spice", "purif_opamp")
