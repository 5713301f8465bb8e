"""Wiring capacitors are only added to extracted devices: a check on SPICE netlists."""

import argparse
import dataclasses
import re
import sys

from .lo_deck import logical_lines

# kit MOS subcircuits; their models default to pre_layout=1, the schematic allowance for
# layout overlap that extracted wiring counts a second time
KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PRE_LAYOUT_DEFAULT = 1.0

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)

LISTED = 10


class NetlistError(ValueError):
    pass


class PreLayoutWiring(ValueError):
    pass


@dataclasses.dataclass
class Subcircuit:
    name: str
    wiring: list = dataclasses.field(default_factory=list)
    devices: list = dataclasses.field(default_factory=list)


def spice_number(text):
    """A SPICE value such as 2.27672f, 1e-15 or 0, braces and quotes allowed."""
    bare = text.strip().strip("{}'\"").strip()
    match = NUMBER.fullmatch(bare)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def _cleaned(text):
    """Lines without comments or blanks, so that a continuation joins the element it
    continues even when a comment stands between them, as in ngspice."""
    kept = []
    for line in text.splitlines():
        line = re.sub(r"(^|\s)[$;].*", "", line).strip()
        if line and not line.startswith("*"):
            kept.append(line)
    return "\n".join(kept)


def _words(line):
    """Positional words and lower-case parameters of one element line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    positional = [word for word in words if "=" not in word and word.lower() != "params:"]
    parameters = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            if not key or not value:
                raise NetlistError(f"parameter {word!r} in {line[:80]!r}")
            parameters[key.lower()] = value
    return positional, parameters


def read_subcircuits(text):
    """Every .subckt with its C elements and its kit MOS instances as (instance, model,
    pre_layout); pre_layout is None where the line leaves it to the model."""
    found = []
    current = None
    control = False
    for line in logical_lines(_cleaned(text)):
        word = line.split()[0].lower()
        if line.startswith("+"):
            raise NetlistError(f"continuation with nothing to continue: {line[:80]!r}")

        # control blocks hold commands, not elements
        if control:
            control = word != ".endc"
            continue
        if word == ".control":
            control = True
            continue

        if word == ".subckt":
            if current:
                raise NetlistError(f".subckt inside {current.name}, which has no .ends yet")
            names = line.split()
            if len(names) < 2:
                raise NetlistError(f".subckt without a name: {line[:80]!r}")
            current = Subcircuit(names[1])
            continue
        if word == ".ends":
            if not current:
                raise NetlistError(f".ends with no open .subckt: {line[:80]!r}")
            names = line.split()
            if len(names) > 1 and names[1].lower() != current.name.lower():
                raise NetlistError(f".ends {names[1]} closes {current.name}")
            found.append(current)
            current = None
            continue
        if word == ".end":
            break
        if not current:
            continue

        if word.startswith("c"):
            positional, _ = _words(line)
            if len(positional) < 4:
                raise NetlistError(f"{current.name}: capacitor line {line[:80]!r} has no two nodes and value")
            current.wiring.append(positional[0])
        elif word.startswith("x"):
            positional, parameters = _words(line)
            if len(positional) < 2:
                raise NetlistError(f"{current.name}: instance line {line[:80]!r} names no subcircuit")
            model = positional[-1].lower()
            if model not in KIT_MOS:
                continue
            if len(positional) != 6:
                raise NetlistError(f"{current.name}: {positional[0]} has {len(positional) - 2} nodes, "
                                   f"and {model} takes 4")
            value = parameters.get("pre_layout")
            if value is not None:
                try:
                    value = spice_number(value)
                except NetlistError:
                    raise NetlistError(f"{current.name}: {positional[0]} has pre_layout={value}, "
                                       "which is not a number") from None
            current.devices.append((positional[0], model, value))

    if current:
        raise NetlistError(f"{current.name} has no .ends")
    if not found:
        raise NetlistError("no .subckt in the netlist")
    return found


def check(text):
    """The netlist's subcircuits, provided that no kit MOS with its pre-layout allowance sits
    beside wiring capacitors."""
    subcircuits = read_subcircuits(text)
    failures = []
    for subcircuit in subcircuits:
        if not subcircuit.wiring:
            continue
        for instance, model, value in subcircuit.devices:
            if value is None:
                failures.append(f"{subcircuit.name}: {instance} ({model}, pre_layout left at the model's "
                                f"{PRE_LAYOUT_DEFAULT:g})")
            elif value != 0:
                failures.append(f"{subcircuit.name}: {instance} ({model}, pre_layout={value:g})")
    if failures:
        listed = failures[:LISTED]
        if len(failures) > LISTED:
            listed.append(f"and {len(failures) - LISTED} more")
        raise PreLayoutWiring("wiring capacitors beside pre-layout devices:\n  " + "\n  ".join(listed))
    return subcircuits


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", metavar="FILE")
    args = parser.parse_args(argv)

    failed = False
    for path in args.files:
        try:
            with open(path) as handle:
                subcircuits = check(handle.read())
        except (OSError, UnicodeDecodeError, NetlistError, PreLayoutWiring) as error:
            print(f"{path}: {error}", file=sys.stderr)
            failed = True
            continue
        wired = [subcircuit for subcircuit in subcircuits if subcircuit.wiring]
        devices = sum(len(subcircuit.devices) for subcircuit in wired)
        print(f"{path}: {len(subcircuits)} subcircuits, {len(wired)} with wiring, "
              f"{devices} kit MOS beside wiring, none pre-layout")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
