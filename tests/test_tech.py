import json
import os
import pathlib

import pytest

from aquit import tech

KIT_RULES = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
             / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json")


# in the layout rules but not valued in the kit's DRC deck
DOCUMENT_ONLY = {"Mn.c1"}


def test_rules_agree_with_kit_deck():
    # the kit's DRC deck keys its rule values as Cnt_a for the document's Cnt.a
    deck = json.loads(KIT_RULES.read_text())["drc_rules"]
    checked = 0
    for name, value in tech.RULES.items():
        key = name.replace(".", "_")
        if name == "grid" or name in DOCUMENT_ONLY:
            assert name == "grid" or key not in deck
            continue
        assert key in deck, f"{name} is not a rule of the kit's deck"
        assert deck[key] == pytest.approx(value), name
        checked += 1
    assert checked >= 50


def test_rule_lookup_in_nm():
    sg13 = tech.load()
    assert sg13.rule("Cnt.a") == 0.16
    assert sg13.nm("Cnt.a") == 160
    assert sg13.nm("M1.b") == 180
    assert sg13.nm("pSD.i") == 300
    assert sg13.grid_nm == 5


def test_unknown_rule_and_layer_fail():
    sg13 = tech.load()
    with pytest.raises(KeyError):
        sg13.rule("Cnt.zz")
    with pytest.raises(KeyError):
        sg13.layer("Metal9")


def test_wrong_kit_fails():
    with pytest.raises(tech.UnknownKit):
        tech.load("nokit")


@pytest.mark.parametrize("value", ["0.16", None, True, [0.1]])
def test_garbled_length_fails(value):
    with pytest.raises(TypeError):
        tech.load().to_nm(value)


def test_grid_snapping():
    sg13 = tech.load()
    assert sg13.snap_up(1001) == 1005
    assert sg13.snap_down(1004) == 1000
    assert sg13.on_grid(1005) and not sg13.on_grid(1003)
