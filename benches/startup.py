"""Startup bench: from EN rising to every period of LO within 1 % of its final frequency, at the 2.36 GHz code."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import drift  # noqa: E402
import power  # noqa: E402
from aquit.measure import MeasureError, crossings  # noqa: E402

TOLERANCE = 0.01
STOP = 40e-9
FINAL_PERIODS = 10

# the 10 periods before the last 10 must agree with them this closely, or the run is too short
SETTLED = 0.001


def settle(t, lo, level, tolerance=TOLERANCE):
    """(settling time, final f, f of each period): the rising edge of LO after which every period
    stays within tolerance of the final f, the mean of the last FINAL_PERIODS periods."""
    # final frequency
    rises = crossings(t, lo, level)
    if rises.size < 2 * FINAL_PERIODS + 1:
        raise MeasureError(f"{rises.size} rising crossings of {level:g} V, {2 * FINAL_PERIODS + 1} needed")
    final = FINAL_PERIODS / (rises[-1] - rises[-1 - FINAL_PERIODS])
    before = FINAL_PERIODS / (rises[-1 - FINAL_PERIODS] - rises[-1 - 2 * FINAL_PERIODS])
    if abs(before / final - 1) > SETTLED:
        raise MeasureError(f"f moves {100 * (final / before - 1):+.3f} % over the last {FINAL_PERIODS} periods, "
                           f"so LO has not settled by {t[-1]:g} s")

    # periods outside the band
    f = 1 / np.diff(rises)
    outside = np.flatnonzero(np.abs(f - final) > tolerance * final)
    if outside.size and outside[-1] >= f.size - FINAL_PERIODS:
        raise MeasureError(f"a period among the last {FINAL_PERIODS} is {100 * (f[outside[-1]] / final - 1):+.2f} % "
                           f"from the final f")
    first = outside[-1] + 1 if outside.size else 0
    return float(rises[first]), float(final), f


def run(folder, header, netlist, code, vdd, iref, stop=STOP):
    text = power.deck(header, netlist, code, vdd, iref, stop)
    t, lo, _, _ = power.simulate(folder, f"startup_{code}", text, stop)
    return settle(t, lo, vdd / 2)


def main():
    try:
        folder, header, netlist, vdd, iref = power.conditions()
        code, f_trim = power.trim(folder, header, netlist, vdd, iref)
        time, final, f = run(folder, header, netlist, code, vdd, iref)
    except (drift.BenchError, MeasureError, OSError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    print(f"code {code}: {f_trim / 1e9:.4f} GHz in the trim, {final / 1e9:.4f} GHz over the last "
          f"{FINAL_PERIODS} periods of {STOP * 1e9:g} ns", file=sys.stderr)
    print("first periods from the final f (%): " + " ".join(f"{100 * (value / final - 1):+.2f}" for value in f[:6]),
          file=sys.stderr)
    print(f"settle_ns = {time * 1e9:.4f}")
    print(f"final_ghz = {final / 1e9:.6f}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
