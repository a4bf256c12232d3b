"""The converter's Verilog-A model (model/rastergray.va) and the command bench `model`.

The bench fills the model from block benches run at the corner, in the same ngspice process and
on the same transistor netlists as the other benches ($SIGNOFF_HEADER, $SIGNOFF_NETLIST with
rg_bitcell, the other leaf blocks from ip/):

- `blocks`: one deck holding the macro's blocks with the residue links cut. The reference
  mirror, the trim DAC and the selector bias are the real ones. One swept current x is copied
  (F sources) into the conveyor's input, as a photodiode sinking x out of IIN, and into each of
  the six cells' inputs, cell k getting x + (k - 1) 20 nA so that the six flips fall on different
  sweep points. The conveyor and every cell drive a cell input (rg_term) through a 0 V meter,
  and each cell's RA and RB reach their own sinks through 0 V meters. One coarse sweep of x
  (0 to 14 uA, 50 nA) gives the conveyor's line and each cell's two branches; a fine sweep
  (2 nA) up and down across the flips gives the comparators' flips, their hysteresis and the
  fold's round-off; operating points at words 0, 16 and 31 give IREF_eff against the word.
- The model then runs its long two-way ramp (one DC sweep each way, 1/256 LSB).

The block benches run at the trim's conditions (1.2 V, 27 C, for the model's own trim) and at the
corner's (for the ramp); at tt these are one. At tt the transistors run too: their trim, and the
ramp bench's two-way static sweep at the word that their trim chose and at word 16; the model's
transitions are compared with theirs at both words and in both directions (R10).
"""
import json
import os
import time
from dataclasses import asdict, dataclass

import numpy as np

from .adc import LEAF_BLOCKS, ROOT, STDCELL, defined_subckts
from .linearity import LSB, NCODES, MeasurementError, Sweep, analyse, gray_to_binary, transitions
from .phases import TRIM_TEMP, TRIM_VDD, phase_line
from .trim import I_HI, I_LO, production_trim, word_bits

VA = os.path.join(ROOT, "model", "rastergray.va")
OSDI_MODEL = os.path.join(ROOT, "build", "model", "rastergray.osdi")
MODEL_STEP = LSB / 256       # the model's ramp and trim readings
STAGGER = 20e-9              # cell k's input is x + (k - 1) STAGGER in bench `blocks`
COARSE_TOP, COARSE_STEP = 14e-6, 50e-9
FINE_STEP = 2e-9
FINE_BELOW, FINE_ABOVE = 0.1e-6 + 5 * STAGGER, 0.1e-6
# fitted ranges, in shares of IREF_eff: below the fold from input 0.14 (the floor is 0.15), past
# it while the output is above 0.15; 0.03 either side of the flip is left to the round-off
LOW_START, FLOOR, FOLD_GAP = 0.14, 0.15, 0.03
CELLS = 6


# --- the model's parameters -----------------------------------------------------------------
@dataclass
class Cell:
    iref: float       # IREF_eff at word 16 (A)
    fold: float       # input where the branches meet / IREF_eff
    peak: float       # output there / IREF_eff
    glo: float        # doubling gain below the fold, and its second and third order
    hlo: float
    klo: float
    tlo: float        # fitted range below the fold, in t = u - fold
    ghi: float        # doubling gain past the fold (magnitude), second and third order
    hhi: float
    khi: float
    thi: float
    round: float      # shortfall at the fold (A)
    ymin: float       # the clamp / IREF_eff
    clampw: float     # its softness / IREF_eff
    os: float         # comparator: flip less fold, input current (A)


@dataclass
class Params:
    conv_gain: float
    conv_offset: float    # A
    vin: float            # V
    rin: float            # Ohm
    dac_lo: float         # IREF_eff change a word, share of word 16's
    dac_hi: float
    cells: list           # six Cell

    def card(self, name="rgm"):
        """The .model card of the compiled model."""
        items = [f"conv_gain={self.conv_gain:.8g}", f"conv_offset={self.conv_offset:.8g}",
                 f"vin={self.vin:.8g}", f"rin={self.rin:.8g}", f"dac_lo={self.dac_lo:.8g}",
                 f"dac_hi={self.dac_hi:.8g}"]
        for k, c in enumerate(self.cells, 1):
            items += [f"c{k}_{n}={v:.10g}" for n, v in asdict(c).items()]
        lines = [f".model {name} rastergray"]
        for i in range(0, len(items), 6):
            lines.append("+ " + " ".join(items[i:i + 6]))
        return "\n".join(lines)

    def to_json(self):
        return asdict(self)


