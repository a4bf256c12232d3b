# rg_bitcell and rg_selbias: design notes (third revision)

The block headers hold the ports, the function, and the stack and matching tables. This page
gives the reasons and the measurements behind them. A figure names the bench and the corner that
made it. "Cell bench" means `benches/cell.sp`, run with `signoff sim signoff/rastergray.toml cell
--corner C` or `python3 -m rastergray.blockrun benches/cell.sp --corner C --cells rg_bitcell`;
`bitcell_ratios` is `benches/blocks/bitcell_ratios.sp` on the same circuit. The attempts on the
way, each with its figure, are in doc/failures.md (Bit cell, third revision).

## What changed from the second revision

| | second revision | third revision | why |
|---|---|---|---|
| M1 | diode under a diode-connected cascode M1c | plain diode, IIN = its gate and drain | M2c and M3c no longer take their gate from IIN |
| M2c, M3c | gate IIN, 128u/2u | gate driven by an amplifier each (regulated drain), 40u/0.5u | N2 and N3 held at IIN at every corner (R24, R30) |
| doubling mirror units | 6u/3u (18 um2) | 10.4u/5.2u (54 um2) | 0.58 of the sigma, paid by the 640 um2 of cascode gate that left IIN |
| D family | 5u/10u fingers, D a plain diode, MA1 1.2 % wide, MF and MISO uncascoded | 10u/5u fingers, D a cascoded diode (DC), MA1 exact, MF cascoded | every copy of D at D's VSD (R24: no widths re-centred) |
| MX4 | 324.8u in 32 fingers (1.5 % wide, 10.15 um a finger) | 320u, 2 X exactly | R25; the width had centred an error that the regulated drains removed |
| Q, MO | 80u/1u | 20u/2u | room for Qc hot; Q's level near X's |
| MISO | 5u/20u into IOUT | 10u/10u into MD | R25; MD never floats when Q clamps |
| VPC's diode current | from the floor bias NFG | from VSEL (two 1.5u/10u in series) | a zero-current start-up state |
| replica SN | plain diode, 0.1 uA | drain 0.11 to 0.23 V above its gate | crossing within 15 nA hot (R19) |

## Polarity and scale

The chain keeps the NMOS doubling mirror and the internal scale k = 1 (Iref 10 uA, Is 1.5 uA),
so the conveyor, the reference mirror and the trim DAC are unchanged. The choice was made from
the cell header's tables before any block changed:

- **Power.** The macro draws 452 uW at tt (bench power_table at commit 5ebc47e: the six cells
  308 uA, the conveyor 29, the reference mirror 27, the selector bias 8, the DAC 4 uA). Nearly all
  of it scales with k, so k = 2 would take about 870 uW (estimated), inside the 900 uW budget, and
  k = 3 about 1.3 mW.
- **Matching at k = 2.** Twice the current at the same tau buys twice the area, 0.71 of every
  ratio's sigma: the weighted root-sums of the header's table would go from 1.3 / 2.0 / 2.7 % to
  about 0.9 / 1.4 / 1.9 %, still over 0.9 % past the fold. It also needs the conveyor's output
  mirror at 1:2 and the reference mirror and trim DAC at twice the current (R26).
- **The mirror image** (a PMOS doubling mirror) gains about 1.5 on M2/M1 but turns X and Q into
  NMOS mirrors, whose ratios then weigh as much (R27), and reverses every block's port direction.

Neither lever closes the budget alone, and the levers together were estimated at about 2.8
against the 3 to 4 needed (R27). This revision therefore spends the speed that the regulated
drains free on the input node on mirror area at k = 1; k = 2 is the next lever (signoff/pending,
bitcell-matching-budget).

## Regulated drains

M1 is a plain diode: IIN is its gate and its drain (0.25 to 0.35 V at ss_cold over 1.5 to
11.5 uA, 0.14 to 0.27 V at ff_hot). M2 and M3 each sit under a cascode (M2c, M3c, 40u/0.5u) whose
gate an amplifier drives so that the copy's drain equals IIN:

