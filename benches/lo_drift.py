"""Frequency of the aquit_lo schematic at -20, 27 and 85 C with the code held, IREF constant.

A part trimmed at 27 C keeps its code over temperature (second review, case R2-1). For each
process the code is given on the command line; the script prints f at each temperature and
the drift from 27 C scaled to a part trimmed to 2.358 GHz.
"""

import argparse
import pathlib
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from aquit.lo_deck import deck, period_measures, simulate  # noqa: E402

TEMPS = (-20, 27, 85)
TARGET = 2.358e9


def run(folder, process, temp, code):
    measures = period_measures("f", "10n") + ["echo RESULT $&f"]
    text = deck(process, temp, 10e-6, code, "18n", measures)
    return simulate(folder, f"{process}_{temp}_{code}.sp", text)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--codes", default="tt=60,ss=100,ff=20",
                        help="process=code for each process, near 2.36 GHz at 27 C")
    args = parser.parse_args(argv)
    codes = dict((p, int(c)) for p, c in (item.split("=") for item in args.codes.split(",")))
    with tempfile.TemporaryDirectory() as folder:
        jobs = [(process, temp) for process in codes for temp in TEMPS]
        with ThreadPoolExecutor(len(jobs)) as pool:
            found = dict(zip(jobs, pool.map(lambda job: run(folder, job[0], job[1],
                                                            codes[job[0]]), jobs)))
    print("| process | code | f at -20 C | f at 27 C | f at 85 C (GHz) | "
          "from a 2.358 GHz trim at 27 C (MHz) |")
    print("|---|---|---|---|---|---|")
    for process, code in codes.items():
        cold, room, hot = (found[process, temp] for temp in TEMPS)
        shift = [TARGET * (f / room - 1) / 1e6 for f in (cold, hot)]
        print(f"| {process} | {code} | {cold / 1e9:.4f} | {room / 1e9:.4f} | {hot / 1e9:.4f} | "
              f"{shift[0]:+.0f} at -20 C, {shift[1]:+.0f} at 85 C |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
