"""LO and LOB duty, LO-to-LOB skew and swing, in aquit.measure and through benches/tune_post.py."""

import math
import pathlib
import tomllib

import numpy as np
import pytest

from aquit import measure
from aquit.measure import MeasureError
from conftest import run, square, write_tune_run, write_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "measure" / "tune_wave"
CODES = np.arange(256)
FREQUENCIES = 2.2e9 + 2e6 * CODES
PERIOD = 1 / 2.36e9
PS = 1e-12


def limits():
    rows = tomllib.loads((ROOT / "signoff" / "lo.limits.toml").read_text())["spec"]
    return {row["name"]: row for row in rows}


def pair(late_fall=0.0, late_rise=0.0, duty=0.5, first=0.3e-9, periods=14, extra=300):
    """LO and LOB at 2.36 GHz, LO rising at first + n T; LOB falls late_fall (a list per period, or one
    value) after each LO rise and rises late_rise after each LO fall; samples at the corners and between."""
    count = periods + 4
    rises = first + np.arange(-2, count - 2) * PERIOD
    falls = rises + duty * PERIOD
    lo = square(rises, falls, "rise")
    lob = square(falls + np.broadcast_to(late_rise, count), rises + np.broadcast_to(late_fall, count), "fall")

    stop = first + periods * PERIOD
    spread = np.random.default_rng(7).uniform(0, stop, extra * periods)
    t = np.unique(np.concatenate([[0.0, stop], spread, lo[0], lob[0]]))
    t = t[(t >= 0) & (t <= stop)]
    return t, np.interp(t, *lo), np.interp(t, *lob)


def per_period(value, at, base=2 * PS, count=18):
    """base in every period of pair()'s list, value in period at (counted from the first rise at 0.3 ns)."""
    found = np.full(count, base)
    found[at + 2] = value
    return found


# skew by hand
@pytest.mark.parametrize("late", [10.001 * PS, 9.999 * PS, -10.001 * PS, -9.999 * PS],
                         ids=["late_outside", "late_inside", "early_outside", "early_inside"])
def test_skew_just_past_ten_ps(late):
    rows = limits()
    for rising, falling in ((late, 0.0), (0.0, late)):
        t, lo, lob = pair(rising, falling)
        found = measure.skew(t, lo, lob, 0.6, 0.5e-9)
        assert found == pytest.approx((abs(rising), abs(falling)), abs=1e-16)
        assert (max(found) / PS > rows["skew"]["max"]) == (abs(late) > 10 * PS)


@pytest.mark.parametrize("rising,falling", [(8 * PS, 3 * PS), (3 * PS, 8 * PS), (-8 * PS, 3 * PS),
                                            (3 * PS, -8 * PS)])
def test_skew_edges_kept_apart(rising, falling):
    # LOB falling 8 ps after LO rises and rising 3 ps after LO falls must not read (3, 8) or (8, 8)
    t, lo, lob = pair(rising, falling)
    assert measure.skew(t, lo, lob, 0.6, 0.5e-9) == pytest.approx((abs(rising), abs(falling)), abs=1e-16)

    # the other way round: LOB rising against LO falling
    assert measure.skew(t, lob, lo, 0.6, 0.5e-9) == pytest.approx((abs(falling), abs(rising)), abs=1e-16)


@pytest.mark.parametrize("at", [0, 4, 9], ids=["first", "middle", "last"])
def test_skew_largest_over_periods(at):
    # 10 periods from the first LO rise after 0.5 ns, the rise at 0.3 ns + T: periods 1 to 10
    t, lo, lob = pair(per_period(7 * PS, at + 1), per_period(-6 * PS, 9 - at + 1))
    assert measure.skew(t, lo, lob, 0.6, 0.5e-9) == pytest.approx((7 * PS, 6 * PS), abs=1e-16)


@pytest.mark.parametrize("at,start,periods", [(0, 0, 10), (11, 0.5e-9, 11)], ids=["before", "after"])
def test_skew_outside_periods_not_counted(at, start, periods):
    # 40 ps in period 0 (before 0.5 ns) or period 11 (after the tenth), seen once the window takes it in
    t, lo, lob = pair(per_period(40 * PS, at), per_period(-40 * PS, at))
    assert measure.skew(t, lo, lob, 0.6, 0.5e-9) == pytest.approx((2 * PS, 2 * PS), abs=1e-16)
    assert measure.skew(t, lo, lob, 0.6, start, periods) == pytest.approx((40 * PS, 40 * PS), abs=1e-16)


