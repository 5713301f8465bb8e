"""The power bench's figures on waveforms of known answer and against a resistor's current, and its refusals."""

import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from aquit import lo_deck
from aquit.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import drift  # noqa: E402
import drift_study  # noqa: E402
import power  # noqa: E402

NETLIST = pathlib.Path(os.environ.get("AQUIT_LO_NETLIST", lo_deck.NETLIST))
CODE = 157

# runs long enough for 40 periods down to 2.0 GHz, so that CODE need not sit at 2.36 GHz
F_SLOWEST = 2.0e9
F_LO = 2.36e9
PERIOD = 1 / F_LO
EDGE = 20e-12
BASE = 200e-6
SPIKE = 1e-3
SPIKE_WIDTH = 40e-12
START = 6e-9


def waveforms(rises, stop, glitch=False):
    """(t, v(lo), i(vsup), i(vref)): a 1.2 V square rising at rises with 50 % duty, and a supply
    delivering BASE plus a triangle of SPIKE peak and SPIKE_WIDTH base from each rise, sampled at
    every corner and every 5 ps."""
    lo_corners, lo_levels, current_corners, current_levels = [], [], [], []
    for rise, after in zip(rises[:-1], rises[1:]):
        fall = rise + (after - rise) / 2
        lo_corners += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        lo_levels += [0.0, 1.2, 1.2, 0.0]
        if glitch:
            dip = rise + (after - rise) / 4
            lo_corners[-2:-2] = [dip - 5e-12, dip, dip + 5e-12]
            lo_levels[-2:-2] = [1.2, 0.0, 1.2]
        current_corners += [rise, rise + SPIKE_WIDTH / 2, rise + SPIKE_WIDTH]
        current_levels += [BASE, BASE + SPIKE, BASE]
    corners = [c for c in lo_corners + current_corners if 0 < c < stop]
    t = np.unique(np.concatenate([np.arange(0, stop, 5e-12), [stop], corners]))
    lo = np.interp(t, lo_corners, lo_levels)
    supply = -np.interp(t, current_corners, current_levels, left=BASE, right=BASE)
    return t, lo, supply, np.full(t.size, -10e-6)


def steady(t0=270e-12, last=60, tail=0.6):
    """Rises at t0 + n T up to n = last + 1, sampled to t0 + (last + tail) T."""
    rises = t0 + PERIOD * np.arange(-1, last + 2)
    return waveforms(rises, t0 + (last + tail) * PERIOD)


# hand calculation
def test_current_over_whole_periods():
    # T = 423.729 ps; rises at 270 ps + n T, the first after 6 ns is n = 14 at 6202.2 ps and the
    # last before the end n = 60, so 46 periods; each spike is 1 mA x 40 ps / 2 = 20 fC, so
    # 200 uA + 20 fC x 2.36 GHz = 247.2 uA
    found = power.figures(*steady(), 1.2)
    assert found["periods"] == 46
    assert found["idd_ua"] == pytest.approx(247.2, abs=0.01)
    assert found["iref_ua"] == pytest.approx(10, abs=1e-9)


def test_window_is_whole_periods_of_lo():
    # from 6 ns rather than the first rise: 46 spikes, 920 fC, in 46 T + 202.2 ps = 19.694 ns, so
    # 246.715 uA; to the end of the run rather than the last rise: 47 spikes, 940 fC, in 46.6 T =
    # 19.746 ns, so 247.605 uA
    t, lo, supply, _ = steady()
    first, last, count = power.window(t, lo, 0.6, START)
    assert (first, last, count) == (pytest.approx(270e-12 + 14 * PERIOD, rel=1e-9),
                                    pytest.approx(270e-12 + 60 * PERIOD, rel=1e-9), 46)
    assert -power.mean_between(t, supply, START, last) * 1e6 == pytest.approx(246.715, abs=0.002)
    assert -power.mean_between(t, supply, first, t[-1]) * 1e6 == pytest.approx(247.605, abs=0.002)


def test_mean_of_a_ramp():
    # a ramp from 0 to 1 over 1 s, averaged from 0.25 to 0.75 s at points between samples
    t = np.array([0.0, 0.1, 0.5, 1.0])
    assert power.mean_between(t, t, 0.25, 0.75) == pytest.approx(0.5)
    assert power.mean_between(t, t ** 2, 0.0, 1.0) == pytest.approx(0.1 * 0.01 / 2 + 0.4 * 0.26 / 2 + 0.5 * 1.25 / 2)


@pytest.mark.parametrize("periods, fails", [(40, False), (39, True)])
def test_forty_periods(periods, fails):
    # the run ends 0.6 T after rise 60, so a start half a period before rise 60 - periods leaves periods
    t, lo, supply, reference = steady()
    start = 270e-12 + (60 - periods - 0.5) * PERIOD
    if fails:
        with pytest.raises(MeasureError, match="40 periods need 41"):
            power.figures(t, lo, supply, reference, 1.2, start=start)
    else:
        assert power.figures(t, lo, supply, reference, 1.2, start=start)["periods"] == 40


