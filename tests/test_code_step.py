import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from aquit.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import code_step  # noqa: E402

TT = ("tt", "typ", 27, 1.2, 10e-6)
LSB = 1e-7
OPS = {"zero": 18e-6, "full": 18e-6 + 255 * LSB, "start": 30e-6, "end": 30e-6 + LSB}


def exponential_step(before, after, tau, stop=20e-6, samples=20001):
    """A step at STEP_AT from before to after, settling with time constant tau."""
    t = np.linspace(0, stop, samples)
    t = np.union1d(t, [code_step.STEP_AT])
    current = np.where(t < code_step.STEP_AT, before,
                       after - (after - before) * np.exp(-(t - code_step.STEP_AT) / tau))
    return t, current


# LSB
def test_lsb_from_two_currents():
    assert code_step.lsb(18e-6, 18e-6 + 25.5e-6) == pytest.approx(1e-7, rel=1e-12)


@pytest.mark.parametrize("zero, full, match", [
    (45e-6, 18e-6, "not above"),
    (18e-6, 18e-6, "not above"),
    (0.0, 45e-6, "not positive"),
    (-18e-6, 45e-6, "not positive"),
    (math.nan, 45e-6, "not finite"),
    (18e-6, math.inf, "not finite"),
    ("18u", 45e-6, "not numbers"),
    (None, 45e-6, "not numbers"),
])
def test_lsb_refuses(zero, full, match):
    with pytest.raises(MeasureError, match=match):
        code_step.lsb(zero, full)


# half-LSB band
def test_exponential_settles_at_tau_ln_of_step_over_band():
    # a 255 LSB step comes within half an LSB after tau ln(510)
    tau = 2e-6
    t, current = exponential_step(18e-6, 18e-6 + 255 * LSB, tau, stop=40e-6, samples=400001)
    found = code_step.settle_after(t, current, current[-1], LSB / 2, code_step.STEP_AT)
    assert found == pytest.approx(tau * math.log(510), rel=1e-4)


def test_falling_step_settles_alike():
    tau = 2e-6
    t, current = exponential_step(18e-6 + 255 * LSB, 18e-6, tau, stop=40e-6, samples=400001)
    found = code_step.settle_after(t, current, current[-1], LSB / 2, code_step.STEP_AT)
    assert found == pytest.approx(tau * math.log(510), rel=1e-4)


def test_just_inside_half_an_lsb():
    # 0.499 LSB above at 2 us is inside, so the rise from -1 LSB crosses -0.5 LSB at 1 us + 0.5 / 1.499 us
    t = np.array([0, 1, 2, 3, 4]) * 1e-6
    current = 30e-6 + np.array([-1, -1, 0.499, 0, 0]) * LSB
    assert code_step.settle_after(t, current, 30e-6, LSB / 2, 1e-6) == pytest.approx(0.5e-6 / 1.499, rel=1e-6)


def test_just_outside_half_an_lsb():
    # 0.501 LSB above at 2 us, back through 0.5 LSB at 2 us + 0.001 / 0.501 us
    t = np.array([0, 1, 2, 3, 4]) * 1e-6
    current = 30e-6 + np.array([-1, -1, 0.501, 0, 0]) * LSB
    assert code_step.settle_after(t, current, 30e-6, LSB / 2, 1e-6) == pytest.approx((1 + 0.001 / 0.501) * 1e-6)


def test_outside_before_the_step_does_not_count():
    # before the step the current is 2 LSB off; afterwards it is final at the next sample
    t = np.array([0, 0.5, 1, 1.001, 2, 3]) * 1e-6
    current = 30e-6 + np.array([2, 2, 2, 0, 0, 0]) * LSB
    assert code_step.settle_after(t, current, 30e-6, LSB / 2, 1e-6) == pytest.approx(0.75e-9)


def test_never_leaving_the_band_settles_at_once():
    t = np.array([0, 1, 2, 3]) * 1e-6
    current = 30e-6 + np.array([0.2, 0.2, -0.3, 0]) * LSB
    assert code_step.settle_after(t, current, 30e-6, LSB / 2, 1e-6) == 0.0


