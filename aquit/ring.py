"""The core of aquit_lo: X1 to X3, I1, the loads on N1 and N2 and the phase splitter in one p+
and one n-well ring."""

from dataclasses import dataclass, field

from .draw import Canvas
from .primitives import TIE, guard_ring, via
from .tech import load

WIRE = 290           # Metal2 and Metal3 with a via and its end enclosure
PITCH = 500          # WIRE plus Mn.b
GAP = 300            # between strips in one ring
RING_GAP = 1800      # NWell to the p+ ring, as between the groups of a Block
KEEP = 430           # Activ to a ring's inner edge, as in primitives._keep_box
METAL_KEEP = 250     # Metal1 to a ring's inner edge
HEAD = 300
STRIP = 210

# inner side, measured from the ring-node edge of a strip
BAR = (360, 660)     # clear of the endcaps of the bias fingers by Gat.b
LINE = (960, 1170)   # 300 beyond the bar, so the lines do not overlap it
LANDING = 1065       # centre of a riser's via on a line
CLEAR = 500          # ring-node Metal1 to the ring's Metal1
OUT_TO_CONTACT = 755  # a stage's output stub to the contact of its own input bar


# the phase splitter of xschem/aquit_lo_out.sch, in the order drawn: (label, input, output,
# NMOS and PMOS finger width in um), two fingers a side
CHAIN = (("I1B", "A1", "A", 0.98, 1.86), ("I2A", "A", "AL", 0.365, 1.0),
         ("I2", "AL", "LOB", 0.88, 2.14), ("TG", "A", "AB", 0.7, 0.9),
         ("I3", "AB", "LO", 1.3, 2.4))


@dataclass
class Gate:
    net: str
    w: int           # nm
    tie: str         # "bar" to its ring node, "level1" or "level2" beyond the far edge, "rail"


@dataclass
class Drawn:
    """One strip as drawn: x of its fingers and regions, the contact column of each region."""
    name: str
    gates: list
    regions: list
    finger_x: list = field(default_factory=list)
    region_x: list = field(default_factory=list)
    columns: dict = field(default_factory=dict)     # region index -> x of its contact column
    spans: dict = field(default_factory=dict)       # region index -> (u1, u2) of its Metal1

    @property
    def left(self):
        return self.region_x[0][0]

    @property
    def right(self):
        return self.region_x[-1][1]

    def column(self, net, which=0):
        found = [self.columns[index] for index, region in enumerate(self.regions) if region == net]
        return found[which]

    def fingers(self, net):
        return [self.finger_x[index] for index, gate in enumerate(self.gates) if gate.net == net]


