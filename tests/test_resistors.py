import klayout.db as db
import pytest

from aquit import resistors
from aquit.draw import Canvas
from aquit.tech import UnknownKit, load


def draw(w=0.5, l=5.0, **kwargs):
    canvas = Canvas(load(), "rppd")
    return canvas, resistors.rppd(canvas, w, l, **kwargs)


@pytest.mark.parametrize("w,l", [(0.5, 5.0), (0.5, 70.8), (1.2, 0.5)])
def test_body_is_the_asked_size(w, l):
    canvas, resistor = draw(w, l)
    x1, y1, x2, y2 = resistor.body
    assert (x2 - x1, y2 - y1) == (round(l * 1000), round(w * 1000))
    # the body is the poly under SalBlock, pSD and EXTBlock
    body = canvas.region("GatPoly") & canvas.region("SalBlock") & canvas.region("pSD")
    body &= canvas.region("EXTBlock")
    assert body.merged().bbox() == db.Box(x1, y1, x2, y2)
    assert canvas.region("PolyRes").bbox() == db.Box(x1, y1, x2, y2)


def test_contacts_at_rppd_c_from_the_salblock():
    canvas, resistor = draw()
    x1, _, x2, _ = resistor.body
    edges = sorted({box.left for box in (p.bbox() for p in canvas.region("Cont").each())})
    assert edges == [x1 - 200 - 160, x2 + 200]


def test_pads_on_metal2_with_a_via_over_the_head():
    canvas, resistor = draw()
    assert sorted(resistor.pads) == sorted(resistor.heads) == ["MINUS", "PLUS"]
    vias = canvas.region("Via1")
    for net, pad in resistor.pads.items():
        x1, y1, x2, y2 = pad
        assert x2 - x1 >= 500 and y2 - y1 >= 290
        metal2 = canvas.region("Metal2") & db.Region(db.Box(*pad))
        assert metal2.merged().bbox() == db.Box(*pad)
        head = db.Region(db.Box(*resistor.heads[net])) & canvas.region("Metal1")
        joined = vias & metal2 & head
        assert joined.count() >= 1
        assert (joined & canvas.region("Cont").sized(200)).count() >= 1


def test_keep_box_holds_every_shape():
    canvas, resistor = draw()
    keep = db.Box(*resistor.keep)
    assert keep + canvas.cell.bbox() == keep


def test_cell_ring_and_ports():
    canvas = resistors.rppd_cell()
    assert sorted(canvas.ports) == ["MINUS", "PLUS", "VSS"]
    assert (canvas.region("Activ") & canvas.region("GatPoly")).is_empty()


@pytest.mark.parametrize("kwargs,error", [
    (dict(w=0.495), ValueError),           # below Rppd.a
    (dict(l=0.495), ValueError),           # below Rppd.e
    (dict(l=5.0025), ValueError),          # off the 5 nm grid
    (dict(w=0.503), ValueError),           # whole nm, off the grid
    (dict(l=float("nan")), ValueError),
    (dict(w="0.5"), TypeError),
    (dict(l=None), TypeError),
    (dict(w=True), TypeError),
    (dict(x0=0.5), TypeError),
    (dict(plus="A", minus="A"), ValueError),
    (dict(minus=""), ValueError),
])
def test_bad_input_fails(kwargs, error):
    with pytest.raises(error):
        draw(**kwargs)


def test_wrong_kit_fails():
    with pytest.raises(UnknownKit):
        resistors.rppd_cell("nokit")