@pytest.mark.parametrize("t, current, band, start, match", [
    ([0, 1e-6, 2e-6], [29e-6, 31e-6, 30e-6], 0.0, 1e-6, "not positive"),
    ([0, 1e-6, 2e-6], [29e-6, 31e-6, 30e-6], math.nan, 1e-6, "not positive"),
    ([0, 1e-6, 2e-6], [29e-6, 31e-6, 30e-6], 30e-6, 1e-6, "not below"),
    ([2e-6, 3e-6, 4e-6], [29e-6, 31e-6, 30e-6], LSB, 1e-6, "before the step"),
    ([0, 1e-6, 2e-6, 3e-6], [29e-6, 30e-6, 30e-6, 31e-6], LSB, 1e-6, "end outside"),
    ([0, 1e-6, 2e-6], [29e-6, math.nan, 30e-6], LSB, 1e-6, "not all finite"),
    ([0, 2e-6, 1e-6], [29e-6, 31e-6, 30e-6], LSB, 1e-6, "not strictly increasing"),
])
def test_settle_after_refuses(t, current, band, start, match):
    with pytest.raises(MeasureError, match=match):
        code_step.settle_after(t, current, 30e-6, band, start)


# agreement with the operating points
@pytest.mark.parametrize("drift", [0.099, -0.099])
def test_end_of_run_just_inside_agreement(drift):
    t, current = exponential_step(OPS["start"], OPS["end"] + drift * LSB, 1e-7)
    found = code_step.figures(t, current, OPS, t[-1])
    assert found["drift"] == pytest.approx(drift, abs=1e-6)
    assert found["lsb"] == pytest.approx(LSB)
    assert found["step"] == pytest.approx(1.0)


@pytest.mark.parametrize("drift", [0.101, -0.101])
def test_end_of_run_just_outside_agreement(drift):
    t, current = exponential_step(OPS["start"], OPS["end"] + drift * LSB, 1e-7)
    with pytest.raises(MeasureError, match="end of run"):
        code_step.figures(t, current, OPS, t[-1])


@pytest.mark.parametrize("offset", [0.101, -0.101])
def test_run_not_starting_from_the_operating_point_is_refused(offset):
    t, current = exponential_step(OPS["start"] + offset * LSB, OPS["end"], 1e-7)
    with pytest.raises(MeasureError, match="before the step"):
        code_step.figures(t, current, OPS, t[-1])


def test_run_shorter_than_twice_the_settling_is_refused():
    # tau ln 20 = 3 us to half an LSB of a 10 LSB step, so 5 us after the step is too short
    tau = 3e-6 / math.log(20)
    ops = OPS | {"end": OPS["start"] + 10 * LSB}
    t, current = exponential_step(ops["start"], ops["end"], tau, stop=6e-6, samples=60001)
    with pytest.raises(MeasureError, match="more than half"):
        code_step.figures(t, current, ops, 6e-6)

    # at 8 us the run still lies 10 exp(-7 us / tau) LSB short of the end code, and the band centres there
    t, current = exponential_step(ops["start"], ops["end"], tau, stop=8e-6, samples=80001)
    short = 10 * math.exp(-7e-6 / tau)
    expected = tau * math.log(10 / (0.5 + short))
    assert code_step.figures(t, current, ops, 8e-6)["half"] == pytest.approx(expected, rel=1e-4)


def test_swapped_zero_and_full_scale_ops_are_refused():
    t, current = exponential_step(OPS["start"], OPS["end"], 1e-7)
    with pytest.raises(MeasureError, match="not above"):
        code_step.figures(t, current, OPS | {"zero": OPS["full"], "full": OPS["zero"]}, t[-1])


# inputs
def test_steps_are_parsed():
    assert code_step.parse_steps("127:128,255:0") == [(127, 128), (255, 0)]


@pytest.mark.parametrize("text", ["127-128", "127:128:129", "256:0", "5:5", "a:b", "-1:3", ""])
def test_garbled_steps_are_refused(text):
    with pytest.raises(ValueError):
        code_step.parse_steps(text)


def test_failures_in_the_log_are_recognised():
    assert code_step.FAILURES.search("Note: Transient op started\n")
    assert code_step.FAILURES.search("tran simulation(s) aborted\n")
    assert code_step.FAILURES.search("Error: no such vector\n")
    assert not code_step.FAILURES.search("Note: Starting dynamic gmin stepping\n"
                                         "Note: Dynamic gmin stepping completed\n")


