"""Records outside CI, on the drawn (extracted) bit cell; each writes its result to OUT/NAME.txt.

    python3 -m rastergray.records tramp   [--corner tt] [--rate 0.02]  the transient ramp and its
                                                               rate-halving run (R1)
    python3 -m rastergray.records steplow [--corner tt]  the step from 10 uA with the trim word one
                                                         below the chosen one (R4)

One corner a process (one ngspice a process); the make targets loop over the corners.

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

from .adc import Converter
from .benches import STEP_AT, WINDOW, settle_time, word_at
from .deck import CORNERS, EXTRACTED, write_run
from .linearity import LSB, MeasurementError, transitions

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


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("record", choices=["tramp", "steplow"])
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--rate", type=float, default=RATE / LSB * 1e-6, help="tramp: LSB/us")
    ap.add_argument("--out", default=os.path.join("build", "records"))
    a = ap.parse_args(argv)
    c, temp, vdd = converter(os.path.abspath(os.path.join(a.out, a.record, a.corner)), a.corner)
    try:
        if a.record == "tramp":
            lines, ok = tramp(c, temp, vdd, a.rate * LSB / 1e-6)
        else:
            lines, ok = steplow(c, temp, vdd)
    except MeasurementError as e:
        lines, ok = [f"failed: {e}"], False
    text = "\n".join(f"{a.corner}: {ln}" for ln in lines) + "\n"
    print(text, end="")
    with open(os.path.join(a.out, f"{a.record}_{a.corner}.txt"), "w") as f:
        f.write(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
