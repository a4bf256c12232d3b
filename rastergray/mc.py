"""A mismatch run of the whole converter outside CI (make mismatch100, R7): the ramp bench, trim
included, on the extracted bit cell (make layout), on fixed-seed samples at one corner, one process and one run folder a sample, one thread
an ngspice run.

    python3 -m rastergray.mc [--corner ss_cold] [--samples 100] [--first 1] [--jobs 8]

Prints one line a sample and the yield (samples with no missing code, and how many runs failed),
and writes the same as build/mc/<corner>/summary.md. A run that fails is counted as failed, never
as a pass.
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from .deck import ALL_CORNERS, EXTRACTED, write_run

FIG = re.compile(r"^(\w+) = (-?[0-9.]+)$", re.M)


def one(folder, corner, seed, timeout):
    env = dict(os.environ)
    env.update(write_run(folder, corner, seed, extracted=EXTRACTED))
    env["SIGNOFF_SEED"] = str(seed)
    try:
        p = subprocess.run([sys.executable, "-m", "rastergray", "ramp"], env=env, capture_output=True,
                           text=True, timeout=timeout)
        out, rc = p.stdout + p.stderr, p.returncode
    except subprocess.TimeoutExpired:
        out, rc = "time-out", -1
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(out)
    figs = {k: float(v) for k, v in FIG.findall(out)}
    return seed, rc, figs


def main(argv=None):
    ap = argparse.ArgumentParser(description="fixed-seed mismatch run of the ramp bench")
    ap.add_argument("--corner", default="ss_cold", choices=sorted(ALL_CORNERS))
    ap.add_argument("--samples", type=int, default=100)
    ap.add_argument("--first", type=int, default=1)
    ap.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2)))
    ap.add_argument("--timeout", type=int, default=900, help="seconds a sample")
    ap.add_argument("--out", default=os.path.join("build", "mc"))
    a = ap.parse_args(argv)
    base = os.path.abspath(os.path.join(a.out, a.corner))
    seeds = range(a.first, a.first + a.samples)
    with ThreadPoolExecutor(a.jobs) as ex:
        results = list(ex.map(lambda s: one(os.path.join(base, f"seed{s}"), a.corner, s, a.timeout),
                              seeds))
    lines = [f"# Mismatch run of the ramp bench: {a.corner}, seeds {seeds[0]}..{seeds[-1]}", "",
             "| seed | exit | no_missing | codes_in_order | dnl_max_lsb | stepped_points | trim_word |",
             "|---|---|---|---|---|---|---|"]
    good = failed = 0
    for seed, rc, f in results:
        ok = rc == 0 and f.get("no_missing") == 1
        good += ok
        failed += rc != 0
        lines.append(f"| {seed} | {rc} | {f.get('no_missing', '-')} | {f.get('codes_in_order', '-')} | "
                     f"{f.get('dnl_max_lsb', '-')} | {f.get('stepped_points', '-')} | "
                     f"{f.get('trim_word', '-')} |")
    lines += ["", f"samples with no missing code: {good} of {len(results)}; runs that failed: {failed}"]
    text = "\n".join(lines) + "\n"
    os.makedirs(base, exist_ok=True)
    with open(os.path.join(base, "summary.md"), "w") as f:
        f.write(text)
    print(text)
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