def ideal_params(iref=10e-6, floor=1.5e-6):
    """An ideal converter: unity conveyor with the floor, exact doubling, every fold at
    IREF / 2 above the floor, no round-off worth the name, no comparator offset."""
    fl = floor / iref
    cell = Cell(iref=iref, fold=0.5 + fl, peak=1.0 + fl, glo=2.0, hlo=0.0, klo=0.0, tlo=-0.5,
                ghi=2.0, hhi=0.0, khi=0.0, thi=0.5, round=1e-12, ymin=0.05, clampw=0.001, os=0.0)
    return Params(conv_gain=1.0, conv_offset=floor, vin=0.25, rin=1e3, dac_lo=0.009, dac_hi=0.009,
                  cells=[Cell(**asdict(cell)) for _ in range(CELLS)])


# --- the model's equations in Python (the same as model/rastergray.va) -------------------------
def _smin(a, b, s):
    return 0.5 * (a + b - np.sqrt((a - b) ** 2 + s * s))


def _smax(a, b, s):
    return 0.5 * (a + b + np.sqrt((a - b) ** 2 + s * s))


def _side(t, p, g, h, k, t0, t1):
    te = np.clip(t, t0, t1)
    return p + g * te + h * te ** 2 + k * te ** 3 + (g + 2 * h * te + 3 * k * te ** 2) * (t - te)


def cell_out(c, x, ie):
    """Cell c's output current for input x with reference ie (A)."""
    t = np.asarray(x) / ie - c.fold
    y = _smin(_side(t, c.peak, c.glo, c.hlo, c.klo, c.tlo, 0.0),
              _side(t, c.peak, -c.ghi, c.hhi, c.khi, 0.0, c.thi), 2 * c.round / ie)
    return ie * _smax(y, c.ymin, c.clampw)


def iref_eff(p, c, word):
    dw = (word - 16) * (p.dac_lo if word < 16 else p.dac_hi)
    return c.iref * (1 + dw)


def bits_of(p, iph, word):
    """The Gray bits (G5 first) for photocurrents iph, from the equations."""
    x = p.conv_gain * np.asarray(iph, dtype=float) + p.conv_offset
    out = []
    for c in p.cells:
        ie = iref_eff(p, c, word)
        out.append((x > ie * c.fold + c.os).astype(int))
        x = cell_out(c, x, ie)
    return out


# --- fitting the block benches ----------------------------------------------------------------
def crossing(x, v, level, rising):
    """First input at which v passes level (rising or falling), interpolated; None if never."""
    for i in range(1, len(x)):
        a, b = v[i - 1], v[i]
        if (a < level <= b) if rising else (a >= level > b):
            return x[i - 1] + (level - a) * (x[i] - x[i - 1]) / (b - a)
    return None


def fit_conveyor(iph, out, v_iin, top=11e-6):
    """Least-squares line of the conveyor's output over iph = 0..top; IIN's voltage at 0 and its
    slope. Returns (gain, offset, vin, rin, largest residue in A)."""
    iph, out, v_iin = map(np.asarray, (iph, out, v_iin))
    m = (iph >= 0) & (iph <= top * (1 + 1e-9))
    if m.sum() < 10:
        raise MeasurementError("conveyor: fewer than 10 points over its range")
    g, o = np.polyfit(iph[m], out[m], 1)
    sv, v0 = np.polyfit(iph[m], v_iin[m], 1)
    if not 0.5 < g < 1.5:
        raise MeasurementError(f"conveyor: gain {g:.4f} is no conveyor's")
    res = float(np.max(np.abs(np.polyval([g, o], iph[m]) - out[m])))
    return float(g), float(o), float(v0), float(max(-sv, 1.0)), res


