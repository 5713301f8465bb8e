"""Settling of the aquit_lo DAC current after a code step with EN low."""

import argparse
import math
import pathlib
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import powerup  # noqa: E402
from aquit.measure import MeasureError, settle_time  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "aquit_lo.spice"
KIT = powerup.KIT
PROBE = "@n.xdut.xmmn.nsg13_lv_nmos[ids]"
STEPS = ((127, 128), (128, 127), (0, 255), (255, 0), (87, 88))
STEP_AT = 1e-6
EDGE = 100e-12
TOLERANCE = 0.01
AGREEMENT_LSB = 0.1
OPS = ("zero", "full", "start", "end")
WORKERS = 3

# With the default reltol of 1e-3 the end of a run lay up to 0.2 LSB from the operating point.
RELTOL = 1e-5

# When an op does not converge, ngspice tries a pseudo-transient op, which gave one current for every code.
FAILURES = re.compile(r"aborted|^Error|Transient op started|iteration limit", re.M | re.I)


SimulationError = powerup.SimulationError
corners = powerup.corners


def bits(code, vdd):
    return [vdd if code >> bit & 1 else 0 for bit in range(8)]


def deck(netlist, corner, start, end, stop, step, reltol=RELTOL):
    process, res, temp, vdd, iref = corner
    lines = [f"* aquit_lo code step {start} to {end}, {process} res {res} {temp} C",
             f".lib cornerMOSlv.lib mos_{process}", f".lib cornerRES.lib res_{res}", f".temp {temp}",
             f".include {netlist}", f"Vsup VDD 0 {vdd}", f"Iiref VDD IREF {iref:g}", "Ven EN 0 0",
             "Clo LO 0 30f", "Clob LOB 0 30f"]
    for bit, (before, after) in enumerate(zip(bits(start, vdd), bits(end, vdd))):
        lines.append(f"Vcode{bit} CODE{bit} 0 dc {before} "
                     f"pwl(0 {before} {STEP_AT:g} {before} {STEP_AT + EDGE:g} {after})")
    lines += ["xdut VDD 0 IREF EN " + " ".join(f"CODE{bit}" for bit in range(8)) + " LO LOB aquit_lo"]

    # Each op uses the altered dc values; the transient solves its own start from the pwl at t = 0.
    lines += [".control", "set num_threads=1", "set numdgt=10", f"option reltol={reltol:g}"]
    for name, code in zip(OPS, (0, 255, start, end)):
        lines += [f"alter @vcode{bit}[dc] = {level}" for bit, level in enumerate(bits(code, vdd))]
        lines += ["op", f"let dac_{name} = {PROBE}", f"print dac_{name}"]
    lines += [f"save {PROBE}", f"tran {step:g} {stop:g} 0 {step:g}", "set wr_singlescale",
              f"wrdata dac.txt {PROBE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text, stop):
    """(t, DAC current, {op name: DAC current}, CPU seconds) of one deck."""
    out, cpu = powerup.run(folder, "code_step.sp", text)
    failure = FAILURES.search(out)
    if failure:
        raise SimulationError(f"ngspice reports {failure.group(0)!r}\n{out[-1500:]}")
    ops = {}
    for name in OPS:
        match = re.search(rf"^dac_{name} = (\S+)$", out, re.M)
        if not match:
            raise SimulationError(f"no operating point {name} printed\n{out[-1500:]}")
        ops[name] = float(match.group(1))
    t, current = powerup.dac_wave(folder, out, stop)
    return t, current, ops, cpu


def lsb(zero, full):
    """One LSB of the DAC current from its values at codes 0 and 255."""
    try:
        zero, full = float(zero), float(full)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"DAC currents are not numbers: {error}") from None
    if not (math.isfinite(zero) and math.isfinite(full)):
        raise MeasureError("DAC currents at codes 0 and 255 are not finite")
    if not zero > 0:
        raise MeasureError(f"DAC current at code 0 {zero:g} A is not positive")
    if not full > zero:
        raise MeasureError(f"DAC current at code 255 {full:g} A is not above code 0 {zero:g} A")
    return (full - zero) / 255


def settle_after(t, current, final, band, start):
    """Time from start until current stays within band (in A) of final; 0 if it never leaves."""
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    band = float(band)
    if not (math.isfinite(band) and band > 0):
        raise MeasureError(f"band {band:g} A is not positive")
    if not abs(final) > band:
        raise MeasureError(f"band {band:g} A is not below the final current {final:g} A")

    # from the last sample at or before the step, so the run before it cannot count as settled
    first = np.searchsorted(t, start, side="right") - 1
    if first < 0:
        raise MeasureError(f"no sample at or before the step at {start:g} s")
    found = settle_time(t[first:], current[first:], final, band / abs(final))
    return max(0.0, found - start)


