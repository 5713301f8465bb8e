import math

import klayout.db as db
import pytest

from aquit import pair
from aquit.summary import gates
from aquit.tech import UnknownKit


def rail_vias(canvas, net):
    """x centres of the Via1 cuts on the Metal2 rail of a port."""
    _, (_, y1, _, y2) = canvas.ports[net][0]
    rail = db.Region(db.Box(-10**7, y1, 10**7, y2))
    cuts = canvas.region("Via1") & rail
    return sorted(polygon.bbox().center().x for polygon in cuts.each())


def test_test_cell_devices():
    canvas = pair.matched_pair()
    # four fingers a device and a dummy at each end
    assert gates(canvas) == [("n", 5.0, 1.0)] * 10
    assert sorted(canvas.ports) == ["D1", "D2", "G1", "G2", "S", "VSS"]


@pytest.mark.parametrize("device,kind,rail", [("sg13_lv_nmos", "n", "VSS"),
                                              ("sg13_lv_pmos", "p", "VDD")])
@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_devices_and_ports(device, kind, rail, fingers):
    canvas = pair.matched_pair(device, 2.0, 0.5, fingers)
    assert gates(canvas) == [(kind, 2.0, 0.5)] * (2 * fingers + 2)
    assert sorted(canvas.ports) == sorted(["D1", "D2", "G1", "G2", "S", rail])


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_common_centroid(device, fingers):
    canvas = pair.matched_pair(device, 2.0, 0.5, fingers)
    a, b = rail_vias(canvas, "G1"), rail_vias(canvas, "G2")
    assert len(a) == len(b) == fingers
    assert not set(a) & set(b)
    assert abs(sum(a) / len(a) - sum(b) / len(b)) <= 1


def test_pattern():
    assert pair.pattern(2) == "ABBA"
    assert pair.pattern(4) == "ABBAABBA"


@pytest.mark.parametrize("fingers", [0, 1, 3, -2, 2.0, True, "4", None])
def test_bad_fingers(fingers):
    with pytest.raises(ValueError):
        pair.matched_pair(fingers=fingers)


@pytest.mark.parametrize("device", ["sg13_lv_nfet", "rsil", "", None])
def test_bad_device(device):
    with pytest.raises(ValueError):
        pair.matched_pair(device=device)


@pytest.mark.parametrize("w,l", [("5u", 1.0), (5.0, "1u"), (None, 1.0), (5.0, None), (-5.0, 1.0),
                                 (5.0, 0), (math.nan, 1.0), (5.0, math.inf), (True, 1.0),
                                 (5.0, 0.05), (0.1, 1.0), (5.0001, 1.0), (5.003, 1.0),
                                 (5.0, 1.005)])
def test_bad_sizes(w, l):
    with pytest.raises(ValueError):
        pair.matched_pair(w=w, l=l)


def test_wrong_kit_fails():
    with pytest.raises(UnknownKit):
        pair.matched_pair(kit="nokit")
