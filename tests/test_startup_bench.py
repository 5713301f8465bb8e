"""The startup bench's settling time on chirps of known answer and against ngspice's edges, and its refusals."""

import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from aquit.measure import MeasureError
from test_power_bench import CODE, NETLIST, bench, environment, header

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import power  # noqa: E402
import startup  # noqa: E402

F_LO = 2.36e9
T0 = 0.3e-9
EDGES = 8


def chirp(frequencies):
    """(t, v, rises): LO held low until T0, then one sine period at each frequency, rising through
    0.6 V at T0 and at the end of each period, sampled 64 times a period."""
    periods = 1 / np.asarray(frequencies)
    rises = T0 + np.concatenate([[0], np.cumsum(periods)])
    phase = np.arange(64) / 64
    t = np.concatenate([[0], (rises[:-1, None] + phase * periods[:, None]).ravel(), [rises[-1]]])
    v = np.concatenate([[0.1], np.tile(0.6 + 0.5 * np.sin(2 * np.pi * phase), periods.size), [0.6]])
    return t, v, rises


def approach(count=60):
    """f rising to F_LO from 15 % below with a time constant of 3 periods."""
    return F_LO * (1 - 0.15 * np.exp(-np.arange(count) / 3))


# hand calculation
def test_exponential_approach():
    # 15 % e^(-k/3) is 1.04 % at k = 8 and 0.75 % at k = 9, so the tenth rise ends the last period outside
    t, v, rises = chirp(approach())
    time, final, f = startup.settle(t, v, 0.6)
    assert final == pytest.approx(F_LO, rel=1e-7)
    assert time == pytest.approx(rises[9], abs=1e-15)
    assert f[:2] == pytest.approx(approach()[:2], rel=1e-9)


@pytest.mark.parametrize("offset, outside", [(0.0099, False), (0.0101, True), (-0.0099, False), (-0.0101, True)])
def test_one_period_at_the_band_edge(offset, outside):
    frequencies = approach()
    frequencies[20] = F_LO * (1 + offset)
    t, v, rises = chirp(frequencies)
    assert startup.settle(t, v, 0.6)[0] == pytest.approx(rises[21] if outside else rises[9], abs=1e-15)


@pytest.mark.parametrize("offset, fails", [(0.00099, False), (0.00101, True), (-0.00099, False), (-0.00101, True)])
def test_periods_before_the_last_ten(offset, fails):
    # periods 40 to 49 offset from F_LO, the last ten at F_LO
    frequencies = approach()
    frequencies[40:50] = F_LO * (1 + offset)
    t, v, rises = chirp(frequencies)
    if fails:
        with pytest.raises(MeasureError, match="has not settled"):
            startup.settle(t, v, 0.6)
    else:
        assert startup.settle(t, v, 0.6)[0] == pytest.approx(rises[9], abs=1e-15)


# refusals
def test_slow_drift_fails():
    # 10 % e^(-k/40) still moves 0.7 % between the last two groups of ten periods
    t, v, _ = chirp(F_LO * (1 - 0.1 * np.exp(-np.arange(60) / 40)))
    with pytest.raises(MeasureError, match="has not settled"):
        startup.settle(t, v, 0.6)


def test_jitter_at_the_end_fails():
    # the last ten periods 1.5 % either side of F_LO average to within 0.1 % of the ten before
    frequencies = approach()
    frequencies[50:] = F_LO * (1 + 0.015 * (-1) ** np.arange(10))
    t, v, _ = chirp(frequencies)
    with pytest.raises(MeasureError, match="among the last 10"):
        startup.settle(t, v, 0.6)


@pytest.mark.parametrize("count, fails", [(20, False), (19, True)])
def test_twenty_periods(count, fails):
    t, v, rises = chirp(np.full(count, F_LO))
    if fails:
        with pytest.raises(MeasureError, match="20 rising crossings of 0.6 V, 21 needed"):
            startup.settle(t, v, 0.6)
    else:
        assert startup.settle(t, v, 0.6)[0] == pytest.approx(rises[0], abs=1e-15)


def test_flat_lo_fails():
    t = np.linspace(0, 40e-9, 4001)
    with pytest.raises(MeasureError, match="0 rising crossings"):
        startup.settle(t, np.full(t.size, 0.47), 0.6)


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_IREF"])
def test_missing_environment_fails(tmp_path, missing):
    env = environment(tmp_path)
    del env[missing]
    assert missing in bench("startup", env).stderr


def test_garbled_supply_fails(tmp_path):
    assert bench("startup", environment(tmp_path) | {"SIGNOFF_VDD": "-1.2"}).stderr.startswith("startup: ")


# simulations
def edges(folder, head, stop):
    """The first EDGES rises of LO and rises 25 and 35, timed by ngspice's meas in a run of the bench's deck."""
    lines = [f"meas tran rise{index} when v(lo)=0.6 rise={index}" for index in (*range(1, EDGES + 1), 25, 35)]
    lines.append("echo EDGES " + " ".join(f"$&rise{index}" for index in (*range(1, EDGES + 1), 25, 35)))
    text = power.deck(head, NETLIST, CODE, 1.2, 10e-6, stop).replace(".endc", "\n".join(lines) + "\n.endc")
    power.simulate(folder, "edges", text, stop)
    match = re.search(r"^EDGES (.+)$", (folder / "edges" / "edges.out").read_text(), re.M)
    assert match, "ngspice printed no edges"
    return np.array([float(value) for value in match.group(1).split()])


def test_settling_matches_ngspice_edges(tmp_path):
    stop = 20e-9
    head = header(tmp_path)
    with ThreadPoolExecutor(2) as pool:
        ours = pool.submit(startup.run, tmp_path, head, NETLIST, CODE, 1.2, 10e-6, stop)
        other = pool.submit(edges, tmp_path, head, stop)
        (time, final, _), found = ours.result(), other.result()

    early, late = found[:EDGES], found[EDGES:]
    final_ngspice = 10 / (late[1] - late[0])
    assert final == pytest.approx(final_ngspice, rel=2e-4)

    # the rise that ends the last of the early periods outside 1 %
    outside = np.flatnonzero(np.abs(1 / np.diff(early) / final_ngspice - 1) > 0.01)
    assert not outside.size or outside[-1] < EDGES - 3, "LO settles later than the edges timed here"
    assert time == pytest.approx(early[outside[-1] + 1 if outside.size else 0], abs=1e-12)
