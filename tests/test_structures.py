import json

import klayout.db as db
import pytest

from aquit import structures
from conftest import ROOT

CASE = json.loads((ROOT / "tests" / "cases" / "coupled_m2.json").read_text())

# 2D field solve of the kit's layer stack, design review R6-2
FIELD_SOLVE = 131.0


def test_drawn_pair():
    canvas = structures.coupled_lines()
    lines = sorted((polygon.bbox() for polygon in canvas.region("Metal2").each()), key=lambda box: box.bottom)
    assert len(lines) == 2
    assert [(box.width(), box.height()) for box in lines] == [(10000, 200)] * 2
    assert lines[1].bottom - lines[0].top == 210
    assert lines[0].left == lines[1].left

    # one label on each line, on Metal2.pin
    texts = canvas.cell.shapes(canvas.layout.layer(10, 2))
    labels = {shape.text.string: shape.text.trans.disp for shape in texts.each() if shape.is_text()}
    assert sorted(labels) == ["A", "B"]
    for line, net in zip(lines, "AB"):
        assert line.contains(db.Point(labels[net].x, labels[net].y))


def test_space_below_rule_refused():
    with pytest.raises(ValueError, match="Mn.b"):
        structures.coupled_lines(space=0.2)


def test_case_dimensions():
    assert (CASE["length_um"], CASE["width_um"], CASE["space_um"]) == (10.0, 0.2, 0.21)


def test_hand_value():
    hand = structures.coupled_hand_values(0.2, 0.21)
    assert hand.coupling == pytest.approx(CASE["hand_af_per_um"], rel=0.01)
    assert hand.substrate == pytest.approx(CASE["hand_substrate_af_per_um"], rel=0.01)

    # within 25 % of the field solve, so twice or half of it fails, and so does Magic's figure
    assert FIELD_SOLVE / 1.25 < hand.coupling < FIELD_SOLVE * 1.25
    assert not FIELD_SOLVE / 1.25 < CASE["magic_af_per_um"] < FIELD_SOLVE * 1.25


STACK = structures.LAYER_STACK.read_text()


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text.replace("CONDUCTOR Metal2 ", "CONDUCTOR MetalTwo "),
    lambda text: text.replace("THICKNESS=0.490  WMIN=0.2 SMIN=0.21 RPSQ=0.088 }\nDIELECTRIC ox1",
                              "WMIN=0.2 SMIN=0.21 RPSQ=0.088 }\nDIELECTRIC ox1"),
    lambda text: text.replace("ER=4.1 }\nCONDUCTOR Metal2", "ER=four }\nCONDUCTOR Metal2"),
    lambda text: text.replace("ER=4.1 }\nCONDUCTOR Metal2", "ER=0 }\nCONDUCTOR Metal2"),
    lambda text: text.replace("DIELECTRIC ox1", "DIELECTRIC ox1 {THICKNESS=0.1 ER=4.1 } stray\nDIELECTRIC ox1"),
    lambda text: text.replace("{THICKNESS=0.920", "THICKNESS=0.920"),
    lambda text: text[:len(text) // 2],
], ids=["empty", "no Metal2", "no thickness", "word permittivity", "zero permittivity", "stray word",
        "no brace", "cut short"])
def test_garbled_layer_stack_raises(tmp_path, edit):
    path = tmp_path / "stack.itf"
    garbled = edit(STACK)
    assert garbled != STACK
    path.write_text(garbled)
    with pytest.raises(structures.LayerStackError):
        structures.coupled_hand_values(0.2, 0.21, path=path)


def test_missing_layer_stack_raises(tmp_path):
    with pytest.raises(structures.LayerStackError):
        structures.coupled_hand_values(0.2, 0.21, path=tmp_path / "missing.itf")


def test_magic_reproduces_case(tmp_path):
    magic = structures.magic_values(structures.coupled_lines(), tmp_path)
    assert magic.coupling == pytest.approx(CASE["magic_af_per_um"], rel=0.02)
    assert magic.substrate == pytest.approx(CASE["magic_substrate_af_per_um"], rel=0.02)