@pytest.mark.parametrize("stretch, fails", [(0.0098, False), (0.0102, True)])
def test_one_long_period_in_the_trim(stretch, fails):
    # the third period after 6 ns is stretched: spread (longest - shortest) / mean = stretch / (1 + stretch / 10)
    rises = 270e-12 + PERIOD * np.arange(-1, 30)
    rises[18:] += stretch * PERIOD
    t, lo, _, _ = waveforms(rises, rises[-1])
    if fails:
        with pytest.raises(MeasureError, match="misses VDD/2"):
            power.steady_frequency(t, lo, 1.2)
    else:
        assert power.steady_frequency(t, lo, 1.2) == pytest.approx(F_LO / (1 + stretch / 10), rel=1e-9)


def test_missed_edge_in_the_trim_fails():
    t, lo, _, _ = steady()
    rise = 270e-12 + 16 * PERIOD
    lo = np.where((t > rise - PERIOD / 4) & (t < rise + 3 * PERIOD / 4), 0.4 * lo, lo)
    with pytest.raises(MeasureError, match="misses VDD/2"):
        power.steady_frequency(t, lo, 1.2)


def test_crossings_and_spectrum_agree():
    found = power.figures(*steady(), 1.2)
    assert found["lo_ghz"] == pytest.approx(2.36, rel=1e-9)
    assert found["f_fft_ghz"] == pytest.approx(2.36, abs=2e-4)
    assert found["f_disagree_mhz"] < 0.2


def test_spectrum_sees_only_the_window():
    # 2.0 GHz until 5.5 ns, then 2.36 GHz; the whole run's spectrum is pulled 0.96 MHz
    early = np.arange(-1, 12) / 2.0e9
    late = early[-1] + PERIOD * np.arange(1, 50)
    t, lo, supply, reference = waveforms(np.concatenate([early, late]), late[-2] + 0.5 * PERIOD)
    found = power.figures(t, lo, supply, reference, 1.2)
    assert found["lo_ghz"] == pytest.approx(2.36, rel=1e-9)
    assert found["f_disagree_mhz"] < 0.2
    whole = power.fft_frequency(t, lo, 0)
    assert abs(whole - F_LO) > 0.5e6


def test_double_crossings_show_as_disagreement():
    # a dip through VDD/2 in each high phase doubles the rises, so crossings read 4.72 GHz
    t0, last = 270e-12, 60
    rises = t0 + PERIOD * np.arange(-1, last + 2)
    found = power.figures(*waveforms(rises, t0 + (last + 0.6) * PERIOD, glitch=True), 1.2)
    assert found["lo_ghz"] == pytest.approx(4.72, rel=0.01)
    assert found["f_fft_ghz"] == pytest.approx(2.36, abs=1e-3)
    assert found["f_disagree_mhz"] == pytest.approx(2360, rel=0.02)


# refusals
def test_supply_that_sinks_current_fails():
    t, lo, supply, reference = steady()
    with pytest.raises(MeasureError, match="VDD current"):
        power.figures(t, lo, -supply, reference, 1.2)
    with pytest.raises(MeasureError, match="IREF current"):
        power.figures(t, lo, supply, -reference, 1.2)


def test_lo_below_half_vdd_fails():
    t, lo, supply, reference = steady()
    with pytest.raises(MeasureError, match="0 rising crossings"):
        power.figures(t, 0.47 * lo / 1.2, supply, reference, 1.2)


def runner(monkeypatch, result, wave=True):
    """lo_deck.simulate replaced: RESULT gives result, and wave.txt holds three rows unless wave is False."""
    def fake(folder, name, text):
        if wave:
            (folder / "wave.txt").write_text("0 0.1 -2e-4 -1e-5\n1e-9 1.1 -2e-4 -1e-5\n2e-9 0.1 -2e-4 -1e-5\n")
        return result
    monkeypatch.setattr(lo_deck, "simulate", fake)


@pytest.mark.parametrize("short, fails", [(0.9e-5, False), (1.1e-5, True)])
def test_transient_end_at_the_limit(monkeypatch, tmp_path, short, fails):
    runner(monkeypatch, [2e-9 * (1 - short)])
    if fails:
        with pytest.raises(drift.BenchError, match="ends at"):
            power.simulate(tmp_path, "end", "deck", 2e-9)
    else:
        assert power.simulate(tmp_path, "end", "deck", 2e-9)[0][-1] == 2e-9


def test_missing_wave_fails(monkeypatch, tmp_path):
    # a wave.txt left by an earlier run of the same name must not be read
    runner(monkeypatch, [2e-9])
    power.simulate(tmp_path, "again", "deck", 2e-9)
    runner(monkeypatch, [2e-9], wave=False)
    with pytest.raises(drift.BenchError, match="cannot read"):
        power.simulate(tmp_path, "again", "deck", 2e-9)