def _shift(poly, u0):
    """Coefficients (c0, c1, c2, c3) of a cubic in u (numpy order) re-centred at u0, lowest first."""
    p = np.poly1d(poly)
    return [float(p(u0)), float(p.deriv(1)(u0)), float(p.deriv(2)(u0) / 2), float(p.deriv(3)(u0) / 6)]


def fit_cell(ie, x, y, xf, yf, gf, xd, gd, vdd, rounds=4):
    """One cell from bench `blocks`: x, y the coarse sweep (input, output, A); xf, yf, gf the fine
    up sweep (input, output, G); xd, gd the fine down sweep. Returns (Cell, notes) where notes
    holds the fit's residues and the hysteresis (A).

    Each branch is a cubic fitted away from the fold; where they meet is the fold, and the fine
    sweep's shortfall there is the round-off. The clamp is the least output past full scale, with
    the softness that fits the points past the upper branch's end. The round-off and the clamp
    also reach a little into the fitted ranges, so the branches are fitted again to the data less
    what these two add, a few times over."""
    x, y, xf, yf, gf, xd, gd = map(np.asarray, (x, y, xf, yf, gf, xd, gd))
    up = crossing(xf, gf, vdd / 2, True)
    dn = crossing(xd, gd, vdd / 2, False)
    if up is None or dn is None:
        raise MeasurementError("a cell's flip is not inside the fine sweep")
    u, v = x / ie, y / ie
    uflip = up / ie
    lo = (u >= LOW_START) & (u <= uflip - FOLD_GAP)
    hi_all = u >= uflip + FOLD_GAP
    # the upper branch runs until the output first falls to the floor
    below = np.nonzero(hi_all & (v < FLOOR))[0]
    if not len(below):
        raise MeasurementError("a cell's output never reaches its clamp in the sweep")
    end = below[0]
    hi = hi_all & (np.arange(len(u)) < end)
    tail = np.arange(len(u)) >= end
    if lo.sum() < 8 or hi.sum() < 8 or tail.sum() < 3:
        raise MeasurementError("too few points on a side of the fold or past full scale")
    ymin = float(v[tail].min())
    widths = np.geomspace(1e-4, 0.3, 120)
    corr = np.zeros_like(v)
    for _ in range(rounds):
        plo, phi = np.polyfit(u[lo], (v + corr)[lo], 3), np.polyfit(u[hi], (v + corr)[hi], 3)
        roots = np.roots(plo - phi)
        roots = roots[np.abs(roots.imag) < 1e-9].real
        roots = roots[np.abs(roots - uflip) < FOLD_GAP]
        if not len(roots):
            raise MeasurementError("a cell's branches do not meet near its flip")
        uf = float(roots[np.argmin(np.abs(roots - uflip))])
        c_lo, c_hi = _shift(plo, uf), _shift(phi, uf)
        xfold = uf * ie
        if not xf[0] <= xfold <= xf[-1]:
            raise MeasurementError("a cell's fold is not inside the fine sweep")
        round_ = ie * c_lo[0] - float(np.interp(xfold, xf, yf))
        if round_ <= 0:
            raise MeasurementError("a cell's fold has no round-off: its output at the fold is "
                                   "above both branches")
        tlo, thi = float(u[lo][0] - uf), float(u[hi][-1] - uf)
        t = u - uf
        a = _side(t, c_lo[0], c_lo[1], c_lo[2], c_lo[3], tlo, 0.0)
        b = _side(t, *c_hi, 0.0, thi)
        folded = _smin(a, b, 2 * round_ / ie)
        err = [np.max(np.abs(_smax(folded[tail], ymin, w) - v[tail])) for w in widths]
        cw = float(widths[int(np.argmin(err))])
        corr = np.minimum(a, b) - _smax(folded, ymin, cw)
    cell = Cell(iref=float(ie), fold=uf, peak=c_lo[0], glo=c_lo[1], hlo=c_lo[2], klo=c_lo[3],
                tlo=tlo, ghi=-c_hi[1], hhi=c_hi[2], khi=c_hi[3], thi=thi, round=float(round_),
                ymin=ymin, clampw=cw, os=float(up - xfold))
    fitted = ie * _smax(folded, ymin, cw)
    res_lo = float(np.max(np.abs(fitted - y)[lo]))
    res_hi = float(np.max(np.abs(fitted - y)[hi]))
    return cell, {"res_lo": res_lo, "res_hi": res_hi, "hysteresis": float(up - dn),
                  "clamp_err": float(min(err)) * ie}


