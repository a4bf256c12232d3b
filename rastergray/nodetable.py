"""The bit cell's node table and the chain's settling estimate (architecture, Speed; design review
R8, R17, R18).

    python3 -m rastergray.nodetable [--corner ss_cold] [--out build/nodetable]
                                    [--measured ss_cold=ZERO/FULL ...] [--tables-only]

For each node of the residue path of the six cells, the conveyor's IIN and D and cell 1's
comparator nodes K and KB: its capacitance C, its smallest current in the step to the centre of
code 32 (from zero and from full scale) and tau = C / g at that current, at ss_cold and ss_hot.
The whole converter (the ip/ schematics at trim word 17, the word the production trim chooses at
every corner) is solved at four operating points: input 0, 10 uA, the centre of code 32 and one
LSB below it.
- C: each device's share of the node from the kit's PSP operating point (the intrinsic
  capacitance matrix plus the junctions and gate overlaps, which PSP reports apart), the top's
  wire loads, and the drawn cell's wiring per net (build/extracted/rg_bitcell_merged.spice).
- g: the device that holds the node (a diode's gm + gds, a cascode source's gm + gmb + gds), the
  output conductance of the cascodes on it, and the other devices' gds. The conveyor's IIN sits in
  its regulation loop: its C and g come from an AC analysis of the node's admittance (1 A
  injected; g at 1 kHz, C at 1 GHz), which also checks the device sums at cell 1's A and K and
  cell 3's IIN.
- A node that a start state cuts off (current under 50 nA) gets the time to return, C dV / I_end.
The estimate: the cascade of first-order poles along the path that carries the residue to the end
state (above its fold a cell's path runs through N2, A and X, below it through N3), settled to
1.6 % (cascade_settling), plus cell 1's fold crossing from zero (fold_crossing: C_A times A's
swing from where the catch carries 1 LSB to where the selector does, over 156 nA). Beside it, for
comparison with the bench step: the cascade at the end state's currents, and the path of the bit
that flips last (its upstream taus summed, the crossing, the comparator's slew and fall).

Without --corner both corners run, one ngspice process each (two at once); the tables go to
OUT/nodetable.md and OUT/nodetable_header.txt (SPICE comments for the cell's header).
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from .linearity import LSB, transitions

SETTLE_FRACTION = 0.016        # 0.5 LSB of the 31.5 LSB step (C1, R17)
WORD = 17                      # the production trim's word at every corner
CORNERS = ("ss_cold", "ss_hot")
FULL = 10e-6
CAPS = ("cdd", "cdg", "cds", "cdb", "cgd", "cgg", "cgs", "cgb",
        "csd", "csg", "css", "csb", "cbd", "cbg", "cbs", "cbb")
# two-terminal capacitances that the kit's PSP reports apart from the intrinsic matrix: the drain
# and source junctions and the gate overlaps
TWO_TERMINAL = {"cjd": "db", "cjs": "sb", "cgdol": "gd", "cgsol": "gs"}
PARAMS = ("ids", "gm", "gmb", "gds") + CAPS + tuple(TWO_TERMINAL)
TERMINALS = "dgsb"
CELLS = [f"xc{k}" for k in range(1, 7)]
CUT_OFF = 0.05e-6              # a node's current below this in a state: that state cuts it off


class NodeTableError(ValueError):
    """A missing or garbled operating-point value, or a cascade that cannot be computed."""


# --- the cascade's settling ----------------------------------------------------------------------
def _expm(a):
    """exp(a) of a small square matrix: scaling and squaring with a Taylor series."""
    norm = np.abs(a).sum(axis=1).max()
    s = max(0, int(math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0)
    b = a / (2.0 ** s)
    term = np.eye(len(a))
    out = term.copy()
    for k in range(1, 20):
        term = term @ b / k
        out = out + term
    for _ in range(s):
        out = out @ out
    return out


def step_error(taus, t):
    """1 - y(t) for the unit step response y of the product of 1 / (1 + s tau_i)."""
    n = len(taus)
    a = np.zeros((n, n))
    for i, tau in enumerate(taus):
        a[i, i] = -1.0 / tau
        if i:
            a[i, i - 1] = 1.0 / tau
    # every state starts at 0 and ends at 1: the error vector x - 1 obeys x' = a x from -1
    return -(_expm(a * t) @ -np.ones(n))[-1]


def cascade_settling(taus, fraction=SETTLE_FRACTION):
    """Time for the step response of a cascade of first-order poles (taus, s) to come within
    fraction of its final value and stay there (the response of real poles rises monotonically).
    One pole: ln(1/fraction) tau, 4.14 tau at 1.6 %."""
    taus = [checked(t, "tau") for t in taus]
    if not taus or not all(t > 0 for t in taus):
        raise NodeTableError(f"a cascade needs positive finite taus, got {taus}")
    if not 0 < fraction < 1:
        raise NodeTableError(f"fraction {fraction} outside (0, 1)")
    scale = sum(taus)
    lo, hi = 0.0, scale * math.log(1 / fraction)
    while step_error(taus, hi) > fraction:
        lo, hi = hi, 2 * hi
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if step_error(taus, mid) > fraction:
            lo = mid
        else:
            hi = mid
    return hi


def fold_crossing(c_a, zone_v, overdrive=LSB):
    """Cell 1's fold crossing: node A's charge across its dead zone over the overdrive (1 LSB)."""
    for name, v in (("C_A", c_a), ("zone", zone_v)):
        if not (math.isfinite(v) and v > 0):
            raise NodeTableError(f"fold crossing: {name} = {v}")
    return c_a * zone_v / overdrive


# --- operating-point values ----------------------------------------------------------------------
def checked(value, what):
    """A float read from the simulator; a missing or garbled value raises."""
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise NodeTableError(f"{what}: not a number ({value!r})") from None
    if not math.isfinite(v):
        raise NodeTableError(f"{what}: {v}")
    return v


def node_capacitance(dev, terms):
    """A device's share of a node's capacitance: the charge its terminals on the node take per volt
    of the node with every other terminal held (diagonal c_ii = dQi/dVi, off-diagonal
    c_ij = -dQi/dVj, the kit's convention), plus the junctions (cjd, cjs) and gate overlaps
    (cgdol, cgsol), which the kit's PSP reports apart from the matrix; a two-terminal capacitance
    counts when one of its ends is on the node."""
    c = 0.0
    for name, (t1, t2) in TWO_TERMINAL.items():
        if (t1 in terms) != (t2 in terms):
            try:
                c += checked(dev[name], name)
            except KeyError:
                raise NodeTableError(f"no {name} in the operating point") from None
    for i in terms:
        for j in terms:
            try:
                v = checked(dev[f"c{i}{j}"], f"c{i}{j}")
            except KeyError:
                raise NodeTableError(f"no c{i}{j} in the operating point") from None
            c += v if i == j else -v
    return c


def parse_subckt(path, name):
    """Instances of one subcircuit: list of (instance, nodes, model) for MOS and resistors, and
    the ideal capacitors as (name, node1, node2, value)."""
    devs, caps, inside, ports = [], [], False, None
    with open(path) as f:
        for ln in f:
            w = ln.split()
            if not w or w[0].startswith("*"):
                continue
            if w[0].lower() == ".subckt" and w[1].lower() == name:
                inside, ports = True, [p.lower() for p in w[2:]]
                continue
            if inside and w[0].lower() == ".ends":
                break
            if not inside:
                continue
            if w[0][0] in "Xx":
                k = max(i for i, x in enumerate(w) if "=" not in x)
                devs.append((w[0].lower(), [n.lower() for n in w[1:k]], w[k].lower()))
            elif w[0][0] in "Cc":
                caps.append((w[0].lower(), w[1].lower(), w[2].lower(), _si(w[3])))
    if ports is None:
        raise NodeTableError(f"no subcircuit {name} in {path}")
    return ports, devs, caps


def _si(text):
    m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", text)
    if not m:
        raise NodeTableError(f"value {text!r}")
    mult = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[m.group(2).lower()[:1]]
    return float(m.group(1)) * mult


def wiring(path):
    """The drawn cell's wiring capacitance per net (lower case), from the merged extraction: every
    extracted capacitor counts in full on each of its two nets."""
    out = {}
    with open(path) as f:
        for ln in f:
            w = ln.split()
            if len(w) >= 4 and w[0].lower().startswith("cw"):
                a, b, c = w[1].lower(), w[2].lower(), _si(w[3])
                if a != b:
                    out[a] = out.get(a, 0.0) + c
                    out[b] = out.get(b, 0.0) + c
    if not out:
        raise NodeTableError(f"no wiring capacitors in {path}")
    return out


class Top:
    """The converter's devices flattened to global node names (the top's nets for ports, e.g. r1,
    and 'xc1.a' for a cell's internal node)."""

    def __init__(self, root, wires):
        ip = os.path.join(root, "ip")
        tports, tdevs, tcaps = parse_subckt(os.path.join(ip, "rastergray.spice"), "rastergray")
        self.devices = {}        # global device -> (model, {terminal: global node})
        self.top_c = {}          # the top's ideal wire loads per global node
        self.wire_c = {}         # the drawn cell's wiring per global node
        self.cells = {}          # instance -> block
        for name, n1, n2, c in tcaps:
            for n in (n1, n2):
                if n != "vss":
                    self.top_c[n] = self.top_c.get(n, 0.0) + c
        for inst, nets, block in tdevs:
            ports, devs, caps = parse_subckt(os.path.join(ip, block + ".spice"), block)
            self.cells[inst] = block
            pmap = dict(zip(ports, nets))
            glob = lambda n: pmap.get(n, f"{inst}.{n}")
            for d, nodes, model in devs:
                self.devices[f"{inst}.{d}"] = (model, {t: glob(n) for t, n in zip(TERMINALS, nodes)})
            if block == "rg_bitcell":
                for n, c in wires.items():
                    g = glob(n)
                    if g not in ("vdd", "vss"):
                        self.wire_c[g] = self.wire_c.get(g, 0.0) + c

    def mos(self):
        return [d for d, (m, _) in self.devices.items() if m.startswith("sg13_lv")]

    def device_c(self, node, params):
        """Device capacitance on a global node (F) at one operating point."""
        c = 0.0
        for d, (model, terms) in self.devices.items():
            on = [t for t, n in terms.items() if n == node]
            if on and model.startswith("sg13_lv"):
                c += node_capacitance(params[d], on)
        return c


def spice_name(dev, model):
    inst, d = dev.split(".")
    kind = "nsg13_lv_nmos" if "nmos" in model else "nsg13_lv_pmos"
    return f"@n.xdut.{inst}.{d}.{kind}"


# --- the nodes: conductance, current --------------------------------------------------------------
def _g(p, d, what):
    return sum(p[d][k] for k in what.split("+"))


def cascode_out(p, casc, g_source):
    """The conductance into a cascode's drain when its source node has g_source to ground:
    gds g_source / (gm + gmb + gds + g_source)."""
    d = p[casc]
    return d["gds"] * g_source / (d["gm"] + d["gmb"] + d["gds"] + g_source)


def cell_nodes(cell):
    """(node label, global node, g(p), I(p)) for one bit cell's residue-path nodes; p holds each
    device's parameters. The label is the cell header's node name."""
    c = cell
    D = lambda n: f"{c}.{n}"
    m1 = (D("xm1a"), D("xm1b"))
    m2 = tuple(D(f"xm2{u}") for u in "abde")

    ids = lambda d: (lambda p: abs(p[d]["ids"]))
    return [
        ("IIN", None, lambda p: sum(_g(p, d, "gm+gds") for d in m1), lambda p: sum(abs(p[d]["ids"]) for d in m1)),
        ("N2", D("n2"), lambda p: _g(p, D("xm2c"), "gm+gmb+gds") + sum(p[d]["gds"] for d in m2),
         ids(D("xm2c"))),
        ("N3", D("n3"), lambda p: _g(p, D("xm3c"), "gm+gmb+gds")
         + sum(p[D(f"xm3{u}")]["gds"] for u in "abde"), ids(D("xm3c"))),
        ("A", D("a"), lambda p: _g(p, D("xsa"), "gm+gmb+gds") + _g(p, D("xca"), "gm+gmb+gds")
         + cascode_out(p, D("xm2c"), sum(p[d]["gds"] for d in m2))
         + cascode_out(p, D("xma1c"), p[D("xma1")]["gds"]),
         lambda p: max(abs(p[D("xsa")]["ids"]), abs(p[D("xca")]["ids"]))),
        ("AD", D("ad"), lambda p: _g(p, D("xma1c"), "gm+gmb+gds") + p[D("xma1")]["gds"],
         ids(D("xma1c"))),
        ("X", D("x"), lambda p: _g(p, D("xx"), "gm+gds")
         + cascode_out(p, D("xsa"), _g(p, D("xca"), "gm+gmb+gds"))
         + cascode_out(p, D("xfxc"), p[D("xfx")]["gds"]),
         ids(D("xx"))),
        ("Q", D("q"), lambda p: p[D("xq")]["gm"]
         + cascode_out(p, D("xm3c"), sum(p[D(f"xm3{u}")]["gds"] for u in "abde"))
         + p[D("xmx4")]["gds"], ids(D("xq"))),
        ("QD", D("qd"), lambda p: _g(p, D("xqc"), "gm+gmb+gds") + p[D("xq")]["gds"], ids(D("xqc"))),
        ("MD", D("md"), lambda p: _g(p, D("xmoc"), "gm+gmb+gds") + p[D("xmo")]["gds"] + p[D("xmiso")]["gds"],
         ids(D("xmoc"))),
    ]


def comparator_nodes(cell):
    """Cell 1's comparator: K (the pair's output, RK across to the diode KL) and KB (the second
    stage, RL2 to VSS)."""
    D = lambda n: f"{cell}.{n}"
    return [
        ("K", D("k"), lambda p: p[D("xcp1")]["gds"] + p[D("xcl1")]["gds"] + 1.0 / p[D("xrk")]["r"],
         lambda p: abs(p[D("xcp1")]["ids"])),
        ("KB", D("kb"), lambda p: p[D("xms2")]["gds"] + 1.0 / p[D("xrl2")]["r"],
         lambda p: abs(p[D("xms2")]["ids"])),
    ]


def row_specs():
    """(cell, label, global net, g(p), I(p)) of every row; the conveyor's IIN has g None (AC)."""
    out = [("conv", "IIN", "iin", None, lambda p: abs(p["xconv.xcg"]["ids"])),
           ("conv",) + conveyor_d()]
    for cell in CELLS:
        for label, node, g, i in cell_nodes(cell):
            out.append((cell, label, node or iin_node(cell), g, i))
    out += [("xc1",) + spec for spec in comparator_nodes("xc1")]
    return out


def conveyor_d():
    D = lambda n: f"xconv.{n}"
    return ("D", D("d"), lambda p: p[D("xp1")]["gm"] + p[D("xcg")]["gds"] + p[D("xpc1")]["gds"],
            lambda p: abs(p[D("xp1")]["ids"]))


def iin_node(cell):
    """The global net of a cell's input (the top's r0..r5)."""
    return f"r{int(cell[2:]) - 1}"


# --- one corner --------------------------------------------------------------------------------
AC_PROBES = {"conv.IIN": "iin", "xc1.A": "xdut.xc1.a", "xc1.K": "xdut.xc1.k", "xc3.IIN": "xdut.r2"}
F_LOW, F_HIGH = 1e3, 1e9


def _probe_source(name):
    return "iacp_" + re.sub(r"\W", "_", name.lower())


def run_corner(corner, out, root):
    """Operating points and AC readings at one corner; writes OUT/CORNER.json and returns it."""
    from .adc import Converter
    from .deck import ALL_CORNERS, EXTRACTED, write_run
    if not os.path.exists(EXTRACTED):
        raise NodeTableError(f"{EXTRACTED} is missing (make layout)")
    wires = wiring(EXTRACTED)
    top = Top(root, wires)
    folder = os.path.abspath(os.path.join(out, corner))
    env = write_run(folder, corner)                     # the schematic cells: device values
    with open(env["SIGNOFF_NETLIST"], "a") as f:
        f.write("* AC probes of rastergray.nodetable (zero unless one is read)\n")
        for name, node in AC_PROBES.items():
            f.write(f"{_probe_source(name)} 0 {node} dc 0 ac 0\n")
    _, vdd, temp, _ = ALL_CORNERS[corner]
    c = Converter(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], log=lambda s: None)
    c.set_conditions(temp, vdd)
    c.set_word(WORD)
    up = c.sweep(4.4e-6, 5.8e-6, locate=True)
    t = transitions(up)
    if 32 not in t or 33 not in t:
        raise NodeTableError(f"{corner}: code 32 not found between 4.4 and 5.8 uA at word {WORD}")
    centre = 0.5 * (t[32] + t[33])
    lsb = t[33] - t[32]
    ops = {"zero": 0.0, "full": FULL, "centre": centre, "below": centre - LSB}
    mos = top.mos()
    res = {"corner": corner, "temp": temp, "vdd": vdd, "word": WORD, "centre": centre,
           "code32_width": lsb, "ops": {}}
    for name, iin in ops.items():
        # every source's PWL at its DC value first: where a cold point fails all stepping, ngspice
        # falls back on a transient operating point, which reads the PWLs (at ss_cold the states
        # at 5 and 10 uA came back at 0 uA while ipd was set by 'alter' alone)
        c._prepare(iin)
        c.ng.cmd("op", f"operating point at {iin:.4e} A")
        p = {}
        for d in mos:
            sp = spice_name(d, top.devices[d][0])
            p[d] = {k: checked(c.ng.value(f"{sp}[{k}]", 0), f"{corner} {name} {d}[{k}]")
                    for k in PARAMS}
        for cell in CELLS:
            for rn in ("xrk", "xrl2"):
                p[f"{cell}.{rn}"] = {"r": checked(c.ng.value(f"@n.xdut.{cell}.{rn}.nr1[r_ac]", 0),
                                                  f"{corner} {name} {cell}.{rn}[r_ac]")}
        v = {net: checked(c.ng.value(f"v({'xdut.' + net if net != 'iin' else net})", 0), f"v({net})")
             for _, _, net, _, _ in row_specs()}
        temper = checked(c.ng.value("v(tsense)", 0), "temper")
        if abs(temper - temp) > 0.01:
            raise NodeTableError(f"{corner}: the op ran at {temper} C, not {temp}")
        code = c.codes()[0]
        ac = {}
        if name in ("zero", "full", "centre"):
            probes = ["conv.IIN"] + (list(AC_PROBES)[1:] if name == "centre" else [])
            for pr in probes:
                ac[pr] = ac_admittance(c, pr, iin)
        res["ops"][name] = {"iin": iin, "params": p, "v": v, "code": code, "ac": ac}
        c.log(f"{corner}: op {name} done")
    with open(os.path.join(out, f"{corner}.json"), "w") as f:
        json.dump(res, f)
    return res


