# =============================================================================
# test_centroid.py  Gate centroids of matched devices on drawn layouts
# =============================================================================
from dataclasses import dataclass, replace

import klayout.db as db
import pytest

from purif.centroid import measure_centroids, read_schematic
from purif.kitrules import KitRuleError

# Layer numbers typed out again, so that a swapped layer in the module shows
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
METAL2  = (10, 0)
VIA1    = (19, 0)
NWELL   = (31, 0)
LABEL   = (10, 25)

TOP       = "core"
PITCH     = 1.6    # um between fingers
WIDTH     = 2.0    # um a finger
LENGTH    = 0.4
TOLERANCE = 1e-4   # um
SUPPLIES  = ("vdd", "vss")
PORTS     = ["inp", "inn", "bias", "vdd", "vss"]
GROUPS    = [("pair", "xin_p", "xin_n"), ("load", "xload_d", "xload_o")]

# Input pair, tail and PMOS mirror load, fingers of 2 um
SCHEMATIC = {
    "xin_p":   "v1   inp  tail vss sg13_hv_nmos w=4u l=0.4u ng=2",
    "xin_n":   "d1   inn  tail vss sg13_hv_nmos w=4u l=0.4u ng=2",
    "xtail":   "tail bias vss  vss sg13_hv_nmos w=2u l=0.4u ng=1",
    "xload_d": "d1   d1   vdd  vdd sg13_hv_pmos w=4u l=0.4u ng=2",
    "xload_o": "v1   d1   vdd  vdd sg13_hv_pmos w=4u l=0.4u ng=2",
}


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Finger:
    """One gate on its own diffusion, at gate centre x and Activ bottom y."""
    x:      float
    y:      float
    gate:   str
    source: str
    drain:  str
    kind:   str = "nmos"
    width:  float = WIDTH
    length: float = LENGTH


DEVICES = {
    "xin_p":   ("inp",  "tail", "v1",  "nmos"),
    "xin_n":   ("inn",  "tail", "d1",  "nmos"),
    "xtail":   ("bias", "vss",  "tail", "nmos"),
    "xload_d": ("d1",   "vdd",  "d1",  "pmos"),
    "xload_o": ("d1",   "vdd",  "v1",  "pmos"),
}


def finger(device, x, y=0.0, **changes):
    gate, source, drain, kind = DEVICES[device]
    return replace(Finger(x, y, gate, source, drain, kind), **changes)


def row(pattern, legend, x=0.0, y=0.0):
    """Fingers of a pattern such as 'ABBA', one a pitch from x."""
    return [finger(legend[letter], x + k * PITCH, y) for k, letter in enumerate(pattern)]


def core(pair="ABBA", load="DOOD", load_y=0.0, other_dy=0.0):
    """Pair, tail and load side by side; other_dy raises the load's xload_o fingers."""
    fingers = row(pair, {"A": "xin_p", "B": "xin_n"})
    fingers.append(finger("xtail", 4.5 * PITCH))
    for k, letter in enumerate(load):
        name = "xload_d" if letter == "D" else "xload_o"
        fingers.append(finger(name, (7 + k) * PITCH, load_y + (other_dy if letter == "O" else 0.0)))
    return fingers


