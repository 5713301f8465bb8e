"""Output chain candidates on a copy of the aquit_lo schematic: duty, skew, swing and current at LO and LOB.

The drawn chain (I1, the chain cell aquit_lo_out and the dummy loads) is replaced by inverters and a
transmission gate of the given widths (um, L = 0.13 um), for example:
    benches/chain_study.py '{"i1": [0.3, 0.9], "i1b": [1, 2.5], "i2": [1.5, 3.5], "tg": [1, 1]}'
"dummy": "gate" loads N1 and N2 with the gates of an I1-sized pair instead of two more I1.
"lob": "gate_inv" tries the chain outside the plan's topology in which I1 drives I2A, then I2
for LO, and the gate, then an inverter I3 of I2's size for LOB; i1b then sizes I2A.
"lob": "split" is the phase splitter: I1, I1B to node A, then I2A and I2 for LO and the gate
and I3 for LOB, so that both outputs are driven by inverters; "i2a" sizes I2A, "i3" sizes I3
(I2's size if absent), "keep" a cross-coupled pair between the inputs of I2 and I3 and
"keep_out" one between LO and LOB. "tap" names the ring node that I1 takes (N3 if absent).
"starved": [source_n, switch_n, source_p, switch_p] makes I1 and the dummy loads one starved
stack a side on the ring's bias (VBP and OUT) in place of the inverter "i1".
"ac": [cap_side_um, r_length_um] couples I1 and the dummy loads to their ring nodes through a
MIM capacitor (cap_cmim, square) and biases each input from its own output through an rhigh
resistor 0.5 um wide, with a PMOS on EN that holds the input at VDD while EN is low; "ac_mid":
[w_um, l_um] splits that resistor in two with an NMOS gate of that size to VSS between; "settle"
sets the time before the measured periods (s).
"""

import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import drift_study  # noqa: E402
import powerup  # noqa: E402
from aquit.measure import MeasureError, crossings, duty, frequency, read_wrdata  # noqa: E402

CORNERS = {name: (process, res, temp, iref)
           for name, (process, res, temp, _, iref) in powerup.corners().items()}
SETTLE = 6e-9
PERIODS = 10
DRAWN = (r"^XD1 .*\n", r"^XD2 .*\n", r"^XI1 .*\n", r"^XOUT .*\n")


def dummies(name, wn, wp):
    """The dummy gates of a drawn cell that touch its output: I1 and the dummy loads have one
    finger a side, so their end dummies share OUT, as in aquit_lo_inv; the other inverters have
    two fingers around OUT and their dummies sit on the rails."""
    if name != "c_i1":
        return ""
    return (f"XND OUT VSS OUT VSS sg13_lv_nmos w={wn}u l=0.13u\n"
            f"XPD OUT VDD OUT VDD sg13_lv_pmos w={wp}u l=0.13u\n")


