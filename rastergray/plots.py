"""The datasheet's plots, from the files that the benches of a signoff run leave in their run folders.

    python3 -m rastergray.plots [--run build/signoff/rastergray] [--out doc]

Writes (PNG, small):
  ds_linearity.png  for each corner: the transfer of both sweep directions, and DNL and INL
                    (endpoint line) against the code, both directions (bench ramp, transfer.json)
  ds_steps.png      the two step responses to the centre of code 32 at each corner, as the
                    decoded word against time (bench step, steps.json)
  ds_trim.png       transition 63 against the trim word at tt (make trimcurve, trimcurve.json)
It also prints the untrimmed DNL and full-scale error at word 16 at tt (bench model's
model_match.json). A plot or figure whose files are missing is not written, and the script says so
and exits non-zero.
"""
import argparse
import json
import os
import sys

from .linearity import LSB, NCODES, Sweep, analyse

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _load(run, bench, corner, name):
    path = os.path.join(run, "spec", bench, corner, name)
    if not os.path.exists(path):
        return None
    with open(path) as f:
        return json.load(f)


def _corners(run, bench, name):
    """The corners whose run folder of bench holds name, with the file's data."""
    data = {c: _load(run, bench, c, name) for c in CORNERS}
    return {c: d for c, d in data.items() if d}


def dnl_inl(t):
    """DNL per code (1..62) and INL per transition (1..63), endpoint line, in LSB."""
    lsb = (t[NCODES - 1] - t[1]) / (NCODES - 2)
    dnl = [(t[k + 1] - t[k]) / lsb - 1 for k in range(1, NCODES - 1)]
    inl = [(t[k] - t[1]) / lsb - (k - 1) for k in range(1, NCODES)]
    return dnl, inl


def linearity(run, out):
    data = _corners(run, "ramp", "transfer.json")
    have = list(data)
    if not have:
        return f"no ramp transfer.json under {run}"
    plt = _plt()
    fig, axes = plt.subplots(len(have), 3, figsize=(10, 2.1 * len(have)), dpi=72, squeeze=False)
    for row, c in zip(axes, have):
        d = data[c]
        up, down = Sweep(*d["up"]), Sweep(*d["down"])
        res = analyse(up, down)
        for key, style in (("up", "-"), ("down", "--")):
            i, codes = d[key]
            row[0].step([x * 1e6 for x in i], codes, style, where="post", lw=0.7, label=key)
        row[0].set_ylabel(f"{c}\ncode")
        for t, style, label in ((res.t_up, "-", "up"), (res.t_down, "--", "down")):
            if all(k in t for k in range(1, NCODES)):
                dnl, inl = dnl_inl(t)
                row[1].plot(range(1, NCODES - 1), dnl, style, lw=0.7, label=label)
                row[2].plot(range(1, NCODES), inl, style, lw=0.7, label=label)
        row[1].set_ylabel("DNL (LSB)")
        row[2].set_ylabel("INL (LSB)")
        stepped = len(d.get("stepped", []))
        row[0].set_title(f"{c}: trim word {d['trim_word']}" + (f", {stepped} stepped points (void)" if stepped else ""),
                         fontsize=8)
        for ax in row:
            ax.grid(alpha=0.3)
            ax.tick_params(labelsize=7)
        row[1].set_ylim(-0.8, 0.8)
        row[2].set_ylim(-0.8, 0.8)
    axes[-1][0].set_xlabel("photocurrent (uA)")
    axes[-1][1].set_xlabel("code")
    axes[-1][2].set_xlabel("transition")
    axes[0][0].legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ds_linearity.png"))
    return None


def steps(run, out):
    data = _corners(run, "step", "steps.json")
    have = list(data)
    if not have:
        return f"no step steps.json under {run}"
    plt = _plt()
    fig, axes = plt.subplots(1, 2, figsize=(10, 3), dpi=90)
    for ax, key, title in ((axes[0], "from_zero", "0 -> centre of code 32"),
                           (axes[1], "from_full", "10 uA -> centre of code 32")):
        for c in have:
            t, codes = data[c][key]
            ax.plot([x * 1e9 for x in t], codes, lw=0.8, label=c)
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("time after the step (ns)")
        ax.set_ylabel("word (Gray decoded; -1: no logic level)")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ds_steps.png"))
    return None


def trimcurve(path, out):
    if not os.path.exists(path):
        return f"no {path} (make trimcurve)"
    with open(path) as f:
        d = json.load(f)
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5, 3), dpi=90)
    words = sorted(int(w) for w in d["t63"])
    ax.plot(words, [d["t63"][str(w)] / LSB for w in words], "o-", ms=3, lw=0.8)
    ax.axhline(63, color="k", lw=0.6)
    ax.axhspan(63 - 0.3, 63 + 0.3, color="g", alpha=0.15, label="the tester's window")
    ax.set_xlabel("trim word")
    ax.set_ylabel("transition 63 (LSB of 10 uA / 64)")
    ax.set_title(f"tt, 1.2 V, 27 C; chosen word {d['chosen']}", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ds_trim.png"))
    return None


def untrimmed(run):
    """The datasheet's untrimmed figures at tt: DNL and full-scale error at word 16, from the
    transistors' transitions that the bench model records (model_match.json)."""
    d = _load(run, "model", "tt", "model_match.json")
    if not d or "16" not in d:
        return None, f"no model model_match.json with word 16 under {run}"
    out = []
    for name, t in zip(("up", "down"), d["16"]["transistors"]):
        t = {int(k): v for k, v in t.items()}
        if any(k not in t for k in range(1, NCODES)):
            return None, f"word 16, {name}: a transition is missing"
        dnl, _ = dnl_inl(t)
        out.append(f"word 16, {name} sweep: DNL {max(abs(x) for x in dnl):.3f} LSB, "
                   f"T63 - 63 LSB {(t[NCODES - 1] / LSB) - 63:+.3f} LSB")
    return out, None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=os.path.join("build", "signoff", "rastergray"))
    ap.add_argument("--trim", default=os.path.join("build", "trimcurve", "tt", "trimcurve.json"))
    ap.add_argument("--out", default="doc")
    a = ap.parse_args(argv)
    missing = [m for m in (linearity(a.run, a.out), steps(a.run, a.out), trimcurve(a.trim, a.out)) if m]
    lines, miss = untrimmed(a.run)
    if miss:
        missing.append(miss)
    for ln in lines or []:
        print(f"untrimmed, tt: {ln}")
    for m in missing:
        print(f"plots: {m}: not written", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
