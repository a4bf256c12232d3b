"""Parallel MOS fingers and series resistor segments of an extracted netlist merged, for the
converter's benches.  Usage: python3 layout/merge.py IN.spice OUT.spice

Magic writes one device per finger (about 200 in rg_bitcell, against 45 in the schematic), which
makes a whole-converter sweep about five times slower. Fingers of one model and length whose gate,
bulk and the pair of source/drain nets are the same are one device with ng fingers: w and ng add,
and each source/drain net keeps the sum of the junction areas and perimeters drawn on it (a finger
drawn the other way round adds its source to the merged drain); pre_layout=0 stays, so the kit's
wrapper takes those areas as drawn. The merged devices, and after them the resistors, stand
together where the first device stood, in an order of their own nets and sizes (canonical), not
Magic's: the kit's mismatch draws go by instance order, so a change of wiring alone keeps each
fixed-seed sample the same circuit. Capacitors and every other line are kept as they are, so the
wiring capacitance is the extraction's, whole.

The comparator's resistors are drawn as straight rhigh segments in series (68 a cell), and each
segment is a three-terminal model with internal nodes. A chain of segments whose inner nodes touch
nothing but the two segments (and capacitors) is one resistor of the summed length; a capacitor on
an inner node moves to the chain's two ends in proportion to the node's place along it (the
lumped form of the line's own distributed capacitance), so no capacitance is lost.
"""
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
SI = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15, "m": 1e-3}


def value(text):
    return float(text[:-1]) * SI[text[-1]] if text[-1] in SI else float(text)


RES = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(rhigh|rppd|rsil)\s+(.*)$")
CAP = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def merge_series(lines, ports):
    """Series chains of resistor segments into one resistor each; inner nodes' capacitors moved to
    the chain's ends."""
    res, touches = [], {}
    for ln in lines:
        t = ln.split()
        if not t or t[0][0] not in "Xx":
            continue
        m = RES.match(ln.strip())
        nodes = [m.group(2), m.group(3)] if m else t[1:-1 - sum("=" in x for x in t[1:])]
        for n in nodes:
            touches.setdefault(n, []).append(t[0] if m else None)
        if m:
            res.append(m)
    inner = {n for n, who in touches.items()
             if n not in ports and len(who) == 2 and all(w is not None for w in who)}
    by_name = {m.group(1): m for m in res}
    seen, chains = set(), []
    for m in res:
        if m.group(1) in seen or (m.group(2) in inner and m.group(3) in inner):
            continue
        # walk from an end segment along its inner node
        end = m.group(3) if m.group(3) in inner else m.group(2)
        start = m.group(2) if end == m.group(3) else m.group(3)
        seq, nodes, cur, node = [m], [start], m, end
        seen.add(m.group(1))
        while node in inner:
            nodes.append(node)
            nxt = by_name[[w for w in touches[node] if w != cur.group(1)][0]]
            seen.add(nxt.group(1))
            node = nxt.group(3) if nxt.group(2) == node else nxt.group(2)
            seq.append(nxt)
            cur = nxt
        nodes.append(node)
        if len(seq) > 1:
            chains.append((seq, nodes))
    drop, place, new = set(), {}, {}
    for seq, nodes in chains:
        par = [dict(t.split("=") for t in s.group(6).split()) for s in seq]
        if len({p["w"] for p in par}) != 1 or len({s.group(5) for s in seq}) != 1:
            continue
        length = [value(p["l"]) for p in par]
        total = sum(length)
        a, b = nodes[0], nodes[-1]
        run = 0.0
        for k, node in enumerate(nodes[1:-1]):
            run += length[k]
            place[node] = ((a, 1 - run / total), (b, run / total))
        drop |= {s.group(1) for s in seq}
        s0 = seq[0]
        new[s0.group(1)] = f"{s0.group(1)} {a} {b} {s0.group(4)} {s0.group(5)} l={total * 1e6:.6g}u w={par[0]['w']}"
    fold_floating(lines, touches, ports, res, place)
    out = []
    for ln in lines:
        t = ln.split()
        if t and t[0] in drop:
            if t[0] in new:              # a chain's first segment stands for the whole chain
                out.append(new[t[0]])
            continue
        c = CAP.match(ln.strip())
        if c and (c.group(2) in place or c.group(3) in place):
            ends1 = place.get(c.group(2), ((c.group(2), 1.0),))
            ends2 = place.get(c.group(3), ((c.group(3), 1.0),))
            for i, (n1, w1) in enumerate(ends1):
                for j, (n2, w2) in enumerate(ends2):
                    if n1 != n2 and w1 * w2 > 0:
                        out.append(f"{c.group(1)}_{i}{j} {n1} {n2} {value(c.group(4)) * w1 * w2:.6g}")
            continue
        if t and t[0].startswith("Rfloat") and t[1] in place:
            continue                     # its node is folded away
        out.append(ln.rstrip("\n"))
    return out, len(chains)


