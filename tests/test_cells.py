import json
import pathlib

import klayout.db as db
import pytest

from aquit import build, cells, library
from aquit.summary import summary
from aquit.tech import UnknownKit

CASES = pathlib.Path(__file__).parent / "cases"


def islands(canvas):
    """Source/drain islands as (width along the strip in nm, contact count)."""
    diffusion = (canvas.region("Activ") - canvas.region("GatPoly")).merged()
    contacts = canvas.region("Cont")
    found = []
    for polygon in diffusion.each():
        island = db.Region(polygon)
        found.append((polygon.bbox().width(), (contacts & island).count()))
    return found


@pytest.mark.parametrize("order", ["rail", "output"])
def test_stage_internal_node_uncontacted(order):
    stage = cells.lo_stage(order=order)
    bare = [width for width, count in islands(stage) if count == 0]
    # one node between each starving source and its switch, two stacks a side; the wider
    # source keeps Act.c of diffusion and the step stays Gat.d off the switch gate
    assert bare == [230 + 70] * 4


@pytest.mark.parametrize("order,outer,inner", [("rail", "VBN", "IN"), ("output", "IN", "VBN")])
def test_stage_order_moves_the_starving_gate(order, outer, inner):
    stage = cells.lo_stage(order=order)

    def vias_on(net):
        layer, (x1, y1, x2, y2) = stage.ports[net][0]
        rail = db.Region(db.Box(-10**6, y1, 10**6, y2))
        return (stage.region("Via1") & rail).count()

    # the outer fingers have a contact each; the inner pair shares one poly bar
    assert vias_on(outer) == 2
    assert vias_on(inner) == 1


@pytest.mark.parametrize("name", sorted(library.CELLS))
def test_summary_matches_case(name):
    expected = json.loads((CASES / f"{name}.summary.json").read_text())
    assert summary(library.CELLS[name]("ihp-sg13g2")) == expected


@pytest.mark.parametrize("name", sorted(library.CELLS))
def test_ports_labelled_on_metal(name):
    canvas = library.CELLS[name]("ihp-sg13g2")
    texts = {}
    for layer in ("Metal1.pin", "Metal2.pin"):
        index = canvas.layout.layer(*canvas.tech.layer(layer))
        for shape in canvas.cell.shapes(index).each():
            if shape.is_text():
                texts[shape.text_string] = (layer, shape.text_pos)
    assert sorted(texts) == sorted(canvas.ports)
    for layer, position in texts.values():
        metal = canvas.region(layer.split(".")[0])
        assert metal.interacting(db.Region(db.Box(position, position).enlarged(1, 1))).count()


@pytest.mark.parametrize("name", sorted(library.CELLS))
def test_wrong_kit_fails(name):
    with pytest.raises(UnknownKit):
        library.CELLS[name]("nokit")


def test_build_writes_gds(tmp_path):
    assert build.main(["--out", str(tmp_path), "aquit_guard_sub"]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "aquit_guard_sub.gds"))
    assert layout.top_cell().name == "aquit_guard_sub"


def test_build_unknown_cell_fails(tmp_path):
    with pytest.raises(SystemExit):
        build.main(["--out", str(tmp_path), "aquit_nothing"])


def test_bad_stage_order_fails():
    with pytest.raises(ValueError):
        cells.lo_stage(order="middle")


def centroid(slots, name):
    places = [place for place, owner in slots.items() if owner == name]
    return (sum(r for r, _ in places) / len(places), sum(c for _, c in places) / len(places))


def test_centroid_slots_share_the_centre():
    counts = {"T0": 1, "T1": 1, "T2": 2, "REF": 4, "T3": 4, "T4": 8}
    slots = cells.centroid_slots(4, 5, counts)
    assert sorted(slots.values()).count("T4") == 8
    for name in ("T2", "REF", "T3", "T4"):
        assert centroid(slots, name) == pytest.approx((1.5, 2.0))
    # the two single pairs take one point-symmetric couple
    (a,), (b,) = ([p for p, n in slots.items() if n == name] for name in ("T0", "T1"))
    assert (a[0] + b[0], a[1] + b[1]) == (3, 4)


@pytest.mark.parametrize("rows,columns,counts", [(2, 2, {"A": 6}), (0, 3, {"A": 2}),
                                                  (3, 3, {"A": 1, "B": 2, "C": 1, "D": 1})])
def test_centroid_slots_bad_input(rows, columns, counts):
    with pytest.raises(ValueError):
        cells.centroid_slots(rows, columns, counts)


def test_mirror_array_units():
    found = summary(cells.mirror_array(bits=3, reference=2, pairs_per_row=2))["gates"]
    units = [gate for gate in found if gate[2] == 30.0]
    # pairs: T0 (with its partner), T1, two of T2, one reference and a filler for the odd
    # names, so 6 pairs in 3 rows; two dummy rows of 2 pairs; an end dummy on all 5 rows
    assert len(units) == 6 * 2 + 2 * 2 * 2 + 5 * 2
    switches = [gate for gate in found if gate[2] == 0.13]
    assert len(switches) == 2 * 3 + 2


@pytest.mark.parametrize("kwargs", [dict(bits=0), dict(bits=9), dict(reference=3),
                                    dict(reference=0), dict(base=1), dict(bits=2.5),
                                    dict(pairs_per_row=0), dict(l=0.135), dict(kit="nokit")])
def test_mirror_array_bad_input(kwargs):
    with pytest.raises((ValueError, UnknownKit)):
        cells.mirror_array(**kwargs)


def test_centroid_slots_odd_grid_leaves_the_centre():
    slots = cells.centroid_slots(3, 3, {"A": 4, "B": 4})
    assert (1, 1) not in slots
    assert centroid(slots, "A") == centroid(slots, "B") == pytest.approx((1.0, 1.0))
    with pytest.raises(ValueError):
        cells.centroid_slots(3, 3, {"A": 4, "B": 6})
