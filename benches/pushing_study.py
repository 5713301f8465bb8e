"""Pushing of aquit_lo at the five corners, and at tt for netlists with resized starving sources or bias masters."""

import argparse
import math
import os
import pathlib
import resource
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import drift  # noqa: E402
import drift_study  # noqa: E402
import power  # noqa: E402
import powerup  # noqa: E402
import pushing  # noqa: E402
from aquit import lo_deck  # noqa: E402
from aquit.measure import MeasureError  # noqa: E402

NETLIST = lo_deck.NETLIST
WORKERS = 3
ERROR = 0.01
RANGE_CODES = (0, 255)

STAGES = ("aquit_lo_stage", "aquit_lo_stage_en")
SOURCES = ("XMP1A", "XMP1B", "XMN1A", "XMN1B")
MASTERS = ("XMMC", "XMMP")

SWITCHES = ("XMP2A", "XMP2B", "XMN2A", "XMN2B")
ENABLES = ("XMNEA", "XMNEB")

# Each edit multiplies w and l of the named transistors in the named subcircuits by its two
# factors. The number ending a long_ variant is the width factor of the starving sources, whose
# length is doubled.
VARIANTS = {"present": (),
            "sources": ((STAGES, SOURCES, 2, 2),),
            "masters": ((("aquit_lo",), MASTERS, 2, 2),),
            "both": ((STAGES, SOURCES, 2, 2), (("aquit_lo",), MASTERS, 2, 2)),
            "switches": ((STAGES, SWITCHES, 2, 1), (("aquit_lo_stage_en",), ENABLES, 2, 1))}
for width in (1, 0.75, 0.5):
    VARIANTS[f"long_sources_{width:g}"] = ((STAGES, SOURCES, width, 2),)
    VARIANTS[f"long_both_{width:g}"] = ((STAGES, SOURCES, width, 2), (("aquit_lo",), MASTERS, 2, 2))
DEFAULT_VARIANTS = ("present", "sources", "masters", "both", "switches")

# Two stages hang off the bias lines with their outputs held at VDD/2, one with its input at
# VSS (pull-up) and one at VDD (pull-down). They draw no current from the ring's own nodes.
PROBE = ["XPROBEP PROBE_INP PROBE_OUTP VBP OUT VDD VSS aquit_lo_stage",
         "VPROBEP_IN PROBE_INP VSS 0",
         "VPROBEP_OUT PROBE_OUTP VSS {probe_half}",
         "XPROBEN PROBE_INN PROBE_OUTN VBP OUT VDD VSS aquit_lo_stage",
         "VPROBEN_IN PROBE_INN VSS {probe_rail}",
         "VPROBEN_OUT PROBE_OUTN VSS {probe_half}"]
PROBED = ("pmos_ua", "nmos_ua", "dac_ua", "copy_ua", "vsd_pmos", "vds_nmos", "vbp", "vbn")


def resized(line, factors):
    """One instance line with its w and l multiplied by factors {"w": ..., "l": ...}."""
    words = line.split()
    count = 0
    for index, word in enumerate(words):
        key, equals, value = word.partition("=")
        if key not in factors:
            continue
        unit = "u" if value.endswith("u") else ""
        try:
            number = float(value[:-1] if unit else value)
        except ValueError:
            raise ValueError(f"{key}={value} of {words[0]} is not a number") from None
        words[index] = f"{key}={number * factors[key]:.6g}{unit}"
        count += 1
    if count != 2:
        raise ValueError(f"{words[0]} has {count} of w and l, not one of each")
    return " ".join(words)


def scaled(text, subcircuits, names, width, length):
    """The netlist text with w and l of the named transistors multiplied by width and length in
    every one of the named subcircuits; each name must occur once in each."""
    lines = text.split("\n")
    found = {}
    inside = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1:
            inside = words[1]
        elif words[:1] == [".ends"]:
            inside = None
        elif inside in subcircuits and words and words[0] in names:
            lines[index] = resized(line, {"w": width, "l": length})
            found[inside, words[0]] = found.get((inside, words[0]), 0) + 1
    wrong = [f"{name} in {subcircuit}" for subcircuit in subcircuits for name in names
             if found.get((subcircuit, name)) != 1]
    if wrong:
        raise ValueError(f"not exactly once: {', '.join(wrong)}")
    return "\n".join(lines)


