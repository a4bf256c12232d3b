"""Layout of rg_bitcell (gdstk): writes build/gds/rg_bitcell.gds.  Usage: python3 layout/rg_bitcell.py [OUT.gds]

The devices are the kit's PCells (layout/pcells.py, run with KLayout's Python), sized from
ip/rg_bitcell.spice. This script places them and draws every wire:

  rows      devices left to right in the order of ROWS, actives bottom-aligned; the NMOS row
            at the bottom in a P+ substrate-tie ring, the two PMOS rows in one N-well each,
            inside an N+ well-tie ring (VDD);
  straps    every source/drain strip, every gate bar and each resistor end goes down on a Metal2
            strap to its net's track in the channel under its row (a channel serves one row);
  tracks    Metal3, one a net in each channel; the comparator's swinging nets at the channel's
            far edge, behind the row's supply, with a shield track of it among them (SWING);
  trunks    Metal4, at the cell's left edge, join a net's tracks in different channels; every
            port is labelled on its trunk.

Matching (rg_bitcell header, matched ratios): the 1:2:2 doubling mirror is one common-centroid
row (M3 M2 M3 M2 M1 | M1 M2 M3 M2 M3) with a dummy unit at each end; D and MA1, X and MX4, Q
and MO stand side by side with their fingers in one orientation; the floor copies (MF, NF, FX,
PVn, CT) stand next to each other.
"""
import json
import os
import subprocess
import sys
import tempfile

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "ip", "rg_bitcell.spice")

# Layers (kit layer table): (layer, datatype)
ACTIV, POLY, CONT, PSD, M1, VIA1, M2, VIA2, M3, VIA3, M4, NWELL = (
    (1, 0), (5, 0), (6, 0), (14, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (31, 0))
M4PIN, M4TEXT = (50, 2), (50, 25)

# Rows, bottom to top. DUM: a dummy unit (10u/5.4u) with every terminal on VSS.
ROWS = [
    ("nmos", ["DUM1", "XM3a", "XM2a", "XM3b", "XM2b", "XM1a", "XM1b", "XM2d", "XM3d", "XM2e", "XM3e",
              "DUM2", "XM2c", "XM3c", "XNA2", "XNB2", "XNB3", "XNA3", "XSA", "XSB", "XSB2", "XNF", "XNFc",
              "XFX", "XFXc", "XPVm", "XPVn", "XPVc", "XCT", "XCP1", "XCP2", "XI3N", "XRK", "XRL2"]),
    ("pmos", ["XD", "XDc", "XMF", "XMFc", "XMISO", "XPV", "XCA", "XCL1", "XCL2", "XMS2", "XI3P",
              "XPT2", "XPA2", "XPB2", "XPB3", "XPA3", "XPT3", "XCC2", "XCC3"]),
    ("pmos", ["XMA1", "XMA1c", "XX", "XMX4", "XQ", "XQc", "XMO", "XMOc"]),
]
RES_SEG = {"XRK": 52, "XRL2": 16}   # rhigh as this many straight segments in series (13 and 8.5 um: on the grid)
RES_PITCH = 0.86                    # segment pitch: the implant and block layers abut, poly 0.36 apart

GAP = 1.6          # between two devices' actives: the gate pad (0.75) and its strap sit in it
RING_IN = 1.0      # from the row's outermost feature to its tie ring
RING_W = 0.36      # tie ring: Activ and Metal1 width (one contact row)
WELL_OVER = 0.5    # N-well beyond the N+ ring
TRACK_PITCH, TRACK_W = 0.6, 0.24
# The comparator's swinging nets (K and KL its first stage, KB its second, G the rail-to-rail
# output). Their tracks lie at the far edge of each channel and their trunks outermost, each group
# behind a supply track or trunk, away from node A, N2 and the bias lines: with G's trunk beside
# A's and its track near N2's (2.9 and 7.8 fF), the charge of each flip of G, passed through M2c
# into node A, held a cell at its fold in a limit cycle (doc/failures.md, Limit cycle at a fold).
# Within the group, a shield of the row's supply separates KL (the mirror load's diode) from KB
# (the second stage's output, rail to rail), in the channel and among the trunks: beside KL
# (67 fF) KB's swing, mirrored into K, made a positive loop that held a cell at its fold in a
# relaxation cycle of the comparator itself; two empty slots left 15 fF, and 30 fF still cycled.
SHIELD = "|"
SWING = ["K", "KL", SHIELD, "KB", "G"]
TRUNK_PITCH, TRUNK_W = 0.8, 0.3
V = 0.19           # Via1..Via3 size
SI = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}


