"""Static sweeps that continue from point to point, and the transient staircase that crosses a point
that DC continuation cannot reach (R1, R22, R29).

A static sweep is one DC analysis per direction on a uniform grid, each point continuing from the
one before; only its first point is found cold. Where a comparator swings rail to rail in one step,
Newton from the point before fails with the kit's PSP (no voltage limiting), and ngspice's gmin or
source stepping then finds some solution, not necessarily the one that the circuit reaches. Such a
point is crossed by a window of transient staircase in the sweep's own direction, because a
transient carries the circuit's state as the silicon does (ngspice keeps it across `stop when`,
`alter` and `resume`; `op`, `dc` and a new `tran` start cold):

- the window starts SIDE stairs (1/8 LSB at 1/32-LSB steps) before the failed point, from a cold
  operating point (a new `tran`) whose node voltages agree with the continued sweep's solution
  there within AGREE (1 mV) on every saved node; else the start moves back by SIDE stairs, up to
  REACH (1 LSB), never before the sweep's first point or the end of the window before;
- the input moves in stairs of one grid step with EDGE (10 ns) edges, each held HOLD (1 us) and
  then on in steps of 0.5 us until no saved node moves more than SETTLE_TOL (0.1 mV) over the
  last 250 ns (Hold), at most HOLD_MAX (200 us of simulated time; over range at ss_cold the
  cut-off output nodes of the clamped cells took up to 35 us);
- the window ends SIDE stairs past the failed point (or past the last failed point inside it),
  where its state must agree within AGREE with the solution from which DC continuation resumes:
  the same DC analysis's own solution there; else the end moves on by SIDE stairs. A window
  whose state agrees with none carries on, to the sweep's end (where nothing resumes) or to
  CARRY_MAX stairs (8 LSB) past the last failed point: where a cell's input lies past its full
  scale, its Q clamps and its output node MD carries only MO's off current, so a transient
  leaves MD millivolts from its DC solution (13 mV after 250 us of staircase over range at
  ss_cold) until the cell conducts again. Past CARRY_MAX, DC continuation resumes from a new
  analysis started cold at the first end candidate, up to REACH past the last failed point,
  whose solution agrees.

A window that cannot start or end in agreement, a stair that does not settle, or more than
WINDOWS_MAX windows in one run fails with a WindowError that says so, never a time-out. The reported
transfer holds the DC points and the stairs; every point carries its origin, so the figure
stepped_points counts what came from gmin or source stepping (always none where the windows
succeeded). The cost of a cold operating point against a transient carried from window to window
was measured (doc/bench-times.md): at ss_cold on the extracted cell a cold operating point took 4 to
6 s, and moving a carried transient 44 LSB took 6 s (a 10 ns jump, then held until settled) to 17 s
(a 10 LSB/us ramp), so each window starts from its own cold operating point.

The class is a mixin: the circuit supplies ng (rastergray.ngshared.NgSpice), SOURCE (the swept
source, 'ipd' or 'vin'), fresh() (a reset to its conditions), _drive_sources() (the constant PWLs
of its other sources for a transient) and code_at(index) / codes() (its output at one point or
every point of the current plot).
"""
import time
from dataclasses import dataclass, field

import numpy as np

from .linearity import MeasurementError, Sweep
from .ngshared import SpiceError

SIDE = 4                # stairs either side of a failed point (1/8 LSB at 1/32-LSB steps)
REACH = 32              # farthest move of a window's start back, or of its end on (1 LSB)
EDGE = 10e-9            # a stair's edge
TSTEP, TMAX = 10e-9, 100e-9   # the transient's print step and largest time step
TSTOP = 1.0             # a transient that never reaches this is paused long before it
AGREE = 1e-3            # V, on every saved node
SETTLE_TOL = 1e-4       # V over SETTLE_SPAN: settled
WINDOWS_MAX = 40        # windows in one run (R29)
HOLD_MAX = 200e-6       # longest hold of one stair, in simulated time: past it the stair fails
CARRY_MAX = 256         # stairs a window may carry on past its last failed point (8 LSB)


