"""Run a block bench (a signoff-style deck: no models, supply from {vdd}) at one corner outside
signoff, for make targets and design work:

    python3 -m rastergray.blockrun benches/blocks/mirror_tau.sp [--corner ss_cold] [--seed N]

The corner header of rastergray.deck is prepended, the leaf blocks are included, and ngspice runs
single-threaded in build/blocks/<deck>_<corner>/. Lines 'name = number' are the figures; the run
fails when ngspice fails.
"""
import argparse
import os
import subprocess
import sys

from .adc import OSDI, OSDI_DIR
from .deck import ALL_CORNERS, LEAF_BLOCKS, write_run


def main(argv=None):
    ap = argparse.ArgumentParser(description="run a block bench at one corner")
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt", choices=sorted(ALL_CORNERS))
    ap.add_argument("--seed", type=int, default=None)
    ap.add_argument("--out", default=os.path.join("build", "blocks"))
    ap.add_argument("--cells", default=",".join(LEAF_BLOCKS),
                    help="leaf blocks the deck instantiates, comma-separated ('' for none)")
    a = ap.parse_args(argv)
    name = os.path.splitext(os.path.basename(a.deck))[0]
    folder = os.path.abspath(os.path.join(a.out, f"{name}_{a.corner}"
                                          + (f"_{a.seed}" if a.seed is not None else "")))
    env = write_run(folder, a.corner, a.seed, [c for c in a.cells.split(",") if c])
    with open(a.deck) as f:
        body = f.read().split("\n", 1)
    text = (body[0] + "\n" + f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
            + body[1])
    run = os.path.join(folder, "run.sp")
    with open(run, "w") as f:
        f.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ngbehavior=hsa\n"
                + "".join(f"osdi {os.path.join(OSDI_DIR, o)}\n" for o in OSDI))
    p = subprocess.run(["ngspice", "-b", run], cwd=folder, capture_output=True, text=True, timeout=1800)
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    bad = [ln for ln in (p.stdout + p.stderr).splitlines()
           if ln.lower().startswith("error") or "aborted" in ln.lower()]
    for ln in p.stdout.splitlines():
        if " = " in ln and not ln.startswith(("*", "Circuit")):
            print(ln)
    if p.returncode != 0 or bad:
        print(f"ngspice failed on {run}:", *bad[:5], sep="\n", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
