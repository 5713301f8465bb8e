import math
import pathlib
import tomllib

import numpy as np
import pytest

from aquit import measure
from aquit.measure import MeasureError
from conftest import run, write_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
CODES = 256


def dnl_limits():
    rows = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())["spec"]
    found = {row["name"]: row for row in rows}
    return found["mirror_dnl_high"]["max"], found["mirror_dnl_low"]["min"]


def binary_array(taps):
    codes = np.arange(CODES)
    return sum(tap * ((codes >> bit) & 1) for bit, tap in enumerate(taps))


def with_dnl(chosen, base=2e-6, unit=1e-7):
    """Currents with the DNL given at some codes, and the balance spread over the other codes."""
    steps = np.zeros(CODES)
    others = [code for code in range(1, CODES) if code not in chosen]
    steps[others] = -sum(chosen.values()) / len(others)
    steps[list(chosen)] = list(chosen.values())
    return base + unit * (np.arange(CODES) + np.cumsum(steps))



# hand calculation
def test_msb_one_percent_high():
    # taps 1, 2, ... 64 units and an MSB of 128 * 1.01 = 129.28 units
    # full scale 127 + 129.28 = 256.28 units, so LSB = 256.28 / 255 = 1.00501961 units
    # step into code 128 is 129.28 - 127 = 2.28 units
    # DNL(128) = 2.28 * 255 / 256.28 - 1 = 581.4 / 256.28 - 1 = 1.26861246
    # every other step is 1 unit, DNL = 255 / 256.28 - 1 = -1.28 / 256.28 = -0.00499454
    # INL(128) = 129.28 * 255 / 256.28 - 128 = 0.63430623, INL(127) = 127 * 255 / 256.28 - 127 = -0.63430623
    currents = binary_array([1, 2, 4, 8, 16, 32, 64, 128 * 1.01])
    assert measure.lsb(currents) == pytest.approx(256.28 / 255, abs=1e-9)
    largest, smallest, high, low = measure.dnl(currents)
    assert largest == pytest.approx(581.4 / 256.28 - 1, abs=1e-9)
    assert largest == pytest.approx(1.26861246, abs=1e-8)
    assert smallest == pytest.approx(-1.28 / 256.28, abs=1e-9)
    assert high == 128
    largest, smallest, high, low = measure.inl(currents)
    assert largest == pytest.approx(0.63430623, abs=1e-8)
    assert smallest == pytest.approx(-0.63430623, abs=1e-8)
    assert (high, low) == (128, 127)


def test_ngspice_file():
    # 3-bit DAC, 1 uA base, 0.1 uA unit, MSB 0.404 uA, as ngspice writes it (negative into vmeasure)
    # LSB = 0.704 / 7 uA, DNL(4) = 0.104 * 7 / 0.704 - 1 = 0.728 / 0.704 - 1 = 0.03409091
    codes, currents = measure.read_wrdata(CASES / "dac3_codes.txt", 2)
    assert list(codes) == list(range(8))
    assert np.all(currents < 0)
    currents = measure.magnitude(currents)
    assert measure.lsb(currents) == pytest.approx(0.704e-6 / 7, rel=1e-9)
    largest, smallest, high, low = measure.dnl(currents)
    assert largest == pytest.approx(0.728 / 0.704 - 1, abs=1e-9)
    assert smallest == pytest.approx(0.7 / 0.704 - 1, abs=1e-9)
    assert high == 4
    largest, smallest, high, low = measure.inl(currents)
    assert largest == pytest.approx(0.404 * 7 / 0.704 - 4, abs=1e-9)
    assert smallest == pytest.approx(0.3 * 7 / 0.704 - 3, abs=1e-9)
    assert (high, low) == (4, 3)