def ac_admittance(c, probe, iin):
    """g (S) at F_LOW and C (F) at F_HIGH of one node at input iin, from 1 A of AC injected into
    it."""
    src = _probe_source(probe)
    node = AC_PROBES[probe]
    c.fresh()
    c.ng.cmd(f"alter ipd dc={iin:.9e}")
    c.ng.cmd(f"alter @{src}[acmag]=1")
    c.ng.cmd(f"ac dec 1 {F_LOW:.3e} {F_HIGH:.3e}", f"AC of {probe}")
    c.ng.cmd(f"let nt_re = real(v({node}))")
    c.ng.cmd(f"let nt_im = imag(v({node}))")
    zr, zi = c.ng.vector("nt_re"), c.ng.vector("nt_im")
    c.ng.cmd(f"alter @{src}[acmag]=0")
    if len(zr) < 2 or len(zr) != len(zi):
        raise NodeTableError(f"AC of {probe}: {len(zr)} points")
    y = [1.0 / complex(a, b) for a, b in zip(zr, zi)]
    g = checked(y[0].real, f"AC g of {probe}")
    cap = checked(y[-1].imag / (2 * math.pi * F_HIGH), f"AC C of {probe}")
    return {"g": g, "c": cap}


# --- the table ----------------------------------------------------------------------------------
def node_rows(res, top):
    """One row per node: cell, label, net and per op its C (F), g (S), current (A) and voltage;
    top is the converter's devices (Top)."""
    rows = []
    for cell, label, net, g, i in row_specs():
        row = {"cell": cell, "node": label, "net": net, "ops": {}}
        for name, op in res["ops"].items():
            p = op["params"]
            if g is None:             # the conveyor's IIN: AC only (its loop)
                if "conv.IIN" not in op["ac"]:
                    continue
                a = op["ac"]["conv.IIN"]
                row["ops"][name] = {"c": a["c"], "g": a["g"], "i": i(p), "v": op["v"][net]}
                continue
            c_sim = top.device_c(net, p) + top.top_c.get(net, 0.0)     # what the schematic holds
            row["ops"][name] = {"c": c_sim + top.wire_c.get(net, 0.0), "c_sim": c_sim, "g": g(p),
                                "i": i(p), "v": op["v"][net]}
        rows.append(row)
    return rows


