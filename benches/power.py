"""Power bench: VDD current and LO's frequency, by crossings and by FFT, at the 2.36 GHz code."""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import drift  # noqa: E402
from aquit import lo_deck  # noqa: E402
from aquit.measure import MeasureError, crossings, fft_frequency, frequency, read_wrdata  # noqa: E402

TARGET = 2.36e9
LOAD = 30e-15
PERIODS = 40
TRIM_PERIODS = 10

# the largest step of the specification (row step); the nearest code lies within half of it
REACH = 10e6
TOP = 255

# a ring settled for 6 ns repeats its period to 0.1 %, so a longer period is an edge that missed VDD/2
SPREAD = 0.01


def deck(header, netlist, code, vdd, iref, stop, nominal=None, load=LOAD, step=drift.STEP):
    """EN rises at t = 0 from the EN-low operating point; v(lo) and the currents of VDD and of
    IREF's own source go to wave.txt, and RESULT is the last time point. IREF's source stays at
    the nominal VDD whatever vdd is."""
    nominal = vdd if nominal is None else nominal
    lines = [f"* aquit_lo at code {code}, VDD {vdd:g} V",
             f".include {pathlib.Path(header).resolve()}",
             f".include {pathlib.Path(netlist).resolve()}",
             f"Vsup VDD 0 {vdd:g}",
             f"Vref REF 0 {nominal:g}",
             f"Iref REF IREF {iref:g}",
             f"Ven EN 0 pwl(0 0 20p {vdd:g})",
             f"Clo LO 0 {load:g}",
             f"Clob LOB 0 {load:g}"]
    lines += [f"Vcode{bit} CODE{bit} 0 {vdd if code >> bit & 1 else 0:g}" for bit in range(8)]
    lines += ["xdut VDD 0 IREF EN " + " ".join(f"CODE{bit}" for bit in range(8)) + " LO LOB aquit_lo",
              ".control",
              "set num_threads=1",
              "save v(lo) i(vsup) i(vref)",
              f"tran 2p {stop:.10g} 0 {step:g}",
              "set wr_singlescale",
              "wrdata wave.txt v(lo) i(vsup) i(vref)",
              "let finish = vecmax(time)",
              "echo RESULT $&finish",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, stop):
    """(t, v(lo), i(vsup), i(vref)) of one deck, run in a folder of its own under folder."""
    run = pathlib.Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "wave.txt").unlink(missing_ok=True)
    try:
        finish, = lo_deck.simulate(run, f"{name}.sp", text)
    except (lo_deck.DeckError, ValueError) as error:
        raise drift.BenchError(str(error)) from None

    # A transient that gives up early still runs the rest of the control block. Echo prints six
    # digits, so the last time point is held to 1e-5 of stop, well inside one 2 ps step.
    if finish < stop * (1 - 1e-5):
        raise drift.BenchError(f"{name}: transient ends at {finish:g} s, not {stop:g} s")
    try:
        return read_wrdata(run / "wave.txt", 4)
    except MeasureError as error:
        raise drift.BenchError(f"{name}: {error}") from None


def steady_frequency(t, lo, vdd):
    """f in Hz of LO over TRIM_PERIODS periods after the settling time, as the drift bench times it at I1."""
    f, spread = frequency(t, lo, vdd / 2, drift.SETTLE, TRIM_PERIODS)
    if spread > SPREAD:
        raise MeasureError(f"periods of LO spread by {100 * spread:.1f} %, so LO misses VDD/2 on some edges")
    return f


def lo_frequency(folder, header, netlist, code, vdd, iref, nominal=None, guess=None):
    name = f"f_{code}_{vdd:g}"
    for stop, step in (drift.window(guess), (drift.LONG_STOP, drift.STEP)):
        t, lo, _, _ = simulate(folder, name, deck(header, netlist, code, vdd, iref, stop, nominal, step=step),
                               stop)
        try:
            return steady_frequency(t, lo, vdd)
        except MeasureError as error:
            if stop == drift.LONG_STOP:
                raise MeasureError(f"{name}: {error}") from None


