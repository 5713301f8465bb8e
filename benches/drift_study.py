"""The drift bench and single-code runs of aquit_lo at corners and samples that signoff does not hold.

Examples:
    benches/drift_study.py drift --process ff --res wcs --iref 10.2e-6 --samples 10
    benches/drift_study.py code --process ff --res bcs --iref 10.2e-6 --temp 85 --code 0
    benches/drift_study.py drift --process tt --set "XMMP=w=1.44u l=0.25u ng=1 m=1"
"""

import argparse
import os
import pathlib
import re
import shutil
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import drift  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def header(folder, process, res, temp, iref, vdd, seed):
    """Corner lines in the form of signoff's header; a seed above 0 selects the mismatch libraries."""
    suffix = "_mismatch" if seed else ""
    text = "\n".join([f"* {process} {res} {temp} C sample {seed}",
                      f".lib {MODELS}/cornerMOSlv.lib mos_{process}{suffix}",
                      f".lib {MODELS}/cornerRES.lib res_{res}{suffix}",
                      f".lib {MODELS}/cornerCAP.lib cap_typ",
                      f".option seed={seed or 1}",
                      f".temp {temp}",
                      f".param vdd={vdd}",
                      f".param iref={iref}"]) + "\n"
    path = pathlib.Path(folder) / "header.spice"
    path.write_text(text)
    return str(path)


def variant(text, sizes, references):
    """The netlist with the sizes of named instances replaced, and the DAC reference diode
    redrawn as the given number of units in groups of 8."""
    for name, values in sizes:
        pattern = re.compile(rf"^({re.escape(name)}(?: \S+){{4}} sg13_lv_[np]mos) .*$", re.M)
        if len(pattern.findall(text)) != 1:
            raise ValueError(f"no single transistor {name} in the netlist")
        text = pattern.sub(lambda match: f"{match.group(1)} {values}", text)
    if references:
        lines = text.split("\n")
        old = [index for index, line in enumerate(lines) if re.match(r"XR(_\d+)? VG VG VDD VDD ", line)]
        if not old:
            raise ValueError("no reference diode XR in the netlist")
        unit = re.sub(r" m=\d+$", "", lines[old[0]].split(" ", 5)[5])
        groups = [8] * (references // 8) + ([references % 8] if references % 8 else [])
        new = [f"XR_{index} VG VG VDD VDD {unit} m={count}" for index, count in enumerate(groups)]
        lines = lines[:old[0]] + new + [line for index, line in enumerate(lines[old[0]:], old[0])
                                        if index not in old]
        text = "\n".join(lines)
    return text


def one(job):
    kind, options, seed, root = job
    folder = pathlib.Path(tempfile.mkdtemp(prefix=f"{kind}_{seed}_", dir=root))
    shutil.copy(MODELS.parent / ".spiceinit", folder)
    head = header(folder, options.process, options.res, options.temp, options.iref, options.vdd, seed)
    netlist = folder / "aquit_lo.spice"
    netlist.write_text(variant(pathlib.Path(options.netlist).read_text(), options.set, options.references))
    if kind == "drift":
        code, found = drift.run(folder, head, netlist, options.vdd, options.iref)
        return seed, code, found
    f = drift.simulate(folder, head, netlist, options.temp, options.code, options.vdd, options.iref)
    return seed, options.code, {options.temp: f}


def assignment(text):
    name, equals, values = text.partition("=")
    if not equals or not name or "=" not in values:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=w=... l=...")
    return name, values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=["drift", "code"])
    parser.add_argument("--process", required=True, choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--res", default="typ", choices=["typ", "bcs", "wcs"])
    parser.add_argument("--iref", type=float, default=10e-6)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27, help="temperature of a single-code run")
    parser.add_argument("--code", type=int, default=0)
    parser.add_argument("--samples", type=int, default=0, help="0 for the nominal part")
    parser.add_argument("--set", type=assignment, action="append", default=[], metavar="NAME=SIZES",
                        help="replace the sizes of a transistor of the aquit_lo subcircuit")
    parser.add_argument("--references", type=int, default=0, help="units of the DAC reference diode")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist" / "aquit_lo.spice"))
    options = parser.parse_args(argv)
    if not 0 <= options.code <= 255:
        parser.error(f"code {options.code} is outside 0 to 255")

    seeds = list(range(1, options.samples + 1)) or [0]
    with tempfile.TemporaryDirectory() as root:
        jobs = [(options.kind, options, seed, root) for seed in seeds]
        try:
            with ProcessPoolExecutor(options.workers) as pool:
                results = list(pool.map(one, jobs))
        except (drift.BenchError, ValueError, OSError) as error:
            print(f"drift_study: {error}", file=sys.stderr)
            return 1

    corner = f"{options.process}, {options.res} resistors, IREF {options.iref * 1e6:g} uA, {options.vdd:g} V"
    for name, values in options.set:
        corner += f", {name} {values}"
    if options.references:
        corner += f", {options.references} reference units"
    if options.kind == "code":
        for seed, code, found in results:
            (temp, f), = found.items()
            print(f"| {corner} | {temp:g} C | code {code} | sample {seed} | {f / 1e9:.4f} GHz |")
        return 0

    print(f"{corner}, code picked for {drift.TARGET / 1e9:.3f} GHz at {drift.TRIM_TEMP} C\n")
    print("| sample | code | -20 C (GHz) | 27 C (GHz) | 85 C (GHz) | worst from target (MHz) |")
    print("|---|---|---|---|---|---|")
    worst = 0.0
    for seed, code, found in results:
        shifts = [(found[temp] - drift.TARGET) / 1e6 for temp in drift.TEMPS]
        far = max(shifts, key=abs)
        worst = max(worst, far, key=abs)
        cells = " | ".join(f"{found[temp] / 1e9:.4f}" for temp in drift.TEMPS)
        print(f"| {seed or 'nominal'} | {code} | {cells} | {far:+.1f} |")
    codes = [code for _, code, _ in results]
    print(f"\ncodes {min(codes)} to {max(codes)}; worst {worst:+.1f} MHz from the target")
    return 0


if __name__ == "__main__":
    sys.exit(main())
