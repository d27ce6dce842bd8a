# =============================================================================
# kitrules.py  Substrate tie reach and wide-metal spacing
# =============================================================================
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# Layer numbers are those of the SG13G2 KLayout layer map. The areas are
# derived as the kit's KLayout DRC deck does for LU.b (SG13G2 layout rules,
# section 7.2 Latch-up). N+ Activ is Activ under neither pSD nor nSD block, a
# substrate tie is Activ under pSD, and both count only in PWell, which is
# every place outside NWell and PWell block. The 20 um is measured as a true
# distance from every N+ point, which is stricter than the deck.
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH   = 20.0  # um
DISK_SIDES  = 256   # inscribed, so a distance reads at most 2 nm high at 20 um

# Wide-metal spacing, rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR of the SG13G2
# layout rules (sections 5.16, 5.17 and 5.25). A line is wide when strictly
# wider than the width below, and a run counts when strictly longer than the
# run below. TopMetal2 over an inductor is not exempted here, unlike the kit.
WIDE_RULES = [
    # layer       gds        width  run    space
    ("Metal1",    (8, 0),     0.30,  1.0,  0.22),
    ("Metal1",    (8, 0),    10.00, 10.0,  0.60),
    ("Metal2",    (10, 0),    0.39,  1.0,  0.24),
    ("Metal2",    (10, 0),   10.00, 10.0,  0.60),
    ("Metal3",    (30, 0),    0.39,  1.0,  0.24),
    ("Metal3",    (30, 0),   10.00, 10.0,  0.60),
    ("Metal4",    (50, 0),    0.39,  1.0,  0.24),
    ("Metal4",    (50, 0),   10.00, 10.0,  0.60),
    ("Metal5",    (67, 0),    0.39,  1.0,  0.24),
    ("Metal5",    (67, 0),   10.00, 10.0,  0.60),
    ("TopMetal2", (134, 0),   5.00, 50.0,  5.00),
]
MARGIN_REACH = 1.0  # um; pairs farther than space plus this are not looked at


class KitRuleError(ValueError):
    pass


@dataclass
class TieReach:
    max_um:    float  # farthest N+ point from its nearest tie
    far_um2:   float  # N+ area beyond TIE_REACH
    nplus_um2: float
    tie_um2:   float


@dataclass
class WideSpacing:
    violations: dict = field(default_factory=dict)  # layer name to count
    margin_um:  float = MARGIN_REACH  # smallest space minus required
    pairs:      int = 0               # facing gaps within the margin reach

    @property
    def total(self):
        return sum(self.violations.values())


# -----------------------------------------------------------------------------
# Layout reading
# -----------------------------------------------------------------------------
def load(path, top):
    """Read a GDS and return its layout and top cell; refuse a missing or empty one."""
    path = Path(path)
    if not path.is_file():
        raise KitRuleError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitRuleError(f"{path}: unreadable ({error})") from None

    cell = layout.cell(top)
    if cell is None:
        raise KitRuleError(f"{path}: no cell {top}")
    if cell.bbox().empty():
        raise KitRuleError(f"{path}: cell {top} is empty")
    return layout, cell


def shapes(layout, cell, source):
    """Merged, flattened polygons of one layer and datatype (empty if absent)."""
    index = layout.find_layer(*source)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# -----------------------------------------------------------------------------
# Substrate tie reach (LU.b)
# -----------------------------------------------------------------------------
def disk(radius):
    """Regular polygon inscribed in a circle of radius in database units."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
              for k in range(DISK_SIDES)]
    return db.Polygon(points)


def beyond(nplus, pieces, radius):
    if radius <= 0:
        return nplus.dup()
    reach = pieces.minkowski_sum(disk(radius)).merged()
    return nplus - reach


def tie_reach(layout, cell):
    dbu = layout.dbu
    activ = shapes(layout, cell, ACTIV)
    wells = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    psd = shapes(layout, cell, PSD)

    nplus = (activ - psd - shapes(layout, cell, NSD_BLOCK) - wells).merged()
    ties = ((activ & psd) - wells).merged()
    result = TieReach(0.0, 0.0, nplus.area() * dbu ** 2, ties.area() * dbu ** 2)
    if nplus.is_empty():
        return result
    if ties.is_empty():
        raise KitRuleError(f"cell {cell.name}: N+ Activ in PWell but no substrate tie")

    # The Minkowski sum of a ring with a disk is slow, so the ties are cut into
    # convex pieces first, which must not be merged again before the sum.
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False

    # Bisect on the radius in database units. The whole extent of N+ and ties
    # is a radius that surely covers every N+ point.
    extent = (nplus + ties).bbox()
    low = 0
    high = math.ceil(1.01 * math.hypot(extent.width(), extent.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, pieces, middle).is_empty():
            high = middle
        else:
            low = middle

    result.max_um = high * dbu
    result.far_um2 = beyond(nplus, pieces, round(TIE_REACH / dbu)).area() * dbu ** 2
    return result


def measure_tie_reach(path, top):
    """LU.b figures of a GDS: farthest N+ point from a substrate tie and the area beyond reach."""
    return tie_reach(*load(path, top))


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------
def facing_pairs(metal, width, run, distance):
    """Facing edge pairs closer than distance between the metal and its wide parts, over a run."""
    half = width // 2
    wide = metal.sized(-half).sized(half)

    # The wide parts face the whole merged metal, as in the kit's deck, so
    # that a landing pad does not cut a line's run. The check is unshielded,
    # because the coincident edges of a wide part and its metal would shield
    # two wide lines from each other and a polygon from itself (the kit's
    # deck misses both). Zero distance is left out to avoid flagging the
    # junction of a wide and a narrow part of one polygon.
    return metal.separation_check(wide, distance, False, db.Metrics.Euclidian, None, run + 1, None,
                                  False, db.Region.NoOppositeFilter, db.Region.NoRectFilter,
                                  False, db.Region.IgnoreProperties,
                                  db.Region.NeverIncludeZeroDistance)


def wide_spacing(layout, cell):
    dbu = layout.dbu
    result = WideSpacing()
    markers, seen = {}, {}
    for name, source, width, run, space in WIDE_RULES:
        metal = shapes(layout, cell, source)
        required = round(space / dbu)
        pairs = facing_pairs(metal, round(width / dbu), round(run / dbu),
                             required + round(MARGIN_REACH / dbu))

        errors = markers.setdefault(name, db.Region())
        found = seen.setdefault(name, db.Region())
        for pair in pairs.each():
            result.margin_um = min(result.margin_um, (pair.distance() - required) * dbu)
            found.insert(pair.polygon(1))
            if pair.distance() < required:
                errors.insert(pair.polygon(1))

    # One gap is seen from both sides and can break both rules of a layer
    for name, errors in markers.items():
        result.violations[name] = errors.merged().count()
        result.pairs += seen[name].merged().count()
    if result.pairs == 0:
        raise KitRuleError(f"cell {cell.name}: no wide line faces other metal within "
                           f"{MARGIN_REACH:g} um of its rule over its run, so nothing was measured")
    return result


def measure_wide_spacing(path, top):
    """Wide-metal spacing figures of a GDS: violations per layer and the smallest margin."""
    return wide_spacing(*load(path, top))
