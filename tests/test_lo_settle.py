"""The tune bench's settling time against a long run on the extracted block (design review DR-3)."""

import os
import pathlib
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from aquit.lo_deck import EXTRACTED, deck, period_measures, simulate

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist"
# ten periods from LONG_FROM at 0.5 GHz, since the extracted ring runs below 1 GHz at code 0;
# 20 ps is finer than the step that the tune bench takes there
LONG_FROM = 28e-9
STOP = LONG_FROM + 11.25 / 0.5e9
STEP = "20p"


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "lo.limits.toml").read_text())
    return {c["name"]: (c["process"], c["temp"], c["params"]["iref"], c.get("res", "typ"))
            for c in limits["corner"]}


def bench_settle():
    text = (NETLIST / "tb_tune_short.spice").read_text()
    match = re.search(r"^let settle = (\d+(?:\.\d+)?)n$", text, re.M)
    assert match, "tb_tune_short.spice sets no settling time"
    return float(match.group(1)) * 1e-9


def run(folder, corner, process, temp, iref, res, code, settle):
    measures = period_measures("short", settle) + period_measures("long", LONG_FROM)
    measures.append("echo RESULT $&short $&long")
    folder = folder / f"{corner}_{code}"
    folder.mkdir()
    short, long = simulate(folder, f"{corner}_{code}.sp",
                           deck(process, temp, iref, code, STOP, measures, res, EXTRACTED, STEP))
    return corner, code, short, long


# listed miss: on the extracted block the 6 ns start reads f at code 0 0.57 to 0.66 LSB high
# at every corner, and at code 255 up to 0.24 LSB (fs) (design review DR-3)
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="6 ns of settling reads code 0 about 0.6 LSB high on the extracted block")
def test_short_run_matches_long_run(tmp_path):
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
