"""The transient staircase that crosses a point DC continuation cannot reach (rastergray.sweep).

Two kinds of test:
- the window logic on a circuit written here in Python (FakeCircuit): a quantiser with hysteresis
  whose DC analysis fails at chosen points, lands on a wrong code there where asked, and has a node
  that a transient leaves short of its DC solution over a chosen range; the answer is known;
- ngspice itself on a Schmitt trigger of the kit's devices (tests/cases/schmitt.sp, driven by
  tests/schmitt_bench.py in a process of its own): the staircase's transitions against a slow
  transient ramp's, a window that cannot start in agreement, a long PWL read back, and a stop's
  halt as a pause only where it was set.
"""
import json
import os
import subprocess
import sys

import numpy as np
import pytest

from rastergray import sweep as S
from rastergray.linearity import Sweep, transitions

HERE = os.path.dirname(os.path.abspath(__file__))
STEP = 1.0
T_UP = [10.3, 20.3, 30.3]       # the quantiser's transitions on the way up (grid step 1)
H = 0.5                          # its hysteresis: down transitions lie 0.5 lower


class FakeCircuit(S.ContinuedSweep):
    """Nodes: 'code' (0.1 V a code) and 'slow'. The DC 'slow' is 0; a transient leaves it at
    lag V wherever the input lies in lag_range. hard: grid inputs where DC continuation needs
    stepping; wrong: those of them where stepping lands one code too high (and continuation then
    carries the error on). cold(x, up): the code of a cold start (default: the branch that the
    input would have from below)."""

    def __init__(self, hard=(), wrong=(), lag=0.0, lag_range=(1e9, 1e9), cold=None):
        self.record = S.Record()
        self.hard, self.wrong = set(hard), set(wrong)
        self.lag, self.lag_range = lag, lag_range
        self.cold = cold or (lambda x, up: self.settle(0, x, True))
        self.code = None
        self.tran_starts = []

    @staticmethod
    def settle(code, x, _up=None):
        """The hysteretic code reached from `code` at input x."""
        while code < len(T_UP) and x >= T_UP[code]:
            code += 1
        while code > 0 and x < T_UP[code - 1] - H:
            code -= 1
        return code

    def state(self, code, x, transient):
        lag = self.lag if transient and self.lag_range[0] <= x <= self.lag_range[1] else 0.0
        return np.array([0.1 * code, lag])

    def _dc(self, grid, first, what, stop=None):
        xs = grid[first:] if stop is None else grid[first:stop + 1]
        up = len(grid) > 1 and grid[1] > grid[0]
        self.record.points += len(xs)
        codes, failed, states = [], set(), []
        c, off = None, 0
        for i, x in enumerate(xs):
            c = self.cold(x, up) if c is None else self.settle(c, x)
            if i and x in self.hard:
                failed.add(first + i)
                if x in self.wrong:
                    off = 1         # a wrong solution, carried on by continuation
            codes.append(c + off)
            states.append(self.state(c + off, x, False))
        return S.Analysis(first, codes, failed, ["code", "slow"], np.array(states))

    def _tran_start(self, x, names):
        self.tran_starts.append(x)
        self.code = self.cold(x, None)
        return self.state(self.code, x, True)

    def _stair(self, x0, x1, names, w):
        self.code = self.settle(self.code, x1)
        w.stairs += 1
        w.holds += 1
        return self.code, self.state(self.code, x1, True)


def run(circuit, lo, hi, force=()):
    n = int(round(abs(hi - lo) / STEP))
    d = STEP if hi > lo else -STEP
    grid = [lo + i * d for i in range(n + 1)]
    return grid, circuit.continued_sweep(grid, "test", force)


def truth(lo, hi):
    n = int(round(abs(hi - lo) / STEP))
    d = STEP if hi > lo else -STEP
    c, out = None, []
    for i in range(n + 1):
        x = lo + i * d
        c = FakeCircuit.settle(0 if c is None else c, x)
        out.append(c)
    return out


@pytest.mark.parametrize("lo,hi", [(0.0, 40.0), (40.0, 0.0)])
def test_no_failed_point_no_window(lo, hi):
    c = FakeCircuit()
    grid, (codes, origin) = run(c, lo, hi)
    assert codes == truth(lo, hi) and set(origin) == {"dc"} and not c.record.windows


