"""Capacitance by part on the nodes of aquit_lo's ring core, from the extracted block, and the drawn
shapes behind its wiring."""

import argparse
import dataclasses
import hashlib
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aquit.lo_deck import DeckError, logical_lines, simulate  # noqa: E402
from aquit.netlist_check import NetlistError, spice_number  # noqa: E402
from aquit.tech import LAYERS  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
EXTRACT_TECH = KIT / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
COUPLED_CASE = ROOT / "tests" / "cases" / "coupled_m2.json"
FOLDER = ROOT / "build" / "nodecaps"

# nodes by their net in the extracted netlist; the splitter's inner nets are XOUT's
NODES = ("N1", "N2", "N3", "A1", "XOUT_A", "XOUT_AL", "XOUT_AB", "LO", "LOB")
RING = {"n1", "n2", "n3", "a1"}
SPLITTER = {"xout_a", "xout_al", "xout_ab"}
OUTPUTS = {"lo", "lob"}
DRIVEN = RING | SPLITTER | OUTPUTS

# net of the core (aquit.ring) -> net of the block, where the two differ
CORE_NETS = {"A": "XOUT_A", "AL": "XOUT_AL", "AB": "XOUT_AB"}
CORE = "aquit_lo_ring"

# file in the input folder: where --collect copies it from
SOURCES = {
    "aquit_lo.gds": "build/gds/aquit_lo.gds",
    "extracted.spice": "build/extracted/aquit_lo.spice",
    "flat.ext": "build/signoff/lo.extract.aquit_lo/cells/aquit_lo/flat.ext",
    "flat.spice": "build/signoff/lo.extract.aquit_lo/cells/aquit_lo/flat.spice",
    "schematic.spice": "build/netlist/aquit_lo.spice",
}
TRACKS = "tracks.json"
PLACES = "core.json"

# neighbour groups of the Cw split; Magic writes the substrate to VSS
GROUPS = (("VSS and substrate", {"vss"}), ("VDD", {"vdd"}), ("VBP", {"vbp"}), ("OUT (VBN)", {"out"}),
          ("EN", {"en"}), ("ring nodes", RING), ("splitter nodes", SPLITTER), ("LO, LOB", OUTPUTS),
          ("rest", None))

RUN_DISTANCE = 1000     # nm, parallel runs on one layer
LEAST_SPACE = {"Metal2": 210, "Metal3": 210}
MARK_LAYERS = ("Metal1", "Metal2", "Metal3")
TOP_NEIGHBOURS = 3

# Magic plane names of the wiring layers, from the bottom
PLANES = {"GatPoly": "allpoly", "Metal1": "allm1", "Metal2": "allm2", "Metal3": "allm3"}
WIRING = ("GatPoly", "Metal1", "Metal2", "Metal3")
DIFFUSION = "alldifflvnonfet"
# .ext records that carry no node, name or capacitance
EXT_OTHER = {"timestamp", "version", "tech", "style", "parameters", "port", "device", "fet", "attr"}
EXT_TYPES = {"p": "poly", "pdif": "pdiff", "ndif": "ndiff", "m1": "Metal1", "m2": "Metal2", "m3": "Metal3"}

# hand device figures, typical; fF/um2 and fF/um
EPSILON_OX = 3.9 * 8.8541878128e-3
DEVICE_FIGURES = {
    # oxide from TGOXPW and TGOXNW, overlap CMILLERN and CMILLERP, junction CJUNCTIONN and
    # CJUNCTIONP: SG13G2 process specification, sections 2.1, 2.2 and 2.16
    "sg13_lv_nmos": {"oxide": EPSILON_OX / 2.65e-3, "overlap": 0.36, "area": 0.95,
                     # sidewall cjorsti and gate edge cjorgat: the kit's PSP model card
                     "sidewall": 2.5279e-2, "gate_edge": 3.0e-2},
    "sg13_lv_pmos": {"oxide": EPSILON_OX / 2.45e-3, "overlap": 0.35, "area": 0.85,
                     "sidewall": 3.1915e-2, "gate_edge": 2.7474e-2},
}
FIGURE_SOURCES = ("oxide from TGOXPW 2.65 nm and TGOXNW 2.45 nm, overlap CMILLERN 0.36 and CMILLERP "
                  "0.35 fF/um, junction area CJUNCTIONN 0.95 and CJUNCTIONP 0.85 fF/um2 (SG13G2 process "
                  "specification, sections 2.1, 2.2, 2.16); junction sidewall cjorsti and gate edge "
                  "cjorgat of sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp (sg13g2_moslv_parm.lib)")

FLOAT_TIE = 1e12        # ohm, at least

AGREEMENT = 2.0         # hand and ngspice devices within this factor of each other

SIM_POINTS = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2)
SIM_FREQUENCY = 100e6


class NodeCapsError(ValueError):
    pass


# netlists

@dataclasses.dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: dict
    line: str

    def number(self, key):
        if key not in self.parameters:
            raise NodeCapsError(f"{self.name} has no {key}")
        try:
            return spice_number(self.parameters[key])
        except NetlistError:
            raise NodeCapsError(f"{self.name} has {key}={self.parameters[key]}, not a number") from None


@dataclasses.dataclass
class Extracted:
    wiring: dict            # frozenset of two lower-case nets -> F
    devices: list
    instances: list         # (name, nets) of every X line


def read_text(path, what):
    path = pathlib.Path(path)
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NodeCapsError(f"cannot read {what} {path}: {error}") from None


def read_json(path, what):
    try:
        return json.loads(read_text(path, what))
    except ValueError as error:
        raise NodeCapsError(f"cannot read {what} {path}: {error}") from None


