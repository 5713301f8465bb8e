"""Smallest and largest step at the major carries from the frequency per code that the carry bench writes."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from aquit.measure import MeasureError, carry_codes, code_table, post, steps  # noqa: E402


def figures(folder):
    codes, frequencies = code_table(folder / "carry_codes.txt")

    # every major carry, so that a dropped 127 to 128 cannot hide the MSB
    present = set(codes.tolist())
    for code in carry_codes():
        if code not in present:
            raise MeasureError(f"carry code {code} is missing")

    least, most, low, high = steps(codes, frequencies)
    print(f"smallest step at code {low}, largest at code {high}", file=sys.stderr)
    return {"min_step_mhz": least * 1e-6, "max_step_mhz": most * 1e-6}


if __name__ == "__main__":
    sys.exit(post("carry_post", figures))
