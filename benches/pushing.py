"""Pushing bench: LO's frequency at the 2.36 GHz code with VDD 5 % either side of nominal, IREF held."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import drift  # noqa: E402
import power  # noqa: E402
from aquit.measure import MeasureError  # noqa: E402

# 1.14 and 1.26 V about 1.2 V
SWING = 0.05


def supplies(vdd):
    return vdd * (1 - SWING), vdd, vdd * (1 + SWING)


def run(folder, header, netlist, vdd, iref):
    """(code, {supply: f}): the code picked at vdd, then f at the low and high supply."""
    code, f = power.trim(folder, header, netlist, vdd, iref)
    low, _, high = supplies(vdd)
    found = {vdd: f}
    for supply in (low, high):
        found[supply] = power.lo_frequency(folder, header, netlist, code, supply, iref, vdd, guess=f)
    return code, found


def slopes(found):
    """(end points, lower half, upper half) in Hz/V of f at three supplies."""
    if len(found) != 3:
        raise MeasureError(f"{len(found)} supplies, not 3")
    if not all(map(math.isfinite, [*found, *found.values()])):
        raise MeasureError("supplies or frequencies are not all finite")
    (low, f_low), (middle, f_middle), (high, f_high) = sorted(found.items())
    if not low < middle < high:
        raise MeasureError(f"supplies {low:g}, {middle:g} and {high:g} V are not distinct")
    return ((f_high - f_low) / (high - low), (f_middle - f_low) / (middle - low),
            (f_high - f_middle) / (high - middle))


def main():
    try:
        code, found = run(*power.conditions())
        whole, lower, upper = slopes(found)
    except (drift.BenchError, MeasureError, OSError, ValueError) as error:
        print(f"pushing: {error}", file=sys.stderr)
        return 1

    for supply, f in sorted(found.items()):
        print(f"{supply:.3f} V: {f / 1e9:.4f} GHz", file=sys.stderr)
    print(f"half slopes {lower / 1e9:+.4f} GHz/V below and {upper / 1e9:+.4f} GHz/V above the nominal VDD",
          file=sys.stderr)
    print(f"ghz_per_v = {whole / 1e9:.5f}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
