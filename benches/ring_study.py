"""Ring frequency against stage current, for the current-limited ring study in doc/lo.rst.

A stand-in ring of three starved stages, each loaded by an I1-sized inverter, is biased by
master diodes equal to one stage's starving sources, so the stage current equals the master
current. For each variant and corner it prints f at each current and the exponent a of
f ~ I^a between neighbouring currents.
"""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor

CORNERS = {"tt": ("tt", 27), "ss_hot": ("ss", 85), "ff_cold": ("ff", -20)}
DRIFT = {f"{process}_{temp}": (process, temp) for process in ("tt", "ss", "ff")
         for temp in (-20, 27, 85)}

# starving source and switch widths of one stack side, um; l = 0.13 um throughout
VARIANTS = {
    "equal_min": dict(ns=0.3, nw=0.3, ps=0.6, pw=0.6, order="rail"),
    "equal_1x": dict(ns=1.0, nw=1.0, ps=2.0, pw=2.0, order="rail"),
    "equal_1x_output": dict(ns=1.0, nw=1.0, ps=2.0, pw=2.0, order="output"),
    "wide_source": dict(ns=2.0, nw=1.0, ps=4.0, pw=2.0, order="rail"),
    "wide_source_output": dict(ns=2.0, nw=1.0, ps=4.0, pw=2.0, order="output"),
    "wider_source": dict(ns=4.0, nw=1.0, ps=8.0, pw=2.0, order="rail"),
    "wide_source_node_cap": dict(ns=2.0, nw=1.0, ps=4.0, pw=2.0, order="rail", cx=1.5),
}

STAGE = {
    "rail": """XPS xp vbp vdd vdd sg13_lv_pmos w={ps}u l=0.13u
XPW out in xp vdd sg13_lv_pmos w={pw}u l=0.13u
XNW out in xn 0 sg13_lv_nmos w={nw}u l=0.13u
XNS xn vbn 0 0 sg13_lv_nmos w={ns}u l=0.13u""",
    "output": """XPW xp in vdd vdd sg13_lv_pmos w={pw}u l=0.13u
XPS out vbp xp vdd sg13_lv_pmos w={ps}u l=0.13u
XNS out vbn xn 0 sg13_lv_nmos w={ns}u l=0.13u
XNW xn in 0 0 sg13_lv_nmos w={nw}u l=0.13u""",
}


def deck(variant, corner, currents):
    process, temp = {**CORNERS, **DRIFT}[corner]
    sizes = VARIANTS[variant]
    stage = STAGE[sizes["order"]].format(**sizes)
    cx = sizes.get("cx", 0)
    lines = [
        f"* ring study {variant} {corner}",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        ".param ibias=10u",
        ".subckt stage in out vbp vbn vdd",
        stage,
        f"CXP xp vdd {2 * cx}f",
        f"CXN xn 0 {cx}f",
        ".ends",
        ".subckt load in vdd",
        "XN out in 0 0 sg13_lv_nmos w=0.3u l=0.13u",
        "XP out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u",
        ".ends",
        "Vdd vdd 0 1.2",
        "Ib vdd vbn {ibias}",
        f"XMN vbn vbn 0 0 sg13_lv_nmos w={sizes['ns']}u l=0.13u",
        f"XMC vbp vbn 0 0 sg13_lv_nmos w={sizes['ns']}u l=0.13u",
        f"XMP vbp vbp vdd vdd sg13_lv_pmos w={sizes['ps']}u l=0.13u",
        "X1 n3 n1 vbp vbn vdd stage",
        "X2 n1 n2 vbp vbn vdd stage",
        "X3 n2 n3 vbp vbn vdd stage",
        "XL1 n1 vdd load",
        "XL2 n2 vdd load",
        "XL3 n3 vdd load",
        ".ic v(n1)=0 v(n2)=1.2 v(n3)=0",
        ".control",
        "set num_threads=1",
    ]
    for current in currents:
        # low currents run slowly, so they get a longer window for their ten periods
        stop = 14 if current >= 80 else 40
        lines += [
            f"alterparam ibias={current}u",
            "reset",
            f"tran 2p {stop}n",
            "meas tran t1 when v(n1)=0.6 rise=4",
            "meas tran t2 when v(n1)=0.6 rise=10",
            "let f = 6/(t2-t1)",
            f"echo RESULT {current} $&f",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(variant, corner, currents):
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder)
        (folder / "study.sp").write_text(deck(variant, corner, currents))
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        out = subprocess.run(["ngspice", "-b", "study.sp"], cwd=folder, env=env,
                             capture_output=True, text=True, timeout=1200).stdout
    found = {}
    for match in re.finditer(r"^RESULT (\S+) (\S+)$", out, re.M):
        try:
            found[float(match.group(1))] = float(match.group(2))
        except ValueError:
            found[float(match.group(1))] = None
    return variant, corner, [found.get(float(c)) for c in currents]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--currents", default="20,40,80,160,320", help="stage currents, uA")
    parser.add_argument("--variants", default=",".join(VARIANTS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--drift", type=int, metavar="UA",
                        help="instead: wide_source at this constant current, -20 to 85 C")
    args = parser.parse_args(argv)
    if args.drift:
        return drift(args.drift, args.jobs)
    currents = [int(c) for c in args.currents.split(",")]
    variants = args.variants.split(",")
    for variant in variants:
        if variant not in VARIANTS:
            parser.error(f"unknown variant {variant}")
    with ProcessPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(simulate, v, c, currents) for v in variants for c in CORNERS]
        results = [job.result() for job in jobs]

    print("| variant | corner | " + " | ".join(f"f at {c} uA (GHz)" for c in currents)
          + " | a over each step |")
    print("|---" * (len(currents) + 3) + "|")
    failed = False
    for variant, corner, freqs in results:
        cells = [f"{f / 1e9:.3f}" if f else "not measured" for f in freqs]
        exponents = []
        for (c1, f1), (c2, f2) in zip(zip(currents, freqs), zip(currents[1:], freqs[1:])):
            exponents.append(f"{math.log(f2 / f1) / math.log(c2 / c1):.2f}" if f1 and f2 else "-")
        failed |= None in freqs
        print(f"| {variant} | {corner} | " + " | ".join(cells) + " | " + " ".join(exponents) + " |")
    return 1 if failed else 0


def drift(current, jobs):
    with ProcessPoolExecutor(jobs) as pool:
        jobs = [pool.submit(simulate, "wide_source", name, [current]) for name in DRIFT]
        found = {corner: freqs[0] for _, corner, freqs in (job.result() for job in jobs)}
    if None in found.values():
        print("a ring did not give ten periods", file=sys.stderr)
        return 1
    print(f"| process | f at -20 C | f at 27 C | f at 85 C (GHz, {current} uA) | -20 to 85 C |")
    print("|---|---|---|---|---|")
    for process in ("tt", "ss", "ff"):
        cold, room, hot = (found[f"{process}_{temp}"] for temp in (-20, 27, 85))
        print(f"| {process} | {cold / 1e9:.3f} | {room / 1e9:.3f} | {hot / 1e9:.3f} | "
              f"{100 * (hot - cold) / room:+.1f} % |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
