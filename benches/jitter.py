"""Jitter bench: RMS period jitter of the trimmed aquit_lo, with ring-node noise sized by .noise on a static stage."""

import argparse
import math
import os
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import drift  # noqa: E402
from aquit import lo_deck  # noqa: E402
from aquit.measure import MeasureError, crossings, read_wrdata  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "aquit_lo.spice"
RING = ("N1", "N2", "N3")
STATIC = "X2"

# sign of each kit transistor's ids as current into its drain node
INTO_DRAIN = {"sg13_lv_pmos": 1, "sg13_lv_nmos": -1}

# white band of the stage's current noise: above the flicker corner, below the edge rate
BAND = (1e9, 10e9)
FLATNESS = 1.1
FLICKER_PROBE = 1e8

# STEP is about 1/50 of the fastest 10-90 % ring edge (96 ps at the tt trim); 1 ps doubles the CPU time
STEP = 2e-12
NOISE_FROM = 5e-9
SETTLE = drift.SETTLE
PERIODS = 50
SEED = 11
TIMEOUT = 1800

BenchError = drift.BenchError


# ring in the netlist
def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist."""
    found, name = {}, None
    for line in lo_deck.logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            name = None
        elif name:
            found[name][1].append(words)
    return found


def instance(body, name):
    """(nodes, cell) of the instance name in a subcircuit body."""
    lines = [words for words in body if words[0].upper() == name.upper()]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} instances {name} in aquit_lo, not one")
    words = [word for word in lines[0][1:] if "=" not in word]
    return words[:-1], words[-1]


def ring(netlist):
    """The static stage (cell, ports, nodes) and, for each ring node, the drain-current probes of the
    devices that drive it, each with +1 for PMOS (current in) or -1 for NMOS (current out)."""
    try:
        cells = subcircuits(pathlib.Path(netlist).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {netlist}: {error}") from None
    if "aquit_lo" not in cells:
        raise BenchError(f"{netlist} holds no .subckt aquit_lo")
    body = cells["aquit_lo"][1]

    drivers = {}
    for name in ("X1", "X2", "X3"):
        nodes, cell = instance(body, name)
        if cell not in cells:
            raise BenchError(f"{name} is a {cell}, which {netlist} does not define")
        ports, devices = cells[cell]
        if "OUT" not in ports or len(nodes) != len(ports):
            raise BenchError(f"{name} ({cell}) does not match its ports {' '.join(ports)}")
        node = nodes[ports.index("OUT")].upper()
        if node not in RING:
            raise BenchError(f"{name} drives {node}, not a ring node")
        drivers[node] = [(f"@n.xdut.{name}.{words[0]}.n{words[5]}[ids]".lower(), INTO_DRAIN[words[5]])
                         for words in devices if len(words) > 5 and words[1] == "OUT" and words[5] in INTO_DRAIN]
        if not drivers[node]:
            raise BenchError(f"no transistor of {cell} has its drain on OUT")
    if sorted(drivers) != sorted(RING):
        raise BenchError(f"X1 to X3 drive {', '.join(sorted(drivers))}, not {', '.join(RING)}")

    nodes, cell = instance(body, STATIC)
    return (cell, cells[cell][0], nodes), drivers


# decks
def block(header, netlist, code, vdd, iref, enable):
    """aquit_lo at one code, as the drift bench feeds it; EN rises at t = 0 when enable is set."""
    lines = [f".include {header}",
             f".include {netlist}",
             f"Vsup VDD 0 {vdd}",
             f"Iref VDD IREF {iref}",
             f"Ven EN 0 pwl(0 0 20p {vdd})" if enable else "Ven EN 0 0",
             "Clo LO 0 30f",
             "Clob LOB 0 30f"]
    lines += [f"Vcode{bit} CODE{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(8)]
    lines.append("xdut VDD 0 IREF EN " + " ".join(f"CODE{bit}" for bit in range(8)) + " LO LOB aquit_lo")
    return lines


def noise_deck(header, netlist, code, vdd, iref, stage, rail=None):
    """Two copies of the static stage on the block's bias: one with its input tied to its output, which
    finds the switching point, and one with input and output held there, whose short-circuit output
    current noise is read. That current is the Norton source the transient puts on each ring node, and
    it needs no output impedance to convert. With rail (VDD or VSS) the held copy's input sits on that
    rail and its output at VDD/2 instead, as at the crossing of an edge."""
    cell, ports, nodes = stage
    lines = [f"* aquit_lo jitter, static stage noise, code {code}",
             *block(header, netlist, code, vdd, iref, False)]

    # The copies see the block's DC bias through 1 s low-pass filters and ideal buffers, so the
    # noise read is the stage's own. The bias noise is common to all stages and left out.
    def held(net, tag):
        return [f"Rlow_{tag} {net} low_{tag} 1g noisy=0", f"Clow_{tag} low_{tag} 0 1",
                f"Ebuf_{tag} buf_{tag} 0 low_{tag} 0 1"]

    def copy(name, input, output):
        named = {"IN": input, "OUT": output}
        wires = [named.get(port) or {"VDD": "VDD", "VSS": "0"}.get(node.upper()) or f"buf_{node}"
                 for port, node in zip(ports, nodes)]
        return f"{name} {' '.join(wires)} {cell}"

    for port, node in zip(ports, nodes):
        if port not in ("IN", "OUT") and node.upper() not in ("VDD", "VSS"):
            lines += held(f"xdut.{node}", node)
    lines += [copy("xtied", "switching", "switching"), *held("switching", "switching")]
    if rail is None:
        lines += [copy("xheld", "buf_switching", "short"), "Vshort short buf_switching 0"]
    else:
        lines += [copy("xheld", {"VDD": "VDD", "VSS": "0"}[rail], "short"), f"Vmiddle middle 0 {vdd / 2:g}",
                  "Vshort short middle 0"]
    lines += ["Hshort current 0 Vshort 1",
              "Vinput input 0 dc 0 ac 1",
              ".control",
              "set num_threads=1",
              "op",
              "let point = v(switching)",
              "echo RESULT $&point",
              "noise v(current) Vinput dec 10 1meg 100g",
              "setplot noise1",
              "wrdata static_noise.txt onoise_spectrum",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def transient_deck(header, netlist, code, vdd, iref, node, amplitude, stop, drivers):
    """The block from EN with a held Gaussian current of RMS amplitude on each ring node from NOISE_FROM."""
    lines = [f"* aquit_lo jitter, code {code}, {amplitude * 1e6:.4g} uA RMS on each ring node",
             *block(header, netlist, code, vdd, iref, True)]

    # trnoise ignores rndseed in ngspice 45, so each node gets a seeded trrandom voltage of unit
    # RMS, held for STEP, that a VCCS turns into current. A trrandom current source with a delay
    # stays at zero, so the source is a voltage.
    for index, ring_node in enumerate(RING, 1):
        lines += [f"Vnoise{index} noise{index} 0 trrandom(2 {STEP:g} {NOISE_FROM:g} 1 0)",
                  f"Gnoise{index} xdut.{ring_node.lower()} 0 noise{index} 0 {amplitude:.6e}"]

    currents = []
    for index, ring_node in enumerate(RING, 1):
        terms = " ".join(f"{'+' if sign > 0 else '-'} {probe}" for probe, sign in drivers[ring_node])
        currents.append(f"let drive{index} = 0 {terms}")
    probes = [probe for ring_node in RING for probe, _ in drivers[ring_node]]
    waves = [node] + [f"v(xdut.{ring_node.lower()})" for ring_node in RING]
    lines += [".control",
              "set num_threads=1",
              f"set rndseed={SEED}",
              "save " + " ".join(waves + probes),
              f"tran {STEP:g} {stop:.6e} 0 {STEP:g}",
              *currents,
              "set wr_singlescale",
              "wrdata jitter.txt " + " ".join(waves + [f"drive{index}" for index in range(1, len(RING) + 1)]),
              "let points = length(time)",
              "echo RESULT $&points",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# figures
def white_density(f, amplitude):
    """(mean PSD over BAND in A^2/Hz, its max over min, flicker share at the band's low end) of a
    current noise spectrum in A/sqrt(Hz). The flicker share scales the excess at FLICKER_PROBE as 1/f."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(amplitude, dtype=float) ** 2
    inside = (f >= BAND[0] * (1 - 1e-9)) & (f <= BAND[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"{np.count_nonzero(inside)} noise points from {BAND[0]:g} to {BAND[1]:g} Hz, "
                           "at least 3 needed")
    if not np.all(psd[inside] > 0):
        raise MeasureError("noise density is not positive in the white band")
    density = float(psd[inside].mean())
    spread = float(psd[inside].max() / psd[inside].min())
    if spread > FLATNESS:
        raise MeasureError(f"noise density varies {spread:.3f} times from {BAND[0]:g} to {BAND[1]:g} Hz, "
                           "so that band is not white")
    if not f.min() <= FLICKER_PROBE <= f.max():
        raise MeasureError(f"noise spectrum does not reach {FLICKER_PROBE:g} Hz")
    probe = np.interp(math.log(FLICKER_PROBE), np.log(f), psd)
    flicker = max(0.0, probe / density - 1) * FLICKER_PROBE / BAND[0]
    return density, spread, float(flicker)


def noise_amplitude(density, step):
    """RMS of a held white source whose one-sided low-frequency PSD is density: S = 2 NA^2 NT."""
    if not density >= 0 or not step > 0:
        raise MeasureError(f"density {density:g} and step {step:g} cannot size a source")
    return math.sqrt(density / (2 * step))


def waveforms(path, count):
    """Time and count waveforms of a single-scale wrdata file; of samples that ngspice repeats at a
    breakpoint, the last is kept."""
    columns = read_wrdata(path, count + 1)
    later = np.append(np.diff(columns[0]) > 0, True)
    return tuple(column[later] for column in columns)


def period_jitter(t, v, level, start, periods):
    """(RMS deviation of the period from its mean, mean period) over periods whole periods from the
    first rising crossing of level after start."""
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 2:
        raise MeasureError(f"periods must be a whole number of at least 2, not {periods!r}")
    found = crossings(t, v, level)
    found = found[found > start]
    if found.size < periods + 1:
        raise MeasureError(f"{found.size} rising crossings of {level:g} V after {start:g} s, "
                           f"{periods} periods need {periods + 1}")
    lengths = np.diff(found[:periods + 1])
    return float(np.std(lengths, ddof=1)), float(lengths.mean())


def rms_error(count):
    """Relative standard error of an RMS from count Gaussian samples."""
    return 1 / math.sqrt(2 * (count - 1))


def edges(t, v, current, vdd, start):
    """[(10-90 % time, |charging current| at VDD/2)] of the rise and of the fall of one ring node,
    each averaged over its edges after start."""
    found = []
    for edge in ("rise", "fall"):
        middle = crossings(t, v, vdd / 2, edge)
        middle = middle[middle > start]
        first, last = (0.1, 0.9) if edge == "rise" else (0.9, 0.1)
        before = crossings(t, v, first * vdd, edge)
        after = crossings(t, v, last * vdd, edge)
        index_before = np.searchsorted(before, middle) - 1
        index_after = np.searchsorted(after, middle)
        whole = (index_before >= 0) & (index_after < after.size)
        if not np.any(whole):
            raise MeasureError(f"no {edge} after {start:g} s crosses 10 % and 90 % of {vdd:g} V")
        times = after[index_after[whole]] - before[index_before[whole]]
        charging = np.abs(np.interp(middle[whole], t, current))
        found.append((float(times.mean()), float(charging.mean())))
    return found


def hand_estimate(density, found):
    """sigma_T = sqrt(sum of S tau / 2 / I^2) over the edges of one period: the charge that white
    current noise of one-sided PSD S adds in an edge time tau, over the current I that moves the edge."""
    if not density > 0:
        raise MeasureError(f"density {density:g} is not positive")
    total = 0.0
    for tau, current in found:
        if not tau > 0 or not current > 0:
            raise MeasureError(f"edge time {tau:g} s and current {current:g} A must be positive")
        total += density * tau / 2 / current**2
    return math.sqrt(total)


# simulations
def trim(folder, header, netlist, vdd, iref):
    """(code, f) that the drift bench's trim picks at 27 C."""
    return drift.trim(folder, header, netlist, vdd, iref)


def static_noise(folder, header, netlist, code, vdd, iref, rail=None):
    """(density in A^2/Hz, band spread, flicker share, switching point in V) of the static stage, or of
    the stage at an edge's crossing with its input on rail."""
    folder = pathlib.Path(folder)
    stage, _ = ring(netlist)
    (folder / "static_noise.txt").unlink(missing_ok=True)
    try:
        switching, = lo_deck.simulate(folder, f"jitter_noise_{code}{'_' + rail.lower() if rail else ''}.sp",
                                      noise_deck(header, netlist, code, vdd, iref, stage, rail))
    except (lo_deck.DeckError, ValueError) as error:
        raise BenchError(str(error)) from None
    density, spread, flicker = white_density(*read_wrdata(folder / "static_noise.txt", 2))
    return density, spread, flicker, switching


def transient(folder, header, netlist, code, f, vdd, iref, density, node="v(lo)", periods=PERIODS):
    """Figures of one noisy transient in folder: the jitter, mean period, source amplitude, periods and
    the hand estimate with its edges."""
    if not re.fullmatch(r"v\([\w.]+\)", node):
        raise BenchError(f"node {node!r} is not of the form v(name)")
    if not f > 0:
        raise BenchError(f"frequency {f:g} is not positive")
    folder = pathlib.Path(folder)
    _, drivers = ring(netlist)
    amplitude = noise_amplitude(density, STEP)
    stop = SETTLE + (periods + 2) / f
    name = f"jitter_{code}.sp"
    (folder / "jitter.txt").unlink(missing_ok=True)
    try:
        lo_deck.simulate(folder, name, transient_deck(header, netlist, code, vdd, iref, node, amplitude, stop,
                                                      drivers), timeout=TIMEOUT)
    except (lo_deck.DeckError, ValueError) as error:
        raise BenchError(str(error)) from None

    t, measured, *columns = waveforms(folder / "jitter.txt", 1 + 2 * len(RING))
    jitter, period = period_jitter(t, measured, vdd / 2, SETTLE, periods)
    found = []
    for voltage, current in zip(columns[:len(RING)], columns[len(RING):]):
        found += edges(t, voltage, current, vdd, SETTLE)
    estimate = hand_estimate(density, found) if density > 0 else 0.0
    return {"jitter": jitter, "period": period, "amplitude": amplitude, "periods": periods,
            "edges": found, "estimate": estimate}


# command bench
def netlist_path():
    """signoff's netlist under signoff, else AQUIT_LO_NETLIST, else the schematic's netlist."""
    signoff = os.environ.get("SIGNOFF_NETLIST")
    own = os.environ.get("AQUIT_LO_NETLIST")
    if signoff and own and pathlib.Path(signoff).resolve() != pathlib.Path(own).resolve():
        raise BenchError(f"SIGNOFF_NETLIST ({signoff}) and AQUIT_LO_NETLIST ({own}) differ; unset one")
    path = pathlib.Path(signoff or own or NETLIST)
    if not path.is_absolute():
        path = ROOT / path
    if not path.exists():
        raise BenchError(f"{path} is missing; run make netlist")
    return path


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--node", default="v(lo)", help="waveform whose periods are timed at VDD/2")
    options = parser.parse_args(argv)

    try:
        folder = pathlib.Path(drift.environment("SIGNOFF_DIR"))
        header = drift.environment("SIGNOFF_HEADER")
        vdd = float(drift.environment("SIGNOFF_VDD"))
        iref = float(drift.environment("SIGNOFF_IREF"))
        netlist = netlist_path()
        # the stages are found in the netlist before the trim is paid for
        ring(netlist)

        start = cpu_seconds()
        code, f = trim(folder, header, netlist, vdd, iref)
        trimmed = cpu_seconds()
        density, spread, flicker, switching = static_noise(folder, header, netlist, code, vdd, iref)
        sized = cpu_seconds()
        found = transient(folder, header, netlist, code, f, vdd, iref, density, options.node)
        done = cpu_seconds()
    except (BenchError, MeasureError, OSError, ValueError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1

    report = [f"code {code}, {f / 1e9:.4f} GHz at {drift.TRIM_TEMP} C",
              f"static stage at {switching:.4f} V: {density:.4g} A^2/Hz ({math.sqrt(density) * 1e12:.4f} pA/rtHz) "
              f"from {BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz, flat within {spread:.3f}, "
              f"flicker share {100 * flicker:.2f} % at {BAND[0] / 1e9:g} GHz",
              f"trrandom every {STEP * 1e12:g} ps, {found['amplitude'] * 1e6:.4f} uA RMS on each ring node",
              f"{found['periods']} periods of {options.node}, mean {found['period'] * 1e12:.3f} ps, "
              f"RMS known to {100 * rms_error(found['periods']):.1f} %",
              f"hand estimate {found['estimate'] * 1e12:.4f} ps from edges "
              + ", ".join(f"{tau * 1e12:.1f} ps at {current * 1e6:.1f} uA" for tau, current in found["edges"]),
              f"CPU: trim {trimmed - start:.1f} s, noise {sized - trimmed:.1f} s, transient {done - sized:.1f} s"]
    for line in report:
        print(line, file=sys.stderr)
    print(f"period_rms_ps = {found['jitter'] * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
