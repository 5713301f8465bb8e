"""Supply current of aquit_lo by part, read at its VDD pins only, running and with EN low."""

import argparse
import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aquit.lo_deck import logical_lines  # noqa: E402
from aquit.measure import MeasureError, crossings, read_wrdata  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "aquit_lo.spice"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

CELL = "aquit_lo"
SUPPLY = "VDD"
VDD = 1.2

# instance names of each part, matched whole and regardless of case
PARTS = {"ring": ("X1", "X2", "X3", "XD1", "XD2"),
         "masters": ("XMMN", "XMMC", "XMMP"),
         "dac": ("XDAC",),
         "bias": ("XMIR", "XMDR", "XMB1", "XMPB", "XMPS", "XM1", "XM2", "XRB"),
         "chain": ("XI1", "XOUT"),
         "code": (r"XMIN\w+", r"XMIB\w+")}

# M2 and the IREF copy draw their current through the DAC's reference diode, so it is
# read by a zero-volt source on the VG pin of XDAC
REFERENCE = ("XDAC", "VG")

# nodes of the primitive lines; an X line has every word before its subcircuit name
NODE_COUNTS = {"m": 4, "r": 2, "c": 2, "l": 2, "d": 2}

LIMIT = 1e-3


@dataclasses.dataclass(frozen=True)
class Corner:
    mos: str
    res: str
    temp: int
    iref: float


# the corners of the specification
CORNERS = {c["name"]: Corner(c["process"], c.get("res", "typ"), c["temp"], c["params"]["iref"])
           for c in tomllib.loads((ROOT / "signoff" / "lo.limits.toml").read_text())["corner"]}

# EN at t = 0, 10 ns to settle, then the mean over 10 periods
SETTLE = 10e-9
PERIODS = 10
STOP = 18e-9
STEP = 10e-12
PROBE = "v(xdut.a1)"


class SplitError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Split:
    placed: dict
    running: dict
    static: dict
    total_running: float
    total_static: float
    reference_running: float
    reference_static: float
    f: float

    def mismatch(self, running):
        """(sum of parts - total) / total, NaN for a total of zero."""
        parts, total = (self.running, self.total_running) if running else (self.static, self.total_static)
        return (sum(parts.values()) - total) / total if total else math.nan


# netlist
def node_count(words):
    kind = words[0][0].lower()
    if kind == "x":
        end = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if end < 3:
            raise SplitError(f"{words[0]} has no nodes before its subcircuit name")
        return end - 2
    if kind not in NODE_COUNTS:
        raise SplitError(f"cannot read the nodes of {words[0]}, a line of kind {kind!r}")
    if len(words) < NODE_COUNTS[kind] + 2:
        raise SplitError(f"{words[0]} has {len(words) - 1} words, a {kind} line needs "
                         f"{NODE_COUNTS[kind] + 1}")
    return NODE_COUNTS[kind]


def part_of(name):
    found = [part for part, patterns in PARTS.items()
             if any(re.fullmatch(pattern, name, re.I) for pattern in patterns)]
    if len(found) > 1:
        raise SplitError(f"{name} is placed in {' and '.join(found)}")
    return found[0] if found else None


def source(part):
    return f"V{part}"


