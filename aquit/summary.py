"""Cell summaries (bounding box, ports, gates) held against tests/cases."""

import argparse
import json
import pathlib
import sys

import klayout.db as db

from .library import CELLS


def gates(canvas):
    """Every gate as (type, w, l) in um, read from Activ and GatPoly, left to right then upwards."""
    active, poly, psd = canvas.region("Activ"), canvas.region("GatPoly"), canvas.region("pSD")
    found = []
    for polygon in (active & poly).each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise ValueError(f"gate at {box} is not a rectangle")
        kind = "p" if (db.Region(box) - psd).is_empty() else "n"
        found.append((box.bottom, box.left, kind, box.height() / 1000, box.width() / 1000))
    return [entry[2:] for entry in sorted(found)]


def summary(canvas):
    box = canvas.cell.bbox()
    return {
        "generator": "python -m aquit.summary --write tests/cases",
        "cell": canvas.name,
        "bbox_um": [box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000],
        "ports": sorted(canvas.ports),
        "gates": [list(gate) for gate in gates(canvas)],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", metavar="DIR", help="write CELL.summary.json files there")
    args = parser.parse_args(argv)
    for name, make in CELLS.items():
        text = json.dumps(summary(make("ihp-sg13g2")), indent=1) + "\n"
        if args.write:
            path = pathlib.Path(args.write) / f"{name}.summary.json"
            path.write_text(text)
        else:
            sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
