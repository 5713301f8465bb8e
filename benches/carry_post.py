"""Smallest and largest step at the major carries from the frequency per code that the carry bench writes."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from aquit.measure import MeasureError, post, carry_codes, read_wrdata, steps  # noqa: E402

TOP = 255


def figures(folder):
    codes, frequencies = read_wrdata(folder / "carry_codes.txt", 2)
    if codes.size > 1 and not np.all(np.diff(codes) > 0):
        raise MeasureError("codes are not strictly increasing")
    if codes[0] < 0 or codes[-1] > TOP:
        raise MeasureError(f"codes run from {codes[0]:g} to {codes[-1]:g}, outside 0 to {TOP}")

    # every major carry, so that a dropped 127 to 128 cannot hide the MSB
    present = set(codes.tolist())
    for code in carry_codes():
        if code not in present:
            raise MeasureError(f"carry code {code} is missing")

    if not np.all(frequencies > 0):
        bad = codes[np.flatnonzero(frequencies <= 0)[0]]
        raise MeasureError(f"frequency at code {bad:g} is not positive")

    least, most, low, high = steps(codes, frequencies)
    print(f"smallest step at code {low}, largest at code {high}", file=sys.stderr)
    return {"min_step_mhz": least * 1e-6, "max_step_mhz": most * 1e-6}


if __name__ == "__main__":
    sys.exit(post("carry_post", figures))
