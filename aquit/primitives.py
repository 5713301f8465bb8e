"""Primitives built from the device generator: finger arrays and guard rings."""

from dataclasses import dataclass, field

from .devices import HEAD, STRIP, Finger, contacted_centre, mos_strip

RAIL = 290        # Metal2 rail, Via1 plus the end-cap enclosure on both sides
RAIL_PITCH = 500  # RAIL plus Mn.b
VIA = 190
TIE = 300         # tie Activ of a guard ring, Cnt.a plus 2 Cnt.c


@dataclass
class Array:
    strip: object
    rails: dict = field(default_factory=dict)     # net -> list of (y1, y2) Metal2 rails
    x_span: tuple = (0, 0)
    keep: tuple = (0, 0, 0, 0)                    # box that a guard ring must enclose


def interdigitate(pattern, drains, gates, source):
    """Regions and gates of a common-source pattern such as ABBA; drains and gates map letters to nets."""
    if not pattern or not isinstance(pattern, str):
        raise ValueError(f"a pattern is a string of device letters, not {pattern!r}")
    for letter in pattern:
        if letter not in drains or letter not in gates:
            raise ValueError(f"device {letter!r} of pattern {pattern!r} has no drain or gate net")
    regions = []
    for index in range(len(pattern) + 1):
        if index % 2 == 1:
            regions.append(source)
            continue
        owners = {pattern[i] for i in (index - 1, index) if 0 <= i < len(pattern)}
        if len(owners) != 1:
            raise ValueError(f"pattern {pattern!r} puts the drains of {sorted(owners)} on one region")
        regions.append(drains[owners.pop()])
    return regions, [gates[letter] for letter in pattern]


def starved_stack(rail, output, starve_gate, switch_gate, order="rail"):
    """Regions, gates and heads of two mirrored series stacks around the output.

    order="rail" gives rail | source | switch | out | switch | source | rail, and "output" puts
    the starving source beside the output. The node between the two gates is an uncontacted
    diffusion at Gat.b, because its charge would otherwise feed the edges past the starving
    source: the heads hang away from it and the inner pair shares one poly bar.
    """
    if order == "rail":
        gates = [starve_gate, switch_gate, switch_gate, starve_gate]
    elif order == "output":
        gates = [switch_gate, starve_gate, starve_gate, switch_gate]
    else:
        raise ValueError(f"order must be 'rail' or 'output', not {order!r}")
    return [rail, None, output, None, rail], gates, ["left", "join", "joined", "right"]


