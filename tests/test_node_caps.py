"""The core-node capacitance bench."""

import dataclasses
import json
import shutil
import sys
import types

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import node_caps  # noqa: E402
from node_caps import NodeCapsError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "node_caps"

# the tiny layout in nm: net A with a transistor below its Metal2 line, B beside A at 0.21 um and
# on out of the core to its track, C at 0.5 um for 4 um, E at 0.8 um behind B
SHAPES = {
    "A": {"Metal2": [(0, 0, 10000, 200)], "Via1": [(9500, 50, 9600, 150)],
          "Metal1": [(9000, -2500, 10200, 200)], "Via2": [(9550, 50, 9650, 150)],
          "Metal3": [(9500, 0, 9800, 3000)], "Cont": [(9200, -900, 9300, -800), (10000, -2400, 10100, -2300)],
          "GatPoly": [(9100, -3000, 9400, -700)], "Activ": [(8000, -2500, 10500, -2000)]},
    "B": {"Metal2": [(0, 410, 12000, 610)]},
    "C": {"Metal2": [(0, -700, 4000, -500)]},
    "E": {"Metal2": [(0, 1000, 10000, 1200)]},
    "VSS": {"Metal2": [(20000, 0, 21000, 200)]},
}

# hand values of net A: (area um2, perimeter um)
LAYERS_A = {"gate poly": (0.15, 1.6), "GatPoly": (0.54, 4.8), "n+ diffusion": (0.55, 3.2),
            "p+ diffusion": (0.0, 0.0), "Metal1": (3.24, 7.8), "Metal2": (2.0, 20.4), "Metal3": (0.9, 6.6)}


def write_layout(path, shapes=SHAPES, name="aquit_lo"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layers in shapes.values():
        for layer, boxes in layers.items():
            index = layout.layer(*node_caps.LAYERS[layer])
            for box in boxes:
                cell.shapes(index).insert(db.Box(*box))
    layout.write(str(path))
    return path


def edit(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new))


def edit_json(path, change):
    found = json.loads(path.read_text())
    change(found)
    path.write_text(json.dumps(found))


@pytest.fixture
def folder(tmp_path):
    for path in CASE.iterdir():
        shutil.copy(path, tmp_path / path.name)
    write_layout(tmp_path / "aquit_lo.gds")
    return tmp_path


@pytest.fixture
def connectivity(folder):
    return node_caps.Connectivity(folder / "aquit_lo.gds")


# layout

def test_layer_areas(connectivity):
    net = connectivity.net_at(SHAPES["A"]["Metal2"][0])
    found = connectivity.net_layers(net)
    assert set(found) == set(LAYERS_A)
    for layer, (area, perimeter) in LAYERS_A.items():
        assert node_caps.um2(found[layer]) == pytest.approx(area, abs=1e-6), layer
        assert node_caps.um(found[layer].perimeter()) == pytest.approx(perimeter, abs=1e-6), layer


def test_nets_kept_apart(connectivity):
    nets = {name: connectivity.net_at(layers["Metal2"][0]).cluster_id for name, layers in SHAPES.items()}
    assert len(set(nets.values())) == len(nets)
    assert connectivity.net_at(SHAPES["A"]["Metal3"][0], "Metal3").cluster_id == nets["A"]
    with pytest.raises(NodeCapsError, match="no Metal2 net"):
        connectivity.net_at((30000, 0, 31000, 200))
    with pytest.raises(NodeCapsError, match="no Metal3 net"):
        connectivity.net_at(SHAPES["B"]["Metal2"][0], "Metal3")


