"""Guard-ring groups of finger arrays, stacked into one flat cell and joined on Metal3."""

from .draw import Canvas
from .primitives import RAIL_PITCH, TIE, finger_array, guard_ring, ring_arms, via
from .tech import load

RING_GAP = 1800   # NWell edge to the p+ ring: clear of the nBuLay grown under a wide NWell (NBL.f)
TRACK = 290       # Metal3 track joining one net's rails


class Group:
    """Rows of finger arrays stacked inside one guard ring, with tie bars across the ring."""

    def __init__(self, block, kind, net, bottom, tie_every):
        self.block, self.kind, self.net = block, kind, net
        self.arrays = []
        self.ties = []
        self.tie_every = tie_every
        grow = block.tech.nm("NW.e") if kind == "nwell" else block.tech.nm("pSD.c1")
        self.floor = bottom + grow + TIE       # inner edge of the ring's lower arm
        self.inner = self.outer = None

    def row(self, device, w, l, regions, gates, dummy_gate, heads=None, widths=None):
        tech = self.block.tech
        if self.tie_every and self.arrays and len(self.arrays) % self.tie_every == 0:
            self.ties.append(self.floor)
            self.floor += TIE
        # draw once on a scratch canvas to learn the keep box, then at its height
        probe = finger_array(Canvas(tech, "probe"), device, w, l, regions, gates, dummy_gate,
                             0, 0, heads, widths)
        y0 = tech.snap_up(self.floor - probe.keep[1])
        array = finger_array(self.block.canvas, device, w, l, regions, gates, dummy_gate,
                             0, y0, heads, widths)
        self.arrays.append(array)
        self.floor = array.keep[3]
        return array

    def close(self):
        if not self.arrays:
            raise ValueError("a guard ring needs at least one row inside")
        canvas = self.block.canvas
        keeps = [array.keep for array in self.arrays]
        self.inner = (min(k[0] for k in keeps), keeps[0][1], max(k[2] for k in keeps), self.floor)
        self.outer = guard_ring(canvas, self.kind, self.inner, self.net)
        # tie bars join both arms, so that no device sits far from a tie (LU.a, LU.b)
        for y in self.ties:
            tie_bar(canvas, self.kind, self.inner[0], self.inner[2], y)
        return self.outer


class Block:
    """Guard-ring groups of finger arrays, stacked upwards, with their rails joined on Metal3."""

    def __init__(self, name, kit="ihp-sg13g2"):
        self.canvas = Canvas(load(kit), name)
        self.tech = self.canvas.tech
        self.groups = []
        self.top = None
        self.rails = self.canvas.rails

    def group(self, kind, net, tie_every=None):
        if self.groups and self.groups[-1].outer is None:
            self.top = self.groups[-1].close()[3]
        bottom = 0 if self.top is None else self.top + RING_GAP
        group = Group(self, kind, net, bottom, tie_every)
        self.groups.append(group)
        return group

    def add(self, device, w, l, regions, gates, dummy_gate, ring, ring_net, heads=None,
            widths=None):
        """One array in a ring of its own, above whatever is drawn already."""
        group = self.group(ring, ring_net)
        array = group.row(device, w, l, regions, gates, dummy_gate, heads, widths)
        self.top = group.close()[3]
        return array

    def finish(self, ports):
        """Rails across the rings, Via1 onto each ring of the same net, Metal3 tracks, port labels."""
        canvas = self.canvas
        if self.groups and self.groups[-1].outer is None:
            self.top = self.groups[-1].close()[3]
        right = max(group.outer[2] for group in self.groups)

        # a ring joins the rails of its own net; any other rail is an island of its own
        islands = {}
        for number, group in enumerate(self.groups):
            for array in group.arrays:
                for net, rails in array.rails.items():
                    for rail in rails:
                        key = ("ring", number) if net == group.net else ("rail", rail)
                        islands.setdefault(net, set()).add(key)
        shared = [net for net in islands if len(islands[net]) > 1]
        tracks = {net: right + 300 + index * RAIL_PITCH for index, net in enumerate(shared)}

        spans = {}
        for group in self.groups:
            arm_left, arm_right = ring_arms(group.inner)
            for array in group.arrays:
                for net, rails in array.rails.items():
                    ring = net == group.net
                    x1 = group.outer[0] if ring else array.x_span[0] - 300
                    x2 = group.outer[2] if ring else array.x_span[1] + 300
                    if net in tracks:
                        x2 = tracks[net] + TRACK
                    for y1, y2 in rails:
                        canvas.box("Metal2", x1, y1, x2, y2)
                        spans.setdefault(net, []).append((x1, y1, y2))
                        self.rails.setdefault(net, []).append((x1, y1, x2, y2))
                        if ring:
                            for x in (arm_left, arm_right):
                                via(canvas, "Via1", x, (y1 + y2) // 2)
                        if net in tracks:
                            via(canvas, "Via2", tracks[net] + TRACK // 2, (y1 + y2) // 2)
        for net, x in tracks.items():
            low = min(y1 for _, y1, _ in spans[net])
            high = max(y2 for _, _, y2 in spans[net])
            canvas.box("Metal3", x, low, x + TRACK, high)

        for net in ports:
            if net in spans:
                x1, y1, y2 = spans[net][0]
                canvas.port(net, "Metal2", x1, y1, x1 + 500, y2)
                continue
            for group in self.groups:
                if group.net == net:
                    x = ring_arms(group.inner)[0]
                    y = group.inner[1]
                    canvas.port(net, "Metal1", x - 150, y, x + 150, y + 300)
                    break
            else:
                raise ValueError(f"port {net} is on no rail or ring of {canvas.name}")
        return canvas


def tie_bar(canvas, kind, x1, x2, y):
    """A tie strip across a ring, from arm to arm, with a row of contacts."""
    tech = canvas.tech
    canvas.box("Activ", x1, y, x2, y + TIE)
    canvas.box("Metal1", x1, y, x2, y + TIE)
    cnt, space, edge = tech.nm("Cnt.a"), tech.nm("Cnt.b"), tech.nm("Cnt.c")
    low, high = x1 + space - edge, x2 - space + edge
    count = (high - low + space) // (cnt + space)
    start = low + tech.snap_down((high - low - (count * (cnt + space) - space)) // 2)
    for index in range(count):
        x = start + index * (cnt + space)
        canvas.box("Cont", x, y + edge, x + cnt, y + edge + cnt)
    if kind == "sub":
        grow = tech.nm("pSD.c1")
        canvas.box("pSD", x1, y - grow, x2, y + TIE + grow)
