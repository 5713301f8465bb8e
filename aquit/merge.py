"""Magic's extracted netlist with parallel unit devices merged, for the benches to simulate.

Devices of one kind on the same four nets with the same sizes become instances of at most
GROUP units with m, as the schematic draws the DAC taps. The kit scales the Vt and mobility
mismatch of an instance with 1/sqrt(m W L) but draws one width and length error for it, so
a larger group would read the taps' mismatch too pessimistically. Devices whose four
terminals share one net carry no charge and are dropped, as LVS drops them. Every other
line, the wiring capacitors among them, is kept as it is.
"""

import argparse
import re
import sys
from collections import OrderedDict

from .lo_deck import logical_lines

GROUP = 8
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class MergeError(ValueError):
    pass


def _device(line):
    """(name, nets, model, parameters) of a MOS instance line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    models = [index for index, word in enumerate(words) if word in MODELS]
    if not models:
        return None
    if models != [5]:
        raise MergeError(f"a MOS instance needs four nets before its model: {line!r}")
    parameters = words[6:]
    for word in parameters:
        if not re.fullmatch(r"[A-Za-z_]\w*=\S+", word):
            raise MergeError(f"unreadable parameter {word!r} in {line!r}")
    if any(word.lower().startswith("m=") for word in parameters):
        raise MergeError(f"an extracted device already has m: {line!r}")
    return words[0], words[1:5], words[5], parameters


def _swapped(word):
    """A drain parameter as the source's and back, for a device written the other way round."""
    name, value = word.split("=", 1)
    other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name.lower(), name)
    return f"{other}={value}"


def _area(value):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    value = value.lower()
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]]
    return float(value)


def lumped_areas(text, ratio=5.0, least=1e-12):
    """Devices whose drain and source are one net and one of whose areas is over ratio times the
    other and over least (m2): Magic gives such a device its net's whole Metal1 area."""
    found = []
    for line in logical_lines(text):
        device = _device(line)
        if device is None:
            continue
        name, (drain, _, source, _), _, parameters = device
        values = dict(word.lower().split("=", 1) for word in parameters)
        if drain != source or "ad" not in values or "as" not in values:
            continue
        areas = sorted((_area(values["ad"]), _area(values["as"])))
        if areas[1] > least and areas[1] > ratio * max(areas[0], 1e-18):
            found.append((name, drain, areas[1]))
    return found


def merge(text, group=GROUP):
    """The netlist text with parallel devices merged; returns (text, devices in, instances out)."""
    if group < 1:
        raise MergeError("a group holds at least one device")
    lines = logical_lines(text)
    out, devices, written = [], 0, 0
    inside = False
    pending = OrderedDict()

    def flush():
        nonlocal written
        for (model, *_, parameters), members in pending.items():
            nets = members[0][1]
            for start in range(0, len(members), group):
                count = len(members[start:start + group])
                words = [members[start][0], *nets, model, *parameters]
                if count > 1:
                    words.append(f"m={count}")
                out.append(" ".join(words))
                written += 1
        pending.clear()

    for line in lines:
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise MergeError("a .subckt opens inside another")
            inside = True
        elif lowered.startswith(".ends"):
            if not inside:
                raise MergeError(".ends with no .subckt")
            flush()
            inside = False
        device = _device(line)
        if device is None:
            out.append(line)
            continue
        if not inside:
            raise MergeError(f"a device outside any .subckt: {line!r}")
        devices += 1
        name, (drain, gate, source, bulk), model, parameters = device
        if drain == gate == source == bulk:
            continue
        if source < drain:
            drain, source = source, drain
            parameters = [_swapped(word) for word in parameters]
        key = (model, drain, source, gate, bulk, tuple(sorted(parameters)))
        pending.setdefault(key, []).append((name, [drain, gate, source, bulk]))
    if inside:
        raise MergeError("the netlist ends inside a .subckt")
    if devices == 0:
        raise MergeError("no MOS devices in the netlist")
    return "\n".join(out) + "\n", devices, written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--group", type=int, default=GROUP)
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            source = handle.read()
        text, devices, written = merge(source, args.group)
        lumped = lumped_areas(source)
    except (OSError, MergeError, ValueError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(f"* {args.source} with parallel devices merged by python -m aquit.merge\n")
        handle.write(text)
    print(f"{args.target}: {devices} devices as {written} instances")
    for name, net, area in sorted(lumped, key=lambda item: -item[2]):
        print(f"warning: {name} on {net} has {area * 1e12:.3f} um2 of source or drain area, "
              f"its net's metal rather than its diffusion", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
