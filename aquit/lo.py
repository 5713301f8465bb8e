"""aquit_lo laid out whole: the DAC below a routing channel, the other cells in a row above it."""

from dataclasses import dataclass, field

import klayout.db as db

from . import cells
from .block import Block
from .draw import Canvas
from .primitives import TIE, guard_ring, interdigitate, via
from .resistors import rppd
from .ring import ring_core
from .tech import load

WIRE = 290          # Metal2 track and Metal3 drop, Via2 plus its end-cap enclosure
PITCH = 500         # WIRE plus Mn.b
QUIET = 1000        # drop pitch and track clearance around a ring node
CELL_GAP = 2000     # between the rings of neighbouring cells, as RING_GAP across NWell
MARGIN = 600        # channel to the cells above and below
SUPPLY_SLOTS = 4    # tracks that one supply track takes
CODE_BITS = 8

PORTS = ["VDD", "VSS", "IREF", "EN"] + [f"CODE{bit}" for bit in range(CODE_BITS)] + ["LO", "LOB"]

# ring nodes and I1's output get a free track and a wider drop pitch on each side
QUIET_NETS = {"N1", "N2", "N3", "A1"}


def code_bit(kit, bit):
    """CODEk inverted to BNk and back to Bk, which drive the DAC's steering pair of tap k."""
    block = Block(f"aquit_lo_code{bit}", kit)
    for device, ring, rail, w in (("sg13_lv_nmos", "sub", "VSS", 0.3),
                                  ("sg13_lv_pmos", "nwell", "VDD", 0.6)):
        block.add(device, w, 0.13, ["BN", rail, "B"], ["CODE", "BN"], ("BN", "B"), ring, rail)
    return block.finish(["CODE", "BN", "B", "VDD", "VSS"])


def bias(kit):
    """IREF mirror, threshold reference M1 and M2, and the two masters.

    MDR sits in the middle of MIR's strip, so that the IREF copy matches its diode."""
    block = Block("aquit_lo_bias", kit)
    nmos = block.group("sub", "VSS")
    pattern = "A" + "AA" * 6 + "BB" + "AA" * 6 + "B"
    regions, gates = interdigitate(pattern, {"A": "IREF", "B": "VG"}, {"A": "IREF", "B": "IREF"},
                                   "VSS")
    nmos.row("sg13_lv_nmos", 0.5, 2.0, regions, gates, ("IREF", "VG"))
    for w, l, source, gate, drain in ((0.5, 2.0, "VSS", "IREF", "PB"),
                                      (1.0, 1.0, "VSS", "BX", "BD"),
                                      (2.0, 0.5, "BX", "BD", "VG"),
                                      (0.72, 0.25, "VSS", "OUT", "OUT"),
                                      (0.36, 0.25, "VSS", "OUT", "VBP")):
        nmos.row("sg13_lv_nmos", w, l, [source, drain], [gate], (source, drain))
    pmos = block.group("nwell", "VDD")
    for w, l, gate, drain in ((0.76, 0.25, "VBP", "VBP"), (1.0, 4.0, "PB", "PB"),
                              (1.0, 4.0, "PB", "BD")):
        pmos.row("sg13_lv_pmos", w, l, ["VDD", drain], [gate], ("VDD", drain))
    return block.finish(["IREF", "VG", "OUT", "VBP", "BX", "VDD", "VSS"])


