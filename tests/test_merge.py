import pytest

from aquit.merge import MergeError, lumped_areas, main, merge

UNIT = "sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=30u pre_layout=0"


def netlist(*body):
    return "\n".join([".subckt dac VDD VG OUT", *body, "Cw0 VG OUT 1.5e-15", ".ends dac"]) + "\n"


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def multiplier(words):
    found = [word for word in words if word.startswith("m=")]
    return int(found[0][2:]) if found else 1


def test_parallel_units_merge_in_groups_of_eight():
    body = [f"X{index} VDD VG OUT VDD {UNIT}" for index in range(19)]
    text, devices, written = merge(netlist(*body))
    counts = sorted(multiplier(words) for words in instances(text))
    assert counts == [3, 8, 8]
    assert (devices, written) == (19, 3)
    assert "Cw0 VG OUT 1.5e-15" in text


def test_drain_and_source_either_way_round_are_one_group():
    drain_big = UNIT.replace("ad=0.19p", "ad=0.34p")
    source_big = UNIT.replace("as=0.19p", "as=0.34p")
    text, _, written = merge(netlist(f"X0 OUT VG VDD VDD {drain_big}",
                                     f"X1 VDD VG OUT VDD {source_big}"))
    assert written == 1
    words, = instances(text)
    assert multiplier(words) == 2
    # the larger area stays on OUT whichever way the device was written
    nets = words[1:5]
    area_on_out = "ad=0.34p" if nets[0] == "OUT" else "as=0.34p"
    assert area_on_out in words


def test_different_sizes_and_nets_stay_apart():
    text, _, written = merge(netlist(f"X0 VDD VG OUT VDD {UNIT}",
                                     f"X1 VDD VG OUT VDD {UNIT.replace('w=1u', 'w=2u')}",
                                     f"X2 VDD VDD OUT VDD {UNIT}"))
    assert written == 3
    assert all(multiplier(words) == 1 for words in instances(text))


def test_device_on_one_net_is_dropped_but_not_one_with_another_bulk():
    text, devices, written = merge(netlist(f"X0 VDD VDD VDD VDD {UNIT}",
                                           f"X1 OUT OUT OUT VDD {UNIT}"))
    assert (devices, written) == (2, 1)
    assert instances(text)[0][1:5] == ["OUT", "OUT", "OUT", "VDD"]


def test_continuation_lines_are_read():
    text, devices, _ = merge(netlist("X0 VDD VG OUT VDD sg13_lv_pmos", "+ w=1u l=30u"))
    assert devices == 1
    assert sorted(instances(text)[0][-2:]) == ["l=30u", "w=1u"]


@pytest.mark.parametrize("text", [
    "",
    ".subckt dac A B\nR1 A B 1k\n.ends\n",
    ".subckt dac A B\nX0 A B A A sg13_lv_nmos w=1u l=1u\n",
    "X0 A B A A sg13_lv_nmos w=1u l=1u\n",
    ".subckt dac A B\nX0 A B A sg13_lv_nmos w=1u l=1u\n.ends\n",
    ".subckt dac A B\nX0 A B A A sg13_lv_nmos w=1u m=2\n.ends\n",
    ".subckt dac A B\nX0 A B A A sg13_lv_nmos w=1u junk\n.ends\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(MergeError):
        merge(text)


def test_command_fails_on_a_missing_file(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_lumped_source_area_is_reported_on_either_side():
    for big in ("ad=3.48p", "as=3.48p"):
        small = "as=0.114p" if big.startswith("ad") else "ad=0.114p"
        text = netlist(f"X206 N1 N1 N1 VDD sg13_lv_pmos {small} {big} w=0.6u l=0.13u",
                       f"X207 OUT VDD N1 VDD sg13_lv_pmos ad=0.114p as=3.48p w=0.6u l=0.13u",
                       f"X208 N2 VSS N2 VSS sg13_lv_nmos ad=0.114p as=0.2p w=0.6u l=0.13u")
        assert [(name, net) for name, net, _ in lumped_areas(text)] == [("X206", "N1")]


def test_lumped_area_with_a_garbled_value_fails():
    with pytest.raises(ValueError):
        lumped_areas(netlist("X0 N1 N1 N1 VDD sg13_lv_pmos ad=0.1p as=big w=1u l=1u"))
