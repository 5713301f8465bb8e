import json
import pathlib

import klayout.db as db
import pytest

from aquit import build, cells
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
    # one node between each starving source and its switch, two stacks a side, at Gat.b
    assert bare == [180] * 4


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


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_summary_matches_case(name):
    expected = json.loads((CASES / f"{name}.summary.json").read_text())
    assert summary(cells.CELLS[name]("ihp-sg13g2")) == expected


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_ports_labelled_on_metal(name):
    canvas = cells.CELLS[name]("ihp-sg13g2")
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


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_wrong_kit_fails(name):
    with pytest.raises(UnknownKit):
        cells.CELLS[name]("nokit")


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
