#!/usr/bin/env python3
# =============================================================================
# kit_rules.py  Tie reach, wide-metal spacing and centroids of a GDS
# =============================================================================
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from purif.centroid import centroids  # noqa: E402
from purif.kitrules import KitRuleError, load, tie_reach, wide_spacing  # noqa: E402
from purif.waveform import report  # noqa: E402

# Matched devices of the op-amp core
GROUPS = [
    # name      first        other
    ("pair",    "xin_p",     "xin_n"),
    ("load1",   "xload1_d",  "xload1_o"),
    ("load2",   "xload2_d",  "xload2_o"),
]
SUPPLIES = ("vdda", "vss")


def check_netlist(path, top):
    """The extracted netlist must define the top cell, so that the GDS is the one extracted."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise KitRuleError(f"{path}: cannot read the netlist ({error})") from None
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == top:
            return
    raise KitRuleError(f"{path}: no subcircuit {top}")


def measure(path, top, netlist, schematic):
    if netlist is not None:
        check_netlist(netlist, top)
    layout, cell = load(path, top)
    reach = tie_reach(layout, cell)
    spacing = wide_spacing(layout, cell)

    figures = {
        "lub_max_um":             reach.max_um,
        "lub_far_um2":            reach.far_um2,
        "lub_nplus_um2":          reach.nplus_um2,
        "lub_tie_um2":            reach.tie_um2,
        "wide_space_violations":  spacing.total,
        "wide_space_margin_um":   spacing.margin_um,
        "wide_space_pairs":       spacing.pairs,
    }
    for name, count in spacing.violations.items():
        figures[f"wide_space_violations_{name.lower()}"] = count

    for group in centroids(layout, cell, schematic, GROUPS, SUPPLIES):
        figures[f"{group.name}_centroid_um"] = group.offset_um
        figures[f"{group.name}_centroid_dx_um"] = group.dx_um
        figures[f"{group.name}_centroid_dy_um"] = group.dy_um
        for side in (group.first, group.other):
            figures[f"{group.name}_fingers_{side.device}"] = side.fingers
    return figures


def main():
    parser = argparse.ArgumentParser(description="LU.b tie reach, wide-metal spacing and "
                                                 "centroids of matched devices of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the file's name)")
    parser.add_argument("--netlist", help="extracted netlist that must define the top cell")
    parser.add_argument("--schematic", required=True,
                        help="SPICE netlist whose top-cell subcircuit names the matched devices")
    arguments = parser.parse_args()
    top = arguments.cell or Path(arguments.gds).stem
    return report("kit_rules", lambda: measure(arguments.gds, top, arguments.netlist,
                                               arguments.schematic))


if __name__ == "__main__":
    sys.exit(main())
