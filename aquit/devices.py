"""sg13_lv_nmos and sg13_lv_pmos drawn from the layout rules, as a strip of gate fingers."""

from dataclasses import dataclass

from .draw import Canvas
from .tech import load

HEAD = 300        # poly head and Metal1 pad around a gate contact, Cnt.a + 2 Cnt.d
STRIP = 210       # Metal1 over a source/drain contact column, wide enough for Via1
HEADS = ("centre", "left", "right", "join", "joined")


@dataclass(frozen=True)
class Finger:
    """One gate. head places its contact head: centred, hanging left or right of the finger,
    or "join" to the next finger (marked "joined") by a poly bar with one contact between them.
    w, where given, overrides the strip's width for this finger."""
    gate: str
    l: float
    head: str = "centre"
    w: float = None


@dataclass
class Strip:
    device: str
    w_nm: int
    fingers: list
    regions: list
    finger_x: list            # left and right edge of each gate
    region_x: list            # left and right edge of each source/drain region
    active: tuple
    contact_rows: dict        # region index -> (y1, y2) of each contact row
    pad_y: tuple              # Metal1 pad around the gate contacts
    gate_contacts: list       # (x centre, gate net) of each gate contact

    def strip_y(self, index):
        """Metal1 over the contacts of a contacted region."""
        rows = self.contact_rows[index]
        return rows[0][0] - 50, rows[-1][1] + 50


def _length_nm(tech, value, what, minimum, step):
    nm = tech.to_nm(value)
    if nm < minimum:
        raise ValueError(f"{what} {value} um is below the minimum {minimum / 1000} um")
    if nm % step:
        raise ValueError(f"{what} {value} um is not a multiple of {step} nm")
    return nm


def _overhangs(finger, length):
    """Poly of the head beyond the finger, to the left and to the right."""
    spare = max(HEAD, length) - length
    if finger.head == "centre":
        return spare // 2, spare - spare // 2
    if finger.head == "left":
        return spare, 0
    if finger.head == "right":
        return 0, spare
    return 0, 0


def _check(fingers, regions):
    if not fingers:
        raise ValueError("a strip needs at least one finger")
    for finger in fingers:
        if not isinstance(finger, Finger) or not isinstance(finger.gate, str) or not finger.gate:
            raise ValueError(f"not a finger with a gate net: {finger!r}")
        if finger.head not in HEADS:
            raise ValueError(f"head {finger.head!r} is not one of {', '.join(HEADS)}")
    for index, finger in enumerate(fingers):
        after = fingers[index + 1] if index + 1 < len(fingers) else None
        if (finger.head == "join") != (after is not None and after.head == "joined"):
            raise ValueError(f"finger {index}: a 'join' head must be followed by a 'joined' one")
        if finger.head == "join" and after.gate != finger.gate:
            raise ValueError(f"finger {index}: joined fingers must share a gate net")
    if len(regions) != len(fingers) + 1:
        raise ValueError(f"{len(fingers)} fingers need {len(fingers) + 1} regions, got {len(regions)}")
    if regions[0] is None or regions[-1] is None:
        raise ValueError("the end regions of a strip must be contacted")
    for net in regions:
        if net is not None and (not isinstance(net, str) or not net):
            raise ValueError(f"a region net must be a name or None, not {net!r}")


