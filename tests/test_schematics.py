import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_mirror_schematic_is_what_its_generator_writes(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "xschem" / "gen_mirror_array.py"), "--out",
                    str(tmp_path)], check=True)
    for name in ("aquit_mirror_array.sch", "aquit_mirror_array.sym"):
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name