def variant(text, name):
    for subcircuits, names, width, length in VARIANTS[name]:
        text = scaled(text, subcircuits, names, width, length)
    return text


def probed(text):
    """The netlist with the probe stages placed at the end of aquit_lo."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", "aquit_lo"]]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} subcircuits aquit_lo in the netlist, not 1")
    end = next((index for index in range(starts[0], len(lines)) if lines[index].split()[:1] == [".ends"]), None)
    if end is None:
        raise ValueError("aquit_lo has no .ends")
    return "\n".join(lines[:end] + PROBE + lines[end:])


def probe_deck(header, netlist, code, vdd, iref, nominal):
    """Operating point with EN low, so the ring stands still and the bias stays on."""
    lines = [f"* aquit_lo probe stages at code {code}, VDD {vdd:g} V",
             f".include {pathlib.Path(header).resolve()}",
             f".param probe_half={vdd / 2:g} probe_rail={vdd:g}",
             f".include {pathlib.Path(netlist).resolve()}",
             f"Vsup VDD 0 {vdd:g}",
             f"Vref REF 0 {nominal:g}",
             f"Iref REF IREF {iref:g}",
             "Ven EN 0 0"]
    lines += [f"Vcode{bit} CODE{bit} 0 {vdd if code >> bit & 1 else 0:g}" for bit in range(8)]
    lines += ["xdut VDD 0 IREF EN " + " ".join(f"CODE{bit}" for bit in range(8)) + " LO LOB aquit_lo",
              ".control",
              "set num_threads=1",
              "op",
              "let pmos = 1e6 * v.xdut.vprobep_out#branch",
              "let nmos = -1e6 * v.xdut.vproben_out#branch",
              "let dac = 1e6 * @n.xdut.xmmn.nsg13_lv_nmos[ids]",
              "let copy = 1e6 * @n.xdut.xmmc.nsg13_lv_nmos[ids]",
              f"let vsd = {vdd:g} - v(xdut.xprobep.xpa)",
              "let vds = v(xdut.xproben.xna)",
              "let vbp = v(xdut.vbp)",
              "let vbn = v(xdut.out)",
              "echo RESULT $&pmos $&nmos $&dac $&copy $&vsd $&vds $&vbp $&vbn",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def probe(folder, header, netlist, code, vdd, iref, nominal):
    name = f"probe_{code}_{vdd:g}"
    run = pathlib.Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    values = lo_deck.simulate(run, f"{name}.sp", probe_deck(header, netlist, code, vdd, iref, nominal))
    if len(values) != len(PROBED):
        raise MeasureError(f"{name}: {len(values)} values, not {len(PROBED)}")
    found = dict(zip(PROBED, values))
    if not (found["pmos_ua"] > 0 and found["nmos_ua"] > 0):
        raise MeasureError(f"{name}: probe currents {found['pmos_ua']:g} and {found['nmos_ua']:g} uA "
                           f"are not both positive")
    return found


def ring_current(pmos, nmos):
    """The current that gives a ring's period when every stage rises at pmos and falls at nmos."""
    return 2 * pmos * nmos / (pmos + nmos)


def hand_pushing(found, probes):
    """(d ln I / dV, predicted d ln f / dV, measured d ln f / dV) in 1/V from the end supplies,
    with f taken as I / (C V) and I the ring current of the probe stages."""
    low, middle, high = sorted(found)
    if sorted(probes) != [low, middle, high]:
        raise MeasureError("probe supplies differ from the frequency supplies")
    current = {supply: ring_current(probes[supply]["pmos_ua"], probes[supply]["nmos_ua"]) for supply in probes}
    current_slope = math.log(current[high] / current[low]) / (high - low)
    return current_slope, current_slope - 1 / middle, math.log(found[high] / found[low]) / (high - low)


def worker_folder(root, name):
    folder = pathlib.Path(root) / f"worker_{os.getpid()}" / name
    folder.mkdir(parents=True)
    return folder


def prepared(root, name, corner, variant_name, source):
    """(folder, header, netlist) of one job."""
    process, res, temp, vdd, iref = corner
    folder = worker_folder(root, name)
    head = drift_study.header(folder, process, res, temp, iref, vdd, 0)
    netlist = folder / "aquit_lo.spice"
    netlist.write_text(variant(pathlib.Path(source).read_text(), variant_name))
    return folder, head, netlist