def worst(row, ops):
    """(op name, values) of the op in ops where the node's current is smallest."""
    have = [o for o in ops if o in row["ops"]]
    name = min(have, key=lambda o: row["ops"][o]["i"])
    return name, row["ops"][name]


def above_fold(res, cell):
    p = res["ops"]["centre"]["params"]
    return abs(p[f"{cell}.xsa"]["ids"]) > abs(p[f"{cell}.xca"]["ids"])


def path(res, rows):
    """The rows on the residue's path to the end state, in order: the conveyor, then per cell its
    input diode, the fold branch (N2, A, X) above its fold or N3 below it, Q, QD and MD; cell 6 up
    to its node A (the comparator's input)."""
    by = {(r["cell"], r["node"]): r for r in rows}
    out = [by[("conv", "IIN")], by[("conv", "D")]]
    for cell in CELLS:
        names = ["IIN"]
        if cell == "xc6":
            names += ["N2", "A"]
        else:
            names += (["N2", "A", "X"] if above_fold(res, cell) else ["N3"]) + ["Q", "QD", "MD"]
        out += [by[(cell, n)] for n in names]
    return out


COMPARATOR = ("K", "KB")


def node_tau(row, start):
    """(tau, kind) of one row for a step from start ('zero' or 'full') to the centre of code 32:
    C / g at the op of the smaller current; for a node that the start state cuts off (current
    below CUT_OFF), the time to return, C dV / I_end, or its end tau if longer (kind 'cut'); a
    comparator node at its end state (kind 'end')."""
    e = row["ops"]["centre"]
    if row["node"] in COMPARATOR:
        return e["c"] / e["g"], "end"
    s = row["ops"][start]
    if s["i"] < CUT_OFF:
        return max(e["c"] * abs(s["v"] - e["v"]) / e["i"], e["c"] / e["g"]), "cut"
    _, v = worst(row, (start, "centre"))
    return v["c"] / v["g"], ""