- **Amplifier.** A PMOS pair (PA sensing N2, PB on IIN; 4u/4u, gm/ID 16), a 2 uA tail from two D
  fingers (PT), a 1u/10u NMOS mirror load (NA, NB) and a 4u/4u PMOS gate as its compensation
  capacitor (CC, about 0.15 pF) on the output G. PMOS, because the inputs sit at 0.14 to 0.36 V.
  The load in strong inversion puts H (0.45 V cold) inside G's range (0.54 to 0.74 V cold), so
  the load's drain difference costs a small offset: N2 sits 1 to 6 mV from IIN over the corners
  (a 2u/4u load left it 10 mV off and the residue at 1.1 to 1.25 %).
- **Loops.** Each loop (N2 out, the amplifier's sense gate in) is broken in bench `loops` on
  cell 1 (the cell is generated with its loops brought out, `ip/rg_bitcell_brk.spice` by
  `rastergray/brk.py`), at r = 0, Iref/2 and Iref (run AC's figures: README, loops_stability). On the schematic cell
  alone (a scratch deck of the same probe): 53 to 87 deg at 3.6 to 11.5 MHz over ss_cold, ss_hot
  and ff_hot. The loops must be fast as well as stable: from full scale cells 2 to 6 start
  clamped, their amplifiers' outputs swing 0.24 V, and with a 1 uA tail into 0.5 pF (loops at
  1.3 to 4.5 MHz) the step from full scale at ss_hot read 1009 ns (doc/failures.md, Settling);
  now 530 ns. Without CC the loops crossed at 12 to 17 MHz next to the N2 pole with 33 to 55 deg.
- **Ratios.** M2/M1 and M3/M1 within 0.09 to 0.16 % of 2 over r = 0 to 10 uA at tt, ss_cold,
  ss_hot and ss 1.32 V -20 C (bitcell_ratios, e21_max_pct, e31_max_pct, commit d75810d). Hot
  and fast the amplifiers' gain falls at the smallest currents (G near 0.2 V puts the load NA
  near triode): 1.8 % at r = 0, 0.55 % at r = 1 uA and 0.07 % at r = 5 uA at ff_hot; the cell's
  largest residue error there is 0.69 % of Iref. The second revision read +0.6 to +3 % at ff_hot.
- **Stack.** At ss_cold and r = 10 uA node A is 74 mV above N2 (X's VSG and SA's VGS take the
  rest of 1.08 V), so M2c runs 23 mV inside triode; the amplifier drives its gate to 0.73 V and
  holds N2 within 1 mV of IIN there. A regulated drain needs no saturated cascode; the 50 mV rule
  is still missed there (signoff/pending, bitcell-stack-cold).

The D family is matched the same way without amplifiers: D is a cascoded diode (DC at gate VPC,
D's gate on DC's drain C), and MA1, MF and the amplifiers' tails are copies of D's fingers, MA1
and MF under cascodes of DC's density, so each copy's VSD is D's (MA1 13.00 uA for 13 fingers at
ss_cold, op). MISO's drain is MD, under MO's cascode MOc.

## Fold node

Node A is the two-input maximum. MA1 sources Iref + 2Is into A, and M2 sinks 2r + 2Is from it.

- **Selector SA** (NMOS, source on A, drain on the diode X) supplies the deficit
  I_X = max(0, 2r - Iref).
- **Catch CA** (PMOS, source on A, drain on VSS) takes the excess.

The two form a class-AB pair whose gates come from one replica in rg_selbias, built at 10x the
width and about 10x the current: VAX is one finger of X at 20x X's floor density; SN (10 x SA)
stands on VAX and gives VSN, CR (10 x CA) hangs from VAX and gives VSP. In a cell each device of
the pair then carries about a tenth of the replica's current when A sits at VAX: the catch stops
as the selector starts, at every corner, and A never floats.

SN is not a plain diode. At ff_hot a saturated SA passes its crossing current at VGS = -0.06 V,
so a diode-connected SN (VDS = VGS) could not be saturated; it set a higher VGS than SA needs and
the crossing rose to 28 nA there in the second revision. SN is now diode-connected through a
resistor (RSN, 1.5 MOhm of rhigh) that carries a current of its own: PX (a copy of SN's source
PR) feeds it at SN's drain, and SH (a mirror of a third copy PY, both cascoded at VSEL) takes it
out at the gate, so SN's drain sits 0.11 (ff_hot) to 0.23 V (ss_cold) above its gate and SN
carries PR's current less the mirror's error. Two simpler cuts failed (doc/failures.md): half the
current made node A too weak for the converter's DC sweep, and a sink of another family left SN
carrying a difference of two currents, which the start-up boost made up at ss_cold.