def push(root, name, corner, variant_name, source):
    """Pushing at the trim code, the long power run there, a run 10 mV up, and the probe stages."""
    folder, head, netlist = prepared(root, name, corner, variant_name, source)
    vdd, iref = corner[3], corner[4]
    code, found = pushing.run(folder, head, netlist, vdd, iref)
    long = power.long_run(folder, head, netlist, code, vdd, iref, found[vdd])
    nudged = power.lo_frequency(folder, head, netlist, code, vdd + ERROR, iref, vdd)
    probe_netlist = folder / "aquit_lo_probe.spice"
    probe_netlist.write_text(probed(netlist.read_text()))
    probes = {supply: probe(folder, head, probe_netlist, code, supply, iref, vdd) for supply in found}
    return {"code": code, "found": found, "long": long, "nudged": nudged, "probes": probes}


def at_code(root, name, corner, variant_name, source, code):
    folder, head, netlist = prepared(root, name, corner, variant_name, source)
    return power.lo_frequency(folder, head, netlist, code, corner[3], corner[4])


def one(job):
    """(key, result or the error that stopped it, CPU seconds of its ngspice runs)."""
    kind, key, root, arguments = job
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    name = "_".join(str(part) for part in key)
    try:
        result = push(root, name, *arguments) if kind == "push" else at_code(root, name, *arguments)
    except (drift.BenchError, lo_deck.DeckError, MeasureError, OSError, ValueError) as error:
        result = error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return key, result, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def jobs(root, source, parts, variants):
    corners = powerup.corners()
    keys = []
    if "corners" in parts:
        keys += [("push", corner, "present") for corner in corners]
    if "variants" in parts:
        keys += [("push", "tt", name) for name in variants if ("push", "tt", name) not in keys]
        keys += [("code", "tt", name, code) for name in variants for code in RANGE_CODES]
    return [(key[0], key, root, (corners[key[1]], key[2], source, *key[3:])) for key in keys]


def mhz(value):
    return f"{value / 1e6:+.1f}"


def ghz(value):
    return f"{value / 1e9:.4f}"


