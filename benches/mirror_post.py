"""Mirror array DNL and INL from the currents that the mirror bench writes, one per code."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from aquit.measure import MeasureError, post, dnl, inl, lsb, magnitude, read_wrdata  # noqa: E402

CODES = 256


def figures(folder):
    codes, currents = read_wrdata(folder / "mirror_codes.txt", 2)
    if codes.size != CODES:
        raise MeasureError(f"{codes.size} rows, not {CODES}")
    if not np.array_equal(codes, np.arange(CODES)):
        raise MeasureError(f"codes are not 0 to {CODES - 1} in order")

    # ngspice gives the current into the measuring source, which may be negative
    currents = magnitude(currents)
    dnl_max, dnl_min, dnl_high, dnl_low = dnl(currents)
    inl_max, inl_min, inl_high, inl_low = inl(currents)
    print(f"worst codes: DNL {dnl_high} and {dnl_low}, INL {inl_high} and {inl_low}", file=sys.stderr)
    return {"dnl_max_lsb": dnl_max, "dnl_min_lsb": dnl_min, "inl_max_lsb": inl_max, "inl_min_lsb": inl_min,
            "lsb_na": lsb(currents) * 1e9}


if __name__ == "__main__":
    sys.exit(post("mirror_post", figures))
