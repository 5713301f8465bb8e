import math
import pathlib
import re
import shutil
import tomllib

import numpy as np
import pytest

from aquit import measure
from aquit.measure import MeasureError
from conftest import run, write_tune_run, write_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
CODES = 256
F_LO = 2.36e9
PERIOD = 1 / F_LO


def limits():
    rows = tomllib.loads((ROOT / "signoff" / "lo.limits.toml").read_text())["spec"]
    return {row["name"]: row for row in rows}


def trapezoid(duty=0.4, t0=37e-12, periods=14, edge=20e-12, extra=400):
    """1.2 V square at F_LO with edges centred on t0 + n T and t0 + (n + duty) T, sampled at every corner."""
    corners, levels = [], []
    for n in range(-1, periods + 1):
        rise = t0 + n * PERIOD
        fall = rise + duty * PERIOD
        corners += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, 1.2, 1.2, 0.0]

    # uneven samples between the corners, as an adaptive step gives
    stop = periods * PERIOD
    spread = np.random.default_rng(5).uniform(0, stop, extra * periods)
    t = np.unique(np.concatenate([[0.0, stop], spread, [c for c in corners if 0 < c < stop]]))
    return t, np.interp(t, corners, levels)


def sine(t0=37e-12, periods=14, per_period=1000):
    t = np.linspace(0, periods * PERIOD, periods * per_period + 1)
    return t, 0.6 + 0.5 * np.sin(2 * np.pi * F_LO * (t - t0))



# hand calculation
def test_sine_crossings():
    # T = 1 / 2.36 GHz = 423.72881 ps; rises at 37 ps + n T, falls half a period later
    t, v = sine()
    rises = measure.crossings(t, v, 0.6)
    falls = measure.crossings(t, v, 0.6, "fall")
    assert rises[:3] / PERIOD == pytest.approx(37e-12 / PERIOD + np.arange(3), abs=1e-6)
    assert falls[:3] / PERIOD == pytest.approx(37e-12 / PERIOD + 0.5 + np.arange(3), abs=1e-6)

    found, spread = measure.frequency(t, v, 0.6, 1e-9)
    assert found == pytest.approx(F_LO, rel=1e-6)
    assert spread < 1e-6
    assert measure.duty(t, v, 0.6, 1e-9) == pytest.approx(50, abs=1e-4)
    assert measure.fft_frequency(t, v, 1e-9) == pytest.approx(found, rel=1e-3)


def test_square_forty_percent():
    # high from t0 + n T to t0 + (n + 0.4) T at 0.6 V, so 40 % and exactly F_LO
    t, v = trapezoid()
    found, spread = measure.frequency(t, v, 0.6, 0.5e-9)
    assert found == pytest.approx(F_LO, rel=1e-6)
    assert spread < 1e-6
    assert measure.duty(t, v, 0.6, 0.5e-9) == pytest.approx(40, abs=1e-6)

    # third rise, the first after 0.5 ns, at t0 + 2 T = 37 + 847.45763 ps
    assert measure.crossings(t, v, 0.6)[2] == pytest.approx(37e-12 + 2 * PERIOD, rel=1e-9)


@pytest.mark.parametrize("start", [0, 100e-12], ids=["whole", "part"])
def test_fft_twenty_periods(start):
    t, v = trapezoid(periods=20)
    found, _ = measure.frequency(t, v, 0.6, start, periods=18)
    assert measure.fft_frequency(t, v, start) == pytest.approx(found, rel=1e-3)


def test_both_edges_not_counted():
    # 14 periods hold 14 rises and 14 falls; counting both would read 2 F_LO with a 0.4 / 0.6 T spread
    t, v = trapezoid(periods=14)
    assert measure.crossings(t, v, 0.6).size == 14
    for edge in ("rise", "fall"):
        found, spread = measure.frequency(t, v, 0.6, 0, edge=edge)
        assert found == pytest.approx(F_LO, rel=1e-6)
        assert spread < 1e-6