def test_skew_pair_cut_off_refused():
    # LO rises 2 ps after the data begins and LOB fell 5 ps before it: the nearest fall is not in the data
    t, lo, lob = pair(-5 * PS, 0.0, first=2 * PS)
    with pytest.raises(MeasureError):
        measure.skew(t, lo, lob, 0.6, 0)
    assert measure.skew(t, lo, lob, 0.6, 10 * PS) == pytest.approx((5 * PS, 0), abs=1e-16)


@pytest.mark.parametrize("case", ["flat", "only_rises", "too_few", "nan", "lengths", "level"])
def test_skew_refuses(case):
    t, lo, lob = pair()
    level, periods = 0.6, 10
    if case == "flat":
        lob = np.full_like(t, 1.2)
    elif case == "only_rises":
        lob = np.where(t < 1e-9, 0.0, 1.2)
    elif case == "too_few":
        periods = 14
    elif case == "nan":
        lob[100] = math.nan
    elif case == "lengths":
        lob = lob[:-1]
    else:
        level = math.inf
    with pytest.raises(MeasureError):
        measure.skew(t, lo, lob, level, 0.5e-9, periods)


def test_duty_and_skew_agree():
    # LOB falls 6 ps late and rises 4 ps early, so it is low 10 ps less than LO is high:
    # 42 % LO leaves LOB high 58 % + 10 ps / 423.729 ps = 60.36 %
    t, lo, lob = pair(6 * PS, -4 * PS, duty=0.42)
    assert measure.duty(t, lo, 0.6, 0.5e-9) == pytest.approx(42, abs=1e-6)
    assert measure.duty(t, lob, 0.6, 0.5e-9) == pytest.approx(58 + 100 * 10 * PS / PERIOD, abs=1e-6)
    assert measure.duty(t, lob, 0.6, 0.5e-9) == pytest.approx(60.36, abs=1e-2)
    assert measure.skew(t, lo, lob, 0.6, 0.5e-9) == pytest.approx((6 * PS, 4 * PS), abs=1e-16)


# swing
@pytest.mark.parametrize("low,high,passes", [(0.119, 1.081, True), (0.121, 1.081, False), (0.119, 1.079, False),
                                              (-0.05, 1.25, True)])
def test_rail_to_rail_at_ten_percent(low, high, passes):
    t, lo, _ = pair()
    v = low + lo / 1.2 * (high - low)
    assert measure.swing(t, v, 0.5e-9) == pytest.approx((low, high), abs=1e-12)
    if passes:
        assert measure.rail_to_rail(t, v, 1.2, 0.5e-9) == pytest.approx((low, high), abs=1e-12)
    else:
        with pytest.raises(MeasureError):
            measure.rail_to_rail(t, v, 1.2, 0.5e-9)


def test_swing_from_start_on():
    # full swing before 1 ns, 0.3 to 0.9 V after it: seen only from 1 ns on
    t, lo, _ = pair()
    v = np.where(t < 1e-9, lo, 0.3 + lo / 2)
    assert measure.swing(t, v, 0) == pytest.approx((0, 1.2), abs=1e-12)
    assert measure.swing(t, v, 1e-9) == pytest.approx((0.3, 0.9), abs=1e-12)
    measure.rail_to_rail(t, v, 1.2, 0)
    with pytest.raises(MeasureError):
        measure.rail_to_rail(t, v, 1.2, 1e-9)


@pytest.mark.parametrize("supply,margin,start", [(0, 0.1, 0), (-1.2, 0.1, 0), (math.nan, 0.1, 0), (1.2, 0.5, 0),
                                                 (1.2, 0, 0), (1.2, 0.1, 1.0), (1.2, 0.1, math.nan)])
def test_rail_to_rail_refuses(supply, margin, start):
    t, lo, _ = pair()
    with pytest.raises(MeasureError):
        measure.rail_to_rail(t, lo, supply, start, margin)


