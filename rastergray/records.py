"""Records outside CI, on the drawn (extracted) bit cell; each writes its result to OUT/NAME.txt.

    python3 -m rastergray.records tramp   [--corner tt] [--rate 0.02]  the transient ramp and its
                                                               rate-halving run (R1)
    python3 -m rastergray.records steplow [--corner tt]  the step from 10 uA with the trim word one
                                                         below the chosen one (R4)
    python3 -m rastergray.records halving [--corner tt] [--hold full|half]  one half of R1's test
                                                         for the transient staircase
    python3 -m rastergray.records halvingcmp [--corner tt]  the two halves compared

One corner a process (one ngspice a process); the make targets loop over the corners.

halving: R1's test for the staircase (rastergray.sweep). The production trim, then at the corner a
locating DC sweep each way finds every code change, and the two-way static sweep runs with a window
of staircase forced across each of them (about 126 windows), so that every transition is read by
stairs, at the full hold (--hold full) or with the hold's least time, extension and settling span
halved (--hold half); each writes its transitions to OUT/halving_CORNER_HOLD.json. halvingcmp
compares the two: halving the hold may move no transition by more than one stair (1/32 LSB).

tramp: the photocurrent ramps from 29.5 to 34.5 LSB and back (the MSB's fold, where the comparator
decides on the least overdrive) at a rate (default 0.02 LSB/us), then at half of it; the transitions read on the
transient's word are compared, each direction with itself. The test of R1: halving the rate moves
no transition by more than 0.03 LSB. The transient's transitions are a record only: the static
transfer is the DC sweep's (bench ramp).

steplow: the production trim at the corner's process, 1.2 V, 27 C, then at the corner the step
from 10 uA to the centre of code 32 (found at the chosen word) with the word one below the chosen
one, where full scale sits lowest and 10 uA lies furthest over range; the settling time as the
bench step reads it (limit 1000 ns).
"""
import argparse
import os
import sys

import json

from .adc import FINE, Converter
from .benches import SWEEP_TOP, STEP_AT, WINDOW, settle_time, word_at
from .deck import CORNERS, EXTRACTED, write_run
from .linearity import LSB, MeasurementError, transitions
from .sweep import Hold

RATE = 0.02 * LSB / 1e-6     # default rate, 0.02 LSB/us (0.2 moved transitions 0.17 LSB: doc/records.md)
SPAN = (29.5 * LSB, 34.5 * LSB)
SHIFT_MAX = 0.03             # LSB, R1's test


def converter(folder, corner):
    if not os.path.exists(EXTRACTED):
        raise MeasurementError(f"{EXTRACTED} is missing (make layout)")
    env = write_run(folder, corner, extracted=EXTRACTED)
    c = Converter(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    return c, float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])


def trimmed(c):
    tr = c.trim()
    if not tr.ok:
        raise MeasurementError("trim failed: " + tr.reason)
    return tr.word


def transient_transitions(time, cols, vdd, t0, i0, rate):
    """Transitions of a transient ramp's word, each read at the first sample whose word differs
    from the one before, as the input at that time (a sample with no logic level is skipped)."""
    out, last = {}, None
    for i, t in enumerate(time):
        try:
            w = word_at(cols, vdd, i)
        except MeasurementError:
            continue
        if last is not None and w != last:
            k = max(w, last)
            out.setdefault(k, i0 + rate * (t - t0))
        last = w
    return out


def tramp(c, temp, vdd, rate0=RATE):
    word = trimmed(c)
    c.set_conditions(temp, vdd)
    lo, hi = SPAN
    runs = {}
    for rate in (rate0, rate0 / 2):
        t_edge = (hi - lo) / rate
        t0 = 1e-6                                  # settle at lo first
        pts = [(0, lo), (t0, lo), (t0 + t_edge, hi), (t0 + t_edge + 1e-6, hi), (2 * t0 + 2 * t_edge + 1e-6, lo)]
        time, cols = c.ramp_response(pts)
        n = len(time)
        half = next(i for i in range(n) if time[i] >= t0 + t_edge + 1e-6)
        up = transient_transitions(time[:half], [col[:half] for col in cols], vdd, t0, lo, rate)
        dn = transient_transitions(time[half:], [col[half:] for col in cols], vdd,
                                   t0 + t_edge + 1e-6, hi, -rate)
        runs[rate] = (up, dn)
    (u1, d1), (u2, d2) = runs[rate0], runs[rate0 / 2]
    lines = [f"word {word}; ramp 29.5 -> 34.5 -> 29.5 LSB at {rate0 / LSB * 1e-6:.3f} and "
             f"{rate0 / LSB * 1e-6 / 2:.3f} LSB/us"]
    worst = 0.0
    for name, a, b in (("up", u1, u2), ("down", d1, d2)):
        for k in sorted(set(a) | set(b)):
            if k in a and k in b:
                d = (a[k] - b[k]) / LSB
                worst = max(worst, abs(d))
                lines.append(f"{name} T{k}: {a[k] / LSB:.3f} / {b[k] / LSB:.3f} LSB, shift {d:+.3f}")
            else:
                worst = float("inf")
                lines.append(f"{name} T{k}: seen in one run only")
    lines.append(f"largest shift {worst:.3f} LSB (R1's test: at most {SHIFT_MAX}): "
                 f"{'passed' if worst <= SHIFT_MAX else 'FAILED'}")
    return lines, worst <= SHIFT_MAX