def test_parallel_runs(connectivity):
    metal2 = {name: connectivity.shapes(connectivity.net_at(layers["Metal2"][0]), "Metal2")
              for name, layers in SHAPES.items()}
    [(length, spacing, mine, theirs)] = node_caps.parallel_runs(metal2["A"], metal2["B"])
    assert (length, spacing) == (10000, 210)
    assert (mine.y, theirs.y) == (200, 410)
    [(length, spacing, *_)] = node_caps.parallel_runs(metal2["A"], metal2["C"])
    assert (length, spacing) == (4000, 500)

    # E faces A across B: found without shielding, dropped with B between
    [(length, spacing, *_)] = node_caps.parallel_runs(metal2["A"], metal2["E"])
    assert (length, spacing) == (10000, 800)
    assert node_caps.parallel_runs(metal2["A"], metal2["E"], between=metal2["B"]) == []
    assert node_caps.parallel_runs(metal2["A"], metal2["E"], distance=700) == []
    assert node_caps.parallel_runs(metal2["A"], metal2["VSS"]) == []


@pytest.mark.xfail(strict=True, reason="a run that a third net shields only in part is dropped whole, "
                                       "so the sidewall sums under-count partly shielded neighbours")
def test_partly_shielded_run(tmp_path):
    path = write_layout(tmp_path / "half.gds", {"A": {"Metal2": [(0, 0, 10000, 200)]},
                                                 "B": {"Metal2": [(0, 410, 5000, 610)]},
                                                 "E": {"Metal2": [(0, 1000, 10000, 1200)]}})
    connectivity = node_caps.Connectivity(path)
    metal2 = {name: connectivity.shapes(connectivity.net_at(box), "Metal2")
              for name, box in (("A", (0, 0, 10000, 200)), ("B", (0, 410, 5000, 610)),
                                ("E", (0, 1000, 10000, 1200)))}
    runs = node_caps.parallel_runs(metal2["A"], metal2["E"], between=metal2["B"])
    assert sum(run[0] for run in runs) == 5000


@pytest.mark.parametrize("space, counted", [(210, True), (214, True), (215, False), (220, False)])
def test_least_space_limit(tmp_path, space, counted):
    path = write_layout(tmp_path / "space.gds", {"A": {"Metal2": [(0, 0, 10000, 200)]},
                                                  "B": {"Metal2": [(0, 200 + space, 10000, 400 + space)]}})
    connectivity = node_caps.Connectivity(path)
    shapes = connectivity.net_layers(connectivity.net_at((0, 0, 10000, 200)))
    found = node_caps.least_space_runs(connectivity, shapes, "Metal2")
    assert sum(run[0] for run in found) == (10000 if counted else 0)


def test_substrate_of_a_lone_line(tmp_path):
    path = write_layout(tmp_path / "line.gds", {"A": {"Metal2": [(0, 0, 10000, 200)]},
                                                 "W": {"NWell": [(5000, -1000, 12000, 1000)]}})
    connectivity = node_caps.Connectivity(path)
    shapes = connectivity.net_layers(connectivity.net_at((0, 0, 10000, 200)))
    coefficients = node_caps.read_coefficients()
    found = node_caps.to_substrate(connectivity, shapes, coefficients)["Metal2"]
    area, perimeter = coefficients.area["allm2"], coefficients.perimeter["allm2"]
    assert found["substrate"] == pytest.approx((1.0, 10.2, 1.0 * area + 10.2 * perimeter))
    assert found["n-well"] == pytest.approx((1.0, 10.2, 1.0 * area + 10.2 * perimeter))


# the tiny case end to end

