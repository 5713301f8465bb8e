import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("cell, options", [
    ("aquit_mirror_array", []),
    ("aquit_lo_dac", ["--base", "176", "--references", "62", "--name", "aquit_lo_dac"]),
])
def test_mirror_schematic_is_what_its_generator_writes(tmp_path, cell, options):
    subprocess.run([sys.executable, str(ROOT / "xschem" / "gen_mirror_array.py"), "--out",
                    str(tmp_path)] + options, check=True)
    for name in (f"{cell}.sch", f"{cell}.sym"):
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name


def test_mirror_generator_refuses_an_odd_base(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "xschem" / "gen_mirror_array.py"),
                             "--out", str(tmp_path), "--base", "3"], capture_output=True)
    assert result.returncode != 0
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("count", ["3", "0"])
def test_mirror_generator_refuses_odd_or_no_references(tmp_path, count):
    result = subprocess.run([sys.executable, str(ROOT / "xschem" / "gen_mirror_array.py"),
                             "--out", str(tmp_path), "--references", count], capture_output=True)
    assert result.returncode != 0
    assert not list(tmp_path.iterdir())


def test_netlist_without_pwd_in_the_environment(tmp_path):
    # make and a plain exec leave PWD unset, and the kit's xschemrc reads it
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    env = {key: value for key, value in os.environ.items() if key != "PWD"}
    env["HOME"] = str(home)
    out = tmp_path / "netlist"
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc",
                           "--tcl", "set undo_type memory; set top_is_subckt 1", "-o", str(out),
                           "-N", "aquit_lo.spice", "xschem/aquit_lo.sch"],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = (out / "aquit_lo.spice").read_text()
    assert re.search(r"^\.subckt aquit_lo ", netlist, re.MULTILINE)
    assert "aquit_lo_stage_en" in netlist
