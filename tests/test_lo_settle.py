"""The tune bench's settling time against a long run (design review DR-3)."""

import os
import pathlib
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LONG_FROM = 28e-9
STOP = 40e-9


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "lo.limits.toml").read_text())
    return {c["name"]: (c["process"], c["temp"], c["params"]["iref"]) for c in limits["corner"]}


def bench_settle():
    deck = (NETLIST / "tb_tune_short.spice").read_text()
    match = re.search(r"^let settle = (\d+(?:\.\d+)?)n$", deck, re.M)
    assert match, "tb_tune_short.spice sets no settling time"
    return float(match.group(1)) * 1e-9


def run(folder, corner, process, temp, iref, code, settle):
    lines = [
        f"* settle {corner} code {code}",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        f".include {NETLIST / 'aquit_lo.spice'}",
        "Vsup VDD 0 1.2",
        f"Iref VDD IREF {iref}",
        "Ven EN 0 pwl(0 0 20p 1.2)",
        "Clo LO 0 30f",
        "Clob LOB 0 30f",
    ]
    lines += [f"Vcode{bit} CODE{bit} 0 {1.2 if code >> bit & 1 else 0}" for bit in range(8)]
    lines += [
        "xdut VDD 0 IREF EN " + " ".join(f"CODE{bit}" for bit in range(8)) + " LO LOB aquit_lo",
        ".control",
        "set num_threads=1",
        f"tran 2p {STOP} 0 10p",
        f"meas tran s1 when v(xdut.a1)=0.6 rise=1 td={settle}",
        f"meas tran s2 when v(xdut.a1)=0.6 rise=11 td={settle}",
        f"meas tran l1 when v(xdut.a1)=0.6 rise=1 td={LONG_FROM}",
        f"meas tran l2 when v(xdut.a1)=0.6 rise=11 td={LONG_FROM}",
        "let short = 10 / (s2 - s1)",
        "let long = 10 / (l2 - l1)",
        "echo RESULT $&short $&long",
        ".endc",
        ".end",
    ]
    name = f"{corner}_{code}.sp"
    (folder / name).write_text("\n".join(lines) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    out = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True,
                         text=True, timeout=600).stdout
    match = re.search(r"^RESULT (\S+) (\S+)$", out, re.M)
    assert match, f"{corner} code {code}: ngspice gave no frequency\n{out[-2000:]}"
    return corner, code, float(match.group(1)), float(match.group(2))


def test_short_run_matches_long_run(tmp_path):
    assert (NETLIST / "aquit_lo.spice").exists(), "run make layout first"
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    settle = bench_settle()
    jobs = [(tmp_path, name, *corner, code, settle) for name, corner in corners().items()
            for code in (0, 255)]
    with ThreadPoolExecutor(os.cpu_count() or 2) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    found = {(corner, code): (short, long) for corner, code, short, long in results}
    for corner in corners():
        lsb = (found[corner, 255][1] - found[corner, 0][1]) / 255
        assert lsb > 0, corner
        for code in (0, 255):
            short, long = found[corner, code]
            assert abs(short - long) <= 0.2 * lsb, \
                f"{corner} code {code}: {short / 1e9:.4f} against {long / 1e9:.4f} GHz"


def test_bench_settle_is_read():
    assert bench_settle() >= 5e-9