def test_two_numbers_in_result_fail(monkeypatch, tmp_path):
    runner(monkeypatch, [2e-9, 2e-9])
    with pytest.raises(drift.BenchError):
        power.simulate(tmp_path, "two", "deck", 2e-9)


def environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return env | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                  "SIGNOFF_NETLIST": str(NETLIST), "SIGNOFF_VDD": "1.2", "SIGNOFF_IREF": "1e-5"}


def bench(name, env):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py")], capture_output=True,
                          text=True, env=env, timeout=60)
    assert done.returncode != 0
    assert " = " not in done.stdout
    return done


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                     "SIGNOFF_IREF"])
def test_missing_environment_fails(tmp_path, missing):
    env = environment(tmp_path)
    del env[missing]
    assert missing in bench("power", env).stderr


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", "1.2 V"), ("SIGNOFF_VDD", "nan"),
                                         ("SIGNOFF_IREF", "10u"), ("SIGNOFF_IREF", "-1e-5")])
def test_garbled_numbers_fail(tmp_path, name, value):
    assert bench("power", environment(tmp_path) | {name: value}).stderr.startswith("power: ")


# simulations
def header(folder):
    return drift_study.header(folder, "tt", "typ", 27, 10e-6, 1.2, 0)


def test_broken_netlist_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt aquit_lo VDD VSS\n.ends\n")
    with pytest.raises(drift.BenchError, match="ngspice exit"):
        power.lo_frequency(tmp_path, header(tmp_path), broken, CODE, 1.2, 10e-6)


def test_short_transient_fails(tmp_path):
    text = power.deck(header(tmp_path), NETLIST, CODE, 1.2, 10e-6, 1e-9)
    with pytest.raises(drift.BenchError, match="ends at"):
        power.simulate(tmp_path, "short", text, 2e-9)


def with_resistor(folder, head, stop):
    """figures of the bench's deck with 12 kohm more from VDD to ground, 100 uA at 1.2 V."""
    text = power.deck(head, NETLIST, CODE, 1.2, 10e-6, stop).replace(".control", "Rextra VDD 0 12k\n.control")
    return power.figures(*power.simulate(folder, "resistor", text, stop), 1.2)


def test_resistor_draws_its_current(tmp_path):
    # the drift bench's deck times I1's output with meas and hangs IREF from VDD
    head = header(tmp_path)
    stop = drift.SETTLE + (power.PERIODS + 2) / F_SLOWEST
    (tmp_path / "drift").mkdir()
    with ThreadPoolExecutor(3) as pool:
        ours = pool.submit(power.long_run, tmp_path, head, NETLIST, CODE, 1.2, 10e-6, F_SLOWEST)
        loaded = pool.submit(with_resistor, tmp_path, head, stop)
        other = pool.submit(drift.simulate, tmp_path / "drift", head, NETLIST, 27, CODE, 1.2, 10e-6)
        ours, loaded, other = ours.result(), loaded.result(), other.result()

    assert loaded["idd_ua"] - ours["idd_ua"] == pytest.approx(100, abs=0.5)
    assert ours["iref_ua"] == pytest.approx(10, rel=1e-4)
    assert ours["lo_ghz"] * 1e9 == pytest.approx(other, rel=5e-4)
    assert ours["periods"] >= power.PERIODS


@pytest.mark.parametrize("start, code, fails", [(1.9933e9, 255, False), (1.9927e9, 255, True),
                                               (2.3697e9, 0, False), (2.3703e9, 0, True)])
def test_target_out_of_reach_fails(monkeypatch, tmp_path, start, code, fails):
    # 1.4 MHz a code: code 255 lands 9.7 or 10.3 MHz below 2.36 GHz, code 0 as far above
    monkeypatch.setattr(power, "lo_frequency", lambda *args, **kwargs: start + 1.4e6 * args[3])
    monkeypatch.setattr(power.drift, "probe", lambda *args: start + 1.4e6 * 128)
    if fails:
        with pytest.raises(MeasureError, match=f"out of reach: code {code} "):
            power.trim(tmp_path, "header", "netlist", 1.2, 10e-6)
    else:
        assert power.trim(tmp_path, "header", "netlist", 1.2, 10e-6)[0] == code


def test_slow_ring_is_refused_after_one_run(monkeypatch, tmp_path):
    codes = []

    def measure(*args, **kwargs):
        codes.append(args[3])
        return 1.0e9 + 1e6 * args[3]

    monkeypatch.setattr(power, "lo_frequency", measure)
    monkeypatch.setattr(power.drift, "probe", lambda *args: pytest.fail("the trim ran"))
    with pytest.raises(MeasureError, match="out of reach: code 255 "):
        power.trim(tmp_path, "header", "netlist", 1.2, 10e-6)
    assert codes == [255]
