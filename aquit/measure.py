"""Figures from ngspice results: DAC linearity and offset statistics."""

import math
import pathlib

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, columns):
    """The columns of an ngspice wrdata file, as float arrays."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise MeasureError(f"{path} line {number} has {len(words)} columns, not {columns}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numbers: {line.strip()[:80]!r}") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path} line {number} is not finite: {line.strip()[:80]!r}")
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path} holds no data")
    return tuple(np.array(rows, dtype=float).T)


def magnitude(values):
    """Absolute values, provided that no two values have opposite signs."""
    values = _finite(values, "values")
    if np.any(values > 0) and np.any(values < 0):
        raise MeasureError("values change sign, so their direction is unclear")
    return np.abs(values)


def _finite(values, what):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} are not numbers: {error}") from None
    if values.ndim != 1:
        raise MeasureError(f"{what} must be one list, not an array of shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what} are not all finite")
    return values


def _line(currents):
    currents = _finite(currents, "currents")
    count = currents.size
    if count < 4 or count & (count - 1):
        raise MeasureError(f"{count} codes is not a power of two of at least 4")

    # end-point line, so a falling DAC gives a negative LSB and is refused
    span = currents[-1] - currents[0]
    if not span > 0:
        raise MeasureError(f"full-scale span {span:g} is not positive")
    return currents, span / (count - 1)


def _extremes(error):
    if not np.all(np.isfinite(error)):
        raise MeasureError("LSB too small to divide by")
    return float(error.max()), float(error.min()), int(error.argmax()), int(error.argmin())


def lsb(currents):
    """The LSB of the line through code 0 and the last code."""
    return float(_line(currents)[1])


def dnl(currents):
    """(max, min, code of max, code of min) of DNL in LSB; the DNL of code k is its step up from code k - 1."""
    currents, step = _line(currents)
    largest, smallest, high, low = _extremes(np.diff(currents) / step - 1)
    return largest, smallest, high + 1, low + 1


def inl(currents):
    """(max, min, code of max, code of min) of INL in LSB, from the end-point line."""
    currents, step = _line(currents)
    return _extremes((currents - currents[0]) / step - np.arange(currents.size))


def offset_sigma(values):
    """(sample sigma, mean) of a set of offsets."""
    values = _finite(values, "offsets")
    if values.size < 2:
        raise MeasureError(f"{values.size} offsets are too few for a sigma")
    return float(np.std(values, ddof=1)), float(np.mean(values))