def finger_array(canvas, device, w, l, regions, gates, dummy_gate, x0=0, y0=0, heads=None,
                 widths=None):
    """A strip with a tied-off dummy at each end, gate rails above and source/drain rails below.

    widths, where given, sets each finger's own width; a dummy takes its neighbour's.
    dummy_gate is one net for both dummies or a (left, right) pair. A dummy whose gate is the
    net of its end region has all three terminals on one net, and LVS drops it, so a strip
    that ends on a signal can be drawn for a schematic that lists no dummies."""
    tech = canvas.tech
    if len(gates) + 1 != len(regions):
        raise ValueError(f"{len(gates)} gates need {len(gates) + 1} regions, got {len(regions)}")
    lengths = l if isinstance(l, (list, tuple)) else [l] * len(gates)
    heads = heads or ["centre"] * len(gates)
    widths = widths or [None] * len(gates)
    if len(lengths) != len(gates) or len(heads) != len(gates) or len(widths) != len(gates):
        raise ValueError("one length, one head and one width per finger")
    # dummy heads hang outwards, clear of the first and last contacted region
    if isinstance(dummy_gate, str):
        dummy_gate = (dummy_gate, dummy_gate)
    if len(dummy_gate) != 2:
        raise ValueError(f"dummy_gate is one net or a (left, right) pair, not {dummy_gate!r}")
    fingers = [Finger(dummy_gate[0], lengths[0], "left", widths[0])]
    fingers += [Finger(gate, length, head, width)
                for gate, length, head, width in zip(gates, lengths, heads, widths)]
    fingers += [Finger(dummy_gate[1], lengths[-1], "right", widths[-1])]
    regions = [regions[0]] + list(regions) + [regions[-1]]
    strip = mos_strip(canvas, device, w, fingers, regions, x0, y0)
    array = Array(strip)

    gate_nets = list(dict.fromkeys(f.gate for f in fingers))
    region_nets = list(dict.fromkeys(net for net in regions if net is not None))

    # gate rails above the pads
    first = strip.pad_y[1] + 50
    for order, net in enumerate(gate_nets):
        y1 = first + order * RAIL_PITCH
        array.rails.setdefault(net, []).append((y1, y1 + RAIL))
    top = {net: array.rails[net][-1] for net in gate_nets}
    for centre, net in strip.gate_contacts:
        y1, y2 = top[net]
        canvas.box("Metal1", centre - HEAD // 2, strip.pad_y[0], centre + HEAD // 2, y2)
        via(canvas, "Via1", centre, (y1 + y2) // 2)

    # source/drain rails below the poly ends
    first = y0 - tech.nm("Gat.c") - 50
    bottom = {}
    for order, net in enumerate(region_nets):
        y2 = first - order * RAIL_PITCH
        bottom[net] = (y2 - RAIL, y2)
        array.rails.setdefault(net, []).append(bottom[net])
    for index, net in enumerate(regions):
        if net is None:
            continue
        centre = contacted_centre(strip, index, tech)
        y1, y2 = bottom[net]
        canvas.box("Metal1", centre - STRIP // 2, y1, centre + STRIP // 2, strip.strip_y(index)[1])
        via(canvas, "Via1", centre, (y1 + y2) // 2)

    array.x_span = (strip.active[0], strip.active[2])
    array.keep = _keep_box(canvas, strip, array)
    return array


def via(canvas, layer, x, y):
    canvas.box(layer, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def _keep_box(canvas, strip, array):
    """Box clear of the array's Activ, poly, Metal1 and implant by the spacing a ring needs."""
    tech = canvas.tech
    x1, y1, x2, y2 = strip.active
    # Activ: Act.b and the ring's pSD to the gate (pSD.j) or this pSD to the tie (pSD.d1)
    act = max(tech.nm("Act.b"), tech.nm("pSD.j") + tech.nm("pSD.c1"),
              tech.nm("pSD.i") + tech.nm("pSD.d1")) + 100
    boxes = [(x1 - act, y1 - act, x2 + act, y2 + act)]
    m1 = tech.nm("M1.b") + 70
    rail_y = [y for spans in array.rails.values() for span in spans for y in span]
    boxes.append((x1 - m1 - HEAD, min(rail_y) - m1, x2 + m1 + HEAD, max(rail_y) + m1))
    poly = tech.nm("Gat.d") + 100
    boxes.append((x1 - poly, y1 - tech.nm("Gat.c") - poly, x2 + poly, strip.pad_y[1] + poly))
    box = (min(b[0] for b in boxes), min(b[1] for b in boxes),
           max(b[2] for b in boxes), max(b[3] for b in boxes))
    return tuple(tech.snap_down(v) if i < 2 else tech.snap_up(v) for i, v in enumerate(box))


def guard_ring(canvas, kind, box, net):
    """Closed tie ring around box (inner edge on the box): 'sub' p+ to VSS, 'nwell' n+ in NWell."""
    tech = canvas.tech
    if kind not in ("sub", "nwell"):
        raise ValueError(f"a guard ring is 'sub' or 'nwell', not {kind!r}")
    if len(box) != 4:
        raise ValueError(f"the enclosed box needs four edges, got {box!r}")
    bx1, by1, bx2, by2 = (tech.to_nm(v) if isinstance(v, float) else v for v in box)
    minimum = 2 * tech.nm("Cnt.a")
    if bx2 - bx1 < minimum or by2 - by1 < minimum:
        raise ValueError(f"the enclosed box {box!r} is too small for a ring")
    ox1, oy1, ox2, oy2 = bx1 - TIE, by1 - TIE, bx2 + TIE, by2 + TIE
    arms = [(ox1, oy1, ox2, by1), (ox1, by2, ox2, oy2), (ox1, by1, bx1, by2), (bx2, by1, ox2, by2)]
    for arm in arms:
        canvas.box("Activ", *arm)
        canvas.box("Metal1", *arm)

    cnt, space, edge = tech.nm("Cnt.a"), tech.nm("Cnt.b"), tech.nm("Cnt.c")
    pitch = cnt + space
    # contacts along the top and bottom arms, corners included
    count = (ox2 - ox1 - 2 * edge + space) // pitch
    start = ox1 + tech.snap_down((ox2 - ox1 - (count * pitch - space)) // 2)
    for y in (oy1 + edge, by2 + edge):
        for i in range(count):
            canvas.box("Cont", start + i * pitch, y, start + i * pitch + cnt, y + cnt)
    # side arms, clear of the corner contacts
    low, high = by1 - edge + space, by2 + edge - space
    count = (high - low + space) // pitch
    start = low + tech.snap_down((high - low - (count * pitch - space)) // 2)
    for x in (ox1 + edge, bx2 + edge):
        for i in range(count):
            canvas.box("Cont", x, start + i * pitch, x + cnt, start + i * pitch + cnt)

    if kind == "sub":
        grow = tech.nm("pSD.c1")
        outer = (ox1 - grow, oy1 - grow, ox2 + grow, oy2 + grow)
        inner = (bx1 + grow, by1 + grow, bx2 - grow, by2 - grow)
        for arm in _frame(outer, inner):
            canvas.box("pSD", *arm)
        return outer
    grow = tech.nm("NW.e")
    outer = (ox1 - grow, oy1 - grow, ox2 + grow, oy2 + grow)
    canvas.box("NWell", *outer)
    return outer


def _frame(outer, inner):
    ox1, oy1, ox2, oy2 = outer
    ix1, iy1, ix2, iy2 = inner
    return [(ox1, oy1, ox2, iy1), (ox1, iy2, ox2, oy2), (ox1, iy1, ix1, iy2), (ix2, iy1, ox2, iy2)]


def ring_arms(box):
    """Centre x of the left and right arms of a ring whose inner edge is box."""
    return box[0] - TIE // 2, box[2] + TIE // 2