def read_extracted(path):
    """Cw capacitors and kit MOS devices of one flat subcircuit."""
    text = read_text(path, "extracted netlist")
    wiring, devices, instances, opened = {}, [], [], False
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            opened = True
        elif head.startswith("c"):
            if len(words) != 4:
                raise NodeCapsError(f"{path}: cannot read {line[:80]!r}")
            try:
                value = spice_number(words[3])
            except NetlistError:
                raise NodeCapsError(f"{path}: cannot read {line[:80]!r}") from None
            if not value >= 0 or not math.isfinite(value):
                raise NodeCapsError(f"{path}: {words[0]} has value {words[3]}")
            pair = frozenset(word.lower() for word in words[1:3])
            wiring[pair] = wiring.get(pair, 0.0) + value
        elif head.startswith("x"):
            positional = [word for word in words if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            instances.append((positional[0], [word.lower() for word in positional[1:-1]]))
            if positional[-1].lower() not in DEVICE_FIGURES:
                continue
            if len(positional) != 6:
                raise NodeCapsError(f"{path}: {words[0]} has {len(positional) - 2} nodes, not 4")
            nets = [word.lower() for word in positional[1:5]]
            devices.append(Device(positional[0], *nets, positional[5].lower(), parameters, line))
        elif head.startswith("r"):
            # signoff ties floating nets to ground through 1e15 ohm; any other resistor is not read
            try:
                value = spice_number(words[3]) if len(words) == 4 else None
            except NetlistError:
                value = None
            if value is None or value < FLOAT_TIE:
                raise NodeCapsError(f"{path}: cannot read {line[:80]!r}")
        elif head not in (".ends", ".end"):
            raise NodeCapsError(f"{path}: cannot read {line[:80]!r}")
    if not opened or not wiring or not devices:
        raise NodeCapsError(f"{path}: no subcircuit with wiring capacitors and devices")
    return Extracted(wiring, devices, instances)


def schematic_nets(text, top="aquit_lo"):
    """Every net of top, lower case, those inside its instances named as the extraction names
    them: the instance and the inner net joined by an underscore."""
    cells, body = {}, None
    for line in logical_lines(text):
        words = [word.lower() for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1:
            body = words[1]
            cells[body] = {"ports": set(words[2:]), "instances": []}
        elif words[0] == ".ends":
            body = None
        elif body and words[0].startswith("x") and len(words) > 2:
            cells[body]["instances"].append(words)
    if top not in cells:
        raise NodeCapsError(f"the schematic netlist has no {top}")

    def inner(cell, prefix, seen):
        found = set()
        for name, *connected, master in cells[cell]["instances"]:
            found |= {prefix + net for net in connected if net not in cells[cell]["ports"]}
            if master in cells and master not in seen:
                found |= inner(master, f"{prefix}{name}_", seen | {master})
        return found

    return cells[top]["ports"] | inner(top, "", {top})


# Magic's .ext

@dataclasses.dataclass
class ExtNode:
    name: str
    substrate: float        # aF
    x: int                  # nm
    y: int
    kind: str
    classes: list           # (area um2, perimeter um) per resistance class


@dataclasses.dataclass
class Ext:
    unit: float             # nm per .ext unit
    classes: list           # layer of each resistance class
    nodes: dict
    caps: dict              # frozenset of two .ext names -> aF


def tech_classes(path=EXTRACT_TECH):
    """Layer of each resistance class of the default extraction style, with the value that the
    .ext's resistclasses line repeats: the classes of its own variant block, then the common ones."""
    text = read_text(path, "Magic extraction tech file")
    blocks = re.split(r"^\s*variants\s+(\S+)\s*$", text, flags=re.M)
    names = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3"}
    classes = []
    for variants, body in zip(blocks[1::2], blocks[2::2]):
        if "()" in variants.split(",") or variants == "*":
            for plane, value in re.findall(r"^\s*resist\s+\S+/(\w+)\s+(\d+)", body, re.M):
                classes.append((names.get(plane, plane), int(value)))
    if not classes:
        raise NodeCapsError(f"{path}: no resistance classes for the default style")
    return classes


def read_ext(path, classes):
    text = read_text(path, "Magic .ext file")
    unit, values, nodes, caps = None, None, {}, {}
    try:
        for number, line in enumerate(text.splitlines(), 1):
            words = line.split()
            if not words or words[0] in EXT_OTHER:
                continue
            if words[0] == "scale":
                unit = float(words[3]) * 10
            elif words[0] == "resistclasses":
                values = [int(word) for word in words[1:]]
            elif words[0] in ("node", "substrate"):
                name = words[1].strip('"')
                numbers = [float(word) for word in words[7:]]
                if values is None or unit is None or len(numbers) != 2 * len(values):
                    raise ValueError("node record before scale and resistclasses, or of the wrong length")
                pairs = [(numbers[2 * i] * (unit / 1000) ** 2, numbers[2 * i + 1] * unit / 1000)
                         for i in range(len(values))]
                nodes[name] = ExtNode(name, float(words[3]), round(float(words[4]) * unit),
                                      round(float(words[5]) * unit), words[6], pairs)
            elif words[0] == "cap":
                if len(words) != 4:
                    raise ValueError("a cap line takes two nodes and a value")
                pair = frozenset(word.strip('"') for word in words[1:3])
                caps[pair] = caps.get(pair, 0.0) + float(words[3])
            else:
                raise ValueError(f"no reader for {words[0]} records")
    except (ValueError, IndexError) as error:
        raise NodeCapsError(f"{path}: cannot read line {number}: {error}") from None
    if unit is None or values is None or not nodes or not caps:
        raise NodeCapsError(f"{path}: no scale, resistclasses, node records or cap lines")
    if values != [value for _, value in classes]:
        raise NodeCapsError(f"{path}: resistclasses {values} are not those of {EXTRACT_TECH.name}")
    return Ext(unit, [layer for layer, _ in classes], nodes, caps)


def ext_names(magic_spice, extracted):
    """Block net (lower case) of each .ext node, from the devices of Magic's own ext2spice
    output and of signoff's renamed copy, which keep one order."""
    text = read_text(magic_spice, "Magic's ext2spice netlist")
    own = [[word for word in line.split() if "=" not in word] for line in logical_lines(text)
           if line[:1].upper() == "X"]
    if len(own) != len(extracted.instances):
        raise NodeCapsError(f"{magic_spice}: {len(own)} instances against {len(extracted.instances)} "
                            "in the extracted netlist")
    names, back = {}, {}
    for words, (instance, nets) in zip(own, extracted.instances):
        if words[0] != instance or len(words) - 2 != len(nets):
            raise NodeCapsError(f"{magic_spice}: {words[0]} stands where the extracted netlist has {instance}")
        for name, net in zip(words[1:-1], nets):
            if names.setdefault(name, net) != net or back.setdefault(net, name) != name:
                raise NodeCapsError(f"{magic_spice}: {name} is both {names[name]} and {net}")
    return names


# layout

class Connectivity:
    """The layout's nets, from Cont, Via1 and Via2 between diffusion, GatPoly and the metals."""

    def __init__(self, path, cell=None):
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise NodeCapsError(f"cannot read layout {path}: {error}") from None
        top = self.layout.cell(cell) if cell else self.layout.top_cell()
        if top is None:
            raise NodeCapsError(f"{path}: no cell {cell}")
        self.top = top
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        drawn = {name: l2n.make_layer(self.layout.layer(*LAYERS[name]), name)
                 for name in ("Activ", "GatPoly", "Cont", "pSD", "Metal1", "Via1", "Metal2", "Via2",
                              "Metal3", "NWell", "PolyRes")}
        diffusion = drawn["Activ"] - drawn["GatPoly"]
        self.layers = {
            "poly": drawn["GatPoly"] - drawn["PolyRes"],
            "pdiff": diffusion & drawn["pSD"] & drawn["NWell"],
            "ndiff": diffusion - drawn["pSD"] - drawn["NWell"],
            "ptap": (diffusion & drawn["pSD"]) - drawn["NWell"],
            "ntap": (diffusion & drawn["NWell"]) - drawn["pSD"],
            **{name: drawn[name] for name in ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "NWell")}}
        for name, region in self.layers.items():
            if name not in drawn:
                l2n.register(region, name)
            l2n.connect(region)
        for name in ("poly", "pdiff", "ndiff", "ptap", "ntap"):
            l2n.connect(self.layers[name], self.layers["Cont"])
        for lower, via, upper in (("Cont", None, "Metal1"), ("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3")):
            if via:
                l2n.connect(self.layers[lower], self.layers[via])
                l2n.connect(self.layers[via], self.layers[upper])
            else:
                l2n.connect(self.layers[lower], self.layers[upper])
        l2n.connect(self.layers["ntap"], self.layers["NWell"])
        l2n.extract_netlist()
        self.l2n = l2n
        self.drawn = {name: db.Region(top.begin_shapes_rec(self.layout.layer(*LAYERS[name]))).merged()
                      for name in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "NWell", "pSD")}
        diffusion = self.drawn["Activ"] - self.drawn["GatPoly"]
        self.taps = {"ptap": (diffusion & self.drawn["pSD"]) - self.drawn["NWell"],
                     "ntap": (diffusion & self.drawn["NWell"]) - self.drawn["pSD"]}

    def probe(self, layer, x, y):
        net = self.l2n.probe_net(self.layers[layer], db.Point(x, y))
        if net is None:
            # Magic names a node at a tile corner, which may sit on a shape's edge
            for dx, dy in ((1, 1), (-1, 1), (1, -1), (-1, -1)):
                net = self.l2n.probe_net(self.layers[layer], db.Point(x + dx, y + dy))
                if net is not None:
                    break
        return net

    def net_at(self, box, layer="Metal2"):
        x1, y1, x2, y2 = box
        net = self.probe(layer, (x1 + x2) // 2, (y1 + y2) // 2)
        if net is None:
            raise NodeCapsError(f"no {layer} net at {tuple(box)}")
        return net

    def shapes(self, net, layer):
        region = self.l2n.shapes_of_net(net, self.layers[layer], True)
        return region.merged()

    def net_layers(self, net):
        """The net's shapes on each wiring layer, gate and field poly apart."""
        poly = self.shapes(net, "poly")
        return {"gate poly": poly & self.drawn["Activ"], "GatPoly": poly - self.drawn["Activ"],
                "p+ diffusion": self.shapes(net, "pdiff"), "n+ diffusion": self.shapes(net, "ndiff"),
                **{layer: self.shapes(net, layer) for layer in ("Metal1", "Metal2", "Metal3")}}


def um2(region):
    return region.area() / 1e6


def um(length):
    return length / 1e3


def parallel_runs(first, second, distance=RUN_DISTANCE, between=None):
    """Facing edges of two regions on one layer closer than distance (nm), leaving out those
    with a shape of between in the gap: [(length, spacing, centre of first's edge, centre of
    second's edge)] in nm, longest first."""
    pairs = first.separation_check(second, distance, False, db.Metrics.Projection)
    runs = []
    for pair in pairs.each():
        length = min(pair.first.length(), pair.second.length())
        if length <= 0:
            continue
        if between is not None and not db.Region(pair.polygon(0)).interacting(between).is_empty():
            continue
        runs.append((length, pair.distance(), pair.first.bbox().center(), pair.second.bbox().center()))
    return sorted(runs, key=lambda run: (-run[0], run[1], run[2].x, run[2].y))


def least_space_runs(connectivity, shapes, layer):
    """Runs of the net's shapes on layer beside any other shape there at the layer's least
    space; 5 nm above it still counts, for off-grid corners."""
    others = connectivity.drawn[layer] - shapes[layer]
    return parallel_runs(shapes[layer], others, LEAST_SPACE[layer] + 5)


def largest(values, count):
    """The count largest entries of {name: value}, ties broken by name."""
    return sorted(values.items(), key=lambda item: (-item[1], item[0]))[:count]


# Magic's coefficients

@dataclasses.dataclass
class Coefficients:
    area: dict              # plane -> aF/um2 to substrate
    perimeter: dict         # plane -> aF/um to substrate
    sidewall: dict          # plane -> (aF, um offset)
    overlap: dict           # (upper plane, lower plane) -> aF/um2
    side_overlap: dict      # (upper plane, lower plane) -> aF/um


def read_coefficients(path=EXTRACT_TECH):
    text = read_text(path, "Magic extraction tech file")

    def pairs(keyword):
        return {(upper, lower): float(value) for upper, lower, value in
                re.findall(rf"^\s*{keyword}\s+(\w+)\s+\w+\s+(\w+)\s+\w+\s+([\d.]+)", text, re.M)}

    area = {plane: float(value) for plane, value in
            re.findall(r"^\s*defaultareacap\s+(\w+)\s+\w+\s+([\d.]+)", text, re.M)}
    perimeter = {plane: float(value) for plane, value in
                 re.findall(r"^\s*defaultperimeter\s+(\w+)\s+\w+\s+([\d.]+)", text, re.M)}
    sidewall = {plane: (float(value), float(offset)) for plane, value, offset in
                re.findall(r"^\s*defaultsidewall\s+(\w+)\s+\w+\s+([\d.]+)\s+([-\d.]+)", text, re.M)}
    found = Coefficients(area, perimeter, sidewall, pairs("defaultoverlap"), pairs("defaultsideoverlap"))
    for plane in PLANES.values():
        if plane not in area or plane not in perimeter or plane not in sidewall:
            raise NodeCapsError(f"{path}: no area, perimeter or sidewall coefficient for {plane}")
        if plane != "allpoly" and (plane, DIFFUSION) not in found.overlap:
            raise NodeCapsError(f"{path}: no overlap of {plane} onto diffusion")
    return found


def sidewall_af(coefficients, layer, length, spacing):
    value, offset = coefficients.sidewall[PLANES[layer]]
    return value / (um(spacing) + offset) * um(length)


def to_substrate(connectivity, shapes, coefficients):
    """Per wiring layer of one net, what sees the substrate or an n-well (VDD) with no other
    conductor between: field and n-well by Magic's area and perimeter coefficients, p+ and n+
    taps (the guard rings, which Magic takes as substrate and n-well) by its overlap and side
    overlap onto diffusion. {layer: {"substrate" or "n-well": (um2, um, aF)}}."""
    drawn = connectivity.drawn
    conductors = {"GatPoly": drawn["GatPoly"], "Activ": drawn["Activ"], "Metal1": drawn["Metal1"],
                  "Metal2": drawn["Metal2"]}
    under = {"GatPoly": [], "Metal1": ["GatPoly", "Activ"], "Metal2": ["GatPoly", "Activ", "Metal1"],
             "Metal3": ["GatPoly", "Activ", "Metal1", "Metal2"]}
    taps = {"substrate": connectivity.taps["ptap"], "n-well": connectivity.taps["ntap"]}
    found = {}
    for layer in WIRING:
        plane = PLANES[layer]
        region = shapes[layer]
        below, between = db.Region(), db.Region()
        for name in under[layer]:
            below += conductors[name]
            if name != "Activ":
                between += conductors[name]
        edges = region.edges()
        free_edges = edges.outside_part(below) if not below.is_empty() else edges
        free = region - below
        parts = {}
        for where, field, field_edges in (
                ("substrate", free - drawn["NWell"], free_edges.outside_part(drawn["NWell"])),
                ("n-well", free & drawn["NWell"], free_edges.inside_part(drawn["NWell"]))):
            area, length = um2(field), um(field_edges.length())
            value = coefficients.area[plane] * area + coefficients.perimeter[plane] * length
            if layer != "GatPoly":
                tap = taps[where] - between
                tap_area, tap_length = um2(region & tap), um(edges.inside_part(tap).length())
                value += (coefficients.overlap[(plane, DIFFUSION)] * tap_area
                          + coefficients.side_overlap.get((plane, DIFFUSION), 0.0) * tap_length)
                area, length = area + tap_area, length + tap_length
            parts[where] = (area, length, value)
        found[layer] = parts
    return found


def crossings(connectivity, node, other, coefficients):
    """Area where one net's wiring lies over the other's on another layer, with nothing
    between, and Magic's overlap capacitance of it (aF): [(upper, lower, um2, aF)]."""
    order = list(WIRING)
    drawn = {"GatPoly": connectivity.drawn["GatPoly"], "Metal1": connectivity.drawn["Metal1"],
             "Metal2": connectivity.drawn["Metal2"]}
    found = []
    for high in range(1, len(order)):
        for low in range(high):
            upper, lower = order[high], order[low]
            between = db.Region()
            for middle in order[low + 1:high]:
                between += drawn[middle]
            value = coefficients.overlap.get((PLANES[upper], PLANES[lower]))
            if value is None:
                continue
            for top, bottom in ((node, other), (other, node)):
                area = (top[upper] & bottom[lower]) - between
                if not area.is_empty():
                    found.append((upper, lower, top is node, um2(area), value * um2(area)))
    return found


# where a shape is

def inside(box, x, y):
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def distance(box, x, y):
    return math.hypot(max(box[0] - x, 0, x - box[2]), max(box[1] - y, 0, y - box[3]))


class Places:
    """Names a point of the layout: a channel track, a Metal3 drop, a part of the core or the
    cell it lies in."""

    def __init__(self, tracks, core):
        boxes = [box for track in tracks.values() for box in track]
        self.channel = (min(box[1] for box in boxes), max(box[3] for box in boxes))
        self.core = core["box"]
        self.areas = core["areas"]
        self.cells = core["cells"]

    def cell_of(self, x, y):
        if inside(self.core, x, y):
            found = [name for name, box in self.areas if inside(box, x, y)]
            if found:
                return found[0]
            name, _ = min(self.areas, key=lambda area: (distance(area[1], x, y), area[0]))
            return f"the core beside {name}"
        found = sorted(name for name, box in self.cells.items() if inside(box, x, y))
        return found[0] if found else None

    def describe(self, layer, net, region, point):
        """A few words on the shape of net on layer at point."""
        low, high = self.channel
        shape = next((p for p in region.each() if p.bbox().enlarged(2, 2).contains(point)), None)
        box = shape.bbox() if shape else db.Box(point, point)
        cell = self.cell_of(point.x, point.y)
        if layer == "Metal3" and box.bottom <= high and box.top >= low:
            return f"{net} Metal3 drop"
        if layer == "Metal2" and low <= point.y <= high:
            return f"{net} channel track"
        return f"{net} {layer} in {cell}" if cell else f"{net} {layer}"


# devices by hand

@dataclasses.dataclass
class DeviceParts:
    gate: float = 0.0           # fF, gates on the node
    overlap: float = 0.0        # fF, overlap of other gates onto the node's diffusion
    junction: float = 0.0       # fF, from the extracted ad, as, pd, ps
    artifact: float = 0.0       # fF of junction on terminals with more area than the node has drawn
    rows: list = dataclasses.field(default_factory=list)
    notes: list = dataclasses.field(default_factory=list)

    @property
    def total(self):
        return self.gate + self.overlap + self.junction


def device_parts(node, devices, diffusion_area):
    """Gate, overlap and junction capacitance that the node's devices hang on it, from the
    extracted sizes; diffusion_area {model: um2} is the node's drawn diffusion, which a
    terminal's area never exceeds unless the extraction gave it something else."""
    node = node.lower()
    parts = DeviceParts()
    for device in devices:
        terminals = [(side, device.drain if side == "d" else device.source) for side in "ds"]
        on_node = [side for side, net in terminals if net == node]
        if device.gate != node and not on_node:
            continue
        figures = DEVICE_FIGURES[device.model]
        w, l = device.number("w") * 1e6, device.number("l") * 1e6
        gate = overlap = junction = 0.0
        if device.gate == node:
            if not on_node:
                gate = figures["oxide"] * w * l + 2 * figures["overlap"] * w
            else:
                # the channel and the overlap on the node's side are the node's own
                gate = figures["overlap"] * w * (2 - len(on_node))
        for side in on_node:
            area = device.number(f"a{side}") * 1e12
            perimeter = device.number(f"p{side}") * 1e6
            side_junction = figures["area"] * area + figures["sidewall"] * perimeter + figures["gate_edge"] * w
            junction += side_junction
            if device.gate != node:
                overlap += figures["overlap"] * w
            if area > diffusion_area.get(device.model, 0.0) + 1e-6:
                parts.artifact += side_junction
                parts.notes.append(f"{device.name} ({device.model}, {device.drain} {device.gate} "
                                   f"{device.source}) has a{side}={area:.4g} um2 on {node.upper()}, "
                                   f"which has {diffusion_area.get(device.model, 0.0):.3f} um2 of such diffusion drawn")
        parts.gate += gate
        parts.overlap += overlap
        parts.junction += junction
        parts.rows.append((device.name, device.model, device.drain, device.gate, device.source, w, l,
                           gate, overlap, junction))
    if not parts.rows:
        raise NodeCapsError(f"no device on {node.upper()} in the extracted netlist")
    return parts


def drawn_junction(connectivity, shapes):
    """Junction capacitance of the node's drawn diffusion by the same figures (fF), its edges
    along a gate at the gate-edge figure."""
    total = 0.0
    poly = connectivity.drawn["GatPoly"].sized(1)
    for layer, model in (("p+ diffusion", "sg13_lv_pmos"), ("n+ diffusion", "sg13_lv_nmos")):
        figures = DEVICE_FIGURES[model]
        perimeter = um(shapes[layer].perimeter())
        along_gate = um(shapes[layer].edges().inside_part(poly).length())
        total += (figures["area"] * um2(shapes[layer]) + figures["sidewall"] * (perimeter - along_gate)
                  + figures["gate_edge"] * along_gate)
    return total


# second figure: ngspice small-signal capacitance of the node's devices

def bias_levels(node, devices):
    """Levels of every other net of the node's devices, as just before the node rises: the
    inputs of its driver low, the outputs it drives high, the far side of a pass gate low with
    the node, the stacks' inner nodes at their device's rail, supplies and EN at their levels."""
    node = node.lower()
    levels = {"vdd": 1.2, "vss": 0.0, "en": 1.2}

    def rail(device):
        return 1.2 if device.model == "sg13_lv_pmos" else 0.0

    # the outputs that the node drives first, so that the device order does not matter
    for device in devices:
        if device.gate == node:
            for net in (device.drain, device.source):
                if net != node and net not in levels:
                    levels[net] = 1.2 if net in DRIVEN else rail(device)
    for device in devices:
        if node in (device.drain, device.source) and device.gate != node:
            levels.setdefault(device.gate, 0.0)
            for net in (device.drain, device.source):
                if net != node:
                    levels.setdefault(net, 0.0 if net in DRIVEN else rail(device))
        levels.setdefault(device.bulk, rail(device))
    levels.pop(node, None)
    return levels


def device_deck(node, devices, level, frequency=SIM_FREQUENCY):
    """AC deck of the node's devices with every other net held; each device reaches the node
    through a 0 V source of its own, so that its current is read apart."""
    node = node.lower()
    mine = [device for device in devices if node in (device.drain, device.gate, device.source)]
    if not mine:
        raise NodeCapsError(f"no device on {node.upper()} to simulate")
    levels = bias_levels(node, mine)
    lines = [f"* devices of {node.upper()} at {level} V", ".lib cornerMOSlv.lib mos_tt", ".temp 27",
             f"vnode {node} 0 dc {level} ac 1"]
    lines += [f"v_{net} {net} 0 {value}" for net, value in sorted(levels.items())]
    for device in mine:
        tap = f"{node}_{device.name.lower()}"
        words = device.line.split()
        words[1:5] = [tap if word.lower() == node else word for word in words[1:5]]
        lines += [f"vprobe_{device.name.lower()} {node} {tap} 0", " ".join(words)]
    lines += [".control", "set num_threads=1", f"ac lin 1 {frequency:g} {frequency:g}",
              "let omega = 2 * pi * frequency"]
    names = []
    for device in mine:
        name = device.name.lower()
        lines.append(f"let c_{name} = imag(i(vprobe_{name})) / omega")
        names.append(f"$&c_{name}")
    lines += ["let c_total = -imag(i(vnode)) / omega", f"echo RESULT $&c_total {' '.join(names)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", levels, [device.name for device in mine]


def agreement(hand, simulated):
    """Hand over ngspice, and whether each lies within AGREEMENT of the other."""
    if not hand > 0 or not simulated > 0:
        return math.nan, False
    ratio = hand / simulated
    return ratio, max(ratio, 1 / ratio) <= AGREEMENT


def mean_over(points, values):
    return sum((a + b) / 2 * (y - x) for a, b, x, y in
               zip(values, values[1:], points, points[1:])) / (points[-1] - points[0])


def simulated_capacitance(node, devices, folder):
    """The node's device capacitance from ngspice at each SIM_POINTS level (fF), in all and by
    device, with their means over the swing."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    totals, by_device = [], {}
    for level in SIM_POINTS:
        text, levels, names = device_deck(node, devices, level)
        values = simulate(folder, f"{node.lower()}_{int(level * 1000)}.sp", text, timeout=120)
        if len(values) != len(names) + 1:
            raise NodeCapsError(f"{node}: {len(values)} figures from ngspice, expected {len(names) + 1}")
        totals.append(values[0] * 1e15)
        for name, value in zip(names, values[1:]):
            by_device.setdefault(name, []).append(value * 1e15)
        if abs(sum(values[1:]) - values[0]) > 1e-3 * abs(values[0]):
            raise NodeCapsError(f"{node} at {level} V: the devices' currents do not add up to the node's")
    if not min(totals) > 0:
        raise NodeCapsError(f"{node}: ngspice gives {min(totals):.4g} fF at some level")
    return {"node": node, "values": totals, "mean": mean_over(SIM_POINTS, totals), "levels": levels,
            "by_device": {name: mean_over(SIM_POINTS, values) for name, values in by_device.items()}}


# the core in the block

def read_tracks(path):
    """Channel tracks {net: [box]}, as --collect writes them."""
    found = read_json(path, "channel tracks")
    try:
        tracks = {net: [tuple(box) for box in boxes] for net, boxes in found.items()}
    except (AttributeError, TypeError) as error:
        raise NodeCapsError(f"{path}: cannot read {error!r}") from None
    for net, boxes in tracks.items():
        if not boxes or not all(len(box) == 4 and all(isinstance(v, int) for v in box) and box[0] < box[2]
                                and box[1] < box[3] for box in boxes):
            raise NodeCapsError(f"{path}: the track of {net} is not a list of boxes of four nm")
    if not tracks:
        raise NodeCapsError(f"{path}: no channel tracks")
    return tracks


def read_places(path):
    """The core's box, the nets that leave it, its marks and areas, and the block's cells, as
    --collect writes them; boxes as tuples of four nm."""
    found = read_json(path, "places in the block")

    def box(value):
        if not isinstance(value, list) or len(value) != 4 or not all(isinstance(v, int) for v in value):
            raise NodeCapsError(f"{path}: {value!r} is not a box of four nm")
        if value[2] <= value[0] or value[3] <= value[1]:
            raise NodeCapsError(f"{path}: {value!r} is an empty box")
        return tuple(value)

    def mark(layer, value):
        if layer not in MARK_LAYERS:
            raise NodeCapsError(f"{path}: a mark on {layer!r}, not on {', '.join(MARK_LAYERS)}")
        return layer, box(value)

    try:
        return {"box": box(found["box"]), "leaving": {net.lower() for net in found["leaving"]},
                "marks": {net: [mark(*item) for item in marks] for net, marks in found["marks"].items()},
                "areas": [(name, box(b)) for name, b in found["areas"]],
                "cells": {name: box(b) for name, b in found["cells"].items()}}
    except NodeCapsError:
        raise
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise NodeCapsError(f"{path}: cannot read {error!r}") from None


def net_region(connectivity, net):
    region = db.Region()
    for shapes in connectivity.net_layers(net).values():
        region += shapes
    return region


def check_core(connectivity, layout_nets, tracks, core, nodes):
    """Each node is the .ext node of its name at the points of the core where the generator
    drew it. Those that stay in the core have no channel track and no shape outside it, those
    that leave have a track, and the nets that leave are the core's ports."""
    box = db.Region(db.Box(*core["box"]))
    for node in nodes:
        lower = node.lower()
        if not core["marks"].get(node):
            raise NodeCapsError(f"no mark in the core for {node}")
        found = layout_nets.get(lower)
        for layer, mark in core["marks"][node]:
            net = connectivity.net_at(mark, layer)
            if found is None or found.cluster_id != net.cluster_id:
                raise NodeCapsError(f"{node}: the .ext node named {lower} is not the layout net at its "
                                    f"{layer} mark {mark}")
        if lower in core["leaving"]:
            if node not in tracks:
                raise NodeCapsError(f"no channel track for {node}, which leaves the core")
        elif node in tracks:
            raise NodeCapsError(f"{node} has a channel track, but it should stay in the core")
        elif not (net_region(connectivity, found) - box).is_empty():
            raise NodeCapsError(f"{node} reaches outside the core")

    leaving = set()
    for net, found in sorted(layout_nets.items()):
        region = net_region(connectivity, found)
        if not (region & box).is_empty() and not (region - box).is_empty():
            leaving.add(net)
    if leaving != core["leaving"]:
        raise NodeCapsError(f"the nets that leave the core are {', '.join(sorted(leaving)) or 'none'}, "
                            f"not its ports {', '.join(sorted(core['leaving']))}")


# the analysis

@dataclasses.dataclass
class NodeResult:
    name: str
    neighbours: dict        # group -> fF
    by_net: dict            # net -> fF
    wiring: float           # fF, Magic
    substrate: float        # fF, Magic's node record
    least_m2: float         # um of Metal2 beside another net at the least space
    rescaled: float         # fF, estimate
    layers: dict            # layer -> (area, perimeter)
    to_substrate: dict
    runs: list
    explained: dict         # neighbour -> {...}
    devices: DeviceParts
    drawn_junction: float
    least_m3: float = 0.0   # um of Metal3 beside another net at the least space
    least_m3_magic: float = 0.0
    simulated: dict = None


def group_of(net):
    for label, members in GROUPS:
        if members is None or net in members:
            return label
    return "rest"


def neighbour_split(node, wiring):
    """Cw on the node by neighbour net and by group (fF); the groups sum to the node's Cw."""
    node = node.lower()
    by_net = {}
    for pair, value in wiring.items():
        if node in pair and len(pair) == 2:
            (other,) = pair - {node}
            by_net[other] = by_net.get(other, 0.0) + value * 1e15
    if not by_net:
        raise NodeCapsError(f"no Cw on {node.upper()} in the extracted netlist")
    groups = {label: 0.0 for label, _ in GROUPS}
    for net, value in by_net.items():
        groups[group_of(net)] += value
    return by_net, groups


def analyse(folder, nodes=NODES, simulate=(), sim_folder=None):
    folder = pathlib.Path(folder)
    for name in SOURCES:
        if not (folder / name).is_file():
            raise NodeCapsError(f"{folder / name} is missing; run with --collect first")
    for name in (TRACKS, PLACES):
        if not (folder / name).is_file():
            raise NodeCapsError(f"{folder / name} is missing; run with --collect first")
    tracks = read_tracks(folder / TRACKS)
    core = read_places(folder / PLACES)
    known = schematic_nets(read_text(folder / "schematic.spice", "schematic netlist"))
    for node in nodes:
        if node.lower() not in known:
            raise NodeCapsError(f"{node} is no net of aquit_lo's schematic")

    extracted = read_extracted(folder / "extracted.spice")
    ext = read_ext(folder / "flat.ext", tech_classes())
    names = ext_names(folder / "flat.spice", extracted)
    coefficients = read_coefficients()
    coupled = read_json(COUPLED_CASE, "coupled-line case")
    ratio = coupled["hand_af_per_um"] / coupled["magic_af_per_um"]

    # every Cw on a node is the sum of Magic's cap lines on its pair, and its VSS Cw holds
    # the substrate capacitance of the node's record
    for pair, value in extracted.wiring.items():
        if not pair & {node.lower() for node in nodes}:
            continue
        nets = sorted(pair)
        back = [name for name, net in names.items() if net in pair]
        magic = sum(v for p, v in ext.caps.items() if {names.get(n) for n in p} == set(nets))
        if "vss" in pair and len(pair) == 2:
            (other,) = pair - {"vss"}
            magic += sum(n.substrate for n in ext.nodes.values() if names.get(n.name) == other)
        if abs(magic * 1e-18 - value) > 1e-3 * value + 1e-20:
            raise NodeCapsError(f"Cw {' '.join(nets)} is {value:.4g} F, Magic's .ext gives {magic:.4g} aF "
                                f"({' '.join(back)})")

    connectivity = Connectivity(folder / "aquit_lo.gds")
    layout_nets = {}
    for record in ext.nodes.values():
        net = names.get(record.name)
        layer = EXT_TYPES.get(record.kind)
        if net is None or layer is None:
            continue
        found = connectivity.probe(layer, record.x, record.y)
        if found is not None:
            layout_nets[net] = found
    for track, boxes in tracks.items():
        found = connectivity.net_at(boxes[0])
        if track.lower() not in layout_nets:
            raise NodeCapsError(f"no .ext node named {track.lower()} in the layout, for the track of {track}")
        if layout_nets[track.lower()].cluster_id != found.cluster_id:
            raise NodeCapsError(f"the track of {track} is not the .ext node named {track.lower()}")
    check_core(connectivity, layout_nets, tracks, core, nodes)
    places = Places(tracks, core)

    results = []
    for node in nodes:
        lower = node.lower()
        net = layout_nets[lower]
        record = next((r for r in ext.nodes.values() if names.get(r.name) == lower), None)
        if record is None:
            raise NodeCapsError(f"{node}: no node record in Magic's .ext")
        shapes = connectivity.net_layers(net)
        for layer in ("Metal1", "Metal2", "Metal3"):
            area, perimeter = record.classes[ext.classes.index(layer)]
            if abs(area - um2(shapes[layer])) > 1e-3 * max(area, 1e-3):
                raise NodeCapsError(f"{node}: {layer} area {um2(shapes[layer]):.3f} um2 from the layout, "
                                    f"{area:.3f} um2 in Magic's node record")

        by_net, groups = neighbour_split(node, extracted.wiring)
        wiring = sum(by_net.values())
        least_m2 = sum(um(run[0]) for run in least_space_runs(connectivity, shapes, "Metal2"))
        magic_least = least_m2 * coupled["magic_af_per_um"] / 1000
        rescaled = wiring - magic_least * (1 - ratio)
        least_m3 = least_m3_magic = 0.0
        for length, spacing, *_ in least_space_runs(connectivity, shapes, "Metal3"):
            least_m3 += um(length)
            least_m3_magic += sidewall_af(coefficients, "Metal3", length, spacing) / 1000

        # VSS, which Magic merges with the substrate, and the three largest other nets
        substrate_layers = to_substrate(connectivity, shapes, coefficients)
        others = {other: value for other, value in by_net.items() if other != "vss"}
        chosen = [("vss", by_net.get("vss", 0.0))] + largest(others, TOP_NEIGHBOURS)
        explained, runs = {}, []
        for other, value in chosen:
            if other not in layout_nets:
                raise NodeCapsError(f"{node}: neighbour {other} has no net in the layout")
            theirs = connectivity.net_layers(layout_nets[other])
            side = 0.0
            for layer in WIRING:
                third = connectivity.drawn[layer] - shapes[layer] - theirs[layer]
                for length, spacing, centre, facing in parallel_runs(shapes[layer], theirs[layer], between=third):
                    estimate = sidewall_af(coefficients, layer, length, spacing)
                    side += estimate
                    runs.append({"neighbour": other.upper(), "layer": layer, "length_um": um(length),
                                 "spacing_um": um(spacing), "x_um": um(centre.x), "y_um": um(centre.y),
                                 "magic_af": estimate,
                                 "node_shape": places.describe(layer, node, shapes[layer], centre),
                                 "neighbour_shape": places.describe(layer, other.upper(), theirs[layer], facing)})
            crossed = crossings(connectivity, shapes, theirs, coefficients)
            below = {"vss": "substrate", "vdd": "n-well"}.get(other)
            explained[other] = {
                "magic_ff": value, "runs_ff": side / 1000, "crossings_ff": sum(item[4] for item in crossed) / 1000,
                "below_ff": (sum(parts[below][2] for parts in substrate_layers.values()) / 1000
                             if below else None)}

        diffusion = {"sg13_lv_pmos": um2(shapes["p+ diffusion"]), "sg13_lv_nmos": um2(shapes["n+ diffusion"])}
        devices = device_parts(node, extracted.devices, diffusion)
        layers = {layer: (um2(region), um(region.perimeter())) for layer, region in shapes.items()}
        results.append(NodeResult(node, groups, by_net, wiring, record.substrate / 1000, least_m2, rescaled,
                                  layers, substrate_layers, runs, explained, devices,
                                  drawn_junction(connectivity, shapes), least_m3, least_m3_magic))

    unknown = {node.upper() for node in simulate} - {node.upper() for node in nodes}
    if unknown:
        raise NodeCapsError(f"cannot simulate {', '.join(sorted(unknown))}, which is not analysed")
    for result in results:
        if result.name.upper() in {node.upper() for node in simulate}:
            result.simulated = simulated_capacitance(result.name, extracted.devices,
                                                     sim_folder or folder.parent / "sim")
    return results, {"ratio": ratio, "coupled": coupled, "coefficients": coefficients,
                     "leaving": core["leaving"]}


# output

def key(label):
    return re.sub(r"\W+", "_", label.lower()).strip("_")


def printed(results, context):
    lines = []
    for r in results:
        n = r.name
        devices = r.devices
        for name, value in (("gate", devices.gate), ("overlap", devices.overlap), ("junction", devices.junction),
                            ("hand", devices.total), ("extraction_artifact", devices.artifact),
                            ("drawn_junction", r.drawn_junction)):
            lines.append(f"{n}.devices.{name} = {value:.3f}")
        if r.simulated:
            for level, value in zip(SIM_POINTS, r.simulated["values"]):
                lines.append(f"{n}.devices.ngspice_at_{int(level * 1000)}mV = {value:.3f}")
            lines.append(f"{n}.devices.ngspice_mean = {r.simulated['mean']:.3f}")
            ratio, within = agreement(devices.total, r.simulated["mean"])
            lines.append(f"{n}.devices.hand_over_ngspice = {ratio:.3f}")
            lines.append(f"{n}.devices.within_factor = {int(within)}")
        for label, _ in GROUPS:
            lines.append(f"{n}.wiring.{key(label)} = {r.neighbours[label]:.3f}")
        lines.append(f"{n}.wiring.substrate_record = {r.substrate:.3f}")
        lines.append(f"{n}.wiring.magic = {r.wiring:.3f}")
        lines.append(f"{n}.wiring.least_space_metal2_um = {r.least_m2:.2f}")
        lines.append(f"{n}.wiring.rescaled_estimate = {r.rescaled:.3f}")
        lines.append(f"{n}.wiring.least_space_metal3_um = {r.least_m3:.2f}")
        lines.append(f"{n}.wiring.least_space_magic = {least_space(r, context):.3f}")
        for layer, (area, perimeter) in r.layers.items():
            lines.append(f"{n}.layer.{key(layer)}.area_um2 = {area:.3f}")
            lines.append(f"{n}.layer.{key(layer)}.perimeter_um = {perimeter:.2f}")
        for layer, parts in r.to_substrate.items():
            lines.append(f"{n}.layer.{key(layer)}.substrate_estimate = {parts['substrate'][2] / 1000:.3f}")
            lines.append(f"{n}.layer.{key(layer)}.n_well_estimate = {parts['n-well'][2] / 1000:.3f}")
        lines.append(f"{n}.total_hand = {devices.total + r.wiring:.3f}")
        if r.simulated:
            lines.append(f"{n}.total_ngspice = {r.simulated['mean'] + r.wiring:.3f}")
    lines.append(f"coupled_ratio = {context['ratio']:.4f}")
    return lines


def least_space(result, context):
    """Magic's coupling of the node's Metal2 and Metal3 at the least space (fF)."""
    return result.least_m2 * context["coupled"]["magic_af_per_um"] / 1000 + result.least_m3_magic


def table(rows, header):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(out)


def report(results, context, inputs, run_name):
    f = "{:.2f}".format
    sim = {r.name: r.simulated for r in results if r.simulated}
    parts = [f"# Core node capacitance by part ({run_name})", "",
             "All figures in fF. Wiring is Magic's, from signoff's extraction of aquit_lo, unless marked "
             "as an estimate. Device figures are by hand from the extracted sizes, and by ngspice where "
             "a node was simulated. XOUT_A, XOUT_AL and XOUT_AB are the splitter's A, AL and AB.", ""]

    parts += ["## Checks", "",
              "These held, or there would be no report:", "",
              "- Every Cw on a node is the sum of Magic's cap lines on its pair, with the node record's "
              "substrate figure on the VSS pair.",
              "- Each channel track is the layout net of the .ext node of its name.",
              "- Each node is a net of the schematic, and the layout net of its .ext node at every riser "
              "that the core's generator drew for it.",
              f"- {', '.join(r.name for r in results if r.name.lower() not in context['leaving'])} have "
              "no channel track and no shape outside the core. "
              f"{', '.join(r.name for r in results if r.name.lower() in context['leaving']) or 'None'} "
              "leave it with a track.",
              f"- The nets with shapes both in and outside the core are its ports, "
              f"{', '.join(sorted(net.upper() for net in context['leaving']))}.",
              "- The Metal1, Metal2 and Metal3 areas of each node in the layout are those of its Magic "
              "node record, within 0.1 %.", ""]

    rows = []
    for r in results:
        d = r.devices
        row = [r.name, f(d.gate), f(d.overlap), f(d.junction), f(d.total), f(d.artifact)]
        if r.name in sim:
            ratio, within = agreement(d.total, sim[r.name]["mean"])
            row += [f(sim[r.name]["mean"]), f"{ratio:.2f}, {'within' if within else 'outside'} {AGREEMENT:g}"]
        else:
            row += ["not run", "not run"]
        rows.append(row)
    parts += ["## Devices", "", table(rows, ["node", "gates, hand", "overlaps, hand", "junctions, hand",
                                             "devices, hand", "of which extraction artifact",
                                             "devices, ngspice mean 0 to 1.2 V", "hand over ngspice"]), ""]

    rows = [[r.name] + [f(r.neighbours[label]) for label, _ in GROUPS] + [f(r.wiring), f(r.rescaled)]
            for r in results]
    parts += ["## Wiring by neighbour", "",
              table(rows, ["node"] + [label for label, _ in GROUPS]
                    + ["wiring, Magic", "wiring, Metal2 least space rescaled (estimate)"]), "",
              f"The estimate scales Magic's {context['coupled']['magic_af_per_um']} aF/um on every um of "
              f"Metal2 at the least space (0.21 um) to the hand value {context['coupled']['hand_af_per_um']} "
              "aF/um (ratio " + f"{context['ratio']:.3f}). Metal1, Metal3 and wider spaces keep Magic's figures.", ""]
    rows = [[r.name, f"{r.least_m2:.1f}", f"{r.least_m3:.1f}", f(r.least_m3_magic), f(least_space(r, context))]
            for r in results]
    parts += [table(rows, ["node", "Metal2 at least space (um)", "Metal3 at least space (um)",
                           "Metal3 at least space, Magic's sidewall rule",
                           "both at least space, Magic (Metal2 at the coupled-line figure)"]), ""]

    rows = []
    for r in results:
        row = [r.name, f(r.devices.total), f(r.wiring), f(r.devices.total + r.wiring)]
        row += [f(sim[r.name]["mean"] + r.wiring) if r.name in sim else "not run"]
        rows.append(row)
    parts += ["## Total", "", table(rows, ["node", "devices, hand", "wiring, Magic", "total, hand and Magic",
                                           "total, ngspice and Magic"]), ""]

    parts += ["## Wiring by layer", ""]
    rows = []
    for r in results:
        for layer, (area, perimeter) in r.layers.items():
            estimate = r.to_substrate.get(layer)
            rows.append([r.name, layer, f"{area:.3f}", f"{perimeter:.2f}",
                         f(estimate["substrate"][2] / 1000) if estimate else "in the devices",
                         f(estimate["n-well"][2] / 1000) if estimate else ""])
        total = sum(item["substrate"][2] for item in r.to_substrate.values()) / 1000
        rows.append([r.name, "sum, against Magic's node record", "", "", f"{f(total)} against {f(r.substrate)}", ""])
    parts += [table(rows, ["node", "layer", "area (um2)", "perimeter (um)",
                           "to substrate by Magic's coefficients", "to n-well (VDD)"]), ""]

    parts += ["## Largest couplings and their shapes", ""]
    for r in results:
        rows = []
        for other, found in r.explained.items():
            below = found["below_ff"]
            total = found["runs_ff"] + found["crossings_ff"] + (below or 0.0)
            rows.append([other.upper() if other != "vss" else "VSS and substrate", f(found["magic_ff"]),
                         f(found["runs_ff"]), f(found["crossings_ff"]), "" if below is None else f(below), f(total)])
        parts += [f"### {r.name}", "", table(rows, ["neighbour", "Magic", "runs within 1 um, sidewall rule",
                                                    "crossings, overlap rule", "substrate or n-well below",
                                                    "sum of the rules"]), ""]
        shown = sorted(r.runs, key=lambda run: -run["magic_af"])[:12]
        rows = [[run["neighbour"], run["layer"], f"{run['length_um']:.2f}", f"{run['spacing_um']:.3f}",
                 f"{run['magic_af'] / 1000:.3f}", f"({run['x_um']:.1f}, {run['y_um']:.1f})",
                 run["node_shape"], run["neighbour_shape"]] for run in shown]
        parts += [table(rows, ["neighbour", "layer", "length (um)", "space (um)", "fF by rule", "at (um)",
                               "node's shape", "neighbour's shape"]), ""]

    parts += ["## Devices one by one", ""]
    for r in results:
        by_device = sim[r.name]["by_device"] if r.name in sim else {}
        rows = [[name, model.replace("sg13_lv_", ""), f"{d} {g} {s}", f"{w:g}", f"{l:g}", f"{gate:.3f}",
                 f"{overlap:.3f}", f"{junction:.3f}",
                 f"{by_device[name]:.3f}" if name in by_device else ""]
                for name, model, d, g, s, w, l, gate, overlap, junction in r.devices.rows]
        parts += [f"### {r.name}", "", table(rows, ["device", "type", "d g s", "w", "l", "gate", "overlap",
                                                    "junction", "ngspice mean"]), ""]
        parts.append(f"The drawn diffusion of {r.name} gives {f(r.drawn_junction)} fF of junction by the same figures.")
        for note in r.devices.notes:
            parts.append(f"- {note}")
        if r.name in sim:
            values = sim[r.name]["values"]
            parts.append("ngspice at " + ", ".join(f"{level:.1f} V {value:.2f}" for level, value in
                                                   zip(SIM_POINTS, values))
                         + "; other nets held at " + ", ".join(f"{net} {value:g} V" for net, value in
                                                              sorted(sim[r.name]["levels"].items())) + ".")
        parts.append("")
    parts += [f"Hand figures: {FIGURE_SOURCES}.", ""]
    parts += ["## Inputs", ""]
    parts += [f"- {name}: sha256 {digest[:16]}" for name, digest in inputs.items()]
    return "\n".join(parts) + "\n"


def digests(folder):
    found = {}
    for name in list(SOURCES) + [TRACKS, PLACES]:
        found[name] = hashlib.sha256((pathlib.Path(folder) / name).read_bytes()).hexdigest()
    return found


def differing_layers(canvas, path):
    """Layers on which the GDS at path differs from the drawing on canvas."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise NodeCapsError(f"cannot read layout {path}: {error}") from None
    cell = layout.cell(canvas.name)
    if cell is None:
        raise NodeCapsError(f"{path}: no cell {canvas.name}")

    def regions(source, top):
        found = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            found[(info.layer, info.datatype)] = db.Region(top.begin_shapes_rec(index))
        return found

    theirs, ours = regions(layout, cell), regions(canvas.layout, canvas.cell)
    return sorted(layer for layer in set(theirs) | set(ours)
                  if not (theirs.get(layer, db.Region()) ^ ours.get(layer, db.Region())).is_empty())


def collect(folder):
    """Copy the inputs into folder, so that a later signoff run cannot change them under us, and
    write where the channel tracks, the core and its parts lie in the block."""
    from aquit import lo

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, source in SOURCES.items():
        path = ROOT / source
        if not path.is_file():
            raise NodeCapsError(f"{path} is missing")
        shutil.copy(path, folder / name)

    # the places come from drawing the block again, so it must be the copied GDS
    top = lo.lo()
    differ = differing_layers(top, folder / "aquit_lo.gds")
    if differ:
        raise NodeCapsError(f"aquit_lo drawn now differs from {SOURCES['aquit_lo.gds']} on layers "
                            + ", ".join(f"{layer}/{datatype}" for layer, datatype in differ))
    tracks = {net: [list(box) for box in boxes] for net, boxes in top.rails.items()}
    (folder / TRACKS).write_text(json.dumps(tracks, indent=1) + "\n")

    placed = top.placed[CORE]

    def moved(box):
        return [box[0] + placed.x, box[1] + placed.y, box[2] + placed.x, box[3] + placed.y]

    places = {"box": list(placed.bbox()), "leaving": sorted(set(placed.nets.values())),
              "marks": {CORE_NETS.get(net, net): [[layer, moved(box)] for layer, box in marks]
                        for net, marks in placed.canvas.marks.items()},
              "areas": [[name, moved(box)] for name, box in placed.canvas.areas],
              "cells": {name: list(other.bbox()) for name, other in top.placed.items()}}
    (folder / PLACES).write_text(json.dumps(places, indent=1) + "\n")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.split("\n")
    (folder / "collected.json").write_text(json.dumps(
        {"commit": commit, "changed": [line[3:] for line in changed if line.strip()],
         "sha256": digests(folder)}, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(FOLDER / "input"), help="inputs, as --collect leaves them")
    parser.add_argument("--collect", action="store_true", help="copy the inputs from build first")
    parser.add_argument("--simulate", nargs="*", default=[], metavar="NODE",
                        help="also take these nodes' devices through ngspice")
    parser.add_argument("--report", default=str(FOLDER / "node_caps.md"))
    parser.add_argument("--name", default="node caps", help="run name in the report's title")
    args = parser.parse_args(argv)
    try:
        if args.collect:
            collect(args.folder)
        results, context = analyse(args.folder, simulate=args.simulate,
                                   sim_folder=pathlib.Path(args.report).parent / "sim")
    except (NodeCapsError, DeckError) as error:
        print(f"node_caps: {error}", file=sys.stderr)
        return 1
    for line in printed(results, context):
        print(line)
    pathlib.Path(args.report).write_text(report(results, context, digests(args.folder), args.name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
