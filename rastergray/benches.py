"""The command benches of the macro: ramp, step, fullscale, power.

Each runs in one ngspice process (rastergray.adc), trims at the corner's process, 1.2 V and 27 C,
then measures at the corner's (or the point's) supply and temperature, prints its figures as
'name = number', prints a phase line for each phase, and exits non-zero when a simulation fails, a
search finds nothing, or a phase ran at the wrong conditions (R5, R6). The bench powerup runs at
the nominal word without a trim.

Inside signoff the environment gives SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP and
SIGNOFF_VDD; make targets give the same names from rastergray.deck.
"""
import json
import os
import sys
from dataclasses import asdict

from .adc import FINE, PD_EDGE, Converter
from .linearity import LSB, MeasurementError, analyse, binary_to_gray, codes_from_voltages, transitions
from .model import model
from .phases import PhaseError, check_phases
from .trim import TARGET

SWEEP_TOP = 2256 * FINE    # 70.5 LSB, 11.02 uA: 1 uA over range (R4), on the sweep grid
CODE32 = binary_to_gray(32)
STEP_AT = 200e-9
WINDOW = 3.2e-6            # at least 3 us after the step
CODE21_CENTRE = 21.5 * LSB  # the power-up test's input, 3.36 uA
RAMP_UP = 10e-6            # the power-up test's supply ramp
READ_AFTER = 5e-6          # the power-up test reads the word this long after the supply settles
                           # and after the step from zero


class Bench:
    def __init__(self, env=os.environ):
        try:
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
            self.dir = env["SIGNOFF_DIR"]
            self.temp = float(env["SIGNOFF_TEMP"])
            self.vdd = float(env["SIGNOFF_VDD"])
        except KeyError as e:
            raise MeasurementError(f"missing environment {e}") from None
        self.lines = []
        self.figures = []       # 'name = number' lines, printed only when the bench succeeds
        self.conv = Converter(self.dir, self.header, self.netlist, log=self.say)

    def say(self, line):
        self.lines.append(line)
        print(line, flush=True)

    def figure(self, name, value, fmt="{:.4f}"):
        self.figures.append(f"{name} = {fmt.format(value)}")

    def do_trim(self):
        """The production trim at 1.2 V, 27 C (rastergray.trim.production_trim): two forced
        currents a visited word, a bisection over the words."""
        c = self.conv
        result = c.trim()
        c.report_phase("trim")
        reads = ", ".join(f"{w}: {lo}/{hi}" for w, lo, hi in result.reads)
        self.say(f"trim reads (word: code at I_LO / at I_HI) {reads}; {result.forced_currents} "
                 "forced currents")
        self.say(f"trim {'passed' if result.ok else 'FAILED: ' + result.reason}")
        self.figure("trim_word", result.word, "{:d}")
        return result

    def measure_conditions(self):
        self.conv.set_conditions(self.temp, self.vdd)

    def finish(self, trimmed=True):
        check_phases(self.lines, self.temp, self.vdd, trimmed)


def ramp(b):
    tr = b.do_trim()
    b.measure_conditions()
    up = b.conv.sweep(0.0, SWEEP_TOP)
    b.conv.report_phase("measure")
    down = b.conv.sweep(SWEEP_TOP, 0.0)
    b.conv.report_phase("measure")
    res = analyse(up, down)
    rec = b.conv.record
    stepped = len(rec.stepped)
    with open(os.path.join(b.dir, "transfer.json"), "w") as f:
        json.dump({"up": [up.inputs, up.codes], "down": [down.inputs, down.codes],
                   "trim_word": tr.word, "stepped": rec.stepped,
                   "windows": [asdict(w) for w in rec.windows]}, f)
    if not tr.ok:
        b.say("failed trim: codes_in_order and no_missing are printed as 0 (R5)")
    for what, x in rec.stepped:
        b.say(f"stepped point: {what} at {x * 1e6:.5f} uA")
    if stepped:
        b.say(f"{stepped} points of the transfer came from gmin or source stepping: the run is void, "
              "codes_in_order and no_missing are printed as 0 (R1)")
    for name, value in ramp_figures(res, tr.ok, stepped).items():
        b.figure(name, value, "{:d}" if isinstance(value, int) else "{:.4f}")
    b.figure("stair_windows", len(rec.windows), "{:d}")
    if res.dnl_max_lsb is None:
        b.say(f"no DNL or INL: {res.note}")
    if res.hysteresis_max_lsb is None:
        b.say("no hysteresis: no transition seen in both directions")
    return res


