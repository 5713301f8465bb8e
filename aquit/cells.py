"""Test cells of the primitive library and the first oscillator cells."""

from . import pair
from .block import Block
from .primitives import interdigitate, starved_stack
from .resistors import rppd_cell


def mos_array(kit="ihp-sg13g2", device="sg13_lv_nmos"):
    """ABBA finger array with dummies in its ring, the NMOS or PMOS variant."""
    nmos = device == "sg13_lv_nmos"
    name = "aquit_mos_array" if nmos else "aquit_mos_array_p"
    rail = "VSS" if nmos else "VDD"
    regions, gates = interdigitate("ABBA", {"A": "DA", "B": "DB"}, {"A": "GA", "B": "GB"}, "S")
    block = Block(name, kit)
    block.add(device, 1.0 if nmos else 2.0, 0.13, regions, gates, rail,
              "sub" if nmos else "nwell", rail)
    return block.finish(["DA", "DB", "GA", "GB", "S", rail])


def guard(kit="ihp-sg13g2", kind="sub"):
    """A ring around one device, so that LVS sees the ring give the device its body."""
    nmos = kind == "sub"
    name, net = ("aquit_guard_sub", "VSS") if nmos else ("aquit_guard_nwell", "VDD")
    block = Block(name, kit)
    block.add("sg13_lv_nmos" if nmos else "sg13_lv_pmos", 1.0 if nmos else 2.0, 0.13,
              ["S", "D"], ["G"], net, kind, net)
    return block.finish(["D", "G", "S", net])


def inverter_pair(name, nmos, pmos, ports, kit="ihp-sg13g2"):
    """NMOS array in a p+ ring below a PMOS array in an n-well ring.

    nmos and pmos are keyword arguments of finger_array: w, l, regions, gates and
    optionally heads and widths."""
    block = Block(name, kit)
    block.add("sg13_lv_nmos", dummy_gate="VSS", ring="sub", ring_net="VSS", **nmos)
    block.add("sg13_lv_pmos", dummy_gate="VDD", ring="nwell", ring_net="VDD", **pmos)
    return block.finish(ports)


def lo_stage(kit="ihp-sg13g2", order="rail", wn=(2.2, 0.55), wp=(4.4, 1.1), l=0.13):
    """Current-starved inverter stage, two series stacks a side.

    wn and wp are the widths of the starving source and of the switch of one stack; the
    source is wider so that it stays in saturation at a small overdrive."""
    sides = []
    for rail, bias, (starve, switch) in (("VSS", "VBN", wn), ("VDD", "VBP", wp)):
        regions, gates, heads = starved_stack(rail, "OUT", bias, "IN", order)
        widths = [starve if gate == bias else switch for gate in gates]
        sides.append(dict(w=max(starve, switch), l=l, regions=regions, gates=gates,
                          heads=heads, widths=widths))
    return inverter_pair("aquit_lo_stage", *sides, ["IN", "OUT", "VBP", "VBN", "VDD", "VSS"], kit)


def lo_stage_en(kit="ihp-sg13g2", wn=(2.2, 0.55), wp=(4.4, 1.1), w_pull=0.6, l=0.13):
    """Stage 1: the starved stage with an EN switch in each NMOS stack and a PMOS pull-up on EN.

    The schematic lists no dummies, so every dummy has all three terminals on one net."""
    starve, switch = wn
    block = Block("aquit_lo_stage_en", kit)
    block.add("sg13_lv_nmos", max(wn), l, ["VSS", None, None, "OUT", None, None, "VSS"],
              ["VBN", "EN", "IN", "IN", "EN", "VBN"], "VSS", "sub", "VSS",
              heads=["left", "centre", "join", "joined", "centre", "right"],
              widths=[starve, switch, switch, switch, switch, starve])
    regions, gates, heads = starved_stack("VDD", "OUT", "VBP", "IN")
    group = block.group("nwell", "VDD")
    group.row("sg13_lv_pmos", max(wp), l, regions, gates, "VDD", heads,
              [wp[0] if gate == "VBP" else wp[1] for gate in gates])
    # two half-width fingers keep the dummies on VDD: a dummy on OUT takes the ring node's
    # whole Metal1 area as its source area in Magic's extraction
    group.row("sg13_lv_pmos", w_pull / 2, l, ["VDD", "OUT", "VDD"], ["EN", "EN"], "VDD")
    return block.finish(["IN", "EN", "OUT", "VBP", "VBN", "VDD", "VSS"])


