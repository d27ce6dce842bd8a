# =============================================================================
# test_kitrules.py  Tie reach and wide-metal spacing on drawn layouts
# =============================================================================
import klayout.db as db
import pytest

from purif.kitrules import KitRuleError, MARGIN_REACH, measure_tie_reach, measure_wide_spacing

# Layer numbers typed out again, so that a swapped layer in the module shows
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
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
    spacing = measure_wide_spacing(draw(tmp_path, pair(METAL1, width, 0.2)), TOP)
    assert spacing.total == 0
    assert spacing.pairs == 0
    assert spacing.margin_um == MARGIN_REACH


@pytest.mark.parametrize("run, count", [(0.9, 0), (1.0, 0), (1.2, 1)])
def test_metal1_short_run_does_not_count(tmp_path, run, count):
    spacing = measure_wide_spacing(draw(tmp_path, pair(METAL1, 0.5, 0.2, run=run)), TOP)
    assert spacing.total == count


def test_metal1_offset_run(tmp_path):
    # Lines 5 um long that overlap by 0.8 um along x
    lines = pair(METAL1, 0.5, 0.2)
    path = draw(tmp_path, [lines[0], shifted([lines[1]], dx=4.2)[0]])
    assert measure_wide_spacing(path, TOP).total == 0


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


@pytest.mark.parametrize("width, space, run, count", [
    (6, 4.9, 60, 1), (6, 5.1, 60, 0), (6, 4.9, 40, 0), (4, 4.9, 60, 0)])
def test_topmetal2(tmp_path, width, space, run, count):
    spacing = measure_wide_spacing(draw(tmp_path, pair(TOPMETAL2, width, space, run=run)), TOP)
    assert spacing.violations["TopMetal2"] == count
    assert spacing.total == count
    if count:
        assert spacing.margin_um == pytest.approx(-0.1, abs=1e-6)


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
