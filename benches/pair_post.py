"""Pair offset in mV from the offset in volts that the pair bench writes."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from aquit.measure import MeasureError, post, read_wrdata  # noqa: E402


def figures(folder):
    path = folder / "pair_offset.txt"
    _, offsets = read_wrdata(path, 2)
    if offsets.size != 1:
        raise MeasureError(f"{path} has {offsets.size} rows, not 1")
    return {"offset_mv": offsets[0] * 1e3}


if __name__ == "__main__":
    sys.exit(post("pair_post", figures))