def test_edges_not_swapped():
    # slow ramp over 0.8 T, fast drop over 0.2 T: 0.6 V is crossed rising at 0.4 T and falling at 0.9 T
    corners = np.arange(-1, 15) * PERIOD
    corners = np.sort(np.concatenate([corners, corners + 0.8 * PERIOD]))
    levels = np.tile([0.0, 1.2], corners.size // 2)
    t = np.linspace(0, 14 * PERIOD, 14 * 500 + 1)
    v = np.interp(t, corners, levels)
    assert measure.crossings(t, v, 0.6)[0] == pytest.approx(0.4 * PERIOD, rel=1e-9)
    assert measure.crossings(t, v, 0.6, "fall")[0] == pytest.approx(0.9 * PERIOD, rel=1e-9)
    assert measure.duty(t, v, 0.6, 0) == pytest.approx(50, abs=1e-6)

    # 40 % square: 60 would mean the edges were swapped
    t, v = trapezoid()
    assert measure.duty(t, v, 0.6, 0) == pytest.approx(40, abs=1e-6)
    assert measure.crossings(t, v, 0.6, "fall")[0] == pytest.approx(37e-12 + 0.4 * PERIOD, rel=1e-9)


def test_ngspice_waveform():
    # PULSE from 0.3 ns with 20 ps edges and a 0.4 T - 20 ps top: rises at 0.31 ns + n T, 40 %
    t, v = measure.read_wrdata(CASES / "lo_pulse_wave.txt", 2)
    assert np.ptp(np.diff(t)) > 1e-12
    assert measure.crossings(t, v, 0.6)[0] == pytest.approx(0.31e-9, rel=1e-6)
    found, spread = measure.frequency(t, v, 0.6, 1e-9)
    assert found == pytest.approx(F_LO, rel=1e-6)
    assert spread < 1e-5
    assert measure.duty(t, v, 0.6, 1e-9) == pytest.approx(40, abs=1e-4)
    assert measure.fft_frequency(t, v, 1e-9) == pytest.approx(found, rel=1e-3)


# too few crossings
def test_ten_periods_need_eleven_rises():
    # rises at t0 + n T for n = 0 .. 13 and 0.3 ns falls between n = 0 and 1, so 13 rises after it
    t, v = trapezoid(periods=14)
    assert measure.frequency(t, v, 0.6, 0.3e-9, periods=12)[0] == pytest.approx(F_LO, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.6, 0.3e-9, periods=13)
    with pytest.raises(MeasureError):
        measure.duty(t, v, 0.6, 0.3e-9, periods=13)


@pytest.mark.parametrize("case", ["flat", "late", "high", "one"])
def test_no_frequency_is_an_error(case):
    t, v = trapezoid(periods=14)
    start = 0
    if case == "flat":
        v = np.zeros_like(t)
    elif case == "late":
        start = 10 * PERIOD
    elif case == "high":
        v = v + 1.0
    else:
        t, v = trapezoid(periods=1)
    for function in (measure.frequency, measure.duty):
        with pytest.raises(MeasureError):
            function(t, v, 0.6, start)


@pytest.mark.parametrize("case", ["flat", "short", "two_cycles"])
def test_fft_refuses(case):
    t, v = trapezoid(periods=14)
    start = 0
    if case == "flat":
        v = np.full_like(t, 0.6)
    elif case == "short":
        start = t[-3]
    else:
        start = 12 * PERIOD
    with pytest.raises(MeasureError):
        measure.fft_frequency(t, v, start)


WAVEFORMS = {
    "backwards": ([0.0, 2.0, 1.0, 3.0], [0, 1, 0, 1]),
    "repeated": ([0.0, 1.0, 1.0, 2.0], [0, 1, 0, 1]),
    "one": ([0.0], [0.0]),
    "none": ([], []),
    "nan_value": ([0.0, 1.0, 2.0], [0, math.nan, 1]),
    "nan_time": ([0.0, math.nan, 2.0], [0, 1, 0]),
    "inf": ([0.0, 1.0, 2.0], [0, math.inf, 0]),
    "lengths": ([0.0, 1.0, 2.0], [0, 1]),
    "square": (np.zeros((2, 2)), np.zeros((2, 2))),
}


@pytest.mark.parametrize("t,v", WAVEFORMS.values(), ids=WAVEFORMS.keys())
def test_waveform_refuses(t, v):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.5, 0, periods=1)
    with pytest.raises(MeasureError):
        measure.fft_frequency(t, v, 0)


@pytest.mark.parametrize("level,edge,periods", [(math.nan, "rise", 10), (0.6, "both", 10), (0.6, "rise", 0),
                                                (0.6, "rise", 2.5)])
def test_arguments_refused(level, edge, periods):
    t, v = trapezoid()
    with pytest.raises(MeasureError):
        measure.frequency(t, v, level, 0, periods=periods, edge=edge)