The crossing current, from bitcell_ratios (SA's current where SA's and CA's are equal,
interpolated on the 10 nA sweep; schematic, commit d75810d):

| corner | tt | ss_cold | ss_hot | ff_hot | ff 1.08 V 85 C | ss 1.32 V -20 C | ss_cold, bcs | ff_hot, wcs |
|---|---|---|---|---|---|---|---|---|
| crossing (nA) | 10.9 | 8.0 | 11.1 | 13.0 | 13.8 | 8.2 | 10.1 | 11.4 |

R19 sets 15 nA at every corner: met. The second revision read 12 to 28 nA.

The comparator weighs A against VAX with an NMOS pair. Its flip is the fold's own crossing, and
it has no hysteresis: in 0.2 nA steps (`benches/blocks/bitcell_hysteresis.sp`, schematic cell)
the up-going flip lies 2.5 / 5.4 / 2.3 / -6.2 nA from the fold at tt / ss_cold / ss_hot / ff_hot
and the way down flips at the same point (0.0 nA). Held exactly at its flip in two mismatch
samples of run AC, a cell went into a limit cycle through the drawn cell's coupling from the
comparator's outputs back into N2, A and the mirror load's diode KL; the drawing now keeps those
nets apart (doc/layout.md; doc/failures.md, Limit cycle at a fold). A hysteresis in the
comparator was tried and removed: it made every flip a step of the DC solution that the static
sweeps must cross by windows.

## Floors

| node | floor |
|---|---|
| X | Fx = 1 uA (FX, a copy of NF) |
| Q | r_out + 1 uA |
| IIN | r + 1.5 uA |
| MD (MOc) | r_out + 1.5 uA, never under 0.5 uA (MISO) |

MX4 copies X's floor into Q as 2Fx = 2 uA. This cancels 2 uA of M3's 2Is = 3 uA, so Q carries
r_out + 1 uA with no floor sink of its own. MISO adds the other 0.5 uA of Is into MD, so that MO's
cascode MOc carries it too.

Past full scale MX4 would source more than M3 sinks: node Q rises (0.93 V at ss_cold and r = 11 uA,
op) until MX4, near the edge of saturation, sources only what M3 sinks, and the diode Q carries
nothing (the over-range clamp). MO is then off, but MOc still carries MISO's
0.5 uA into the next cell, so no input collapses. In the second revision MISO fed IOUT directly,
and MD, between an off MO and an off MOc, was held only by MO's off current: a static sweep's
window over range then carried on for hundreds of stairs until that node agreed with its DC
solution (doc/failures.md, The transient staircase).

## Input and the conveyor

With M1 a plain diode the cell's input sits at 0.25 to 0.35 V at ss_cold over 1.5 to 11.5 uA
(0.52 to 0.73 V in the second revision, under M1c). The stage that drives it gains that room: the
conveyor's output cascode C keeps 341 mV of VDS - VDSsat at 11 uA at ss_cold, where it had
-12 mV, and the conveyor's least margin there is now 92 mV (its CG device at 11 uA;
`benches/blocks/conveyor_dc.sp` at ss_cold). Hot, the conveyor's output mirror P1, P2 has 6 mV at
ss_hot and -19 / -38 mV at ff_hot and ff 1.08 V 85 C at 11 uA (the same bench), where the
headroom rule (ss, 1.08 V, -20 C) does not apply.

## DC convergence (Newton)

The kit's transistors come as PSP through OSDI, and ngspice applies no voltage limiting to them.
A point that DC continuation cannot reach is crossed by a window of transient staircase
(`rastergray/sweep.py`); the circuit is not weakened for the simulator. Two circuit faults that
made points fail were mended instead:

- **A zero-current state** of VPC, DC and MFc (VPC's diode fed from the floor bias, which MFc
  feeds): a power-up at ss_cold stayed in it. VPC's diode now takes its current from VSEL.
- **A replica that relied on its start-up boost** (rg_selbias, doc/failures.md): an operating
  point of the converter near full scale needed source stepping.