def figures(t, current, ops, stop):
    """LSB, step, final current and settling times of one case; the run must agree with its operating points."""
    step_lsb = lsb(ops["zero"], ops["full"])
    final = float(current[-1])
    drift = (final - ops["end"]) / step_lsb
    if not abs(drift) <= AGREEMENT_LSB:
        raise MeasureError(f"end of run {final:g} A and operating point {ops['end']:g} A differ by "
                           f"{drift:+.3f} LSB")

    # the transient has to start from the operating point at the start code
    before = float(current[np.searchsorted(t, STEP_AT, side="right") - 1])
    offset = (before - ops["start"]) / step_lsb
    if not abs(offset) <= AGREEMENT_LSB:
        raise MeasureError(f"before the step {before:g} A and operating point {ops['start']:g} A differ by "
                           f"{offset:+.3f} LSB")

    half = settle_after(t, current, final, step_lsb / 2, STEP_AT)
    percent = settle_after(t, current, final, TOLERANCE * abs(final), STEP_AT)

    # the band must hold at least as long as it took to reach it
    if 2 * max(half, percent) > stop - STEP_AT:
        raise MeasureError(f"settles {max(half, percent) * 1e6:.2f} us after the step, more than half of "
                           f"the {(stop - STEP_AT) * 1e6:.1f} us run after it")
    return {"lsb": step_lsb, "step": (ops["end"] - ops["start"]) / step_lsb, "final": final, "drift": drift,
            "half": half, "percent": percent}


def case(folder, netlist, name, corner, start, end, stop, step):
    try:
        t, current, ops, cpu = simulate(folder / f"{name}_{start}_{end}",
                                        deck(netlist, corner, start, end, stop, step), stop)
        found = figures(t, current, ops, stop)
    except (SimulationError, MeasureError, OSError, subprocess.SubprocessError) as error:
        return name, start, end, error
    return name, start, end, found | {"ops": ops, "cpu": cpu}


def parse_steps(text):
    steps = []
    for pair in text.split(","):
        words = pair.split(":")
        if len(words) != 2 or not all(word.strip().isdigit() for word in words):
            raise ValueError(f"step {pair!r} is not START:END")
        start, end = (int(word) for word in words)
        if not (0 <= start <= 255 and 0 <= end <= 255) or start == end:
            raise ValueError(f"step {pair!r} needs two different codes within 0 to 255")
        steps.append((start, end))
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", help="comma-separated corner names, all of signoff/lo.limits.toml if absent")
    parser.add_argument("--steps", default=",".join(f"{start}:{end}" for start, end in STEPS))
    parser.add_argument("--stop", type=float, default=40e-6, help="transient length in s")
    parser.add_argument("--step", type=float, default=10e-9, help="time step cap in s")
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    args = parser.parse_args(argv)

    known, names = powerup.chosen(parser, args)
    try:
        steps = parse_steps(args.steps)
    except ValueError as error:
        parser.error(str(error))

    # runs
    netlist = args.netlist.resolve()
    jobs = [(name, known[name], start, end) for name in names for start, end in steps]
    with tempfile.TemporaryDirectory(prefix="code_step_") as folder:
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda job: case(pathlib.Path(folder), netlist, *job, args.stop, args.step),
                                    jobs))

    # table
    print(f"| corner | step | LSB (nA) | step (LSB) | DAC current, end of run (uA) | end - op (LSB) | "
          f"settled to 1/2 LSB (us) | settled to {100 * TOLERANCE:g} % (us) | CPU (s) |")
    print("|---|---|---|---|---|---|---|---|---|")
    failed = 0
    total = 0.0
    for name, start, end, found in results:
        if isinstance(found, Exception):
            failed += 1
            print(f"| {name} | {start} to {end} | failed | | | | | | |")
            print(f"{name} {start} to {end}: {found}", file=sys.stderr)
            continue
        total += found["cpu"]
        print(f"| {name} | {start} to {end} | {found['lsb'] * 1e9:.2f} | {found['step']:+.3f} | "
              f"{found['final'] * 1e6:.4f} | {found['drift']:+.3f} | {found['half'] * 1e6:.3f} | "
              f"{found['percent'] * 1e6:.3f} | {found['cpu']:.1f} |")
    print(f"\nCPU {total:.0f} s in {len(results) - failed} runs, step at {STEP_AT * 1e6:g} us with "
          f"{EDGE * 1e12:g} ps edges, time step cap {args.step:g} s, run {args.stop:g} s, reltol {RELTOL:g}\n")

    # figures
    if failed:
        print(f"{failed} of {len(results)} runs failed", file=sys.stderr)
        return 1
    for name, start, end, found in results:
        print(f"code_step.settle_us = {found['half'] * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
