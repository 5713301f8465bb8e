import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def write_wrdata(path, *columns, form="{: .8e}"):
    rows = (" ".join(form.format(value) for value in row) for row in zip(*columns))
    path.write_text("".join(f"{row} \n" for row in rows))
    return path


def run(script, folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env=os.environ | {"SIGNOFF_DIR": str(folder)})
    found = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return done, found


def write_tune_run(folder, codes, frequencies, lo_duty=None, rise_skew=None, fall_skew=None, start=6.005e-9,
                   periods=16):
    """tune_codes.txt and a wave file per code as the tune bench writes them, from start on: LO high for
    lo_duty[code] % of each period (default 50), LOB falling rise_skew[code] after each LO rise and rising
    fall_skew[code] after each LO fall (default 0), 1.2 V with 30 ps edges centred on those times."""
    write_wrdata(folder / "tune_codes.txt", codes, frequencies)
    for code, frequency in zip(codes, frequencies):
        code = int(code)
        period = 1 / frequency
        duty = (lo_duty or {}).get(code, 50) / 100
        late_fall, late_rise = (rise_skew or {}).get(code, 0), (fall_skew or {}).get(code, 0)

        # first LO rise at a different place in the first period for each code
        first = start + ((0.37 * code + 0.005) % 1) * period
        rises = first + np.arange(-2, periods + 2) * period
        falls = rises + duty * period
        lo = square(rises, falls, "rise")
        lob = square(falls + late_rise, rises + late_fall, "fall")

        stop = start + periods * period
        t = np.unique(np.concatenate([[start, stop], lo[0], lob[0]]))
        t = t[(t >= start) & (t <= stop)]
        write_wrdata(folder / f"tune_wave_{code}.txt", t, np.interp(t, *lo), np.interp(t, *lob))


def square(rises, falls, first, edge=30e-12, supply=1.2):
    """(corners, levels) of a trapezoid crossing supply / 2 at the given rises and falls, which alternate
    starting with first."""
    ups = np.stack([rises - edge / 2, rises + edge / 2], 1)
    downs = np.stack([falls - edge / 2, falls + edge / 2], 1)
    pairs = (ups, downs) if first == "rise" else (downs, ups)
    corners = np.stack(pairs, 1).reshape(-1)
    if not np.all(np.diff(corners) > 0):
        raise ValueError("edges overlap or do not alternate")
    levels = np.tile([0.0, supply, supply, 0.0] if first == "rise" else [supply, 0.0, 0.0, supply], rises.size)
    return corners, levels