def test_tiny_case(folder):
    [result], _ = node_caps.analyse(folder, nodes=("A",))

    # the split adds up to the node's Cw and to Magic's own record and cap lines
    magic = (1000 + 2276.7 + 300 + 50 + 10) / 1000
    assert sum(result.neighbours.values()) == pytest.approx(result.wiring, rel=1e-3)
    assert result.wiring == pytest.approx(magic, rel=1e-3)
    assert result.neighbours["VSS and substrate"] == pytest.approx(1.0)
    assert result.neighbours["rest"] == pytest.approx(magic - 1.0, rel=1e-3)

    for layer, (area, perimeter) in LAYERS_A.items():
        assert result.layers[layer] == pytest.approx((area, perimeter), abs=1e-6)

    # neighbours: VSS, then the three largest; B's run at the least space by Magic's rule
    assert list(result.explained) == ["vss", "b", "c", "e"]
    value, offset = node_caps.read_coefficients().sidewall["allm2"]
    assert result.explained["b"]["runs_ff"] == pytest.approx(value / (0.21 + offset) * 10 / 1000)
    assert result.explained["e"]["runs_ff"] == 0.0
    assert result.least_m2 == pytest.approx(10.0)
    ratio = 140.67 / 227.67
    assert result.rescaled == pytest.approx(magic - 10 * 0.22767 * (1 - ratio), rel=1e-3)

    # X0: gate on A with its drain on A, so one overlap; the drain's junction, its gate edge apart
    junction = 0.95 * 0.55 + 0.025279 * 2.7 + 0.030 * 0.5
    assert result.devices.gate == pytest.approx(0.36 * 0.5)
    assert result.devices.junction == pytest.approx(junction, rel=1e-3)
    assert result.devices.artifact == 0.0
    assert result.drawn_junction == pytest.approx(junction, rel=1e-3)


def test_node_that_leaves(folder):
    [result], _ = node_caps.analyse(folder, nodes=("B",))
    assert result.wiring == pytest.approx((2276.7 + 1000) / 1000, rel=1e-3)
    assert result.by_net == pytest.approx({"a": 2.2767, "e": 1.0})


def test_neighbours_in_either_order(folder):
    lines = (folder / "extracted.spice").read_text().splitlines()
    wiring = [line for line in lines if line.startswith("Cw")]
    others = [line for line in lines if not line.startswith("Cw")]
    [first], _ = node_caps.analyse(folder, nodes=("A",))
    (folder / "extracted.spice").write_text("\n".join(others[:-1] + wiring[::-1] + others[-1:]) + "\n")
    [second], _ = node_caps.analyse(folder, nodes=("A",))
    assert list(first.explained) == list(second.explained)
    assert first.neighbours == pytest.approx(second.neighbours)


def test_largest_in_either_order():
    assert node_caps.largest({"vdd": 6.2, "n3": 3.1}, 1) == node_caps.largest({"n3": 3.1, "vdd": 6.2}, 1)
    assert node_caps.largest({"n3": 3.1, "vdd": 6.2}, 1) == [("vdd", 6.2)]
    assert node_caps.largest({"b": 1.0, "a": 1.0}, 1) == node_caps.largest({"a": 1.0, "b": 1.0}, 1) == [("a", 1.0)]


def test_split_sums_to_node():
    extracted = node_caps.read_extracted(CASE / "extracted.spice")
    by_net, groups = node_caps.neighbour_split("A", extracted.wiring)
    assert sum(groups.values()) == pytest.approx(sum(by_net.values()), rel=1e-3)
    assert by_net == pytest.approx({"vss": 1.0, "b": 2.2767, "c": 0.3, "e": 0.05, "d": 0.01})
    with pytest.raises(NodeCapsError, match="no Cw on Z"):
        node_caps.neighbour_split("Z", extracted.wiring)


def test_groups_of_the_core():
    assert node_caps.group_of("xout_ab") == "splitter nodes"
    assert node_caps.group_of("lob") == "LO, LOB"
    assert node_caps.group_of("a1") == "ring nodes"
    assert node_caps.group_of("net_229_32_234_145") == "rest"


# limits of the checks

@pytest.mark.parametrize("value, passes", [("300.25", True), ("300.35", False)])
def test_cw_against_magic_limit(folder, value, passes):
    edit(folder / "flat.ext", 'cap "nc" "na" 300', f'cap "nc" "na" {value}')
    if passes:
        node_caps.analyse(folder, nodes=("A",))
    else:
        with pytest.raises(NodeCapsError, match="Cw a c"):
            node_caps.analyse(folder, nodes=("A",))


