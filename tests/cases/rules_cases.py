"""Small layouts for tests/test_rules.py, each with the verdict expected of layout/rules.py.

A case is a list of rectangles (layer, x1, y1, x2, y2) in um, written to a GDS at test time
(1 nm grid). `violations` gives the count expected per rule (every rule not named: 0), `worst` the
worst figure expected, `no_wide` the rules expected to find no wide line, and `claims` the
geometry the name stands for, which the test measures on the rectangles themselves:
("space", a, b, width, run, space) for rectangles a (the wide line) and b; ("lu", nplus, tie,
distance) for the farthest point of rectangle nplus from rectangle tie.
"""

# The kit's layer map.
LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "IND": (27, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0),
}

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f",
         "M5.e", "M5.f", "TM2.bR"]


def ptap(x, y):
    """A 1 x 1 um substrate tie at (x, y): Activ under pSD (0.2 um beyond it) with one Cont."""
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


# Wide lines, one a layer, each just above its rule's width and long enough for its run.
M1_WIDE = ("Metal1", 0, 0, 0.5, 5)          # 0.5 um > 0.3 um, 5 um long
M2_WIDE = ("Metal2", 0, 0, 5, 0.5)          # horizontal, 0.5 um > 0.39 um, 5 um long
M3_WIDE = ("Metal3", 0, 0, 10.5, 12)        # 10.5 um > 10 um, 12 um long
TM2_WIDE = ("TopMetal2", 0, 0, 6, 60)       # 6 um > 5 um, 60 um long