# steps
def sweep(chosen, base=2.2e9, unit=2e6):
    """Frequency per code with a unit step except at the chosen codes."""
    rise = np.full(CODES, unit)
    rise[0] = 0
    rise[list(chosen)] = list(chosen.values())
    return base + np.cumsum(rise)


@pytest.mark.parametrize("least,most", [(-1e3, 10.001e6), (1e3, 9.999e6)], ids=["outside", "inside"])
@pytest.mark.parametrize("early", [True, False], ids=["big_early", "big_late"])
def test_steps_at_limits(least, most, early, tmp_path, monkeypatch):
    rows = limits()
    low_code, high_code = (250, 3) if early else (3, 250)
    frequencies = sweep({low_code: least, high_code: most})
    found = measure.steps(np.arange(CODES), frequencies)
    assert found == pytest.approx((least, most, low_code, high_code), abs=1e-3)

    # same through the script, as ngspice writes it
    write_tune_run(tmp_path, np.arange(CODES), frequencies)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    done, figures = run("tune_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert sorted(figures) == ["codes", "duty_lo_max_pct", "duty_lo_min_pct", "duty_lob_max_pct", "duty_lob_min_pct",
                               "f_code0_ghz", "f_code255_ghz", "max_step_mhz", "min_step_mhz", "skew_max_ps"]
    assert figures["min_step_mhz"] == pytest.approx(least * 1e-6, abs=2e-5)
    assert figures["max_step_mhz"] == pytest.approx(most * 1e-6, abs=2e-5)
    assert figures["codes"] == CODES
    assert figures["f_code0_ghz"] == pytest.approx(2.2, abs=1e-9)
    assert figures["f_code255_ghz"] == pytest.approx(frequencies[-1] * 1e-9, abs=1e-8)
    assert f"smallest step at code {low_code}, largest at code {high_code}" in done.stderr
    assert (figures["min_step_mhz"] < rows["monotonic"]["min"]) == (least < 0)
    assert (figures["max_step_mhz"] > rows["step"]["max"]) == (most > 10e6)


def test_short_form_skips_gaps():
    # 2 MHz per code, so 16 to 31 is 30 MHz apart but not a step
    codes = measure.short_form_codes()
    frequencies = 2.2e9 + 2e6 * np.array(codes)
    assert measure.steps(codes, frequencies) == pytest.approx((2e6, 2e6, 1, 1), abs=1e-3)

    # one bad step in a gap is not seen, one between neighbours is
    frequencies[codes.index(31):] -= 50e6
    assert measure.steps(codes, frequencies)[:2] == pytest.approx((2e6, 2e6), abs=1e-3)
    frequencies[codes.index(128):] += 9e6
    assert measure.steps(codes, frequencies) == pytest.approx((2e6, 11e6, 1, 128), abs=1e-3)


def test_code_lists():
    assert measure.carry_codes() == [1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128]
    codes = measure.short_form_codes()
    assert codes == sorted(set(codes))
    assert set(range(9)) <= set(codes) and set(range(248, 256)) <= set(codes)
    assert set(measure.carry_codes()) <= set(codes)
    assert len(codes) == 9 + 8 + 8
    assert measure.carry_codes(4) == [1, 2, 3, 4, 7, 8]
    assert measure.short_form_codes(4) == list(range(16))


STEP_INPUTS = {
    "decreasing": ([2, 1, 0], [1.0, 2.0, 3.0]),
    "repeated": ([0, 1, 1, 2], [1.0, 2.0, 3.0, 4.0]),
    "fraction": ([0, 0.5, 1.5], [1.0, 2.0, 3.0]),
    "nan": ([0, 1, 2], [1.0, math.nan, 3.0]),
    "inf": ([0, 1, 2], [1.0, 2.0, math.inf]),
    "lengths": ([0, 1, 2], [1.0, 2.0]),
    "apart": ([0, 2, 4], [1.0, 2.0, 3.0]),
    "one": ([0], [1.0]),
    "none": ([], []),
}


@pytest.mark.parametrize("codes,frequencies", STEP_INPUTS.values(), ids=STEP_INPUTS.keys())
def test_steps_refuse(codes, frequencies):
    with pytest.raises(MeasureError):
        measure.steps(codes, frequencies)


