"""Test cells of the primitive library and the first oscillator cells."""

from .draw import Canvas
from .primitives import (RAIL, RAIL_PITCH, VIA, finger_array, guard_ring, interdigitate,
                         ring_arms, starved_stack)
from .tech import load

RING_GAP = 1800   # NWell edge to the p+ ring: clear of the nBuLay grown under a wide NWell (NBL.f)
TRACK = 290       # Metal3 track joining one net's rails


class Block:
    """Finger arrays in guard rings, stacked upwards, with their rails joined on Metal3."""

    def __init__(self, name, kit="ihp-sg13g2"):
        self.canvas = Canvas(load(kit), name)
        self.tech = self.canvas.tech
        self.arrays = []      # (array, ring kind, ring net, inner box, outer box)
        self.top = None

    def add(self, device, w, l, regions, gates, dummy_gate, ring, ring_net, heads=None):
        array = finger_array(self.canvas, device, w, l, regions, gates, dummy_gate, 0, 0, heads)
        if self.top is not None:
            # shift is not possible on a flat canvas, so the array is redrawn higher up
            raise RuntimeError("add arrays through add_above")
        return self._ring(array, ring, ring_net)

    def _ring(self, array, ring, ring_net):
        outer = guard_ring(self.canvas, ring, array.keep, ring_net)
        self.arrays.append((array, ring, ring_net, array.keep, outer))
        self.top = outer[3]
        return array

    def add_above(self, device, w, l, regions, gates, dummy_gate, ring, ring_net, heads=None):
        """Place the next array so that its ring clears the one below."""
        if self.top is None:
            return self.add(device, w, l, regions, gates, dummy_gate, ring, ring_net, heads)
        # draw once off to the side to learn the keep box, then at the right height
        probe = Canvas(self.tech, "probe")
        trial = finger_array(probe, device, w, l, regions, gates, dummy_gate, 0, 0, heads)
        below = trial.keep[1] - 300 - (self.tech.nm("NW.e") if ring == "nwell" else
                                       self.tech.nm("pSD.c1"))
        y0 = self.tech.snap_up(self.top + RING_GAP - below)
        array = finger_array(self.canvas, device, w, l, regions, gates, dummy_gate, 0, y0, heads)
        return self._ring(array, ring, ring_net)

    def finish(self, ports):
        """Rails across the rings, Via1 onto each ring of the same net, Metal3 tracks, port labels."""
        canvas, tech = self.canvas, self.tech
        left = min(entry[4][0] for entry in self.arrays)
        right = max(entry[4][2] for entry in self.arrays)
        count = {}
        for array, *_ in self.arrays:
            for net in array.rails:
                count[net] = count.get(net, 0) + 1
        shared = [net for net in count if count[net] > 1]
        tracks = {net: right + 300 + index * RAIL_PITCH for index, net in enumerate(shared)}

        spans = {}
        for array, ring, ring_net, inner, outer in self.arrays:
            arm_left, arm_right = ring_arms(inner)
            for net, rails in array.rails.items():
                for y1, y2 in rails:
                    end = tracks[net] + TRACK if net in tracks else right
                    canvas.box("Metal2", left, y1, end, y2)
                    spans.setdefault(net, []).append((y1, y2))
                    if net == ring_net:
                        for x in (arm_left, arm_right):
                            _via(canvas, "Via1", x, (y1 + y2) // 2)
                    if net in tracks:
                        _via(canvas, "Via2", tracks[net] + TRACK // 2, (y1 + y2) // 2)
        for net, x in tracks.items():
            low = min(y1 for y1, _ in spans[net])
            high = max(y2 for _, y2 in spans[net])
            canvas.box("Metal3", x, low, x + TRACK, high)

        for net in ports:
            if net in spans:
                y1, y2 = spans[net][0]
                canvas.port(net, "Metal2", left, y1, left + 500, y2)
                continue
            for array, ring, ring_net, inner, outer in self.arrays:
                if ring_net == net:
                    x = ring_arms(inner)[0]
                    canvas.port(net, "Metal1", x - 150, inner[1], x + 150, inner[1] + 300)
                    break
            else:
                raise ValueError(f"port {net} is on no rail or ring of {canvas.name}")
        return canvas


def _via(canvas, layer, x, y):
    canvas.box(layer, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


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
    """NMOS array in a p+ ring below a PMOS array in an n-well ring."""
    block = Block(name, kit)
    nmos, pmos = tuple(nmos) + (None,) * (5 - len(nmos)), tuple(pmos) + (None,) * (5 - len(pmos))
    block.add("sg13_lv_nmos", *nmos[:4], "VSS", "sub", "VSS", nmos[4])
    block.add_above("sg13_lv_pmos", *pmos[:4], "VDD", "nwell", "VDD", pmos[4])
    return block.finish(ports)


def lo_stage(kit="ihp-sg13g2", order="rail", wn=0.5, wp=1.0, l=0.13):
    """Current-starved inverter stage, two series stacks a side."""
    n_regions, n_gates, heads = starved_stack("VSS", "OUT", "VBN", "IN", order)
    p_regions, p_gates, heads = starved_stack("VDD", "OUT", "VBP", "IN", order)
    return inverter_pair("aquit_lo_stage", (wn, l, n_regions, n_gates, heads),
                         (wp, l, p_regions, p_gates, heads),
                         ["IN", "OUT", "VBP", "VBN", "VDD", "VSS"], kit)


def lo_buf(kit="ihp-sg13g2", wn=0.5, wp=1.0, l=0.13):
    """Buffer inverter, two fingers a side."""
    return inverter_pair("aquit_lo_buf", (wn, l, ["VSS", "OUT", "VSS"], ["IN", "IN"]),
                         (wp, l, ["VDD", "OUT", "VDD"], ["IN", "IN"]),
                         ["IN", "OUT", "VDD", "VSS"], kit)


def lo_tgate(kit="ihp-sg13g2", wn=0.5, wp=1.0, l=0.13):
    """Always-on transmission gate, two fingers a side."""
    return inverter_pair("aquit_lo_tgate", (wn, l, ["A", "Y", "A"], ["VDD", "VDD"]),
                         (wp, l, ["A", "Y", "A"], ["VSS", "VSS"]),
                         ["A", "Y", "VDD", "VSS"], kit)


CELLS = {
    "aquit_mos_array": lambda kit: mos_array(kit, "sg13_lv_nmos"),
    "aquit_mos_array_p": lambda kit: mos_array(kit, "sg13_lv_pmos"),
    "aquit_guard_sub": lambda kit: guard(kit, "sub"),
    "aquit_guard_nwell": lambda kit: guard(kit, "nwell"),
    "aquit_lo_stage": lambda kit: lo_stage(kit),
    "aquit_lo_buf": lambda kit: lo_buf(kit),
    "aquit_lo_tgate": lambda kit: lo_tgate(kit),
}
