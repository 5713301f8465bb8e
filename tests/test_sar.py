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
