# =============================================================================
# centroid.py  Gate centroids of matched devices on a GDS
# =============================================================================
import math
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from purif.kitrules import KitRuleError, load

# SG13G2 layers of the MOS gate and of the wiring up to TopMetal2, bottom to
# top, and the label datatype that names a net on a metal.
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
NWELL   = (31, 0)
WIRING  = [
    # metal        via above
    ((8, 0),       (19, 0)),    # Metal1, Via1
    ((10, 0),      (29, 0)),    # Metal2, Via2
    ((30, 0),      (49, 0)),    # Metal3, Via3
    ((50, 0),      (66, 0)),    # Metal4, Via4
    ((67, 0),      (125, 0)),   # Metal5, TopVia1
    ((126, 0),     (133, 0)),   # TopMetal1, TopVia2
    ((134, 0),     None),       # TopMetal2
]
LABEL_DATATYPE = 25

TOLERANCE = 0.0005  # um, half the database unit; a width may be off by this a finger
SCALE     = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER    = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?")


class CentroidError(KitRuleError):
    pass


@dataclass(frozen=True)
class Device:
    """A MOS device, or one drawn finger, with width and length in um."""
    name:   str
    kind:   str   # nmos or pmos
    gate:   str
    source: str
    drain:  str
    width:  float
    length: float
    x:      float = 0.0  # gate centroid in um, drawn fingers only
    y:      float = 0.0
    area:   float = 0.0  # gate area in um2, drawn fingers only

    @property
    def key(self):
        """Kind and nets, with source and drain alike."""
        return (self.kind, self.gate, frozenset((self.source, self.drain)))

    def is_dummy(self, supplies):
        return len({self.gate, self.source, self.drain}) == 1 or self.gate in supplies


@dataclass
class Side:
    device:   str
    fingers:  int
    width_um: float
    x_um:     float
    y_um:     float


@dataclass
class Centroids:
    name:  str
    first: Side
    other: Side

    # Rounded to 0.1 nm, so that a common centroid reads exactly zero
    @property
    def dx_um(self):
        return round(abs(self.other.x_um - self.first.x_um), 4)

    @property
    def dy_um(self):
        return round(abs(self.other.y_um - self.first.y_um), 4)

    @property
    def offset_um(self):
        return round(math.hypot(self.other.x_um - self.first.x_um,
                                self.other.y_um - self.first.y_um), 4)


# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------
def number(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_schematic(path, top):
    """Ports and MOS devices of one subcircuit of a SPICE netlist; other devices are left out."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CentroidError(f"{path}: cannot read the schematic ({error})") from None

    # Continuation lines joined, comments dropped
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == top:
            ports, inside = words[2:], True
        elif head == ".ends" and inside:
            break
        elif inside and head[0] in "xm":
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            model = nodes[-1].lower() if nodes else ""
            kind = next((kind for kind in ("nmos", "pmos") if kind in model), None)
            if kind is None:
                continue
            if len(nodes) != 5 or "w" not in params or "l" not in params:
                raise CentroidError(f"{path}: cannot read MOS line '{line}'")
            try:
                width, length = number(params["w"]) * 1e6, number(params["l"]) * 1e6
            except ValueError as error:
                raise CentroidError(f"{path}: bad value {error} in '{line}'") from None
            drain, gate, source, _ = nodes[:4]
            devices.append(Device(words[0], kind, gate, source, drain, width, length))

    if ports is None:
        raise CentroidError(f"{path}: no subcircuit {top}")
    if inside and not devices:
        raise CentroidError(f"{path}: subcircuit {top} has no MOS device")
    return ports, devices


# -----------------------------------------------------------------------------
# Drawn fingers
# -----------------------------------------------------------------------------
def moments(polygon):
    """Area and first moments of a polygon's hull less its holes, in database units."""
    total = [0.0, 0.0, 0.0]
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
    for sign, points in zip([1] + [-1] * polygon.holes(), contours):
        for p, q in zip(points, points[1:] + points[:1]):
            cross = p.x * q.y - q.x * p.y
            total[0] += sign * cross / 2
            total[1] += sign * (p.x + q.x) * cross / 6
            total[2] += sign * (p.y + q.y) * cross / 6
    if total[0] < 0:
        total = [-value for value in total]
    return total


def extract_fingers(layout, cell):
    """Every drawn MOS finger of a cell with its nets; a labelled net is named by its label."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(source, name):
        return l2n.make_layer(layout.layer(*source), name)

    activ = layer(ACTIV, "activ")
    poly = layer(GATPOLY, "poly")
    cont = layer(CONT, "cont")
    nwell = layer(NWELL, "nwell")

    gate = activ & poly
    diffusion = activ - poly
    regions = {"pgate": gate & nwell, "ngate": gate - nwell,
               "pdiff": diffusion & nwell, "ndiff": diffusion - nwell}
    for name, region in regions.items():
        l2n.register(region, name)
    for kind in ("nmos", "pmos"):
        inputs = {"SD": regions[kind[0] + "diff"], "G": regions[kind[0] + "gate"], "P": poly}
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind), inputs)

    # Connectivity from diffusion and poly up through every metal
    for region in (poly, regions["pdiff"], regions["ndiff"]):
        l2n.connect(region)
        l2n.connect(region, cont)
    below = cont
    for index, (metal_source, via_source) in enumerate(WIRING):
        metal = layer(metal_source, f"metal{index}")
        label = l2n.make_text_layer(layout.layer(metal_source[0], LABEL_DATATYPE), f"label{index}")
        l2n.connect(metal)
        l2n.connect(below, metal)
        l2n.connect(metal, label)
        if via_source is not None:
            below = layer(via_source, f"via{index}")
            l2n.connect(metal, below)

    l2n.extract_netlist()
    netlist = l2n.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(cell.name)
    if circuit is None:
        raise CentroidError(f"cell {cell.name}: nothing extracted")

    def net_id(net):
        return net.name if net.name else f"${net.cluster_id}"

    # Gate geometry comes from the gate terminal of each finger
    dbu = layout.dbu
    gates = {}
    for net in circuit.each_net():
        for reference in net.each_terminal():
            if reference.terminal_def().name != "G":
                continue
            total = [0.0, 0.0, 0.0]
            for region in l2n.shapes_of_terminal(reference).values():
                for polygon in region.each():
                    total = [a + b for a, b in zip(total, moments(polygon))]
            gates[reference.device().id()] = total

    fingers = []
    for device in circuit.each_device():
        kind = device.device_class().name
        where = f"cell {cell.name}: {kind} finger at {device.trans.disp}"
        nets = {name: device.net_for_terminal(device.device_class().terminal_id(name))
                for name in ("S", "G", "D")}
        if any(net is None for net in nets.values()):
            raise CentroidError(f"{where} has an open terminal")
        area, first_x, first_y = gates.get(device.id(), (0.0, 0.0, 0.0))
        if area <= 0:
            raise CentroidError(f"{where} has no gate shape")
        fingers.append(Device(device.expanded_name(), kind, net_id(nets["G"]), net_id(nets["S"]),
                              net_id(nets["D"]), device.parameter("W"), device.parameter("L"),
                              first_x / area * dbu, first_y / area * dbu, area * dbu ** 2))
    return fingers


# -----------------------------------------------------------------------------
# Net matching
# -----------------------------------------------------------------------------
def refine(graphs, ports):
    """Colour the nets of each graph by their connections until the classes stop splitting.

    A graph is a set of device keys. Ports start with their own colour and
    every other net with one shared colour, as in an LVS net partition.
    """
    colors = [{} for _ in graphs]
    for graph, color in zip(graphs, colors):
        for _, gate, pair in graph:
            for net in (gate, *pair):
                color[net] = ("port", net) if net in ports else ("inner",)

    classes = 0
    for _ in range(1 + sum(len(color) for color in colors)):
        signatures = []
        for graph, color in zip(graphs, colors):
            touches = {net: [] for net in color}
            for kind, gate, pair in graph:
                ends = sorted(color[net] for net in pair)
                touches[gate].append((kind, "gate", tuple(ends)))
                for net in pair:
                    other = [color[end] for end in pair if end != net] or [color[net]]
                    touches[net].append((kind, "channel", color[gate], other[0]))
            signatures.append({net: (color[net], tuple(sorted(touches[net]))) for net in color})

        # One numbering over both graphs, so that equal colours mean equal nets
        numbering = {}
        for signature in signatures:
            for value in sorted(signature.values()):
                numbering.setdefault(value, len(numbering))
        colors = [{net: numbering[value] for net, value in signature.items()}
                  for signature in signatures]
        if len(numbering) == classes:
            break
        classes = len(numbering)
    return colors


def match_nets(schematic, drawn, ports):
    """Schematic net to drawn net, for every net whose colour is unique in both."""
    graphs = [{device.key for device in devices} for devices in (schematic, drawn)]
    colors = refine(graphs, ports)
    members = [{} for _ in colors]
    for color, member in zip(colors, members):
        for net, value in color.items():
            member.setdefault(value, []).append(net)
    return {nets[0]: members[1][value][0]
            for value, nets in members[0].items()
            if len(nets) == 1 and len(members[1].get(value, [])) == 1}


# -----------------------------------------------------------------------------
# Centroids
# -----------------------------------------------------------------------------
def side_of(name, schematic, fingers, nets):
    device = next((device for device in schematic if device.name == name), None)
    if device is None:
        raise CentroidError(f"schematic: no MOS device {name}")
    parallel = [other.name for other in schematic
                if other.key == device.key and other.name != name]
    if parallel:
        raise CentroidError(f"{name} is in parallel with {', '.join(parallel)}, "
                            f"so its fingers are not its own")
    missing = [net for net in (device.gate, device.source, device.drain) if net not in nets]
    if missing:
        raise CentroidError(f"{name}: net {', '.join(missing)} not matched in the layout, "
                            f"whose devices differ from the schematic's")

    key = (device.kind, nets[device.gate], frozenset((nets[device.source], nets[device.drain])))
    found = [finger for finger in fingers if finger.key == key]
    if not found:
        raise CentroidError(f"{name}: no finger drawn")
    lengths = sorted({round(finger.length, 4) for finger in found})
    if any(abs(length - device.length) > TOLERANCE for length in lengths):
        drawn = ", ".join(f"{length:g}" for length in lengths)
        raise CentroidError(f"{name}: fingers of l = {drawn} um, schematic {device.length:g} um")
    width = sum(finger.width for finger in found)
    if abs(width - device.width) > TOLERANCE * len(found):
        raise CentroidError(f"{name}: {len(found)} fingers of {width:.4g} um in all, "
                            f"schematic {device.width:.4g} um")

    area = sum(finger.area for finger in found)
    x = sum(finger.x * finger.area for finger in found) / area
    y = sum(finger.y * finger.area for finger in found) / area
    return Side(name, len(found), width, x, y)


def centroids(layout, cell, schematic_path, groups, supplies):
    """Gate centroids of both sides of each (name, first device, other device) group.

    The drawn fingers are matched to the schematic's devices by their nets,
    which are named from the schematic by their connections, starting from
    the labelled ports. Dummies (every terminal on one net, or the gate on a
    supply) belong to no device.
    """
    ports, devices = read_schematic(schematic_path, cell.name)
    schematic = [device for device in devices if not device.is_dummy(supplies)]
    drawn = [finger for finger in extract_fingers(layout, cell) if not finger.is_dummy(supplies)]

    labelled = {net for finger in drawn for net in (finger.gate, finger.source, finger.drain)
                if not net.startswith("$")}
    sides = {name for _, first, other in groups for name in (first, other)}
    needed = {net for device in schematic if device.name in sides
              for net in (device.gate, device.source, device.drain)}
    unlabelled = sorted(needed & set(ports) - labelled)
    if unlabelled:
        raise CentroidError(f"cell {cell.name}: no MOS terminal on port {', '.join(unlabelled)}")

    nets = match_nets(schematic, drawn, set(ports))
    nets.update({port: port for port in ports if port in labelled})
    return [Centroids(name, side_of(first, schematic, drawn, nets),
                      side_of(other, schematic, drawn, nets))
            for name, first, other in groups]


def measure_centroids(path, top, schematic_path, groups, supplies):
    """Centroid offsets of matched devices in a GDS, from its schematic."""
    layout, cell = load(path, top)
    return centroids(layout, cell, schematic_path, groups, supplies)
