"""The table of bench times in doc/bench-times.md, from the run folders of a whole signoff run
(build/signoff/<configuration>/), written to standard output:

    python3 -m rastergray.benchtimes [build/signoff/rastergray] [--cores 8]

Each run folder's time is its last file time less its first. For the command benches that sweep
(ramp, fullscale, model, the trim inside every command bench) it also reads the line that
rastergray.benches prints at the end of the static sweeps:

    static sweeps: 4669 DC points, 4 windows, 232 stairs, 102.5 s in windows

and lists each run's windows, stairs and time in windows. A run folder whose command log lacks that
line is shown with '-' there. Every run is one thread, so on c cores the runs take between the
thread time / c and that plus the longest run (a greedy schedule never takes longer); build, tests
and layout come on top.
"""
import argparse
import os
import re
import sys

SWEEPS = re.compile(r"^static sweeps: (\d+) DC points, (\d+) windows, (\d+) stairs, ([0-9.]+) s in windows",
                    re.M)
LOGS = ("command.log", "run.log")


def runs(root):
    """(bench, run name, seconds, sweeps or None) for every run folder under root/spec and
    root/faults: a folder holding a command or deck log and no such folder below it (a fault's
    own folder holds its log and, below, the run of the row that it reruns; only that run counts)."""
    out = []
    for top in ("spec", "faults"):
        base = os.path.join(root, top)
        if not os.path.isdir(base):
            continue
        found = [(d, fs) for d, _, fs in os.walk(base) if any(f in fs for f in LOGS)]
        leaves = [(d, fs) for d, fs in found
                  if not any(o != d and o.startswith(d + os.sep) for o, _ in found)]
        for dirpath, filenames in leaves:
            logs = [f for f in LOGS if f in filenames]
            times = [os.path.getmtime(os.path.join(dirpath, f)) for f in filenames]
            rel = os.path.relpath(dirpath, base).split(os.sep)
            bench = rel[0] if top == "spec" else "fault " + rel[0]
            with open(os.path.join(dirpath, logs[0]), errors="replace") as f:
                m = SWEEPS.findall(f.read())
            sweeps = None
            if m:
                p, w, s, t = m[-1]
                sweeps = (int(p), int(w), int(s), float(t))
            out.append((bench, "/".join(rel[1:]) or "-", max(times) - min(times), sweeps))
    return out


def table(rows, cores):
    if not rows:
        raise SystemExit("no run folders found")
    lines = ["| bench | run | s | DC points | windows | stairs | s in windows |",
             "|---|---|---|---|---|---|---|"]
    for bench, name, sec, sw in sorted(rows):
        cols = ["-"] * 4 if sw is None else [str(sw[0]), str(sw[1]), str(sw[2]), f"{sw[3]:.1f}"]
        lines.append(f"| {bench} | {name} | {sec:.0f} | " + " | ".join(cols) + " |")
    total = sum(r[2] for r in rows)
    longest = max(r[2] for r in rows)
    lines += ["", f"{len(rows)} runs, {total / 60:.1f} thread-minutes; the longest run {longest:.0f} s."]
    for c in sorted({cores, 2}, reverse=True):
        lines.append(f"On {c} cores the runs take {total / c / 60:.1f} to {(total / c + longest) / 60:.1f} "
                     f"minutes (thread time / {c}, plus the longest run at most).")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="bench times of a whole signoff run")
    ap.add_argument("root", nargs="?", default=os.path.join("build", "signoff", "rastergray"))
    ap.add_argument("--cores", type=int, default=8)
    a = ap.parse_args(argv)
    sys.stdout.write(table(runs(a.root), a.cores))
    return 0


if __name__ == "__main__":
    sys.exit(main())