def test_deck_switches_the_changed_bits_at_the_step():
    text = code_step.deck("lo.spice", ("ss", "wcs", 85, 1.2, 9.8e-6), 127, 128, 40e-6, 10e-9)
    assert ".lib cornerRES.lib res_wcs" in text
    assert "Iiref VDD IREF 9.8e-06" in text
    assert "Vcode0 CODE0 0 dc 1.2 pwl(0 1.2 1e-06 1.2 1.0001e-06 0)" in text
    assert "Vcode7 CODE7 0 dc 0 pwl(0 0 1e-06 0 1.0001e-06 1.2)" in text
    assert "option reltol=1e-05" in text
    assert "tran 1e-08 4e-05 0 1e-08" in text

    # operating points at codes 0, 255, start and end
    ops = text.split("tran ")[0].split("\nop\n")
    assert len(ops) == 5
    assert ops[0].count("] = 0") == 8 and ops[1].count("] = 1.2") == 8
    assert "alter @vcode7[dc] = 0" in ops[2] and "alter @vcode0[dc] = 1.2" in ops[2]
    assert "alter @vcode7[dc] = 1.2" in ops[3] and "alter @vcode0[dc] = 0" in ops[3]


def test_corners_follow_the_specification():
    found = code_step.corners()
    assert set(found) == {"tt", "ss_hot", "ff_cold", "sf", "fs"}
    assert found["ss_hot"] == ("ss", "wcs", 85, 1.2, 9.8e-6)
    assert found["ff_cold"] == ("ff", "bcs", -20, 1.2, 10.2e-6)


# against a second simulation and the unit count
DIODE = "@n.xdut.xdac.xr.nsg13_lv_pmos[ids]"


def plain_op(folder, code):
    """(DAC current, current of the DAC's 62-unit diode) at one code, from a deck with plain dc code sources."""
    folder.mkdir()
    shutil.copy(code_step.KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    lines = ["* plain op", ".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".temp 27",
             f".include {code_step.NETLIST}", "Vsup VDD 0 1.2", "Iiref VDD IREF 10u", "Ven EN 0 0"]
    lines += [f"Vcode{bit} CODE{bit} 0 {1.2 if code >> bit & 1 else 0}" for bit in range(8)]
    lines += ["xdut VDD 0 IREF EN " + " ".join(f"CODE{bit}" for bit in range(8)) + " LO LOB aquit_lo",
              ".control", "set num_threads=1", "set numdgt=10", "op", f"print {code_step.PROBE} {DIODE}",
              ".endc", ".end"]
    (folder / "plain.sp").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    out = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, env=env, capture_output=True, text=True,
                         timeout=300).stdout
    found = dict(re.findall(r"^(@\S+) = (\S+)$", out, re.M))
    assert set(found) == {code_step.PROBE, DIODE}, out[-1500:]
    return float(found[code_step.PROBE]), abs(float(found[DIODE]))


@pytest.fixture(scope="module")
def tt_case(tmp_path_factory):
    folder = tmp_path_factory.mktemp("code_step")
    name, start, end, found = code_step.case(folder, code_step.NETLIST.resolve(), "tt", TT, 87, 88, 8e-6, 10e-9)
    assert not isinstance(found, Exception), found
    return folder, found


def test_final_current_matches_a_plain_operating_point(tt_case):
    folder, found = tt_case
    current, diode = plain_op(folder / "plain", 88)
    assert abs(found["final"] - current) < 0.1 * found["lsb"]

    # code 88 puts the 176-unit base and 88 units on OUT, against 62 units in the diode
    assert found["final"] / diode == pytest.approx(264 / 62, rel=0.02)


def test_lsb_is_one_unit_of_176_at_code_0(tt_case):
    # code 0 leaves the 176-unit base on OUT, code 255 adds 255 units; the LSB is one unit
    folder, found = tt_case
    assert found["ops"]["zero"] / found["lsb"] == pytest.approx(176, rel=0.02)
    assert found["ops"]["full"] / found["lsb"] == pytest.approx(431, rel=0.02)
    assert found["step"] == pytest.approx(1, abs=0.05)


def test_failed_simulation_exits_non_zero(tmp_path):
    broken = tmp_path / "aquit_lo.spice"
    broken.write_text(".subckt aquit_lo VDD VSS\nR1 VDD VSS nothing\n.ends\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "code_step.py"), "--corners", "tt",
                           "--steps", "87:88", "--netlist", str(broken)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "code_step.settle_us" not in done.stdout
    assert "| tt | 87 to 88 | failed |" in done.stdout


def test_unsettled_case_exits_non_zero():
    # 0 to 255 needs 0.29 us at tt with dumped taps and 11 us with switched-off ones; 0.2 us shows neither
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "code_step.py"), "--corners", "tt",
                           "--steps", "0:255", "--stop", "1.2e-6"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "code_step.settle_us" not in done.stdout
    assert "| tt | 0 to 255 | failed |" in done.stdout