def trim(folder, header, netlist, vdd, iref):
    """(code, f) picked for TARGET as the drift bench picks it, measured at v(lo); a code at the
    end of the range that leaves f further than REACH from TARGET is refused. The top code is
    run first, so that a ring too slow for TARGET is refused after one run, not nine."""
    top = lo_frequency(folder, header, netlist, TOP, vdd, iref)
    if top < TARGET - REACH:
        raise MeasureError(f"{TARGET / 1e9:g} GHz is out of reach: code {TOP} gives {top / 1e9:.4f} GHz")
    code, f = drift.trim(folder, header, netlist, vdd, iref,
                         lambda code, guess: lo_frequency(folder, header, netlist, code, vdd, iref, guess=guess))
    if abs(f - TARGET) > REACH:
        raise MeasureError(f"{TARGET / 1e9:g} GHz is out of reach: code {code} gives {f / 1e9:.4f} GHz")
    return code, f


def window(t, lo, level, start, periods=PERIODS):
    """(first, last, count): the first rising crossing after start and the last one, count whole periods apart."""
    rises = crossings(t, lo, level)
    rises = rises[rises > start]
    if rises.size < periods + 1:
        raise MeasureError(f"{rises.size} rising crossings of {level:g} V after {start:g} s, "
                           f"{periods} periods need {periods + 1}")
    return float(rises[0]), float(rises[-1]), rises.size - 1


def piece(t, values, first, last):
    """The waveform from first to last, with samples interpolated at both ends."""
    if not t[0] <= first < last <= t[-1]:
        raise MeasureError(f"window {first:g} to {last:g} s is not inside {t[0]:g} to {t[-1]:g} s")
    inside = (t > first) & (t < last)
    points = np.concatenate([[first], t[inside], [last]])
    return points, np.interp(points, t, values)


def mean_between(t, values, first, last):
    """Mean of the piecewise-linear waveform from first to last."""
    points, samples = piece(t, values, first, last)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)) / (last - first))


def figures(t, lo, supply, reference, vdd, start=drift.SETTLE, periods=PERIODS):
    """{name: value} of one long run: currents in uA over whole periods of LO, f in GHz by crossings,
    and its disagreement with an FFT of the same stretch of v(lo) in MHz."""
    # frequency, twice
    first, last, count = window(t, lo, vdd / 2, start, periods)
    by_crossings = count / (last - first)
    by_spectrum = fft_frequency(*piece(t, lo, first, last), first)

    # ngspice counts a source's current into its positive node, so a supply delivering reads negative
    idd = -mean_between(t, supply, first, last)
    iref = -mean_between(t, reference, first, last)
    if not idd > 0:
        raise MeasureError(f"VDD current {idd:g} A does not flow out of the supply")
    if not iref > 0:
        raise MeasureError(f"IREF current {iref:g} A does not flow out of its source")
    return {"idd_ua": idd * 1e6, "iref_ua": iref * 1e6, "lo_ghz": by_crossings / 1e9,
            "f_fft_ghz": by_spectrum / 1e9, "f_disagree_mhz": abs(by_crossings - by_spectrum) / 1e6,
            "periods": count}


def long_run(folder, header, netlist, code, vdd, iref, f, load=LOAD):
    """figures of one run at code, long enough for PERIODS and two more at f after the settling time."""
    stop = drift.SETTLE + (PERIODS + 2) / f
    text = deck(header, netlist, code, vdd, iref, stop, load=load)
    return figures(*simulate(folder, f"long_{code}", text, stop), vdd)


def run(folder, header, netlist, vdd, iref):
    code, f = trim(folder, header, netlist, vdd, iref)
    return code, f, long_run(folder, header, netlist, code, vdd, iref, f)


def positive(name):
    value = float(drift.environment(name))
    if not 0 < value < math.inf:
        raise ValueError(f"{name} = {value:g} is not a positive number")
    return value


def conditions():
    """(folder, header, netlist, vdd, iref) of the corner that signoff runs."""
    return (pathlib.Path(drift.environment("SIGNOFF_DIR")), drift.environment("SIGNOFF_HEADER"),
            drift.environment("SIGNOFF_NETLIST"), positive("SIGNOFF_VDD"), positive("SIGNOFF_IREF"))


def main():
    try:
        code, f, found = run(*conditions())
    except (drift.BenchError, MeasureError, OSError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    print(f"code {code}: {f / 1e9:.4f} GHz over {TRIM_PERIODS} periods in the trim, "
          f"{found['lo_ghz']:.4f} GHz by crossings and {found['f_fft_ghz']:.4f} GHz by FFT over "
          f"{found['periods']} periods", file=sys.stderr)
    print(f"idd_ua = {found['idd_ua']:.3f}")
    print(f"iref_ua = {found['iref_ua']:.4f}")
    print(f"f_disagree_mhz = {found['f_disagree_mhz']:.4f}")
    print(f"code = {code}")
    print(f"lo_ghz = {found['lo_ghz']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