@pytest.mark.parametrize("area, passes", [("80070", True), ("80090", False), ("79910", False)])
def test_metal_area_limit(folder, area, passes):
    edit(folder / "flat.ext", "129600 1560 80000 4080", f"129600 1560 {area} 4080")
    if passes:
        node_caps.analyse(folder, nodes=("A",))
    else:
        with pytest.raises(NodeCapsError, match="Metal2 area"):
            node_caps.analyse(folder, nodes=("A",))


# the core's checks

def test_missing_net(folder):
    with pytest.raises(NodeCapsError, match="Z is no net of aquit_lo's schematic"):
        node_caps.analyse(folder, nodes=("Z",))
    with pytest.raises(NodeCapsError, match="no mark in the core for E"):
        node_caps.analyse(folder, nodes=("E",))


def shrink(places):
    places["box"][2] = 10000


@pytest.mark.parametrize("name, change, message", [
    ("core.json", lambda p: p["marks"].pop("A"), "no mark in the core for A"),
    ("core.json", lambda p: p["marks"]["A"].append(["Metal2", [0, 410, 10000, 610]]),
     "not the layout net at its Metal2 mark"),
    ("core.json", lambda p: p["marks"]["A"].append(["Metal2", [30000, 0, 31000, 200]]), "no Metal2 net"),
    ("tracks.json", lambda t: t.__setitem__("A", [[0, 0, 10000, 200]]), "A has a channel track"),
    ("core.json", shrink, "A reaches outside the core"),
    ("core.json", lambda p: p.__setitem__("leaving", ["A", "B"]), "no channel track for A, which leaves"),
    ("core.json", lambda p: p.__setitem__("leaving", ["B", "C"]), "the nets that leave the core are b, not"),
    ("core.json", lambda p: p.__setitem__("leaving", []), "the nets that leave the core are b, not"),
    ("tracks.json", lambda t: t.__setitem__("C", [[20000, 0, 21000, 200]]), "the track of C is not"),
])
def test_core_check_fails(folder, name, change, message):
    edit_json(folder / name, change)
    with pytest.raises(NodeCapsError, match=message):
        node_caps.analyse(folder, nodes=("A",))


def test_leaving_node_needs_its_track(folder):
    edit_json(folder / "tracks.json", lambda t: t.pop("B"))
    node_caps.analyse(folder, nodes=("A",))
    with pytest.raises(NodeCapsError, match="no channel track for B"):
        node_caps.analyse(folder, nodes=("B",))


def test_track_without_ext_node(folder):
    text = (folder / "flat.ext").read_text()
    (folder / "flat.ext").write_text("".join(line for line in text.splitlines(True)
                                             if not line.startswith("substrate")))
    with pytest.raises(NodeCapsError, match="no .ext node named vss"):
        node_caps.analyse(folder, nodes=("A",))


def test_schematic_nets():
    text = """.subckt aquit_lo IN OUT VSS
XOUT IN OUT VSS aquit_lo_out
XM1 MID IN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt aquit_lo_out IN LO VSS
XMN A IN VSS VSS sg13_lv_nmos w=1u l=0.13u
XI A LO VSS aquit_lo_inv
.ends
.subckt aquit_lo_inv IN OUT VSS
XMN OUT IN
+ VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
"""
    assert node_caps.schematic_nets(text) == {"in", "out", "vss", "mid", "xout_a"}
    looped = text.replace("XMN OUT IN", "XL OUT IN VSS aquit_lo_out\nXMN OUT IN")
    assert "xout_xi_xl_a" not in node_caps.schematic_nets(looped)
    with pytest.raises(NodeCapsError, match="no aquit_lo"):
        node_caps.schematic_nets(text.replace(".subckt aquit_lo IN", ".subckt other IN"))


