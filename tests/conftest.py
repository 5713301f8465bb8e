import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def write_wrdata(path, *columns, form="{: .8e}"):
    rows = (" ".join(form.format(value) for value in row) for row in zip(*columns))
    path.write_text("".join(f"{row} \n" for row in rows))
    return path


def run(script, folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env=os.environ | {"SIGNOFF_DIR": str(folder)})
    found = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return done, found