def corner_table(results, corners):
    print("| corner | code | f 1.14 V (GHz) | f 1.2 V (GHz) | f 1.26 V (GHz) | pushing (GHz/V) | "
          "below 1.2 V (GHz/V) | above 1.2 V (GHz/V) | 10 mV moves LO (MHz) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner in corners:
        found = results.get(("push", corner, "present"))
        if isinstance(found, Exception):
            print(f"| {corner} | failed: {found} | | | | | | | |")
            continue
        whole, lower, upper = pushing.slopes(found["found"])
        cells = " | ".join(ghz(f) for _, f in sorted(found["found"].items()))
        print(f"| {corner} | {found['code']} | {cells} | {whole / 1e9:+.3f} | {lower / 1e9:+.3f} | "
              f"{upper / 1e9:+.3f} | {mhz(whole * ERROR)} |")


def variant_table(results, variants):
    print("| variant | code | pushing (GHz/V) | below 1.2 V (GHz/V) | above 1.2 V (GHz/V) | f code 0 (GHz) | "
          "f code 255 (GHz) | IDD at the code (uA) |")
    print("|---|---|---|---|---|---|---|---|")
    for name in variants:
        found = results.get(("push", "tt", name))
        ends = [results.get(("code", "tt", name, code)) for code in RANGE_CODES]
        ends = " | ".join("failed" if isinstance(f, Exception) else ghz(f) for f in ends)
        if isinstance(found, Exception):
            print(f"| {name} | failed: {found} | | | | {ends} | |")
            continue
        whole, lower, upper = pushing.slopes(found["found"])
        print(f"| {name} | {found['code']} | {whole / 1e9:+.3f} | {lower / 1e9:+.3f} | {upper / 1e9:+.3f} | "
              f"{ends} | {found['long']['idd_ua']:.1f} |")


def probe_table(pushes):
    print("| run | VDD (V) | pull-up (uA) | pull-down (uA) | DAC (uA) | XMMC (uA) | VSD of XMP1A (V) | "
          "VDS of XMN1A (V) | VBP (V) | VBN (V) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for key, found in pushes:
        for supply, values in sorted(found["probes"].items()):
            cells = " | ".join(f"{values[name]:.1f}" if name.endswith("ua") else f"{values[name]:.3f}"
                               for name in PROBED)
            print(f"| {key[1]} {key[2]} code {found['code']} | {supply:.3f} | {cells} |")
    print()
    print("| run | d ln I/dV (1/V) | I/(C V) predicts d ln f/dV (1/V) | measured d ln f/dV (1/V) | "
          "predicted pushing (GHz/V) | measured (GHz/V) | C at 1.26 V / C at 1.14 V |")
    print("|---|---|---|---|---|---|---|")
    for key, found in pushes:
        current_slope, predicted, measured = hand_pushing(found["found"], found["probes"])
        low, middle, high = sorted(found["found"])
        current = {supply: ring_current(found["probes"][supply]["pmos_ua"], found["probes"][supply]["nmos_ua"])
                   for supply in (low, high)}

        # the capacitance that I / (f V) needs at each end supply
        ratio = (current[high] / (found["found"][high] * high)) / (current[low] / (found["found"][low] * low))
        f = found["found"][middle]
        print(f"| {key[1]} {key[2]} | {current_slope:.3f} | {predicted:.3f} | {measured:.3f} | "
              f"{predicted * f / 1e9:+.3f} | {pushing.slopes(found['found'])[0] / 1e9:+.3f} | {ratio:.3f} |")


def check_table(pushes):
    print("| run | f 10 periods (GHz) | f 40 periods, crossings (GHz) | by FFT (GHz) | "
          "10 mV up, simulated (MHz) | from the half slopes (MHz) | IREF (uA) |")
    print("|---|---|---|---|---|---|---|")
    for key, found in pushes:
        vdd = sorted(found["found"])[1]
        _, lower, upper = pushing.slopes(found["found"])
        long = found["long"]
        print(f"| {key[1]} {key[2]} | {ghz(found['found'][vdd])} | {long['lo_ghz']:.4f} | {long['f_fft_ghz']:.4f} | "
              f"{mhz(found['nudged'] - found['found'][vdd])} | {mhz((lower + upper) / 2 * ERROR)} | "
              f"{long['iref_ua']:.2f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parts", nargs="*", help="corners, variants or both, both if absent")
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    parser.add_argument("--variants", default=",".join(DEFAULT_VARIANTS),
                        help=f"comma-separated, of {', '.join(VARIANTS)}")
    parser.add_argument("--folder", type=pathlib.Path, help="keep the run folders here, a temporary folder if absent")
    parser.add_argument("--workers", type=int, default=WORKERS)
    options = parser.parse_args(argv)
    options.parts = options.parts or ["corners", "variants"]
    if not set(options.parts) <= {"corners", "variants"}:
        parser.error(f"parts must be corners or variants, not {' '.join(options.parts)}")
    variants = options.variants.split(",")
    unknown = [name for name in variants if name not in VARIANTS]
    if unknown:
        parser.error(f"unknown variants: {', '.join(unknown)}")
    if not 1 <= options.workers <= WORKERS:
        parser.error(f"workers must lie within 1 to {WORKERS}")
    if not options.netlist.is_file():
        parser.error(f"{options.netlist} is missing")

    # runs, the longest first
    with tempfile.TemporaryDirectory(prefix="pushing_study_") as scratch:
        root = options.folder.resolve() if options.folder else pathlib.Path(scratch)
        work = jobs(root, options.netlist.resolve(), options.parts, variants)
        work.sort(key=lambda job: job[0] != "push")
        with ProcessPoolExecutor(options.workers) as pool:
            done = list(pool.map(one, work))

    results = {key: result for key, result, _ in done}
    ngspice = sum(cpu for _, _, cpu in done)
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    failed = [(key, result) for key, result in results.items() if isinstance(result, Exception)]
    pushes = [(key, result) for key, result in results.items()
              if key[0] == "push" and not isinstance(result, Exception)]

    # tables
    print(f"{options.netlist}, IREF from its own source at the nominal VDD\n")
    if "corners" in options.parts:
        corner_table(results, list(powerup.corners()))
        print()
    if "variants" in options.parts:
        variant_table(results, variants)
        print()
    probe_table(pushes)
    print()
    check_table(pushes)
    whole = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"\nCPU {ngspice:.0f} s in ngspice, {whole:.0f} s with Python, over {len(done)} jobs on "
          f"{options.workers} workers")

    for key, error in failed:
        print(f"{' '.join(map(str, key))}: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
