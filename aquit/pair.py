"""Common-centroid matched pair."""

import math

from .block import Block
from .primitives import interdigitate

# device -> guard ring and the rail that ties the ring, the bodies and the dummy gates
RINGS = {"sg13_lv_nmos": ("sub", "VSS"), "sg13_lv_pmos": ("nwell", "VDD")}


def _size(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{what} must be a number of um, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} must be a positive length in um, not {value!r}")
    if abs(value * 1000 - round(value * 1000)) > 1e-6:
        raise ValueError(f"{what} {value} um is not a whole number of nm")
    return value


def pattern(fingers):
    """ABBA once for every two fingers of each device."""
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise ValueError(f"fingers must be a whole number, not {fingers!r}")
    if fingers < 2 or fingers % 2:
        raise ValueError(f"fingers per device must be even and at least 2, not {fingers}")
    return "ABBA" * (fingers // 2)


def matched_pair(device="sg13_lv_nmos", w=5.0, l=1.0, fingers=4, kit="ihp-sg13g2",
                 name="aquit_pair"):
    """Pair of devices A (D1, G1) and B (D2, G2) on a common source S; w is the width of one finger.

    The defaults give the test cell aquit_pair, 20 um2 of gate per device.
    """
    if device not in RINGS:
        raise ValueError(f"a matched pair is one of {', '.join(RINGS)}, not {device!r}")
    w, l = _size(w, "w"), _size(l, "l")
    ring, rail = RINGS[device]
    regions, gates = interdigitate(pattern(fingers), {"A": "D1", "B": "D2"},
                                   {"A": "G1", "B": "G2"}, "S")

    block = Block(name, kit)
    block.add(device, w, l, regions, gates, rail, ring, rail)
    return block.finish(["D1", "D2", "G1", "G2", "S", rail])