@dataclass(frozen=True)
class Hold:
    """How long a stair is held: at least `least`, then on in steps of `more` until no saved node
    moves more than SETTLE_TOL over the last `span`. R1's test for the staircase halves all three."""
    least: float = 1e-6
    more: float = 0.5e-6
    span: float = 250e-9

    def halved(self):
        return Hold(self.least / 2, self.more / 2, self.span / 2)


class WindowError(MeasurementError):
    """A window of the staircase could not start or end in agreement, a stair did not settle, or a
    run needed more windows than allowed."""


@dataclass
class Analysis:
    """One DC analysis from grid index `first` to the grid's end (or as far as it got)."""
    first: int
    codes: list                 # at its points, in order
    failed: set                 # grid indices past its first that needed stepping, or where it ended
    names: list                 # node voltages saved
    states: np.ndarray          # [point, node]

    @property
    def last(self):
        return self.first + len(self.codes) - 1

    def state(self, k):
        return self.states[k - self.first]


@dataclass
class Window:
    """One window of the staircase, for the bench's record."""
    what: str
    at: float                   # the input of the point that opened it (failed, or forced)
    failed: list                # inputs of the failed (or forced) points that its stairs cross
    start: float
    end: float
    stairs: int = 0
    holds: int = 0
    seconds: float = 0.0
    restarted: bool = False     # DC continuation resumed from a new analysis, not the old one


@dataclass
class Record:
    """What the static sweeps of a run did: DC points, windows and stairs."""
    points: int = 0
    windows: list = field(default_factory=list)
    stepped: list = field(default_factory=list)   # (what, input) of reported points from stepping

    @property
    def stairs(self):
        return sum(w.stairs for w in self.windows)

    @property
    def stair_seconds(self):
        return sum(w.seconds for w in self.windows)


def largest_difference(names, a, b):
    """Largest |a - b| over the nodes, and the node where it is."""
    d = np.abs(a - b)
    i = int(np.argmax(d))
    return float(d[i]), names[i]