def dac_slopes(ie0, ie16, ie31):
    """IREF_eff's change a word below and above word 16, as shares of word 16's."""
    lo, hi = (ie16 - ie0) / 16 / ie16, (ie31 - ie16) / 15 / ie16
    if not (0.002 < lo < 0.02 and 0.002 < hi < 0.02):
        raise MeasurementError(f"IREF_eff against the word is no trim DAC's: {lo:.4f}, {hi:.4f} a word")
    return lo, hi


# --- decks ------------------------------------------------------------------------------------
def blocks_deck(header, netlist):
    """The deck of bench `blocks` (see the module's docstring)."""
    have = defined_subckts(netlist)
    rest = [os.path.join(ROOT, "ip", b + ".spice") for b in LEAF_BLOCKS if b not in have]
    L = ["* model blocks: the macro's blocks with the residue links cut (written by rastergray.model)",
         f".include {header}", f".include {netlist}"]
    L += [f".include {p}" for p in rest]
    L += [f".include {os.path.join(ROOT, 'benches', 'rg_bench.inc')}", f".include {STDCELL}",
          ".options method=gear reltol=1e-4",
          "Vvdd VDD 0 dc {vdd}",
          "Xiref VDD IREF 0 rg_iref iref=10u"]
    L += [f"Vt{b} TRIM{b} 0 dc 0" for b in range(4, -1, -1)]
    sinks = " ".join(f"R{k}A R{k}B" for k in range(1, CELLS + 1))
    L += [f"Xref VDD 0 IREF IDAC {sinks} IBC IBS IU rg_refmirror",
          "Xdac VDD 0 IU TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IDAC rg_trimdac",
          "Xsel VDD 0 IBS VSEL VSN VSP VAX rg_selbias",
          "* the swept current x, measured by Vx and copied by the F sources",
          "Ix 0 XS dc 0",
          "Vx XS 0 dc 0",
          "* conveyor: a photodiode sinking x out of IIN; its output into a cell input",
          "F0 IIN 0 Vx 1",
          "Xpd IIN 0 rg_pd cpd=3p",
          "Xconv VDD 0 IIN IIN R0 IBC rg_conveyor",
          "Vm0 R0 L0 dc 0",
          "Xt0 VDD 0 L0 rg_term",
          "* the six cells: input x + (k-1) 20 nA, own sinks, one selector bias, a cell input as load"]
    for k in range(1, CELLS + 1):
        g = f"G{CELLS - k}"
        L += [f"F{k} 0 I{k} Vx 1",
              f"Io{k} 0 I{k} dc {(k - 1) * STAGGER:.3e}",
              f"Vra{k} A{k} R{k}A dc 0",
              f"Vrb{k} B{k} R{k}B dc 0",
              f"Xc{k} VDD 0 I{k} O{k} A{k} B{k} VSEL VSN VSP VAX {g} rg_bitcell",
              f"Vm{k} O{k} L{k} dc 0",
              f"Xt{k} VDD 0 L{k} rg_term",
              f"Xl{k} {g} VDD 0 rg_gload"]
    L += ["Btemp tsense 0 V=temper", ".end"]
    return "\n".join(L) + "\n"


def model_deck(params):
    return "\n".join([
        "* rastergray model ramp (written by rastergray.model)",
        params.card("rgm"),
        "Vvdd VDD 0 dc 1.2",
        "Ipd IIN 0 dc 0",
    ] + [f"Vt{b} TRIM{b} 0 dc 0" for b in range(4, -1, -1)] + [
        "Nadc VDD 0 IIN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 G5 G4 G3 G2 G1 G0 rgm",
        ".end"]) + "\n"


