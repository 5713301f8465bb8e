"""Drift bench: trim aquit_lo to 2.358 GHz at 27 C, hold the code, and print LO at -20, 27 and 85 C."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from aquit import lo_deck  # noqa: E402
from aquit.measure import MeasureError, interpolated_search  # noqa: E402

TARGET = 2.358e9
TRIM_TEMP = 27
TEMPS = (-20, 27, 85)

# the tune bench's timing: EN at t = 0, 6 ns to settle (DR-3), then 10 periods down to 1.5 GHz
SETTLE = 6e-9
STOP = 13.5e-9
# a run that holds fewer than 11 rises is run again for 10 periods at 0.5 GHz, since the
# extracted ring runs far below the schematic's
LONG_STOP = SETTLE + 11.25 / 0.5e9
STEP = 10e-12
PROBE_CODE = 128
PROBE_STEP = 40e-12


def window(guess=None):
    """(stop, step) of a run that holds 10 periods after SETTLE at 85 % of guess, or 13.5 ns
    without a guess. The step is a 50th of that period but never below STEP, as in the tune
    bench, so that its error is the same share of f at every frequency; above 2.35 GHz it is
    STEP itself."""
    if guess is None:
        return STOP, STEP
    f = 0.85 * guess
    return SETTLE + 11.25 / f, max(STEP, 1 / (50 * f))


class BenchError(RuntimeError):
    pass


def deck(header, netlist, temp, code, vdd, iref, stop=STOP, step=STEP):
    """One EN-started transient. The .temp line comes after the header's, so it wins."""
    lines = [f"* aquit_lo drift, {temp} C, code {code}",
             f".include {header}",
             f".temp {temp}",
             f".include {netlist}",
             f"Vsup VDD 0 {vdd}",
             f"Iref VDD IREF {iref}",
             f"Ven EN 0 pwl(0 0 20p {vdd})",
             "Clo LO 0 30f",
             "Clob LOB 0 30f"]
    lines += [f"Vcode{bit} CODE{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(8)]
    lines += ["xdut VDD 0 IREF EN " + " ".join(f"CODE{bit}" for bit in range(8)) + " LO LOB aquit_lo",
              ".control",
              "set num_threads=1",
              f"tran 2p {stop:g} 0 {step:g}",
              # I1's output, as in the tune bench, until the output chain swings LO fully
              f"meas tran t_first when v(xdut.a1)={vdd / 2:g} rise=1 td={SETTLE:g}",
              f"meas tran t_last when v(xdut.a1)={vdd / 2:g} rise=11 td={SETTLE:g}",
              "let f = 10 / (t_last - t_first)",
              "echo RESULT $&f",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, header, netlist, temp, code, vdd, iref, guess=None):
    """f in Hz of one transient in folder, sized for about guess Hz where one is given."""
    name = f"drift_{temp}_{code}.sp"
    for stop, step in (window(guess), (LONG_STOP, STEP)):
        try:
            f, = lo_deck.simulate(folder, name, deck(header, netlist, temp, code, vdd, iref, stop, step))
        except (lo_deck.DeckError, ValueError) as error:
            if stop == LONG_STOP:
                raise BenchError(str(error)) from None
            continue
        return f


def probe(folder, header, netlist, vdd, iref):
    """f at PROBE_CODE from one run long enough for 0.5 GHz at a coarse step, which sizes the
    trim's runs."""
    try:
        f, = lo_deck.simulate(folder, "probe.sp", deck(header, netlist, TRIM_TEMP, PROBE_CODE, vdd, iref,
                                                       LONG_STOP, PROBE_STEP))
    except (lo_deck.DeckError, ValueError) as error:
        raise BenchError(f"probe: {error}") from None
    return f


def trim(folder, header, netlist, vdd, iref, measure=None):
    """(code, f) nearest TARGET at 27 C, the code that successive approximation picks on a rising
    f, found by interpolated_search in about half its runs; each run is sized by the lowest f so
    far, and measure(code, guess) replaces this bench's own run where given."""
    folder = pathlib.Path(folder)
    if measure is None:
        def measure(code, guess):
            return simulate(folder, header, netlist, TRIM_TEMP, code, vdd, iref, guess)
    seen = [probe(folder, header, netlist, vdd, iref)]

    def trial(code):
        seen.append(measure(code, min(seen)))
        return seen[-1]

    return interpolated_search(trial, TARGET)


def run(folder, header, netlist, vdd, iref, temps=TEMPS):
    """(code, {temp: f}) for one part: the code picked at 27 C, then f at each temperature."""
    code, f_trim = trim(folder, header, netlist, vdd, iref)
    found = {temp: f_trim if temp == TRIM_TEMP else
             simulate(folder, header, netlist, temp, code, vdd, iref, f_trim) for temp in temps}
    return code, found


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def main():
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        iref = float(environment("SIGNOFF_IREF"))
        code, found = run(folder, header, netlist, vdd, iref)
    except (BenchError, MeasureError, OSError, ValueError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1

    for temp in TEMPS:
        print(f"{temp:+d} C: {found[temp] / 1e9:.4f} GHz, {(found[temp] - TARGET) / 1e6:+.1f} MHz "
              f"from the target", file=sys.stderr)
    for temp in TEMPS:
        print(f"lo_ghz = {found[temp] / 1e9:.6f}")
    print(f"code = {code}")
    print(f"shift_cold_mhz = {(found[-20] - found[TRIM_TEMP]) / 1e6:.3f}")
    print(f"shift_hot_mhz = {(found[85] - found[TRIM_TEMP]) / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
