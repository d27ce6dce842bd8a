# =============================================================================
# purif_opamp.py  Op-amp core layout on IHP SG13G2
# =============================================================================
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -rd out=build/gds/purif_opamp.gds -r layout/purif_opamp.py
import os

import klayout.db as db

TOP = "purif_opamp"
OUT = globals().get("out") or os.environ.get("OPAMP_GDS", "build/gds/purif_opamp.gds")

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# w and l in um. ng counts drawn fingers and may differ from the schematic's,
# since LVS merges parallel fingers by total width. A common-centroid pattern
# needs an even count on each side.
#   name         kind    w       l      ng  nets (d g s b, or the two ends)
DEVICES = {
    "xbias_p":   ("pmos",  10.0,   0.5,   2, ("ibias", "ibias", "vdda",  "vdda")),
    "xbias_pn":  ("pmos",  10.0,   0.5,   2, ("nbias", "ibias", "vdda",  "vdda")),
    "xbias_n":   ("nmos",  16.0,   1.0,   2, ("nbias", "nbias", "vss",   "vss")),
    "xtail1":    ("nmos", 120.0,   1.0,  15, ("tail1", "nbias", "vss",   "vss")),
    "xtail2":    ("pmos",  50.0,   0.5,  10, ("tail2", "ibias", "vdda",  "vdda")),
    "xrep_n":    ("nmos",  16.0,   1.0,   2, ("vzg1",  "nbias", "vss",   "vss")),
    "xrep_p":    ("pmos",   4.8,   0.5,   1, ("vrep",  "vrep",  "vdda",  "vdda")),
    "xzg1":      ("pmos",  16.0,   0.5,   2, ("vzg1",  "vzg1",  "vrep",  "vrep")),
    "xzs2":      ("pmos",   5.0,   0.5,   1, ("vzg2",  "ibias", "vdda",  "vdda")),
    "xzg2":      ("nmos",   4.0,   0.45,  1, ("vzg2",  "vzg2",  "vx2",   "vss")),
    "xzr2":      ("nmos",   1.6,   0.45,  1, ("vx2",   "vx2",   "vss",   "vss")),
    "xin_p":     ("nmos",  60.0,   0.45, 12, ("v1",    "inp",   "tail1", "vss")),
    "xin_n":     ("nmos",  60.0,   0.45, 12, ("d1",    "inn",   "tail1", "vss")),
    "xload1_d":  ("pmos",  18.0,   0.5,   4, ("d1",    "d1",    "vdda",  "vdda")),
    "xload1_o":  ("pmos",  18.0,   0.5,   4, ("v1",    "d1",    "vdda",  "vdda")),
    "xpair2_a":  ("pmos",  40.0,   0.4,   8, ("d2",    "v1",    "tail2", "tail2")),
    "xpair2_b":  ("pmos",  40.0,   0.4,   8, ("v2",    "vrep",  "tail2", "tail2")),
    "xload2_d":  ("nmos",   8.0,   0.45,  2, ("d2",    "d2",    "vss",   "vss")),
    "xload2_o":  ("nmos",   8.0,   0.45,  2, ("v2",    "d2",    "vss",   "vss")),
    "xout_n":    ("nmos", 160.0,   0.45, 32, ("out",   "v2",    "vss",   "vss")),
    "xout_p":    ("pmos", 240.0,   0.5,  40, ("out",   "v1",    "vdda",  "vdda")),
    "xrz1":      ("pmos",  64.0,   0.5,   8, ("v1",    "vzg1",  "rz1",   "v1")),
    "xrm1":      ("rppd",   2.0,   1.0,   0, ("rz1",   "cm1")),
    "xcm1":      ("cmim",  20.0,  20.0,   0, ("cm1",   "out")),
    "xrz2":      ("nmos",  20.0,   0.45,  4, ("v2",    "vzg2",  "rz2",   "vss")),
    "xrm2":      ("rppd",   2.0,   1.0,   0, ("rz2",   "cm2")),
    "xcm2":      ("cmim",  16.0,  16.0,   0, ("cm2",   "out")),
}

PORTS = ["inp", "inn", "out", "ibias", "vdda", "vss"]

