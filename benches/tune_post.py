"""Frequency range and steps, LO and LOB duty and LO-to-LOB skew from what the tune bench writes."""

import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from aquit.measure import (MeasureError, code_table, crossings, duty, post, rail_to_rail,  # noqa: E402
                           read_wrdata, skew, steps)

TOP = 255
PERIODS = 10


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set, so the crossing level is unknown")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not 0 < value < math.inf:
        raise MeasureError(f"SIGNOFF_VDD {value:g} is not a positive supply")
    return value


def outputs(path, vdd):
    """(LO duty, LOB duty, rising skew, falling skew) of one code's wave file, from its first sample on."""
    t, lo, lob = read_wrdata(path, 3)
    for name, v in (("LO", lo), ("LOB", lob)):
        try:
            rail_to_rail(t, v, vdd, t[0])
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {name} {error}") from None

    half = vdd / 2
    lo_duty = duty(t, lo, half, t[0], PERIODS)
    lob_duty = duty(t, lob, half, t[0], PERIODS)

    # from the second LO rise, so that the LOB edges nearest to the first ones are in the file
    rises = crossings(t, lo, half)
    rising, falling = skew(t, lo, lob, half, rises[rises > t[0]][0], PERIODS)
    return lo_duty, lob_duty, rising, falling


def figures(folder):
    codes, frequencies = code_table(folder / "tune_codes.txt", TOP)
    for code in (0, TOP):
        if code not in codes:
            raise MeasureError(f"code {code} is missing")

    least, most, low, high = steps(codes, frequencies)
    print(f"smallest step at code {low}, largest at code {high}", file=sys.stderr)
    if codes.size < TOP + 1:
        print(f"short form: {codes.size} of {TOP + 1} codes", file=sys.stderr)

    # duty and skew per code
    vdd = supply()
    found = []
    for code in codes.astype(int):
        try:
            found.append(outputs(folder / f"tune_wave_{code}.txt", vdd))
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error}") from None
    lo, lob, rising, falling = np.array(found).T

    # extremes and their codes
    for name, values in (("LO", lo), ("LOB", lob)):
        print(f"lowest {name} duty at code {codes[values.argmin()]:.0f}, highest at code {codes[values.argmax()]:.0f}",
              file=sys.stderr)
    edge, values = ("LO rising", rising) if rising.max() >= falling.max() else ("LO falling", falling)
    print(f"largest skew at code {codes[values.argmax()]:.0f}, {edge}", file=sys.stderr)

    return {"f_code0_ghz": frequencies[codes == 0][0] * 1e-9, "f_code255_ghz": frequencies[codes == TOP][0] * 1e-9,
            "min_step_mhz": least * 1e-6, "max_step_mhz": most * 1e-6, "codes": codes.size,
            "duty_lo_min_pct": lo.min(), "duty_lo_max_pct": lo.max(), "duty_lob_min_pct": lob.min(),
            "duty_lob_max_pct": lob.max(), "skew_max_ps": values.max() * 1e12}


if __name__ == "__main__":
    sys.exit(post("tune_post", figures))