def say_windows(b):
    """The run's static sweeps: DC points, and each window of the staircase with its stairs."""
    rec = b.conv.record
    for w in rec.windows:
        b.say(f"window: {w.what}, failed at {', '.join(f'{x * 1e6:.5f}' for x in w.failed) or '-'} uA, "
              f"stairs {w.start * 1e6:.5f} to {w.end * 1e6:.5f} uA: {w.stairs} stairs, {w.holds} holds, "
              f"{w.seconds:.1f} s" + (", DC resumed from a new analysis" if w.restarted else ""))
    b.say(f"static sweeps: {rec.points} DC points, {len(rec.windows)} windows, {rec.stairs} stairs, "
          f"{rec.stair_seconds:.1f} s in windows")


def ramp_figures(res, trim_ok, stepped=0):
    """The ramp bench's figures from a Transfer; a failed trim (R5) or a point that needed stepping
    (R1) prints codes_in_order and no_missing as 0. Figures that can't be computed are left out,
    never given a default."""
    valid = trim_ok and stepped == 0
    fig = {"codes_in_order": res.codes_in_order if valid else 0,
           "no_missing": res.no_missing if valid else 0,
           "stepped_points": stepped}
    if res.dnl_max_lsb is not None:
        fig["dnl_max_lsb"] = res.dnl_max_lsb
        fig["inl_max_lsb"] = res.inl_max_lsb
    if res.hysteresis_max_lsb is not None:
        fig["hysteresis_max_lsb"] = res.hysteresis_max_lsb
    return fig


def word_at(cols, vdd, i):
    """The code that the outputs hold at sample i (MeasurementError where one is no logic level)."""
    return codes_from_voltages([[c[i]] for c in cols], vdd)[0]


def word_at_end(cols, vdd):
    """The code that the outputs hold at the transient's last sample."""
    return word_at(cols, vdd, -1)


def word_trace(time, cols, vdd, t_step, every=2e-9):
    """The decoded word against time after t_step, about one sample each 2 ns (-1 where an output
    is no logic level), for the datasheet's plot."""
    ts, ws, last = [], [], None
    for i, t in enumerate(time):
        if t < t_step or (last is not None and t - last < every):
            continue
        try:
            w = word_at(cols, vdd, i)
        except MeasurementError:
            w = -1
        ts.append(t - t_step)
        ws.append(w)
        last = t
    return [ts, ws]


def settle_time(time, cols, vdd, t_step, word=CODE32):
    """Time after t_step from which the outputs hold `word` to the end; the window length when the
    last sample does not hold it (R5)."""
    n = len(time)
    good = []
    for i in range(n):
        ok = True
        for c, bit in zip(cols, word):
            v = c[i]
            if not ((v > 0.7 * vdd) if bit else (v < 0.3 * vdd)):
                ok = False
                break
        good.append(ok)
    window = time[-1] - t_step
    if not good[-1]:
        return window
    i = n - 1
    while i > 0 and good[i - 1]:
        i -= 1
    return max(0.0, time[i] - t_step)


