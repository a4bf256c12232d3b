"""Mismatch runs outside CI, on fixed-seed samples at one corner, one process and one run folder a
sample, one thread an ngspice run, on the extracted bit cell (make layout):

- make mismatch100 (R7): the ramp bench, trim included, on the transistors;
- make modelyield200: the yield estimate through the model. Each sample runs the bench model at
  the corner: the block benches on that sample's transistors (the same mismatch draw in every
  block) fill the model, the production trim runs on the model at 1.2 V, 27 C, and the model's
  two-way ramp at the corner gives model_no_missing.

    python3 -m rastergray.mc [--bench ramp|model] [--corner ss_cold] [--samples 100] [--first 1] [--jobs 8]

Prints one line a sample and the yield (samples with no missing code, and how many runs failed),
and writes the same as build/mc/<bench>_<corner>/summary.md. A run that fails is counted as
failed, never as a pass. For the model, the summary adds the per-copy probability of a missing
code (R28): each code's width (T_k+1 - T_k of the up sweep, codes 1 to 62) has a mean and a sigma
over the samples whose run completed, P_k = Phi(-mean / sigma) is the chance that a copy's code k
is missing, and the per-copy probability is the sum of P_k. A jumped-over code has width zero in
its sample (rastergray.linearity.transitions), so the widths are not quite Gaussian near zero.
"""
import argparse
import json
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from .deck import ALL_CORNERS, EXTRACTED, write_run
from .linearity import LSB, NCODES

FIG = re.compile(r"^(\w+) = (-?[0-9.]+)$", re.M)


# each bench's figures: the yield's figure, then the columns of the summary
FIGURES = {
    "ramp": ("no_missing", ["no_missing", "codes_in_order", "dnl_max_lsb", "stepped_points", "trim_word"]),
    "model": ("model_no_missing", ["model_no_missing", "model_dnl_max_lsb", "inl_max_lsb", "model_trim_word"]),
}


TRANSITIONS = "model_transitions.json"     # written by the model bench into its run folder


def miss_probability(runs):
    """runs: one dict k -> transition (A) a sample (the up sweep). Returns (sum of P_k, rows) with
    one row (k, mean width, sigma, P_k) a code k = 1 .. NCODES - 2, widths in LSB; a sample lacking
    a transition fails (it cannot be read as a width)."""
    widths = {k: [] for k in range(1, NCODES - 1)}
    for t in runs:
        for k in widths:
            if k not in t or k + 1 not in t:
                raise ValueError(f"a sample lacks transition {k if k not in t else k + 1}")
            widths[k].append((t[k + 1] - t[k]) / LSB)
    if len(runs) < 2:
        raise ValueError("fewer than two samples: no sigma")
    rows = []
    for k, w in widths.items():
        mean, sigma = statistics.fmean(w), statistics.stdev(w)
        p = statistics.NormalDist(mean, sigma).cdf(0.0) if sigma > 0 else float(mean <= 0)
        rows.append((k, mean, sigma, p))
    return sum(r[3] for r in rows), rows


def one(folder, corner, seed, timeout, bench="ramp"):
    stale = os.path.join(folder, TRANSITIONS)
    if os.path.exists(stale):
        os.remove(stale)
    env = dict(os.environ)
    env.update(write_run(folder, corner, seed, extracted=EXTRACTED))
    env["SIGNOFF_SEED"] = str(seed)
    try:
        p = subprocess.run([sys.executable, "-m", "rastergray", bench], env=env, capture_output=True,
                           text=True, timeout=timeout)
        out, rc = p.stdout + p.stderr, p.returncode
    except subprocess.TimeoutExpired:
        out, rc = "time-out", -1
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(out)
    figs = {k: float(v) for k, v in FIG.findall(out)}
    return seed, rc, figs


def main(argv=None):
    ap = argparse.ArgumentParser(description="fixed-seed mismatch run of a bench")
    ap.add_argument("--bench", default="ramp", choices=sorted(FIGURES))
    ap.add_argument("--corner", default="ss_cold", choices=sorted(ALL_CORNERS))
    ap.add_argument("--samples", type=int, default=100)
    ap.add_argument("--first", type=int, default=1)
    ap.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2)))
    ap.add_argument("--timeout", type=int, default=1500,
                    help="seconds a sample (the ramp bench's 25 minutes in signoff)")
    ap.add_argument("--out", default=os.path.join("build", "mc"))
    a = ap.parse_args(argv)
    base = os.path.abspath(os.path.join(a.out, f"{a.bench}_{a.corner}"))
    key, cols = FIGURES[a.bench]
    seeds = range(a.first, a.first + a.samples)
    with ThreadPoolExecutor(a.jobs) as ex:
        results = list(ex.map(lambda s: one(os.path.join(base, f"seed{s}"), a.corner, s, a.timeout,
                                              a.bench), seeds))
    lines = [f"# Mismatch run of the bench {a.bench}: {a.corner}, seeds {seeds[0]}..{seeds[-1]}", "",
             "| seed | exit | " + " | ".join(cols) + " |", "|---" * (len(cols) + 2) + "|"]
    good = missing = failed = 0
    for seed, rc, f in results:
        ok = rc == 0 and f.get(key) == 1
        good += ok
        missing += f.get(key) == 0
        failed += rc != 0
        lines.append(f"| {seed} | {rc} | " + " | ".join(str(f.get(c, "-")) for c in cols) + " |")
    lines += ["", f"samples with no missing code: {good} of {len(results)}; with a missing code "
              f"({key} = 0): {missing}; runs that failed: {failed}"]
    if a.bench == "model":
        runs, partial = [], 0
        for seed, rc, f in results:
            path = os.path.join(base, f"seed{seed}", TRANSITIONS)
            if rc == 0 and os.path.exists(path):
                with open(path) as g:
                    t = {int(k): v for k, v in json.load(g)["up"].items()}
                if all(k in t for k in range(1, NCODES)):
                    runs.append(t)
                else:
                    partial += 1
        total, rows = miss_probability(runs)
        worst = sorted(rows, key=lambda r: -r[3])[:8]
        lines += ["", f"per-copy probability of a missing code (the sum over codes 1 to 62 of "
                  f"Phi(-mean / sigma) of each code's width, over the {len(runs)} samples whose run "
                  f"completed with all 63 transitions; {partial} completed runs lacked one and are "
                  f"left out, and the failed runs above too): {total:.4f}", "",
                  "| code | mean width (LSB) | sigma (LSB) | P(width <= 0) |", "|---|---|---|---|"]
        lines += [f"| {k} | {m:.3f} | {sd:.3f} | {p:.4f} |" for k, m, sd, p in worst]
    text = "\n".join(lines) + "\n"
    os.makedirs(base, exist_ok=True)
    with open(os.path.join(base, "summary.md"), "w") as f:
        f.write(text)
    print(text)
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