def fold_floating(lines, touches, ports, res, place):
    """Nodes that no device touches (Magic gives each resistor segment's body one, tied to ground
    only through 1e15 Ohm) moved onto the resistor terminals that they couple to, in proportion to
    their capacitance to each; a body with no resistor terminal among its neighbours goes onto
    the neighbour that it couples to most. Left in, such nodes kept a whole converter's cold
    operating point in gmin stepping for minutes; folded, it takes 3.2 s (3.9 s on the schematic)."""
    caps = {}
    for ln in lines:
        c = CAP.match(ln.strip())
        if c:
            for a, b in ((c.group(2), c.group(3)), (c.group(3), c.group(2))):
                caps.setdefault(a, {})
                caps[a][b] = caps[a].get(b, 0.0) + value(c.group(4))
    terminals = {n for m in res for n in (m.group(2), m.group(3))}
    floating = [n for n in caps if n not in touches and n not in ports and n != "0"]
    is_floating = set(floating)     # floating keeps the netlist's order, so the result is repeatable
    for f in floating:
        near = {n: c for n, c in caps[f].items() if n in terminals or n in place}
        if not near:
            fixed = {n: c for n, c in caps[f].items() if n not in is_floating}
            near = {max(fixed, key=fixed.get): 1.0} if fixed else {}
        total = sum(near.values())
        spread = {}
        for n, c in near.items():
            for end, w in place.get(n, ((n, 1.0),)):
                spread[end] = spread.get(end, 0.0) + w * c / total
        if spread:
            place[f] = tuple(spread.items())


def merge(lines):
    out, groups, order, resistors = [], {}, [], []
    for line in lines:
        m = MOS.match(line.strip())
        r = None if m else RES.match(line.strip())
        if (m or r) and not (order or resistors):
            out.append(None)             # the devices' place: the first device's
        if r:
            resistors.append(r)
            continue
        if not m:
            out.append(line.rstrip("\n"))
            continue
        name, d, g, s, b, model, rest = m.groups()
        par = {k: value(v) for k, v in (t.split("=") for t in rest.split())}
        key = (model, round(par["l"] * 1e9), g, b, frozenset((d, s)))
        if key not in groups:
            groups[key] = dict(name=name, d=d, s=s, w=0.0, ng=0, area={}, perim={}, l=par["l"])
            order.append(key)
        grp = groups[key]
        grp["w"] += par["w"]
        grp["ng"] += int(par.get("ng", 1))
        for node, a, p in ((d, par.get("ad", 0.0), par.get("pd", 0.0)), (s, par.get("as", 0.0), par.get("ps", 0.0))):
            grp["area"][node] = grp["area"].get(node, 0.0) + a
            grp["perim"][node] = grp["perim"].get(node, 0.0) + p
    text = []
    for item in out:
        if item is not None:
            text.append(item)
            continue
        for key in sorted(order, key=canonical):
            grp, (model, _, g, b, _) = groups[key], key
            d, s = grp["d"], grp["s"]
            ad, as_ = grp["area"][d], grp["area"][s] if s != d else 0.0
            pd, ps = grp["perim"][d], grp["perim"][s] if s != d else 0.0
            text.append(f"{grp['name']} {d} {g} {s} {b} {model} ad={ad * 1e12:.6g}p pd={pd * 1e6:.6g}u "
                        f"as={as_ * 1e12:.6g}p ps={ps * 1e6:.6g}u w={grp['w'] * 1e6:.6g}u "
                        f"l={grp['l'] * 1e6:.6g}u ng={grp['ng']} pre_layout=0")
        by_nets = sorted(resistors, key=lambda r: (r.group(5), sorted(r.group(2, 3)), r.group(6)))
        text += [r.group(0) for r in by_nets]
    return text, len(order)


def canonical(key):
    """The merged MOS devices' order: by model, length, gate, bulk and source/drain nets (the
    resistors follow them, by model, nets and size), so that a mismatch sample (the kit draws in
    instance order) stays the same circuit when only the wiring or the placement of the drawing
    moves."""
    model, l, g, b, sd = key
    return (model, l, g, b, sorted(sd))


def main(src, dst):
    with open(src) as f:
        lines = f.readlines()
    fingers = sum(1 for ln in lines if MOS.match(ln.strip()))
    head = next((ln.split() for ln in lines if ln.lower().startswith(".subckt")), None)
    if head is None:
        sys.exit(f"merge: no .subckt in {src}")
    lines, chains = merge_series(lines, set(head[2:]))
    text, devices = merge(lines)
    if not fingers or not devices:
        sys.exit(f"merge: no MOS device in {src}")
    with open(dst, "w") as f:
        f.write(f"* {dst}: written by layout/merge.py from {src}: {fingers} MOS fingers merged into "
                f"{devices} devices; {chains} resistor chains joined\n")
        f.write("\n".join(text) + "\n")
    print(f"merge: {fingers} fingers -> {devices} devices, {chains} resistor chains, {dst}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge.py IN.spice OUT.spice")
    main(sys.argv[1], sys.argv[2])