# -----------------------------------------------------------------------------
# Transistor rows, bottom to top
# -----------------------------------------------------------------------------
# A letter is one finger of the device in the legend and '-' a dummy on the
# net of the strip beside it. '|' breaks the diffusion, so each segment is one
# PCell with fingers of one size. Tracks and rails list the Metal2 lines over
# the fingers and the gate rails below them, nearest first. A row beside the
# one before shares its band. Widths override TRACK_WIDTH for a row's tracks.
WELL_GAP   = 3.4   # below a band of another well or kind (NW.b1, NBL.d, NBL.e)
BESIDE_GAP = 4.0   # between rows of one band

ROWS = [
    dict(name="pair2", kind="pmos", well="tail2", tie="tail2", gap=0.0,
         legend={"A": "xpair2_a", "B": "xpair2_b"},
         fingers="- AABBBBAA AABBBBAA -",
         tracks=["tail2", "d2", "v2"], rails=["v1", "vrep", "tail2"]),
    dict(name="zero_gate1", kind="pmos", well="vrep", tie="vrep", beside=True,
         legend={"G": "xzg1"},
         fingers="- GG -",
         tracks=["vrep", "vzg1"], rails=["vzg1", "vrep"]),
    dict(name="zero1", kind="pmos", well="v1", tie="v1", beside=True,
         legend={"R": "xrz1"},
         fingers="- RRRRRRRR -",
         tracks=["v1", "rz1"], rails=["vzg1", "rz1"]),
    dict(name="load2", kind="nmos", tie="vss", gap=WELL_GAP,
         legend={"A": "xload2_d", "B": "xload2_o", "Z": "xzr2", "G": "xzg2", "R": "xrz2"},
         fingers="- ABBA - | - Z - | - G - | - RRRR -",
         tracks=["vss", "d2", "v2", "vx2", "vzg2", "rz2"],
         rails=["d2", "vx2", "vss", "vzg2", "rz2"]),
    dict(name="out_n", kind="nmos", tie="vss",
         legend={"O": "xout_n"},
         fingers="- OOOOOOOOOOOOOOOO OOOOOOOOOOOOOOOO -",
         tracks=["vss", "out"], rails=["v2", "vss"], widths={"vss": 1.4, "out": 1.4}),
    dict(name="tail", kind="nmos", tie="vss",
         legend={"T": "xtail1", "B": "xbias_n", "R": "xrep_n"},
         fingers="- TTTTTTT BB RR TTTTTTTT -",
         tracks=["vss", "tail1", "nbias", "vzg1"], rails=["nbias", "tail1", "vss"]),
    dict(name="pair", kind="nmos", tie="vss",
         legend={"A": "xin_p", "B": "xin_n"},
         fingers="- AABBBBAAAABB BBAAAABBBBAA -",
         tracks=["tail1", "v1", "d1"], rails=["inp", "inn", "tail1"]),
    dict(name="load1", kind="pmos", well="vdda", tie="vdda", gap=WELL_GAP,
         legend={"D": "xload1_d", "O": "xload1_o", "R": "xrep_p"},
         fingers="- DDOOOODD - | - R -",
         tracks=["vdda", "d1", "v1", "vrep"], rails=["d1", "vrep", "vdda"]),
    dict(name="out_p1", kind="pmos", well="vdda", tie="vdda",
         legend={"O": "xout_p"},
         fingers="- OOOOOOOOOOOOOOOOOOOO -",
         tracks=["vdda", "out"], rails=["v1", "vdda"]),
    dict(name="out_p2", kind="pmos", well="vdda", tie="vdda",
         legend={"O": "xout_p"},
         fingers="- OOOOOOOOOOOOOOOOOOOO -",
         tracks=["vdda", "out"], rails=["v1", "vdda"]),
    dict(name="bias", kind="pmos", well="vdda", tie="vdda",
         legend={"T": "xtail2", "I": "xbias_p", "N": "xbias_pn", "S": "xzs2"},
         fingers="- TTTT II TT NN TTTT S -",
         tracks=["vdda", "tail2", "ibias", "nbias", "vzg2"], rails=["ibias", "vdda", "vzg2"]),
]