CASES = [
    # --- a clean cell: ties near every N+ area, wide lines at legal spaces with margin
    dict(name="clean",
         rects=ptap(0, 0) + [
             ("Activ", 1.5, 0, 6.5, 1), ("Activ", -7.5, 0, -0.5, 1),     # N+ 5.5 um and 7.5 um from the tie
             ("NWell", 10, -2, 16, 4), ("Activ", 11, 0, 13, 1), ("pSD", 10.8, -0.2, 13.2, 1.2),   # PMOS in NWell
             ("Activ", 14, 0, 15, 1),                                    # N+ in NWell: an NWell tie
             M1_WIDE, ("Metal1", 0.8, 0, 0.96, 5),                       # space 0.30 on Metal1
             M2_WIDE, ("Metal2", 0, 0.8, 5, 1.0),                        # space 0.30 on Metal2
             M3_WIDE, ("Metal3", 11.5, 0, 11.9, 12),                     # space 1.0 on Metal3
             TM2_WIDE, ("TopMetal2", 12, 0, 14, 60)],                    # space 6.0 on TopMetal2
         rc=0, worst={"LU.b": 7.5, "M1.e": 0.30, "M2.e": 0.30},
         claims=[("lu", 3, 0, 5.5), ("lu", 4, 0, 7.5), ("space", 9, 10, 0.5, 5, 0.30),
                 ("space", 11, 12, 0.5, 5, 0.30), ("space", 13, 14, 10.5, 12, 1.0),
                 ("space", 15, 16, 6, 60, 6.0)]),

    # --- LU.b: N+ Activ in PWell within 20 um of a pSD-PWell tie
    # N+ strip from x = 1.5 to 21.2 beside a tie ending at x = 1: far end 20.2 um from it.
    dict(name="lu_b_20.2_over", rects=ptap(0, 0) + [("Activ", 1.5, 0, 21.2, 1)],
         rc=1, violations={"LU.b": 1}, worst={"LU.b": 20.2}, claims=[("lu", 3, 0, 20.2)]),
    # The same strip ending at x = 20.8: far end 19.8 um from the tie.
    dict(name="lu_b_19.8_inside", rects=ptap(0, 0) + [("Activ", 1.5, 0, 20.8, 1)],
         rc=0, worst={"LU.b": 19.8}, claims=[("lu", 3, 0, 19.8)]),
    # Diagonal: far corner 14.285 um beyond the tie's corner each way, 20.20 um off (Euclidean),
    # though only 14.3 um in x or y.
    dict(name="lu_b_diagonal_20.2_over", rects=ptap(0, 0) + [("Activ", 1.5, 1.5, 15.285, 15.285)],
         rc=1, violations={"LU.b": 1}, worst={"LU.b": 20.2}, claims=[("lu", 3, 0, 20.202)]),
    # Diagonal, 14.0 um each way: 19.80 um.
    dict(name="lu_b_diagonal_19.8_inside", rects=ptap(0, 0) + [("Activ", 1.5, 1.5, 15, 15)],
         rc=0, worst={"LU.b": 19.8}, claims=[("lu", 3, 0, 19.799)]),
    # N+ and no tie anywhere.
    dict(name="lu_b_no_tie", rects=[("Activ", 0, 0, 2, 1)],
         rc=1, violations={"LU.b": 1}, worst={"LU.b": float("inf")}),
    # The only P+ Activ lies in NWell (a PMOS source), 2.8 um from the N+ Activ: no tie.
    dict(name="lu_b_pplus_in_nwell_is_no_tie",
         rects=ptap(0, 0) + [("NWell", -1.2, -1.2, 2.2, 2.2), ("Activ", 5, 0, 7, 1)],
         rc=1, violations={"LU.b": 1}, worst={"LU.b": float("inf")}),
    # N+ Activ only inside NWell (an NWell tie): nothing for LU.b to measure.
    dict(name="lu_b_nplus_in_nwell_only", rects=[("NWell", -1, -1, 4, 3), ("Activ", 0, 0, 2, 1)],
         rc=0, no_lu=True),

    # --- M1.e: 0.22 um beside a Metal1 line wider than 0.3 um, run above 1 um
    dict(name="m1e_0.21_over", rects=[M1_WIDE, ("Metal1", 0.71, 0, 0.87, 5)],
         rc=1, violations={"M1.e": 1}, worst={"M1.e": 0.21}, claims=[("space", 0, 1, 0.5, 5, 0.21)]),
    dict(name="m1e_0.22_inside", rects=[M1_WIDE, ("Metal1", 0.72, 0, 0.88, 5)],
         rc=0, worst={"M1.e": 0.22}, claims=[("space", 0, 1, 0.5, 5, 0.22)]),
    # A line exactly 0.30 um wide is not wide (the deck: "wider than"); 0.21 then passes M1.e.
    dict(name="m1e_width_0.30_not_wide", rects=[("Metal1", 0, 0, 0.3, 5), ("Metal1", 0.51, 0, 0.67, 5)],
         rc=0, no_wide=["M1.e"], claims=[("space", 0, 1, 0.3, 5, 0.21)]),
    # Run of exactly 1.0 um (y 4..5) at 0.21: not above 1 um, passes.
    dict(name="m1e_run_1.0_passes", rects=[M1_WIDE, ("Metal1", 0.71, 4, 0.87, 6)],
         rc=0, claims=[("space", 0, 1, 0.5, 1.0, 0.21)]),
    # Run of 1.1 um (y 3.9..5) at 0.21: breaks M1.e.
    dict(name="m1e_run_1.1_over", rects=[M1_WIDE, ("Metal1", 0.71, 3.9, 0.87, 6)],
         rc=1, violations={"M1.e": 1}, worst={"M1.e": 0.21}, claims=[("space", 0, 1, 0.5, 1.1, 0.21)]),
    # Two unequal spaces, each order: 0.21 left of the wide line and 0.30 right of it, then mirrored.
    dict(name="m1e_narrow_gap_left",
         rects=[M1_WIDE, ("Metal1", -0.37, 0, -0.21, 5), ("Metal1", 0.8, 0, 0.96, 5)],
         rc=1, violations={"M1.e": 1}, worst={"M1.e": 0.21},
         claims=[("space", 0, 1, 0.5, 5, 0.21), ("space", 0, 2, 0.5, 5, 0.30)]),
    dict(name="m1e_narrow_gap_right",
         rects=[M1_WIDE, ("Metal1", -0.46, 0, -0.30, 5), ("Metal1", 0.71, 0, 0.87, 5)],
         rc=1, violations={"M1.e": 1}, worst={"M1.e": 0.21},
         claims=[("space", 0, 1, 0.5, 5, 0.30), ("space", 0, 2, 0.5, 5, 0.21)]),

    # --- M2.e: 0.24 um beside a Metal2 line wider than 0.39 um, run above 1 um
    dict(name="m2e_0.23_over", rects=[M2_WIDE, ("Metal2", 0, -0.43, 5, -0.23)],
         rc=1, violations={"M2.e": 1}, worst={"M2.e": 0.23}, claims=[("space", 0, 1, 0.5, 5, 0.23)]),
    dict(name="m2e_0.24_inside", rects=[M2_WIDE, ("Metal2", 0, -0.44, 5, -0.24)],
         rc=0, worst={"M2.e": 0.24}, claims=[("space", 0, 1, 0.5, 5, 0.24)]),
    # Two unequal spaces, each order: 0.23 above the wide line and 0.30 below, then swapped.
    dict(name="m2e_narrow_gap_above",
         rects=[M2_WIDE, ("Metal2", 0, 0.73, 5, 0.93), ("Metal2", 0, -0.5, 5, -0.3)],
         rc=1, violations={"M2.e": 1}, worst={"M2.e": 0.23},
         claims=[("space", 0, 1, 0.5, 5, 0.23), ("space", 0, 2, 0.5, 5, 0.30)]),
    dict(name="m2e_narrow_gap_below",
         rects=[M2_WIDE, ("Metal2", 0, 0.8, 5, 1.0), ("Metal2", 0, -0.43, 5, -0.23)],
         rc=1, violations={"M2.e": 1}, worst={"M2.e": 0.23},
         claims=[("space", 0, 1, 0.5, 5, 0.30), ("space", 0, 2, 0.5, 5, 0.23)]),

    # --- M3.f: 0.6 um where width and run both pass 10 um
    dict(name="m3f_0.58_over", rects=[M3_WIDE, ("Metal3", 11.08, 0, 11.48, 12)],
         rc=1, violations={"M3.f": 1}, worst={"M3.f": 0.58},
         claims=[("space", 0, 1, 10.5, 12, 0.58)]),
    dict(name="m3f_0.60_inside", rects=[M3_WIDE, ("Metal3", 11.1, 0, 11.5, 12)],
         rc=0, worst={"M3.f": 0.60}, claims=[("space", 0, 1, 10.5, 12, 0.60)]),
    # Exactly 10 um wide: not wide for M3.f, so 0.58 passes (M3.e asks only 0.24).
    dict(name="m3f_width_10_not_wide", rects=[("Metal3", 0, 0, 10, 12), ("Metal3", 10.58, 0, 10.98, 12)],
         rc=0, no_wide=["M3.f"], claims=[("space", 0, 1, 10, 12, 0.58)]),
    # Run of exactly 10 um (y 2..12) at 0.58: not above 10 um, passes.
    dict(name="m3f_run_10_passes", rects=[M3_WIDE, ("Metal3", 11.08, 2, 11.48, 14)],
         rc=0, claims=[("space", 0, 1, 10.5, 10, 0.58)]),

    # --- TM2.bR: 5 um beside a TopMetal2 line wider than 5 um, run above 50 um
    dict(name="tm2br_4.9_over", rects=[TM2_WIDE, ("TopMetal2", 10.9, 0, 12.9, 60)],
         rc=1, violations={"TM2.bR": 1}, worst={"TM2.bR": 4.9}, claims=[("space", 0, 1, 6, 60, 4.9)]),
    dict(name="tm2br_5.0_inside", rects=[TM2_WIDE, ("TopMetal2", 11, 0, 13, 60)],
         rc=0, worst={"TM2.bR": 5.0}, claims=[("space", 0, 1, 6, 60, 5.0)]),
    # The wide line under IND (an inductor) does not count as wide, as in the deck.
    dict(name="tm2br_inductor_not_wide",
         rects=[TM2_WIDE, ("TopMetal2", 10.9, 0, 12.9, 60), ("IND", -1, -1, 7, 61)],
         rc=0, no_wide=["TM2.bR"], claims=[("space", 0, 1, 6, 60, 4.9)]),
]
