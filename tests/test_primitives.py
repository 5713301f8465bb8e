import klayout.db as db
import pytest

from aquit import primitives
from aquit.draw import Canvas
from aquit.summary import gates
from aquit.tech import load


def canvas(name="t"):
    return Canvas(load(), name)


def test_finger_array_counts_dummies():
    c = canvas()
    regions, gate_nets = primitives.interdigitate("ABBA", {"A": "DA", "B": "DB"},
                                                  {"A": "GA", "B": "GB"}, "S")
    array = primitives.finger_array(c, "sg13_lv_nmos", 1.0, 0.13, regions, gate_nets, "VSS")
    assert gates(c) == [("n", 1.0, 0.13)] * 6
    assert [f.gate for f in array.strip.fingers] == ["VSS", "GA", "GB", "GB", "GA", "VSS"]
    # each dummy's outer region is tied to the net beside it
    assert array.strip.regions == ["DA", "DA", "S", "DB", "S", "DA", "DA"]
    assert sorted(array.rails) == ["DA", "DB", "GA", "GB", "S", "VSS"]


def test_finger_array_lengths_per_finger():
    c = canvas()
    primitives.finger_array(c, "sg13_lv_pmos", 0.5, [0.5, 0.13], ["VDD", None, "OUT"],
                            ["VBP", "IN"], "VDD")
    assert gates(c) == [("p", 0.5, 0.5), ("p", 0.5, 0.5), ("p", 0.5, 0.13), ("p", 0.5, 0.13)]


def test_interdigitate_patterns():
    regions, gate_nets = primitives.interdigitate("AA", {"A": "D"}, {"A": "G"}, "S")
    assert regions == ["D", "S", "D"] and gate_nets == ["G", "G"]
    with pytest.raises(ValueError):
        primitives.interdigitate("ABA", {"A": "DA", "B": "DB"}, {"A": "G", "B": "G"}, "S")
    with pytest.raises(ValueError):
        primitives.interdigitate("AC", {"A": "DA"}, {"A": "G"}, "S")
    with pytest.raises(ValueError):
        primitives.interdigitate("", {}, {}, "S")


@pytest.mark.parametrize("order,gate_nets", [("rail", ["VB", "IN", "IN", "VB"]),
                                             ("output", ["IN", "VB", "VB", "IN"])])
def test_starved_stack_either_side(order, gate_nets):
    regions, found, heads = primitives.starved_stack("VSS", "OUT", "VB", "IN", order)
    assert heads == ["left", "join", "joined", "right"]
    assert regions == ["VSS", None, "OUT", None, "VSS"]
    assert found == gate_nets


def test_starved_stack_bad_order():
    with pytest.raises(ValueError):
        primitives.starved_stack("VSS", "OUT", "VB", "IN", "middle")


def test_finger_array_bad_input():
    c = canvas()
    with pytest.raises(ValueError):
        primitives.finger_array(c, "sg13_lv_nmos", 1.0, 0.13, ["S", "D"], ["G", "G"], "VSS")
    with pytest.raises(ValueError):
        primitives.finger_array(c, "sg13_lv_nmos", 1.0, [0.13], ["S", "D", "S"], ["G", "G"], "VSS")


@pytest.mark.parametrize("kind,implant", [("sub", "pSD"), ("nwell", "NWell")])
def test_guard_ring_closed(kind, implant):
    c = canvas()
    inner = (0, 0, 4000, 3000)
    outer = primitives.guard_ring(c, kind, inner, "VSS")
    for layer in ("Activ", "Metal1"):
        merged = c.region(layer).merged()
        assert merged.count() == 1, f"{layer} ring is in pieces"
        ring = next(merged.each())
        assert ring.holes() == 1, f"{layer} ring is not closed"
        assert ring.bbox() == db.Box(-300, -300, 4300, 3300)
        hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
        assert hole == db.Box(*inner)
    contacts = c.region("Cont")
    assert contacts.count() > 20
    assert (contacts - c.region("Activ")).is_empty()
    assert db.Box(-300, -300, 4300, 3300).inside(c.region(implant).bbox())
    assert outer[0] < -300 and outer[2] > 4300


def test_guard_ring_every_arm_has_contacts():
    c = canvas()
    primitives.guard_ring(c, "sub", (0, 0, 4000, 3000), "VSS")
    contacts = c.region("Cont")
    arms = [db.Box(-300, -300, 4300, 0), db.Box(-300, 3000, 4300, 3300),
            db.Box(-300, 0, 0, 3000), db.Box(4000, 0, 4300, 3000)]
    for arm in arms:
        assert (contacts & db.Region(arm)).count() >= 5


@pytest.mark.parametrize("kind,box", [("ptap", (0, 0, 4000, 3000)), ("sub", (0, 0, 100, 3000)),
                                      ("sub", (0, 0, 4000)), ("sub", None)])
def test_guard_ring_bad_input(kind, box):
    with pytest.raises((ValueError, TypeError)):
        primitives.guard_ring(canvas(), kind, box, "VSS")
