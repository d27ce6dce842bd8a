#!/usr/bin/env python3
# =============================================================================
# kit_rules.py  Tie reach and wide-metal spacing of a GDS
# =============================================================================
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from purif.kitrules import KitRuleError, load, tie_reach, wide_spacing  # noqa: E402
from purif.waveform import report  # noqa: E402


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


def measure(path, top, netlist):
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
    return figures


def main():
    parser = argparse.ArgumentParser(description="LU.b tie reach and wide-metal spacing of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the file's name)")
    parser.add_argument("--netlist", help="extracted netlist that must define the top cell")
    arguments = parser.parse_args()
    top = arguments.cell or Path(arguments.gds).stem
    return report("kit_rules", lambda: measure(arguments.gds, top, arguments.netlist))


if __name__ == "__main__":
    sys.exit(main())
