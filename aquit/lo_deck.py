"""Plain ngspice decks around aquit_lo, its schematic or its merged extraction, and the runner that
reads their RESULT line."""

import os
import pathlib
import re
import shutil
import subprocess
import threading

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "aquit_lo.spice"
EXTRACTED = ROOT / "build" / "extracted" / "aquit_lo.merged.spice"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def deck(process, temp, iref, code, stop, measures, res="typ", netlist=NETLIST, step="10p"):
    """EN rises at t = 0 from the operating point; measures are control lines that echo
    'RESULT <values>'."""
    netlist = pathlib.Path(netlist)
    if not netlist.exists():
        raise FileNotFoundError(f"{netlist} is missing; run make layout and make extracted first")
    lines = [f"* aquit_lo {process} {temp} C code {code}", f".lib cornerMOSlv.lib mos_{process}",
             f".lib cornerRES.lib res_{res}", f".temp {temp}", f".include {netlist}",
             "Vsup VDD 0 1.2", f"Iref VDD IREF {iref}", "Ven EN 0 pwl(0 0 20p 1.2)",
             "Clo LO 0 30f", "Clob LOB 0 30f"]
    lines += [f"Vcode{bit} CODE{bit} 0 {1.2 if code >> bit & 1 else 0}" for bit in range(8)]
    lines += ["xdut VDD 0 IREF EN " + " ".join(f"CODE{bit}" for bit in range(8)) + " LO LOB aquit_lo",
              ".control", "set num_threads=1", f"tran 2p {stop} 0 {step}", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def period_measures(name, start):
    """Frequency over 10 periods at I1's output from start, into the vector name."""
    return [f"meas tran {name}_1 when v(xdut.a1)=0.6 rise=1 td={start}",
            f"meas tran {name}_2 when v(xdut.a1)=0.6 rise=11 td={start}",
            f"let {name} = 10 / ({name}_2 - {name}_1)"]


class DeckError(RuntimeError):
    pass


def simulate(folder, name, text, timeout=900):
    """Run one deck in folder and return the numbers of its RESULT line; the output goes to
    name with .out in place of its suffix."""
    folder = pathlib.Path(folder)
    if not (folder / ".spiceinit").exists():
        # runs that share a folder must never read a half-written copy
        part = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", part)
        os.replace(part, folder / ".spiceinit")
    (folder / name).write_text(text)
    log = folder / f"{pathlib.Path(name).stem}.out"
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise DeckError(f"{name}: ngspice timed out after {timeout} s") from None
    log.write_text(done.stdout + done.stderr)
    match = re.search(r"^RESULT (.+)$", done.stdout, re.M)
    if done.returncode != 0 or not match:
        raise DeckError(f"{name}: ngspice exit {done.returncode}, no RESULT line; see {log.name}")
    try:
        return [float(value) for value in match.group(1).split()]
    except ValueError:
        raise DeckError(f"{name}: RESULT {match.group(1)!r} is not numbers") from None


def logical_lines(text):
    """The lines of a SPICE netlist with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines
