"""Least Vds - Vdsat of the aquit_lo bias and mirror devices at ss and ff, -20 and 85 C, codes 0 and 255."""

import argparse
import pathlib
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from aquit import headroom  # noqa: E402

WORKERS = 3
SHOWN = 8


def run(folder, case, chosen, netlist):
    try:
        found = headroom.margins(headroom.simulate(folder / case.label, case, chosen, netlist))
        return found, *headroom.worst(found), None
    except (headroom.HeadroomError, OSError, subprocess.TimeoutExpired) as error:
        return None, None, None, str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=pathlib.Path, default=headroom.NETLIST)
    args = parser.parse_args(argv)

    try:
        chosen = headroom.devices(args.netlist.read_text())
    except (headroom.HeadroomError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    cases = headroom.cases()
    with tempfile.TemporaryDirectory() as folder:
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda case: run(pathlib.Path(folder), case, chosen, args.netlist),
                                    cases))

    # table
    print(f"{len(chosen)} devices, limit {headroom.LIMIT * 1e3:.0f} mV")
    print("| process | temp (C) | code | least margin (mV) | device | below limit | not judged |")
    print("|---|---|---|---|---|---|---|")
    least = None
    misses = []
    for case, (found, name, margin, error) in zip(cases, results):
        if error:
            print(f"| {case.process} | {case.temp} | {case.code} | failed | | | |")
            print(f"{case.label}: {error}", file=sys.stderr)
            continue
        below = headroom.short(found)
        idle = sum(margin is None for margin in found.values())
        print(f"| {case.process} | {case.temp} | {case.code} | {margin * 1e3:.1f} | {name} | "
              f"{len(below)} | {idle} |")
        least = margin if least is None else min(least, margin)
        if below:
            misses.append((case, below))

    # devices below the limit
    for case, below in misses:
        shown = ", ".join(f"{name} {margin * 1e3:.0f}" for name, margin in below[:SHOWN])
        more = f" and {len(below) - SHOWN} more" if len(below) > SHOWN else ""
        print(f"below {headroom.LIMIT * 1e3:.0f} mV at {case.process} {case.temp} C code {case.code} "
              f"(mV): {shown}{more}")

    # a figure over only some of the cases would read as a result, so none is printed
    failed = any(result[-1] for result in results)
    if not failed:
        print(f"headroom.min_margin_mv = {least * 1e3:.1f}")
    return 1 if failed or misses else 0


if __name__ == "__main__":
    sys.exit(main())
