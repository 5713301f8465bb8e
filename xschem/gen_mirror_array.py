"""Write the schematic and symbol of a binary-weighted mirror array."""

import argparse
import pathlib
import sys

CELL = "aquit_mirror_array"
BITS = 8
REFERENCES = 8
COLUMN = 260

UNIT = {"w": "1u", "l": "30u"}
SWITCH_L = "0.13u"


def switch_width(bit):
    """Steering switches widen with their tap, so every tap drops the same voltage."""
    return max(1.0, 2 ** bit / 16)


def switch_groups(bits):
    """Taps from the MSB down, in runs of equal switch width: one layout strip a run."""
    groups = []
    for bit in reversed(range(bits)):
        if groups and switch_width(groups[-1][-1]) == switch_width(bit):
            groups[-1].append(bit)
        else:
            groups.append([bit])
    return groups

PORTS = (
    [("VDD", "iopin", "inout"), ("VG", "iopin", "inout"),
     ("OUT", "opin", "out"), ("DUMP", "opin", "out")]
    + [(f"B{k}", "ipin", "in") for k in range(BITS)]
    + [(f"BN{k}", "ipin", "in") for k in range(BITS)]
)

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\n"


class Sheet:
    def __init__(self):
        self.wires = []
        self.texts = []
        self.instances = []
        self.labels = 0

    def wire(self, x1, y1, x2, y2, net):
        self.wires.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def path(self, points, net):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.wire(x1, y1, x2, y2, net)

    def text(self, body, x, y, size=0.4):
        self.texts.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, right=False):
        self.labels += 1
        self.instances.append(
            f"C {{devices/lab_pin.sym}} {x} {y} 0 {int(right)} "
            f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def pin(self, symbol, x, y, number, net):
        self.instances.append(
            f"C {{devices/{symbol}.sym}} {x} {y} 0 0 {{name=p{number} lab={net}}}")

    def pmos(self, name, x, y, size, flip=False, m=1):
        self.instances.append(
            f"C {{sg13g2_pr/sg13_lv_pmos.sym}} {x} {y} 0 {int(flip)} {{name={name}\n"
            f"l={size['l']}\nw={size['w']}\nng=1\nm={m}\n"
            "model=sg13_lv_pmos\nspiceprefix=X\n}")

    def write(self, path):
        body = [HEADER.rstrip("\n"), "K {}", "V {}", "S {}", "E {}"]
        body += self.texts + self.wires + self.instances
        path.write_text("\n".join(body) + "\n")


# The kit scales Vt and mobility mismatch with 1/sqrt(m W L) but draws one width and
# length error for a whole instance, so units merged into one instance would share it.
# Groups of at most GROUP units keep that shared error close to the layout's, where every
# unit draws its own.
GROUP = 8


def grouped(sheet, name, x, y, count, drain, gate="VG"):
    """count units as instances of at most GROUP units each, stacked downwards."""
    sizes = [GROUP] * (count // GROUP) + ([count % GROUP] if count % GROUP else [])
    for index, m in enumerate(sizes):
        suffix = f"_{index}" if len(sizes) > 1 else ""
        units(sheet, f"{name}{suffix}", x, y + 130 * index, m, drain, gate)
    return len(sizes)


def units(sheet, name, x, y, m, drain, gate="VG"):
    """m parallel units as one instance, source and bulk on VDD."""
    sheet.pmos(name, x, y, UNIT, m=m)
    sheet.wire(x - 20, y, x - 40, y, gate)
    sheet.label(x - 40, y, gate)
    sheet.wire(x + 20, y, x + 60, y, "VDD")
    sheet.label(x + 60, y, "VDD", right=True)
    sheet.wire(x + 20, y - 30, x + 20, y - 50, "VDD")
    sheet.label(x + 20, y - 50, "VDD", right=True)
    sheet.wire(x + 20, y + 30, x + 20, y + 50, drain)
    sheet.label(x + 20, y + 50, drain, right=True)


def shorted(sheet, name, x, y, net, size):
    """A steering dummy: gate on VDD, drain and source on one net."""
    sheet.pmos(name, x, y, size)
    sheet.wire(x - 20, y, x - 40, y, "VDD")
    sheet.label(x - 40, y, "VDD")
    sheet.wire(x + 20, y, x + 60, y, "VDD")
    sheet.label(x + 60, y, "VDD", right=True)
    for pin_y, end in ((y - 30, y - 50), (y + 30, y + 50)):
        sheet.wire(x + 20, pin_y, x + 20, end, net)
        sheet.label(x + 20, end, net, right=True)


def pair(sheet, left, right, x, y, gates, drains, source, size):
    """Two devices facing each other on a common source."""
    sheet.pmos(left, x, y, size)
    sheet.pmos(right, x + 240, y, size, flip=True)
    middle = x + 120

    sheet.path([(x + 20, y - 30), (middle, y - 30), (x + 220, y - 30)], source)
    sheet.wire(middle, y - 30, middle, y - 60, source)
    sheet.label(middle, y - 60, source, right=True)

    sheet.path([(x + 20, y), (middle, y), (x + 220, y)], "VDD")
    sheet.wire(middle, y, middle, y + 40, "VDD")
    sheet.label(middle, y + 40, "VDD", right=True)

    sheet.wire(x - 20, y, x - 40, y, gates[0])
    sheet.label(x - 40, y, gates[0])
    sheet.wire(x + 260, y, x + 280, y, gates[1])
    sheet.label(x + 280, y, gates[1], right=True)

    for pin_x, net in ((x + 20, drains[0]), (x + 220, drains[1])):
        sheet.wire(pin_x, y + 30, pin_x, y + 60, net)
        sheet.label(pin_x, y + 60, net, right=True)


def schematic(base=0, references=REFERENCES, command="xschem/gen_mirror_array.py"):
    sheet = Sheet()
    sheet.text(f"generated by {command}", -600, -400, 0.5)

    # ports
    for number, (net, symbol, _) in enumerate(PORTS, start=1):
        sheet.pin(symbol, -600, -200 + 40 * number, number, net)

    # reference and base
    x = -200
    # The reference and the base are one instance each: their shared width error moves every
    # code alike, which the trim takes out, and each instance costs simulation time.
    sheet.text(f"reference, {references} units", x - 60, -300)
    units(sheet, "R", x, -200, references, "VG")
    if base:
        sheet.text(f"base, {base} units", x - 60, -20)
        units(sheet, "BASE", x, 80, base, "OUT")

    # taps of 2**k units, in instances of at most GROUP units
    x += COLUMN
    for k in range(BITS):
        count = 2 ** k
        sheet.text(f"tap {k}, {count} unit{'s' if count > 1 else ''}", x - 60, -300)
        grouped(sheet, f"U{k}", x, -200, count, f"T{k}")
        if k == 0:
            sheet.text("dummy", x - 60, -20)
            units(sheet, "D0", x, 80, 1, "T0", gate="VDD")
        x += COLUMN

    # steering
    x += 100
    sheet.text("steering, to OUT when Bk is high", x - 60, -300)
    for k in range(BITS):
        size = {"w": f"{switch_width(k):g}u", "l": SWITCH_L}
        pair(sheet, f"SO{k}", f"SD{k}", x, -200 + 200 * k,
             (f"BN{k}", f"B{k}"), ("OUT", "DUMP"), f"T{k}", size)
    # each strip of equal switches ends in a dummy at each end
    y = -200 + 200 * BITS
    sheet.text("steering dummies", x - 60, y - 100)
    for number, group in enumerate(switch_groups(BITS)):
        size = {"w": f"{switch_width(group[0]):g}u", "l": SWITCH_L}
        last = "DUMP" if len(group) % 2 else "OUT"
        shorted(sheet, f"SE{number}A", x, y, "OUT", size)
        shorted(sheet, f"SE{number}B", x + 240, y, last, size)
        y += 160
    return sheet


def symbol(path):
    left = [port for port in PORTS if port[0] not in ("VDD", "OUT", "DUMP")]
    right = [port for port in PORTS if port[0] in ("OUT", "DUMP")]
    height = 20 * (len(left) + 1)
    top, bottom = -height // 2, height // 2
    lines, boxes, texts = [], [], []

    def add(net, direction, x, y, stub_x, stub_y, text_x, text_y, flip):
        lines.append(f"L 4 {x} {y} {stub_x} {stub_y} {{}}")
        boxes.append((net, f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} "
                           f"{{name={net} dir={direction}}}"))
        texts.append(f"T {{{net}}} {text_x} {text_y} 0 {flip} 0.2 0.2 {{}}")

    for row, (net, _, direction) in enumerate(left, start=1):
        y = top + 20 * row
        add(net, direction, -140, y, -120, y, -115, y - 6, 0)
    for row, (net, _, direction) in enumerate(right, start=1):
        y = top + 20 * row
        add(net, direction, 140, y, 120, y, 115, y - 6, 1)
    add("VDD", "inout", 0, top - 20, 0, top, 5, top + 2, 0)

    order = {net: number for number, (net, _, _) in enumerate(PORTS)}
    boxes.sort(key=lambda item: order[item[0]])
    outline = [f"L 4 -120 {top} 120 {top} {{}}", f"L 4 120 {top} 120 {bottom} {{}}",
               f"L 4 120 {bottom} -120 {bottom} {{}}", f"L 4 -120 {bottom} -120 {top} {{}}"]
    body = [HEADER.rstrip("\n"),
            'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
            "V {}", "S {}", "E {}"]
    body += outline + lines + [box for _, box in boxes] + texts
    body += [f"T {{@symname}} -60 {bottom + 5} 0 0 0.3 0.3 {{}}",
             f"T {{@name}} 125 {top - 25} 0 0 0.2 0.2 {{}}"]
    path.write_text("\n".join(body) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(pathlib.Path(__file__).parent))
    parser.add_argument("--base", type=int, default=0,
                        help="even number of base units, always steered to OUT")
    parser.add_argument("--references", type=int, default=REFERENCES,
                        help="even number of reference units in the VG diode")
    parser.add_argument("--name", default=CELL, help="cell name")
    args = parser.parse_args(argv)
    if args.base < 0 or args.base % 2:
        parser.error(f"--base must be even and not negative, not {args.base}")
    if args.references < 2 or args.references % 2:
        parser.error(f"--references must be even and at least 2, not {args.references}")

    command = "xschem/gen_mirror_array.py"
    if args.base:
        command += f" --base {args.base}"
    if args.references != REFERENCES:
        command += f" --references {args.references}"
    if args.name != CELL:
        command += f" --name {args.name}"
    out = pathlib.Path(args.out)
    schematic(args.base, args.references, command).write(out / f"{args.name}.sch")
    symbol(out / f"{args.name}.sym")
    return 0


if __name__ == "__main__":
    sys.exit(main())