def table_tau(row):
    """The table's tau: the longer of the two steps'."""
    return max((node_tau(row, s) for s in ("zero", "full")), key=lambda x: x[0])


def estimate(res, rows):
    """The cascade's settling along the path and cell 1's fold crossing, from zero and from full
    scale (s); and, apart from the estimate, cell 1's comparator delay after the crossing."""
    est = {}
    for step, start in (("from_zero", "zero"), ("from_full", "full")):
        taus = [node_tau(r, start)[0] for r in path(res, rows)]
        est[step] = {"cascade": cascade_settling(taus), "sum_tau": sum(taus), "poles": len(taus)}
    # for comparison, not the estimate: every node of the path at its end-state current
    ends = [r["ops"]["centre"]["c"] / r["ops"]["centre"]["g"] for r in path(res, rows)]
    est["end_state"] = {"cascade": cascade_settling(ends), "sum_tau": sum(ends)}
    a = next(r for r in rows if r["cell"] == "xc1" and r["node"] == "A")
    v_below = res["ops"]["below"]["v"]["xc1.a"]
    v_centre = res["ops"]["centre"]["v"]["xc1.a"]
    zone = abs(v_below - v_centre)
    c_a = a["ops"]["centre"]["c"]
    est["crossing"] = fold_crossing(c_a, zone)
    est["zone_v"] = zone
    est["c_a"] = c_a
    est["from_zero"]["total"] = est["from_zero"]["cascade"] + est["crossing"]
    est["from_full"]["total"] = est["from_full"]["cascade"]
    # cell 1's comparator after the crossing (from zero only: from full G5 stays high): K swings
    # on the tail current, then KB falls through RL2 to the inverter's threshold (VDD / 2)
    k = next(r for r in rows if r["cell"] == "xc1" and r["node"] == "K")
    kb = next(r for r in rows if r["cell"] == "xc1" and r["node"] == "KB")
    tail = abs(res["ops"]["centre"]["params"]["xc1.xct"]["ids"])
    dv_k = abs(k["ops"]["centre"]["v"] - k["ops"]["zero"]["v"])
    comp = {"k_slew": k["ops"]["centre"]["c"] * dv_k / tail, "dv_k": dv_k,
            "kb_fall": math.log(2) * kb["ops"]["centre"]["c"] / kb["ops"]["centre"]["g"]}
    est["comparator"] = comp
    # the bit that flips last, as the bench's word trace shows it: from zero G5 (cell 1, after its
    # fold crossing), from full G4 (cell 2, whose input rises from the clamp to 63 LSB). Its path's
    # taus summed (serial delays, not a 1.6 % settling), A's end tau, the crossing (from zero) and
    # the comparator (cell 1's figures stand for cell 2's, the same devices)
    p = path(res, rows)
    for step, start, cell in (("from_zero", "zero", "xc1"), ("from_full", "full", "xc2")):
        upto = next(i for i, r in enumerate(p) if r["cell"] == cell and r["node"] == "A")
        taus = [node_tau(r, start)[0] for r in p[:upto + 1]]
        t = sum(taus) + comp["k_slew"] + comp["kb_fall"] + (est["crossing"] if start == "zero" else 0)
        est[step]["decision"] = t
        est[step]["decision_sum_tau"] = sum(taus)
    return est