@pytest.mark.parametrize("lo,hi,hard", [(0.0, 40.0, [11.0, 21.0]), (40.0, 0.0, [29.0, 9.0])])
def test_windows_cross_failed_points(lo, hi, hard):
    """Stepping that lands right: each window ends on the same analysis; the transfer is the truth
    and no reported point came from stepping."""
    c = FakeCircuit(hard=hard)
    grid, (codes, origin) = run(c, lo, hi)
    assert codes == truth(lo, hi)
    assert "stepped" not in origin and len(c.record.windows) == 2
    for w, x in zip(c.record.windows, hard):
        assert w.at == x and w.failed == [x] and not w.restarted
        assert w.start == x - S.SIDE * np.sign(hi - lo) and w.end == x + S.SIDE * np.sign(hi - lo)
        assert w.stairs == 2 * S.SIDE
    for x, o in zip(grid, origin):
        assert (o == "stair") == any(abs(x - h) <= S.SIDE and x != h - S.SIDE * np.sign(hi - lo)
                                     for h in hard)


def test_wrong_landing_restarts_continuation():
    """Stepping lands one code too high at 11 and the old analysis carries that on: no end agrees
    with it, the window carries on CARRY_MAX stairs, and DC continuation then resumes from a new
    cold analysis at the first end candidate."""
    top = 15.0 + S.REACH + S.CARRY_MAX + 2       # the sweep's end too far to carry on to
    c = FakeCircuit(hard=[11.0], wrong=[11.0])
    grid, (codes, origin) = run(c, 0.0, top)
    assert codes == truth(0.0, top)
    (w,) = c.record.windows
    assert w.restarted and w.end == 15.0 and "stepped" not in origin


def test_failed_points_close_together_make_one_window():
    c = FakeCircuit(hard=[11.0, 13.0, 16.0])
    grid, (codes, origin) = run(c, 0.0, 40.0)
    (w,) = c.record.windows
    assert w.failed == [11.0, 13.0, 16.0] and w.end == 20.0 and codes == truth(0.0, 40.0)


def test_lagging_node_near_the_end_carries_to_the_end():
    """Past 30 a transient leaves 'slow' 5 mV short of its DC value: no end agrees, and the sweep's
    end lies within CARRY_MAX stairs, so the window carries on to it."""
    c = FakeCircuit(hard=[31.0], lag=5e-3, lag_range=(30.0, 1e9))
    grid, (codes, origin) = run(c, 0.0, 80.0)
    (w,) = c.record.windows
    assert w.end == 80.0 and w.stairs == 80 - 27 and codes == truth(0.0, 80.0)
    assert origin[-1] == "stair"


def test_lagging_node_far_from_the_end_fails():
    c = FakeCircuit(hard=[31.0], lag=5e-3, lag_range=(30.0, 1e9))
    with pytest.raises(S.WindowError, match="cannot end in agreement"):
        run(c, 0.0, 31.0 + S.REACH + S.CARRY_MAX + 2)


def test_window_carries_on_until_a_lagging_node_agrees():
    """'slow' lags from 9 to 60, past REACH: the window carries on to the first end candidate
    past 60 (11 + 4 k), where the continued analysis agrees again."""
    c = FakeCircuit(hard=[11.0], lag=5e-3, lag_range=(9.0, 60.0))
    grid, (codes, origin) = run(c, 0.0, 400.0)
    (w,) = c.record.windows
    assert w.end == 63.0 and not w.restarted and codes == truth(0.0, 400.0)


def test_lag_inside_the_window_only_is_no_failure():
    """A node that lags only inside the window agrees again at its end."""
    c = FakeCircuit(hard=[11.0], lag=5e-3, lag_range=(9.0, 13.0))
    grid, (codes, origin) = run(c, 0.0, 40.0)
    (w,) = c.record.windows
    assert w.end == 15.0 and not w.restarted and codes == truth(0.0, 40.0)