# -----------------------------------------------------------------------------
# Vertical trunks on Metal3
# -----------------------------------------------------------------------------
# A trunk with a list of rows serves only those rows' bands. The out trunks
# stand outside the tail and input pair at either end of the output rows, so
# each half of an output track runs to its own trunk.
#   net        x centre  width
TRUNKS = {
    "vss":    [(1.0,   1.6), (27.4,  1.6)],
    "vdda":   [(3.0,   1.6), (25.2,  1.6)],
    "out":    [(-1.8,  1.6), (31.1,  1.6)],
    "v1":     [(5.0,   0.4), (30.0,  0.4, ["zero1"])],
    "v2":     [(5.8,   0.4)],
    "d2":     [(6.6,   0.4)],
    "d1":     [(7.4,   0.4)],
    "tail1":  [(8.2,   0.4)],
    "tail2":  [(9.0,   0.4)],
    "vrep":   [(9.8,   0.4), (20.0,  0.4, ["zero_gate1"])],
    "nbias":  [(10.6,  0.4)],
    "ibias":  [(11.4,  0.4)],
    "inp":    [(12.2,  0.4)],
    "inn":    [(13.0,  0.4)],
    "vzg1":   [(13.8,  0.4)],
    "vzg2":   [(14.6,  0.4)],
    "vx2":    [(15.4,  0.4)],
    "rz2":    [(16.2,  0.4)],
    "rz1":    [(32.6,  0.4)],
}

# tail1's tracks are as narrow as two Via2 cuts across them allow
TRACK_WIDTH  = {"vss": 0.8, "vdda": 0.8, "out": 0.8, "tail1": 0.7}
SIGNAL_WIDTH = 0.3

# -----------------------------------------------------------------------------
# Kit layers and rules used below
# -----------------------------------------------------------------------------
LAYERS = {
    "activ":   (1, 0),   "gatpoly": (5, 0),   "cont":      (6, 0),
    "metal1":  (8, 0),   "via1":    (19, 0),  "metal2":    (10, 0),
    "via2":    (29, 0),  "metal3":  (30, 0),  "via3":      (49, 0),
    "metal4":  (50, 0),  "via4":    (66, 0),  "metal5":    (67, 0),
    "topvia1": (125, 0), "nwell":   (31, 0),  "topmetal1": (126, 0),
    "tgo":     (44, 0),  "text2":   (10, 25), "text3":     (30, 25),
}

VIA = 0.19            # Via1 to Via4
VIA_PITCH = 0.41      # V1.b and Vn.b
VIA_END = 0.05        # V1.c1 and Vn.c1
CONT = 0.16
RAIL_HEIGHT = 0.26
RAIL_PITCH = 0.46
RAIL_FIRST = 0.43     # Activ edge to the first gate rail's centre
PAD = 0.40            # Metal2 and Metal3 landing pads
TRACK_SPACE = 0.30
TRACK_START = 0.30    # Activ edge to the first track's edge
SEGMENT_GAP = 1.2     # Activ to Activ between segments of a row

# -----------------------------------------------------------------------------
# Current density
# -----------------------------------------------------------------------------
# SG13G2 Process Specification Rev. 1.2, section 2.15 (11 years at 105 C). The
# core is held to these at 85 C, where they are on the safe side. Each checked
# track, crossing and trunk must carry its whole current alone, as if the
# trunk at the other end were missing. A checked crossing also keeps two cuts
# at least, so that no single cut carries a path's whole current.
METAL_MA_PER_UM = 2.0   # Metal2 to Metal5 wider than 0.3 um
VIA_MA          = 0.4   # one Via1 to Via4 cut
MIN_CUTS        = 2
STAGE_MA        = 2.2   # output stage in FM, 2.18 mA at ff_cold (operating point)
CORE_MA         = 2.9   # whole core in FM, 2.84 mA at ff_cold (opamp_ac iq_fm_ma)
TAIL1_MA        = 0.32  # tail 1 in FM, 0.318 mA at ff_cold (operating point)

# Row tracks and their Via2 crossings
#   row       net      current
PATHS = [
    ("out_n",  "out",   STAGE_MA),
    ("out_n",  "vss",   STAGE_MA),
    ("out_p1", "out",   STAGE_MA / 2),
    ("out_p1", "vdda",  STAGE_MA / 2),
    ("out_p2", "out",   STAGE_MA / 2),
    ("out_p2", "vdda",  STAGE_MA / 2),
    ("tail",   "tail1", TAIL1_MA),
    ("pair",   "tail1", TAIL1_MA),
]

