import subprocess
import sys

import pytest

from aquit.netlist_check import NetlistError, PreLayoutWiring, check, spice_number
from conftest import ROOT

STAGE = """* stage with Magic's wiring
.subckt stage IN OUT VDD VSS
X0 OUT IN VSS VSS sg13_lv_nmos ad=79.8f pd=0.8u as=79.8f ps=0.8u w=0.42u l=0.13u{nmos}
X1 OUT IN VDD VDD sg13_lv_pmos ad=0.1767p pd=1.31u as=0.1767p ps=1.31u w=0.93u l=0.13u{pmos}
{wiring}.ends stage
"""
WIRING = "Cw0 IN OUT 0.96933f\nCw1 OUT VSS 1.7744f\n"


def stage(nmos=" pre_layout=0", pmos=" pre_layout=0", wiring=WIRING):
    return STAGE.format(nmos=nmos, pmos=pmos, wiring=wiring)


def test_extracted_devices_with_wiring_pass():
    (subcircuit,) = check(stage())
    assert subcircuit.name == "stage"
    assert subcircuit.wiring == ["Cw0", "Cw1"]
    assert [device[2] for device in subcircuit.devices] == [0, 0]


@pytest.mark.parametrize("nmos,reason", [("", "pre_layout left at the model's 1"),
                                         (" pre_layout=1", "pre_layout=1"),
                                         (" pre_layout = 1", "pre_layout=1")])
def test_pre_layout_device_beside_wiring_fails(nmos, reason):
    with pytest.raises(PreLayoutWiring, match=f"stage: X0 \\(sg13_lv_nmos, {reason}"):
        check(stage(nmos=nmos))


def test_every_offender_named():
    with pytest.raises(PreLayoutWiring) as raised:
        check(stage(nmos="", pmos=" pre_layout=1"))
    assert "stage: X0" in str(raised.value) and "stage: X1" in str(raised.value)


def test_schematic_devices_without_wiring_pass():
    (subcircuit,) = check(stage(nmos="", pmos="", wiring=""))
    assert subcircuit.wiring == []


def test_wiring_in_another_subcircuit_passes():
    text = stage(nmos="", pmos="", wiring="") + ".subckt load A\nCw0 A 0 1f\n.ends\n"
    assert [subcircuit.name for subcircuit in check(text)] == ["stage", "load"]


@pytest.mark.parametrize("text", [
    stage().replace(".ends stage\n", ""),
    stage().replace(".subckt stage IN OUT VDD VSS\n", ""),
    stage().replace(".ends stage", ".ends other"),
    stage().replace(".ends stage", ".subckt inner A\n.ends inner\n.ends stage"),
    stage(nmos=" pre_layout=zero"),
    stage(wiring="Cw0 IN OUT\n"),
    stage().replace("X0 OUT IN VSS VSS", "X0 OUT IN VSS"),
    "+ pre_layout=0\n" + stage(),
    "* no subcircuit\nR1 a b 1k\n",
    "",
], ids=["no ends", "no subckt line", "ends names another", "nested", "word value",
        "capacitor without value", "three nodes", "leading continuation", "no subckt", "empty"])
def test_garbled_netlist_raises(text):
    with pytest.raises(NetlistError):
        check(text)


@pytest.mark.parametrize("split", [
    "ad=79.8f pd=0.8u\n+ as=79.8f ps=0.8u w=0.42u l=0.13u",
    "ad=79.8f pd=0.8u\n* comment between\n+ as=79.8f ps=0.8u w=0.42u l=0.13u",
    "ad=79.8f pd=0.8u\n   + as=79.8f ps=0.8u w=0.42u l=0.13u",
])
def test_device_on_continuation_lines(split):
    text = stage(nmos="\n+ pre_layout=1").replace("ad=79.8f pd=0.8u as=79.8f ps=0.8u w=0.42u l=0.13u", split, 1)
    with pytest.raises(PreLayoutWiring, match="stage: X0"):
        check(text)
    check(text.replace("pre_layout=1", "pre_layout=0"))


def test_model_named_on_continuation_line():
    text = stage(nmos="").replace("X0 OUT IN VSS VSS sg13_lv_nmos", "X0 OUT IN VSS VSS\n+ sg13_lv_nmos")
    with pytest.raises(PreLayoutWiring, match="stage: X0"):
        check(text)


def test_control_block_skipped():
    text = stage() + ".control\ncompose codes values 0 1\n.endc\n.end\n"
    assert len(check(text)) == 1


@pytest.mark.parametrize("text,value", [("2.27672f", 2.27672e-15), ("1e-15", 1e-15), ("0", 0.0),
                                        ("{0}", 0.0), ("1.5Meg", 1.5e6), ("30fF", 30e-15)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_command_line(tmp_path):
    good, bad = tmp_path / "good.spice", tmp_path / "bad.spice"
    good.write_text(stage())
    bad.write_text(stage(pmos=""))

    def run(*paths):
        return subprocess.run([sys.executable, "-m", "aquit.netlist_check", *map(str, paths)], cwd=ROOT,
                              capture_output=True, text=True, timeout=30)

    assert run(good).returncode == 0
    done = run(good, bad)
    assert done.returncode == 1
    assert "stage: X1" in done.stderr
    assert run(tmp_path / "missing.spice").returncode == 1