def cut_nodes(rows):
    """Nodes that a start state of the step cuts off (current below CUT_OFF): (cell, node, state,
    C, the swing back to the end state, the end current, C dV / I_end: the time to return)."""
    out = []
    for r in rows:
        if r["node"] in COMPARATOR:
            continue
        for state in ("zero", "full"):
            s, e = r["ops"].get(state), r["ops"]["centre"]
            if s and s["i"] < CUT_OFF:
                dv = abs(s["v"] - e["v"])
                out.append((r["cell"], r["node"], state, e["c"], dv, e["i"], e["c"] * dv / e["i"]))
    return out


LABEL = {"conv": "conveyor", **{f"xc{k}": f"cell {k}" for k in range(1, 7)}}


def markdown(results, root, measured=None):
    from .deck import EXTRACTED
    measured = measured or {}
    cold, hot = results["ss_cold"], results["ss_hot"]
    top = Top(root, wiring(EXTRACTED))
    rc, rh = node_rows(cold, top), node_rows(hot, top)
    ec, eh = estimate(cold, rc), estimate(hot, rh)
    pc = {id(r) for r in path(cold, rc)}
    lines = [
        "# Node table of the residue path (schematic cells, word 17, ss 1.08 V)",
        "",
        f"Centre of code 32: {cold['centre'] * 1e6:.4f} uA (ss_cold), {hot['centre'] * 1e6:.4f} uA "
        "(ss_hot). C at ss_cold's op of the smallest current (device capacitance + the drawn cell's "
        "wiring + the top's wire loads); I_min = the smaller of the node's current at the start "
        "(0 or 10 uA) and at the end (centre of code 32), ss_cold; tau = C / g at that op. "
        "p: on the cascade's path (ss_cold). cut: a start state cuts the node off (current under "
        "50 nA); its tau is the time to return, C dV / I_end. end: a comparator node, C / g at the "
        "end state.",
        "",
        "| cell | node | C (fF) | I_min (uA) | state | tau ss_cold (ns) | tau ss_hot (ns) | p |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for a, b in zip(rc, rh):
        oa, va = worst(a, ("zero", "full", "centre"))
        (ta, ka), (tb, kb) = table_tau(a), table_tau(b)
        lines.append(f"| {LABEL[a['cell']]} | {a['node']} | {va['c'] * 1e15:.0f} | {va['i'] * 1e6:.3f} | "
                     f"{oa} | {ta * 1e9:.1f}{' ' + ka if ka else ''} | {tb * 1e9:.1f}{' ' + kb if kb else ''} | "
                     f"{'p' if id(a) in pc else ''} |")
    lines += ["", "## Estimate against the bench step", "",
              "| | ss_cold | ss_hot |", "|---|---|---|"]
    for step in ("from_zero", "from_full"):
        lines.append(f"| {step}: poles on the path | {ec[step]['poles']} | {eh[step]['poles']} |")
        lines.append(f"| {step}: sum of taus (ns) | {ec[step]['sum_tau'] * 1e9:.0f} | "
                     f"{eh[step]['sum_tau'] * 1e9:.0f} |")
        lines.append(f"| {step}: cascade to 1.6 % (ns) | {ec[step]['cascade'] * 1e9:.0f} | "
                     f"{eh[step]['cascade'] * 1e9:.0f} |")
    lines.append(f"| cell 1 A: C (fF), zone (mV) | {ec['c_a'] * 1e15:.0f}, {ec['zone_v'] * 1e3:.0f} | "
                 f"{eh['c_a'] * 1e15:.0f}, {eh['zone_v'] * 1e3:.0f} |")
    lines.append(f"| fold crossing Q_A / 156 nA (ns) | {ec['crossing'] * 1e9:.0f} | "
                 f"{eh['crossing'] * 1e9:.0f} |")
    for step in ("from_zero", "from_full"):
        lines.append(f"| {step}: estimate (ns) | {ec[step]['total'] * 1e9:.0f} | "
                     f"{eh[step]['total'] * 1e9:.0f} |")
    lines.append(f"| for comparison: the path at its end-state currents, sum / to 1.6 % (ns) | "
                 f"{ec['end_state']['sum_tau'] * 1e9:.0f} / {ec['end_state']['cascade'] * 1e9:.0f} | "
                 f"{eh['end_state']['sum_tau'] * 1e9:.0f} / {eh['end_state']['cascade'] * 1e9:.0f} |")
    lines.append(f"| for comparison: the last bit's path (G5 from zero, G4 from full): taus up to its "
                 f"A summed + crossing + comparator, from zero / from full (ns) | "
                 f"{ec['from_zero']['decision'] * 1e9:.0f} / {ec['from_full']['decision'] * 1e9:.0f} | "
                 f"{eh['from_zero']['decision'] * 1e9:.0f} / {eh['from_full']['decision'] * 1e9:.0f} |")
    lines.append(f"| cell 1 comparator (not in the estimate): K slews {ec['comparator']['dv_k'] * 1e3:.0f} / "
                 f"{eh['comparator']['dv_k'] * 1e3:.0f} mV on its tail (ns) | {ec['comparator']['k_slew'] * 1e9:.0f} | "
                 f"{eh['comparator']['k_slew'] * 1e9:.0f} |")
    lines.append(f"| cell 1 comparator (not in the estimate): KB falls to VDD / 2 through RL2 (ns) | "
                 f"{ec['comparator']['kb_fall'] * 1e9:.0f} | {eh['comparator']['kb_fall'] * 1e9:.0f} |")
    for corner, m in sorted(measured.items()):
        lines.append(f"| bench step, extracted, {corner}: from zero / from full (ns) | "
                     + (f"{m[0]:.1f} / {m[1]:.1f} | |" if corner == "ss_cold" else f"| {m[0]:.1f} / {m[1]:.1f} |"))
    lines += ["", "## AC check of the device sums (centre of code 32)", "",
              "| node | corner | C AC (fF) | C sum, no wiring (fF) | g AC (uS) | g sum (uS) |", "|---|---|---|---|---|---|"]
    for res, rows, corner in ((cold, rc, "ss_cold"), (hot, rh, "ss_hot")):
        for probe, (cell, node) in (("xc1.A", ("xc1", "A")), ("xc1.K", ("xc1", "K")),
                                    ("xc3.IIN", ("xc3", "IIN"))):
            ac = res["ops"]["centre"]["ac"][probe]
            r = next(x for x in rows if x["cell"] == cell and x["node"] == node)["ops"]["centre"]
            lines.append(f"| {probe} | {corner} | {ac['c'] * 1e15:.0f} | {r['c_sim'] * 1e15:.0f} | "
                         f"{ac['g'] * 1e6:.2f} | {r['g'] * 1e6:.2f} |")
    lines += ["", "## Nodes that a start state cuts off (current < 50 nA)", ""]
    cuts = [(corner, x) for corner, rows in (("ss_cold", rc), ("ss_hot", rh)) for x in cut_nodes(rows)]
    for corner, (cell, node, state, cap, dv, i_end, t) in cuts:
        lines.append(f"- {corner}: {LABEL[cell]} {node} at the start from {state}: C {cap * 1e15:.0f} fF, "
                     f"swing back {dv * 1e3:.0f} mV, end current {i_end * 1e6:.2f} uA, C dV / I "
                     f"{t * 1e9:.1f} ns")
    if not cuts:
        lines.append("- none")
    return "\n".join(lines) + "\n", (rc, rh, ec, eh)


def header_comments(parts, measured=None, slowest=9):
    """The table condensed to SPICE comments for the bit cell's header (about 25 lines)."""
    rc, rh, ec, eh = parts
    measured = measured or {}
    rows = []
    for a, b in zip(rc, rh):
        _, va = worst(a, ("zero", "full", "centre"))
        (ta, ka), (tb, kb) = table_tau(a), table_tau(b)
        rows.append((max(ta, tb), a, va, ta, tb, ka or kb))
    rows.sort(key=lambda x: -x[0])
    ns = lambda x: f"{x * 1e9:.0f}"
    out = ["* Nodes (rastergray.nodetable: schematic operating points at word 17, ss 1.08 V, -20 C / 85 C;",
           "* C = the devices' capacitance on the node + the drawn cell's wiring; tau = C / g at the",
           "* smallest current of the step to the centre of code 32, from zero and from full scale).",
           "*   node          C (fF)  I_min (uA)  tau (ns) -20 C / 85 C"]
    shown, lines = [], 0
    for _, a, va, ta, tb, kind in rows:
        same = [x for x in rows if x[1]["node"] == a["node"] and abs(x[3] - ta) <= 0.1 * ta
                and abs(x[4] - tb) <= 0.1 * tb]
        if any(x is s for s in shown for x in same) or lines >= slowest:
            continue
        shown += same
        lines += 1
        cells = sorted(int(x[1]["cell"][2:]) for x in same if x[1]["cell"].startswith("xc"))
        who = (f"cells {cells[0]}-{cells[-1]}" if len(cells) > 1 else LABEL[a["cell"]]) + " " + a["node"]
        note = {"cut": "  cut off from full: C dV / I", "end": "  at its end state"}.get(kind, "")
        out.append(f"*   {who:<13} {va['c'] * 1e15:6.0f}  {va['i'] * 1e6:9.2f}"
                   f"   {ta * 1e9:5.0f} / {tb * 1e9:4.0f}{note}")
    out.append(f"*   path: conveyor IIN, D; per cell IIN, then N2, A, X above the fold (cells 1, 2) or")
    out.append(f"*   N3 below it, Q, QD, MD; cell 6 to A: {ec['from_zero']['poles']} poles")
    for step, name in (("from_zero", "from zero"), ("from_full", "from full")):
        out.append(f"*   {name}: sum of taus {ns(ec[step]['sum_tau'])} / {ns(eh[step]['sum_tau'])}, "
                   f"cascade to 1.6 % {ns(ec[step]['cascade'])} / {ns(eh[step]['cascade'])}")
    out.append(f"*   fold crossing (cell 1 A {ec['c_a'] * 1e15:.0f} fF x {ec['zone_v'] * 1e3:.0f} mV / 156 nA): "
               f"{ns(ec['crossing'])} / {ns(eh['crossing'])}")
    out.append(f"*   estimate (crossing + cascade): from zero {ns(ec['from_zero']['total'])} / "
               f"{ns(eh['from_zero']['total'])}, from full {ns(ec['from_full']['total'])} / "
               f"{ns(eh['from_full']['total'])}")
    if "ss_cold" in measured and "ss_hot" in measured:
        mc, mh = measured["ss_cold"], measured["ss_hot"]
        out.append(f"*   bench step (extracted): from zero {mc[0]:.0f} / {mh[0]:.0f}, from full "
                   f"{mc[1]:.0f} / {mh[1]:.0f}")
    out.append(f"*   last bit's path (its upstream taus + crossing + comparator: K slews "
               f"{ns(ec['comparator']['k_slew'])} / {ns(eh['comparator']['k_slew'])},")
    out.append(f"*   KB falls through RL2 {ns(ec['comparator']['kb_fall'])} / {ns(eh['comparator']['kb_fall'])}): "
               f"from zero {ns(ec['from_zero']['decision'])} / {ns(eh['from_zero']['decision'])}, "
               f"from full {ns(ec['from_full']['decision'])} / {ns(eh['from_full']['decision'])}")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", choices=CORNERS, help="one corner (one ngspice process)")
    ap.add_argument("--out", default=os.path.join("build", "nodetable"))
    ap.add_argument("--tables-only", action="store_true", help="write the tables from OUT/*.json")
    ap.add_argument("--measured", action="append", default=[], metavar="CORNER=ZERO/FULL",
                    help="the bench step's settle_from_zero_ns / settle_from_full_ns, for the table")
    a = ap.parse_args(argv)
    from .adc import ROOT as root
    os.makedirs(a.out, exist_ok=True)
    if a.corner:
        run_corner(a.corner, a.out, root)
        return 0
    if not a.tables_only:
        procs = [subprocess.Popen([sys.executable, "-m", "rastergray.nodetable", "--corner", c,
                                   "--out", a.out], cwd=root) for c in CORNERS]
        if any(p.wait() != 0 for p in procs):
            print("nodetable: a corner failed", file=sys.stderr)
            return 1
    results = {}
    for c in CORNERS:
        with open(os.path.join(a.out, f"{c}.json")) as f:
            results[c] = json.load(f)
    measured = {}
    for m in a.measured:
        corner, _, figs = m.partition("=")
        z, _, f = figs.partition("/")
        measured[corner] = (float(z), float(f))
    md, parts = markdown(results, root, measured)
    with open(os.path.join(a.out, "nodetable.md"), "w") as f:
        f.write(md)
    hdr = header_comments(parts, measured)
    with open(os.path.join(a.out, "nodetable_header.txt"), "w") as f:
        f.write(hdr)
    print(md)
    print(hdr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