def netlist(text, chain):
    """The aquit_lo netlist with its drawn chain replaced by the candidate."""
    for pattern in DRAWN:
        text, count = re.subn(pattern, "", text, flags=re.M)
        if count != 1:
            raise ValueError(f"the netlist has no single line {pattern!r}")
    cells = []
    inverters = [("c_i1", chain["i1"]), ("c_i1b", chain["i1b"]), ("c_i2", chain["i2"])]
    inverters += [(f"c_{name}", chain[name]) for name in ("i2a", "i3", "keep", "keep_out") if name in chain]
    for name, (wn, wp) in inverters:
        cells.append(f".subckt {name} IN OUT VDD VSS\nXN OUT IN VSS VSS sg13_lv_nmos w={wn}u l=0.13u\n"
                     f"XP OUT IN VDD VDD sg13_lv_pmos w={wp}u l=0.13u\n" + dummies(name, wn, wp) + ".ends")
    wn, wp = chain["tg"]
    cells.append(f".subckt c_tg A Y VDD VSS\nXN Y VDD A VSS sg13_lv_nmos w={wn}u l=0.13u\n"
                 f"XP Y VSS A VDD sg13_lv_pmos w={wp}u l=0.13u\n"
                 f"XND A VSS A VSS sg13_lv_nmos w={wn}u l=0.13u\nXPD A VDD A VDD sg13_lv_pmos w={wp}u l=0.13u\n.ends")

    if chain.get("lob", "gate") == "gate":
        lines = ["XI1 N3 A1 VDD VSS c_i1", "XI1B A1 A VDD VSS c_i1b", "XI2 A LO VDD VSS c_i2",
                 "XTG A LOB VDD VSS c_tg"]
    elif chain["lob"] == "gate_inv":
        lines = ["XI1 N3 A1 VDD VSS c_i1", "XI2A A1 A VDD VSS c_i1b", "XI2 A LO VDD VSS c_i2",
                 "XTG A1 G VDD VSS c_tg", "XI3 G LOB VDD VSS c_i2"]
    elif chain["lob"] == "split":
        third = "c_i3" if "i3" in chain else "c_i2"
        lines = ["XI1 N3 A1 VDD VSS c_i1", "XI1B A1 A VDD VSS c_i1b", "XI2A A AL VDD VSS c_i2a",
                 "XI2 AL LO VDD VSS c_i2", "XTG A AB VDD VSS c_tg", f"XI3 AB LOB VDD VSS {third}"]
        if "keep" in chain:
            lines += ["XKL AL AB VDD VSS c_keep", "XKB AB AL VDD VSS c_keep"]
        if "keep_out" in chain:
            lines += ["XKO LO LOB VDD VSS c_keep_out", "XKOB LOB LO VDD VSS c_keep_out"]
    else:
        raise ValueError(f"no chain topology {chain['lob']!r}")
    tap = chain.get("tap", "N3")
    others = [node for node in ("N1", "N2", "N3") if node != tap]
    if len(others) != 2:
        raise ValueError(f"I1 cannot take ring node {tap!r}")
    lines = [line.replace("XI1 N3 ", f"XI1 {tap} ") for line in lines]
    if "starved" in chain:
        # I1 and the dummy loads as one starved stack a side on the ring's own bias
        source_n, switch_n, source_p, switch_p = chain["starved"]
        cells.append(f".subckt c_si1 IN OUT VBP VBN VDD VSS\n"
                     f"XMP1 XP VBP VDD VDD sg13_lv_pmos w={source_p}u l=0.13u\n"
                     f"XMP2 OUT IN XP VDD sg13_lv_pmos w={switch_p}u l=0.13u\n"
                     f"XMN1 XN VBN VSS VSS sg13_lv_nmos w={source_n}u l=0.13u\n"
                     f"XMN2 OUT IN XN VSS sg13_lv_nmos w={switch_n}u l=0.13u\n.ends")
        lines = [line.replace(f"XI1 {tap} A1 VDD VSS c_i1", f"XI1 {tap} A1 VBP OUT VDD VSS c_si1")
                 for line in lines]
        lines += [f"XD1 {others[0]} ND1 VBP OUT VDD VSS c_si1", f"XD2 {others[1]} ND2 VBP OUT VDD VSS c_si1"]
    elif "ac" in chain:
        # I1 and the dummy loads capacitively coupled, each input biased from its own output
        side, length = chain["ac"]
        if "ac_mid" in chain:
            # the resistor in two halves with an NMOS gate to VSS between them, a T that keeps
            # the output's edges off the input
            mid_w, mid_l = chain["ac_mid"]
            feedback = (f"XR IN MID VSS rhigh w=0.5e-6 l={length / 2}e-6 m=1 b=0\n"
                        f"XR2 MID OUT VSS rhigh w=0.5e-6 l={length / 2}e-6 m=1 b=0\n"
                        f"XCM VSS MID VSS VSS sg13_lv_nmos w={mid_w}u l={mid_l}u\n")
        else:
            feedback = f"XR IN OUT VSS rhigh w=0.5e-6 l={length}e-6 m=1 b=0\n"
        cells.append(f".subckt c_ac RING OUT EN VDD VSS\n"
                     f"XC RING IN cap_cmim w={side}u l={side}u\n" + feedback +
                     f"XPU IN EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u\n"
                     f"XI IN OUT VDD VSS c_i1\n.ends")
        lines = [line.replace(f"XI1 {tap} A1 VDD VSS c_i1", f"XI1 {tap} A1 EN VDD VSS c_ac") for line in lines]
        lines += [f"XD1 {others[0]} ND1 EN VDD VSS c_ac", f"XD2 {others[1]} ND2 EN VDD VSS c_ac"]
    elif chain.get("dummy", "inv") == "inv":
        lines += [f"XD1 {others[0]} ND1 VDD VSS c_i1", f"XD2 {others[1]} ND2 VDD VSS c_i1"]
    else:
        wn, wp = chain["i1"]
        for node in others:
            lines += [f"XDN{node} VSS {node} VSS VSS sg13_lv_nmos w={wn}u l=0.13u",
                      f"XDP{node} VDD {node} VDD VDD sg13_lv_pmos w={wp}u l=0.13u"]
    start = text.index(".subckt aquit_lo ")
    end = text.index(".ends", start)
    return text[:end] + "\n".join(lines) + "\n" + text[end:] + "\n" + "\n".join(cells) + "\n"


def skews(t, lo, lob, start):
    """Largest |LO rise - nearest LOB fall| and |LO fall - nearest LOB rise| after start."""
    found = []
    for lo_edge, lob_edge in (("rise", "fall"), ("fall", "rise")):
        ours = crossings(t, lo, 0.6, lo_edge)
        theirs = crossings(t, lob, 0.6, lob_edge)
        ours = ours[ours > start][:PERIODS]
        found.append(max(np.min(np.abs(theirs - edge)) for edge in ours))
    return found


