"""Figures from ngspice results: DAC linearity, offset statistics, oscillator frequency and steps, calibration."""

import math
import os
import pathlib
import sys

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


# oscillator waveforms
def _number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} is not a number: {error}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite")
    return value


def _count(value, what, least=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise MeasureError(f"{what} must be a whole number of at least {least}, not {value!r}")
    return int(value)


def _waveform(t, v):
    t = _finite(t, "times")
    v = _finite(v, "values")
    if t.size != v.size:
        raise MeasureError(f"{t.size} times against {v.size} values")
    if t.size < 2:
        raise MeasureError(f"{t.size} samples are too few for a waveform")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level on the given edge, interpolated linearly between samples."""
    t, v = _waveform(t, v)
    level = _number(level, "level")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")

    # a sample exactly at the level counts as high, so rises and falls alternate
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    before, after = v[index], v[index + 1]
    return t[index] + (level - before) * (t[index + 1] - t[index]) / (after - before)


def _after(t, v, level, start, edge, periods):
    periods = _count(periods, "periods")
    start = _number(start, "start")
    found = crossings(t, v, level, edge)
    found = found[found > start]
    if found.size < periods + 1:
        raise MeasureError(f"{found.size} {edge} crossings of {level:g} after {start:g} s, "
                           f"{periods} periods need {periods + 1}")
    return found[:periods + 1]


def frequency(t, v, level, start, periods=10, edge="rise"):
    """(mean frequency, (longest - shortest period) / mean period), from the first crossing after start."""
    found = _after(t, v, level, start, edge, periods)
    lengths = np.diff(found)
    mean = lengths.mean()
    return float(1 / mean), float((lengths.max() - lengths.min()) / mean)


def duty(t, v, level, start, periods=10):
    """High time over period in percent, averaged over periods from the first rise after start."""
    rises = _after(t, v, level, start, "rise", periods)
    falls = crossings(t, v, level, "fall")
    high = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
    return float(100 * np.mean(high / np.diff(rises)))


def fft_frequency(t, v, start):
    """Frequency of the spectral peak after start, from a Hann-windowed, zero-padded FFT."""
    t, v = _waveform(t, v)
    start = _number(start, "start")
    begin = max(start, t[0])
    inside = int(np.count_nonzero(t > begin))
    if inside < 4:
        raise MeasureError(f"{inside} samples after {start:g} s are too few for a spectrum")
    span = t[-1] - begin

    # uniform grid
    count = max(inside, 4096)
    grid = np.linspace(begin, t[-1], count)
    samples = np.interp(grid, t, v)
    if np.ptp(samples) == 0:
        raise MeasureError(f"waveform is flat after {start:g} s")
    samples = (samples - samples.mean()) * np.hanning(count)

    # spectrum, 16 times zero padded
    size = 1 << int(math.ceil(math.log2(16 * count)))
    spectrum = np.abs(np.fft.rfft(samples, size))
    peak = 1 + int(np.argmax(spectrum[1:-1]))
    if not np.all(spectrum[peak - 1:peak + 2] > 0):
        raise MeasureError("spectral peak has an empty neighbour")

    # parabola through the log magnitudes
    below, top, above = np.log(spectrum[peak - 1:peak + 2])
    offset = 0.5 * (below - above) / (below - 2 * top + above)
    found = (peak + offset) / (size * (grid[1] - grid[0]))

    # The Hann main lobe is two bins wide on each side, so a peak within three
    # cycles of the window blends with DC and is refused.
    if found * span < 3:
        raise MeasureError(f"{found * span:.3g} cycles after {start:g} s are too few for a spectrum")
    return float(found)


# tuning codes
def code_table(path, top=255):
    """(codes, f_hz) of a bench's frequency-per-code file, codes increasing within 0 to top."""
    codes, frequencies = read_wrdata(path, 2)
    if codes.size > 1 and not np.all(np.diff(codes) > 0):
        raise MeasureError("codes are not strictly increasing")
    if codes[0] < 0 or codes[-1] > top:
        raise MeasureError(f"codes run from {codes[0]:g} to {codes[-1]:g}, outside 0 to {top}")

    # a ring that never started reads zero, which would pass a maximum on frequency
    if not np.all(frequencies > 0):
        bad = codes[np.flatnonzero(frequencies <= 0)[0]]
        raise MeasureError(f"frequency at code {bad:g} is not positive")
    return codes, frequencies


def steps(codes, f):
    """(min step, max step, code of min, code of max) over codes one apart; a step belongs to its upper code."""
    codes = _finite(codes, "codes")
    f = _finite(f, "frequencies")
    if codes.size != f.size:
        raise MeasureError(f"{codes.size} codes against {f.size} frequencies")
    if not np.all(codes == np.round(codes)):
        raise MeasureError("codes are not whole numbers")
    if not np.all(np.diff(codes) > 0):
        raise MeasureError("codes are not strictly increasing")

    # pairs of neighbouring codes only; a short form skips codes
    lower = np.flatnonzero(np.diff(codes) == 1)
    if lower.size == 0:
        raise MeasureError("no two codes differ by one")
    rise = f[lower + 1] - f[lower]
    least, most = lower[np.argmin(rise)], lower[np.argmax(rise)]
    return float(rise.min()), float(rise.max()), int(codes[least + 1]), int(codes[most + 1])


def carry_codes(bits=8):
    """Both sides of the major carry of each bit above the LSB: 1, 2, 3, 4, 7, 8, ... 127, 128 for 8 bits."""
    bits = _count(bits, "bits", 2)
    return sorted({code for k in range(1, bits) for code in (2**k - 1, 2**k)})


def short_form_codes(bits=8):
    """Codes 0 to 8, both sides of the major carries, and the top 8 codes."""
    bits = _count(bits, "bits", 2)
    top = 2**bits - 1
    found = set(range(9)) | set(carry_codes(bits)) | set(range(top - 7, top + 1))
    return sorted(code for code in found if 0 <= code <= top)


# calibration
def _search(measure, target, bits):
    """Checked bits and target, the top code, and f by code, measured once per code."""
    bits = _count(bits, "bits")
    target = _number(target, "target")
    if not target > 0:
        raise MeasureError(f"target {target:g} is not positive")
    found = {}

    def at(code):
        if code not in found:
            found[code] = _number(measure(code), f"frequency at code {code}")
            if not found[code] > 0:
                raise MeasureError(f"frequency at code {code} is not positive")
        return found[code]

    return bits, target, 2**bits - 1, found, at


def successive_approximation(measure, target, bits=8):
    """(code, f) picked for target: from code 0 each bit from the MSB down is kept while f stays
    at or below target, then whichever of that code and the next lands nearer. measure(code)
    returns f; it is called bits + 1 times at most, and once per code."""
    bits, target, top, found, at = _search(measure, target, bits)

    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if at(trial) <= target:
            code = trial

    # the kept code is at or below target unless even code 0 is above it
    if code == 0 and code not in found:
        at(0)
    if code < top:
        above = at(code + 1)
        if abs(above - target) < abs(at(code) - target):
            code += 1
    return code, at(code)


def interpolated_search(measure, target, bits=8):
    """(code, f) nearest target for an f that rises with the code, by the calls that
    successive_approximation makes first (the MSB, then the next bit) and then straight lines
    through the two codes measured nearest target, with a bisection after three lines in a row
    that fail to halve the span left. On a rising f it picks what successive_approximation
    picks, in fewer runs; measure(code) is called once per code, and every call lies inside the
    span, so the search always ends."""
    bits, target, top, found, at = _search(measure, target, bits)

    # low is the highest code known at or below target, high the lowest known above it; -1 and
    # top + 1 stand for the ends not yet measured
    low, high = -1, top + 1

    def settle(code):
        nonlocal low, high
        if at(code) <= target:
            low = max(low, code)
        else:
            high = min(high, code)

    settle(2 ** (bits - 1))
    if bits > 1:
        settle(2 ** (bits - 1) + (2 ** (bits - 2) if low >= 0 else -2 ** (bits - 2)))
    slow = 0
    while high - low > 1:
        span = high - low
        first, last = max(low + 1, 0), min(high - 1, top)
        (a, f_a), (b, f_b) = sorted(found.items(), key=lambda item: abs(item[1] - target))[:2]
        line = a + (target - f_a) * (b - a) / (f_b - f_a) if f_b != f_a else (low + high) / 2
        # the code on either side of the line, nearer first, that is new and inside the span
        sides = sorted({math.floor(line), math.ceil(line)}, key=lambda code: abs(code - line))
        sides = [min(max(code, first), last) for code in sides]
        fresh = [code for code in sides if code not in found]
        settle(fresh[0] if fresh else min(max((low + high) // 2, first), last))
        # a line that keeps landing on one side gets a bisection after three tries
        slow = slow + 1 if high - low > span / 2 else 0
        if slow == 3 and high - low > 1:
            middle = min(max((low + high) // 2, max(low + 1, 0)), min(high - 1, top))
            if middle not in found:
                settle(middle)
            slow = 0

    if low < 0:
        return 0, at(0)
    if high > top:
        return top, at(top)
    code = high if abs(at(high) - target) < abs(at(low) - target) else low
    return code, at(code)


def post(name, figures):
    """Entry of a bench's post script: figures(folder) -> {name: value}, printed as signoff
    reads them. Nothing is printed on stdout when any figure cannot be made."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        found = figures(folder)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in found.items():
        print(f"{figure} = {value:.9g}")
    return 0


# power-up
def settle_time(t, values, final, tolerance):
    """Time from which values stay within tolerance (a fraction of |final|) of final, interpolated
    linearly to the band edge between the last sample outside and the first inside."""
    t, values = _waveform(t, values)
    final = _number(final, "final")
    tolerance = _number(tolerance, "tolerance")
    if not 0 < tolerance < 1:
        raise MeasureError(f"tolerance {tolerance:g} is not between 0 and 1")
    if final == 0:
        raise MeasureError("final is zero, so a relative band is empty")
    band = tolerance * abs(final)

    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return float(t[0])
    last = outside[-1]
    if last == t.size - 1:
        if outside.size == t.size:
            raise MeasureError(f"values never come within {tolerance:g} of {final:g}")
        raise MeasureError(f"values end outside {tolerance:g} of {final:g}, so they have not settled")

    # the sample after the last one outside is inside, so the edge it left lies between them
    edge = final + band if values[last] > final else final - band
    before, after = values[last], values[last + 1]
    return float(t[last] + (edge - before) * (t[last + 1] - t[last]) / (after - before))


# output pair
def _nearest(edges, at):
    """For each time in at, the distance to the nearest of edges."""
    if edges.size == 0:
        raise MeasureError("the second waveform has no edge to pair with")
    index = np.searchsorted(edges, at)
    before = edges[np.maximum(index - 1, 0)]
    after = edges[np.minimum(index, edges.size - 1)]
    return np.minimum(np.abs(before - at), np.abs(after - at))


def skew(t, a, b, level, start, periods=10):
    """(largest |rise of a - nearest fall of b|, largest |fall of a - nearest rise of b|) in seconds,
    over the rises of a in the given periods from its first rise after start and the falls between them."""
    rises = _after(t, a, level, start, "rise", periods)
    falls = crossings(t, a, level, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != periods:
        raise MeasureError(f"{falls.size} falls between {periods + 1} rises of the first waveform")
    rises = rises[:-1]

    t, b = _waveform(t, b)
    found = []
    for edges, opposite in ((rises, "fall"), (falls, "rise")):
        apart = _nearest(crossings(t, b, level, opposite), edges)

        # an edge of b outside the data could lie nearer than the one found
        if np.any(edges - apart < t[0]) or np.any(edges + apart > t[-1]):
            raise MeasureError(f"the {opposite} of the second waveform nearest to an edge may lie outside the data")
        found.append(float(apart.max()))
    return tuple(found)


def swing(t, v, start):
    """(min, max) of v from start on."""
    t, v = _waveform(t, v)
    start = _number(start, "start")
    inside = v[t >= start]
    if inside.size == 0:
        raise MeasureError(f"no samples from {start:g} s on")
    return float(inside.min()), float(inside.max())


def rail_to_rail(t, v, supply, start, margin=0.1):
    """(min, max) of v from start on, provided it reaches below margin and above 1 - margin of supply."""
    supply = _number(supply, "supply")
    margin = _number(margin, "margin")
    if not supply > 0:
        raise MeasureError(f"supply {supply:g} is not positive")
    if not 0 < margin < 0.5:
        raise MeasureError(f"margin {margin:g} is not between 0 and 0.5")
    low, high = swing(t, v, start)
    if not (low < margin * supply and high > (1 - margin) * supply):
        raise MeasureError(f"swing {low:.4g} to {high:.4g} V does not reach below {margin * supply:.4g} "
                           f"and above {(1 - margin) * supply:.4g} V")
    return low, high
