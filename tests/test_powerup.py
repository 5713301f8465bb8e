import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from aquit.measure import MeasureError, settle_time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import powerup  # noqa: E402

STEP = [0.0, 1.0, 2.0, 3.0, 4.0]


# hand calculation
def test_exponential_settles_at_tau_ln_100():
    # 1 - exp(-t / tau) is within 1 % of 1 from tau ln 100 = 4.60517 tau
    tau = 3e-6
    t = np.linspace(0, 20 * tau, 20001)
    found = settle_time(t, 1 - np.exp(-t / tau), 1.0, 0.01)
    assert found == pytest.approx(tau * math.log(100), rel=1e-5)


def test_falling_negative_exponential():
    tau = 2.0
    t = np.linspace(0, 30, 30001)
    values = -5 - 3 * np.exp(-t / tau)
    # |3 exp(-t / tau)| = 0.05 at t = tau ln 60
    assert settle_time(t, values, -5.0, 0.01) == pytest.approx(tau * math.log(60), rel=1e-5)


def test_inside_from_the_start():
    assert settle_time([1.0, 2.0, 3.0], [1.005, 0.995, 1.0], 1.0, 0.01) == 1.0


# band edge
def test_just_inside_the_band():
    # 1.0099 is inside, so the rise from 0 crosses 0.99 at 0.99 / 1.0099
    assert settle_time(STEP, [0, 1.0099, 1, 1, 1], 1.0, 0.01) == pytest.approx(0.99 / 1.0099)


def test_just_outside_the_band():
    # 1.0101 is outside; the fall to 1 crosses 1.01 at 1 + 0.0001 / 0.0101
    assert settle_time(STEP, [0, 1.0101, 1, 1, 1], 1.0, 0.01) == pytest.approx(1 + 0.0001 / 0.0101)


def test_on_the_edge_counts_as_inside():
    # quarters are exact in binary, so 1.25 lies on the 25 % edge; the rise crosses 0.75 at 0.6
    assert settle_time(STEP, [0, 1.25, 1, 1, 1], 1.0, 0.25) == pytest.approx(0.6)


# leaving and re-entering
def test_leaves_above_then_below():
    values = [0, 1, 1.02, 0.97, 1, 1, 1]
    t = np.arange(7.0)
    # last outside is 0.97 at t = 3, back through 0.99 at 3 + 0.02 / 0.03
    assert settle_time(t, values, 1.0, 0.01) == pytest.approx(3 + 2 / 3)


def test_leaves_below_then_above():
    values = [0, 1, 0.97, 1.02, 1, 1, 1]
    t = np.arange(7.0)
    # last outside is 1.02 at t = 3, back through 1.01 at 3.5
    assert settle_time(t, values, 1.0, 0.01) == pytest.approx(3.5)


def test_enters_then_leaves_at_the_end():
    with pytest.raises(MeasureError, match="end outside"):
        settle_time(STEP, [0, 1, 1, 1, 1.02], 1.0, 0.01)


def test_leaves_and_comes_back_at_the_last_sample():
    assert settle_time(STEP, [0, 1, 1, 1.02, 1], 1.0, 0.01) == pytest.approx(3.5)


# refused inputs
@pytest.mark.parametrize("t, values, final, tolerance, match", [
    (STEP, [0, 1, math.nan, 1, 1], 1.0, 0.01, "not all finite"),
    ([0, 1, 3, 2, 4], [0, 1, 1, 1, 1], 1.0, 0.01, "not strictly increasing"),
    (STEP, [0, 0.5, 0.8, 0.9, 0.95], 1.0, 0.01, "never come within"),
    ([], [], 1.0, 0.01, "too few"),
    (STEP, [0, 1, 1, 1], 1.0, 0.01, "against"),
    (STEP, [0, 1, 1, 1, 1], math.nan, 0.01, "final is not finite"),
    (STEP, [0, 1, 1, 1, 1], "one", 0.01, "final is not a number"),
    (STEP, [0, 0, 0, 0, 0], 0.0, 0.01, "final is zero"),
    (STEP, [0, 1, 1, 1, 1], 1.0, 0.0, "tolerance"),
    (STEP, [0, 1, 1, 1, 1], 1.0, -0.01, "tolerance"),
    (STEP, [0, 1, 1, 1, 1], 1.0, 1.0, "tolerance"),
])
def test_refused(t, values, final, tolerance, match):
    with pytest.raises(MeasureError, match=match):
        settle_time(t, values, final, tolerance)


# bench checks
def test_end_of_run_just_inside_agreement_with_op():
    t = np.linspace(0, 10, 101)
    current = 1e-4 * (1 - np.exp(-t))
    final, settle = powerup.figures(t, current, current[-1] * 1.0019)
    assert final == current[-1]
    assert settle == pytest.approx(math.log(100), rel=1e-2)


@pytest.mark.parametrize("ratio", [1.0021, 0.9979])
def test_end_of_run_just_outside_agreement_with_op(ratio):
    t = np.linspace(0, 10, 101)
    current = 1e-4 * (1 - np.exp(-t))
    with pytest.raises(MeasureError, match="differ"):
        powerup.figures(t, current, current[-1] * ratio)


def test_negative_op_current_is_refused():
    with pytest.raises(MeasureError, match="not positive"):
        powerup.figures([0, 1, 2], [-1e-4, -1e-4, -1e-4], -1e-4)


def test_deck_ramps_supply_iref_and_high_code_bits():
    text = powerup.deck("lo.spice", ("ss", "wcs", 85, 1.2, 9.8e-6), 5, 80e-6, 20e-9)
    assert ".lib cornerRES.lib res_wcs" in text
    assert "Vsup VDD 0 dc 1.2 pwl(0 0 1e-06 1.2)" in text
    assert "Biref VDD IREF i = 9.8e-06 * min(1, v(VDD) / 1.2)" in text
    assert "Vcode0 CODE0 0 dc 1.2 pwl(0 0 1e-06 1.2)" in text
    assert "Vcode1 CODE1 0 0" in text
    assert "Vcode2 CODE2 0 dc 1.2" in text
    assert "Ven EN 0 0" in text
    assert "tran 2e-08 8e-05 0 2e-08" in text


def test_corners_follow_the_specification():
    found = powerup.corners()
    assert set(found) == {"tt", "ss_hot", "ff_cold", "sf", "fs"}
    assert found["ss_hot"] == ("ss", "wcs", 85, 1.2, 9.8e-6)
    assert found["ff_cold"] == ("ff", "bcs", -20, 1.2, 10.2e-6)
    assert found["tt"][1] == "typ"


def test_failed_simulation_exits_non_zero(tmp_path):
    broken = tmp_path / "aquit_lo.spice"
    broken.write_text(".subckt aquit_lo VDD VSS\nR1 VDD VSS nothing\n.ends\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "powerup.py"), "--corners", "tt",
                           "--codes", "0", "--netlist", str(broken)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "powerup.settle_us" not in done.stdout
    assert "| tt | 0 | failed |" in done.stdout
