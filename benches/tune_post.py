"""Frequency range and steps from the frequency per code that the tune bench writes."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from aquit.measure import MeasureError, post, read_wrdata, steps  # noqa: E402

TOP = 255


def figures(folder):
    codes, frequencies = read_wrdata(folder / "tune_codes.txt", 2)
    if codes.size > 1 and not np.all(np.diff(codes) > 0):
        raise MeasureError("codes are not strictly increasing")
    if codes[0] < 0 or codes[-1] > TOP:
        raise MeasureError(f"codes run from {codes[0]:g} to {codes[-1]:g}, outside 0 to {TOP}")
    for code in (0, TOP):
        if code not in codes:
            raise MeasureError(f"code {code} is missing")

    # a ring that never started reads zero, which would pass the code 0 row
    if not np.all(frequencies > 0):
        bad = codes[np.flatnonzero(frequencies <= 0)[0]]
        raise MeasureError(f"frequency at code {bad:g} is not positive")

    least, most, low, high = steps(codes, frequencies)
    print(f"smallest step at code {low}, largest at code {high}", file=sys.stderr)
    if codes.size < TOP + 1:
        print(f"short form: {codes.size} of {TOP + 1} codes", file=sys.stderr)
    return {"f_code0_ghz": frequencies[codes == 0][0] * 1e-9, "f_code255_ghz": frequencies[codes == TOP][0] * 1e-9,
            "min_step_mhz": least * 1e-6, "max_step_mhz": most * 1e-6, "codes": codes.size}


if __name__ == "__main__":
    sys.exit(post("tune_post", figures))