def test_places_in_either_order():
    core = {"box": (0, 0, 100, 100), "areas": [("left", (0, 0, 40, 100)), ("right", (60, 0, 100, 100))],
            "cells": {"far": (200, 0, 300, 100), "core": (0, 0, 100, 100)}}
    tracks = {"X": [[0, -50, 300, -40]]}
    places = node_caps.Places(tracks, core)
    assert places.cell_of(10, 10) == "left"
    assert places.cell_of(55, 10) == "the core beside right"
    assert places.cell_of(45, 10) == "the core beside left"
    assert places.cell_of(250, 10) == "far"
    assert places.cell_of(500, 10) is None

    # at equal distance the name decides, whatever the order of the areas
    assert places.cell_of(50, 10) == "the core beside left"
    core["areas"] = core["areas"][::-1]
    assert node_caps.Places(tracks, core).cell_of(50, 10) == "the core beside left"

    region = db.Region(db.Box(10, -60, 20, 10))
    assert places.describe("Metal3", "N", region, db.Point(15, 0)) == "N Metal3 drop"
    assert places.describe("Metal2", "N", region, db.Point(15, -45)) == "N channel track"
    assert places.describe("Metal1", "N", region, db.Point(15, 5)) == "N Metal1 in left"


# devices

@pytest.mark.parametrize("hand, simulated, within", [(2.0, 1.0, True), (2.01, 1.0, False), (1.0, 2.0, True),
                                                     (1.0, 2.01, False), (0.0, 1.0, False), (1.0, 0.0, False),
                                                     (1.0, float("nan"), False)])
def test_agreement_limit(hand, simulated, within):
    ratio, found = node_caps.agreement(hand, simulated)
    assert found is within
    if within:
        assert ratio == pytest.approx(hand / simulated)


def test_float_tie_read(folder):
    edit(folder / "extracted.spice", "Cw5 b e 1e-15", "Cw5 b e 1e-15\nRfloat0 b 0 1e15")
    node_caps.analyse(folder, nodes=("A",))
    edit(folder / "extracted.spice", "Rfloat0 b 0 1e15", "Rfloat0 b 0 0.99e12")
    with pytest.raises(NodeCapsError, match="cannot read 'Rfloat0"):
        node_caps.analyse(folder, nodes=("A",))


def test_artifact_flagged():
    extracted = node_caps.read_extracted(CASE / "extracted.spice")
    parts = node_caps.device_parts("A", extracted.devices, {"sg13_lv_nmos": 0.2})
    assert parts.artifact == pytest.approx(parts.junction)
    assert "ad=0.55 um2 on A" in parts.notes[0]
    assert node_caps.device_parts("A", extracted.devices, {"sg13_lv_nmos": 0.55}).artifact == 0.0
    assert node_caps.device_parts("A", extracted.devices, {"sg13_lv_nmos": 0.5499}).artifact > 0.0
    with pytest.raises(NodeCapsError, match="no device on Z"):
        node_caps.device_parts("Z", extracted.devices, {})


def test_deck_probes_every_device():
    extracted = node_caps.read_extracted(CASE / "extracted.spice")
    text, levels, names = node_caps.device_deck("A", extracted.devices, 0.6)
    assert names == ["X0"]
    assert "vprobe_x0 a a_x0 0" in text
    assert "X0 a_x0 a_x0 d VSS sg13_lv_nmos" in text
    assert levels == {"vdd": 1.2, "vss": 0.0, "en": 1.2, "d": 0.0}


def test_simulated_tiny(tmp_path):
    extracted = node_caps.read_extracted(CASE / "extracted.spice")
    found = node_caps.simulated_capacitance("A", extracted.devices, tmp_path)
    assert len(found["values"]) == len(node_caps.SIM_POINTS)
    assert min(found["values"]) > 0
    assert found["mean"] == pytest.approx(found["by_device"]["X0"], rel=1e-3)

    broken = [dataclasses.replace(device, line=device.line.replace("sg13_lv_nmos", "sg13_lv_nmox"))
              for device in extracted.devices]
    with pytest.raises(node_caps.DeckError):
        node_caps.simulated_capacitance("A", broken, tmp_path / "broken")