def test_start_moves_back_until_it_agrees():
    """A cold start lands on the upper branch within 5 of the failed point 21 (inside the
    hysteresis there): the start moves back by SIDE stairs until it agrees."""
    c = FakeCircuit(hard=[21.0], cold=lambda x, up: 2 if 16.0 <= x < 21.0 else FakeCircuit.settle(0, x))
    grid, (codes, origin) = run(c, 0.0, 40.0)
    (w,) = c.record.windows
    assert c.tran_starts == [17.0, 13.0] and w.start == 13.0 and codes == truth(0.0, 40.0)


def test_start_that_never_agrees_fails():
    """Above 5 a cold start lands one code off the branch that the sweep follows: every start from
    SIDE to REACH stairs before the failed point 40 disagrees."""
    c = FakeCircuit(hard=[40.0], cold=lambda x, up: (FakeCircuit.settle(0, x) + 1) % 4 if x >= 5.0
                    else FakeCircuit.settle(0, x))
    with pytest.raises(S.WindowError, match="cannot start in agreement"):
        run(c, 0.0, 50.0)
    assert c.tran_starts == [40.0 - k for k in range(S.SIDE, S.REACH + 1, S.SIDE)]


def test_forced_window():
    c = FakeCircuit()
    grid, (codes, origin) = run(c, 0.0, 40.0, force=[20])
    (w,) = c.record.windows
    assert w.at == 20.0 and w.failed == [20.0] and codes == truth(0.0, 40.0)


def test_more_than_forty_windows_fail_with_the_count():
    hard = [10.0 * k + 5.0 for k in range(1, 45)]
    c = FakeCircuit(hard=hard)
    with pytest.raises(S.WindowError, match=r"more than 40 windows in this run \(41 needed\)"):
        run(c, 0.0, 460.0)


def test_record_sweep_gives_a_sweep():
    c = FakeCircuit(hard=[11.0])
    n = 40
    sw = c.record_sweep([float(i) for i in range(n + 1)], "test")
    assert isinstance(sw, Sweep) and transitions(sw) == {1: 10.5, 2: 20.5, 3: 30.5}
    assert c.record.stepped == [] and c.record.stairs == 8


def test_hold_halved():
    h = S.Hold().halved()
    assert (h.least, h.more, h.span) == (0.5e-6, 0.25e-6, 125e-9)


# --- ngspice on the Schmitt trigger ---------------------------------------------------------------
def bench(case):
    p = subprocess.run([sys.executable, os.path.join(HERE, "schmitt_bench.py"), case],
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stderr[-2000:]
    return json.loads(p.stdout.strip().splitlines()[-1])


def test_schmitt_staircase_against_a_slow_ramp():
    """The DC sweep cannot follow the trigger's flip either way: a window crosses each, and the
    staircase reads each transition within one stair of a 1 mV/us transient ramp's."""
    r = bench("staircase")
    assert r["stepped"] == []
    ups = [w for w in r["windows"] if w["what"] == "up"]
    downs = [w for w in r["windows"] if w["what"] == "down"]
    assert ups and downs
    assert abs(r["up"] - r["ramp"]["up"]) <= r["stair"]
    assert abs(r["down"] - r["ramp"]["down"]) <= r["stair"]
    assert r["up"] - r["down"] > 0.2          # the hysteresis, the right way round
    for w, t in ((ups[0], r["up"]), (downs[0], r["down"])):
        assert min(w["start"], w["end"]) < t < max(w["start"], w["end"])


def test_schmitt_window_that_cannot_start_fails():
    r = bench("disagree")
    assert not r["ok"] and "cannot start in agreement" in r["error"]
    assert r["cold_codes"] and all(c == 1 for c in r["cold_codes"])


def test_long_pwl_reads_back_as_sent():
    r = bench("pwl")
    assert len(r["sent"]) == 132 and len(r["back"]) == 132
    assert all(abs(a - b) <= 1e-12 * abs(b) for a, b in zip(r["back"], r["sent"]))


def test_stop_halt_is_a_pause_only_where_set():
    r = bench("stops")
    t1, t2 = r["paused_at"]
    assert 1e-6 < t1 < 1.2e-6 and 2e-6 < t2 < 2.3e-6
    assert "without reaching its stop" in r["short"]
    assert "pause requested" in r["plain"] or "iterations" in r["plain"]