# post script
def post(folder, monkeypatch, vdd="1.2"):
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    return run("tune_post.py", folder)


def spread(values):
    """Other codes a little inside the extremes, so that no two codes tie."""
    return {code: values + 0.001 * (code % 7) for code in CODES}


@pytest.mark.parametrize("low,high", [(44.99, 55.01), (45.01, 54.99)], ids=["outside", "inside"])
@pytest.mark.parametrize("low_code,high_code", [(3, 250), (250, 3)], ids=["low_first", "high_first"])
def test_post_duty_at_limits(low, high, low_code, high_code, tmp_path, monkeypatch):
    rows = limits()
    duty = spread(50.0) | {low_code: low, high_code: high}
    write_tune_run(tmp_path, CODES, FREQUENCIES, lo_duty=duty)
    done, figures = post(tmp_path, monkeypatch)
    assert done.returncode == 0, done.stderr

    # without skew, LOB is high while LO is low
    assert figures["duty_lo_min_pct"] == pytest.approx(low, abs=1e-5)
    assert figures["duty_lo_max_pct"] == pytest.approx(high, abs=1e-5)
    assert figures["duty_lob_min_pct"] == pytest.approx(100 - high, abs=1e-5)
    assert figures["duty_lob_max_pct"] == pytest.approx(100 - low, abs=1e-5)
    assert figures["skew_max_ps"] == pytest.approx(0, abs=1e-5)
    assert f"lowest LO duty at code {low_code}, highest at code {high_code}" in done.stderr
    assert f"lowest LOB duty at code {high_code}, highest at code {low_code}" in done.stderr

    outside = low < 45
    assert (figures["duty_lo_min_pct"] < rows["duty_lo_low"]["min"]) == outside
    assert (figures["duty_lo_max_pct"] > rows["duty_lo_high"]["max"]) == outside
    assert (figures["duty_lob_min_pct"] < rows["duty_lob_low"]["min"]) == outside
    assert (figures["duty_lob_max_pct"] > rows["duty_lob_high"]["max"]) == outside


@pytest.mark.parametrize("large", [10.001, 9.999, -10.001, -9.999],
                         ids=["late_outside", "late_inside", "early_outside", "early_inside"])
@pytest.mark.parametrize("larger", ["rising", "falling"])
def test_post_skew_at_limit(large, larger, tmp_path, monkeypatch):
    rows = limits()

    # the larger skew at code 7 on one edge, 6 ps at code 200 on the other, 1 to 4 ps elsewhere
    base = {code: (1 + code % 4) * PS for code in CODES}
    big, small = (7, 200) if larger == "rising" else (200, 7)
    rising = base | {big: large * PS}
    falling = {code: -value for code, value in base.items()} | {small: -6 * PS}
    if larger == "falling":
        rising, falling = falling, rising
    write_tune_run(tmp_path, CODES, FREQUENCIES, rise_skew=rising, fall_skew=falling)
    done, figures = post(tmp_path, monkeypatch)
    assert done.returncode == 0, done.stderr

    code = 7 if larger == "rising" else 200
    assert figures["skew_max_ps"] == pytest.approx(abs(large), abs=1e-5)
    assert f"largest skew at code {code}, LO {larger}" in done.stderr
    assert (figures["skew_max_ps"] > rows["skew"]["max"]) == (abs(large) > 10)


def test_post_skew_first_edge_near_file_start(tmp_path, monkeypatch):
    # at code 73 the first LO rise is 0.015 T = 6.4 ps into the file, and LOB, falling 8 ps early,
    # fell before the file begins, so the pairs are taken from the second LO rise on
    write_tune_run(tmp_path, CODES, FREQUENCIES, rise_skew={73: -8 * PS})
    t, lo, lob = measure.read_wrdata(tmp_path / "tune_wave_73.txt", 3)
    assert measure.crossings(t, lo, 0.6)[0] - t[0] == pytest.approx(0.015 / FREQUENCIES[73], abs=1e-15)
    assert measure.crossings(t, lob, 0.6, "fall")[0] - t[0] > 0.5 / FREQUENCIES[73]

    done, figures = post(tmp_path, monkeypatch)
    assert done.returncode == 0, done.stderr
    assert figures["skew_max_ps"] == pytest.approx(8, abs=1e-5)
    assert "largest skew at code 73, LO rising" in done.stderr


