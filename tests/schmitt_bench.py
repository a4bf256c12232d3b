"""The Schmitt trigger of tests/cases/schmitt.sp in one ngspice process, driven by the project's
static sweep (rastergray.sweep.ContinuedSweep), for tests/test_staircase.py; one ngspice a process,
so each case runs as its own command:

    python3 tests/schmitt_bench.py staircase   the two-way sweep, its windows, and a slow ramp
    python3 tests/schmitt_bench.py disagree    windows forced inside the hysteresis, both ways
    python3 tests/schmitt_bench.py pwl         a 66-point PWL set through alter and read back
    python3 tests/schmitt_bench.py stops       a stop's halt as a pause, and as an error elsewhere

Prints one JSON object. The output bit is read at the next stage's inverter (node Y), as the
converter's bits are read at their receiving cells: 1 where the input is high.
"""
import json
import os
import random
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

from rastergray.adc import OSDI, OSDI_DIR                      # noqa: E402
from rastergray.deck import header_text                        # noqa: E402
from rastergray.linearity import Sweep, transitions            # noqa: E402
from rastergray.ngshared import NgSpice, SpiceError            # noqa: E402
from rastergray.sweep import REACH, SIDE, ContinuedSweep, Record, WindowError  # noqa: E402

VDD = 1.2
# The grid steps (V). A window starts from a cold operating point, which inside the hysteresis
# (about 0.44 to 0.78 V) may land on either branch, and moves back at most 32 stairs: at 20 mV
# stairs it moves back out of the hysteresis and agrees; at 1 mV stairs it cannot.
STAIR = 20e-3
FINE_STAIR = 1e-3
RAMP_RATE = 1e-3 / 1e-6    # the slow transient ramp: 1 mV a microsecond


class Schmitt(ContinuedSweep):
    SOURCE = "vin"

    def __init__(self):
        self.ng = NgSpice()
        for c in ["set num_threads=1", "set ngbehavior=hsa"] + [
                f"osdi {os.path.join(OSDI_DIR, f)}" for f in OSDI]:
            self.ng.cmd(c)
        fd, header = tempfile.mkstemp(suffix=".spice")
        with os.fdopen(fd, "w") as f:
            f.write(header_text("tt"))
        with open(os.path.join(HERE, "cases", "schmitt.sp")) as f:
            title, body = f.read().split("\n", 1)
        self.ng.load(f"{title}\n.include {header}\n{body}")
        os.unlink(header)
        self.record = Record()

    def fresh(self):
        self.ng.cmd("destroy all")
        self.ng.cmd("reset")

    def _drive_sources(self):
        pass

    def codes(self):
        return [int(v > VDD / 2) for v in self.ng.vector("v(y)")]

    def code_at(self, index):
        return int(self.ng.value("v(y)", index) > VDD / 2)

    def sweep(self, start, stop, force_at=(), stair=STAIR):
        n = int(round(abs(stop - start) / stair))
        s = stair if stop > start else -stair
        grid = [start + i * s for i in range(n + 1)]
        force = [int(round((x - start) / s)) for x in force_at]
        return self.record_sweep(grid, "up" if s > 0 else "down", force)

    def slow_ramp(self, lo, hi):
        """A transient ramp lo -> hi -> lo at RAMP_RATE; the input where the bit changes, each way."""
        t1 = (hi - lo) / RAMP_RATE
        self.fresh()
        self.ng.set_pwl("vin", [(0, lo), (1e-6, lo), (1e-6 + t1, hi), (2e-6 + t1, hi),
                                (2e-6 + 2 * t1, lo)])
        self.ng.cmd(f"alter vin dc={lo}")
        self.ng.cmd(f"tran 10n {2.5e-6 + 2 * t1:.6e} 0 100n", "slow ramp")
        t, y, x = self.ng.vector("time"), self.ng.vector("v(y)"), self.ng.vector("v(in)")
        out = {}
        for i in range(1, len(t)):
            a, b = y[i - 1] > VDD / 2, y[i] > VDD / 2
            if a != b:
                out.setdefault("up" if b else "down", x[i])
        return out


def staircase(sch):
    up = sch.sweep(0.3, 0.9)
    down = sch.sweep(0.9, 0.3)
    windows = [vars(w) for w in sch.record.windows]
    res = {"up": transitions(up).get(1), "down": transitions(down).get(1), "windows": windows,
           "stepped": sch.record.stepped, "stair": STAIR}
    res["ramp"] = sch.slow_ramp(0.3, 0.9)
    return res


def disagree(sch):
    """The sweep up from 0.3 V at 1 mV stairs. Its window across the flip near 0.78 V starts from a
    cold transient operating point SIDE stairs before it, moved back up to REACH stairs; inside the
    hysteresis such a cold start may land on the other branch. cold_codes gives the branch on which
    a cold start lands at each of those inputs; where none lands on the sweep's (0), the window
    must fail."""
    try:
        sch.sweep(0.3, 0.9, stair=FINE_STAIR)
        out = {"ok": True}
    except WindowError as e:
        out = {"ok": False, "error": str(e)}
    at = sch.record.windows[-1].at if sch.record.windows else None
    out["at"] = at
    out["cold_codes"] = []
    for k in range(SIDE, REACH + 1, SIDE):
        sch._tran_start(at - k * FINE_STAIR, [])
        out["cold_codes"].append(sch.code_at(0))
    return out


def pwl(sch):
    random.seed(66)
    pts = [(i * 1e-7, random.uniform(0.0, 1.0)) for i in range(66)]
    sch.ng.set_pwl("vin", pts)
    sch.ng.cmd("let back = @vin[pwl]")
    return {"sent": [x for p in pts for x in p], "back": sch.ng.vector("back")}


def stops(sch):
    out = {}
    sch.fresh()
    sch.ng.set_pwl("vin", [(0, 0.3), (1, 0.3)])
    t = sch.ng.run_until("tran 10n 1 0 100n", 1e-6)
    t2 = sch.ng.run_until("resume", t + 1e-6)
    out["paused_at"] = [t, t2]
    try:
        sch.ng.run_until("tran 10n 2e-6 0 100n", 5e-6)
        out["short"] = "no error"
    except SpiceError as e:
        out["short"] = str(e)
    sch.fresh()
    sch.ng.cmd("stop when time > 1e-6")
    try:
        sch.ng.cmd("tran 10n 3e-6 0 100n")
        out["plain"] = "no error"
    except SpiceError as e:
        out["plain"] = str(e)
    return out


CASES = {"staircase": staircase, "disagree": disagree, "pwl": pwl, "stops": stops}

if __name__ == "__main__":
    print(json.dumps(CASES[sys.argv[1]](Schmitt())))
