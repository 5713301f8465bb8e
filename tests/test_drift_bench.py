"""The drift bench's transients against a second deck, and its refusals."""

import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from aquit.lo_deck import NETLIST, deck, period_measures, simulate

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import drift  # noqa: E402
import drift_study  # noqa: E402

MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
CODE = 80


def header(folder, temp, seed=None):
    """A header in signoff's form, typical corner, at its own temperature."""
    return drift_study.header(folder, "tt", "typ", temp, 10e-6, 1.2, seed or 0)


def folder_for(tmp_path, name):
    folder = tmp_path / name
    folder.mkdir()
    (folder / ".spiceinit").write_text((MODELS.parents[0] / ".spiceinit").read_text())
    return folder


def bench_f(folder, temp, seed=None, header_temp=-20):
    return drift.simulate(folder, header(folder, header_temp, seed), NETLIST, temp, CODE, 1.2, 10e-6)


def test_bench_temperature_overrides_the_header(tmp_path):
    # the header says -20 C; the bench's 85 C must match a deck written for 85 C alone
    second = period_measures("f", "10n") + ["echo RESULT $&f"]
    with ThreadPoolExecutor(2) as pool:
        ours = pool.submit(bench_f, folder_for(tmp_path, "bench"), 85)
        other = pool.submit(simulate, folder_for(tmp_path, "deck"), "hot.sp",
                            deck("tt", 85, 10e-6, CODE, "18n", second))
        ours, (other,) = ours.result(), other.result()
    assert ours == pytest.approx(other, rel=2e-4)


def test_one_seed_draws_one_part(tmp_path):
    # the trim and the held code run in separate ngspice processes, so a seed must give the same part
    with ThreadPoolExecutor(3) as pool:
        runs = [pool.submit(bench_f, folder_for(tmp_path, name), 27, seed)
                for name, seed in (("first", 3), ("again", 3), ("other", 4))]
        first, again, other = (run.result() for run in runs)
    assert first == again
    assert abs(other - first) > 1e5


def test_broken_netlist_fails(tmp_path):
    folder = folder_for(tmp_path, "broken")
    broken = folder / "broken.spice"
    broken.write_text(".subckt aquit_lo VDD VSS\n.ends\n")
    with pytest.raises(drift.BenchError):
        drift.simulate(folder, header(folder, 27), broken, 27, CODE, 1.2, 10e-6)


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                     "SIGNOFF_IREF"])
def test_missing_environment_fails(tmp_path, missing):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env |= {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(NETLIST), "SIGNOFF_VDD": "1.2", "SIGNOFF_IREF": "1e-5"}
    del env[missing]
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "drift.py")], capture_output=True,
                          text=True, env=env, timeout=60)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert missing in done.stderr


def test_garbled_supply_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "h.spice"),
               SIGNOFF_NETLIST=str(NETLIST), SIGNOFF_VDD="1.2 V", SIGNOFF_IREF="1e-5")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "drift.py")], capture_output=True,
                          text=True, env=env, timeout=60)
    assert done.returncode != 0
    assert " = " not in done.stdout
