"""Measure two IHP SG13G2 layout rules on a GDS, apart from KLayout's DRC deck: latch-up LU.b and
the space beside wide metal lines.

    $PYTHON_EXE layout/rules.py FILE.gds [--cell TOP]

The top cell is read flat. Each rule prints one line with its worst figure and its violation count,
then one line for each violation with its place in um. Exit 0: no violation; 1: a violation;
2: the file cannot be checked (missing, empty, not a GDS stream, no such top cell).

Rule names, layers and values are those of the kit's KLayout DRC deck (sections 5.16 Metal1,
5.17 Metaln, 5.25 TopMetal2 and 7.2 Latch-up) and of the kit's layer map.
"""
import argparse
import math
import sys
import traceback

import klayout.db as db

# GDS layer/datatype, from the kit's layer map.
ACTIV, PSD, NSD_BLOCK = (1, 0), (14, 0), (7, 21)
NWELL, PWELL_BLOCK, DIGISUB = (31, 0), (46, 21), (60, 0)
IND = (27, 0)

# LU.b: every part of N+ Activ in PWell lies within this distance of a pSD-PWell tie.
LU_B_UM = 20.0

# Space beside a wide line, as the deck checks it. A line is wide where it is wider than width_um
# (the deck opens the layer by width/2, so a line of exactly width_um is not wide); the two lines
# must run side by side for more than run_um (the deck asks a projection of run + 1 nm); a space
# below space_um is a violation, so space_um itself passes.
#   rule     layer name   layer      width   run   space  not wide inside
WIDE_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.30, 1.0, 0.22, None),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.60, None),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24, None),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.60, None),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24, None),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.60, None),
    ("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24, None),
    ("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.60, None),
    ("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24, None),
    ("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.60, None),
    # A recommended rule in the kit (the deck runs it only when asked for recommended rules);
    # checked here always. Inductor areas (IND) do not count as wide lines, as in the deck.
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.00, IND),
]


class Unreadable(Exception):
    pass


def load(path, cell_name):
    """The layout and its top cell; Unreadable when it cannot be checked."""
    try:
        with open(path, "rb") as f:
            head = f.read(4)
    except OSError as e:
        raise Unreadable(f"cannot open {path}: {e.strerror}")
    # A GDS stream opens with a HEADER record (type 0x00, 0x02). Checking it keeps KLayout from
    # reading some other format it knows out of a garbled file.
    if len(head) < 4 or head[2:4] != b"\x00\x02":
        raise Unreadable(f"{path} is empty or not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise Unreadable(f"cannot read {path}: {e}")
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise Unreadable(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops[:8]) or "none"
            raise Unreadable(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
        top = tops[0]
    if top.bbox().empty():
        raise Unreadable(f"cell {top.name} in {path} has no shapes")
    return layout, top


def region(layout, top, ld):
    index = layout.find_layer(*ld)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def um_box(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def grown(r, d):
    """Every point within d (dbu, Euclidean) of r. The disc is a 128-gon inscribed in the circle:
    it falls short of d by at most 0.03 % and reaches beyond it only by the rounding of its
    corners to the grid (under 1 nm), so a distance reads a little long, not short."""
    n = 128
    disc = db.Polygon([db.Point(round(d * math.cos(2 * math.pi * k / n)),
                                round(d * math.sin(2 * math.pi * k / n))) for k in range(n)])
    return r.minkowski_sum(disc)


def check_lu_b(layout, top):
    dbu = layout.dbu
    g = lambda ld: region(layout, top, ld)
    activ, psd = g(ACTIV), g(PSD)
    # The deck's PWell is the layout extent outside NWell and PWell:block, less a 1 nm ring along
    # the edge of DigiSub; its N+ Activ is Activ not under pSD or nSD:block; its substrate tie
    # (ptap) is Activ under pSD in PWell, with no Cont asked for.
    digisub = g(DIGISUB)
    not_pwell = g(NWELL) + g(PWELL_BLOCK) + (digisub - digisub.sized(-round(0.001 / dbu)))
    nplus = activ - psd - g(NSD_BLOCK) - not_pwell
    tie = (activ & psd) - not_pwell
    if nplus.is_empty():
        print("LU.b no N+ Activ in PWell violations = 0")
        return 0
    limit = round(LU_B_UM / dbu)
    if tie.is_empty():
        far, worst = nplus.merged(), math.inf
    else:
        # The rule's text: any portion of N+ Activ within 20 um of a tie, each point measured,
        # in Euclidean distance. The deck instead flags a whole N+ shape only when no part of it
        # reaches the tie grown by 20 um (in 0.5 um steps with octagon corners); this is stricter.
        far = nplus - grown(tie, limit)
        # Worst distance by bisection on the grown tie, to 0.02 um; hi always covers all N+.
        lo, hi = 0, limit
        if not far.is_empty():
            b = nplus.bbox() + tie.bbox()
            hi = math.ceil(1.01 * math.hypot(b.width(), b.height())) + 1
        while hi - lo > round(0.02 / dbu):
            mid = (lo + hi) // 2
            if (nplus - grown(tie, mid)).is_empty():
                hi = mid
            else:
                lo = mid
        worst = hi * dbu
    print(f"LU.b worst_um = {worst:.2f} violations = {far.count()}")
    for p in far.each():
        print(f"  LU.b N+ Activ farther than {LU_B_UM:g} um from any substrate tie: {um_box(p.bbox(), dbu)}")
    return far.count()


def space_pairs(metal, wide, d, run):
    """Edge pairs of metal facing the wide part closer than d, with a parallel run above run
    (all in dbu). Where both lines are wide the same gap is found from each side: keep one."""
    pairs = metal.separation_check(wide, d, min_projection=run + 1)
    unique = {}
    for ep in pairs.each():
        b = ep.bbox()
        unique.setdefault((b.left, b.bottom, b.right, b.top), ep)
    return list(unique.values())


def check_wide(layout, top, rule):
    name, layer_name, ld, width_um, run_um, space_um, not_wide = rule
    dbu = layout.dbu
    metal = region(layout, top, ld)
    wide = metal - region(layout, top, not_wide) if not_wide else metal
    half = round(width_um / 2 / dbu)
    wide = wide.sized(-half).sized(half)
    if wide.is_empty():
        print(f"{name} no wide line on {layer_name} (wider than {width_um:g} um) violations = 0")
        return 0
    space, run = round(space_um / dbu), round(run_um / dbu)
    bad = space_pairs(metal, wide, space, run)
    # The worst space is looked for out to twice the rule's space.
    near = space_pairs(metal, wide, 2 * space, run)
    if near:
        worst = f"{min(ep.distance() for ep in near) * dbu:.3f}"
    else:
        worst = f"none below {2 * space_um:g}"
    print(f"{name} worst_space_um = {worst} violations = {len(bad)}")
    for ep in bad:
        c = ep.bbox().center()
        print(f"  {name} space {ep.distance() * dbu:.3f} um < {space_um:g} um beside a {layer_name} line "
              f"wider than {width_um:g} um, at ({c.x * dbu:.3f}, {c.y * dbu:.3f}) um")
    return len(bad)


def main():
    ap = argparse.ArgumentParser(description="Measure LU.b and the wide-line space rules on a GDS.")
    ap.add_argument("gds")
    ap.add_argument("--cell", help="top cell (default: the file's only top cell)")
    args = ap.parse_args()
    try:
        layout, top = load(args.gds, args.cell)
    except Unreadable as e:
        print(f"rules: {e}", file=sys.stderr)
        return 2
    print(f"rules: {args.gds} cell {top.name}")
    violations = check_lu_b(layout, top)
    for rule in WIDE_RULES:
        violations += check_wide(layout, top, rule)
    return 1 if violations else 0


if __name__ == "__main__":
    try:
        code = main()
    except Exception:  # a crash is no verdict: never 0, nor a violation count
        traceback.print_exc()
        code = 2
    sys.exit(code)