def lo_out(kit="ihp-sg13g2", l=0.13):
    """Phase splitter: I1B drives A; LOB through I2A and I2, LO through the always-on gate and I3.

    Widths (NMOS, PMOS) are those of xschem/aquit_lo_out.sch, two fingers a side."""
    stages = [("IN", "A", 0.98, 1.86), ("A", "AL", 0.365, 1.0), ("AL", "LOB", 0.88, 2.14),
              ("AB", "LO", 1.3, 2.4)]
    gate_n, gate_p = 0.7, 0.9
    block = Block("aquit_lo_out", kit)
    for device, ring, rail, index, gate_net in (("sg13_lv_nmos", "sub", "VSS", 2, "VDD"),
                                                ("sg13_lv_pmos", "nwell", "VDD", 3, "VSS")):
        group = block.group(ring, rail)
        for stage in stages:
            source, drain, width = stage[0], stage[1], stage[index]
            group.row(device, width, l, [rail, drain, rail], [source, source], rail)
        # the gate's dummies have every terminal on A, so LVS drops them as the schematic has none
        group.row(device, gate_n if rail == "VSS" else gate_p, l, ["A", "AB", "A"],
                  [gate_net, gate_net], "A")
    return block.finish(["IN", "LO", "LOB", "VDD", "VSS"])


def lo_inv(kit="ihp-sg13g2", wn=0.52, wp=1.16, l=0.13):
    """I1, whose threshold meets the ring's swing.

    The dummy beside OUT has its gate on OUT as well, so LVS drops it as the schematic has none."""
    block = Block("aquit_lo_inv", kit)
    block.add("sg13_lv_nmos", wn, l, ["VSS", "OUT"], ["IN"], ("VSS", "OUT"), "sub", "VSS")
    block.add("sg13_lv_pmos", wp, l, ["VDD", "OUT"], ["IN"], ("VDD", "OUT"), "nwell", "VDD")
    return block.finish(["IN", "OUT", "VDD", "VSS"])


def lo_buf(kit="ihp-sg13g2", wn=0.5, wp=1.0, l=0.13):
    """Buffer inverter, two fingers a side."""
    return inverter_pair("aquit_lo_buf",
                         dict(w=wn, l=l, regions=["VSS", "OUT", "VSS"], gates=["IN", "IN"]),
                         dict(w=wp, l=l, regions=["VDD", "OUT", "VDD"], gates=["IN", "IN"]),
                         ["IN", "OUT", "VDD", "VSS"], kit)


def lo_tgate(kit="ihp-sg13g2", wn=0.5, wp=1.0, l=0.13):
    """Always-on transmission gate, two fingers a side."""
    return inverter_pair("aquit_lo_tgate",
                         dict(w=wn, l=l, regions=["A", "Y", "A"], gates=["VDD", "VDD"]),
                         dict(w=wp, l=l, regions=["A", "Y", "A"], gates=["VSS", "VSS"]),
                         ["A", "Y", "VDD", "VSS"], kit)