class Row:
    """Strips hanging from one edge: u = 0 on the ring-node edge, u > 0 into the devices."""

    def __init__(self, canvas, device, edge, sign, far):
        self.canvas, self.tech = canvas, canvas.tech
        self.device, self.edge, self.sign = device, edge, sign
        self.far = far                      # widest finger, nm
        self.strips = {}
        # beyond the far edge: supply rail, then the level 1 and level 2 gate heads
        self.levels = {"rail": far - 190, "level1": far + 310, "level2": far + 810}

    def y(self, u):
        return self.edge + self.sign * u

    def box(self, layer, x1, u1, x2, u2):
        y1, y2 = sorted((self.y(u1), self.y(u2)))
        self.canvas.box(layer, x1, y1, x2, y2)

    def via(self, layer, x, u):
        via(self.canvas, layer, x, self.y(u))

    def strip(self, name, x0, gates, regions):
        tech = self.tech
        cnt, cnt_space = tech.nm("Cnt.a"), tech.nm("Cnt.b")
        cnt_act, cnt_gate = tech.nm("Cnt.c"), tech.nm("Cnt.f")
        length = tech.nm("Gat.a")
        if len(regions) != len(gates) + 1 or regions[0] is None or regions[-1] is None:
            raise ValueError(f"{name}: {len(gates)} gates need {len(gates) + 1} regions, "
                             "contacted at both ends")
        placed = Drawn(name, gates, regions)

        # region widths, as mos_strip draws them
        x = x0
        for index, net in enumerate(regions):
            beside = [gates[i].w for i in (index - 1, index) if 0 <= i < len(gates)]
            if index in (0, len(regions) - 1):
                width = cnt_act + cnt + cnt_gate
            elif net is not None:
                if len(set(beside)) > 1:
                    raise ValueError(f"{name}: contacted region {index} between different widths")
                width = 2 * cnt_gate + cnt
            elif len(set(beside)) > 1:
                width = tech.nm("Act.c") + tech.nm("Gat.d")
            else:
                width = tech.nm("Gat.b")
            placed.region_x.append((x, x + width))
            x += width
            if index < len(gates):
                placed.finger_x.append((x, x + length))
                x += length

        # active, stepped only in an uncontacted region
        step = tech.nm("Gat.d")
        for index, (x1, x2) in enumerate(placed.region_x):
            left = gates[index - 1].w if index > 0 else None
            right = gates[index].w if index < len(gates) else None
            if left and right and left != right:
                self.box("Activ", x1, 0, x2, min(left, right))
                if left > right:
                    self.box("Activ", x1, 0, x2 - step, left)
                else:
                    self.box("Activ", x1 + step, 0, x2, right)
            else:
                self.box("Activ", x1, 0, x2, left or right)
        for (x1, x2), gate in zip(placed.finger_x, gates):
            self.box("Activ", x1, 0, x2, gate.w)

        # contacts and their Metal1 columns
        for index, net in enumerate(regions):
            if net is None:
                continue
            height = max(gates[i].w for i in (index - 1, index) if 0 <= i < len(gates))
            rows = (height - 2 * cnt_act + cnt_space) // (cnt + cnt_space)
            span = rows * cnt + (rows - 1) * cnt_space
            start = tech.snap_down((height - span) // 2)
            x1, x2 = placed.region_x[index]
            if index == 0:
                centre = x2 - cnt_gate - cnt // 2
            elif index == len(regions) - 1:
                centre = x1 + cnt_gate + cnt // 2
            else:
                centre = tech.snap_down((x1 + x2) // 2)
            for row in range(rows):
                u = start + row * (cnt + cnt_space)
                self.box("Cont", centre - cnt // 2, u, centre + cnt // 2, u + cnt)
            placed.columns[index] = centre
            placed.spans[index] = (start - 50, start + span + 50)
            self.box("Metal1", centre - STRIP // 2, start - 50, centre + STRIP // 2, start + span + 50)

        # gate fingers with their endcaps, heads beyond the far edge
        endcap = tech.nm("Gat.c")
        for (x1, x2), gate in zip(placed.finger_x, gates):
            self.box("GatPoly", x1, -endcap, x2, gate.w + endcap)
            if gate.tie == "bar":
                continue
            centre = tech.snap_down((x1 + x2) // 2)
            level = self.levels[gate.tie]
            self.box("GatPoly", x1, gate.w, x2, level)
            self.head(centre, level)

        if self.device == "sg13_lv_pmos":
            grow = tech.nm("pSD.i")
            high = max(gate.w for gate in gates)
            self.box("pSD", x0 - grow, -grow, x + grow, high + grow)
        self.strips[name] = placed
        return placed

    def head(self, x, u):
        """Poly head, contact and Metal1 pad with a Via1 onto the rail of its level."""
        cnt = self.tech.nm("Cnt.a")
        self.box("GatPoly", x - HEAD // 2, u - HEAD // 2, x + HEAD // 2, u + HEAD // 2)
        self.box("Cont", x - cnt // 2, u - cnt // 2, x + cnt // 2, u + cnt // 2)
        self.box("Metal1", x - HEAD // 2, u - HEAD // 2, x + HEAD // 2, u + HEAD // 2)
        self.via("Via1", x, u)

    def bar(self, fingers, contact):
        """Poly bar on the inner side joining fingers, contacted at x = contact."""
        cnt = self.tech.nm("Cnt.a")
        x1 = min(min(f[0] for f in fingers), contact - HEAD // 2)
        x2 = max(max(f[1] for f in fingers), contact + HEAD // 2)
        self.box("GatPoly", x1, -BAR[1], x2, -BAR[0])
        for fx1, fx2 in fingers:
            self.box("GatPoly", fx1, -BAR[0], fx2, 0)
        u = -(BAR[0] + BAR[1]) // 2
        self.box("Cont", contact - cnt // 2, u - cnt // 2, contact + cnt // 2, u + cnt // 2)
        # pad on the contact, up to the lines
        self.box("Metal1", contact - HEAD // 2, -LINE[1], contact + HEAD // 2, -BAR[0])

    def stub(self, placed, index):
        """A region's Metal1 column on to the lines."""
        x = placed.columns[index]
        self.box("Metal1", x - STRIP // 2, -LINE[1], x + STRIP // 2, placed.spans[index][0])

    def line(self, x1, x2):
        self.box("Metal1", x1, -LINE[1], x2, -LINE[0])

    def landing(self, x):
        """Metal1 under a riser's Via1, with the end enclosure along x."""
        self.box("Metal1", x - WIRE // 2, -LINE[1], x + WIRE // 2, -LINE[0])
        self.via("Via1", x, -LANDING)

    def outward(self, placed, index):
        """A region's Metal1 column on to the supply rail beyond the far edge."""
        x = placed.columns[index]
        u = self.levels["rail"]
        self.box("Metal1", x - STRIP // 2, placed.spans[index][1] - 10, x + STRIP // 2, u + 145)
        self.via("Via1", x, u)

    def join(self, placed, net, u1=190, u2=400):
        """Both regions of a load's output joined on the inner side, with a Via1 over the right
        one; returns its x and u."""
        columns = []
        for index, region in enumerate(placed.regions):
            if region == net:
                x = placed.columns[index]
                columns.append(x)
                self.box("Metal1", x - STRIP // 2, -u2, x + STRIP // 2, placed.spans[index][0])
        right = max(columns)
        self.box("Metal1", min(columns) - STRIP // 2, -u2, right + WIRE // 2, -u1)
        self.via("Via1", right, -(u1 + u2) // 2)
        return right, -(u1 + u2) // 2


def ring_core(kit="ihp-sg13g2", wn=(2.2, 0.55), wp=(4.4, 1.1), w_pull=0.6, inv=(0.52, 1.16),
              chain=CHAIN, name="aquit_lo_ring"):
    """wn and wp are (source, switch) of one stack a side; inv is I1's and each load's (NMOS, PMOS),
    the loads on N1 and N2 being gates with drain and source on the rail, which do not switch;
    chain is the phase splitter as in CHAIN.

    Left to right: the ring with I1, the Metal3 tracks of EN, VBP and VDD, then the splitter."""
    tech = load(kit)
    canvas = Canvas(tech, name)
    n_source, n_switch = (tech.to_nm(w) for w in wn)
    p_source, p_switch = (tech.to_nm(w) for w in wp)
    pull = tech.to_nm(w_pull / 2)
    inv_n, inv_p = (tech.to_nm(w) for w in inv)

    # rows: the NMOS ring-node edge at y = 0, the PMOS edge above the two rings and their gap
    inner = LINE[1] + CLEAR
    n_top = inner + TIE + tech.nm("pSD.c1")
    nwell = n_top + RING_GAP
    p_inner = nwell + tech.nm("NW.e") + TIE
    p_edge = p_inner + inner
    middle = (n_top + nwell) // 2
    n_row = Row(canvas, "sg13_lv_nmos", 0, -1, n_source)
    p_row = Row(canvas, "sg13_lv_pmos", p_edge, 1, p_source)

    def stage(bias, source, switch, en=False):
        gates = [Gate(bias, source, "level1"), Gate("IN", switch, "bar"),
                 Gate("IN", switch, "bar"), Gate(bias, source, "level1")]
        regions = ["RAIL", None, "OUT", None, "RAIL"]
        if en:
            gates[1:1] = [Gate("EN", switch, "level2")]
            gates[-1:-1] = [Gate("EN", switch, "level2")]
            regions = ["RAIL", None, None, "OUT", None, None, "RAIL"]
        return gates, regions

    def load_strip(width):
        return [Gate("IN", width, "bar")], ["RAIL", "RAIL"]

    def inverter_strip(width):
        return [Gate("IN", width, "bar")], ["RAIL", "OUT"]

    # PMOS row first: it holds the pull-up as well, so X1 is placed from its right edge
    p_strips = {}
    x = 0
    for label, (gates, regions) in (("X3", stage("VBP", p_source, p_switch)),
                                    ("XD2", load_strip(inv_p)),
                                    ("X2", stage("VBP", p_source, p_switch)),
                                    ("XD1", load_strip(inv_p)),
                                    ("PULL", ([Gate("EN", pull, "level2")] * 2,
                                              ["RAIL", "OUT", "RAIL"])),
                                    ("X1", stage("VBP", p_source, p_switch))):
        p_strips[label] = p_row.strip(label, x, gates, regions)
        x = p_strips[label].right + GAP

    n_strips = {}
    for label, (gates, regions) in (("X3", stage("VBN", n_source, n_switch)),
                                    ("XD2", load_strip(inv_n)),
                                    ("X2", stage("VBN", n_source, n_switch)),
                                    ("XD1", load_strip(inv_n))):
        start = p_strips[label].left
        n_strips[label] = n_row.strip(label, start, gates, regions)
    gates, regions = stage("VBN", n_source, n_switch, en=True)
    probe = Row(Canvas(tech, "probe"), "sg13_lv_nmos", 0, -1, n_source).strip("X1", 0, gates, regions)
    start = p_strips["X1"].right - probe.right
    if start < n_strips["XD1"].right + GAP:
        start = n_strips["XD1"].right + GAP
    n_strips["X1"] = n_row.strip("X1", start, gates, regions)
    start = max(n_strips["X1"].right, p_strips["X1"].right) + GAP
    for row, strips, width in ((n_row, n_strips, inv_n), (p_row, p_strips, inv_p)):
        strips["XI1"] = row.strip("XI1", start, *inverter_strip(width))

    # the tracks cross both rows between I1 and the splitter, on Metal3 only
    track_x0 = max(n_strips["XI1"].right, p_strips["XI1"].right) + GAP + WIRE // 2
    tracks = {"EN": track_x0, "VBP": track_x0 + PITCH, "VDD": track_x0 + 2 * PITCH}

    # the splitter: inverters with both fingers on one bar, the gate's fingers on level 1,
    # tied to VDD in the NMOS row and to VSS in the PMOS row
    ties = {"sg13_lv_nmos": "VDD", "sg13_lv_pmos": "VSS"}
    x = tracks["VDD"] + WIRE // 2 + GAP
    for label, _, _, chain_n, chain_p in chain:
        for row, strips, width in ((n_row, n_strips, chain_n), (p_row, p_strips, chain_p)):
            w = tech.to_nm(width)
            if label == "TG":
                gates = [Gate(ties[row.device], w, "level1")] * 2
                regions = ["A", "AB", "A"]
            else:
                gates = [Gate("IN", w, "bar")] * 2
                regions = ["RAIL", "OUT", "RAIL"]
            strips[label] = row.strip(label, x, gates, regions)
        x = max(n_strips[label].right, p_strips[label].right) + GAP
    # Metal3 from the PMOS row's VSS rail down to the NMOS row's
    vss_tie = x + WIRE // 2

    rows = ((n_row, n_strips), (p_row, p_strips))

    def out_x(label):
        return [strips[label].column("OUT") for _, strips in rows]

    # input bars: stage's two switches and the next load's gate, contacted right of the output
    contacts = {}
    for stage_label, load_label in (("X3", "XD2"), ("X2", "XD1"), ("X1", "XI1")):
        contact = tech.snap_up(max(out_x(stage_label)) + OUT_TO_CONTACT)
        contacts[stage_label] = contact
        for row, strips in rows:
            row.bar(strips[stage_label].fingers("IN") + strips[load_label].fingers("IN"), contact)

    # outputs: stubs on to the lines, N1 and N2 lines to the next stage's bar contact
    for row, strips in rows:
        for label in ("X3", "X2", "X1"):
            row.stub(strips[label], strips[label].regions.index("OUT"))
        if "PULL" in strips:
            row.stub(strips["PULL"], strips["PULL"].regions.index("OUT"))
        for source, target in (("X2", "X3"), ("X1", "X2")):
            row.line(contacts[target] - HEAD // 2, strips[source].column("OUT") + STRIP // 2)

    # I1's output joined on the inner side; supplies and bias on the far side
    outputs = {}
    for row, strips in rows:
        outputs.setdefault("XI1", []).append(row.join(strips["XI1"], "OUT"))
        for placed in strips.values():
            for index, region in enumerate(placed.regions):
                if region == "RAIL":
                    row.outward(placed, index)

    # splitter: each inverter's bar contacted at its left column, fed by a line from the left;
    # the gate's two A columns joined beyond its far edge
    splitter = [label for label, *_ in chain]
    for row, strips in rows:
        for label in splitter:
            placed = strips[label]
            if label != "TG":
                row.bar(placed.fingers("IN"), placed.columns[0])
            row.stub(placed, 1)
        gate = strips["TG"]
        row.stub(gate, 0)
        u = max(g.w for g in gate.gates) + 250
        for index in (0, 2):
            column = gate.columns[index]
            row.box("Metal1", column - STRIP // 2, gate.spans[index][1] - 10, column + STRIP // 2, u + STRIP)
        row.box("Metal1", gate.columns[0] - STRIP // 2, u, gate.columns[2] + STRIP // 2, u + STRIP)
        # A1 from I1's output, then A, AL and AB each to the next inverter's bar
        x = outputs["XI1"][0][0] if row is n_row else outputs["XI1"][1][0]
        row.box("Metal1", x - STRIP // 2, -LINE[1], x + STRIP // 2, -190)
        for source, column, target in ((x, None, "I1B"), ("I1B", 1, "I2A"), ("I2A", 1, "I2"),
                                       ("TG", 1, "I3")):
            start = source if column is None else strips[source].columns[column]
            row.line(start - STRIP // 2, strips[target].columns[0] + HEAD // 2)

    # risers: N3 from X3's output and from X1's bar contact, N2 at X2's output, N1 between
    risers = {"N3": [max(out_x("X3")), contacts["X1"]], "N2": [max(out_x("X2"))]}
    fixed = risers["N3"] + risers["N2"] + [outputs["XI1"][0][0]]
    low = contacts["X2"]
    high = min(out_x("X1"))
    best = max(range(low, high + 1, 5), key=lambda x: min(abs(x - other) for other in fixed))
    risers["N1"] = [best]
    for xs in risers.values():
        for x in xs:
            for row, _ in rows:
                row.landing(x)
            canvas.box("Metal2", x - WIRE // 2, n_row.y(-LANDING) - WIRE // 2,
                       x + WIRE // 2, p_row.y(-LANDING) + WIRE // 2)
    for label in ("XI1",):
        (x, u_n), (_, u_p) = outputs[label]
        canvas.box("Metal2", x - WIRE // 2, n_row.y(u_n) - WIRE // 2, x + WIRE // 2,
                   p_row.y(u_p) + WIRE // 2)
    # splitter risers: every output, and A once more at the gate's left column
    chain_risers = {label: n_strips[label].columns[1] for label in splitter}
    chain_risers["TG"] = n_strips["TG"].columns[1]
    chain_risers["TG_A"] = n_strips["TG"].columns[0]
    for x in chain_risers.values():
        for row, _ in rows:
            row.landing(x)
        canvas.box("Metal2", x - WIRE // 2, n_row.y(-LANDING) - WIRE // 2,
                   x + WIRE // 2, p_row.y(-LANDING) + WIRE // 2)

    # N3's long run on Metal3 in the gap between the rings, and A's from I1B to the gate
    for x_from, x_to in ((risers["N3"][0], risers["N3"][1]), (chain_risers["I1B"], chain_risers["TG_A"])):
        canvas.box("Metal3", x_from - WIRE // 2, middle - WIRE // 2, x_to + WIRE // 2, middle + WIRE // 2)
        for x in (x_from, x_to):
            via(canvas, "Via2", x, middle)

    # rings
    left = min(strips[label].left for _, strips in rows for label in strips) - KEEP
    right = max(strips[label].right for _, strips in rows for label in strips) + KEEP
    right = max(right, vss_tie + WIRE // 2 + KEEP)
    far = HEAD // 2 + METAL_KEEP
    n_box = (left, n_row.y(n_row.levels["level2"] + far), right, n_row.y(-inner))
    p_box = (left, p_row.y(-inner), right, p_row.y(p_row.levels["level2"] + far))
    n_outer = guard_ring(canvas, "sub", n_box, "VSS")
    p_outer = guard_ring(canvas, "nwell", p_box, "VDD")
    arms = (left - TIE // 2, right + TIE // 2)

    # inner rails
    def rail_box(row, level, x1, x2):
        u = row.levels[level]
        y1, y2 = sorted((row.y(u - WIRE // 2), row.y(u + WIRE // 2)))
        return x1, y1, x2, y2

    def heads_x(row, strips, net):
        return [tech.snap_down((f[0] + f[1]) // 2) for placed in strips.values()
                for f in placed.fingers(net)]

    rails = {}
    vss = rail_box(n_row, "rail", arms[0] - WIRE // 2, arms[1] + WIRE // 2)
    vdd = rail_box(p_row, "rail", arms[0] - WIRE // 2, arms[1] + WIRE // 2)
    for box in (vss, vdd):
        canvas.box("Metal2", *box)
        for x in arms:
            via(canvas, "Via1", x, (box[1] + box[3]) // 2)
    rails["VSS"] = [vss]
    rails["VDD"] = [vdd]
    xs = heads_x(n_row, n_strips, "VBN")
    vbn = rail_box(n_row, "level1", min(xs) - WIRE // 2, max(xs) + WIRE // 2)
    canvas.box("Metal2", *vbn)
    rails["VBN"] = [vbn]
    for row, strips, net, level in ((n_row, n_strips, "EN", "level2"), (p_row, p_strips, "EN", "level2"),
                                    (p_row, p_strips, "VBP", "level1")):
        xs = heads_x(row, strips, net)
        box = rail_box(row, level, min(xs) - WIRE // 2, tracks[net] + WIRE // 2)
        canvas.box("Metal2", *box)
        via(canvas, "Via2", tracks[net], (box[1] + box[3]) // 2)
        rails.setdefault(net, []).append(box)
    via(canvas, "Via2", tracks["VDD"], (vdd[1] + vdd[3]) // 2)

    # the gate's level 1 rails: VDD in the NMOS row to the VDD track, VSS in the PMOS row to
    # the Metal3 that comes down to the NMOS row's VSS rail
    xs = heads_x(n_row, n_strips, "VDD")
    box = rail_box(n_row, "level1", tracks["VDD"] - WIRE // 2, max(xs) + WIRE // 2)
    canvas.box("Metal2", *box)
    via(canvas, "Via2", tracks["VDD"], (box[1] + box[3]) // 2)
    xs = heads_x(p_row, p_strips, "VSS")
    box = rail_box(p_row, "level1", min(xs) - WIRE // 2, vss_tie + WIRE // 2)
    canvas.box("Metal2", *box)
    tie_top = (box[1] + box[3]) // 2
    tie_bottom = (vss[1] + vss[3]) // 2
    for y in (tie_top, tie_bottom):
        via(canvas, "Via2", vss_tie, y)
    canvas.box("Metal3", vss_tie - WIRE // 2, tie_bottom - WIRE // 2, vss_tie + WIRE // 2,
               tie_top + WIRE // 2)

    # rails below the p+ ring: VBP and VDD from their tracks, LO and LOB under the splitter
    bottom = n_outer[1]
    exported = {"VBP": bottom - PITCH, "VDD": bottom - 2 * PITCH}
    for net, y in exported.items():
        box = (left, y - WIRE // 2, tracks[net] + WIRE // 2, y + WIRE // 2)
        canvas.box("Metal2", *box)
        via(canvas, "Via2", tracks[net], y)
        rails[net] = [box] + rails.get(net, [])
    # LO and LOB leave their risers on Metal3, low in the gap and clear of A's run, to rails
    # end to end on one line: LOB's to the left of its riser, LO's from the gate to its riser,
    # so that the two outputs, which swing against each other, never run side by side
    y = bottom - 3 * PITCH
    lob_x, lo_x = chain_risers["I2"], chain_risers["I3"]
    spans = {"LOB": (n_strips[splitter[0]].left, lob_x + WIRE // 2),
             "LO": (lob_x + WIRE // 2 + PITCH, lo_x + WIRE // 2)}
    for net, x in (("LO", lo_x), ("LOB", lob_x)):
        start = n_row.y(-LANDING) + PITCH
        via(canvas, "Via2", x, start)
        via(canvas, "Via2", x, y)
        canvas.box("Metal3", x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, start + WIRE // 2)
        box = (spans[net][0], y - WIRE // 2, spans[net][1], y + WIRE // 2)
        canvas.box("Metal2", *box)
        rails[net] = [box]

    # tracks
    top_of = {"EN": max(r[3] for r in rails["EN"]), "VBP": max(r[3] for r in rails["VBP"]),
              "VDD": vdd[3]}
    for net, x in tracks.items():
        low = min(r[1] for r in rails[net])
        canvas.box("Metal3", x - WIRE // 2, low, x + WIRE // 2, top_of[net])

    canvas.rails = {net: boxes for net, boxes in rails.items()}
    for net, boxes in canvas.rails.items():
        x1, y1, _, y2 = min(boxes, key=lambda box: box[1])
        canvas.port(net, "Metal2", x1, y1, x1 + 500, y2)

    # where the inner nets and the parts of the core lie, for benches that read its layout
    def riser(x, y1=n_row.y(-LANDING), y2=p_row.y(-LANDING)):
        return ("Metal2", (x - WIRE // 2, y1 - WIRE // 2, x + WIRE // 2, y2 + WIRE // 2))

    marks = {net: [riser(x) for x in xs] for net, xs in risers.items()}
    (x, u_n), (_, u_p) = outputs["XI1"]
    marks["A1"] = [riser(x, n_row.y(u_n), p_row.y(u_p))]
    outputs_of = {label: output for label, _, output, *_ in chain}
    outputs_of["TG_A"] = outputs_of["I1B"]
    for label, x in chain_risers.items():
        marks.setdefault(outputs_of[label], []).append(riser(x))
    canvas.marks = marks

    areas = []
    for name, (x1, y1, x2, y2) in (("the p+ ring", n_box), ("the n-well ring", p_box)):
        ox1, oy1, ox2, oy2 = x1 - TIE, y1 - TIE, x2 + TIE, y2 + TIE
        for arm in ((ox1, oy1, ox2, y1), (ox1, y2, ox2, oy2), (ox1, y1, x1, y2), (x2, y1, ox2, y2)):
            areas.append((name, arm))
    titles = {"PULL": "X1 EN pull-up"}
    for row, strips in rows:
        kind = "NMOS" if row is n_row else "PMOS"
        for label, placed in strips.items():
            y1, y2 = sorted((row.y(-LINE[1]), row.y(row.levels["level2"] + HEAD // 2)))
            areas.append((f"{titles.get(label, label)} {kind}", (placed.left, y1, placed.right, y2)))
    areas.append(("the gap between the rings", (left, n_box[3] + TIE, right, p_box[1] - TIE)))
    areas.append(("the EN, VBP and VDD tracks", (tracks["EN"] - WIRE // 2, exported["VDD"] - WIRE // 2,
                                                 tracks["VDD"] + WIRE // 2, vdd[3])))
    canvas.areas = areas
    return canvas
