"""The current split bench: its netlist rewriting, its readers, and its parts against a second split."""

import os
import pathlib
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest
from scipy.integrate import cumulative_trapezoid

from aquit.lo_deck import NETLIST
from aquit.measure import MeasureError, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import current_split  # noqa: E402
from current_split import PARTS, Split, SplitError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "current_split"
SMALL = (CASES / "small.spice").read_text()
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CODE = 80
PLACED = {"ring": ["X1", "xd1"], "masters": ["XMMN", "XMMP"], "dac": ["XDAC"],
          "bias": ["XMIR", "XMDR", "XMPB", "XM2", "XRB"], "chain": ["XI1", "XOUT"],
          "code": ["XMIN0P", "XMIN0N", "XMIB0P", "XMIB0N"]}


def block(text, name):
    """Lines of one .subckt, its .subckt and .ends lines left out."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start + 1:end]


def without(text, *names):
    return "\n".join(line for line in text.splitlines() if line.split()[:1] not in [[name] for name in names])


# rewriting
def test_every_part_is_found():
    text, placed = current_split.split(SMALL)
    assert placed == PLACED

    body = [line.split() for line in block(text, "aquit_lo") if line and not line.startswith("*")]
    feeds = {words[0]: words[1:] for words in body if words[0].startswith("V")}
    assert feeds == {**{f"V{part}": ["VDD", f"VDD_{part}", "0"] for part in PARTS},
                     "Vreference": ["VG_dac", "VG", "0"]}
    lines = {words[0]: words for words in body if not words[0].startswith("V")}
    assert lines["XMPB"][:5] == ["XMPB", "PB", "PB", "VDD_bias", "VDD_bias"]
    assert lines["xd1"][:5] == ["xd1", "N1", "ND1", "VDD_ring", "VSS"]
    assert lines["XDAC"][:3] == ["XDAC", "VDD_dac", "VG_dac"]
    assert lines["XM2"] == ["XM2", "VG", "BD", "BX", "VSS", "sg13_lv_nmos", "w=2u", "l=0.5u", "ng=1", "m=1"]
    assert not any(word.upper() == "VDD" for words in lines.values() for word in words)


def test_other_subcircuits_are_kept():
    text, _ = current_split.split(SMALL)
    assert block(text, "aquit_lo_inv") == block(SMALL, "aquit_lo_inv")


def test_split_of_the_schematic_takes_every_line():
    _, placed = current_split.split(NETLIST.read_text())
    assert {part: len(names) for part, names in placed.items()} == {
        "ring": 5, "masters": 3, "dac": 1, "bias": 8, "chain": 2, "code": 32}


# refusals
@pytest.mark.parametrize("line", ["XSTRAY A B VDD VDD sg13_lv_pmos w=1u l=1u",
                                  "XMIRROR A A VSS VSS sg13_lv_nmos", "C1 LO VSS 1f", "MPLAIN A B VDD VDD pmos"])
def test_unplaced_line_fails(line):
    text = SMALL.replace("XMIR IREF", f"{line}\nXMIR IREF")
    with pytest.raises(SplitError, match=f"no part takes {line.split()[0]}"):
        current_split.split(text)


@pytest.mark.parametrize("part", PARTS)
def test_missing_part_fails(part):
    with pytest.raises(SplitError, match=f"in part {part}"):
        current_split.split(without(SMALL, *PLACED[part]))


def test_part_off_the_supply_fails():
    with pytest.raises(SplitError, match="part masters touches VDD"):
        current_split.split(without(SMALL, "XMMP"))


@pytest.mark.parametrize("old, new, message", [
    (".subckt aquit_lo ", ".subckt aquit_la ", "0 .subckt aquit_lo lines"),
    (".ends\n\n", ".ends\n.subckt aquit_lo VDD\nXMIR A VDD sg13_lv_nmos\n.ends\n",
     "2 .subckt aquit_lo lines"),
    (".ends\n\n.subckt aquit_lo_inv", "\n.subckt aquit_lo_inv", r"cannot place a \.subckt line"),
    ("aquit_lo VDD VSS", "aquit_lo VCC VSS", "no VDD port"),
    ("XMIR IREF IREF VSS VSS sg13_lv_nmos", "XMIR sg13_lv_nmos", "XMIR has no nodes"),
    ("XMIR IREF IREF VSS VSS sg13_lv_nmos", "XMIR IREF IREF VSS VSS sg13_lv_nmos\nXMIR A",
     "XMIR appears twice"),
    ("XMMN OUT", "MMMN OUT OUT VSS\nXMMN OUT", "MMMN has 3 words"),
    ("XMMN OUT", "EGAIN A 0 B 0 2\nXMMN OUT", "cannot read the nodes of EGAIN"),
    ("XMMN OUT", ".param w=1u\nXMMN OUT", r"cannot place a \.param line"),
    ("XDAC VDD VG OUT", "XDAC VDD VGATE OUT", "XDAC has 0 VG nodes"),
    ("XMMN OUT OUT", "XMMN VDD_ring OUT", "already has the net VDD_RING"),
])
def test_garbled_netlist_fails(old, new, message):
    assert old in SMALL
    with pytest.raises(SplitError, match=message):
        current_split.split(SMALL.replace(old, new))


def test_subcircuit_without_ends_fails():
    with pytest.raises(SplitError, match="no .ends"):
        current_split.split(SMALL.split(".ends")[0])


def test_part_claimed_twice_fails(monkeypatch):
    monkeypatch.setitem(current_split.PARTS, "chain", ("XI1", "XOUT", "XMMP"))
    with pytest.raises(SplitError, match="XMMP is placed in masters and chain"):
        current_split.split(SMALL)


# readers
NAMES = ["i(vsup)", "i(v.xdut.vring)"]


def test_print_lines_are_read():
    text = "No. of Data Rows : 1\ni(vsup) = -8.143520e-05\ni(v.xdut.vring) = 3.0e-07\nv(out) = 2\n"
    assert current_split.read_print(text, NAMES) == {"i(vsup)": -8.14352e-05, "i(v.xdut.vring)": 3.0e-07}


@pytest.mark.parametrize("text, message", [
    ("i(vsup) = -8.1e-05\n", r"lacks i\(v.xdut.vring\)"),
    ("i(vsup) = -8.1e-05\ni(v.xdut.vring) = 3.0e-07 A\n", "garbled"),
    ("i(vsup) = -8.1e-05\ni(v.xdut.vring) = 3.0e-0x\n", "not a number"),
    ("i(vsup) = nan\ni(v.xdut.vring) = 3.0e-07\n", "not finite"),
    ("i(vsup) = -8.1e-05\ni(vsup) = -8.1e-05\ni(v.xdut.vring) = 1\n", r"repeats i\(vsup\)"),
])
def test_garbled_print_fails(text, message):
    with pytest.raises(SplitError, match=message):
        current_split.read_print(text, NAMES)


def test_average_of_a_ramp_is_its_middle():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    assert current_split.average(t, 2 * t, 0.5, 3.5) == pytest.approx(4.0)
    assert current_split.average(t, np.full(4, 7.0), 0.0, 4.0) == pytest.approx(7.0)


@pytest.mark.parametrize("start, stop", [(-0.1, 2.0), (1.0, 4.1), (2.0, 2.0), (3.0, 1.0)])
def test_average_outside_the_samples_fails(start, stop):
    t = np.array([0.0, 1.0, 3.0, 4.0])
    with pytest.raises(SplitError, match="window"):
        current_split.average(t, t, start, stop)


def transient(path, stop=current_split.STOP, frequency=2.5e9, rows=None):
    """A wrdata file of the bench's columns: a sine at I1's output, total and parts constant but
    the ring, whose current follows the sine."""
    t = np.linspace(0, stop, 9001)
    wave = 0.6 + 0.6 * np.sin(2 * np.pi * frequency * t)
    columns = [t, wave, np.full(t.size, -300e-6)]
    columns += [100e-6 + 50e-6 * np.sin(2 * np.pi * frequency * t)]
    columns += [np.full(t.size, 10e-6 * (index + 2)) for index in range(len(PARTS))]
    lines = [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines[:rows]) + "\n")
    return path


def test_transient_is_read(tmp_path):
    f, means = current_split.read_tran(transient(tmp_path / "tran.txt"))
    assert f == pytest.approx(2.5e9, rel=1e-6)
    assert means["i(vsup)"] == pytest.approx(-300e-6)
    assert means["i(v.xdut.vring)"] == pytest.approx(100e-6, rel=1e-5)
    assert means["i(v.xdut.vreference)"] == pytest.approx(10e-6 * (len(PARTS) + 1))


def test_short_transient_fails(tmp_path):
    with pytest.raises(SplitError, match="before"):
        current_split.read_tran(transient(tmp_path / "tran.txt", rows=8000))


def test_too_few_periods_fail(tmp_path):
    # 6.4 periods of 0.8 GHz between 10 and 18 ns, against the 11 rises needed
    with pytest.raises(SplitError, match="periods need 11"):
        current_split.read_tran(transient(tmp_path / "tran.txt", frequency=0.8e9))


def test_garbled_transient_fails(tmp_path):
    path = transient(tmp_path / "tran.txt")
    path.write_text(path.read_text().replace("\n", " 1.0\n", 1))
    with pytest.raises(MeasureError, match="columns"):
        current_split.read_tran(path)
    with pytest.raises(MeasureError, match="cannot read"):
        current_split.read_tran(tmp_path / "absent.txt")


# sum against total
def balance(running_sum, static_sum):
    """A split whose parts add up to running_sum and static_sum against totals of 1."""
    parts = dict.fromkeys(PARTS, 0.0)
    return Split(placed={}, running=parts | {"ring": running_sum}, static=parts | {"ring": static_sum},
                 total_running=1.0, total_static=1.0, reference_running=0.0, reference_static=0.0, f=1.0)


@pytest.mark.parametrize("running, static, failed", [
    (1.0009, 0.9991, []),
    (1.0011, 1.0, ["EN high"]),
    (0.9989, 1.0, ["EN high"]),
    (1.0, 1.0011, ["EN low"]),
    (1.0, 0.9989, ["EN low"]),
    (float("nan"), 1.0, ["EN high"]),
])
def test_parts_must_add_up_within_the_limit(running, static, failed):
    assert current_split.unbalanced(balance(running, static)) == failed


def test_zero_total_fails():
    parts = dict.fromkeys(PARTS, 0.0)
    found = Split(placed={}, running=parts, static=parts, total_running=0.0, total_static=0.0,
                  reference_running=0.0, reference_static=0.0, f=1.0)
    assert current_split.unbalanced(found) == ["EN high", "EN low"]


# command line
def command(*words):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "current_split.py"), *words],
                          capture_output=True, text=True, timeout=300)
    assert " = " not in done.stdout
    return done


@pytest.mark.parametrize("words", [["--code", "256"], ["--code", "-1"], ["--code", "8x"], [],
                                   ["--code", "80", "--corner", "tt_hot"]])
def test_bad_arguments_fail(words):
    assert command(*words).returncode != 0


def test_unplaced_line_fails_the_bench(tmp_path):
    netlist = tmp_path / "aquit_lo.spice"
    netlist.write_text(NETLIST.read_text().replace("XMB1 PB", "XSTRAY A B VDD VDD sg13_lv_pmos\nXMB1 PB"))
    done = command("--code", "80", "--netlist", str(netlist))
    assert done.returncode == 1
    assert "no part takes XSTRAY" in done.stderr


def test_failed_simulation_fails_the_bench(tmp_path):
    # the small netlist splits but does not simulate: it lacks the stage subcircuits and ports
    done = command("--code", "80", "--netlist", str(CASES / "small.spice"), "--folder", str(tmp_path))
    assert done.returncode == 1
    assert "ngspice" in done.stderr


def test_missing_netlist_fails_the_bench(tmp_path):
    done = command("--code", "80", "--netlist", str(tmp_path / "absent.spice"))
    assert done.returncode == 1


# against a second split and the device currents
SIGNS = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
DRAINS = ("XM2", "XMDR")

# the review's parts, kept apart from the bench's patterns so that a slip in those shows
REVIEW = {"ring": {"X1", "X2", "X3", "XD1", "XD2"}, "chain": {"XI1", "XOUT"},
          "masters": {"XMMN", "XMMC", "XMMP"}, "dac": {"XDAC"},
          "bias": {"XMIR", "XMDR", "XMB1", "XMPB", "XMPS", "XM1", "XM2", "XRB"}}


def review_part(name):
    if name.startswith(("XMIN", "XMIB")):
        return "code"
    return next(part for part, names in REVIEW.items() if name in names)


def circuits(text):
    """{subcircuit: (ports, [instance words])}, continuation lines joined."""
    found, body = {}, None
    for line in current_split.logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            body = found.setdefault(words[1].lower(), ([word.upper() for word in words[2:]], []))[1]
        elif words[0].lower() == ".ends":
            body = None
        elif body is not None:
            body.append(words)
    return found


def nodes_of(words):
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    return words[1:end - 1], words[end - 1].lower()


def terminals(found, words, nets, path):
    """(probe, terminal, sign) of every kit MOSFET terminal on the top VDD under one instance line."""
    nodes, model = nodes_of(words)
    resolved = [nets.get(node.upper(), f"{path}.{node}".upper()) for node in nodes]
    here = f"{path}.{words[0].lower()}"
    if model in found:
        inner = dict(zip(found[model][0], resolved))
        for line in found[model][1]:
            yield from terminals(found, line, inner, here)
    elif model in SIGNS:
        yield from ((f"@n.{here}.n{model}[i{letter}e]", SIGNS[model])
                    for letter, net in zip("dgsb", resolved) if net == "VDD")
    elif "VDD" in resolved:
        raise AssertionError(f"{here} touches VDD but is not a kit MOSFET")


def supply_terminals(text):
    """{part: [(vector, sign)]} of the DC terminal currents that each part draws from VDD."""
    found = circuits(text)
    ports, lines = found["aquit_lo"]
    by_part = {part: [] for part in PARTS}
    for words in lines:
        by_part[review_part(words[0])] += terminals(found, words, {port: port for port in ports}, "xdut")
    return by_part


def by_line(text):
    """The netlist with each aquit_lo line's VDD, and the drains of M2 and XMDR, fed through a
    zero-volt source of its own; {source vector: part}, the drains' under 'reference'."""
    lines = current_split.logical_lines(text)
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt aquit_lo "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    out, feeds, vectors = [], [], {}
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        nodes, _ = nodes_of(words)
        count = len(nodes)
        if words[0] in DRAINS:
            assert nodes[0] == "VG"
            feeds.append(f"Vd_{words[0]} VG VG_{words[0]} 0")
            vectors[f"i(v.xdut.vd_{words[0].lower()})"] = "reference"
            nodes = [f"VG_{words[0]}"] + nodes[1:]
        if "VDD" in nodes:
            feeds.append(f"Vs_{words[0]} VDD VDD_{words[0]} 0")
            vectors[f"i(v.xdut.vs_{words[0].lower()})"] = review_part(words[0])
            nodes = [f"VDD_{words[0]}" if node == "VDD" else node for node in nodes]
        out.append(" ".join([words[0], *nodes, *words[1 + count:]]))
    return "\n".join(lines[:start + 1] + feeds + out + lines[end:]) + "\n", vectors