def bias_resistor(kit):
    """RB, rppd 0.5 x 70.8 um, in a p+ ring with a Metal2 rail over its lower arm."""
    canvas = Canvas(load(kit), "aquit_lo_rb")
    resistor = rppd(canvas, 0.5, 70.8, plus="PLUS", minus="MINUS")
    guard_ring(canvas, "sub", resistor.keep, "VSS")
    x1, y1, x2, _ = resistor.keep
    y = y1 - TIE // 2
    canvas.box("Metal2", x1 - TIE, y - WIRE // 2, x2 + TIE, y + WIRE // 2)
    for x in range(x1, x2, 2000):
        via(canvas, "Via1", x, y)
    canvas.rails.update({net: [pad] for net, pad in resistor.pads.items()})
    canvas.rails["VSS"] = [(x1 - TIE, y - WIRE // 2, x2 + TIE, y + WIRE // 2)]
    return canvas


@dataclass
class Placed:
    canvas: Canvas
    nets: dict                  # net of the cell -> net of the block
    x: int = 0
    y: int = 0
    below: bool = False         # under the channel: drops land on the highest rail
    extend: bool = True         # its rails may run on to a drop: no other Metal2 at their height
    drops: dict = field(default_factory=dict)    # cell net -> (block net, x, rail)

    def bbox(self):
        box = self.canvas.cell.bbox()
        return box.left + self.x, box.bottom + self.y, box.right + self.x, box.top + self.y

    def landing(self, cell_net):
        """The rail that a drop lands on: the lowest in the row, the highest in the DAC."""
        rails = self.canvas.rails.get(cell_net, [])
        if not rails:
            raise ValueError(f"{self.canvas.name}: no Metal2 rail for {cell_net}")
        return max(rails, key=lambda r: r[1]) if self.below else min(rails, key=lambda r: r[1])

    def metal3_spans(self):
        """x extents, in the block, of the cell's Metal3 that a drop could meet on its way from
        a rail to the channel."""
        region = self.canvas.region("Metal3").merged()
        box = self.canvas.cell.bbox()
        landings = [self.landing(cell_net) for cell_net in self.nets]
        if self.below:
            reach = db.Box(box.left, min(r[1] for r in landings), box.right, box.top)
        else:
            reach = db.Box(box.left, box.bottom, box.right, max(r[3] for r in landings))
        region &= db.Region(reach)
        return [(shape.left + self.x, shape.right + self.x)
                for shape in (polygon.bbox() for polygon in region.each())]


class Router:
    """Metal3 drops from each cell's rails to one Metal2 track a net in the channel."""

    def __init__(self, tech):
        self.tech = tech
        self.used_x = []        # (x, clearance) of every drop

    def free(self, x, clearance):
        return all(abs(x - other) >= max(clearance, theirs) for other, theirs in self.used_x)

    def choose_drops(self, placed):
        x1, _, x2, _ = placed.bbox()
        high = x2 - 400
        low = x1 + 400
        metal3 = placed.metal3_spans()
        space = PITCH - WIRE

        def meets_metal3(x):
            return any(x + WIRE // 2 + space > a and x - WIRE // 2 - space < b for a, b in metal3)
        wanted = []
        for cell_net, net in placed.nets.items():
            x1, y1, x2, y2 = placed.landing(cell_net)
            rail = (x1 + placed.x, y1 + placed.y, x2 + placed.x, y2 + placed.y)
            wanted.append((rail[2] - rail[0], cell_net, net, rail))
        # short rails first, since they have the fewest places to land
        for _, cell_net, net, rail in sorted(wanted):
            clearance = QUIET if net in QUIET_NETS else PITCH
            centre = (rail[0] + rail[2]) // 2
            candidates = range(low, high + 1, 50)
            inside = [x for x in candidates if rail[0] + WIRE // 2 <= x <= rail[2] - WIRE // 2]
            order = sorted(inside, key=lambda x: abs(x - centre))
            if placed.extend:
                order += sorted(set(candidates) - set(inside), key=lambda x: abs(x - centre))
            for x in order:
                if self.free(x, clearance) and not meets_metal3(x):
                    break
            else:
                raise ValueError(f"{placed.canvas.name}: no room for a drop of {net}")
            self.used_x.append((x, clearance))
            placed.drops[cell_net] = (net, x, rail)


def assign_tracks(spans):
    """Left-edge packing of net spans {net: (x1, x2)} onto channel tracks: {net: (first, slots)}."""
    occupied = []               # per track: list of (x1, x2)
    found = {}

    def clear(track, x1, x2):
        return all(b + PITCH <= x1 or x2 + PITCH <= a for a, b in occupied[track])

    for net, (x1, x2) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        slots = SUPPLY_SLOTS if net in ("VDD", "VSS") else 1
        guard = 1 if net in QUIET_NETS else 0
        reach = (x1 - QUIET, x2 + QUIET) if guard else (x1, x2)
        first = 0
        while True:
            needed = range(first - guard, first + slots + guard)
            while len(occupied) <= needed[-1]:
                occupied.append([])
            if needed[0] >= 0 and all(clear(t, *reach) for t in needed):
                break
            first += 1
        for track in needed:
            occupied[track].append(reach)
        found[net] = (first, slots)
    return found, len(occupied)


def copy_into(top, placed):
    """The cell's drawn shapes at its place, without its pin shapes and labels."""
    source = placed.canvas
    trans = db.Trans(placed.x, placed.y)
    for index in source.layout.layer_indexes():
        info = source.layout.get_info(index)
        if info.datatype != 0:
            continue
        target = top.layout.layer(info.layer, info.datatype)
        top.cell.shapes(target).insert(source.cell.shapes(index), trans)


def lo(kit="ihp-sg13g2", ring=None):
    """ring, where given, holds keyword arguments of ring_core for a resized ring."""
    tech = load(kit)
    top = Canvas(tech, "aquit_lo")
    supplies = {"VDD": "VDD", "VSS": "VSS"}

    dac = Placed(cells.mirror_array(kit, reference=62, base=176, name="aquit_lo_dac"),
                 {"VG": "VG", "OUT": "OUT", "DUMP": "VDD", "VDD": "VDD",
                  **{f"B{bit}": f"B{bit}" for bit in range(CODE_BITS)},
                  **{f"BN{bit}": f"BN{bit}" for bit in range(CODE_BITS)}}, below=True)
    row = [Placed(code_bit(kit, bit), {"CODE": f"CODE{bit}", "BN": f"BN{bit}", "B": f"B{bit}",
                                       **supplies}) for bit in range(CODE_BITS)]
    row.append(Placed(bias(kit), {"IREF": "IREF", "VG": "VG", "OUT": "OUT", "VBP": "VBP",
                                  "BX": "BX", **supplies}))
    row.append(Placed(bias_resistor(kit), {"PLUS": "BX", "MINUS": "VSS", "VSS": "VSS"},
                      extend=False))

    # the core holds X1 to X3, I1, the dummy loads and the phase splitter; its ring nodes, A1
    # and the splitter's inner nodes stay inside it
    row.append(Placed(ring_core(kit, **(ring or {})),
                      {"VBN": "OUT", "VBP": "VBP", "EN": "EN", "LO": "LO", "LOB": "LOB", **supplies},
                      extend=False))

    # row cells left to right from the DAC's left edge
    x = dac.bbox()[0]
    for placed in row:
        box = placed.canvas.cell.bbox()
        placed.x = tech.snap_up(x - box.left)
        x = placed.bbox()[2] + CELL_GAP

    router = Router(tech)
    for placed in row:
        router.choose_drops(placed)
    router.choose_drops(dac)

    everything = [dac] + row
    spans = {}
    for placed in everything:
        for net, x, _ in placed.drops.values():
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    for net in PORTS:
        if net not in spans:
            raise ValueError(f"port {net} reaches no cell")
    # a port's label and Mn.d want some length on a track of one drop
    for net, (low, high) in spans.items():
        if high - low < 2 * PITCH:
            spans[net] = (low - 2 * PITCH, high)
    tracks, count = assign_tracks(spans)

    base = dac.bbox()[3] + MARGIN
    floor = base + count * PITCH + MARGIN
    for placed in row:
        placed.y = tech.snap_up(floor - placed.canvas.cell.bbox().bottom)
    # the drops were chosen before the row moved up; move their rails with it
    for placed in row:
        placed.drops = {cell_net: (net, x, (r[0], r[1] + placed.y, r[2], r[3] + placed.y))
                        for cell_net, (net, x, r) in placed.drops.items()}

    for placed in everything:
        copy_into(top, placed)

    bands = {}
    for net, (first, slots) in tracks.items():
        y1 = base + first * PITCH
        y2 = y1 + slots * PITCH - (PITCH - WIRE)
        if slots > 1:
            # a wide track needs Mn.e rather than Mn.b to its neighbours
            y1, y2 = y1 + 30, y2 - 30
        low, high = spans[net]
        top.box("Metal2", low - WIRE // 2, y1, high + WIRE // 2, y2)
        top.rails[net] = [(low - WIRE // 2, y1, high + WIRE // 2, y2)]
        bands[net] = (y1, y2)
        if net in PORTS:
            top.port(net, "Metal2", low - WIRE // 2, y1, low - WIRE // 2 + 500, y2)

    top.drops = [(net, x) for placed in everything for net, x, _ in placed.drops.values()]
    top.placed = {placed.canvas.name: placed for placed in everything}
    for placed in everything:
        for net, x, rail in placed.drops.values():
            rx1, ry1, rx2, ry2 = rail
            # the rail runs on to the drop where the drop lands beside it
            if x - WIRE // 2 < rx1 or x + WIRE // 2 > rx2:
                top.box("Metal2", min(rx1, x - WIRE // 2), ry1, max(rx2, x + WIRE // 2), ry2)
            rail_y = (ry1 + ry2) // 2
            y1, y2 = bands[net]
            track_y = y1 + WIRE // 2 if placed.below else y2 - WIRE // 2
            low, high = sorted((rail_y, track_y))
            top.box("Metal3", x - WIRE // 2, low - WIRE // 2, x + WIRE // 2, high + WIRE // 2)
            via(top, "Via2", x, rail_y)
            via(top, "Via2", x, track_y)
    return top