# Trunks, each carrying its net's whole current
TRUNK_CURRENT = {"out": STAGE_MA, "vss": CORE_MA, "vdda": CORE_MA, "tail1": TAIL1_MA}

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell(TOP)
layer = {name: ly.layer(*ld) for name, ld in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def pcell(name, x, y, **params):
    cell = ly.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"PCell {name} not found in SG13_dev")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def shapes_of(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer[name]))
    return [poly.bbox().to_dtype(ly.dbu) for poly in region.merged().each()]


# -----------------------------------------------------------------------------
# Vias
# -----------------------------------------------------------------------------
def via1(x, y, m1=0.31, m2=PAD, m1_height=None):
    box("metal1", x - m1 / 2, y - (m1_height or m1) / 2, x + m1 / 2, y + (m1_height or m1) / 2)
    square("via1", x, y, VIA)
    square("metal2", x, y, m2)


def via_up(level, x, y):
    """Via from Metal(level) to Metal(level + 1), both on square pads."""
    square(f"metal{level}", x, y, PAD)
    square(f"via{level}", x, y, VIA)
    square(f"metal{level + 1}", x, y, PAD)


def cut_count(span):
    """Cuts that fit in a line of this width at the endcap enclosure."""
    return max(1, int((span - VIA - 2 * VIA_END) / VIA_PITCH + 1e-6) + 1)


def cut_offsets(count):
    return [(k - (count - 1) / 2) * VIA_PITCH for k in range(count)]