# --- running them -----------------------------------------------------------------------------
class Blocks:
    """Bench `blocks` in the given ngspice instance."""

    def __init__(self, ng, workdir, header, netlist, log=print):
        self.ng, self.log, self.dir = ng, log, workdir
        text = blocks_deck(header, netlist)
        with open(os.path.join(workdir, "model_blocks.sp"), "w") as f:
            f.write(text)
        ng.load(text)
        self.stepped = 0

    def _conditions(self, temp, vdd, word):
        self.ng.cmd("reset")
        self.ng.cmd(f"option temp={temp}")
        self.ng.cmd(f"alter vvdd dc={vdd}")
        for i, b in enumerate(word_bits(word)):
            self.ng.cmd(f"alter vt{4 - i} dc={b * vdd}")

    def _dc(self, start, stop, step, what):
        n = int(round(abs(stop - start) / step))
        s = step if stop > start else -step
        self.stepped += len(self.ng.cmd(f"dc ix {start:.9e} {start + n * s + s / 2:.9e} {s:.9e}", what))
        got = self.ng.vector("i-sweep")
        if len(got) != n + 1:
            raise MeasurementError(f"{what}: {len(got)} points, {n + 1} asked for")
        return got

    def _phase(self, name):
        self.log(phase_line(name, self.ng.value("v(tsense)", 0), self.ng.value("v(vdd)", 0)))

    def measure(self, temp, vdd, phase):
        """All of the model's parameters at (temp, vdd); prints a phase line for each analysis."""
        ng = self.ng
        ie = {}
        for w in (0, 31, 16):
            self._conditions(temp, vdd, w)
            ng.cmd("alter ix dc=3e-6")
            ng.cmd("op", f"blocks: operating point at word {w}")
            self._phase(phase)
            ie[w] = [0.5 * (ng.value(f"i(vra{k})", 0) + ng.value(f"i(vrb{k})", 0))
                     for k in range(1, CELLS + 1)]
        lo, hi = dac_slopes(*(float(np.mean(ie[w])) for w in (0, 16, 31)))
        # coarse sweep at word 16 (its conditions are still set)
        x = self._dc(0.0, COARSE_TOP, COARSE_STEP, "blocks: coarse sweep")
        self._phase(phase)
        out = [ng.vector(f"i(vm{k})") for k in range(CELLS + 1)]
        v_iin = ng.vector("v(iin)")
        flips = [crossing(x, ng.vector(f"v(g{CELLS - k})"), vdd / 2, True) for k in range(1, CELLS + 1)]
        if None in flips:
            raise MeasurementError(f"blocks: cell {flips.index(None) + 1} does not flip in the coarse sweep")
        # the fine window: cell 1's flip less FINE_BELOW (which holds the other cells' stagger) to
        # its flip plus FINE_ABOVE, widened to FINE_ABOVE beyond every cell's flip where mismatch
        # moves a flip further than its stagger (a mismatch sample)
        lo_x = min(flips[0] - FINE_BELOW, min(flips) - FINE_ABOVE)
        hi_x = max(flips[0] + FINE_ABOVE, max(flips) + FINE_ABOVE)
        xf = self._dc(lo_x, hi_x, FINE_STEP, "blocks: fine sweep up")
        self._phase(phase)
        yf = [ng.vector(f"i(vm{k})") for k in range(1, CELLS + 1)]
        gf = [ng.vector(f"v(g{CELLS - k})") for k in range(1, CELLS + 1)]
        xd = self._dc(hi_x, lo_x, FINE_STEP, "blocks: fine sweep down")
        self._phase(phase)
        gd = [ng.vector(f"v(g{CELLS - k})") for k in range(1, CELLS + 1)]
        with open(os.path.join(self.dir, f"model_blocks_{phase}.json"), "w") as f:
            json.dump({"temp": temp, "vdd": vdd, "ie": ie, "x": x, "out": out, "v_iin": v_iin,
                       "xf": xf, "yf": yf, "gf": gf, "xd": xd, "gd": gd}, f)
        gain, offset, vin, rin, res = fit_conveyor(x, out[0], v_iin)
        cells, notes = [], []
        for k in range(1, CELLS + 1):
            d = (k - 1) * STAGGER
            c, n = fit_cell(ie[16][k - 1], [v + d for v in x], out[k], [v + d for v in xf], yf[k - 1],
                            gf[k - 1], [v + d for v in xd], gd[k - 1], vdd)
            cells.append(c)
            notes.append(n)
        p = Params(conv_gain=gain, conv_offset=offset, vin=vin, rin=rin, dac_lo=lo, dac_hi=hi,
                   cells=cells)
        self.log(f"blocks at {temp:g} C, {vdd:g} V: conveyor gain {gain:.5f}, offset "
                 f"{offset * 1e6:.4f} uA (line within {res * 1e9:.2f} nA); IREF_eff {ie[0][0] * 1e6:.3f} / "
                 f"{ie[16][0] * 1e6:.3f} / {ie[31][0] * 1e6:.3f} uA at words 0 / 16 / 31 (cell 1)")
        for k, (c, n) in enumerate(zip(cells, notes), 1):
            self.log(f"  cell {k}: IREF_eff {c.iref * 1e6:.4f} uA, fold {c.fold:.5f}, peak {c.peak:.5f}, "
                     f"gain {c.glo:.5f} / {c.ghi:.5f}, round-off {c.round * 1e9:.1f} nA, comparator "
                     f"{c.os * 1e9:+.2f} nA, hysteresis {n['hysteresis'] * 1e9:.2f} nA, fit within "
                     f"{n['res_lo'] * 1e9:.1f} / {n['res_hi'] * 1e9:.1f} nA, clamp {n['clamp_err'] * 1e9:.0f} nA")
        return p