def snap(v):
    """To the kit's 5 nm drawing grid."""
    return round(v / 0.005) * 0.005


def um(text):
    """SPICE value (6u, 676e-6) in um."""
    text = text.strip().lower()
    if text[-1] in SI:
        return float(text[:-1]) * SI[text[-1]] * 1e6
    return float(text) * 1e6


def parse(path):
    """Devices of the subcircuit: name -> dict(kind, nets, w, l, ng), and the port list."""
    devs, ports = {}, None
    for line in open(path):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            ports = tok[2:]
            continue
        if tok[0].lower() == ".ends":
            break
        pos = [t for t in tok if "=" not in t]
        par = dict(t.split("=") for t in tok if "=" in t)
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rhigh": "rhigh"}[pos[-1]]
        devs[pos[0]] = dict(kind=kind, nets=pos[1:-1], w=um(par["w"]), l=um(par["l"]), ng=int(par.get("ng", 1)))
    devs["DUM1"] = devs["DUM2"] = dict(kind="nmos", nets=["VSS"] * 4, w=10.0, l=5.4, ng=1)
    return devs, ports


def pcell_specs(devs):
    specs = []
    for name, d in devs.items():
        if d["kind"] == "rhigh":
            seg = round(d["l"] / RES_SEG[name], 3)
            specs.append(dict(name=name, pcell="rhigh", params=dict(w=f"{d['w']:.3f}u", l=f"{seg:.3f}u", b="0")))
        else:
            specs.append(dict(name=name, pcell=d["kind"], params=dict(w=f"{d['w']:.3f}u", l=f"{d['l']:.3f}u", ng=str(d["ng"]))))
    return specs


def make_pcells(devs, gds):
    spec = gds + ".json"
    with open(spec, "w") as f:
        json.dump(pcell_specs(devs), f, indent=1)
    exe = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    # The kit's PCell library writes and then deletes a preprocessed module of a fixed name in the
    # temporary folder when it loads, so two builds at once (signoff's faults check rebuilds
    # patched copies side by side) remove each other's file. Each build gets a folder of its own.
    with tempfile.TemporaryDirectory(prefix="rg_pcells_") as tmp:
        subprocess.run([exe, os.path.join(ROOT, "layout", "pcells.py"), spec, gds], check=True,
                       env=dict(os.environ, TMPDIR=tmp))
    return {c.name: c for c in gdstk.read_gds(gds).cells}


def boxes(cell, layer):
    out = []
    for p in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = p.bounding_box()
        out.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(set(out))


class Cell:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.straps = []     # (row, x, y_top, net)

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def via(self, layer, x, y):
        x, y = snap(x), snap(y)
        self.rect(layer, x - V / 2, y - V / 2, x + V / 2, y + V / 2)

    def strap(self, row, x, y, net):
        """Via1 at (x, y) on Metal1 that the caller has drawn; Metal2 goes down from there."""
        self.via(VIA1, x, y)
        self.straps.append((row, x, y + V / 2 + 0.05, net))


def place_mos(top, row, dev, cell, x, yb):
    """A MOS PCell with its active's lower left at (x, yb): a strap on each source/drain strip,
    a poly bar with a contact on each finger over the top, and the gate's strap at its left."""
    top.cell.add(gdstk.Reference(cell, (x, yb)))
    drain, gate, source = dev["nets"][:3]
    strips = [b for b in boxes(cell, M1)]
    fingers = boxes(cell, POLY)
    wf = boxes(cell, ACTIV)[-1][3]
    for k, (x0, _, x1, _) in enumerate(strips):
        cx = x + (x0 + x1) / 2
        top.rect(M1, cx - 0.145, yb, cx + 0.145, yb + 0.29)
        top.strap(row, cx, yb + 0.145, source if k % 2 == 0 else drain)
    xs = [x - 0.54] + [x + (f[0] + f[2]) / 2 for f in fingers]
    bar_x1 = max(x + fingers[-1][2], xs[-1] + 0.15)       # Cont 0.16 inside 0.07 of poly
    top.rect(POLY, x - 0.75, yb + wf + 0.17, bar_x1, yb + wf + 0.53)
    for cx in xs:
        top.rect(CONT, cx - 0.08, yb + wf + 0.27, cx + 0.08, yb + wf + 0.43)
    top.rect(M1, x - 0.69, yb + wf + 0.22, xs[-1] + 0.13, yb + wf + 0.48)
    top.strap(row, x - 0.54, yb + wf + 0.35, gate)
    return strips[-1][2], wf + 0.53


