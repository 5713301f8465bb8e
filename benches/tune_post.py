"""Frequency range and steps from the frequency per code that the tune bench writes."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from aquit.measure import MeasureError, code_table, post, steps  # noqa: E402

TOP = 255


def figures(folder):
    codes, frequencies = code_table(folder / "tune_codes.txt", TOP)
    for code in (0, TOP):
        if code not in codes:
            raise MeasureError(f"code {code} is missing")

    least, most, low, high = steps(codes, frequencies)
    print(f"smallest step at code {low}, largest at code {high}", file=sys.stderr)
    if codes.size < TOP + 1:
        print(f"short form: {codes.size} of {TOP + 1} codes", file=sys.stderr)
    return {"f_code0_ghz": frequencies[codes == 0][0] * 1e-9, "f_code255_ghz": frequencies[codes == TOP][0] * 1e-9,
            "min_step_mhz": least * 1e-6, "max_step_mhz": most * 1e-6, "codes": codes.size}


if __name__ == "__main__":
    sys.exit(post("tune_post", figures))