def split(text):
    """(netlist text whose aquit_lo feeds each part's VDD through its own zero-volt source,
    {part: instance names}). Raises on a line that no part takes, a part that takes none or
    none of whose lines touch VDD, and on a netlist it cannot read."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", CELL]]
    if len(starts) != 1:
        raise SplitError(f"netlist has {len(starts)} .subckt {CELL} lines, not one")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise SplitError(f".subckt {CELL} has no .ends")
    ports = [word.upper() for word in lines[start].split()[2:]]
    if SUPPLY not in ports:
        raise SplitError(f".subckt {CELL} has no {SUPPLY} port")

    # rename VDD on every line to its part's net
    placed = {part: [] for part in PARTS}
    supplied = set()
    names, nets, unplaced, reference = set(), set(ports), [], 0
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            body.append(line)
            continue
        if words[0].startswith("."):
            raise SplitError(f"cannot place a {words[0]} line inside .subckt {CELL}")
        if words[0].upper() in names:
            raise SplitError(f"{words[0]} appears twice in .subckt {CELL}")
        names.add(words[0].upper())
        count = node_count(words)
        nodes = words[1:1 + count]
        nets.update(node.upper() for node in nodes)
        part = part_of(words[0])
        if part is None:
            unplaced.append(words[0])
            continue
        placed[part].append(words[0])

        renamed = [f"{SUPPLY}_{part}" if node.upper() == SUPPLY else node for node in nodes]
        if renamed != nodes:
            supplied.add(part)
        if words[0].upper() == REFERENCE[0]:
            reference += sum(node.upper() == REFERENCE[1] for node in nodes)
            renamed = [f"{REFERENCE[1]}_dac" if node.upper() == REFERENCE[1] else node for node in renamed]
        body.append(" ".join([words[0], *renamed, *words[1 + count:]]))

    # refusals
    if unplaced:
        raise SplitError(f"no part takes {', '.join(unplaced)}")
    empty = [part for part, members in placed.items() if not members]
    if empty:
        raise SplitError(f"no line of .subckt {CELL} is in part {', '.join(empty)}")
    dry = [part for part in PARTS if part not in supplied]
    if dry:
        raise SplitError(f"no line of part {', '.join(dry)} touches {SUPPLY}")
    if reference != 1:
        raise SplitError(f"{REFERENCE[0]} has {reference} {REFERENCE[1]} nodes, not one")
    added = [f"{SUPPLY}_{part}".upper() for part in PARTS] + [f"{REFERENCE[1]}_dac".upper()]
    taken = [net for net in added if net in nets]
    if taken:
        raise SplitError(f".subckt {CELL} already has the net {', '.join(taken)}")

    feeds = [f"{source(part)} {SUPPLY} {SUPPLY}_{part} 0" for part in PARTS]
    feeds.append(f"{source('reference')} {REFERENCE[1]}_dac {REFERENCE[1]} 0")
    out = [*lines[:start + 1], "* each part's VDD through its own zero-volt source", *feeds, *body, *lines[end:]]
    return "\n".join(out) + "\n", placed


# deck
def currents():
    """Vectors read at the op and averaged over the transient, total first."""
    return ["i(vsup)"] + [f"i(v.xdut.{source(part).lower()})" for part in PARTS] + \
        [f"i(v.xdut.{source('reference').lower()})"]


def deck(netlist, corner, code):
    """The op with EN low, then EN rising at t = 0. IREF comes from its own supply, so that
    i(Vsup) is the current of the VDD pins alone."""
    lines = [f"* aquit_lo current split, mos_{corner.mos} res_{corner.res} {corner.temp} C, code {code}",
             f".lib cornerMOSlv.lib mos_{corner.mos}",
             f".lib cornerRES.lib res_{corner.res}",
             f".temp {corner.temp}",
             f".include {netlist}",
             f"Vsup VDD 0 {VDD}",
             f"Vref VDD_IREF 0 {VDD}",
             f"Iref VDD_IREF IREF {corner.iref:g}",
             f"Ven EN 0 pwl(0 0 20p {VDD})",
             "Clo LO 0 30f",
             "Clob LOB 0 30f"]
    lines += [f"Vcode{bit} CODE{bit} 0 {VDD if code >> bit & 1 else 0}" for bit in range(8)]
    lines += ["xdut VDD 0 IREF EN " + " ".join(f"CODE{bit}" for bit in range(8)) + f" LO LOB {CELL}",
              ".control",
              "set num_threads=1",
              "set numdgt=10",
              "op",
              "print " + " ".join(currents()),
              f"tran 2p {STOP:g} 0 {STEP:g}",
              "set wr_singlescale",
              f"wrdata split_tran.txt {PROBE} " + " ".join(currents()),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# results
def read_print(text, names):
    """{vector: value} of ngspice's 'name = value' lines; raises on a garbled line or a vector
    that is missing or printed twice."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) < 2 or words[1] != "=" or words[0] not in names:
            continue
        if len(words) != 3:
            raise SplitError(f"print line {number} is garbled: {line.strip()[:80]!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise SplitError(f"print line {number} is not a number: {line.strip()[:80]!r}") from None
        if not math.isfinite(value):
            raise SplitError(f"print line {number} is not finite: {line.strip()[:80]!r}")
        if words[0] in found:
            raise SplitError(f"print repeats {words[0]}")
        found[words[0]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SplitError(f"op output lacks {', '.join(missing)}")
    return found


def average(t, values, start, stop):
    """Mean of values over start to stop, trapezoids on the samples, the ends interpolated."""
    if not t[0] <= start < stop <= t[-1]:
        raise SplitError(f"window {start:g} to {stop:g} s lies outside the samples, "
                         f"{t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    samples = np.concatenate(([np.interp(start, t, values)], values[inside], [np.interp(stop, t, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(times)) / (stop - start))


def read_tran(path):
    """(f, {vector: mean over the measured periods}) of the transient file."""
    names = currents()
    columns = read_wrdata(path, 2 + len(names))
    t, wave = columns[:2]
    if t[-1] < STOP * (1 - 1e-9):
        raise SplitError(f"{path} ends at {t[-1]:g} s, before {STOP:g} s")
    rises = crossings(t, wave, VDD / 2)
    rises = rises[rises > SETTLE]
    if rises.size < PERIODS + 1:
        raise SplitError(f"{rises.size} rises of {PROBE} after {SETTLE:g} s, {PERIODS} periods "
                         f"need {PERIODS + 1}")
    first, last = rises[0], rises[PERIODS]
    means = {name: average(t, values, first, last) for name, values in zip(names, columns[2:])}
    return PERIODS / (last - first), means


def simulate(folder, text, corner, code):
    """Split of one corner and code, run in folder."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    netlist, placed = split(text)
    (folder / "aquit_lo_split.spice").write_text(netlist)
    (folder / "split.sp").write_text(deck("aquit_lo_split.spice", corner, code))
    (folder / "split_tran.txt").unlink(missing_ok=True)

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "split.sp"], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=900)
    except subprocess.TimeoutExpired:
        raise SplitError("split.sp: ngspice timed out") from None
    (folder / "split.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        errors = "; ".join([line for line in done.stderr.splitlines() if "rror" in line][:3])
        raise SplitError(f"split.sp: ngspice exited with {done.returncode}: {errors or done.stderr[-300:]}")

    names = currents()
    op = read_print(done.stdout, names)
    f, means = read_tran(folder / "split_tran.txt")
    part_names = dict(zip(PARTS, names[1:]))
    return Split(placed=placed,
                 running={part: means[name] for part, name in part_names.items()},
                 static={part: op[name] for part, name in part_names.items()},
                 total_running=-means[names[0]], total_static=-op[names[0]],
                 reference_running=means[names[-1]], reference_static=op[names[-1]], f=f)


def unbalanced(found, limit=LIMIT):
    """States, EN high and EN low, whose parts differ from -i(Vsup) by more than limit."""
    return [state for state, running in (("EN high", True), ("EN low", False))
            if not abs(found.mismatch(running)) <= limit]


# report
def table(found, code, corner_name):
    rows = [f"aquit_lo supply current by part, {corner_name}, code {code}, f = {found.f / 1e9:.4f} GHz",
            "",
            f"| part | lines | EN high, mean over {PERIODS} periods (uA) | EN low, op (uA) |",
            "|---|---|---|---|"]
    rows += [f"| {part} | {len(found.placed[part])} | {found.running[part] * 1e6:.4f} | "
             f"{found.static[part] * 1e6:.4f} |" for part in PARTS]
    rows += [f"| sum of parts | | {sum(found.running.values()) * 1e6:.4f} | "
             f"{sum(found.static.values()) * 1e6:.4f} |",
             f"| -i(Vsup) | | {found.total_running * 1e6:.4f} | {found.total_static * 1e6:.4f} |",
             f"| sum against -i(Vsup) | | {found.mismatch(True) * 100:+.2e} % | "
             f"{found.mismatch(False) * 100:+.2e} % |",
             "",
             f"Of the dac's current, {found.reference_running * 1e6:.4f} uA running and "
             f"{found.reference_static * 1e6:.4f} uA with EN low is the reference diode's: the current "
             f"that M2 and the IREF copy XMDR pull from VG."]
    return rows


def figures(found):
    lines = [f"power_split.{part}_ua = {value * 1e6:.4f}" for part, value in found.running.items()]
    lines += [f"power_split.{part}_static_ua = {value * 1e6:.4f}" for part, value in found.static.items()]
    lines += [f"power_split.total_ua = {found.total_running * 1e6:.4f}",
              f"power_split.total_static_ua = {found.total_static * 1e6:.4f}",
              f"power_split.reference_ua = {found.reference_running * 1e6:.4f}",
              f"power_split.reference_static_ua = {found.reference_static * 1e6:.4f}",
              f"power_split.f_ghz = {found.f / 1e9:.6f}"]
    return lines


def code_number(word):
    try:
        code = int(word)
    except ValueError:
        raise argparse.ArgumentTypeError(f"code {word!r} is not a whole number") from None
    if not 0 <= code <= 255:
        raise argparse.ArgumentTypeError(f"code {code} is outside 0 to 255")
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=code_number, required=True)
    parser.add_argument("--corner", choices=CORNERS, default="tt")
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    parser.add_argument("--folder", type=pathlib.Path, help="run folder to keep; a temporary one otherwise")
    args = parser.parse_args(argv)

    try:
        text = args.netlist.read_text()
        if args.folder:
            found = simulate(args.folder, text, CORNERS[args.corner], args.code)
        else:
            with tempfile.TemporaryDirectory() as folder:
                found = simulate(folder, text, CORNERS[args.corner], args.code)
    except (SplitError, MeasureError, OSError) as error:
        print(f"current_split: {error}", file=sys.stderr)
        return 1

    print("\n".join(table(found, args.code, args.corner)))

    # the parts must account for the whole supply current, or no figure is printed
    failed = unbalanced(found)
    if failed:
        print(f"current_split: the parts differ from -i(Vsup) by more than {LIMIT:.1%} with "
              f"{' and '.join(failed)}", file=sys.stderr)
        return 1
    print()
    print("\n".join(figures(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
