import klayout.db as db
import pytest

from aquit import cells, lo
from aquit.draw import Canvas
from aquit.tech import load


@pytest.fixture(scope="module")
def block():
    return lo.lo()


def tracks_of(found, spans):
    return {net: range(found[net][0], found[net][0] + found[net][1]) for net in spans}


def test_overlapping_spans_take_different_tracks_in_either_order():
    for spans in ({"A": (0, 5000), "B": (4000, 9000)}, {"B": (0, 5000), "A": (4000, 9000)}):
        found, count = lo.assign_tracks(spans)
        assert found["A"][0] != found["B"][0]
        assert count == 2


def test_spans_apart_share_a_track():
    found, count = lo.assign_tracks({"A": (0, 1000), "B": (5000, 9000)})
    assert found["A"][0] == found["B"][0] == 0
    assert count == 1


def test_spans_closer_than_a_pitch_do_not_share():
    found, _ = lo.assign_tracks({"A": (0, 1000), "B": (1000 + lo.PITCH - 5, 9000)})
    assert found["A"][0] != found["B"][0]


def test_ring_node_keeps_its_neighbouring_tracks_free():
    spans = {"N1": (0, 9000), "A": (1000, 2000), "B": (3000, 4000), "C": (5000, 6000)}
    found, _ = lo.assign_tracks(spans)
    node = found["N1"][0]
    for net in "ABC":
        assert abs(found[net][0] - node) >= 2


def test_supply_takes_its_slots():
    found, count = lo.assign_tracks({"VDD": (0, 9000), "A": (1000, 2000)})
    assert found["VDD"][1] == lo.SUPPLY_SLOTS
    taken = tracks_of(found, ["VDD", "A"])
    assert not set(taken["VDD"]) & set(taken["A"])
    assert count == lo.SUPPLY_SLOTS + 1


def test_router_refuses_a_net_with_no_rail():
    placed = lo.Placed(cells.lo_inv(), {"IN": "N1", "NONE": "X"})
    with pytest.raises(ValueError, match="no Metal2 rail"):
        lo.Router(load()).choose_drops(placed)


def test_router_refuses_when_a_cell_has_no_room():
    canvas = Canvas(load(), "narrow")
    canvas.box("Metal2", 0, 0, 1000, 290)
    canvas.rails = {"A": [(0, 0, 1000, 290)], "B": [(0, 500, 1000, 790)]}
    placed = lo.Placed(canvas, {"A": "A", "B": "B"}, extend=False)
    with pytest.raises(ValueError, match="no room"):
        lo.Router(load()).choose_drops(placed)


def test_ports_are_labelled_once_on_a_channel_track(block):
    assert sorted(block.ports) == sorted(lo.PORTS)
    for net, shapes in block.ports.items():
        assert len(shapes) == 1
        layer, box = shapes[0]
        x1, y1, x2, y2 = block.rails[net][0]
        assert layer == "Metal2" and x1 <= box[0] and box[2] <= x2 and y1 <= box[1] and box[3] <= y2


def test_drops_keep_their_pitch(block):
    drops = block.drops
    xs = sorted((x, net) for net, x in drops)
    for (x1, net1), (x2, net2) in zip(xs, xs[1:]):
        clearance = lo.QUIET if lo.QUIET_NETS & {net1, net2} else lo.PITCH
        assert x2 - x1 >= clearance, (net1, net2)


def test_no_pin_shapes_of_the_cells_reach_the_block(block):
    for layer in ("Metal1.pin", "Metal3.pin"):
        assert block.region(layer).is_empty()
    labels = [shape.text_string for shape in
              block.cell.shapes(block.layout.layer(*block.tech.layer("Metal2.pin"))).each()
              if shape.is_text()]
    assert sorted(labels) == sorted(lo.PORTS)


def test_channel_lies_between_the_dac_and_the_row(block):
    tracks = db.Region()
    for net in block.rails:
        tracks.insert(db.Box(*block.rails[net][0]))
    nwell = block.region("NWell")
    assert (tracks & nwell).is_empty()
    assert (tracks & block.region("Activ")).is_empty()
