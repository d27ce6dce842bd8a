#!/usr/bin/env python3
# =============================================================================
# merge_fingers.py  Merge parallel MOS fingers of an extracted netlist
# =============================================================================
# Magic writes one device a finger. Fingers on the same nets with the same
# length and finger width become one instance with m, which the kit's models
# simulate like the separate fingers. The kit's mismatch scales its threshold
# and mobility spread by 1/sqrt(m w l), so those stay as for the fingers, while
# the width and length spread is drawn once for all m copies and is overstated.
import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION   = ("as", "ad", "ps", "pd")
UNITS      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
              "meg": 1e6, "g": 1e9}
NUMBER     = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = UNITS[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_mos(words, number):
    if len(words) < 6:
        raise NetlistError(f"line {number}: a MOS needs four nets and a model")
    params = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"line {number}: parameter without a value: {word!r}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l") + JUNCTION:
        if key not in params:
            raise NetlistError(f"line {number}: {words[0]} has no {key}")
        value(params[key])
    if "m" in params or "ng" in params and value(params["ng"]) != 1:
        raise NetlistError(f"line {number}: {words[0]} is not one finger")
    return dict(name=words[0], drain=words[1], gate=words[2], source=words[3], bulk=words[4],
                model=words[5], params=params, line=number)


def group_key(device):
    """Fingers in parallel: same model, gate, bulk, length, width and other
    parameters, and the same pair of channel nets in either order."""
    others = tuple((key, text) for key, text in device["params"].items() if key not in JUNCTION)
    channel = tuple(sorted((device["drain"], device["source"])))
    return (device["model"], device["gate"], device["bulk"], channel, others, kit_areas(device))


def kit_areas(device):
    """The kit's models take their own junction areas when as is zero, and
    then ignore ad, ps and pd, so such fingers merge only among themselves."""
    return value(device["params"]["as"]) <= 1e-50


def signature(model, gate, bulk, drain, source, length):
    return (model, gate, bulk, tuple(sorted((drain, source))), round(value(length) * 1e9, 3))


def schematic_signatures(text, names):
    """Signatures of the named MOS devices of a schematic subcircuit."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5] not in MOS_MODELS:
            continue
        if words[0] in names:
            params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            if "l" not in params:
                raise NetlistError(f"schematic line {number}: {words[0]} has no l")
            found[words[0]] = signature(words[5], words[2], words[4], words[1], words[3], params["l"])
    missing = [name for name in names if name not in found]
    if missing:
        raise NetlistError(f"not a MOS of the schematic: {', '.join(missing)}")
    return set(found.values())


def merge(text, keep=frozenset(), fingers_only=False):
    """Return the merged netlist text and a summary of what was merged.

    Fingers whose signature is in keep stay one instance a finger and come
    first, in the order of the netlist, so that a mismatch run draws the same
    values for them here and in the per-finger netlist written with
    fingers_only, which keeps every finger and the same order.
    """
    lines = text.splitlines()
    head, tail, kept, groups = [], [], [], OrderedDict()
    subckt_seen = ends_seen = False
    fingers = dropped = 0

    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            (tail if subckt_seen else head).append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if subckt_seen:
                raise NetlistError(f"line {number}: a second .subckt")
            subckt_seen = True
            head.append(line)
            continue
        if keyword == ".ends":
            ends_seen = True
            tail.append(line)
            continue
        if not subckt_seen or ends_seen:
            raise NetlistError(f"line {number}: element outside the subcircuit")
        if keyword.startswith("x") and len(words) >= 6 and words[5] in MOS_MODELS:
            device = parse_mos(words, number)
            fingers += 1
            nets = {device["drain"], device["gate"], device["source"], device["bulk"]}
            if len(nets) == 1:
                # all four terminals on one net: no current, no charge
                dropped += 1
                continue
            mark = signature(device["model"], device["gate"], device["bulk"], device["drain"],
                             device["source"], device["params"]["l"])
            if mark in keep:
                kept.append(line.strip())
            else:
                groups.setdefault(group_key(device), []).append(device)
            continue
        tail.append(line)

    if not subckt_seen or not ends_seen:
        raise NetlistError("no complete .subckt in the netlist")
    if fingers == 0:
        raise NetlistError("no MOS finger in the netlist")
    if keep and not kept:
        raise NetlistError("no finger of the devices to keep")

    if fingers_only:
        rest = [" ".join([d["name"], d["drain"], d["gate"], d["source"], d["bulk"], d["model"]]
                         + [f"{key}={text}" for key, text in d["params"].items()])
                for devices in groups.values() for d in sorted(devices, key=lambda d: d["line"])]
        note = "* fingers kept apart by layout/merge_fingers.py, matched devices first"
    else:
        rest = [instance(devices) for devices in groups.values()]
        note = "* parallel fingers merged by layout/merge_fingers.py"
    body = [line for line in tail if not line.lower().startswith(".ends")]
    ends = [line for line in tail if line.lower().startswith(".ends")]
    out = head[:1] + [note] + head[1:] + kept + rest + body + ends
    summary = dict(fingers=fingers, dropped=dropped, kept=len(kept), instances=len(kept) + len(rest))
    return "\n".join(out) + "\n", summary


def instance(devices):
    """One instance with m for a group of parallel fingers, junctions summed
    onto the first finger's drain and source nets and shared over m."""
    first = devices[0]
    drain, source = first["drain"], first["source"]
    totals = {key: 0.0 for key in JUNCTION}
    for device in devices:
        flipped = device["drain"] != drain
        for key in JUNCTION:
            target = key
            if flipped:
                target = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key]
            totals[target] += value(device["params"][key])

    count = len(devices)
    if kit_areas(first):
        totals = {key: 0.0 for key in JUNCTION}
    params = [f"{key}={text}" for key, text in first["params"].items() if key not in JUNCTION]
    params += [f"{key}={totals[key] / count:.6g}" for key in JUNCTION]
    if count > 1:
        params.append(f"m={count}")
    return " ".join([first["name"], drain, first["gate"], source, first["bulk"], first["model"]] + params)


def main():
    parser = argparse.ArgumentParser(description="merge parallel MOS fingers of an extracted netlist")
    parser.add_argument("extracted", help="flat netlist written by signoff extract")
    parser.add_argument("merged", help="netlist to write")
    parser.add_argument("--schematic", help="subcircuit that names the devices of --keep")
    parser.add_argument("--keep", default="", help="schematic devices kept one instance a finger, with commas")
    parser.add_argument("--fingers-only", action="store_true",
                        help="merge nothing, only put the kept devices first")
    arguments = parser.parse_args()
    names = [name for name in arguments.keep.split(",") if name]
    try:
        if names and not arguments.schematic:
            raise NetlistError("--keep needs --schematic")
        keep = schematic_signatures(Path(arguments.schematic).read_text(), names) if names else set()
        text = Path(arguments.extracted).read_text()
        merged, summary = merge(text, keep, arguments.fingers_only)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    Path(arguments.merged).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.merged).write_text(merged)
    print(f"merge_fingers: {summary['fingers']} fingers, {summary['dropped']} on one net dropped, "
          f"{summary['kept']} kept apart, {summary['instances']} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
