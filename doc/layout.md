# rg_bitcell layout

`layout/rg_bitcell.py` (gdstk) draws the bit cell and writes `build/gds/rg_bitcell.gds` (`make gds`,
built in CI, never committed). The devices are the kit's PCells (`layout/pcells.py`, run with
KLayout's Python), one static cell each, sized from `ip/rg_bitcell.spice`; the script places them
and draws every wire. The picture below is made by `make layout-png` (`layout/png.py`).

![rg_bitcell layout](rg_bitcell_layout.png)

## Plan

| row (bottom to top) | devices, left to right | well and ring |
|---|---|---|
| NMOS | dummy, M3a M2a M3b M2b M1a M1b M2d M3d M2e M3e, dummy; M2c, M3c; NA2, NB2, NB3, NA3; SA; SB, SB2; NF, NFc, FX, FXc, PVm, PVn, PVc, CT; CP1, CP2; I3N; RK (52 segments of 13 um), RL2 (16 of 8.5 um) | P+ substrate-tie ring (VSS) |
| PMOS 1 | D, DC; MF, MFc; MISO; PV; CA; CL1, CL2; MS2; I3P; PT2, PA2, PB2, PB3, PA3, PT3; CC2, CC3 | one N-well, N+ well-tie ring (VDD) |
| PMOS 2 | MA1, MA1c; X, MX4; Q, Qc, MO, MOc | one N-well, N+ well-tie ring (VDD) |

- **Wiring.** Every source/drain strip, every gate bar and each resistor end goes down on a Metal2
  strap to its net's Metal3 track, in a channel under its row. A channel serves one row, so no two
  straps cross. Metal4 trunks at the left edge join a net's tracks in different channels.
- **The comparator's swinging nets.** K, KL, KB and G take the far edge of each channel, behind a
  supply track (VSS under the NMOS row, VDD under a PMOS row), in the order K, KL, a shield track
  of the same supply, KB, G; their trunks lie outermost, behind the VSS trunk, in the order K, KL,
  VDD, KB, G. With G's trunk beside node A's and its track near N2's (2.9 and 7.8 fF), and then
  KB beside KL (67 fF), a cell held at its fold went into a limit cycle (doc/failures.md, Limit
  cycle at a fold); in the extraction of this drawing G couples to neither A nor N2, K to VAX by
  0.8 fF (was 32 fF) and KB to KL by 2.9 fF.
- **Gates.** Each device's fingers are joined by a poly bar over the top, with a contact on each
  finger and a Metal1 strap over the bar. The gate's Metal2 strap starts at a pad left of the
  device.
- **Ports.** Each port is labelled on its trunk (Metal4 pin and text), in the schematic's order.
- **Size.** The cell is 349.5 x 90.3 um (signoff's `rg_bitcell.area_um2`: 31,564 um2, signoff run
  on signoff/rg_bitcell.toml with the comparator's nets shielded, 2026-12-26), against the
  architecture's 10,000 um2 (signoff/pending, bitcell-area).

## Matching (the cell header's matched-ratio table)

- **Doubling mirror.** The 1:2:2 mirror is one common-centroid row, M3 M2 M3 M2 M1 | M1 M2 M3 M2
  M3, with one dummy unit (10u/5.4u, every terminal on VSS) at each end. Each of M1, M2 and M3 has
  its centroid at the row's centre.
- **Pairs side by side.** D and MA1 (the reference and its copy), X and MX4, and Q and MO each
  stand side by side, with their fingers in one orientation. The regulated cascodes M2c and M3c
  stand side by side, and so do the two amplifiers: their loads NA, NB mirrored about the middle
  in the NMOS row, their pairs PA, PB beside each other in the first PMOS row.
- **Floors.** The floor copies (MF into NF; FX and CT copying NF) stand next to each other; D and
  its cascode DC next to MF and its cascode MFc.
- **Not met: the replica.** The selector SA and the catch CA are not drawn beside their replica.
  The replica (SN, CR) is in `rg_selbias`, a block that this release does not draw. Its ratio to
  SA and CA only sets the crossing current I0, not a matched ratio of the residue.

## Rules

- **KLayout.** The kit's deck, run by signoff, finds no violation (signoff run on
  signoff/rg_bitcell.toml at commit 1cca464). Density rules are not
  run on a cell, and antenna rules are not run.
- **The project's own script.** `layout/rules.py` measures the two rules that the specification
  asks for, on the drawn cell (`make rules`). LU.b's worst distance from an N+ point outside a
  well to a substrate tie is 8.03 um, against 20 um. The cell has no wide line on any metal: the
  widest is the 0.36 um Metal1 of the tie rings, which is wider than 0.3 um. Every space beside it
  is 0.44 um or more, against the 0.22 um of M1.e.
- **Tests.** `tests/test_rules.py` runs the script on small GDS cases that the test writes, from
  `tests/cases/rules_cases.py`. They cover a clean case, one case a rule broken by a little, one
  just inside each limit, both orders of two unequal spaces, and a missing or garbled file.
- **The kit's deck is looser on LU.b than its rule text.** The deck flags an N+ shape only when
  no part of it lies within about 20 um of a tie, and it grows the ties in octagon steps. The
  script checks every point at its Euclidean distance, as the rule's text reads. On the cases
  `lu_b_20.2_over` and `lu_b_diagonal_20.2_over`, the deck (run on those files while the script
  was written) passes and the script fails. The drawn cell is far inside both.

## LVS and extraction

- **LVS.** signoff's LVS (Magic and netgen) matches 59 devices and 11 ports, with the dummies
  dropped (the same run; the count is netgen's).
- **Extraction.** Magic extracts capacitance only: 2157 fF of wiring (`rg_bitcell.wiring_fF`,
  the same run), with one device per finger, 186 in all.
- **The converter's netlist.** `layout/merge.py` joins parallel fingers into one device with ng
  fingers, and chains of resistor segments into one resistor. The merged devices stand in an
  order of their own nets and sizes, not Magic's: the kit draws mismatch in instance order, and a
  moved wire renumbers Magic's devices, which made every fixed-seed sample a new circuit. Capacitors on inner nodes of a
  chain move to its ends, and so do the capacitors of each resistor segment's body, a net that
  Magic leaves floating. The converter's configuration simulates this netlist (`extracted` in
  `signoff/rastergray.toml`). It keeps 1971 of Magic's 2060 fF (commit 1cca464; the second
  revision 1838 of 1927); the 89 fF dropped lay between a
  segment's body and its own ends, or across parts of one resistor, which the merge joins
  (`tests/test_merge.py` checks the arithmetic on a small netlist).
  - Without the merge, a two-way ramp at tt did not finish in 12 minutes. The 408 three-terminal
    rhigh segment models of six cells made most of that.
- **The cell's own row.** The cell's own configuration (`signoff/rg_bitcell.toml`) judges its row
  on Magic's netlist as it is.

The third revision's figures name their commit (a `signoff run` on `signoff/rg_bitcell.toml`);
the whole clean-clone CI run of the release is named in README.md.
