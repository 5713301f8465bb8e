"""The ring core resized: layout and schematic copies of aquit_lo, DRC, LVS, Magic's extraction
and the range points of benches/ring_core.py for each candidate."""

import argparse
import inspect
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import ring_core  # noqa: E402
from aquit import lo  # noqa: E402
from aquit.ring import ring_core as ring_core_cell  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

# (source, switch) scale of every stage's stacks; I1, the loads, the splitter and the EN pull-up
# keep their size
CANDIDATES = {
    "sources_1.5": (1.5, 1.0),
    "sources_2": (2.0, 1.0),
    "all_1.5": (1.5, 1.5),
    "all_2": (2.0, 2.0),
    "sources_2_switches_1.5": (2.0, 1.5),
    "all_1.2": (1.2, 1.2),
    "all_1.25": (1.25, 1.25),
    "switches_1.5": (1.0, 1.5),
    "switches_2": (1.0, 2.0),
    "switches_1.25": (1.0, 1.25),
    "core": (1.0, 1.0),
    "all_1.1": (1.1, 1.1),
    "sources_1.1_switches_1.25": (1.1, 1.25),
    "drawn": (1.0, 1.0),
    "drawn_0.955": (1.05 / 1.1, 1.05 / 1.1),
}
# scales apply to the sizes drawn now; rounds before 2026-12-23 scaled (2.0, 0.5) and (4.0, 1.0)
BASE_N = inspect.signature(ring_core_cell).parameters["wn"].default
BASE_P = inspect.signature(ring_core_cell).parameters["wp"].default
STAGES = ("aquit_lo_stage", "aquit_lo_stage_en")

CONFIG = """include = "{root}/signoff/lo.limits.toml"

[library]
cells = ["aquit_lo"]
layout = "{folder}/{{cell}}.gds"
schematic = "{folder}/{{cell}}.spice"
"""


def scaled_netlist(text, source, switch):
    """The block's schematic netlist with the stages' starving sources and switches widened."""
    lines, inside = [], False
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"]:
            inside = fields[1] in STAGES
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and len(fields) > 5 and fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            gate = fields[2]
            scale = {"VBN": source, "VBP": source, "IN": switch}.get(gate)
            if gate == "EN" and fields[5] == "sg13_lv_nmos":
                scale = switch
            if scale and len(set(fields[1:5])) > 1:
                width = float(re.search(r"\bw=([0-9.]+)u", line).group(1))
                line = re.sub(r"\bw=[0-9.]+u", f"w={round(width * scale, 3):g}u", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(command, log):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    return done


def candidate(name, source, switch, base):
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    ring = {"wn": (BASE_N[0] * source, BASE_N[1] * switch),
            "wp": (BASE_P[0] * source, BASE_P[1] * switch)}
    lo.lo(ring=ring).write(folder / "aquit_lo.gds")
    netlist = (ROOT / "build" / "netlist" / "aquit_lo.spice").read_text()
    (folder / "aquit_lo.spice").write_text(scaled_netlist(netlist, source, switch))
    config = folder / "ring.toml"
    config.write_text(CONFIG.format(root=ROOT, folder=folder.resolve()))

    checks = run(["signoff", "run", str(config), "--only", "drc,lvs", "--out", str(folder / "signoff")],
                 folder / "checks.log")
    verdicts = [line for line in checks.stdout.splitlines() if line.startswith(("PASS", "FAIL"))]
    extract = run(["signoff", "extract", str(config), "aquit_lo", "--to", str(folder / "extracted")],
                  folder / "extract.log")
    extracted = folder / "extracted" / "aquit_lo.spice"
    if extract.returncode or not extracted.exists():
        return ring, verdicts, f"extraction failed, see {folder / 'extract.log'}"
    merged = folder / "aquit_lo.merged.spice"
    run([sys.executable, "-m", "aquit.merge", str(extracted), str(merged)], folder / "merge.log")
    return ring, verdicts, merged


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", default=list(CANDIDATES))
    parser.add_argument("--folder", default="build/ring_scale")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    base = pathlib.Path(args.folder)
    for name in args.names:
        source, switch = CANDIDATES[name]
        ring, verdicts, merged = candidate(name, source, switch, base)
        print(f"## {name}: NMOS {ring['wn']}, PMOS {ring['wp']} um (source, switch)")
        print(*verdicts, sep="\n")
        if isinstance(merged, str):
            print(merged)
            continue
        subprocess.run([sys.executable, str(ROOT / "benches" / "ring_core.py"), str(merged),
                        "--folder", str(base / name / "sim"), "--jobs", str(args.jobs)], cwd=ROOT)
        print(flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