# post scripts
def test_tune_post_ngspice_short_form(tmp_path, monkeypatch):
    # 1.6 MHz per code and 3 MHz more into code 128: 2.2 GHz to 2.2 + 0.408 + 0.003 GHz; square waves
    codes, frequencies = measure.read_wrdata(CASES / "tune_short_codes.txt", 2)
    assert list(codes) == measure.short_form_codes()
    write_tune_run(tmp_path, codes, frequencies)
    shutil.copy(CASES / "tune_short_codes.txt", tmp_path / "tune_codes.txt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    done, figures = run("tune_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures == pytest.approx({"f_code0_ghz": 2.2, "f_code255_ghz": 2.611, "min_step_mhz": 1.6,
                                     "max_step_mhz": 4.6, "codes": 25, "duty_lo_min_pct": 50, "duty_lo_max_pct": 50,
                                     "duty_lob_min_pct": 50, "duty_lob_max_pct": 50, "skew_max_ps": 0}, abs=1e-5)
    assert "largest at code 128" in done.stderr
    assert "short form: 25 of 256 codes" in done.stderr


@pytest.mark.parametrize("bench,codes", [("tb_tune_short", measure.short_form_codes()),
                                         ("tb_carry", measure.carry_codes())])
def test_bench_codes_are_the_lists(bench, codes):
    text = (ROOT / "xschem" / f"{bench}.sch").read_text()
    found = re.findall(r"^compose codes values (.*)$", text, re.M)
    assert len(found) == 1, bench
    assert [int(word) for word in found[0].split()] == codes


@pytest.mark.parametrize("least,most", [(-1e3, 8e6), (1e3, 10.001e6)], ids=["drop", "jump"])
def test_carry_post(least, most, tmp_path):
    rows = limits()
    codes = np.array([0] + measure.carry_codes())
    frequencies = 2.2e9 + 2e6 * codes
    frequencies[codes >= 128] += least - 2e6
    frequencies[codes >= 64] += most - 2e6
    write_wrdata(tmp_path / "carry_codes.txt", codes, frequencies)
    done, figures = run("carry_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures == pytest.approx({"min_step_mhz": least * 1e-6, "max_step_mhz": most * 1e-6}, abs=2e-5)
    assert "smallest step at code 128, largest at code 64" in done.stderr
    assert (figures["min_step_mhz"] < rows["carry_monotonic_mc"]["min"]) == (least < 0)
    assert (figures["max_step_mhz"] > rows["carry_step_mc"]["max"]) == (most > 10e6)


BAD_FILES = {
    "empty": "",
    "garbled": " 0.0e+00 2.2e+09 \n 1.0e+00 2.2x+09 \n",
    "columns": " 0.0e+00 2.2e+09 \n 1.0e+00 \n",
}


def bad_table(case, path, codes):
    codes = np.array(codes, dtype=float)
    frequencies = 2.2e9 + 2e6 * codes
    if case == "missing":
        return
    if case in BAD_FILES:
        path.write_text(BAD_FILES[case])
        return
    if case == "nan":
        frequencies[3] = math.nan
    elif case == "order":
        codes[[3, 4]] = codes[[4, 3]]
    elif case == "repeated":
        codes[4] = codes[3]
    elif case == "zero":
        frequencies[0] = 0
    elif case == "negative":
        frequencies[5] = -frequencies[5]
    elif case == "range":
        codes[-1] = 256
    elif case.startswith("no_"):
        keep = codes != int(case[3:])
        codes, frequencies = codes[keep], frequencies[keep]
    write_wrdata(path, codes, frequencies)


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "columns", "nan", "order", "repeated", "zero",
                                  "negative", "range", "no_0", "no_255", "apart"])
def test_tune_post_refuses(case, tmp_path, monkeypatch):
    # good wave files, so that only the table is at fault
    codes = [0, 128, 255] if case == "apart" else range(CODES)
    write_tune_run(tmp_path, np.array(codes), 2.2e9 + 2e6 * np.array(codes))
    (tmp_path / "tune_codes.txt").unlink()
    bad_table(case, tmp_path / "tune_codes.txt", codes)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    done, _ = run("tune_post.py", tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "tune_post:" in done.stderr
    assert "tune_wave" not in done.stderr


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "columns", "nan", "order", "repeated", "zero",
                                  "negative", "range", "no_127", "no_128", "no_1"])
def test_carry_post_refuses(case, tmp_path):
    bad_table(case, tmp_path / "carry_codes.txt", [0] + measure.carry_codes())
    done, _ = run("carry_post.py", tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "carry_post:" in done.stderr