One aid sits in the converter's decks, not in the circuit: `.options rshunt=1e9` (1 GOhm from
every node to ground, rastergray/adc.py). With the twelve regulated-drain loops beside the
reference mirror's thirteen, cold operating points of the whole converter failed gmin and source
stepping (one cell and a chain of four converge; doc/failures.md, Cold operating points); with
the shunt source stepping reaches them. It moves the tt ramp's transitions by at most 0.031 LSB
against 10 GOhm, and the cell bench's residue by up to 0.14 % of Iref; the cell's own row runs
without it.

The dead zone's conductance sets how far one sweep step moves node A. With the regulated M2c no
longer loading A, a crossing of 5 nA (0.3 uS at the fold) made the converter's DC sweep four
times slower a point; at the kept 7 to 14 nA a sweep of 205 points at 1/32 LSB takes 8 s at tt,
the second revision's pace (doc/failures.md, The crossing current and the converter's DC sweep).

The earlier measurements of the comparator chain (first and second revisions) still stand:

- **Comparator second stage.** With a current sink as the load of its common-source stage, 5 of
  12 sweeps at tt and 10 of 12 at ff_hot needed gmin stepping at 156 nA steps. With 400 kOhm of
  rhigh instead, none did, at tt, ss_cold, ss_hot and ff_hot.
- **The mirror load's RK** (2 MOhm) gives K a conductance of its own; with it 1 to 10 points of a
  5,400-point ramp still needed gmin stepping where cell 5 or 6 flips.

**The comparator's loads were chosen for the simulator, not for the circuit.** RK (2 MOhm, 676 um
of rhigh) across the pair's mirror load and RL2 (400 kOhm, 136 um) as the second stage's load
were sized only so that DC sweeps cross the comparator's flip with less gmin stepping; neither is
set by the comparator's gain, offset, speed or power. The static sweeps no longer depend on them.
This revision leaves them as they are (signoff/pending, comparator-loads).

## Accuracy (cell bench, residue error against min(2r, 2 Iref - 2r), % of Iref)

On the extracted cell (signoff run on signoff/rg_bitcell.toml at commit 1cca464, the row
cell_residue) and on the schematic at the corners and crossings (`bitcell_ratios` at commit
d75810d, the same circuit):

| corner | residue_err_pct, extracted | residue_err_pct, schematic | crossing current (nA) |
|---|---|---|---|
| tt | 0.61 | 0.61 | 10.9 |
| ss_cold | 0.55 | 0.55 | 8.0 |
| ss_hot | 0.56 | 0.56 | 11.1 |
| ff_hot | 0.69 | 0.69 | 13.0 |
| ff 1.08 V 85 C | - | 0.67 | 13.8 |
| ss 1.32 V -20 C | - | 0.47 | 8.2 |
| ss 1.08 V -20 C, best-case passives | - | 0.55 | 10.1 |
| ff 1.32 V 85 C, worst-case passives | - | 0.69 | 11.4 |

The locked ceiling is 1.0 %, and the architecture's design target 0.3 % (R20). What is left of
the systematic part, read from the residue's split into its terms (`bitcell_ratios.dat`):

- **MX4 against X** past the fold: MX4's drain is the Q node, at VDD minus Q's VSG (W/L 10), and
  X's is its own gate (W/L 80): MX4 reads up to 0.65 % (ss_cold) to 0.83 % (ff_hot) over 2 X
  (ex4_max_pct), weighted by 2 I_X.
- **The amplifiers' offset**, the same in both (the load's drain difference): M2 and M3 read
  -0.1 to -0.2 % against 2 M1 at ss_cold, so the fold moves with it.
- **The floor copies** FX against NF (0.4 % of 1 uA, weight 2) and MF against D.
- **The fold's round-off** 2 I0: 0.15 % (ss_cold) to 0.28 % (ff 1.08 V 85 C) of Iref.

These hold the cell at 0.47 to 0.69 % over the corners and crossings: met against 1.0 %, not
against 0.3 % (signoff/pending, bitcell-residue-target). The ratio slip planted in M3 (one unit
at L = 4.7 um) reads 6.5 % at tt and 7.3 % at ff_hot on the schematic and is caught on the cell's
row (signoff run on signoff/rg_bitcell.toml at commit 1cca464).

## Speed

