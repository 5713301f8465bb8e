"""rppd, the unsalicided p+ poly resistor, drawn from the layout rules."""

import math
from dataclasses import dataclass

from .draw import Canvas
from .primitives import VIA, guard_ring, ring_arms
from .tech import load

PAD = 500         # Metal1 and Metal2 over a head along the body, room for a Via2 landing


@dataclass
class Resistor:
    w_nm: int
    l_nm: int
    body: tuple       # poly between the SalBlock edges, the extracted w and l
    heads: dict       # net -> Metal1 over the head's contacts
    pads: dict        # net -> Metal2 pad joined to the head by Via1
    keep: tuple       # box that a guard ring must enclose


def _size_nm(tech, value, what, rule):
    if isinstance(value, float) and not math.isfinite(value):
        raise ValueError(f"{what} must be a finite length in um, not {value!r}")
    nm = tech.to_nm(value)
    if abs(value * 1000 - nm) > 1e-6 or not tech.on_grid(nm):
        raise ValueError(f"{what} {value} um is off the {tech.grid_nm} nm grid")
    if nm < tech.nm(rule):
        raise ValueError(f"{what} {value} um is below {rule}, {tech.rule(rule)} um")
    return nm


def _column(tech, low, high, size, space, edge):
    """Lower edges of the squares that fit between low and high, centred."""
    count = max(1, (high - low - 2 * edge + space) // (size + space))
    span = count * size + (count - 1) * space
    start = low + tech.snap_down((high - low - span) // 2)
    return [start + index * (size + space) for index in range(count)]


def rppd(canvas, w, l, x0=0, y0=0, plus="PLUS", minus="MINUS"):
    """One straight rppd along x, its poly from (x0, y0) in nm; plus is the left head."""
    tech = canvas.tech
    for net in (plus, minus):
        if not isinstance(net, str) or not net:
            raise ValueError(f"a terminal net must be a name, not {net!r}")
    if plus == minus:
        raise ValueError(f"both terminals are on {plus}")
    for value in (x0, y0):
        if isinstance(value, bool) or not isinstance(value, int):
            raise TypeError(f"x0 and y0 are whole nm, not {value!r}")
    w_nm = _size_nm(tech, w, "w", "Rppd.a")
    l_nm = _size_nm(tech, l, "l", "Rppd.e")

    cnt, cnt_space, cnt_poly = tech.nm("Cnt.a"), tech.nm("Cnt.b"), tech.nm("Cnt.d")
    # Rppd.c is a minimum and a maximum, so the contacts sit exactly there
    head = cnt_poly + cnt + tech.nm("Rppd.c")
    bx1, bx2 = x0 + head, x0 + head + l_nm
    y1, y2 = y0, y0 + w_nm
    # Magic and the kit's model take l between the SalBlock edges and w across the poly;
    # the heads and their contacts are in the model's end resistance, not in l.
    canvas.box("GatPoly", x0, y1, bx2 + head, y2)
    # PolyRes must end exactly at the SalBlock, because Magic cuts PolyRes out of the poly
    # and any PolyRes beyond the SalBlock opens the resistor.
    canvas.box("PolyRes", bx1, y1, bx2, y2)
    sal = tech.nm("Sal.c")
    canvas.box("SalBlock", bx1, y1 - sal, bx2, y2 + sal)
    # one box for pSD and EXTBlock, so no edge of one lies near the other (EXTB.c)
    grow = max(tech.nm("Rppd.b"), tech.nm("Rppd.d"), sal)
    implant = (x0 - grow, y1 - grow, bx2 + head + grow, y2 + grow)
    canvas.box("pSD", *implant)
    canvas.box("EXTBlock", *implant)

    # heads, pads on both metals
    rows = _column(tech, y1, y2, cnt, cnt_space, cnt_poly)
    via_rows = _column(tech, y1, y2, VIA, tech.nm("V1.b"), tech.nm("V1.c1"))
    heads, pads = {}, {}
    for net, cx1 in ((plus, x0 + cnt_poly), (minus, bx2 + tech.nm("Rppd.c"))):
        for row in rows:
            canvas.box("Cont", cx1, row, cx1 + cnt, row + cnt)
        centre = cx1 + cnt // 2
        pad = (centre - PAD // 2, y1, centre + PAD // 2, y2)
        canvas.box("Metal1", *pad)
        canvas.box("Metal2", *pad)
        for row in via_rows:
            canvas.box("Via1", centre - VIA // 2, row, centre + VIA // 2, row + VIA)
        heads[net] = pad
        pads[net] = pad

    # a ring's pSD reaches pSD.c1 inside the box it encloses
    space = max(tech.nm("EXTB.c"), tech.nm("pSD.b")) + tech.nm("pSD.c1")
    keep = (implant[0] - space, implant[1] - space, implant[2] + space, implant[3] + space)
    keep = tuple(tech.snap_down(v) if i < 2 else tech.snap_up(v) for i, v in enumerate(keep))
    return Resistor(w_nm, l_nm, (bx1, y1, bx2, y2), heads, pads, keep)


def rppd_cell(kit="ihp-sg13g2", w=0.5, l=5.0, name="aquit_rppd"):
    """One rppd in a p+ ring on VSS, which also ties the resistor's substrate."""
    canvas = Canvas(load(kit), name)
    resistor = rppd(canvas, w, l)
    guard_ring(canvas, "sub", resistor.keep, "VSS")
    for net, pad in resistor.pads.items():
        canvas.port(net, "Metal2", *pad)
    x = ring_arms(resistor.keep)[0]
    y = resistor.keep[1]
    canvas.port("VSS", "Metal1", x - 150, y, x + 150, y + 300)
    return canvas
