"""Range points and VDD current of aquit_lo on a merged extraction, for the ring core study."""

import argparse
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from aquit import lo_deck  # noqa: E402

# process, res, temperature, IREF as in signoff/lo.limits.toml
CORNERS = {"tt": ("tt", "typ", 27, 10.0e-6), "ss_hot": ("ss", "wcs", 85, 9.8e-6),
           "ff_cold": ("ff", "bcs", -20, 10.2e-6)}
POINTS = [("ff_cold", 0), ("ss_hot", 255), ("tt", 0), ("tt", 255), ("tt", 128)]
TARGET = 2.36e9      # the supply current row's frequency at tt
SPLITTER = ("a1", "xout_a", "xout_al", "xout_ab")

SETTLE = 6e-9
STOP = SETTLE + 11 / 0.5e9


def measures():
    # timed at ring node N1, which swings rail to rail where A1 and LO may not
    lines = [f"meas tran f_1 when v(xdut.n1)=0.6 rise=1 td={SETTLE:g}",
             f"meas tran f_2 when v(xdut.n1)=0.6 rise=11 td={SETTLE:g}",
             "let f = 10 / (f_2 - f_1)"]
    # IREF's source hangs on VDD, so its current is taken off the supply's
    lines += ["meas tran supply avg i(vsup) from=f_1 to=f_2",
              "meas tran ring avg i(v.xdut.vring) from=f_1 to=f_2",
              "meas tran loads avg i(v.xdut.vload) from=f_1 to=f_2",
              "meas tran splitter avg i(v.xdut.vsplit) from=f_1 to=f_2"]
    for node in ("xdut.a1", "lo", "lob"):
        name = node.split(".")[-1]
        lines += [f"meas tran {name}_high max v({node}) from=f_1 to=f_2",
                  f"meas tran {name}_low min v({node}) from=f_1 to=f_2"]
    lines += ["echo RESULT $&f $&supply $&ring $&loads $&splitter $&a1_low $&a1_high $&lo_low "
              "$&lo_high $&lob_low $&lob_high"]
    return lines


def split_supply(text):
    """The merged netlist with the PMOS of the ring stages, of I1 and the loads, and of the
    splitter fed through 0 V sources of their own, so that their shares of the VDD current can
    be read. The splitter's share holds the charge of LO's and LOB's 30 fF loads."""
    lines = []
    for line in lo_deck.logical_lines(text):
        fields = line.split()
        if len(fields) > 5 and fields[5] == "sg13_lv_pmos":
            drain, gate, source = fields[1:4]
            feed = None
            if gate == "vbp" and "vbp" not in (drain, source) or gate == "EN" and "n1" in (drain, source):
                feed = "vdd_ring"
            elif gate in ("n1", "n2", "n3"):
                feed = "vdd_load"
            elif gate in SPLITTER:
                feed = "vdd_split"
            if feed:
                fields[1:4] = [feed if net == "VDD" else net for net in (drain, gate, source)]
                line = " ".join(fields)
        if line.startswith(".ends"):
            lines += ["Vring VDD vdd_ring 0", "Vload VDD vdd_load 0", "Vsplit VDD vdd_split 0"]
        lines.append(line)
    return "\n".join(lines) + "\n"


def point(folder, netlist, corner, code):
    process, res, temp, iref = CORNERS[corner]
    name = f"{corner}_{code}.sp"
    text = lo_deck.deck(process, temp, iref, code, f"{STOP:g}", measures(), res=res,
                        netlist=netlist)
    f, supply, ring, loads, splitter, *swings = lo_deck.simulate(folder, name, text)
    return f, -supply - iref, ring, loads, splitter, swings


def code_for(target, known):
    """The code whose f is nearest target by straight lines between the tt codes run."""
    codes = sorted(known)
    for low, high in zip(codes, codes[1:]):
        f_low, f_high = known[low], known[high]
        if min(f_low, f_high) <= target <= max(f_low, f_high) and f_high != f_low:
            return round(low + (target - f_low) * (high - low) / (f_high - f_low))
    raise lo_deck.DeckError(f"no tt code run brackets {target / 1e9:g} GHz")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--folder", default="build/ring_core")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder.resolve() / "split.spice"
    netlist.write_text(split_supply(pathlib.Path(args.netlist).read_text()))
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {key: pool.submit(point, folder, netlist, *key) for key in POINTS}
    results = {}
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except lo_deck.DeckError as error:
            results[key] = error
    known = {code: value[0] for (corner, code), value in results.items()
             if corner == "tt" and not isinstance(value, Exception)}
    # twice: the second line is drawn through the first guess, since f bends over the codes
    for _ in range(2):
        try:
            code = code_for(TARGET, known)
            if ("tt", code) not in results:
                results[("tt", code)] = point(folder, netlist, "tt", code)
                known[code] = results[("tt", code)][0]
        except lo_deck.DeckError as error:
            results[("tt", "for 2.36 GHz")] = error
            break
    print("| corner | code | f at N1 (GHz) | VDD current without IREF (uA) | ring stages (uA) | "
          "I1 and loads (uA) | splitter with LO and LOB loads (uA) | other (uA) | A1 swing (V) | "
          "LO swing (V) | LOB swing (V) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for (corner, code), value in results.items():
        if isinstance(value, Exception):
            print(f"| {corner} | {code} | failed: {value} | | | | | | | | |")
            continue
        f, idd, ring, loads, splitter, swings = value
        other = idd - ring - loads - splitter
        swing = " | ".join(f"{low:.2f} to {high:.2f}" for low, high in zip(swings[0::2], swings[1::2]))
        print(f"| {corner} | {code} | {f / 1e9:.4f} | {idd * 1e6:.1f} | {ring * 1e6:.1f} | "
              f"{loads * 1e6:.1f} | {splitter * 1e6:.1f} | {other * 1e6:.1f} | {swing} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
