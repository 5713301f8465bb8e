"""Settling of the aquit_lo DAC current after VDD ramps up with EN low (design review R3-3)."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aquit.measure import MeasureError, read_wrdata, settle_time  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "aquit_lo.spice"
LIMITS = ROOT / "signoff" / "lo.limits.toml"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PROBE = "@n.xdut.xmmn.nsg13_lv_nmos[ids]"
RAMP = 1e-6
TOLERANCE = 0.01
AGREEMENT = 0.002
TARGET_US = 20
WORKERS = 3


class SimulationError(RuntimeError):
    pass


def corners():
    """{name: (process, res, temp, vdd, iref)} from the LO specification."""
    limits = tomllib.loads(LIMITS.read_text())
    return {c["name"]: (c["process"], c.get("res", "typ"), c["temp"], c["vdd"], c["params"]["iref"])
            for c in limits["corner"]}


def deck(netlist, corner, code, stop, step):
    process, res, temp, vdd, iref = corner
    ramp = f"pwl(0 0 {RAMP:g} {vdd})"

    # IREF comes from the receiver, so it follows the supply
    lines = [f"* aquit_lo power-up {process} res {res} {temp} C code {code}",
             f".lib cornerMOSlv.lib mos_{process}", f".lib cornerRES.lib res_{res}", f".temp {temp}",
             f".include {netlist}", f"Vsup VDD 0 dc {vdd} {ramp}",
             f"Biref VDD IREF i = {iref:g} * min(1, v(VDD) / {vdd})", "Ven EN 0 0",
             "Clo LO 0 30f", "Clob LOB 0 30f"]
    lines += [f"Vcode{bit} CODE{bit} 0 dc {vdd} {ramp}" if code >> bit & 1 else f"Vcode{bit} CODE{bit} 0 0"
              for bit in range(8)]
    lines += ["xdut VDD 0 IREF EN " + " ".join(f"CODE{bit}" for bit in range(8)) + " LO LOB aquit_lo"]

    # op takes the dc values, the transient starts from the pwl values at 0
    lines += [".control", "set num_threads=1", "set numdgt=10", "op", f"let dac_op = {PROBE}",
              "print dac_op", f"save {PROBE}", f"tran {step:g} {stop:g} 0 {step:g}",
              "set wr_singlescale", f"wrdata dac.txt {PROBE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    """(output, CPU seconds) of the deck text run as name in a new folder."""
    folder.mkdir(parents=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / name).write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, env=env,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    out = (folder / "run.log").read_text()
    if code != 0:
        raise SimulationError(f"ngspice exited with {code}\n{out[-1500:]}")
    return out, usage.ru_utime + usage.ru_stime


def dac_wave(folder, out, stop):
    """(t, DAC current) that the deck wrote to dac.txt, refused if the transient stopped early."""
    try:
        t, current = read_wrdata(folder / "dac.txt", 2)
    except MeasureError as error:
        raise SimulationError(f"{error}\n{out[-1500:]}") from None

    # a transient that gives up early still writes what it has
    if t[-1] < stop * (1 - 1e-9):
        raise SimulationError(f"transient ends at {t[-1]:g} s, not {stop:g} s\n{out[-1500:]}")
    return t, current


def simulate(folder, text, stop):
    """(t, DAC current, DAC current at the operating point, CPU seconds) of one deck."""
    out, cpu = run(folder, "powerup.sp", text)
    match = re.search(r"^dac_op = (\S+)$", out, re.M)
    if not match:
        raise SimulationError(f"no operating point printed\n{out[-1500:]}")
    t, current = dac_wave(folder, out, stop)
    return t, current, float(match.group(1)), cpu


def figures(t, current, at_op):
    """(final, settling time) of the DAC current; the end of the run must agree with the operating point."""
    final = float(current[-1])
    if not at_op > 0:
        raise MeasureError(f"DAC current at the operating point {at_op:g} A is not positive")
    if not abs(final / at_op - 1) <= AGREEMENT:
        raise MeasureError(f"end of run {final:g} A and operating point {at_op:g} A differ by "
                           f"{100 * (final / at_op - 1):+.3f} %")
    return final, settle_time(t, current, final, TOLERANCE)


def case(folder, netlist, name, corner, code, stop, step):
    try:
        t, current, at_op, cpu = simulate(folder / f"{name}_{code}", deck(netlist, corner, code, stop, step),
                                          stop)
        final, settle = figures(t, current, at_op)
    except (SimulationError, MeasureError, OSError, subprocess.SubprocessError) as error:
        return name, code, error
    return name, code, (final, at_op, settle, cpu)


def chosen(parser, args):
    """(corners of the specification, names asked for), refusing unknown names and a missing netlist."""
    known = corners()
    names = args.corners.split(",") if args.corners else list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        parser.error(f"unknown corners: {', '.join(unknown)}")
    if not args.netlist.is_file():
        parser.error(f"{args.netlist} is missing; make it with make {args.netlist}")
    return known, names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", help="comma-separated corner names, all of signoff/lo.limits.toml if absent")
    parser.add_argument("--codes", default="0,128,255")
    parser.add_argument("--stop", type=float, default=80e-6, help="transient length in s")
    parser.add_argument("--step", type=float, default=20e-9, help="time step cap in s")
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    args = parser.parse_args(argv)

    known, names = chosen(parser, args)
    codes = [int(code) for code in args.codes.split(",")]
    if not all(0 <= code <= 255 for code in codes):
        parser.error("codes must lie within 0 to 255")

    # runs
    netlist = args.netlist.resolve()
    jobs = [(name, known[name], code) for name in names for code in codes]
    with tempfile.TemporaryDirectory(prefix="powerup_") as folder:
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda job: case(pathlib.Path(folder), netlist, *job, args.stop, args.step),
                                    jobs))

    # table
    print(f"| corner | code | DAC current, end of run (uA) | at op (uA) | end / op - 1 (ppm) | "
          f"settled to {100 * TOLERANCE:g} % (us) | within {TARGET_US} us | CPU (s) |")
    print("|---|---|---|---|---|---|---|---|")
    failed = 0
    total = 0.0
    for name, code, found in results:
        if isinstance(found, Exception):
            failed += 1
            print(f"| {name} | {code} | failed | | | | | |")
            print(f"{name} code {code}: {found}", file=sys.stderr)
            continue
        final, at_op, settle, cpu = found
        total += cpu
        print(f"| {name} | {code} | {final * 1e6:.4f} | {at_op * 1e6:.4f} | {1e6 * (final / at_op - 1):+.2g} | "
              f"{settle * 1e6:.2f} | {'yes' if settle * 1e6 <= TARGET_US else 'no'} | {cpu:.1f} |")
    print(f"\nCPU {total:.0f} s in {len(results) - failed} runs, time step cap {args.step:g} s, "
          f"run {args.stop:g} s\n")

    # figures
    if failed:
        print(f"{failed} of {len(results)} runs failed", file=sys.stderr)
        return 1
    for name, code, (final, at_op, settle, cpu) in results:
        print(f"powerup.settle_us = {settle * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
