"""Vds - Vdsat of the aquit_lo bias and mirror devices at the operating point with EN low."""

import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess

from .lo_deck import logical_lines

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "aquit_lo.spice"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

LIMIT = 0.050
LEAST_CURRENT = 1e-9

# PSP calls the saturation voltage vdss; its own vsat is vds - vdss
QUANTITIES = ("vds", "vdss", "ids", "vgs", "vsb")

# the ring's starving sources are left out: with EN low the ring stops and they carry no current
BIAS = ("XMIR", "XMDR", "XMB1", "XMPB", "XMPS", "XM1", "XM2", "XMMN", "XMMC", "XMMP")
DAC = "XDAC"
DAC_GROUPS = {"reference": r"XR\w*", "base": r"XBASE\w*", "tap": r"XU\w+"}
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

PROCESSES = {"ss": ("mos_ss", "res_wcs", 9.8e-6), "ff": ("mos_ff", "res_bcs", 10.2e-6)}
TEMPS = (-20, 85)
CODES = (0, 255)
SUPPLY = 1.2


class HeadroomError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    sizes: str

    @property
    def probe(self):
        """The PSP instance inside the kit's subcircuit, as ngspice names it."""
        return "n.xdut." + self.name.lower() + ".n" + self.model


@dataclasses.dataclass(frozen=True)
class Case:
    process: str
    temp: int
    code: int

    @property
    def label(self):
        return f"{self.process}_{'m' if self.temp < 0 else ''}{abs(self.temp)}_{self.code}"


def cases():
    return [Case(process, temp, code) for process in PROCESSES for temp in TEMPS for code in CODES]


def subcircuits(text):
    """Instance lines of every .subckt, by subcircuit name, continuation lines joined."""
    found = {}
    body = None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            body = found.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            body = None
        elif body is not None and keyword.startswith("x"):
            body.append(words)
    return found


def transistors(instances):
    """{name: Device} of the kit MOSFETs among instance lines."""
    found = {}
    for words in instances:
        model = next((word.lower() for word in words[1:] if word.lower() in MODELS), None)
        if model:
            sizes = " ".join(word for word in words if "=" in word)
            found[words[0].upper()] = Device(words[0].upper(), model, sizes)
    return found


def devices(text):
    """The devices judged, from the aquit_lo netlist text; raises when a listed one is absent."""
    circuits = subcircuits(text)
    for name in ("aquit_lo", "aquit_lo_dac"):
        if name not in circuits:
            raise HeadroomError(f"netlist has no .subckt {name}")

    top = transistors(circuits["aquit_lo"])
    missing = [name for name in BIAS if name not in top]
    if missing:
        raise HeadroomError(f"netlist lacks {', '.join(missing)}")
    chosen = [top[name] for name in BIAS]

    dac = [words for words in circuits["aquit_lo"] if words[0].upper() == DAC]
    if len(dac) != 1 or dac[0][-1].lower() != "aquit_lo_dac":
        raise HeadroomError(f"netlist has no single {DAC} instance of aquit_lo_dac")
    units = transistors(circuits["aquit_lo_dac"])
    for group, pattern in DAC_GROUPS.items():
        members = [device for name, device in units.items() if re.fullmatch(pattern, name)]
        if not members:
            raise HeadroomError(f"aquit_lo_dac has no {group} unit")
        chosen += [dataclasses.replace(device, name=f"{DAC}.{device.name}") for device in members]
    return chosen


def deck(case, chosen, netlist=NETLIST):
    """An op deck that prints every quantity of every chosen device."""
    mos, res, iref = PROCESSES[case.process]
    lines = [f"* aquit_lo headroom {case.process} {case.temp} C code {case.code}",
             f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib {res}", f".temp {case.temp}",
             f".include {netlist}", f"Vsup VDD 0 {SUPPLY}", f"Iref VDD IREF {iref}", "Ven EN 0 0",
             "Clo LO 0 30f", "Clob LOB 0 30f"]
    lines += [f"Vcode{bit} CODE{bit} 0 {SUPPLY if case.code >> bit & 1 else 0}" for bit in range(8)]
    lines += ["xdut VDD 0 IREF EN " + " ".join(f"CODE{bit}" for bit in range(8)) + " LO LOB aquit_lo",
              ".control", "set num_threads=1", "op"]
    lines += [f"print @{device.probe}[{quantity}]" for device in chosen for quantity in QUANTITIES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_op(text, chosen):
    """{device name: {quantity: value}} from ngspice's print lines; raises on a garbled line or
    on any quantity of a chosen device that is not there."""
    names = {device.probe: device.name for device in chosen}
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("@"):
            continue
        match = re.fullmatch(r"@(\S+)\[(\w+)\] = (\S+)", line.strip())
        if not match:
            raise HeadroomError(f"line {number} is garbled: {line.strip()[:80]!r}")
        probe, quantity, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise HeadroomError(f"line {number} is not a number: {line.strip()[:80]!r}") from None
        if not math.isfinite(value):
            raise HeadroomError(f"line {number} is not finite: {line.strip()[:80]!r}")
        if probe in names:
            values = found.setdefault(names[probe], {})
            if quantity in values:
                raise HeadroomError(f"line {number} repeats {probe}[{quantity}]")
            values[quantity] = value

    missing = [f"{device.name}[{quantity}]" for device in chosen for quantity in QUANTITIES
               if quantity not in found.get(device.name, {})]
    if missing:
        shown = ", ".join(missing[:6]) + (f" and {len(missing) - 6} more" if len(missing) > 6 else "")
        raise HeadroomError(f"op output lacks {shown}")
    return found


def margins(op):
    """{device name: |vds| - |vdss| in V}, None for a device carrying under LEAST_CURRENT."""
    return {name: abs(values["vds"]) - abs(values["vdss"]) if abs(values["ids"]) >= LEAST_CURRENT
            else None for name, values in op.items()}


def worst(found):
    """(device name, margin) of the least margin among the judged devices."""
    judged = [(margin, name) for name, margin in found.items() if margin is not None]
    if not judged:
        raise HeadroomError("no device carries current to be judged")
    margin, name = min(judged)
    return name, margin


def short(found, limit=LIMIT):
    """[(device name, margin)] below limit, least first."""
    return sorted(((name, margin) for name, margin in found.items()
                   if margin is not None and margin < limit), key=lambda item: item[1])


def simulate(folder, case, chosen, netlist=NETLIST):
    """Run one case's op in folder and return its read_op values."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    name = f"headroom_{case.label}.sp"
    (folder / name).write_text(deck(case, chosen, netlist))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=300)
    (folder / f"headroom_{case.label}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        errors = "; ".join([line for line in done.stderr.splitlines() if "rror" in line][:3])
        raise HeadroomError(f"{name}: ngspice exited with {done.returncode}: {errors or done.stderr[-300:]}")
    return read_op(done.stdout, chosen)
