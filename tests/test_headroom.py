import os
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from aquit import headroom
from aquit.headroom import Device, HeadroomError
from aquit.measure import read_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "headroom"
XM2 = Device("XM2", "sg13_lv_nmos", "w=2u l=0.5u ng=1 m=1")
XU3 = Device("XDAC.XU3", "sg13_lv_pmos", "w=1u l=30u ng=1 m=8")


def read(name, chosen):
    return headroom.read_op((CASES / name).read_text(), chosen)


# netlist
def test_devices_are_the_bias_and_the_dac_units():
    chosen = headroom.devices((CASES / "aquit_lo.spice").read_text())
    names = [device.name for device in chosen]
    assert names == list(headroom.BIAS) + ["XDAC.XR", "XDAC.XBASE_0", "XDAC.XBASE_1", "XDAC.XU0",
                                           "XDAC.XU1_0", "XDAC.XU1_1"]
    found = {device.name: device for device in chosen}
    assert found["XM2"] == XM2
    assert found["XDAC.XU0"].probe == "n.xdut.xdac.xu0.nsg13_lv_pmos"


def test_device_missing_from_the_netlist_raises():
    text = (CASES / "aquit_lo.spice").read_text().replace("XMMC VBP", "XMMX VBP")
    with pytest.raises(HeadroomError, match="XMMC"):
        headroom.devices(text)


def test_dac_without_tap_units_raises():
    text = (CASES / "aquit_lo.spice").read_text().replace("XU", "XW")
    with pytest.raises(HeadroomError, match="tap"):
        headroom.devices(text)


# limit
def test_margin_just_above_the_limit_passes():
    found = headroom.margins(read("above.op", [XM2]))
    assert found["XM2"] == pytest.approx(0.0505)
    assert headroom.short(found) == []


def test_margin_just_below_the_limit_fails():
    found = headroom.margins(read("below.op", [XM2]))
    assert found["XM2"] == pytest.approx(0.0495)
    assert headroom.short(found) == [("XM2", pytest.approx(0.0495))]


# worst device
def test_worst_is_the_pmos_when_it_has_less_margin():
    name, margin = headroom.worst(headroom.margins(read("pair.op", [XM2, XU3])))
    assert (name, margin) == ("XDAC.XU3", pytest.approx(0.080))


def test_worst_is_the_nmos_when_it_has_less_margin():
    name, margin = headroom.worst(headroom.margins(read("pair_swapped.op", [XM2, XU3])))
    assert (name, margin) == ("XM2", pytest.approx(0.080))


def test_device_under_a_nanoampere_is_not_judged():
    found = headroom.margins(read("idle.op", [XM2, XU3]))
    assert found["XDAC.XU3"] is None
    assert headroom.worst(found) == ("XM2", pytest.approx(0.120))
    assert headroom.short(found) == []
    with pytest.raises(HeadroomError, match="no device"):
        headroom.worst({"XDAC.XU3": None})


# bad input
def test_device_missing_from_the_op_raises():
    with pytest.raises(HeadroomError, match="XDAC.XU3"):
        read("missing.op", [XM2, XU3])


def test_garbled_value_raises():
    with pytest.raises(HeadroomError, match="line 3"):
        read("garbled.op", [XM2])


def test_cut_line_raises():
    with pytest.raises(HeadroomError, match="line 6"):
        read("cut.op", [XM2])


# second simulation
def sweep(folder, device, process, temp, values):
    """|Id| against |Vds| of device alone, source grounded, at the op's Vgs and Vsb."""
    sign = 1 if device.model == "sg13_lv_nmos" else -1
    stop = abs(values["vdss"]) + 0.5
    text = "\n".join([
        f"* {device.name} alone", f".lib cornerMOSlv.lib {headroom.PROCESSES[process][0]}",
        f".temp {temp}", f"xalone d g 0 b {device.model} {device.sizes}", "vd d 0 0",
        f"vg g 0 {sign * abs(values['vgs'])}", f"vb b 0 {-sign * values['vsb']}",
        ".control", "set num_threads=1", f"dc vd 0 {sign * stop} {sign * 1e-3}",
        "wrdata alone.txt i(vd)", ".endc", ".end"]) + "\n"
    shutil.copy(headroom.KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / "alone.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "alone.sp"], cwd=folder, check=True, capture_output=True,
                   env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"), timeout=60)
    drain, current = read_wrdata(folder / "alone.txt", 2)
    return np.abs(drain), np.abs(current)


# The knee comparison holds only for devices in strong inversion. With the drawn sizes XM2
# runs with a vdsat of 0.17 V here and stays as a listed miss.
@pytest.mark.parametrize("name", [
    pytest.param("XM2", marks=pytest.mark.xfail(strict=True, reason="XM2 is in moderate inversion")),
    "XMMC", "XDAC.XU7_0"])
def test_vdsat_is_the_knee_of_a_standalone_sweep(tmp_path, name):
    case = headroom.Case("ss", 85, 255)
    chosen = [device for device in headroom.devices(headroom.NETLIST.read_text()) if device.name == name]
    values = headroom.simulate(tmp_path / "op", case, chosen)[name]
    drain, current = sweep(tmp_path, chosen[0], case.process, case.temp, values)

    def at(volts):
        return float(np.interp(volts, drain, current))

    # the same device: the sweep carries the op's current at the op's Vds
    assert at(abs(values["vds"])) == pytest.approx(abs(values["ids"]), rel=0.01)

    # weak inversion has no sharp knee to compare with
    vdsat = abs(values["vdss"])
    assert vdsat > 0.25, f"{name} is not in strong inversion"

    # saturated line through vdsat + 0.3 V and + 0.4 V, extended back to vdsat
    far, further = at(vdsat + 0.3), at(vdsat + 0.4)
    saturated = far - 3 * (further - far)

    # Square law gives 1.00 at vdsat and 0.75 at half of it. A vdsat twice too high puts
    # its half at the knee, about 0.9 or more; one twice too low reads 0.8 or less at itself.
    assert at(vdsat) / saturated >= 0.95
    assert at(vdsat / 2) / saturated <= 0.85