def draw(folder, fingers, ports=PORTS, name="core.gds"):
    """Write fingers to a GDS, each net on a Metal2 line above them, ports labelled."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    # Source, gate and drain contacts of each finger
    columns = []
    for item in fingers:
        x, y, top = item.x, item.y, item.y + item.width
        box(ACTIV, x - 0.7, y, x + 0.7, top)
        box(GATPOLY, x - item.length / 2, y - 0.2, x + item.length / 2, top + 0.6)
        if item.kind == "pmos":
            box(NWELL, x - 1.0, y - 0.6, x + 1.0, top + 1.0)
        columns += [(x - 0.45, y + item.width / 2, item.source), (x, top + 0.4, item.gate),
                    (x + 0.45, y + item.width / 2, item.drain)]
    xs = sorted(x for x, _, _ in columns)
    assert all(b - a > 0.3 for a, b in zip(xs, xs[1:])), "contact columns too close"

    # Metal1 from each contact up to its net's line
    nets = list(dict.fromkeys(net for _, _, net in columns))
    base = max(item.y + item.width for item in fingers) + 2.0
    lines = {net: base + index for index, net in enumerate(nets)}
    for x, y, net in columns:
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box(METAL1, x - 0.08, y - 0.1, x + 0.08, lines[net] + 0.1)
        box(VIA1, x - 0.095, lines[net] - 0.095, x + 0.095, lines[net] + 0.095)
    for net, y in lines.items():
        span = [x for x, _, other in columns if other == net]
        box(METAL2, min(span) - 0.2, y - 0.15, max(span) + 0.2, y + 0.15)
        if net in ports:
            label = db.DText(net, db.DTrans(db.DVector(min(span), y)))
            cell.shapes(layout.layer(*LABEL)).insert(label)

    path = folder / name
    layout.write(str(path))
    return path


def schematic(folder, devices=SCHEMATIC, ports=PORTS, name="core.spice"):
    lines = [f".subckt {TOP} {' '.join(ports)}"]
    lines += [f"{device} {text}" for device, text in devices.items()]
    lines += [".ends"]
    path = folder / name
    path.write_text("* test core\n" + "\n".join(lines) + "\n")
    return path


def measure(folder, fingers, devices=SCHEMATIC, groups=GROUPS):
    path = draw(folder, fingers)
    results = measure_centroids(path, TOP, schematic(folder, devices), groups, SUPPLIES)
    return {group.name: group for group in results}


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_common_centroid_reads_zero(tmp_path):
    result = measure(tmp_path, core())
    for name in ("pair", "load"):
        assert result[name].offset_um == 0
        assert (result[name].first.fingers, result[name].other.fingers) == (2, 2)
        assert result[name].first.width_um == pytest.approx(4.0, abs=1e-6)
    assert result["pair"].first.x_um == pytest.approx(1.5 * PITCH, abs=TOLERANCE)
    assert result["pair"].first.y_um == pytest.approx(WIDTH / 2, abs=TOLERANCE)


@pytest.mark.parametrize("pattern, offset", [("AABB", 2 * PITCH), ("BBAA", 2 * PITCH),
                                             ("ABAB", PITCH), ("BABA", PITCH)])
def test_pair_offset(tmp_path, pattern, offset):
    pair = measure(tmp_path, core(pair=pattern))["pair"]
    assert pair.offset_um == pytest.approx(offset, abs=TOLERANCE)
    assert pair.dx_um == pytest.approx(offset, abs=TOLERANCE)
    assert pair.dy_um == 0


@pytest.mark.parametrize("order", ["p_first", "n_first"])
def test_pair_offset_either_side_first(tmp_path, order):
    groups = [("pair", "xin_p", "xin_n")] if order == "p_first" else [("pair", "xin_n", "xin_p")]
    pair = measure(tmp_path, core(pair="AABB"), groups=groups)["pair"]
    assert pair.offset_um == pytest.approx(2 * PITCH, abs=TOLERANCE)
    assert pair.first.device == groups[0][1]


@pytest.mark.parametrize("dy", [1.5, 3.0])
def test_mirror_side_shifted(tmp_path, dy):
    result = measure(tmp_path, core(other_dy=dy))
    load = result["load"]
    assert load.offset_um == pytest.approx(dy, abs=TOLERANCE)
    assert (load.dx_um, load.dy_um) == (0, pytest.approx(dy, abs=TOLERANCE))
    assert load.other.y_um - load.first.y_um == pytest.approx(dy, abs=TOLERANCE)
    assert result["pair"].offset_um == 0


def test_mirror_offset_is_the_vector_length(tmp_path):
    load = measure(tmp_path, core(load="DDOO", other_dy=1.5))["load"]
    assert load.dx_um == pytest.approx(2 * PITCH, abs=TOLERANCE)
    assert load.dy_um == pytest.approx(1.5, abs=TOLERANCE)
    assert load.offset_um == pytest.approx((3.2 ** 2 + 1.5 ** 2) ** 0.5, abs=TOLERANCE)


def test_centroid_weighs_gate_area(tmp_path):
    # xin_p as 1 um at x = 0 and 3 um at x = 4.8: its centroid is at 3.6, not 2.4
    fingers = core()
    fingers[0] = replace(fingers[0], width=1.0)
    fingers[3] = replace(fingers[3], width=3.0)
    pair = measure(tmp_path, fingers)["pair"]
    assert pair.first.x_um == pytest.approx(3.6, abs=TOLERANCE)
    assert pair.dx_um == pytest.approx(1.2, abs=TOLERANCE)


def test_dummies_belong_to_no_side(tmp_path):
    # One on a single net, one with its gate on vss, both on the xin_p side
    fingers = core(pair="AABB") + [
        Finger(-PITCH, 0, "tail", "tail", "tail"),
        Finger(-2 * PITCH, 0, "vss", "tail", "v1"),
        Finger(-4 * PITCH, 0, "vdd", "vdd", "d1", kind="pmos"),
    ]
    pair = measure(tmp_path, fingers)["pair"]
    assert (pair.first.fingers, pair.other.fingers) == (2, 2)
    assert pair.offset_um == pytest.approx(2 * PITCH, abs=TOLERANCE)


def test_sides_found_without_labels_on_the_mirror(tmp_path):
    # d1 and v1 carry no label; the pair's ports tell them apart
    load = measure(tmp_path, core(load="DDOO"))["load"]
    assert load.first.device == "xload_d"
    assert load.first.x_um == pytest.approx(7.5 * PITCH, abs=TOLERANCE)
    assert load.other.x_um == pytest.approx(9.5 * PITCH, abs=TOLERANCE)


# -----------------------------------------------------------------------------
# Finger counts against the schematic
# -----------------------------------------------------------------------------
def test_side_short_of_the_schematic_fails(tmp_path):
    devices = dict(SCHEMATIC, xin_n="d1 inn tail vss sg13_hv_nmos w=6u l=0.4u ng=3")
    with pytest.raises(KitRuleError, match=r"xin_n: 2 fingers of 4 um in all, schematic 6 um"):
        measure(tmp_path, core(), devices)


def test_side_of_other_length_fails(tmp_path):
    fingers = [replace(item, length=0.5) if item.gate == "inn" else item for item in core()]
    with pytest.raises(KitRuleError, match=r"xin_n: fingers of l = 0.5 um, schematic 0.4 um"):
        measure(tmp_path, fingers)


def test_side_with_no_fingers_fails(tmp_path):
    fingers = [item for item in core() if item.drain != "v1" or item.kind != "pmos"]
    with pytest.raises(KitRuleError, match="not matched in the layout"):
        measure(tmp_path, fingers)


def test_cell_without_the_pair_fails(tmp_path):
    fingers = [item for item in core() if item.gate not in ("inp", "inn")]
    with pytest.raises(KitRuleError, match="no MOS terminal on port inn, inp"):
        measure(tmp_path, fingers)


def test_device_missing_from_schematic_fails(tmp_path):
    with pytest.raises(KitRuleError, match="no MOS device xin_q"):
        measure(tmp_path, core(), groups=[("pair", "xin_p", "xin_q")])


def test_parallel_devices_fail(tmp_path):
    devices = dict(SCHEMATIC, xin_p2="v1 inp tail vss sg13_hv_nmos w=4u l=0.4u ng=2")
    with pytest.raises(KitRuleError, match="xin_p is in parallel with xin_p2"):
        measure(tmp_path, core(), devices)


# -----------------------------------------------------------------------------
# Broken inputs
# -----------------------------------------------------------------------------
def test_missing_layout(tmp_path):
    with pytest.raises(KitRuleError, match="no such layout"):
        measure_centroids(tmp_path / "absent.gds", TOP, schematic(tmp_path), GROUPS, SUPPLIES)


def test_garbled_layout(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" * 20)
    with pytest.raises(KitRuleError, match="unreadable"):
        measure_centroids(path, TOP, schematic(tmp_path), GROUPS, SUPPLIES)


def test_missing_schematic(tmp_path):
    with pytest.raises(KitRuleError, match="cannot read the schematic"):
        measure_centroids(draw(tmp_path, core()), TOP, tmp_path / "absent.spice", GROUPS, SUPPLIES)


@pytest.mark.parametrize("body, message", [
    (None, "no subcircuit core"),
    ("r1 inp inn 1k", "has no MOS device"),
    ("xin_p v1 inp tail sg13_hv_nmos w=4u l=0.4u", "cannot read MOS line"),
    ("xin_p v1 inp tail vss sg13_hv_nmos l=0.4u", "cannot read MOS line"),
    ("xin_p v1 inp tail vss sg13_hv_nmos w=4q l=0.4u", "bad value 4q"),
])
def test_garbled_schematic(tmp_path, body, message):
    path = tmp_path / "garbled.spice"
    path.write_text("* empty\n" if body is None else f".subckt core inp inn\n{body}\n.ends\n")
    with pytest.raises(KitRuleError, match=message):
        read_schematic(path, TOP)


def test_schematic_continuation_lines(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt core inp inn tail vss\n"
                    "* pair\n"
                    "xin_p v1 inp tail vss\n"
                    "+ sg13_hv_nmos w=60u\n"
                    "+ l=0.45u ng=12\n"
                    ".ends\n")
    ports, devices = read_schematic(path, TOP)
    assert ports == ["inp", "inn", "tail", "vss"]
    assert len(devices) == 1
    device = devices[0]
    assert (device.kind, device.gate, device.source, device.drain) == ("nmos", "inp", "tail", "v1")
    assert device.width == pytest.approx(60, abs=1e-9)
    assert device.length == pytest.approx(0.45, abs=1e-9)