class ContinuedSweep:
    """Static sweeps by DC continuation, with the transient staircase where continuation fails."""

    SOURCE = "ipd"
    hold = Hold()
    windows_max = WINDOWS_MAX       # a record that forces a window at every transition sets more

    # --- DC ------------------------------------------------------------------------------------
    def _sweep_vector(self):
        return "i-sweep" if self.SOURCE.lower().startswith("i") else "v-sweep"

    def _prepare(self, x):
        """A fresh circuit before an analysis whose first point lies at input x, every source's
        PWL holding its DC value: where a point fails all stepping, ngspice falls back on a
        transient operating point, which runs on the sources' PWLs, not their DC values (a cold
        first point at 11 uA once came back with the trim pins at 0 V). In a DC sweep the swept
        source's PWL holds the first input; a later point solved that way is a failed point,
        crossed by a window."""
        self.fresh()
        self._drive_sources()
        self.ng.set_pwl(self.SOURCE, [(0.0, x), (1.0, x)])
        self.ng.cmd(f"alter {self.SOURCE} dc={x:.12e}")

    def _dc(self, grid, first, what, stop=None):
        """One DC analysis from grid[first] to grid[stop] (the grid's end), each point continuing
        from the one before and the first found cold. An analysis that stops at a point that no
        stepping reaches keeps its points so far and marks that point failed."""
        xs = grid[first:] if stop is None else grid[first:stop + 1]
        if len(xs) < 2:
            raise MeasurementError(f"{what}: a DC analysis needs two points")
        self._prepare(xs[0])
        step = xs[1] - xs[0]
        plot = self.ng.cur_plot()
        ended = None
        try:
            stepped = self.ng.cmd(f"dc {self.SOURCE} {xs[0]:.12e} {xs[-1] + step / 2:.12e} {step:.12e}",
                                  what)
        except SpiceError:
            if self.ng.cur_plot() == plot:
                raise
            stepped = sorted({k for k in self.ng.stepped_at if k > 0})
            ended = len(self.ng.vector(self._sweep_vector()))
            if ended < 1:
                raise
        got = self.ng.vector(self._sweep_vector())
        n = len(xs) if ended is None else ended
        if len(got) != n or abs(got[0] - xs[0]) > abs(step) / 4:
            raise MeasurementError(f"{what}: DC analysis returned {len(got)} points, {n} asked for")
        self.record.points += n
        names = [v for v in self.ng.voltage_names() if v != self._sweep_vector()]
        states = np.stack([self.ng.array(v) for v in names], axis=1)
        failed = {first + k for k in stepped if k < n}
        if ended is not None:
            failed.add(first + ended)
        return Analysis(first, self.codes(), failed, names, states)

    # --- transient staircase -------------------------------------------------------------------
    def _tran_start(self, x, names):
        """A new transient at input x: its cold operating point, the state there on `names`."""
        self._prepare(x)
        self._t = self.ng.run_until(f"tran {TSTEP:.3e} {TSTOP:.3e} 0 {TMAX:.3e}", EDGE,
                                    "staircase: operating point")
        have = set(self.ng.voltage_names())
        missing = [n for n in names if n not in have]
        if missing:
            raise WindowError(f"the transient does not save {len(missing)} nodes of the DC analysis, "
                              f"such as {missing[0]}")
        return self.ng.state(names, 0)

    def _movement(self, names, span):
        """The largest move of a node over the last span of the transient, and the node."""
        time_ = self.ng.array("time")
        j = int(np.searchsorted(time_, time_[-1] - span, side="right")) - 1
        if j < 0:
            return float("inf"), "-"
        return largest_difference(names, self.ng.state(names, -1), self.ng.state(names, j))

    def _stair(self, x0, x1, names, w):
        """The input from x0 to x1 with an EDGE edge, held until every node has settled; returns
        the code and the state at the end of the hold."""
        t = self._t
        self.ng.set_pwl(self.SOURCE, [(0.0, x0), (t, x0), (t + EDGE, x1)])
        t_edge = t
        t = self.ng.run_until("resume", t + EDGE + self.hold.least, "staircase: stair")
        holds = 1
        while True:
            moved, node = self._movement(names, self.hold.span)
            if moved <= SETTLE_TOL:
                break
            if t - t_edge > HOLD_MAX:
                raise WindowError(f"{w.what}: a stair at {x1:.6e} did not settle after {holds} holds "
                                  f"({t - t_edge:.3e} s): {node} still moved {moved * 1e3:.3f} mV "
                                  f"in the last {self.hold.span * 1e9:.0f} ns")
            t = self.ng.run_until("resume", t + max(self.hold.more, (t - t_edge) / 4),
                                  "staircase: stair")
            holds += 1
        self._t = t
        w.stairs += 1
        w.holds += holds
        return self.code_at(-1), self.ng.state(names, -1)

    # --- the sweep -----------------------------------------------------------------------------
    def continued_sweep(self, grid, what, force=()):
        """The static sweep through grid (uniform, in its direction): DC continuation, and a window
        of staircase across every point that continuation cannot reach, or that `force` names
        (grid indices; for tests and records). Returns (codes, origins): origin 'dc', 'stair' or
        'stepped' for each point."""
        n = len(grid)
        codes, origin = [None] * n, [None] * n
        forced = set(force)
        a = self._dc(grid, 0, what)
        taken = 0                   # points before this index are in the reported transfer
        floor = 0                   # no window starts before this index
        while True:
            ahead = sorted(k for k in (a.failed | forced) if k >= max(taken, a.first + 1))
            if not ahead:
                self._take(a, taken, n, codes, origin)
                break
            f = ahead[0]
            self._take(a, taken, f, codes, origin)
            a, taken = self._window(grid, a, f, a.failed | forced, floor, codes, origin, what)
            floor = taken - 1
        return codes, origin

    def _take(self, a, lo, hi, codes, origin):
        for k in range(lo, hi):
            if k > a.last:
                raise MeasurementError("a DC analysis ended before the point it was to give")
            codes[k] = a.codes[k - a.first]
            origin[k] = "stepped" if k in a.failed else "dc"

    def _window(self, grid, a, f, failed, floor, codes, origin, what):
        """The window across the failed point f of analysis a. Returns the analysis from which the
        sweep goes on and the first index after the window."""
        n = len(grid)
        if len(self.record.windows) >= self.windows_max:
            raise WindowError(f"{what}: more than {self.windows_max} windows in this run "
                              f"({len(self.record.windows) + 1} needed)")
        w = Window(what, grid[f], [], 0.0, 0.0)
        self.record.windows.append(w)
        t0 = time.time()
        # start: a cold operating point that agrees with the continued sweep
        lo = max(f - REACH, floor, a.first)
        s = max(f - SIDE, lo)
        while True:
            here = self._tran_start(grid[s], a.names)
            d, node = largest_difference(a.names, here, a.state(s))
            if d <= AGREE:
                break
            if s <= lo:
                raise WindowError(
                    f"{what}: the window across {grid[f]:.6e} cannot start in agreement: the cold "
                    f"operating point at {grid[s]:.6e} differs from the continued sweep by "
                    f"{d * 1e3:.3f} mV at {node} ({f - s} stairs before the failed point; it may move "
                    f"back {REACH}, not before the sweep's first point or the last window)")
            s = max(s - SIDE, lo)
        w.start = grid[s]
        # stairs: the end candidates lie SIDE stairs past the last failed point met, then every
        # SIDE stairs; the first whose state agrees with the continued analysis ends the window.
        # The window carries on while none agrees, to the sweep's end or CARRY_MAX stairs past
        # the last failed point
        last_fail, ends, k, d, node = f, {}, s, None, "-"
        while True:
            k += 1
            codes[k], state = self._stair(grid[k - 1], grid[k], a.names, w)
            origin[k] = "stair"
            if k in failed:
                last_fail, ends = k, {}
                w.failed.append(grid[k])
            w.end, w.seconds = grid[k], time.time() - t0
            if k == n - 1:
                return a, n         # the sweep ends inside the window: nothing resumes
            past = k - last_fail
            if past < SIDE or past % SIDE:
                continue
            if past <= REACH:
                ends[k] = state     # candidates for a new analysis, up to REACH past
            if k <= a.last:
                d, node = largest_difference(a.names, state, a.state(k))
                if d <= AGREE:
                    return a, k + 1
            if past >= CARRY_MAX:
                break
        # no agreement with the continued analysis: a new analysis started cold at an end
        for e in sorted(ends):
            b = self._dc(grid, e, what, stop=e + 1)
            d, node = largest_difference(b.names, ends[e], b.state(e))
            if d <= AGREE:
                b = self._dc(grid, e, what)
                d2, _ = largest_difference(b.names, ends[e], b.state(e))
                if d2 > AGREE:
                    raise WindowError(f"{what}: two cold starts at {grid[e]:.6e} differ")
                w.end, w.seconds, w.restarted = grid[e], time.time() - t0, True
                for j in range(e + 1, k + 1):
                    origin[j] = None    # the stairs past e give way to the new analysis
                return b, e + 1
        raise WindowError(
            f"{what}: the window across {grid[f]:.6e} cannot end in agreement: up to {grid[k]:.6e} "
            f"({k - last_fail} stairs past the last failed point) the staircase differs from the "
            f"continued sweep, and up to {REACH} stairs past it from a cold DC start too (last: "
            f"{d * 1e3:.3f} mV at {node})")

    def record_sweep(self, grid, what, force=()):
        """The continued sweep as a Sweep; the points from stepping go into the record."""
        codes, origin = self.continued_sweep(grid, what, force)
        self.record.stepped += [(what, x) for x, o in zip(grid, origin) if o == "stepped"]
        return Sweep(grid, codes)