def place_res(top, row, name, dev, cell, x, yb):
    """rhigh as RES_SEG[name] segments in series, joined head to head; both ends at the bottom."""
    n = RES_SEG[name]
    heads = boxes(cell, M1)               # bottom head, top head
    (hx0, hy0, hx1, hy1), (_, ty0, _, ty1) = heads[0], heads[-1]
    for k in range(n):
        top.cell.add(gdstk.Reference(cell, (x + k * RES_PITCH, yb)))
    for k in range(n - 1):
        y0, y1 = (ty0, ty1) if k % 2 == 0 else (hy0, hy1)
        top.rect(M1, x + k * RES_PITCH + hx0, yb + y0, x + (k + 1) * RES_PITCH + hx1, yb + y1)
    for k, net in ((0, dev["nets"][0]), (n - 1, dev["nets"][1])):
        top.strap(row, x + k * RES_PITCH + (hx0 + hx1) / 2, yb + (hy0 + hy1) / 2, net)
    return (n - 1) * RES_PITCH + hx1, heads[-1][3]


def ring(top, row, kind, x0, y0, x1, y1):
    """Tie ring whose inner edge is the box (x0, y0, x1, y1): P+ to the substrate (VSS) around
    NMOS, N+ to the well (VDD) around PMOS. Contacts every 0.5 um, none doubled at a corner."""
    w = RING_W
    sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
             (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
    for s in sides:
        top.rect(ACTIV, *s)
        top.rect(M1, *s)
        if kind == "nmos":
            top.rect(PSD, s[0] - 0.1, s[1] - 0.1, s[2] + 0.1, s[3] + 0.1)
    for (a, b, c, d) in sides[:2]:
        n = int((c - a - 0.36) / 0.5)
        for i in range(n + 1):
            cx = snap(a + 0.18 + (c - a - 0.36) * i / n)     # centre on the grid: a 0.16 square
            top.rect(CONT, cx - 0.08, (b + d) / 2 - 0.08, cx + 0.08, (b + d) / 2 + 0.08)
    for (a, b, c, d) in sides[2:]:
        n = int((d - b - 0.5) / 0.5)
        for i in range(n + 1):
            cy = snap(b + 0.25 + 0.08 + (d - b - 0.66) * i / max(n, 1))
            top.rect(CONT, (a + c) / 2 - 0.08, cy - 0.08, (a + c) / 2 + 0.08, cy + 0.08)
    net = "VSS" if kind == "nmos" else "VDD"
    for xs in (x0 - w / 2, x1 + w / 2):
        top.strap(row, xs, y0 - w / 2, net)
    return net


def build(out):
    devs, ports = parse(NETLIST)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    cells = make_pcells(devs, out.replace(".gds", "_devices.gds"))
    top = Cell("rg_bitcell")
    y = 0.0
    channel_rows = []                    # per row: (channel top y, row)
    for r, (kind, names) in enumerate(ROWS):
        nets = {n for name in names for n in devs[name]["nets"][:3]} | {"VSS" if kind == "nmos" else "VDD"}
        gaps = SWING.count(SHIELD) if nets & set(SWING) else 0
        ch_top = y + 0.8 + (len(nets) + gaps) * TRACK_PITCH
        yb = ch_top + 1.0 + RING_W + RING_IN + 0.61       # row base: actives' bottom
        x, ytop = 0.0, 0.0
        for name in names:
            d = devs[name]
            if d["kind"] == "rhigh":
                w, h = place_res(top, r, name, d, cells[name], x, yb)
            else:
                w, h = place_mos(top, r, d, cells[name], x, yb)
            x += w + GAP
            ytop = max(ytop, h)
        rx0, ry0, rx1, ry1 = -0.75 - RING_IN, yb - 0.61 - RING_IN, x - GAP + RING_IN, yb + ytop + RING_IN
        ring(top, r, kind, rx0, ry0, rx1, ry1)
        if kind == "pmos":
            top.rect(NWELL, rx0 - RING_W - WELL_OVER, ry0 - RING_W - WELL_OVER,
                     rx1 + RING_W + WELL_OVER, ry1 + RING_W + WELL_OVER)
        channel_rows.append((ch_top, r))
        y = ry1 + RING_W + WELL_OVER + 1.0
    # Tracks: one a net in each channel, in order of first use from the left; the comparator's
    # swinging nets last, behind the row's supply, with a shield track of that supply among them.
    tracks = {}                          # (row, net) -> y
    shields = []                         # (row, supply, y)
    for ch_top, r in channel_rows:
        used = []
        for (row, xs, _, net) in sorted(top.straps, key=lambda s: s[1]):
            if row == r and net not in used:
                used.append(net)
        swing = [n for n in SWING if n == SHIELD or n in used]
        supply = "VSS" if "VSS" in used else "VDD"
        if any(n != SHIELD for n in swing):
            used = [n for n in used if n not in swing and n != supply] + [supply] + swing
        for k, net in enumerate(used):
            y_k = ch_top - 0.4 - k * TRACK_PITCH
            if net == SHIELD:
                shields.append((r, supply, y_k))
            else:
                tracks[(r, net)] = y_k
    # Straps down to their tracks, Via2 at the end.
    for (row, xs, ytop, net) in top.straps:
        yt = tracks[(row, net)]
        top.rect(M2, xs - 0.1, yt - V / 2 - 0.05, xs + 0.1, ytop)
        top.via(VIA2, xs, yt)
    # Trunks for nets in more than one channel and for every port.
    rows_of = {}
    for (r, net), yt in tracks.items():
        rows_of.setdefault(net, []).append(yt)
    for r, supply, y_k in shields:
        rows_of.setdefault(supply, []).append(y_k)
    trunked = [n for n in ports if n in rows_of] + sorted(n for n in rows_of if n not in ports and len(rows_of[n]) > 1)
    # The swinging nets' trunks outermost, behind VSS's, with VDD's between KL's and KB's.
    outer = [("VDD" if n == SHIELD else n) for n in SWING if n == SHIELD or n in trunked]
    trunked = [n for n in trunked if n not in outer and n != "VSS"] + ["VSS"] + outer
    missing = [p for p in ports if p not in rows_of]
    if missing:
        sys.exit(f"rg_bitcell layout: ports with no device terminal: {missing}")
    xt = {net: -0.75 - RING_IN - RING_W - WELL_OVER - 1.5 - j * TRUNK_PITCH for j, net in enumerate(trunked)}
    for (r, net), yt in tracks.items():
        xs = [s[1] for s in top.straps if s[0] == r and s[3] == net]
        x0 = min(xs + [xt.get(net, min(xs))]) - 0.15
        top.rect(M3, x0, yt - TRACK_W / 2, max(xs) + 0.15, yt + TRACK_W / 2)
        if net in xt:
            top.via(VIA3, xt[net], yt)
    for r, supply, y_k in shields:           # from the supply's trunk to the end of the group's tracks
        xs = [s[1] for s in top.straps if s[0] == r and s[3] in SWING]
        top.rect(M3, xt[supply] - 0.15, y_k - TRACK_W / 2, max(xs) + 0.15, y_k + TRACK_W / 2)
        top.via(VIA3, xt[supply], y_k)
    for net, x in xt.items():
        y0, y1 = min(rows_of[net]) - 0.15, max(rows_of[net]) + 0.15
        y1 = max(y1, y0 + 0.6)                    # Metal4's least area
        top.rect(M4, x - TRUNK_W / 2, y0, x + TRUNK_W / 2, y1)
        if net in ports:
            top.rect(M4PIN, x - TRUNK_W / 2, y0, x + TRUNK_W / 2, y1)
            top.cell.add(gdstk.Label(net, (x, y0 + 0.2), layer=M4TEXT[0], texttype=M4TEXT[1]))
    lib = gdstk.Library("rg_bitcell", unit=1e-6, precision=1e-9)
    lib.add(top.cell, *top.cell.dependencies(True))
    lib.write_gds(out)
    (bx0, by0), (bx1, by1) = top.cell.bounding_box()
    print(f"rg_bitcell: {out}, {bx1 - bx0:.1f} x {by1 - by0:.1f} um, {len(top.straps)} straps")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "rg_bitcell.gds"))
