import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import chain_study  # noqa: E402

PERIOD = 400e-12
CHAIN = {"i1": [0.3, 0.9], "i1b": [1, 2.5], "i2": [1.5, 3.5], "tg": [1, 1]}


def pair(fall_late, rise_late, periods=20, edge=20e-12, start=100e-12):
    """LO, and LOB that falls fall_late after each LO rise and rises rise_late after each LO fall."""
    lo_corners, lo_levels, lob_corners, lob_levels = [], [], [], []
    for n in range(periods):
        rise = start + n * PERIOD
        fall = rise + PERIOD / 2
        lo_corners += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        lo_levels += [0.0, 1.2, 1.2, 0.0]
        lob_corners += [rise + fall_late - edge / 2, rise + fall_late + edge / 2,
                        fall + rise_late - edge / 2, fall + rise_late + edge / 2]
        lob_levels += [1.2, 0.0, 0.0, 1.2]
    t = np.linspace(0, periods * PERIOD, 40001)
    return t, np.interp(t, lo_corners, lo_levels), np.interp(t, lob_corners, lob_levels)


# hand calculation: the skew at LO's rise is LOB's fall delay, at LO's fall its rise delay
@pytest.mark.parametrize("fall_late,rise_late", [(7e-12, 3e-12), (3e-12, -7e-12)])
def test_skews_in_both_orders(fall_late, rise_late):
    t, lo, lob = pair(fall_late, rise_late)
    rise, fall = chain_study.skews(t, lo, lob, chain_study.SETTLE)
    assert rise == pytest.approx(abs(fall_late), abs=0.2e-12)
    assert fall == pytest.approx(abs(rise_late), abs=0.2e-12)


def test_netlist_replaces_the_drawn_chain():
    text = (ROOT / "build" / "netlist" / "aquit_lo.spice").read_text()
    found = chain_study.netlist(text, CHAIN)
    block = found[found.index(".subckt aquit_lo "):]
    assert "aquit_lo_out" not in block.split(".ends")[0]
    for line in ("XI1 N3 A1 VDD VSS c_i1", "XTG A LOB VDD VSS c_tg", "XD1 N1 ND1 VDD VSS c_i1"):
        assert line in found


def test_netlist_without_a_drawn_chain_fails():
    with pytest.raises(ValueError):
        chain_study.netlist(".subckt aquit_lo VDD VSS\n.ends\n", CHAIN)


def test_netlist_with_an_output_inverter_for_lob():
    text = (ROOT / "build" / "netlist" / "aquit_lo.spice").read_text()
    found = chain_study.netlist(text, CHAIN | {"lob": "gate_inv"})
    for line in ("XI2A A1 A VDD VSS c_i1b", "XTG A1 G VDD VSS c_tg", "XI3 G LOB VDD VSS c_i2"):
        assert line in found
    assert "XI1B" not in found


def test_netlist_with_the_phase_splitter_on_another_ring_node():
    text = (ROOT / "build" / "netlist" / "aquit_lo.spice").read_text()
    chain = CHAIN | {"lob": "split", "i2a": [0.6, 1.5], "tap": "N2"}
    found = chain_study.netlist(text, chain)
    for line in ("XI1 N2 A1 VDD VSS c_i1", "XI2A A AL VDD VSS c_i2a", "XTG A AB VDD VSS c_tg",
                 "XI3 AB LOB VDD VSS c_i2", "XD1 N1 ND1 VDD VSS c_i1", "XD2 N3 ND2 VDD VSS c_i1"):
        assert line in found


@pytest.mark.parametrize("change", [{"lob": "split", "tap": "N4"}, {"lob": "gate_twice"}])
def test_netlist_with_an_unknown_topology_or_node_fails(change):
    text = (ROOT / "build" / "netlist" / "aquit_lo.spice").read_text()
    with pytest.raises((ValueError, KeyError)):
        chain_study.netlist(text, CHAIN | {"i2a": [0.6, 1.5]} | change)


def test_netlist_with_a_starved_first_stage():
    text = (ROOT / "build" / "netlist" / "aquit_lo.spice").read_text()
    chain = CHAIN | {"lob": "split", "i2a": [0.6, 1.5], "starved": [4, 0.6, 8, 1.2]}
    found = chain_study.netlist(text, chain)
    for line in ("XI1 N3 A1 VBP OUT VDD VSS c_si1", "XD1 N1 ND1 VBP OUT VDD VSS c_si1",
                 "XD2 N2 ND2 VBP OUT VDD VSS c_si1", "XMN2 OUT IN XN VSS sg13_lv_nmos w=0.6u l=0.13u"):
        assert line in found
    assert "XI1 N3 A1 VDD VSS c_i1" not in found


def test_netlist_with_a_coupled_first_stage():
    text = (ROOT / "build" / "netlist" / "aquit_lo.spice").read_text()
    chain = CHAIN | {"lob": "split", "i2a": [0.6, 1.5], "ac": [3.2, 34]}
    found = chain_study.netlist(text, chain)
    for line in ("XI1 N3 A1 EN VDD VSS c_ac", "XD1 N1 ND1 EN VDD VSS c_ac", "XD2 N2 ND2 EN VDD VSS c_ac",
                 "XC RING IN cap_cmim w=3.2u l=3.2u", "XR IN OUT VSS rhigh w=0.5e-6 l=34e-6 m=1 b=0",
                 "XPU IN EN VDD VDD sg13_lv_pmos", "XI IN OUT VDD VSS c_i1"):
        assert line in found
    assert "XR2" not in found


def test_netlist_with_a_coupled_first_stage_and_a_tee():
    text = (ROOT / "build" / "netlist" / "aquit_lo.spice").read_text()
    chain = CHAIN | {"lob": "split", "i2a": [0.6, 1.5], "ac": [3.2, 34], "ac_mid": [2, 2]}
    found = chain_study.netlist(text, chain)
    for line in ("XR IN MID VSS rhigh w=0.5e-6 l=17.0e-6", "XR2 MID OUT VSS rhigh w=0.5e-6 l=17.0e-6",
                 "XCM VSS MID VSS VSS sg13_lv_nmos w=2u l=2u"):
        assert line in found


def test_netlist_with_a_garbled_coupling_fails():
    text = (ROOT / "build" / "netlist" / "aquit_lo.spice").read_text()
    with pytest.raises(ValueError):
        chain_study.netlist(text, CHAIN | {"lob": "split", "i2a": [0.6, 1.5], "ac": [3.2]})


def test_a_chain_that_stops_is_an_error_not_a_figure():
    t = np.linspace(0, 20e-9, 2001)
    flat = np.zeros_like(t)
    with pytest.raises(chain_study.MeasureError):
        chain_study.measure(t, flat, flat, flat, flat, flat, flat, "tt", 0, chain_study.SETTLE)