def codes_at_half(cols, vdd):
    """Codes from the model's six outputs (G5 first), each bit decided at VDD / 2."""
    return [gray_to_binary([int(c[i] > vdd / 2) for c in cols]) for i in range(len(cols[0]))]


class Model:
    """The compiled model in the given ngspice instance."""

    def __init__(self, ng, workdir, osdi=OSDI_MODEL):
        if not os.path.exists(osdi):
            raise MeasurementError(f"{osdi} is missing: make model")
        if os.path.getmtime(osdi) < os.path.getmtime(VA):
            raise MeasurementError(f"{osdi} is older than {VA}: make model")
        self.ng, self.dir = ng, workdir
        ng.cmd(f"osdi {osdi}")
        self.params = None
        self.word = 16

    def load(self, params, tag):
        text = model_deck(params)
        with open(os.path.join(self.dir, f"model_{tag}.sp"), "w") as f:
            f.write(text)
        with open(os.path.join(self.dir, f"model_{tag}.json"), "w") as f:
            json.dump(params.to_json(), f, indent=1)
        self.ng.load(text)
        self.params = params
        self.set_word(self.word)

    def set_word(self, word):
        for i, b in enumerate(word_bits(word)):
            self.ng.cmd(f"alter vt{4 - i} dc={b * 1.2}")
        self.word = word

    def sweep(self, start, stop, step=MODEL_STEP):
        n = int(round(abs(stop - start) / step))
        s = step if stop > start else -step
        stepped = self.ng.cmd(f"dc ipd {start:.9e} {start + n * s + s / 2:.9e} {s:.9e}", "model sweep")
        if stepped:
            raise MeasurementError("model sweep: a point needed gmin or source stepping")
        x = self.ng.vector("i-sweep")
        if len(x) != n + 1:
            raise MeasurementError(f"model sweep: {len(x)} points, {n + 1} asked for")
        cols = [self.ng.vector(f"v(g{g})") for g in range(5, -1, -1)]
        return Sweep(x, codes_at_half(cols, 1.2))

    def read_codes(self, word):
        """The production tester's read (rastergray.trim.production_trim) on the model: the codes
        at I_LO and I_HI, in one two-point sweep from below."""
        self.set_word(word)
        return tuple(self.sweep(I_LO, I_HI, step=I_HI - I_LO).codes)

    def two_way(self, top):
        up = self.sweep(0.0, top)
        down = self.sweep(top, 0.0)
        return up, down