def step(b):
    tr = b.do_trim()
    b.measure_conditions()
    # the search for code 32 reads a position, not hysteresis: it may use cold points
    up = b.conv.sweep(0.0, 6e-6, locate=True)
    b.conv.report_phase("measure")
    t = transitions(up)
    if 32 not in t or 33 not in t:
        raise MeasurementError("code 32 not found on the up sweep")
    centre = 0.5 * (t[32] + t[33])
    b.say(f"centre of code 32 at {centre * 1e6:.4f} uA ({centre / LSB:.3f} LSB)")
    t_stop = STEP_AT + WINDOW
    res, words = {}, {}
    for name, i0 in (("from_zero", 0.0), ("from_full", 10e-6)):
        time, cols = b.conv.step_response(i0, centre, STEP_AT, t_stop)
        b.conv.report_phase("measure")
        res[name] = settle_time(time, cols, b.vdd, STEP_AT) * 1e9
        words[name] = word_trace(time, cols, b.vdd, STEP_AT)
    with open(os.path.join(b.dir, "steps.json"), "w") as f:
        json.dump(words, f)        # the datasheet's step plot (rastergray.plots)
    b.figure("settle_from_zero_ns", res["from_zero"], "{:.1f}")
    b.figure("settle_from_full_ns", res["from_full"], "{:.1f}")
    b.figure("settle_ns", max(res.values()), "{:.1f}")
    if not tr.ok:
        b.say("failed trim: the settling figures are at a word the procedure rejected")
        raise MeasurementError("failed trim")


def fullscale(b):
    tr = b.do_trim()
    b.measure_conditions()
    t63 = b.conv.read_t63(tr.word)
    b.conv.report_phase("measure")
    b.figure("fs_error_lsb", (t63 - TARGET) / LSB)
    if not tr.ok:
        raise MeasurementError("failed trim: " + tr.reason)


def power(b):
    tr = b.do_trim()
    b.measure_conditions()
    time, _ = b.conv.step_response(10e-6, 10e-6, 100e-9, 3e-6, tstep=10e-9)
    b.conv.report_phase("measure")
    cur = b.conv.supply_current()
    t0 = 1e-6
    area, span = 0.0, 0.0
    for i in range(1, len(time)):
        if time[i] <= t0:
            continue
        a = max(time[i - 1], t0)
        area += 0.5 * (cur[i] + cur[i - 1]) * (time[i] - a)
        span += time[i] - a
    if span < 1.9e-6:
        raise MeasurementError("the transient is shorter than the 2 us average")
    b.figure("power_mw", -area / span * b.vdd * 1e3)
    if not tr.ok:
        raise MeasurementError("failed trim: " + tr.reason)


def powerup(b):
    """Start-up: VDD, the trim pins and IREF rise from 0 in 10 us with the input at the centre of
    code 21; the word 5 us after VDD settles must equal the word that the same input gives 5 us
    after a step from zero with the supply up, in the same run. Nominal word 10000, no trim."""
    c = b.conv
    b.measure_conditions()
    c.set_word(16)
    time, cols = c.power_up(CODE21_CENTRE, RAMP_UP, RAMP_UP + READ_AFTER)
    c.report_phase("measure", at=-1)
    w_up = word_at_end(cols, b.vdd)
    time, cols = c.step_response(0.0, CODE21_CENTRE, STEP_AT, STEP_AT + PD_EDGE + READ_AFTER)
    c.report_phase("measure")
    w_step = word_at_end(cols, b.vdd)
    b.figure("powerup_code", w_up, "{:d}")
    b.figure("step_code", w_step, "{:d}")
    b.figure("powerup_match", int(w_up == w_step), "{:d}")


BENCHES = {"ramp": ramp, "step": step, "fullscale": fullscale, "power": power, "powerup": powerup,
           "model": model}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m rastergray BENCH, BENCH one of {', '.join(BENCHES)}", file=sys.stderr)
        return 2
    b = None
    try:
        b = Bench()
        BENCHES[argv[0]](b)
        b.finish(trimmed=argv[0] != "powerup")
    except (MeasurementError, PhaseError, RuntimeError) as e:
        if b is not None:
            say_windows(b)      # what the static sweeps did before the failure, windows counted
        print(f"bench {argv[0]} failed, no figure printed: {e}", file=sys.stderr, flush=True)
        return 1
    say_windows(b)              # every bench's static sweeps (the trim's reads too), for the times
    for line in b.figures:
        b.say(line)
    return 0