def run(job):
    text, chain, corner, code, root = job
    process, res, temp, iref = CORNERS[corner]
    folder = pathlib.Path(tempfile.mkdtemp(prefix=f"{corner}_{code}_", dir=root))
    shutil.copy(drift_study.MODELS.parent / ".spiceinit", folder)
    (folder / "aquit_lo.spice").write_text(netlist(text, chain))
    head = drift_study.header(folder, process, res, temp, iref, 1.2, 0)
    settle = chain.get("settle", SETTLE)
    stop = settle + 12 / 1.1e9
    lines = [f"* output chain {corner} code {code}", f".include {head}", ".include aquit_lo.spice",
             "Vsup VDD 0 1.2", "Viref VIREF 0 1.2", f"Iref VIREF IREF {iref}", "Ven EN 0 pwl(0 0 20p 1.2)",
             "Clo LO 0 30f", "Clob LOB 0 30f"]
    lines += [f"Vcode{bit} CODE{bit} 0 {1.2 if code >> bit & 1 else 0}" for bit in range(8)]
    lines += ["xdut VDD 0 IREF EN " + " ".join(f"CODE{bit}" for bit in range(8)) + " LO LOB aquit_lo",
              ".control", "set num_threads=1", f"tran 2p {stop:g} 0 10p", "set wr_singlescale",
              "wrdata waves.txt v(lo) v(lob) i(vsup) v(xdut.n3) v(xdut.a1) v(xdut.a)", ".endc", ".end"]
    (folder / "chain.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"), timeout=900)
    if done.returncode:
        raise RuntimeError(f"{corner} code {code}: ngspice exit {done.returncode}")
    t, lo, lob, supply, n3, a1, a = read_wrdata(folder / "waves.txt", 7)
    try:
        return measure(t, lo, lob, supply, n3, a1, a, corner, code, settle)
    except MeasureError as error:
        # a chain that stops or misses the mid-rail is a row of the study, not its end
        return dict(corner=corner, code=code, error=str(error))


def measure(t, lo, lob, supply, n3, a1, a, corner, code, settle):
    """Frequency, skews, supply current, swings and duties of one run."""

    f = frequency(t, lo, 0.6, settle, PERIODS)[0]  # raises MeasureError without PERIODS + 1 rises
    # the supply over whole periods of LO
    rises = crossings(t, lo, 0.6, "rise")
    rises = rises[rises > settle][:PERIODS + 1]
    inside = (t >= rises[0]) & (t <= rises[-1])
    idd = -np.trapezoid(supply[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    after = t > settle
    found = dict(corner=corner, code=code, f=f,
                 skew=skews(t, lo, lob, settle), idd=idd, lo=(lo[after].min(), lo[after].max()),
                 lob=(lob[after].min(), lob[after].max()))
    for name, wave in (("LO", lo), ("LOB", lob), ("N3", n3), ("A1", a1), ("A", a)):
        found[name] = duty(t, wave, 0.6, settle, PERIODS)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("chain", type=json.loads, help="widths of i1, i1b, i2 and tg, as JSON")
    parser.add_argument("--codes", default="88,255")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist" / "aquit_lo.spice"))
    parser.add_argument("--references", type=int, default=0, help="DAC reference units, if not the drawn number")
    options = parser.parse_args(argv)
    text = drift_study.variant(pathlib.Path(options.netlist).read_text(), [], options.references)
    codes = [int(code) for code in options.codes.split(",")]
    corners = options.corners.split(",")

    print(f"chain {json.dumps(options.chain)}\n")
    print("| corner | code | f (GHz) | LO duty | LOB duty | skew rise / fall (ps) | N3 / A1 / A duty | "
          "LO swing (V) | LOB swing (V) | VDD (uA) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    with tempfile.TemporaryDirectory() as root, ProcessPoolExecutor(options.workers) as pool:
        jobs = [(text, options.chain, corner, code, root) for corner in corners for code in codes]
        for r in pool.map(run, jobs):
            if "error" in r:
                print(f"| {r['corner']} | {r['code']} | {r['error']} |||||||| ")
                continue
            print(f"| {r['corner']} | {r['code']} | {r['f'] / 1e9:.3f} | {r['LO']:.1f} | {r['LOB']:.1f} | "
                  f"{r['skew'][0] * 1e12:.1f} / {r['skew'][1] * 1e12:.1f} | "
                  f"{r['N3']:.1f} / {r['A1']:.1f} / {r['A']:.1f} | {r['lo'][0]:.2f} to {r['lo'][1]:.2f} | "
                  f"{r['lob'][0]:.2f} to {r['lob'][1]:.2f} | {r['idd'] * 1e6:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
