"""Each block's shortest bench at the crossings that the specification's ranges allow (make
crossings): fast and hot at 1.08 V, slow and cold at 1.32 V, and passives against transistors (slow
with best-case res and cap, fast with worst-case); the four signoff corners too, for comparison.

    python3 -m rastergray.crossings [--jobs 8]

Runs each bench through rastergray.blockrun in its own folder (build/crossings/), one thread an
ngspice run, and writes build/crossings/summary.md: every figure that each bench printed, a column
a corner. A bench that fails is written as failed.
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from .deck import ALL_CORNERS, CORNERS, CROSSINGS

# block: (bench deck, leaf blocks it instantiates)
BENCHES = {
    "rg_bitcell": ("benches/cell.sp", "rg_bitcell,rg_selbias,rg_term"),
    "rg_refmirror loops": ("benches/loops.sp", None),
    "rg_refmirror, rg_trimdac": ("benches/blocks/refdac_dc.sp", "rg_refmirror,rg_trimdac"),
    "rg_conveyor": ("benches/blocks/conveyor_dc.sp", "rg_conveyor,rg_term"),
}
FIG = re.compile(r"^(\w+) = (\S+)$", re.M)


def run(block, corner, out):
    deck, cells = BENCHES[block]
    cmd = [sys.executable, "-m", "rastergray.blockrun", deck, "--corner", corner, "--out", out]
    if cells is not None:
        cmd += ["--cells", cells]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=1800)
    return block, corner, p.returncode, dict(FIG.findall(p.stdout))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2)))
    ap.add_argument("--out", default=os.path.join("build", "crossings"))
    a = ap.parse_args(argv)
    corners = list(CORNERS) + list(CROSSINGS)
    jobs = [(b, c) for b in BENCHES for c in corners]
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(lambda j: run(j[0], j[1], os.path.join(a.out, j[0].split()[0].strip(","))), jobs))
    lines = ["# Block benches at the corners and the crossings", "",
             "corners: " + "; ".join(f"{c} = {ALL_CORNERS[c]}" for c in corners), ""]
    failed = 0
    for block in BENCHES:
        rows = [r for r in res if r[0] == block]
        names = sorted({k for r in rows for k in r[3]})
        lines += [f"## {block} ({BENCHES[block][0]})", "",
                  "| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
        lines.append("| exit | " + " | ".join(str(r[2]) for r in rows) + " |")
        failed += sum(r[2] != 0 for r in rows)
        for n in names:
            lines.append(f"| {n} | " + " | ".join(r[3].get(n, "-") for r in rows) + " |")
        lines.append("")
    text = "\n".join(lines) + "\n"
    os.makedirs(a.out, exist_ok=True)
    with open(os.path.join(a.out, "summary.md"), "w") as f:
        f.write(text)
    print(text)
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