# either side of the specification limits
@pytest.mark.parametrize("target", [0.501, 0.499, -0.501, -0.499])
def test_dnl_at_limits(target, tmp_path):
    high_limit, low_limit = dnl_limits()
    currents = with_dnl({128: target})
    largest, smallest, _, _ = measure.dnl(currents)
    found = largest if target > 0 else smallest
    assert found == pytest.approx(target, abs=1e-9)
    if target > 0:
        assert (largest > high_limit) == (target > high_limit)
        assert smallest > low_limit
    else:
        assert (smallest < low_limit) == (target < low_limit)
        assert largest < high_limit

    # same through the script, written as ngspice writes
    write_wrdata(tmp_path / "mirror_codes.txt", np.arange(CODES), -currents)
    done, figures = run("mirror_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert sorted(figures) == ["dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb", "lsb_na"]
    assert figures["dnl_max_lsb" if target > 0 else "dnl_min_lsb"] == pytest.approx(target, abs=1e-5)
    assert (figures["dnl_max_lsb"] > high_limit) == (target > high_limit)
    assert (figures["dnl_min_lsb"] < low_limit) == (target < low_limit)
    assert figures["lsb_na"] == pytest.approx(100, rel=1e-6)


# greatest and least step in either order, the INL peaking between the runners-up
@pytest.mark.parametrize("chosen,high,low,bow", [({10: 0.3, 60: 0.1, 190: -0.1, 240: -0.3}, 10, 240, (0.4, 0)),
                                                 ({10: -0.3, 60: -0.1, 190: 0.1, 240: 0.3}, 240, 10, (0, -0.4))])
def test_extremes_in_either_order(chosen, high, low, bow):
    currents = with_dnl(chosen)
    assert measure.dnl(currents) == pytest.approx((0.3, -0.3, high, low), abs=1e-9)
    assert measure.inl(currents)[:2] == pytest.approx(bow, abs=1e-9)


def test_offset_sigma():
    # deviations -1.5, -0.5, 0.5, 1.5 from 2.5, squares sum to 5, sigma = sqrt(5 / 3)
    assert measure.offset_sigma([1, 2, 3, 4]) == pytest.approx((math.sqrt(5 / 3), 2.5), abs=1e-12)


def test_magnitude():
    assert list(measure.magnitude([0.0, -1.0, -2.0])) == [0.0, 1.0, 2.0]
    with pytest.raises(MeasureError):
        measure.magnitude([-1.0, 1.0])


# refused input
@pytest.mark.parametrize("currents", [np.arange(CODES)[::-1], np.ones(CODES), np.arange(255), np.arange(6),
                                      np.arange(2), [], [0.0, 1.0, math.nan, 3.0], [0.0, math.inf, 2.0, 3.0],
                                      np.arange(16).reshape(4, 4), ["a", "b", "c", "d"]],
                         ids=["decreasing", "flat", "255", "6", "2", "none", "nan", "inf", "square", "text"])
def test_linearity_refuses(currents):
    with pytest.raises(MeasureError):
        measure.dnl(currents)
    with pytest.raises(MeasureError):
        measure.inl(currents)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], [math.inf, 1.0]])
def test_offset_sigma_refuses(values):
    with pytest.raises(MeasureError):
        measure.offset_sigma(values)


BAD_FILES = {
    "empty": "",
    "blank": "\n  \n",
    "garbled": " 0.0e+00 1.0e-06 \n 1.0e+00 1.1e-0x \n",
    "columns": " 0.0e+00 1.0e-06 \n 1.0e+00 \n",
    "nan": " 0.0e+00 1.0e-06 \n 1.0e+00 nan \n",
    "inf": " 0.0e+00 1.0e-06 \n 1.0e+00 inf \n",
}


@pytest.mark.parametrize("text", BAD_FILES.values(), ids=BAD_FILES.keys())
def test_read_wrdata_refuses(text, tmp_path):
    (tmp_path / "data.txt").write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "data.txt", 2)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", 2)


def bad_mirror(case, path):
    codes, currents = np.arange(CODES), -with_dnl({})
    if case == "missing":
        return
    if case in BAD_FILES:
        path.write_text(BAD_FILES[case])
        return
    if case == "rows":
        codes, currents = codes[:-1], currents[:-1]
    elif case == "order":
        codes = codes[::-1].copy()
    elif case == "decreasing":
        currents = currents[::-1].copy()
    elif case == "signs":
        currents[0] = 1e-9
    elif case == "nan":
        currents[100] = math.nan
    write_wrdata(path, codes, currents)


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "columns", "rows", "order", "decreasing",
                                  "signs", "nan"])
def test_mirror_post_refuses(case, tmp_path):
    bad_mirror(case, tmp_path / "mirror_codes.txt")
    done, figures = run("mirror_post.py", tmp_path)
    assert done.returncode != 0
    assert figures == {}
    assert "mirror_post:" in done.stderr


def test_pair_post(tmp_path):
    write_wrdata(tmp_path / "pair_offset.txt", [0], [-1.25e-3])
    done, figures = run("pair_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures == {"offset_mv": pytest.approx(-1.25, abs=1e-9)}


@pytest.mark.parametrize("text", ["", " 0.0 1e-3 \n 1.0 2e-3 \n", " 0.0 nan \n", " 0.0 1e-3x \n", " 1e-3 \n"],
                         ids=["empty", "rows", "nan", "garbled", "columns"])
def test_pair_post_refuses(text, tmp_path):
    (tmp_path / "pair_offset.txt").write_text(text)
    done, figures = run("pair_post.py", tmp_path)
    assert done.returncode != 0
    assert figures == {}
    assert "pair_post:" in done.stderr


def test_pair_post_missing(tmp_path):
    done, figures = run("pair_post.py", tmp_path)
    assert done.returncode != 0 and figures == {} and "pair_post:" in done.stderr
