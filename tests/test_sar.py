import math

import numpy as np
import pytest

from aquit import measure
from aquit.measure import MeasureError

TARGET = 2.358e9


class Table:
    def __init__(self, f):
        self.f = list(f)
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.f[code]


def linear(start=2.0e9, step=3e6):
    return Table(start + step * np.arange(256))


# hand calculation
def test_linear_nearer_below():
    # (2.358 - 2.0) / 3 MHz = 119.33: 119 gives 2.357 GHz, 120 gives 2.360 GHz
    table = linear()
    code, f = measure.successive_approximation(table, TARGET)
    assert (code, f) == (119, pytest.approx(2.357e9))
    assert table.calls == [128, 64, 96, 112, 120, 116, 118, 119, 120][:len(table.calls)]
    assert len(table.calls) <= 9 and len(set(table.calls)) == len(table.calls)


def test_linear_nearer_above():
    # 119.7 codes: 120 at 0.9 MHz is nearer than 119 at 2.1 MHz
    code, _ = measure.successive_approximation(linear(), 2.3591e9)
    assert code == 120


def test_target_on_a_code():
    code, f = measure.successive_approximation(linear(), 2.0e9 + 3e6 * 77)
    assert code == 77


# ends of the range
def test_below_code_zero():
    table = linear(start=2.5e9)
    assert measure.successive_approximation(table, TARGET)[0] == 0
    assert 0 in table.calls and len(table.calls) <= 9


def test_above_code_top():
    table = linear(start=1.0e9)
    assert measure.successive_approximation(table, TARGET)[0] == 255


# against the nearest code of a full sweep
def test_monotonic_tables_match_full_sweep():
    generator = np.random.default_rng(8)
    for _ in range(200):
        f = 2.0e9 + np.cumsum(generator.uniform(0.5e6, 8e6, 256))
        target = generator.uniform(f[0] - 5e6, f[-1] + 5e6)
        code, _ = measure.successive_approximation(Table(f), target)
        assert code == int(np.argmin(np.abs(f - target)))


def test_msb_carry_dip_lands_within_a_step():
    # a -2 MHz step into 128 makes 127 and 129 equally near; either is as good as the sweep's pick
    f = 2.0e9 + 2e6 * np.arange(256)
    f[128:] -= 4e6
    target = f[127] + 0.2e6
    code, found = measure.successive_approximation(Table(f), target)
    assert code in (127, 129)
    assert abs(found - target) == pytest.approx(np.min(np.abs(f - target)))


def test_fewer_bits():
    f = 1.0e9 + 10e6 * np.arange(16)
    assert measure.successive_approximation(Table(f), 1.0731e9, bits=4)[0] == 7


# refused
@pytest.mark.parametrize("value", [math.nan, math.inf, -1.0, 0.0, "fast", None])
def test_bad_frequency_refused(value):
    f = [value] * 256
    with pytest.raises(MeasureError):
        measure.successive_approximation(Table(f), TARGET)


@pytest.mark.parametrize("target", [0.0, -1e9, math.nan, "2.358 GHz"])
def test_bad_target_refused(target):
    with pytest.raises(MeasureError):
        measure.successive_approximation(linear(), target)


@pytest.mark.parametrize("bits", [0, 2.5, True])
def test_bad_bits_refused(bits):
    with pytest.raises(MeasureError):
        measure.successive_approximation(linear(), TARGET, bits=bits)


# the drift bench's faster search
def test_search_linear_by_hand():
    # 128 and 64 bracket 2.358 GHz; the line through them lands on 119.33, so 119 and 120 end it
    table = linear()
    code, f = measure.interpolated_search(table, TARGET)
    assert (code, f) == (119, pytest.approx(2.357e9))
    assert table.calls == [128, 64, 119, 120]


def test_search_nearer_above():
    assert measure.interpolated_search(linear(), 2.3591e9)[0] == 120


@pytest.mark.parametrize("start, code", [(2.5e9, 0), (1.0e9, 255)])
def test_search_ends_of_the_range(start, code):
    table = linear(start=start)
    assert measure.interpolated_search(table, TARGET)[0] == code
    assert code in table.calls and len(table.calls) <= 3


def test_search_matches_successive_approximation_in_fewer_runs():
    generator = np.random.default_rng(9)
    searched, approximated = [], []
    for _ in range(300):
        f = 2.0e9 + np.cumsum(generator.uniform(0.5e6, 8e6, 256))
        target = generator.uniform(f[0] - 5e6, f[-1] + 5e6)
        ours, theirs = Table(f), Table(f)
        assert measure.interpolated_search(ours, target)[0] == \
            measure.successive_approximation(theirs, target)[0] == int(np.argmin(np.abs(f - target)))
        assert len(set(ours.calls)) == len(ours.calls)
        searched.append(len(ours.calls))
        approximated.append(len(theirs.calls))
    assert np.mean(searched) < 0.7 * np.mean(approximated)


@pytest.mark.parametrize("exponent, start", [(0.46, 1.75e9), (0.62, 2.13e9), (1.0, 1.95e9)])
def test_search_on_a_bending_ring(exponent, start):
    # f grows as (176 base units + code) to a power, as the extracted ring does
    f = start * ((176 + np.arange(256)) / 176) ** exponent
    ours = Table(f)
    assert measure.interpolated_search(ours, TARGET)[0] == measure.successive_approximation(Table(f), TARGET)[0]
    assert len(ours.calls) <= 5


def test_search_fewer_bits():
    f = 1.0e9 + 10e6 * np.arange(16)
    assert measure.interpolated_search(Table(f), 1.0731e9, bits=4)[0] == 7


@pytest.mark.parametrize("bit, drop", [(7, 4e6), (7, 20e6), (4, 3e6), (6, 9e6)])
def test_search_on_a_falling_carry_matches_successive_approximation(bit, drop):
    # f falls at the carry into 2**bit, so it does not rise everywhere
    f = 2.0e9 + 2e6 * np.arange(256)
    f[2**bit:] -= drop
    for target in (f[2**bit - 1] - 0.7e6, f[2**bit - 1] + 0.2e6, f[2**bit] + 0.3e6):
        assert measure.interpolated_search(Table(f), target)[0] == \
            measure.successive_approximation(Table(f), target)[0]


@pytest.mark.parametrize("value", [math.nan, math.inf, -1.0, 0.0, "fast", None])
def test_search_bad_frequency_refused(value):
    with pytest.raises(MeasureError):
        measure.interpolated_search(Table([value] * 256), TARGET)


@pytest.mark.parametrize("target", [0.0, -1e9, math.nan, "2.358 GHz"])
def test_search_bad_target_refused(target):
    with pytest.raises(MeasureError):
        measure.interpolated_search(linear(), target)


@pytest.mark.parametrize("bits", [0, 2.5, True])
def test_search_bad_bits_refused(bits):
    with pytest.raises(MeasureError):
        measure.interpolated_search(linear(), TARGET, bits=bits)
