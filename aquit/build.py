"""Write the GDS of every AQUIT cell."""

import argparse
import pathlib
import sys

from .library import CELLS


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("cells", nargs="*", help="default: every cell")
    args = parser.parse_args(argv)
    names = args.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        canvas = CELLS[name](args.kit)
        canvas.write(out / f"{name}.gds")
        print(f"{out / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
