"""Test structures that hold the extractors against hand values from the kit's layer stack."""

import argparse
import dataclasses
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

from scipy.special import ellipk

from .draw import Canvas
from .netlist_check import NetlistError, spice_number
from .tech import load

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LAYER_STACK = KIT / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
MAGICRC = KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"

EPSILON_0 = 8.8541878128  # aF/um
TOUCH = 1e-9  # um

COUPLED = "aquit_coupled_m2"
COUPLED_LENGTH = 10.0
CASE = "coupled_m2"

ENTRY = re.compile(r"\b(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^{}]*)\}")
SETTING = re.compile(r"(\w+)\s*=\s*([^\s=]+)")


class LayerStackError(ValueError):
    pass


class MagicError(RuntimeError):
    pass


def coupled_lines(length=COUPLED_LENGTH, space=None, kit="ihp-sg13g2", name=COUPLED):
    """Two Metal2 lines, A below B, at the least width and on nothing else; space in um,
    the least (Mn.b) when None."""
    tech = load(kit)
    width, long = tech.nm("Mn.a"), tech.to_nm(length)
    space = tech.nm("Mn.b") if space is None else tech.to_nm(space)
    if space < tech.nm("Mn.b"):
        raise ValueError(f"space {space} nm is below Mn.b")
    canvas = Canvas(tech, name)
    for net, bottom in (("A", 0), ("B", width + space)):
        canvas.box("Metal2", 0, bottom, long, bottom + width)
        canvas.port(net, "Metal2", 0, bottom, long, bottom + width)
    return canvas


# layer stack

@dataclasses.dataclass(frozen=True)
class Layer:
    kind: str
    name: str
    thickness: float
    permittivity: float | None
    bottom: float

    @property
    def top(self):
        return self.bottom + self.thickness