def largest_difference(a, b):
    """Largest |a_k - b_k| over k = 1..63, in LSB; a transition missing on either side fails."""
    miss = [k for k in range(1, NCODES) if k not in a or k not in b]
    if miss:
        raise MeasurementError(f"transitions missing for the comparison: {miss[:5]}")
    return max(abs(a[k] - b[k]) for k in range(1, NCODES)) / LSB


def model(b):
    from .benches import SWEEP_TOP
    t_start = time.time()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasurementError("missing environment 'SIGNOFF_CORNER'")
    at_tt = corner == "tt"
    # transistors first, while the converter's circuit is ngspice's current one
    trans = {}
    if at_tt:
        tr = b.do_trim()
        b.measure_conditions()
        for w in dict.fromkeys((tr.word, 16)):
            b.conv.set_word(w)
            up = b.conv.sweep(0.0, SWEEP_TOP)
            b.conv.report_phase("measure")
            down = b.conv.sweep(SWEEP_TOP, 0.0)
            b.conv.report_phase("measure")
            trans[w] = (transitions(up), transitions(down))
        if b.conv.record.stepped:
            raise MeasurementError(f"transistor ramps: {len(b.conv.record.stepped)} points came from "
                                   "gmin or source stepping")
        b.say(f"transistor ramps: {time.time() - t_start:.0f} s")
    t_blocks = time.time()
    blocks = Blocks(b.conv.ng, b.dir, b.header, b.netlist, log=b.say)
    p_trim = blocks.measure(TRIM_TEMP, TRIM_VDD, "trim")
    if abs(b.temp - TRIM_TEMP) < 1e-9 and abs(b.vdd - TRIM_VDD) < 1e-9:
        p_meas = p_trim
    else:
        p_meas = blocks.measure(b.temp, b.vdd, "measure")
    if blocks.stepped:
        b.say(f"blocks: {blocks.stepped} points needed gmin or source stepping")
    b.say(f"block benches: {time.time() - t_blocks:.0f} s")
    m = Model(b.conv.ng, b.dir)
    m.load(p_trim, "trim")
    mt = production_trim(m.read_codes)
    b.say(f"model trim {'passed' if mt.ok else 'FAILED: ' + mt.reason}: word {mt.word}, "
          f"{mt.forced_currents} forced currents")
    m.load(p_meas, "measure")
    m.set_word(mt.word)
    up, down = m.two_way(SWEEP_TOP)
    res = analyse(up, down)
    # the transitions (A) of this run, read by the yield run's per-copy miss probability (mc.py)
    with open(os.path.join(b.dir, "model_transitions.json"), "w") as f:
        json.dump({"up": {str(k): v for k, v in res.t_up.items()},
                   "down": {str(k): v for k, v in res.t_down.items()}}, f)
    # as the ramp bench's no_missing (R5): a failed trim prints 0; read by the model's yield run
    b.figure("model_no_missing", res.no_missing if mt.ok else 0, "{:d}")
    if res.inl_max_lsb is None:
        raise MeasurementError(f"model ramp: {res.note}")
    b.figure("model_trim_word", mt.word, "{:d}")
    b.figure("model_dnl_max_lsb", res.dnl_max_lsb)
    b.figure("inl_max_lsb", res.inl_max_lsb)
    if at_tt:
        worst, record = {}, {}
        for w, (t_up, t_dn) in trans.items():
            m.set_word(w)
            mu, md = m.two_way(SWEEP_TOP)
            m_up, m_dn = transitions(mu), transitions(md)
            record[w] = {"transistors": [t_up, t_dn], "model": [m_up, m_dn]}
            worst[w] = max(largest_difference(m_up, t_up), largest_difference(m_dn, t_dn))
        with open(os.path.join(b.dir, "model_match.json"), "w") as f:
            json.dump(record, f)
        b.figure("match_chosen_lsb", worst[tr.word])
        b.figure("match_w16_lsb", worst[16])
        b.figure("match_lsb", max(worst.values()))
    b.say(f"model bench: {time.time() - t_start:.0f} s")
    if not mt.ok:
        raise MeasurementError("the model's trim failed: " + mt.reason)