The node table (`make nodetable`, rastergray/nodetable.py; whole table in doc/nodetable.md,
condensed in the cell's header) gives each node of the residue path its capacitance (devices from
the kit's PSP operating point, plus the drawn cell's wiring), its smallest current during the step
to the centre of code 32, and tau = C / g there, at ss_cold and ss_hot, at word 17 on the
schematic cells (commit c517e86).

| ns, ss_cold / ss_hot | from zero | from full |
|---|---|---|
| sum of the path's 34 taus | 713 / 1010 | 793 / 930 |
| cascade to 1.6 % | 1198 / 1693 | 1312 / 1575 |
| cell 1's fold crossing (C_A 301 fF x 138 / 165 mV / 156 nA) | 267 / 320 | - |
| the architecture's estimate (crossing + cascade) | 1465 / 2013 | 1312 / 1575 |
| the last bit's path: its upstream taus + crossing + comparator | 601 / 671 | 460 / 507 |
| bench step, extracted cell (signoff sim step at commit d75810d) | 495 / 698 | 400 / 530 |
| second revision: estimate / bench step | 1533 / 2058, 630 / 854 | 2041 / 1558, 438 / 547 |

Reading:

- **What the regulated drains bought.** The path lost six poles (each cell's N1: M1 is a plain
  diode) and the cell inputs lost 640 um2 of cascode gate; three times the mirror's area went
  back onto IIN (2.3 to 2.5 pF at 1.1 to 1.5 uA: 61 to 82 ns, against 56 to 147 ns before). The
  slowest node is still X (3.1 pF at its 1 uA floor: 86 / 119 ns).
- **No node is cut off** at either start state: MISO's 0.5 uA in MOc keeps MD, and the cells'
  Q nodes keep 0.18 uA or more (the second revision cut off cells 5 and 6's Q, QD and MD from full
  scale).
- **The estimate against the measurement.** As in the second revision the estimate takes every
  tau at the start state's floor current and holds all poles to cell 1's 1.6 %, so it reads 2 to
  3 times the bench; the last bit's path (a serial decision: G5 last from zero, G4 from full)
  is the closer reading.
- **Against the budget.** Crossing plus cascade within 700 ns is missed by the estimate (1465 to
  2013 ns); node A carries 301 fF against 0.2 pF (Q_A 41.5 / 50 fC against 40 fC). The locked row
  (1000 ns) is met (signoff/pending, speed-budget).

## Yield

The header's matched-ratio table sums the ratios' errors with their real device types and
weights. M2/M1 and M3/M1 share M1, so past the fold the device errors add (e = 2.3 (M3/M1) -
4.6 (M2/M1) at full scale, M1 entering both): 1.3 % below the fold, 2.0 % above it and 2.7 % at
full scale, against the 0.9 % budget (the second revision by the same sums 2.0, 3.1 and 4.4 %;
its header's 1.6 and 3.4 % left M1's share out). Three attempts are recorded (doc/failures.md,
Matching): twice the area, four times (too slow from full scale), three times (kept).

What the yield rows read on the kept cell:

- **The transistors** (row mismatch_yield, 20 samples at ss_cold, run AD): 15 with no missing
  code (samples 1, 2, 4, 5, 8 to 17 and 19); samples 3, 7 and 20 failed at a stair held at a
  cell's fold (a slow cycle; doc/failures.md, Limit cycle at a fold), 18 at a window's cold
  operating point, and 6 gave no figure (ended in a cold operating point's stepping). Run AC's
  samples (16 with no missing code, 13 with one, 9, 12 and 18 without a figure) were other
  circuits: the device order of the merged netlist changed between the two runs.
- **The model** (`make modelyield200`, 200 samples at ss_cold, 2026-12-26, commit 91530ba):
  188 of 200 with no missing code (94 %; the second revision 85.5 %), 10 with one, 2 failed runs;
  per-copy probability of a missing code 0.060, almost all at codes 31 and 32 (doc/model.md).
- **The transistors on 100 samples** (`make mismatch100`): not rerun on the third revision in its
  session (doc/records.md); doc/mismatch100.md is the second revision's.

The residue is continuous at the fold (cell 1's flip is the fold's own crossing), so a ratio's
error near the fold moves a transition rather than opening a gap by itself; which codes the
remaining misses fall on is what the per-copy table of `make modelyield200` will show. The
99.92 % of copies
that a 128-channel array needs stays the goal beyond the row (R28); the specification's later
per-cell gain trim is its route.