def _positive(settings, key, where):
    if key not in settings:
        raise LayerStackError(f"{where} has no {key}")
    try:
        value = float(settings[key])
    except ValueError:
        raise LayerStackError(f"{where} has {key}={settings[key]}, which is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise LayerStackError(f"{where} has {key}={settings[key]}, which is not positive")
    return value


def read_layer_stack(path=LAYER_STACK):
    """Dielectrics and conductors of an ITF file from the substrate up, heights in um.

    As in the ITF, only dielectrics add height, and a conductor stands on the dielectric
    listed below it."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LayerStackError(f"cannot read {path}: {error}") from None

    listed = []

    def take(match):
        kind, name, body = match.groups()
        if SETTING.sub("", body).strip():
            raise LayerStackError(f"{path}: cannot read {kind} {name} {{{body.strip()}}}")
        listed.append((kind, name, dict(SETTING.findall(body))))
        return ""

    text = re.sub(r"\$.*", "", text)
    rest = ENTRY.sub(take, text)
    rest = re.sub(r"^\s*TECHNOLOGY\s*=\s*\w+\s*$", "", rest, flags=re.M)
    if rest.strip():
        raise LayerStackError(f"{path}: cannot read {rest.strip().splitlines()[0][:80]!r}")

    layers = []
    height = 0.0
    for kind, name, settings in reversed(listed):
        where = f"{path}: {kind} {name}"
        if kind == "DIELECTRIC":
            thickness = _positive(settings, "THICKNESS", where)
            layers.append(Layer(kind, name, thickness, _positive(settings, "ER", where), height))
            height += thickness
        elif kind == "CONDUCTOR":
            layers.append(Layer(kind, name, _positive(settings, "THICKNESS", where), None, height))
    if not any(layer.kind == "DIELECTRIC" for layer in layers):
        raise LayerStackError(f"{path}: no dielectric")
    return layers


def conductor(layers, name):
    found = [layer for layer in layers if layer.kind == "CONDUCTOR" and layer.name == name]
    if len(found) != 1:
        raise LayerStackError(f"{len(found)} conductors named {name} in the layer stack")
    return found[0]


# hand values

@dataclasses.dataclass(frozen=True)
class LineCapacitance:
    coupling: float
    substrate: float


def coupled_hand_values(width, space, metal="Metal2", path=LAYER_STACK):
    """Capacitance per um between two long parallel lines and of each line to substrate, in aF/um.

    Coupling, sidewall plate plus the fringe of two coplanar strips above and below them (conformal map):
        C = e0 [er_in T/S + (er_in + er_below)/2 K(k')/K(k)],  k = S / (S + 2W)
    Substrate, each line as a wire of radius r = (W + T)/4 at its centre height h with the
    other line's image, er_sub from the dielectrics below the lines in series:
        C = 2 pi e0 er_sub / [ln(2h / r) + ln(sqrt(d^2 + 4h^2) / d)],  d = S + W
    """
    for value, what in ((width, "width"), (space, "space")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ValueError(f"{what} must be a positive length in um, not {value!r}")
    layers = read_layer_stack(path)
    metal = conductor(layers, metal)
    thickness = metal.thickness

    # the dielectric the lines stand in and the one they stand on
    dielectrics = [layer for layer in layers if layer.kind == "DIELECTRIC"]
    around = [layer for layer in dielectrics
              if layer.bottom < metal.top - TOUCH and layer.top > metal.bottom + TOUCH]
    below = [layer for layer in dielectrics if layer.top <= metal.bottom + TOUCH]
    if len({layer.permittivity for layer in around}) != 1:
        raise LayerStackError(f"{metal.name} is not in one dielectric")
    if not below:
        raise LayerStackError(f"no dielectric below {metal.name}")
    inside, under = around[0].permittivity, below[-1].permittivity

    k = space / (space + 2 * width)
    fringe = ellipk(1 - k * k) / ellipk(k * k)
    coupling = EPSILON_0 * (inside * thickness / space + (inside + under) / 2 * fringe)

    substrate_permittivity = metal.bottom / sum(layer.thickness / layer.permittivity for layer in below)
    height = metal.bottom + thickness / 2
    radius = (width + thickness) / 4
    pitch = space + width
    potential = math.log(2 * height / radius) + math.log(math.hypot(pitch, 2 * height) / pitch)
    substrate = 2 * math.pi * EPSILON_0 * substrate_permittivity / potential
    return LineCapacitance(float(coupling), substrate)


# Magic

MAGIC_SCRIPT = """gds read {name}.gds
load {name}
extract all
ext2spice cthresh 0
ext2spice
quit -noprompt
"""


def magic_values(canvas, folder):
    """Magic's coupling between lines A and B and each line's capacitance to substrate, in aF
    per um of line, from the kit's tech file; Magic runs in folder."""
    folder = pathlib.Path(folder)
    canvas.write(folder / f"{canvas.name}.gds")
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT.format(name=canvas.name))

    # HOME points into folder so that no user's .magicrc is read
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, HOME=str(folder)), stdin=subprocess.DEVNULL)
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    netlist = folder / f"{canvas.name}.spice"
    if done.returncode != 0 or not netlist.exists():
        raise MagicError(f"magic exit {done.returncode}, no {netlist.name}; see {folder / 'magic.log'}")

    capacitance = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) != 4:
            raise MagicError(f"{netlist}: cannot read {line!r}")
        try:
            value = spice_number(words[3]) * 1e18
        except NetlistError:
            raise MagicError(f"{netlist}: cannot read {line!r}") from None
        pair = frozenset(words[1:3])
        capacitance[pair] = capacitance.get(pair, 0.0) + value

    coupling = capacitance.pop(frozenset("AB"), 0.0)
    substrate = {net: sum(value for pair, value in capacitance.items() if net in pair) for net in "AB"}
    if not coupling > 0 or not all(value > 0 for value in substrate.values()):
        raise MagicError(f"{netlist}: no capacitance between A and B or from each to substrate")
    length = canvas.bbox("Metal2").width() / 1000
    return LineCapacitance(coupling / length, (substrate["A"] + substrate["B"]) / 2 / length)


def magic_version():
    done = subprocess.run(["magic", "--version"], capture_output=True, text=True, timeout=30,
                          stdin=subprocess.DEVNULL)
    return done.stdout.strip()


def coupled_case():
    canvas = coupled_lines()
    tech = canvas.tech
    width, space = tech.rule("Mn.a"), tech.rule("Mn.b")
    hand = coupled_hand_values(width, space)
    with tempfile.TemporaryDirectory(prefix="coupled_m2.") as folder:
        magic = magic_values(canvas, folder)
    return {
        "generator": "python -m aquit.structures --write tests/cases",
        "cell": canvas.name,
        "layer": "Metal2",
        "length_um": COUPLED_LENGTH,
        "width_um": width,
        "space_um": space,
        "layer_stack": str(LAYER_STACK.relative_to(KIT)),
        "magic": magic_version(),
        "hand_af_per_um": round(hand.coupling, 2),
        "hand_substrate_af_per_um": round(hand.substrate, 2),
        "magic_af_per_um": round(magic.coupling, 2),
        "magic_substrate_af_per_um": round(magic.substrate, 2),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", metavar="DIR", help=f"write {CASE}.json there")
    args = parser.parse_args(argv)

    case = coupled_case()
    for key in ("hand_af_per_um", "hand_substrate_af_per_um", "magic_af_per_um", "magic_substrate_af_per_um"):
        print(f"{CASE}.{key} = {case[key]}")
    print(f"{CASE}.magic_over_hand = {case['magic_af_per_um'] / case['hand_af_per_um']:.3f}")
    if args.write:
        path = pathlib.Path(args.write) / f"{CASE}.json"
        path.write_text(json.dumps(case, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
