# rg_refmirror: design notes

The header of `ip/rg_refmirror.spice` holds the ports, the tables and the figures; this page
holds the reasoning behind the revision that added D0's level shift, the VBN replica, the start-up
fix and the loops' compensation.

## D0 and its cascode (the +0.6 % drift at 85 C)

In the first cut D0's gate was the pin and D0C, gate VBN, sat between them. Then
V(pin) = VGS(D0) = VDS(D0) + VDS(D0C), so the room for both saturation voltages is
VGS(D0) - VDSsat(D0) - VDSsat(D0C). Measured (10 uA into 7 fingers of 2u/10u, PSP operating
point): VGS - VDSsat(D0) = 0.19 V at tt, 0.26 V at ss_cold, only 0.12 V at ff_hot, for every
finger width and density tried (2u to 0.15u fingers, gm/ID 4 to 10: at most 0.19 V at ff_hot).
D0C is in weak inversion (VDSsat 0.13..0.14 V), so D0 and D0C can't both hold 50 mV even at tt,
and at ff_hot not even 0 mV. At tt D0C was already 48 mV *inside* triode; hot it drops further,
XD0 parts from the copies' drains (13 mV at tt), and IREF_eff drifts (+0.7 % tt, +1.3 % ff over
-20..85 C, word 16, scratch deck). A self-cascode (D0C's gate at the pin too) has the same room.

The fix moves D0's gate *below* the pin: one of D0's seven fingers becomes NL, a diode at the
bottoms' gate GN, fed from the pin through RS (119 kOhm rppd). NL's 1/7 of IREF drops 0.17 V
across RS, so the pin (D0C's drain) sits 0.17..0.19 V above GN, and the room grows by the same.
D0 (6 fingers) and D0C are now an exact replica of NP and NPC. The pin rises to 0.63 V at ss_cold
(the rule: <= VDD - 0.3 V = 0.78 V). NL's drain is at GN, 0.1..0.15 V above the cascoded
bottoms', so it carries a little more than 1/7: a scale error of -0.2 % (tt) to -0.6 % (ss_cold),
trimmed, that moves 0.05 % over temperature.

## VBN: a replica, not a stack

VBN came from two long NMOS diodes in strong inversion (near their zero-TC point) while D0C is
in weak inversion (its VGS falls about 1.5 mV/K): hot, XD0 = VBN - VGS(D0C) rose and took D0C's
room. Now VBN = VGS(MBN) + I RBN, with MBN one finger of the cascodes' kind at their density
(1.43 uA a finger) and RBN 200 kOhm rppd: every bottom drain sits at I RBN = 0.29..0.31 V at
every corner, whatever the cascodes' VGS does. 0.29 V is the compromise between D0 hot (VDSsat
0.24 V at ff_hot) and NPC under VP at 1.08 V (VP = 0.46 V at ss_cold, 0.475 V at ss_hot).

Result (scratch op deck, word 31, R1A at 0.15 V, VDS - VDSsat of D0C): tt 159, ss_cold 222,
ss_hot 171, ff_hot 96, ff 1.08 V 85 C 107, ss 1.32 V -20 C 204 mV. IREF_eff at word 16 over
-20..85 C (scratch deck, R1A at 0.4 V): +0.27 % tt, +0.22 % ss, +0.49 % ff (first cut +0.71,
+0.33, +1.26 %). What is left is mostly the sinks against D1 hot (sink/D1 +0.08 % at 27 C,
+0.39 % at 85 C, ff): MB's VDSsat exceeds XREF hot (MB -27 mV at ff_hot), and in triode the
1 mV between X and X1 (the two amplifiers' systematic offsets differ) costs 0.3 %.

## Start-up (the op from zero)

PBN, the source of the VBN branch, had its gate at VP. VP is made by NP through its cascode NPC,
whose gate is VBN: VBN -> NPC -> VP -> PBN -> VBN is a loop with a zero-current solution (VBN = 0,
NPC off, VP = VDD, PBN off). The first cut's op from zero failed both gmin steppings and needed
source stepping at every word (refdac_dc at tt: 31 of 34 operating points). Now PBN copies MBP
(gate VBP), and VBP comes from NB, which is uncascoded with its gate at GN: a pin current reaches
NB whatever VBN is, and no bias depends on itself any more. Source stepping is gone at every
corner.

A plain op still needs *dynamic gmin stepping* (which completes) at every corner. Traced in
scratch decks: with gminsteps = 0 the Newton iterations go to NaN; a lone PMOS diode
(40u/10u) on an ideal 8.55 uA sink needs gmin stepping too, as does a PMOS or NMOS cascoded
diode on an ideal source, while the same with a 1 MOhm shunt converges. The kit's PSP (OSDI)
has no junction or FET voltage limiting, so Newton from an all-zero guess overshoots wherever a
diode is fed by a current. We read it as the simulator's first guess rather than a second solution of the
circuit: no second solution was seen (refdac_dc's 34 operating points from zero at each of 8
corners all converge by dynamic gmin, none by source stepping, and the 32 words give DAC steps
within 0.018 % of IREF). That is not a proof, and a power-up transient was not run. The lead's
conveyor and cell runs in build/lead show the same message. Not met as the brief asked.

## Loops and their compensation (bench `loops`)

Three loop kinds, each broken by Tian's probe at a port pair of `rg_refmirror_brk`
(`rg_refmirror` is that subcircuit with the pairs joined, so bench and product share devices):

- sink 1A (for all twelve: same circuit, same NG, same XREF): X against PA's gate. First run:
  60 deg at 0.15 V but 32 deg at 0.8 V: the loop crossed at 10 MHz, next to the pole of the
  amplifier's NA/NB mirror (about 6 MHz: 0.23 uA in 0.5u/10u). CC, 0.29 pF MIM at G, makes G
  dominant: 0.9..2 MHz, >= 73 deg. A MIM cap, because G runs 0.28..0.50 V and a MOS cap there
  would sit in depletion at some corners.
- D1 (X1 = pin IDAC against A0's input): NG's 34 pF is dominant; 69..86 deg, 0.2..0.9 MHz.
- D0's level-shifted diode (RSB against GN): the pin (high impedance) and GN (1.7 pF behind
  RS) made two poles: 52..55 deg. CS, 0.49 pF MIM across RS, adds a zero: 73..83 deg.

Each loop runs with R1A at 0.15 V and at 0.8 V (a DC source between the cell's RA and R1A, an AC
short). The loads of the ten other sinks are a 0.4 V source; their loops are sink 1A's.

Cost: CC and CS are 12 x 196 + 324 um2 of MIM; the sink loop is 5x slower than before, so the
sink's drain-step settling (0.2 us at tt in the first cut) needs a re-run.

## Found on the way (for the lead)

- The lead's new cell holds RA at 0.13 V at ss_cold (0.18 tt, 0.21 ss_hot, 0.24 ff_hot; bench
  loops, `ra_cell_v`), below the sinks' 0.15 V floor: there the sink's amplifier rails, MC is
  fully on, X falls to 0.127 V and the sink sinks 9.89 uA instead of 9.94 (-0.5 %).

## Start-up

Row `powerup`: VDD, the trim pins and IREF rise from 0 in 10 us, input 21.5 LSB, word 16; the
word 5 us after VDD settles must equal the word 5 us after a step from zero with the supply up.
Before this change it was met at ff_hot only (21/22 at tt, 40/22 at ss_cold, 23/21 at ss_hot,
signoff/pending). Node figures below are from `build/pu6/probe.py CORNER` (a development script,
not a bench: the bench's own `Converter.power_up` to 15 us, then its step from zero to the end of
5 us, corner headers of rastergray.deck with typical passives); "final" is the step's end.

**What was slow.** Two nodes, both bias nodes with a large capacitance and a small charging
current:

- NG (the sinks' shared gate, 34 pF) is driven only by A0, whose tail is 0.47 uA: NG rose at
  14..34 mV/us and reached its value about 4 us after VDD at tt (0.1884 V at 14 us), 5 us at
  ss_hot and after 15 us at ss_cold (0.2415 V at 15 us against 0.2545 V). Every sink and every
  cell's node C followed it (C 0.509 V at 15 us against 0.469 V at ss_cold).
- VSN (rg_selbias) is charged only by the replica's 100 nA into about 2 pF (SN and the six SA):
  50 mV/us. At 15 us it was 142 mV low at ss_cold and 11 mV low at tt. Node A of every cell whose
  selector conducts follows VSN, so the residues moved with it (at ss_hot the last cells still
  flipped 2 us after NG had settled).

**What changed.**

- rg_refmirror, SU: an NMOS diode (2u/1u) from X1 (the pin IDAC, MB1's drain) to NG. While MB1
  sinks less than P1 gives, X1 rises and SU passes the difference, up to 10 uA, into NG: D1 is a
  diode through one VGS, which settles without overshoot; when NG is within a few mV X1 falls to
  XREF and A0 takes over. In steady state X1 lies 0..0.12 V below NG and SU is off. Its leakage,
  at the op (scratch deck `build/pu6/rmdc.py`, word 16, R1A at 0.15 V), is 0.14 nA at tt and
  0.35 nA at ss_hot and ff_hot, and moves sink 1A by -0.001 % (tt), -0.004 % (ss_hot) and
  -0.010 % (ff_hot).
- rg_selbias, a start-up comparator for VSN: SNF, one finger of SN at 0.13 uA, gives a fast
  replica VSNF = VSN_final + 0.11..0.15 V; a pair MC1 (VSN, 10 fingers) against MC2 (VSNF,
  1 finger) with a 1:30 load trips nUT ln 300 below VSNF, and PB1/PB2 source 1.4..1.9 uA into VSN
  while VSN is below the trip. Measured with MC1's gate swept apart from VSN (scratch deck
  `build/pu6/trip.py`): the boost is 100 nA at VSN_final - 59 / -46 / -75 / -104 mV (tt / ss_cold
  / ss_hot / ff_hot), 1 nA at -29 / -22 / -44 / -73 mV, and at VSN_final 8 pA / 0.1 pA / 38 pA /
  0.34 nA (the PMOS pair's leakage). NF1..4 take SNF's current back out of VAX; PF mirrors the
  same NMOS stack (NG1..4), because a PMOS stack from IBS gave 100 nA against NF's 130..140 nA
  and moved VAX by -0.5..-0.7 mV. With PFD:PF the op (scratch deck `build/pu6/sbdc.py`, IBS from
  an ideal 1 uA) moves VAX and VSN by at most 0.04 mV and VSN - VAX by at most 0.024 mV.
  The comparator costs 1.4 uA.

**A cost of the VSN comparator: DC convergence at ss, 1.32 V, -20 C.** With the comparator in
rg_selbias, DC operating points near full scale at ss, 1.32 V, -20 C fail dynamic gmin, true gmin
and source stepping alike, and fall back to ngspice's transient operating point, about 45 s a
point. The bench fullscale's search there does not end within its 10 minutes (clean-clone CI run
at commit 0b95569). The same search, in a script run by hand on that run's files, took 15 s with
the earlier rg_selbias, and more than 3 minutes with this one, whether the bit cell was drawn or
schematic. The comparator was withdrawn once (commit a87e21d). Without it, powerup read 21 / 22 at
ss_cold (missed), and the ramp at tt needed gmin stepping at 3 points (4.653 uA twice and 7.964
uA). codes_tt then failed (clean-clone CI run at commit a87e21d). With it, the ramp at tt needs
none, and codes_tt is met. So it stays, and the fullscale point at ss, 1.32 V, -20 C is pending.

**Result.** After VDD settles at 10 us (probe, same scripts):

| node | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| NG at 10 / 11 us, mV from final | -1.9 / 0.0 | -1.3 / 0.0 | -2.7 / -0.1 | -3.4 / -0.6 |
| VSN at 10 / 11 / 12 / 13 us, mV from final | -29 / -17 / -4.4 / -0.9 | -11 / -10 / -1.9 / -0.3 | -53 / -19 / -5.1 / -1.2 | -14 / -0.5 / -0.6 / -0.2 (*) |
| word equal to the step's from | 11 us | 11 us | 13 us | 12 us (*) |

(*) ff_hot from the revision before PFD:PF (the same comparator, VAX 0.5 mV low); not re-run.
VSN's last millivolts are SN's own settling, tau = C nUT / 100 nA = 0.55 us (ss_cold) to 0.8 us
(hot), which no start-up that is off in steady state can shorten; the comparator's trip lies
farther below VSN_final hot (its offset is nUT ln 300, VSNF's lead is about 0.12 V), so ss_hot is
the slowest corner, 3 us.

Sign-off benches (`signoff sim signoff/rastergray.toml BENCH --corner C --schematic -j 1`; the
configuration now names the extracted bit cell, see below):

| bench, figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| powerup, power-up / step code, match | 22 / 22, 1 | 22 / 22, 1 | 21 / 21, 1 | 22 / 22, 1 |
| loops, phase_margin_deg (sink / D1 / D0) | 73.7 (73.7 / 75.7 / 78.5) | 69.3 (74.6 / 69.3 / 82.8) | 75.5 (75.5 / 80.0 / 79.6) | 73.6 (73.6 / 88.3 / 73.9) |
| trim, span_pct | 13.18 | 12.68 | 12.93 | 13.82 |
| stability, phase_margin_deg (worst) | 62.4 | 62.2 | 68.6 | 64.8 |
| cell, residue_err_pct (signoff/rg_bitcell.toml) | 0.752 | 0.702 | 0.958 | 1.508 |

step at ss_cold: settle_ns 357.4 (from zero 357.4, from full scale 343.9). power at tt: 0.4502 mW
(0.449 before; the comparator's 1.4 uA). D1's margin at ss_cold went from 69.4 to 69.3 deg.

With the extracted bit cell (signoff/rastergray.toml's `extracted` key),
`signoff sim signoff/rastergray.toml powerup --corner ss_cold -j 1` reads 22 / 22, met. An earlier
run of the same command did not finish in the bench's 6 minutes: it used a merged netlist that
still held the floating resistor bodies (doc/failures.md, Layout). The whole run on the extracted
cell is in the README.