def test_post_ngspice_case(monkeypatch):
    # tune_wave.sp: PULSE pairs with 20 ps edges; see its table of periods, LO high times and LOB offsets
    done, figures = post(CASE, monkeypatch)
    assert done.returncode == 0, done.stderr
    hand = {"f_code0_ghz": 1 / 450e-3, "f_code255_ghz": 1 / 399e-3, "min_step_mhz": (1 / 449 - 1 / 450) * 1e6,
            "max_step_mhz": (1 / 399 - 1 / 400) * 1e6, "codes": 4,
            "duty_lo_min_pct": 100 * 179.6 / 400, "duty_lo_max_pct": 100 * 247 / 449,
            "duty_lob_min_pct": 100 * 198 / 449, "duty_lob_max_pct": 100 * 218.9 / 400, "skew_max_ps": 10.5}
    assert figures == pytest.approx(hand, abs=1e-4)
    assert figures["duty_lo_min_pct"] == pytest.approx(44.9, abs=1e-4)
    assert figures["duty_lob_max_pct"] == pytest.approx(54.725, abs=1e-4)
    assert "lowest LO duty at code 254, highest at code 1" in done.stderr
    assert "lowest LOB duty at code 1, highest at code 254" in done.stderr
    assert "largest skew at code 254, LO falling" in done.stderr

    # the wave files hold the window from 1 ns on, as the bench writes from its settling time
    t, _, _ = measure.read_wrdata(CASE / "tune_wave_0.txt", 3)
    assert 1e-9 <= t[0] < 1.01e-9
    assert np.ptp(np.diff(t)) > 1e-12


# post script refusals
def broken(case, folder):
    write_tune_run(folder, CODES, FREQUENCIES)
    path = folder / "tune_wave_17.txt"
    t, lo, lob = measure.read_wrdata(path, 3)
    if case == "missing":
        path.unlink()
    elif case == "empty":
        path.write_text("")
    elif case == "garbled":
        path.write_text(path.read_text().replace("e-09", "x-09", 1))
    elif case == "columns":
        write_wrdata(path, t, lo)
    elif case == "nan":
        lob[5] = math.nan
        write_wrdata(path, t, lo, lob)
    elif case == "short":
        keep = t < t[0] + 9 / FREQUENCIES[17]
        write_wrdata(path, t[keep], lo[keep], lob[keep])
    elif case == "lo_low":
        write_wrdata(path, t, lo * 1.079 / 1.2, lob)
    elif case == "lob_high":
        write_wrdata(path, t, lo, 0.121 + lob * (1.2 - 0.121) / 1.2)
    elif case == "lob_flat":
        write_wrdata(path, t, lo, np.full_like(t, 0.6))
    elif case == "lob_stuck":
        write_wrdata(path, t, lo, np.where(t < t[0] + 3e-9, lob, 1.2))


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "columns", "nan", "short", "lo_low", "lob_high",
                                  "lob_flat", "lob_stuck"])
def test_post_refuses_wave(case, tmp_path, monkeypatch):
    broken(case, tmp_path)
    done, _ = post(tmp_path, monkeypatch)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "tune_post: code 17:" in done.stderr


@pytest.mark.parametrize("vdd", ["", "1.2 V", "nan", "0", "-1.2"])
def test_post_refuses_supply(vdd, tmp_path, monkeypatch):
    write_tune_run(tmp_path, CODES, FREQUENCIES)
    done, _ = post(tmp_path, monkeypatch, vdd)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_VDD" in done.stderr


def test_post_supply_sets_levels(tmp_path, monkeypatch):
    # a 1.2 V swing judged against 1.5 V neither reaches 90 % of it nor crosses at the right level
    write_tune_run(tmp_path, CODES, FREQUENCIES)
    assert post(tmp_path, monkeypatch, "1.2")[0].returncode == 0
    done, _ = post(tmp_path, monkeypatch, "1.5")
    assert done.returncode != 0
    assert "does not reach" in done.stderr
