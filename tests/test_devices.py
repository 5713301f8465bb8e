import klayout.db as db
import pytest

from aquit import devices
from aquit.summary import gates
from aquit.tech import UnknownKit


@pytest.mark.parametrize("device,kind", [("sg13_lv_nmos", "n"), ("sg13_lv_pmos", "p")])
def test_fingers_and_sizes(device, kind):
    canvas, strip = devices.mos(device, 0.75, 0.2, fingers=3)
    assert gates(canvas) == [(kind, 0.75, 0.2)] * 3
    assert strip.regions == ["S", "D", "S", "D"]


def test_contacts_on_every_region_and_gate():
    canvas, strip = devices.mos("sg13_lv_nmos", 1.0, 0.13, fingers=2)
    contacts = canvas.region("Cont").count()
    # three rows in a 1 um strip, three regions, and one on each gate
    assert [len(rows) for rows in strip.contact_rows.values()] == [3, 3, 3]
    assert contacts == 3 * 3 + 2


def test_uncontacted_region_has_no_contact():
    canvas = devices.Canvas(devices.load(), "stack")
    fingers = [devices.Finger("B", 0.13), devices.Finger("A", 0.13)]
    strip = devices.mos_strip(canvas, "sg13_lv_nmos", 0.5, fingers, ["VSS", None, "OUT"])
    x1, x2 = strip.region_x[1]
    node = canvas.region("Activ") & db.Region(db.Box(x1, 0, x2, 500))
    assert not node.is_empty()
    assert (canvas.region("Cont") & node).is_empty()
    # two gate heads side by side need more than Gat.b between the gates
    assert x2 - x1 == 350


@pytest.mark.parametrize("kwargs,error", [
    (dict(w=0.25), ValueError),            # too narrow for a contact
    (dict(w=0.5025), ValueError),          # off the 5 nm grid
    (dict(l=0.12), ValueError),            # below Gat.a
    (dict(l=0.135), ValueError),           # gate not on a 10 nm step
    (dict(fingers=0), ValueError),
    (dict(fingers=1.5), ValueError),
    (dict(fingers=True), ValueError),
    (dict(w="wide"), TypeError),
    (dict(w=None), TypeError),
    (dict(device="sg13_lv_xmos"), ValueError),
    (dict(kit="nokit"), UnknownKit),
])
def test_bad_input_fails(kwargs, error):
    args = dict(device="sg13_lv_nmos", w=0.5, l=0.13, fingers=1)
    args.update(kwargs)
    with pytest.raises(error):
        devices.mos(**args)


@pytest.mark.parametrize("regions", [["S", "D"], [None, "D", "S"], ["S", "D", None],
                                     ["S", 5, "D"], ["S", "", "D"]])
def test_bad_regions_fail(regions):
    canvas = devices.Canvas(devices.load(), "bad")
    fingers = [devices.Finger("G", 0.13)] * 2
    with pytest.raises(ValueError):
        devices.mos_strip(canvas, "sg13_lv_nmos", 0.5, fingers, regions)


def test_bad_finger_fails():
    canvas = devices.Canvas(devices.load(), "bad")
    with pytest.raises(ValueError):
        devices.mos_strip(canvas, "sg13_lv_nmos", 0.5, [("G", 0.13)], ["S", "D"])
    with pytest.raises(ValueError):
        devices.mos_strip(canvas, "sg13_lv_nmos", 0.5, [], ["S"])


def test_width_step_only_at_an_uncontacted_node():
    canvas = devices.Canvas(devices.load(), "step")
    fingers = [devices.Finger("B", 0.13, "left", 1.0), devices.Finger("A", 0.13, "right", 0.5)]
    strip = devices.mos_strip(canvas, "sg13_lv_nmos", 0.5, fingers, ["VSS", None, "OUT"])
    assert gates(canvas) == [("n", 1.0, 0.13), ("n", 0.5, 0.13)]
    x1, x2 = strip.region_x[1]
    assert x2 - x1 == 300
    with pytest.raises(ValueError):
        devices.mos_strip(devices.Canvas(devices.load(), "bad"), "sg13_lv_nmos", 0.5, fingers,
                          ["VSS", "X", "OUT"])