def gate_devices():
    """The splitter's pass gate and I3, as the extraction gives them."""
    def device(name, d, g, s, b, model):
        return node_caps.Device(name, d, g, s, b, model, {"w": "1u", "l": "0.13u"},
                                f"{name} {d} {g} {s} {b} {model} w=1u l=0.13u")
    return [device("X89", "xout_ab", "vss", "xout_a", "vdd", "sg13_lv_pmos"),
            device("X384", "xout_ab", "vdd", "xout_a", "vss", "sg13_lv_nmos"),
            device("X74", "lo", "xout_ab", "vdd", "vdd", "sg13_lv_pmos"),
            device("X318", "lo", "xout_ab", "vss", "vss", "sg13_lv_nmos")]


def test_levels_in_either_order():
    devices = gate_devices()
    first = node_caps.bias_levels("XOUT_AB", devices)
    assert first == node_caps.bias_levels("XOUT_AB", devices[::-1])
    assert first == {"vdd": 1.2, "vss": 0.0, "en": 1.2, "xout_a": 0.0, "lo": 1.2}
    assert node_caps.bias_levels("XOUT_A", devices) == node_caps.bias_levels("XOUT_A", devices[::-1])
    assert node_caps.bias_levels("XOUT_A", devices)["xout_ab"] == 0.0


# inputs

@pytest.mark.parametrize("name", ["extracted.spice", "flat.ext", "flat.spice", "aquit_lo.gds", "tracks.json",
                                  "core.json", "schematic.spice"])
def test_missing_input(folder, name):
    (folder / name).unlink()
    with pytest.raises(NodeCapsError, match="missing"):
        node_caps.analyse(folder, nodes=("A",))


@pytest.mark.parametrize("name, old, new", [
    ("extracted.spice", "Cw2 a c 3e-16", "Cw2 a c 3e-1x6"),
    ("extracted.spice", "Cw2 a c 3e-16", "Cw2 a c"),
    ("extracted.spice", "X0 a a d VSS", "X0 a a d"),
    ("extracted.spice", ".subckt aquit_lo A VSS", "* no subcircuit"),
    ("flat.ext", "36000 1320 0 0", "36000 1320"),
    ("flat.ext", 'cap "nc" "na" 300', 'cap "nc" "na"'),
    ("flat.ext", "scale 1000 1 0.5", "scale 1000 1 zero"),
    ("flat.ext", 'cap "nc" "na" 300', 'cap "nc" "na" 200'),
    ("flat.ext", "resistclasses 3000000 67000 110", "resistclasses 3000000 67000 111"),
    ("flat.ext", 'substrate "label1x" 0 0 4020 20 m2', 'substrate "label1x" 0 0 4020 m2'),
    ("flat.spice", "X1 nb nc ne", "X1 nb nb ne"),
    ("flat.spice", "X0 na na nd", "X7 na na nd"),
    ("extracted.spice", "Cw5 b e 1e-15", "Cw5 b e 1e-15\nR1 b e 1k"),
    ("extracted.spice", "Cw5 b e 1e-15", "Cw5 b e 1e-15\nRfloat0 b 0"),
    ("extracted.spice", "Cw5 b e 1e-15", "Cw5 b e 1e-15\nL1 b e 1n"),
    ("flat.ext", 'cap "nb" "ne" 1000', 'cap "nb" "ne" 1000\nmerge "na" "nb"'),
    ("aquit_lo.gds", None, "not a layout"),
    ("schematic.spice", ".subckt aquit_lo A VSS", ".subckt aquit_lo_x A VSS"),
    ("schematic.spice", None, "\x00\xff"),
    ("tracks.json", None, "{not json"),
    ("core.json", None, "{not json"),
    ("tracks.json", '"B": [[10600, 410, 12000, 610]]', '"B": [[10600, 410, 12000]]'),
    ("tracks.json", '"B": [[10600, 410, 12000, 610]]', '"B": []'),
    ("tracks.json", None, "{}"),
    ("tracks.json", None, "[1, 2]"),
    ("core.json", '["Metal2", [0, -700, 4000, -500]]', '["Metal9", [0, -700, 4000, -500]]'),
    ("core.json", '"A": [["Metal2", [0, 0, 10000, 200]], ["Metal3", [9500, 0, 9800, 3000]]]', '"A": []'),
    ("core.json", '"box": [-1000, -3500, 10500, 3500]', '"box": [-1000, -3500, 10500]'),
    ("core.json", '"box": [-1000, -3500, 10500, 3500]', '"box": [10500, -3500, -1000, 3500]'),
    ("core.json", '"box": [-1000, -3500, 10500, 3500]', '"box": [-1000, -3500, 10500, 3.5e3]'),
    ("core.json", '"leaving": ["B"],', ""),
    ("core.json", '["Metal2", [0, -700, 4000, -500]]', '["Metal2"]'),
    ("core.json", '["left half", [-1000, -3500, 5000, 3500]]', '["left half"]'),
])
def test_garbled_input(folder, name, old, new):
    path = folder / name
    if old is None:
        path.write_bytes(new.encode("latin-1"))
    else:
        edit(path, old, new)
    with pytest.raises(NodeCapsError):
        node_caps.analyse(folder, nodes=("A",))


