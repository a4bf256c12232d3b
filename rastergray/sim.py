"""make sim: the main job. A two-way DC sweep of the whole converter at typical (after trim), the Gray
codes and DNL printed, and a PNG of the transfer (build/sim/transfer.png). The bit cell is the
drawn one (extracted, `make layout`) when its netlist is there, else its schematic.

    python3 -m rastergray.sim [--corner tt] [--out build/sim]
"""
import argparse
import json
import os
import sys

from . import benches
from .deck import CORNERS, EXTRACTED, write_run
from .linearity import LSB, Sweep, analyse, binary_to_gray


def plot(data, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for key, style in (("up", "-"), ("down", "--")):
        i, c = data[key]
        ax.step([x * 1e6 for x in i], c, style, where="post", lw=0.8, label=f"{key} sweep")
    ax.set_xlabel("photocurrent (uA)")
    ax.set_ylabel("code (Gray decoded)")
    ax.set_title(title, fontsize=9)
    ax.set_xlim(0, 11)
    ax.set_ylim(-1, 64)
    ax.grid(alpha=0.3)
    ax.legend(loc="lower right", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--out", default=os.path.join("build", "sim"))
    a = ap.parse_args(argv)
    folder = os.path.abspath(os.path.join(a.out, a.corner))
    extracted = EXTRACTED if os.path.exists(EXTRACTED) else None
    os.environ.update(write_run(folder, a.corner, extracted=extracted))
    rc = benches.main(["ramp"])
    if rc:
        return rc
    with open(os.path.join(folder, "transfer.json")) as f:
        data = json.load(f)
    up, down = Sweep(*data["up"]), Sweep(*data["down"])
    res = analyse(up, down)
    print("code  gray    T_up (LSB)  T_down (LSB)  width_up (LSB)")
    for k in range(1, 64):
        tu, td = res.t_up.get(k), res.t_down.get(k)
        w = res.t_up.get(k + 1, None)
        width = "" if (w is None or tu is None) else f"{(w - tu) / LSB:8.3f}"
        g = "".join(str(b) for b in binary_to_gray(k))
        print(f"{k:4d}  {g}  {'' if tu is None else f'{tu / LSB:10.3f}'}  "
              f"{'' if td is None else f'{td / LSB:10.3f}'}  {width}")
    png = os.path.join(os.path.abspath(a.out), f"transfer_{a.corner}.png")
    plot(data, png, f"rastergray two-way DC sweep, {'extracted' if extracted else 'schematic'} bit cell, "
                   f"{a.corner}, trim word {data['trim_word']}")
    print(f"transfer plot: {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