def steplow(c, temp, vdd):
    word = trimmed(c)
    c.set_conditions(temp, vdd)
    t = transitions(c.sweep(0.0, 6e-6, locate=True))
    if 32 not in t or 33 not in t:
        raise MeasurementError("code 32 not found on the up sweep")
    centre = 0.5 * (t[32] + t[33])
    c.set_word(word - 1)
    time, cols = c.step_response(10e-6, centre, STEP_AT, STEP_AT + WINDOW)
    ns = settle_time(time, cols, vdd, STEP_AT) * 1e9
    return [f"chosen word {word}, stepped at word {word - 1}; centre of code 32 {centre / LSB:.3f} LSB; "
            f"settle from 10 uA {ns:.1f} ns (limit 1000): {'passed' if ns <= 1000 else 'FAILED'}"], ns <= 1000


HALVING_WINDOWS = 200          # windows the forced-window record may run (every code change, both ways)


def halving(c, temp, vdd, hold, out):
    """Every transition read by a forced window of staircase at the given hold; writes the
    transitions and the windows to out (json)."""
    word = trimmed(c)
    c.set_conditions(temp, vdd)
    c.hold = {"full": Hold(), "half": Hold().halved()}[hold]
    c.windows_max = HALVING_WINDOWS
    res = {"word": word, "hold": hold, "corner_temp": temp, "corner_vdd": vdd}
    for name, (a, b) in (("up", (0.0, SWEEP_TOP)), ("down", (SWEEP_TOP, 0.0))):
        codes = c.sweep(a, b, locate=True).codes
        force = [i for i in range(1, len(codes)) if codes[i] != codes[i - 1]]
        sw = c.sweep(a, b, force=force)
        res[name] = {str(k): v for k, v in transitions(sw).items()}
    res["windows"] = len(c.record.windows)
    res["stairs"] = c.record.stairs
    res["stair_seconds"] = c.record.stair_seconds
    with open(out, "w") as f:
        json.dump(res, f)
    return [f"word {word}, hold {hold}: {res['windows']} windows, {res['stairs']} stairs, "
            f"{res['stair_seconds']:.0f} s in windows"], True


def halvingcmp(folder, corner):
    runs = {}
    for hold in ("full", "half"):
        path = os.path.join(folder, f"halving_{corner}_{hold}.json")
        if not os.path.exists(path):
            raise MeasurementError(f"{path} is missing (records halving --hold {hold})")
        with open(path) as f:
            runs[hold] = json.load(f)
    a, b = runs["full"], runs["half"]
    if a["word"] != b["word"]:
        raise MeasurementError(f"the two runs trimmed to different words ({a['word']}, {b['word']})")
    lines = [f"word {a['word']}; full hold {a['windows']} windows, {a['stairs']} stairs, "
             f"{a['stair_seconds']:.0f} s; half hold {b['windows']} windows, {b['stairs']} stairs, "
             f"{b['stair_seconds']:.0f} s"]
    worst, where = 0.0, "-"
    for d in ("up", "down"):
        ks = sorted(set(a[d]) | set(b[d]), key=int)
        missing = [k for k in ks if k not in a[d] or k not in b[d]]
        if missing or len(ks) != 63:
            raise MeasurementError(f"{d}: transitions {missing or ks} not read in both runs")
        for k in ks:
            shift = abs(a[d][k] - b[d][k]) / LSB
            if shift > worst:
                worst, where = shift, f"{d} T{k}"
    stair = FINE / LSB
    ok = worst <= stair + 1e-9
    lines.append(f"largest shift {worst:.4f} LSB at {where} (R1's test: at most one stair, "
                 f"{stair:.4f} LSB): {'passed' if ok else 'FAILED'}")
    return lines, ok


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("record", choices=["tramp", "steplow", "halving", "halvingcmp"])
    ap.add_argument("--hold", choices=["full", "half"], default="full", help="halving: the hold")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--rate", type=float, default=RATE / LSB * 1e-6, help="tramp: LSB/us")
    ap.add_argument("--out", default=os.path.join("build", "records"))
    a = ap.parse_args(argv)
    name = a.record + (f"_{a.corner}_{a.hold}" if a.record == "halving" else f"_{a.corner}")
    try:
        if a.record == "halvingcmp":
            lines, ok = halvingcmp(os.path.abspath(a.out), a.corner)
        else:
            c, temp, vdd = converter(os.path.abspath(os.path.join(a.out, name)), a.corner)
            if a.record == "tramp":
                lines, ok = tramp(c, temp, vdd, a.rate * LSB / 1e-6)
            elif a.record == "halving":
                lines, ok = halving(c, temp, vdd, a.hold,
                                    os.path.join(os.path.abspath(a.out), f"{name}.json"))
            else:
                lines, ok = steplow(c, temp, vdd)
    except MeasurementError as e:
        lines, ok = [f"failed: {e}"], False
    text = "\n".join(f"{a.corner}: {ln}" for ln in lines) + "\n"
    print(text, end="")
    with open(os.path.join(a.out, f"{name}.txt"), "w") as f:
        f.write(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