def mos_strip(canvas, device, w, fingers, regions, x0=0, y0=0):
    """Draw one active strip crossed by gate fingers; a region of None is an uncontacted series node."""
    tech = canvas.tech
    kind = tech.device(device)["type"]
    _check(fingers, regions)
    cnt, cnt_space = tech.nm("Cnt.a"), tech.nm("Cnt.b")
    cnt_act, cnt_gate = tech.nm("Cnt.c"), tech.nm("Cnt.f")
    poly_space = tech.nm("Gat.b")
    w_nm = _length_nm(tech, w, "w", cnt + 2 * cnt_act, tech.grid_nm)
    widths_nm = [w_nm if f.w is None else _length_nm(tech, f.w, "w", cnt + 2 * cnt_act,
                                                      tech.grid_nm) for f in fingers]
    l_min = tech.nm(tech.device(device)["l_min"])
    lengths = [_length_nm(tech, f.l, "l", l_min, 2 * tech.grid_nm) for f in fingers]
    hangs = [_overhangs(f, length) for f, length in zip(fingers, lengths)]

    # region heights follow the fingers; only an uncontacted node may step between widths
    heights = []
    for index, net in enumerate(regions):
        beside = [widths_nm[i] for i in (index - 1, index) if 0 <= i < len(fingers)]
        if net is not None and len(set(beside)) > 1:
            raise ValueError(f"contacted region {index} ({net}) lies between fingers of "
                             f"different widths; only an uncontacted node may step")
        heights.append(max(beside))

    # region widths: contacts clear of the gates (Cnt.f), heads clear of each other (Gat.b)
    step_width = tech.nm("Act.c") + tech.nm("Gat.d")
    widths = []
    for index, net in enumerate(regions):
        if index in (0, len(regions) - 1):
            widths.append(cnt_act + cnt + cnt_gate)
            continue
        joined = fingers[index - 1].head == "join"
        heads = 0 if joined else hangs[index - 1][1] + hangs[index][0]
        width = poly_space + heads
        if net is not None:
            width = max(width, 2 * cnt_gate + cnt)
        elif widths_nm[index - 1] != widths_nm[index]:
            # the wide side keeps Act.c of diffusion, the step stays Gat.d off the narrow gate
            width = max(width, step_width)
        widths.append(tech.snap_up(width))

    finger_x, region_x = [], []
    x = x0
    for index, width in enumerate(widths):
        region_x.append((x, x + width))
        x += width
        if index < len(lengths):
            finger_x.append((x, x + lengths[index]))
            x += lengths[index]
    active = (x0, y0, x, y0 + max(widths_nm))
    for index, (x1, x2) in enumerate(region_x):
        left = widths_nm[index - 1] if index > 0 else None
        right = widths_nm[index] if index < len(fingers) else None
        if left is not None and right is not None and left != right:
            low, high = sorted((left, right))
            canvas.box("Activ", x1, y0, x2, y0 + low)
            gap = tech.nm("Gat.d")
            if left > right:
                canvas.box("Activ", x1, y0, x2 - gap, y0 + high)
            else:
                canvas.box("Activ", x1 + gap, y0, x2, y0 + high)
        else:
            canvas.box("Activ", x1, y0, x2, y0 + heights[index])
    for (x1, x2), width in zip(finger_x, widths_nm):
        canvas.box("Activ", x1, y0, x2, y0 + width)

    # contact rows of each contacted region, centred across its height
    contact_rows = {}
    for index, net in enumerate(regions):
        if net is None:
            continue
        height = heights[index]
        rows = (height - 2 * cnt_act + cnt_space) // (cnt + cnt_space)
        span = rows * cnt + (rows - 1) * cnt_space
        y = y0 + tech.snap_down((height - span) // 2)
        contact_rows[index] = []
        for _ in range(rows):
            contact_rows[index].append((y, y + cnt))
            y += cnt + cnt_space
    strip = Strip(device, w_nm, list(fingers), list(regions), finger_x, region_x, active,
                  contact_rows, (0, 0), [])

    for index, net in enumerate(regions):
        if net is None:
            continue
        centre = contacted_centre(strip, index, tech)
        for ry1, ry2 in contact_rows[index]:
            canvas.box("Cont", centre - cnt // 2, ry1, centre + cnt // 2, ry2)
        sy1, sy2 = strip.strip_y(index)
        canvas.box("Metal1", centre - STRIP // 2, sy1, centre + STRIP // 2, sy2)

    # gate fingers, their heads above the strip, Metal1 pads clear of the source/drain strips
    margin = (HEAD - cnt) // 2
    strip_top = max(strip.strip_y(index)[1] for index in contact_rows)
    contact_y = max(active[3] + tech.nm("Cnt.e"), strip_top + tech.nm("M1.b") + margin)
    contact_y = tech.snap_up(contact_y)
    pad_y = (contact_y - margin, contact_y + cnt + margin)
    strip.pad_y = pad_y
    for index, (fx1, fx2) in enumerate(finger_x):
        finger = fingers[index]
        canvas.box("GatPoly", fx1, y0 - tech.nm("Gat.c"), fx2, pad_y[0])
        if finger.head == "joined":
            continue
        if finger.head == "join":
            hx1, hx2 = fx1, finger_x[index + 1][1]
            centre = (region_x[index + 1][0] + region_x[index + 1][1]) // 2
        else:
            left, right = hangs[index]
            hx1, hx2 = fx1 - left, fx2 + right
            centre = (hx1 + hx2) // 2
        centre = tech.snap_down(centre)
        canvas.box("GatPoly", hx1, pad_y[0], hx2, pad_y[1])
        canvas.box("Cont", centre - cnt // 2, contact_y, centre + cnt // 2, contact_y + cnt)
        canvas.box("Metal1", centre - HEAD // 2, pad_y[0], centre + HEAD // 2, pad_y[1])
        strip.gate_contacts.append((centre, finger.gate))

    if kind == "p":
        grow = tech.nm("pSD.i")
        canvas.box("pSD", active[0] - grow, active[1] - grow, active[2] + grow, active[3] + grow)
    return strip


def contacted_centre(strip, index, tech):
    """x of the contact column of a contacted region."""
    cnt, cnt_gate = tech.nm("Cnt.a"), tech.nm("Cnt.f")
    x1, x2 = strip.region_x[index]
    if index == 0:
        return x2 - cnt_gate - cnt // 2
    if index == len(strip.region_x) - 1:
        return x1 + cnt_gate + cnt // 2
    return tech.snap_down((x1 + x2) // 2)


def mos(device, w, l, fingers=1, kit="ihp-sg13g2", name=None):
    """A plain multi-finger device: alternating source and drain, one gate, no routing."""
    tech = load(kit)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    canvas = Canvas(tech, name or f"{device}_w{tech.to_nm(w)}_l{tech.to_nm(l)}_f{fingers}")
    regions = ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
    strip = mos_strip(canvas, device, w, [Finger("G", l)] * fingers, regions)
    if tech.device(device)["type"] == "p":
        grow = tech.nm("NW.c") + tech.nm("pSD.i")
        x1, y1, x2, y2 = strip.active
        canvas.box("NWell", x1 - grow, y1 - grow, x2 + grow, strip.pad_y[1] + grow)
    return canvas, strip