def centroid_slots(rows, columns, counts):
    """Common-centroid assignment of pair slots on a grid: {(row, column): name}.

    counts maps names to numbers of pairs, in the order in which they take the slots nearest
    the centre. Each name with an even count gets slots in point-symmetric couples, so its
    centroid is the grid's centre; names with odd counts share couples two by two.
    """
    if rows < 1 or columns < 1:
        raise ValueError("the grid needs at least one row and one column")
    total = sum(counts.values())
    if total > rows * columns - (rows * columns) % 2:
        raise ValueError(f"{total} pairs do not fit a {rows} x {columns} grid")
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) % 2:
        raise ValueError(f"an odd number of names with odd counts: {odd}")
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    couples = []
    for row in range(rows):
        for column in range(columns):
            mirror = (rows - 1 - row, columns - 1 - column)
            # the centre of an odd grid mirrors onto itself and is left to a filler
            if (row, column) < mirror:
                distance = (row - centre[0]) ** 2 + (column - centre[1]) ** 2
                couples.append((distance, (row, column), mirror))
    couples.sort()
    slots = {}
    queue = iter(couples)
    for first, second in zip(odd[0::2], odd[1::2]):
        _, a, b = next(queue)
        slots[a], slots[b] = first, second
    for name, count in counts.items():
        for _ in range(count // 2):
            _, a, b = next(queue)
            slots[a] = slots[b] = name
    return slots


def steering_width(bit, unit=1.0):
    """Steering switches widen with their tap above tap 4, so every tap drops alike."""
    return max(unit, unit * 2 ** bit / 16)


def steering_groups(bits, unit=1.0):
    """Taps from the MSB down, in runs of equal switch width."""
    groups = []
    for bit in reversed(range(bits)):
        if groups and steering_width(groups[-1][-1], unit) == steering_width(bit, unit):
            groups[-1].append(bit)
        else:
            groups.append([bit])
    return groups


def mirror_array(kit="ihp-sg13g2", bits=8, reference=8, base=0, w=1.0, l=30.0,
                 pairs_per_row=6, switch_w=1.0, switch_l=0.13, tie_every=4,
                 name="aquit_mirror_array"):
    """Binary-weighted PMOS mirror: unit pairs on a common-centroid grid inside a ring of
    dummy units, taps joined at the right edge, and one steering pair a tap."""
    for value, what in ((bits, "bits"), (reference, "reference"), (base, "base"),
                        (pairs_per_row, "pairs_per_row"), (tie_every, "tie_every")):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"{what} must be a whole number, not {value!r}")
    if not 1 <= bits <= 8:
        raise ValueError(f"bits must be 1 to 8, not {bits}")
    if reference < 2 or reference % 2 or base < 0 or base % 2:
        raise ValueError("reference and base units come in pairs, with at least one reference pair")
    if pairs_per_row < 1 or tie_every < 1:
        raise ValueError("pairs_per_row and tie_every must be at least 1")

    # pairs of units that share a drain; tap 0 pairs its unit with a dummy
    counts = {"T0": 1}
    counts.update({f"T{bit}": 2 ** (bit - 1) for bit in range(1, bits)})
    counts["REF"] = reference // 2
    if base:
        counts["BASE"] = base // 2
    counts = dict(sorted(counts.items(), key=lambda item: item[1]))
    if len([n for n, c in counts.items() if c % 2]) % 2:
        counts["FILL"] = counts.get("FILL", 0) + 1
    total = sum(counts.values())
    rows = -(-total // pairs_per_row)
    if rows * pairs_per_row % 2 and total % 2 == 0:
        rows += 1
    slots = centroid_slots(rows, pairs_per_row, counts)

    drains = {"REF": "VG", "BASE": "OUT", "FILL": "VDD"}
    block = Block(name, kit)
    group = block.group("nwell", "VDD", tie_every)
    dummy_row = (["VDD"] * (2 * pairs_per_row + 1), ["VDD"] * (2 * pairs_per_row))
    group.row("sg13_lv_pmos", w, l, *dummy_row, "VDD")
    for row in range(rows):
        regions, gates = ["VDD"], []
        for column in range(pairs_per_row):
            kind = slots.get((row, column), "FILL")
            regions += [drains.get(kind, kind), "VDD"]
            if kind == "T0":
                gates += ["VG", "VDD"]
            elif kind == "FILL":
                gates += ["VDD", "VDD"]
            else:
                gates += ["VG", "VG"]
        group.row("sg13_lv_pmos", w, l, regions, gates, "VDD")
    group.row("sg13_lv_pmos", w, l, *dummy_row, "VDD")

    # steering: OUT | T | DUMP | T | OUT ..., each tap between its two switches, one strip
    # for each run of taps whose switches have the same width
    for taps in steering_groups(bits, switch_w):
        regions, gates = ["OUT"], []
        for order, bit in enumerate(taps):
            far = "DUMP" if order % 2 == 0 else "OUT"
            regions += [f"T{bit}", far]
            near = ["BN", "B"] if order % 2 == 0 else ["B", "BN"]
            gates += [f"{near[0]}{bit}", f"{near[1]}{bit}"]
        group.row("sg13_lv_pmos", steering_width(taps[0], switch_w), switch_l, regions, gates,
                  "VDD")

    ports = ["VDD", "VG", "OUT", "DUMP"] + [f"B{bit}" for bit in range(bits)]
    ports += [f"BN{bit}" for bit in range(bits)]
    return block.finish(ports)


CELLS = {
    "aquit_mos_array": lambda kit: mos_array(kit, "sg13_lv_nmos"),
    "aquit_mos_array_p": lambda kit: mos_array(kit, "sg13_lv_pmos"),
    "aquit_guard_sub": lambda kit: guard(kit, "sub"),
    "aquit_guard_nwell": lambda kit: guard(kit, "nwell"),
    "aquit_mirror_array": lambda kit: mirror_array(kit),
    "aquit_lo_dac": lambda kit: mirror_array(kit, reference=62, base=176, name="aquit_lo_dac"),
    "aquit_pair": lambda kit: pair.matched_pair(kit=kit),
    "aquit_lo_stage": lambda kit: lo_stage(kit),
    "aquit_lo_buf": lambda kit: lo_buf(kit),
    "aquit_lo_tgate": lambda kit: lo_tgate(kit),
    "aquit_lo_inv": lambda kit: lo_inv(kit),
    "aquit_rppd": lambda kit: rppd_cell(kit),
    "aquit_lo_stage_en": lambda kit: lo_stage_en(kit),
    "aquit_lo_out": lambda kit: lo_out(kit),
}