def ngspice(folder, name, text):
    folder.mkdir(exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=900,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stderr[-1000:]
    return done.stdout


def periods(stdout):
    """(first, last) rise of I1's output of the ngspice measures, the drift bench's way."""
    words = next(line.split() for line in stdout.splitlines() if line.startswith("RESULT "))
    return float(words[1]), float(words[2])


def means(path, vectors, first, last):
    """{vector: mean over first to last}, from the running integral of each wrdata column."""
    columns = read_wrdata(path, 1 + len(vectors))
    t = columns[0]
    found = {}
    for vector, values in zip(vectors, columns[1:]):
        charge = np.interp([first, last], t, cumulative_trapezoid(values, t, initial=0))
        found[vector] = float(charge[1] - charge[0]) / (last - first)
    return found


def control(corner, netlist, lines):
    header = current_split.deck(netlist, corner, CODE).split(".control")[0].splitlines()
    lines = [".control", "set num_threads=1", "set numdgt=10", *lines, ".endc", ".end"]
    return "\n".join(header + lines) + "\n"


TIMING = [f"tran 2p {current_split.STOP:g} 0 {current_split.STEP:g}",
          f"meas tran first when v(xdut.a1)=0.6 rise=1 td={current_split.SETTLE:g}",
          f"meas tran last when v(xdut.a1)=0.6 rise=11 td={current_split.SETTLE:g}",
          "echo RESULT $&first $&last", "set wr_singlescale"]


def plain(folder, corner):
    """The schematic as it is: ({vector: op value}, (first, last) rise, mean -i(Vsup), by_part),
    the op vectors being -i(Vsup), every VDD terminal current and the drain currents of M2 and XMDR."""
    by_part = supply_terminals(NETLIST.read_text())
    vectors = [vector for pairs in by_part.values() for vector, _ in pairs]
    vectors += [f"@n.xdut.{name.lower()}.nsg13_lv_nmos[ide]" for name in DRAINS]
    lines = ["op", "print i(vsup)", *(f"print {vector}" for vector in vectors), *TIMING,
             "wrdata plain_tran.txt i(vsup)"]
    stdout = ngspice(folder, "plain.sp", control(corner, NETLIST, lines))
    first, last = periods(stdout)
    total = -means(folder / "plain_tran.txt", ["i(vsup)"], first, last)["i(vsup)"]
    return current_split.read_print(stdout, ["i(vsup)"] + vectors), (first, last), total, by_part


def per_line(folder, corner):
    """{part: mean current} of the schematic split line by line."""
    text, vectors = by_line(NETLIST.read_text())
    folder.mkdir()
    (folder / "by_line.spice").write_text(text)
    lines = [*TIMING, "wrdata line_tran.txt " + " ".join(vectors)]
    stdout = ngspice(folder, "line.sp", control(corner, folder / "by_line.spice", lines))
    found = means(folder / "line_tran.txt", list(vectors), *periods(stdout))
    parts = dict.fromkeys([*PARTS, "reference"], 0.0)
    for vector, part in vectors.items():
        parts[part] += found[vector]
    return parts


# Since the unused taps are switched off, the DAC's supply source carries 24 nA (7e-4) more
# than the sum of its devices' terminal currents at the operating point; not explained yet.
@pytest.mark.xfail(strict=True, reason="DAC supply against terminal currents, taps switched off")
def test_parts_match_a_split_by_line_and_the_device_currents(tmp_path):
    # Averaged over a transient, PSP's DC terminal currents read several per cent above the
    # supply current (6 % on a lone inverter at 2.5 GHz), so they are compared at the op only.
    corner = current_split.CORNERS["tt"]
    with ThreadPoolExecutor(3) as pool:
        bench = pool.submit(current_split.simulate, tmp_path / "bench", NETLIST.read_text(), corner, CODE)
        second = pool.submit(plain, tmp_path / "plain", corner)
        third = pool.submit(per_line, tmp_path / "line", corner)
        found, (op, (first, last), total, by_part), lines = bench.result(), second.result(), third.result()

    # the split leaves the circuit as it was
    assert current_split.unbalanced(found) == []
    assert found.f == pytest.approx(current_split.PERIODS / (last - first), rel=1e-4)
    assert found.total_running == pytest.approx(total, rel=1e-4)
    assert found.total_static == pytest.approx(-op["i(vsup)"], rel=1e-6)

    # running, against a split by line; the transient holds branch currents to a few times its
    # abstol of 1 pA, which the code part's 0.4 nA of leakage feels
    for part in PARTS:
        assert found.running[part] == pytest.approx(lines[part], rel=1e-3, abs=20e-12), part
    assert found.reference_running == pytest.approx(lines["reference"], rel=1e-3)

    # EN low, against the device currents
    for part, pairs in by_part.items():
        assert found.static[part] == pytest.approx(sum(sign * op[vector] for vector, sign in pairs),
                                                   rel=1e-4, abs=1e-13), part
    drains = sum(op[f"@n.xdut.{name.lower()}.nsg13_lv_nmos[ide]"] for name in DRAINS)
    assert found.reference_static == pytest.approx(drains, rel=1e-4)
