"""The pushing bench's slopes by hand, its frequencies against the drift bench's deck, and its refusals."""

import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from aquit.measure import MeasureError
from test_power_bench import CODE, NETLIST, bench, environment, header

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import drift  # noqa: E402
import pushing  # noqa: E402


# hand calculation
def test_supplies_are_five_percent():
    assert pushing.supplies(1.2) == (pytest.approx(1.14), 1.2, pytest.approx(1.26))


@pytest.mark.parametrize("order", [(1.14, 1.2, 1.26), (1.26, 1.14, 1.2)], ids=["rising", "shuffled"])
def test_slopes(order):
    # 2.20, 2.35 and 2.44 GHz: 0.24 GHz / 0.12 V end to end, 0.15 / 0.06 below, 0.09 / 0.06 above
    table = {1.14: 2.20e9, 1.2: 2.35e9, 1.26: 2.44e9}
    whole, lower, upper = pushing.slopes({supply: table[supply] for supply in order})
    assert (whole, lower, upper) == (pytest.approx(2.0e9), pytest.approx(2.5e9), pytest.approx(1.5e9))


def test_falling_frequency_gives_negative_slopes():
    whole, lower, upper = pushing.slopes({1.14: 2.44e9, 1.2: 2.35e9, 1.26: 2.20e9})
    assert (whole, lower, upper) == (pytest.approx(-2.0e9), pytest.approx(-1.5e9), pytest.approx(-2.5e9))


@pytest.mark.parametrize("found", [{1.14: 2.2e9, 1.26: 2.4e9}, {1.14: 2.2e9, 1.2: float("nan"), 1.26: 2.4e9},
                                   {1.14: 2.2e9, 1.2: 2.3e9, 1.26: 2.4e9, 1.3: 2.5e9}], ids=["two", "nan", "four"])
def test_incomplete_tables_fail(found):
    with pytest.raises(MeasureError):
        pushing.slopes(found)


# refusals
@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_IREF"])
def test_missing_environment_fails(tmp_path, missing):
    env = environment(tmp_path)
    del env[missing]
    assert missing in bench("pushing", env).stderr


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", "1,2"), ("SIGNOFF_IREF", "inf")])
def test_garbled_numbers_fail(tmp_path, name, value):
    assert bench("pushing", environment(tmp_path) | {name: value}).stderr.startswith("pushing: ")


# simulations
def test_frequencies_match_the_drift_deck(tmp_path):
    # the drift deck times I1's output with meas, with IREF hung from VDD, so the ideal source
    # gives the same 10 uA at every supply
    head = header(tmp_path)
    low, _, high = pushing.supplies(1.2)
    (tmp_path / "drift").mkdir()
    with ThreadPoolExecutor(3) as pool:
        ours = {supply: pool.submit(pushing.power.lo_frequency, tmp_path, head, NETLIST, CODE, supply, 10e-6, 1.2)
                for supply in (low, high)}
        other = {supply: pool.submit(drift.simulate, tmp_path / "drift", head, NETLIST, 27, CODE, supply, 10e-6)
                 for supply in (low, high)}
        ours = {supply: run.result() for supply, run in ours.items()}
        other = {supply: run.result() for supply, run in other.items()}

    for supply in (low, high):
        assert ours[supply] == pytest.approx(other[supply], rel=5e-4), supply
    slope = (ours[high] - ours[low]) / (high - low)
    assert slope == pytest.approx((other[high] - other[low]) / (high - low), rel=0.02)
