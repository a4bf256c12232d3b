"""make trimcurve: transition 63 against the trim word at one corner's process, 1.2 V and 27 C, on the
drawn (extracted) bit cell, for the datasheet; and the word that the production trim chooses.

    python3 -m rastergray.trimcurve [--corner tt] [--out build/trimcurve]

Writes OUT/CORNER/trimcurve.json ({"t63": {word: A}, "chosen": word, "reads": [...]}) and prints one
line a word. Each T63 is a static sweep (Converter.read_t63), so the 32 words take a few minutes.
"""
import argparse
import json
import os
import sys

from .adc import Converter
from .deck import CORNERS, EXTRACTED, write_run
from .linearity import LSB
from .trim import TARGET, WORD_MAX, WORD_MIN


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--out", default=os.path.join("build", "trimcurve"))
    a = ap.parse_args(argv)
    if not os.path.exists(EXTRACTED):
        print(f"trimcurve: {EXTRACTED} is missing (make layout)", file=sys.stderr)
        return 1
    folder = os.path.abspath(os.path.join(a.out, a.corner))
    env = write_run(folder, a.corner, extracted=EXTRACTED)
    c = Converter(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    tr = c.trim()
    t63 = {}
    # from word 16 outwards, so that each reading searches near the one before it
    for w in [16] + list(range(17, WORD_MAX + 1)) + list(range(15, WORD_MIN - 1, -1)):
        t63[w] = c.read_t63(w)
        print(f"word {w:2d}: T63 {t63[w] / LSB:8.3f} LSB ({(t63[w] - TARGET) / LSB:+.3f})", flush=True)
    print(f"production trim: word {tr.word}, {'passed' if tr.ok else 'FAILED: ' + tr.reason}; "
          f"{len(tr.reads)} words visited, {tr.forced_currents} forced currents")
    with open(os.path.join(folder, "trimcurve.json"), "w") as f:
        json.dump({"t63": dict(sorted(t63.items())), "chosen": tr.word, "ok": tr.ok, "reads": tr.reads}, f)
    return 0 if tr.ok else 1


if __name__ == "__main__":
    sys.exit(main())
