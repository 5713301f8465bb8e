"""Pair offset in mV from the offset in volts that the pair bench writes."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from aquit.measure import MeasureError, read_wrdata  # noqa: E402


def main():
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ".") / "pair_offset.txt"
    try:
        _, offsets = read_wrdata(path, 2)
        if offsets.size != 1:
            raise MeasureError(f"{path} has {offsets.size} rows, not 1")
    except MeasureError as error:
        print(f"pair_post: {error}", file=sys.stderr)
        return 1

    print(f"offset_mv = {offsets[0] * 1e3:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