def via_array(level, x, y, width, height):
    """Array of Via(level) cuts filling a width by height crossing, or one cut on pads."""
    columns, rows = cut_count(width), cut_count(height)
    if columns == 1 and rows == 1:
        via_up(level, x, y)
        return 1

    # An array over 3 by 3 would need the wider Vn.b1 space
    if columns > 3 and rows > 3:
        rows = 3
    box(f"metal{level}", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    box(f"metal{level + 1}", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for dx in cut_offsets(columns):
        for dy in cut_offsets(rows):
            square(f"via{level}", x + dx, y + dy, VIA)
    return columns * rows


def via2(x, y):
    via_up(2, x, y)


def via3(x, y):
    via_up(3, x, y)


def via4(x, y):
    via_up(4, x, y)


# -----------------------------------------------------------------------------
# Finger pattern to strip nets
# -----------------------------------------------------------------------------
def segments_of(row):
    """Device names of each segment's fingers, None for a dummy."""
    segments = []
    for chunk in row["fingers"].split("|"):
        names = [None if letter == "-" else row["legend"][letter]
                 for letter in chunk.replace(" ", "")]
        if names:
            segments.append(names)
    return segments


def strip_nets(names):
    """Net of each strip, with shared strips agreeing and sources at the ends if possible."""
    active = [i for i, name in enumerate(names) if name is not None]
    first, last = active[0], active[-1]
    if any(names[i] is None for i in range(first, last + 1)):
        raise ValueError(f"dummy inside a segment: {names}")

    solutions = []
    for flip in (False, True):
        drain, _, source, _ = DEVICES[names[first]][4]
        strips = [drain, source] if flip else [source, drain]
        for i in range(first + 1, last + 1):
            drain, _, source, _ = DEVICES[names[i]][4]
            if strips[-1] == source:
                strips.append(drain)
            elif strips[-1] == drain:
                strips.append(source)
            else:
                break
        else:
            ends = [DEVICES[names[first]][4][2] == strips[0], DEVICES[names[last]][4][2] == strips[-1]]
            solutions.append((sum(ends), strips))
    if not solutions:
        raise ValueError(f"no shared diffusion fits {names}")
    strips = max(solutions, key=lambda solution: solution[0])[1]
    return [strips[0]] * first + strips + [strips[-1]] * (len(names) - 1 - last)


# -----------------------------------------------------------------------------
# MOS rows
# -----------------------------------------------------------------------------
def finger_size(name):
    kind, width, length, fingers, _ = DEVICES[name]
    finger = round(width / fingers, 4)
    if abs(finger / 0.005 - round(finger / 0.005)) > 1e-6:
        raise ValueError(f"{name}: finger width {finger} um is off the 5 nm grid, change ng")
    return kind, finger, length


def place_row(row, y_activ):
    """Place a row's segments with the Activ's lower edge at y_activ."""
    strips, gates, x = [], [], row.get("x", 0.0)
    counts, tallest = {}, 0.0
    for names in segments_of(row):
        sizes = {finger_size(name) for name in names if name is not None}
        if len(sizes) != 1:
            raise ValueError(f"row {row['name']}: fingers of unequal size {sizes}")
        kind, finger, length = sizes.pop()
        tallest = max(tallest, finger)
        nets = strip_nets(names)
        cell = pcell("nmosHV" if kind == "nmos" else "pmosHV", x, y_activ,
                     w=um(finger * len(names)), l=um(length), ng=str(len(names)))

        metal = sorted(shapes_of(cell, "metal1"), key=lambda b: b.left)
        poly = sorted(shapes_of(cell, "gatpoly"), key=lambda b: b.left)
        if len(metal) != len(names) + 1 or len(poly) != len(names):
            raise RuntimeError(f"row {row['name']}: unexpected PCell shapes")
        for strip, net in zip(metal, nets):
            strips.append(dict(x=x + strip.center().x, net=net, top=y_activ + strip.top))
        for i, (gate, name) in enumerate(zip(poly, names)):
            net = nets[i] if name is None else DEVICES[name][4][1]
            gates.append(dict(x1=x + gate.left, x2=x + gate.right, net=net))
            if name is not None:
                counts[name] = counts.get(name, 0) + 1
        x += max(b.right for b in shapes_of(cell, "activ")) + SEGMENT_GAP

    return strips, gates, counts, (row.get("x", 0.0), x - SEGMENT_GAP), tallest


def draw_gates(row, gates, rails, y_activ):
    """Poly from each finger down to its net's rail, with the contact there."""
    spans = {}
    for gate in gates:
        if gate["net"] not in rails:
            raise ValueError(f"row {row['name']}: no rail for gate net {gate['net']}")
        y = rails[gate["net"]]
        xc = (gate["x1"] + gate["x2"]) / 2
        box("gatpoly", gate["x1"], y - 0.15, gate["x2"], y_activ)
        square("cont", xc, y, CONT)
        low, high = spans.get(gate["net"], (xc, xc))
        spans[gate["net"]] = (min(low, xc - 0.13), max(high, xc + 0.13))
    return spans


def draw_strips(row, strips, tracks):
    """Via1 from each source or drain strip up to its net's track."""
    spans = {}
    for strip in strips:
        if strip["net"] not in tracks:
            raise ValueError(f"row {row['name']}: no track for strip net {strip['net']}")
        yc, width = tracks[strip["net"]]
        ys = [yc + dy for dy in cut_offsets(cut_count(width))]
        if len(ys) == 1:
            via1(strip["x"], yc, m2=0.3)
        else:
            # One Metal1 bar under the column, kept under 0.3 um wide (M1.e)
            box("metal1", strip["x"] - 0.13, min(ys) - VIA / 2 - VIA_END,
                strip["x"] + 0.13, max(ys) + VIA / 2 + VIA_END)
            for y in ys:
                square("via1", strip["x"], y, VIA)
                square("metal2", strip["x"], y, 0.3)
        if max(ys) + 0.155 > strip["top"]:
            box("metal1", strip["x"] - 0.08, strip["top"] - 0.1, strip["x"] + 0.08, max(ys) + 0.155)
        low, high = spans.get(strip["net"], (strip["x"], strip["x"]))
        spans[strip["net"]] = (min(low, strip["x"] - 0.15), max(high, strip["x"] + 0.15))
    return spans


def ordered_union(lists):
    nets = []
    for names in lists:
        nets += [net for net in names if net not in nets]
    return nets


# -----------------------------------------------------------------------------
# Rows in bands
# -----------------------------------------------------------------------------
# Every band has one gate rail and one track for each of its nets, so the
# lines of rows side by side pass each other at separate heights.
bands = []
for row in ROWS:
    if row.get("beside"):
        bands[-1]["rows"].append(row)
    else:
        bands.append(dict(rows=[row]))

taps = {}  # net -> [(trunk x, y, via, line height)] where a trunk meets a line
placed = {}
counts = {}
y_cursor = 0.0


def trunks_of(net, rows):
    """Trunk x positions and widths of a net that serve any of these rows."""
    return [trunk[:2] for trunk in TRUNKS.get(net, [])
            if len(trunk) == 2 or any(row["name"] in trunk[2] for row in rows)]


def line(metal, net, y, height, spans, rows, reach=True):
    """Horizontal line of a net over its spans, across its trunks when reach is set."""
    xs = [x for span in spans for x in span]
    trunks = trunks_of(net, rows) if reach else []
    x1 = min(xs + [xt - width / 2 for xt, width in trunks])
    x2 = max(xs + [xt + width / 2 for xt, width in trunks])
    box(metal, x1, y - height / 2, x2, y + height / 2)
    return [xt for xt, _ in trunks]


for index, band in enumerate(bands):
    rows = band["rows"]
    rail_nets = ordered_union(row["rails"] for row in rows)
    track_nets = ordered_union(row["tracks"] for row in rows)
    rails_below = RAIL_FIRST + (len(rail_nets) - 1) * RAIL_PITCH + PAD / 2
    y_activ = y_cursor + rows[0].get("gap", 0.6) + rails_below

    rails = {net: y_activ - RAIL_FIRST - k * RAIL_PITCH for k, net in enumerate(rail_nets)}
    tracks, y = {}, y_activ + TRACK_START
    for net in track_nets:
        width = max(row.get("widths", {}).get(net, TRACK_WIDTH.get(net, SIGNAL_WIDTH))
                    for row in rows)
        tracks[net] = (y + width / 2, width)
        y += width + TRACK_SPACE
    y_tracks = y - TRACK_SPACE

    rail_spans, track_spans, x_next, y_tie = {}, {}, 0.0, 0.0
    for row in rows:
        row.setdefault("x", x_next)
        strips, gates, row_counts, (x1, x2), finger = place_row(row, y_activ)
        for name, count in row_counts.items():
            counts[name] = counts.get(name, 0) + count
        for net, span in draw_gates(row, gates, rails, y_activ).items():
            rail_spans.setdefault(net, []).append(span)
        for net, span in draw_strips(row, strips, tracks).items():
            track_spans.setdefault(net, []).append(span)
        y_tie = max(y_tie, max(y_tracks, y_activ + finger + 0.18) +
                    (0.6 if row["kind"] == "nmos" else 0.9))
        placed[row["name"]] = dict(row=row, x1=x1, x2=x2, rails=rails, tracks=tracks,
                                   bottom=y_activ - rails_below, band=index)
        x_next = x2 + BESIDE_GAP

    # Rails and tracks out to the trunks
    for net, y in rails.items():
        for xt in line("metal1", net, y, RAIL_HEIGHT, rail_spans[net], rows):
            via1(xt, y, m1=0.32, m1_height=RAIL_HEIGHT)
            taps.setdefault(net, []).append((xt, y, "via2", None))
    for net, (y, width) in tracks.items():
        for xt in line("metal2", net, y, width, track_spans[net], rows):
            taps.setdefault(net, []).append((xt, y, "via2", width))

    # Ties above the band. In a shared band a tie's line stays over its own
    # row, which must then carry a trunk of the tie net.
    for row in rows:
        p = placed[row["name"]]
        pcell("ptap1" if row["kind"] == "nmos" else "ntap1", p["x1"], y_tie,
              w=um(p["x2"] - p["x1"]), l="1u")
        y = y_tie + 0.5
        for x in [p["x1"] + 0.5 + 1.0 * k for k in range(int(p["x2"] - p["x1"]))]:
            via1(x, y, m1=0.31, m2=0.6)
        trunks = line("metal2", row["tie"], y, 0.6, [(p["x1"], p["x2"])], rows, len(rows) == 1)
        if len(rows) > 1:
            trunks = [xt for xt, _ in trunks_of(row["tie"], rows) if p["x1"] <= xt <= p["x2"]]
            if not trunks:
                raise ValueError(f"row {row['name']}: no {row['tie']} trunk over the row")
        for xt in trunks:
            taps.setdefault(row["tie"], []).append((xt, y, "via2", None))
        p["tie"] = (row["tie"], y)
        p["top"] = y_tie + 1.0
    y_cursor = y_tie + 1.0

for name, (kind, width, length, fingers, nets) in DEVICES.items():
    if kind in ("nmos", "pmos") and counts.get(name) != fingers:
        raise ValueError(f"{name}: {counts.get(name)} fingers drawn, table says {fingers}")

block_x1 = min(p["x1"] for p in placed.values())
block_x2 = max(p["x2"] for p in placed.values())


def metal4_line(net, y, x_end, height=0.4, trunk=0):
    """Metal4 from one of the net's trunks to x_end, with the Via3 on the trunk."""
    xt, width = TRUNKS[net][trunk][:2]
    taps.setdefault(net, []).append((xt, y, "via3", height))
    box("metal4", min(xt - width / 2, x_end - PAD / 2), y - height / 2,
        max(xt + width / 2, x_end + PAD / 2), y + height / 2)


# -----------------------------------------------------------------------------
# Miller capacitors and zero resistors
# -----------------------------------------------------------------------------
# Each rppd stands under its capacitor's top-plate tab. The tab reaches a
# Metal5 island clear of the bottom plate through TopVia1, and a via stack
# takes it down to the resistor's upper pad. The bottom plates face out.
RES_X = block_x2 + 3.4  # resistor centre line
CAP_X = RES_X + 2.6     # MIM left edge
TAB_HEIGHT = 1.64       # TM1.a
TOP_INSET = 0.55        # cmim's TopMetal1 inside the MIM edge
CAP_SPACE = 1.9         # MIM to MIM, bottom plates 0.7 um apart


def via_stack(x, y):
    via1(x, y)
    via2(x, y)
    via3(x, y)


def miller(res, cap, y_low, y_cap=None):
    """Resistor from y_low upward, capacitor from y_cap or centred on its upper end."""
    _, res_w, res_l, _, (res_net, mid_net) = DEVICES[res]
    _, cap_w, cap_l, _, (top_net, bottom_net) = DEVICES[cap]
    if top_net != mid_net:
        raise ValueError(f"{res} and {cap} do not share a node")
    y_tab = y_low + res_l + 0.56
    pcell("rppd", RES_X - res_w / 2, y_low + 0.28, w=um(res_w), l=um(res_l), b="0")
    via_stack(RES_X, y_low)
    metal4_line(res_net, y_low, RES_X)

    via_stack(RES_X, y_tab)
    via4(RES_X, y_tab)
    square("metal5", RES_X, y_tab, 1.0)
    square("topvia1", RES_X, y_tab, 0.42)
    box("topmetal1", RES_X - 0.7, y_tab - TAB_HEIGHT / 2, CAP_X + 1.0, y_tab + TAB_HEIGHT / 2)

    if y_cap is None:
        y_cap = y_tab - cap_l / 2
    low, high = y_tab - TAB_HEIGHT / 2, y_tab + TAB_HEIGHT / 2
    if low < y_cap + TOP_INSET or high > y_cap + cap_l - TOP_INSET:
        raise ValueError(f"{cap}: top-plate tab of {res} off the top plate")
    pcell("cmim", CAP_X, y_cap, w=um(cap_w), l=um(cap_l))
    return y_cap, y_cap + cap_l


# Loop 1 beside xrz1 and level with its rz1 track, its bottom plate on the
# foot of the block. Loop 2 above it, level with its rz2 track.
cap1_bottom, cap1_top = miller("xrm1", "xcm1", placed["zero1"]["tracks"]["rz1"][0],
                               y_cap=placed["zero1"]["bottom"] + 0.6)
cap2_bottom, cap2_top = miller("xrm2", "xcm2", placed["load2"]["tracks"]["rz2"][0],
                               y_cap=cap1_top + CAP_SPACE)

# Bottom plates join on Metal4 along their left margin
for y in [cap1_bottom + 0.3 + 0.6 * k for k in range(int((cap2_top - cap1_bottom) / 0.6))]:
    if y < cap1_top + 0.3 or y > cap2_bottom - 0.3:
        square("via4", CAP_X - 0.3, y, VIA)
box("metal4", CAP_X - 0.55, cap1_bottom, CAP_X - 0.05, cap2_top)
box("metal5", CAP_X - 0.6, cap1_top, CAP_X, cap2_bottom)

# Out reaches the plates from its right trunk at the height of the out_n track
y_out = placed["out_n"]["tracks"]["out"][0]
if not cap2_bottom + 0.5 <= y_out <= cap2_top - 0.5:
    raise ValueError("out_n track beside no bottom plate")
metal4_line("out", y_out, CAP_X - 0.3, height=1.0, trunk=1)

# -----------------------------------------------------------------------------
# Trunks
# -----------------------------------------------------------------------------
# A wide line meets its trunk through an array of cuts over the whole crossing.
# A rail or tie carries no current and keeps one cut.
cuts = {}  # (net, trunk x, y, via) -> cut count
for net, points in taps.items():
    for xt, width, *_ in TRUNKS[net]:
        reach = [(y, max(PAD, height or PAD) / 2) for x, y, _, height in points if x == xt]
        if not reach:
            continue
        box("metal3", xt - width / 2, min(y - half for y, half in reach),
            xt + width / 2, max(y + half for y, half in reach))
        for x, y, via, height in points:
            if x != xt:
                continue
            level = int(via[-1])
            if height is None:
                via_up(level, xt, y)
                cuts[net, xt, y, via] = 1
            else:
                cuts[net, xt, y, via] = via_array(level, xt, y, width, height)

# Out trunks clear of the tail and the input pair
for xt, width, *_ in TRUNKS["out"]:
    for name in ("tail", "pair"):
        p = placed[name]
        if xt + width / 2 > p["x1"] - 1.0 and xt - width / 2 < p["x2"] + 1.0:
            raise ValueError(f"out trunk at x {xt} runs over row {name}")

# -----------------------------------------------------------------------------
# Current density
# -----------------------------------------------------------------------------
for name, net, current in PATHS:
    p = placed[name]
    y, width = p["tracks"][net]
    if width * METAL_MA_PER_UM < current:
        raise ValueError(f"row {name}: {net} track too narrow for {current:.2f} mA")
    for xt, _ in trunks_of(net, [p["row"]]):
        count = cuts[net, xt, y, "via2"]
        if count < MIN_CUTS or count * VIA_MA < current:
            raise ValueError(f"row {name}: {count} {net} Via2 cuts at x {xt}, "
                             f"too few for {current:.2f} mA")
for net, current in TRUNK_CURRENT.items():
    for xt, width, *_ in TRUNKS[net]:
        if width * METAL_MA_PER_UM < current:
            raise ValueError(f"{net} trunk at x {xt} too narrow for {current:.2f} mA")

# -----------------------------------------------------------------------------
# Wells and thick oxide
# -----------------------------------------------------------------------------
box("tgo", block_x1 - 1.0, min(p["bottom"] for p in placed.values()) - 1.0,
    block_x2 + 1.0, max(p["top"] for p in placed.values()) + 1.0)

# One NWell over each run of PMOS rows of one well net in consecutive bands
wells = []
for row in ROWS:
    p = placed[row["name"]]
    if row["kind"] != "pmos":
        continue
    area = [p["x1"] - 0.8, p["bottom"] - 0.4, p["x2"] + 0.8, p["top"] + 0.8]
    for well in wells:
        if well["net"] == row["well"] and p["band"] - well["band"] <= 1:
            well["box"] = [min(well["box"][0], area[0]), min(well["box"][1], area[1]),
                           max(well["box"][2], area[2]), max(well["box"][3], area[3])]
            well["band"] = p["band"]
            break
    else:
        wells.append(dict(net=row["well"], box=area, band=p["band"]))
for well in wells:
    box("nwell", *well["box"])

# -----------------------------------------------------------------------------
# Port labels
# -----------------------------------------------------------------------------
# At a trunk's widest Via2 crossing, the lowest of equals. A signal port is
# labelled on the Metal2 of its first trunk. A supply is labelled on the Metal3
# of every trunk, because only the trunks are sized for the core's current and
# an integrator must land on them, not on a row's track.
SUPPLIES = ("vdda", "vss")


def label(name, net, xt):
    crossings = [(-(height or 0), y) for x, y, via, height in taps[net]
                 if x == xt and via == "via2"]
    top.shapes(layer[name]).insert(db.DText(net, db.DTrans(xt, min(crossings)[1])))


for net in PORTS:
    if net in SUPPLIES:
        for xt, *_ in TRUNKS[net]:
            label("text3", net, xt)
    else:
        label("text2", net, TRUNKS[net][0][0])

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
bbox = top.dbbox()
print(f"wrote {OUT}: {bbox.width():.1f} x {bbox.height():.1f} um")