def test_differing_layers(tmp_path):
    canvas_layout = db.Layout()
    canvas_layout.dbu = 0.001
    cell = canvas_layout.create_cell("aquit_lo")
    cell.shapes(canvas_layout.layer(*node_caps.LAYERS["Metal2"])).insert(db.Box(0, 0, 1000, 200))
    canvas = types.SimpleNamespace(name="aquit_lo", layout=canvas_layout, cell=cell)
    path = tmp_path / "same.gds"
    canvas_layout.write(str(path))
    assert node_caps.differing_layers(canvas, path) == []

    cell.shapes(canvas_layout.layer(*node_caps.LAYERS["Metal3"])).insert(db.Box(0, 0, 200, 200))
    assert node_caps.differing_layers(canvas, path) == [tuple(node_caps.LAYERS["Metal3"])]
    cell.shapes(canvas_layout.layer(*node_caps.LAYERS["Metal2"])).insert(db.Box(0, 0, 1000, 205))
    assert tuple(node_caps.LAYERS["Metal2"]) in node_caps.differing_layers(canvas, path)

    canvas.name = "other"
    with pytest.raises(NodeCapsError, match="no cell other"):
        node_caps.differing_layers(canvas, path)
    path.write_text("not a layout")
    with pytest.raises(NodeCapsError, match="cannot read layout"):
        node_caps.differing_layers(canvas, path)


# the block as make extracted leaves it

def test_core_nodes_against_magic(tmp_path):
    """Each node's split adds up to Magic's record and cap lines, and every check of the bench
    holds on the block."""
    for source in node_caps.SOURCES.values():
        if not (ROOT / source).is_file():
            pytest.fail(f"{source} is missing; run make layout and make extracted first")
    node_caps.collect(tmp_path)
    results, _ = node_caps.analyse(tmp_path)
    assert [result.name for result in results] == list(node_caps.NODES)
    extracted = node_caps.read_extracted(tmp_path / "extracted.spice")
    ext = node_caps.read_ext(tmp_path / "flat.ext", node_caps.tech_classes())
    names = node_caps.ext_names(tmp_path / "flat.spice", extracted)
    for result in results:
        [own] = [name for name, net in names.items() if net == result.name.lower()]
        magic = ext.nodes[own].substrate + sum(value for pair, value in ext.caps.items() if own in pair)
        assert sum(result.neighbours.values()) == pytest.approx(magic / 1000, rel=1e-3), result.name
        assert result.wiring == pytest.approx(magic / 1000, rel=1e-3), result.name
