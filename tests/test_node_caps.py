"""The ring-node capacitance bench: its readers, layer areas, run finder and neighbour split."""

import shutil
import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import node_caps  # noqa: E402
from node_caps import NodeCapsError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "node_caps"

# the tiny layout in nm: net A with a transistor below its Metal2 line, B beside A at 0.21 um,
# C at 0.5 um for 4 um, E at 0.8 um behind B
SHAPES = {
    "A": {"Metal2": [(0, 0, 10000, 200)], "Via1": [(9500, 50, 9600, 150)],
          "Metal1": [(9000, -2500, 10200, 200)], "Via2": [(9550, 50, 9650, 150)],
          "Metal3": [(9500, 0, 9800, 3000)], "Cont": [(9200, -900, 9300, -800), (10000, -2400, 10100, -2300)],
          "GatPoly": [(9100, -3000, 9400, -700)], "Activ": [(8000, -2500, 10500, -2000)]},
    "B": {"Metal2": [(0, 410, 10000, 610)]},
    "C": {"Metal2": [(0, -700, 4000, -500)]},
    "E": {"Metal2": [(0, 1000, 10000, 1200)]},
    "VSS": {"Metal2": [(20000, 0, 21000, 200)]},
}

# hand values of net A: (area um2, perimeter um)
LAYERS_A = {"gate poly": (0.15, 1.6), "GatPoly": (0.54, 4.8), "n+ diffusion": (0.55, 3.2),
            "p+ diffusion": (0.0, 0.0), "Metal1": (3.24, 7.8), "Metal2": (2.0, 20.4), "Metal3": (0.9, 6.6)}


def write_layout(path, shapes=SHAPES):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("aquit_lo")
    for layers in shapes.values():
        for layer, boxes in layers.items():
            index = layout.layer(*node_caps.LAYERS[layer])
            for box in boxes:
                cell.shapes(index).insert(db.Box(*box))
    layout.write(str(path))
    return path


@pytest.fixture
def folder(tmp_path):
    for path in CASE.iterdir():
        shutil.copy(path, tmp_path / path.name)
    write_layout(tmp_path / "aquit_lo.gds")
    return tmp_path


@pytest.fixture
def connectivity(folder):
    return node_caps.Connectivity(folder / "aquit_lo.gds")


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
    with pytest.raises(NodeCapsError, match="no Metal2 net"):
        connectivity.net_at((30000, 0, 31000, 200))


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


def test_missing_net(folder):
    with pytest.raises(NodeCapsError, match="no channel track for Z"):
        node_caps.analyse(folder, nodes=("Z",))


@pytest.mark.parametrize("name", ["extracted.spice", "flat.ext", "flat.spice", "aquit_lo.gds", "tracks.json"])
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
    ("flat.spice", "X1 nb nc ne", "X1 nb nb ne"),
    ("flat.spice", "X0 na na nd", "X7 na na nd"),
    ("aquit_lo.gds", None, "not a layout"),
])
def test_garbled_input(folder, name, old, new):
    path = folder / name
    if old is None:
        path.write_text(new)
    else:
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    with pytest.raises(NodeCapsError):
        node_caps.analyse(folder, nodes=("A",))


def test_artifact_flagged():
    extracted = node_caps.read_extracted(CASE / "extracted.spice")
    parts = node_caps.device_parts("A", extracted.devices, {"sg13_lv_nmos": 0.2})
    assert parts.artifact == pytest.approx(parts.junction)
    assert "ad=0.55 um2 on A" in parts.notes[0]
    with pytest.raises(NodeCapsError, match="no device on Z"):
        node_caps.device_parts("Z", extracted.devices, {})


def test_deck_probes_every_device():
    extracted = node_caps.read_extracted(CASE / "extracted.spice")
    text, levels, names = node_caps.device_deck("A", extracted.devices, 0.6)
    assert names == ["X0"]
    assert "vprobe_x0 a a_x0 0" in text
    assert "X0 a_x0 a_x0 d VSS sg13_lv_nmos" in text
    assert levels == {"vdd": 1.2, "vss": 0.0, "en": 1.2, "d": 0.0}


def test_ring_nodes_against_magic(tmp_path):
    """On the block as make extracted leaves it: each ring node's split adds up to Magic's record
    and cap lines."""
    node_caps.collect(tmp_path)
    results, _ = node_caps.analyse(tmp_path)
    extracted = node_caps.read_extracted(tmp_path / "extracted.spice")
    ext = node_caps.read_ext(tmp_path / "flat.ext", node_caps.tech_classes())
    names = node_caps.ext_names(tmp_path / "flat.spice", extracted)
    for result in results:
        [own] = [name for name, net in names.items() if net == result.name.lower()]
        magic = ext.nodes[own].substrate + sum(value for pair, value in ext.caps.items() if own in pair)
        assert sum(result.neighbours.values()) == pytest.approx(magic / 1000, rel=1e-3), result.name
        assert result.wiring == pytest.approx(magic / 1000, rel=1e-3), result.name
