# rg_bitcell and rg_selbias: design notes

The block headers hold the ports, the function, and the stack and matching tables. This page
gives the reasons and the measurements behind them. A figure names the bench and the corner that
made it. "Cell bench" means `benches/cell.sp`, run with `signoff sim signoff/rastergray.toml cell
--corner C`.

## Polarity and scale

The chain keeps the first cut's polarity: an NMOS doubling mirror, with current flowing into
IIN and out of IOUT. The reference mirror sinks RA and RB, and the conveyor sources through its
PMOS output mirror. The internal scale is k = 1: Iref is 10 uA and the standing current Is is
1.5 uA.

This polarity was kept because the conveyor and the reference mirror were built and verified in
it. The mirror image, a PMOS doubling mirror, is predicted to be 2.2 to 2.6 times faster at
equal sigma (architecture, Speed), and NMOS output conductance is poor in this kit. The matching
and speed results below are the case for that image in the next revision.

## Fold node

Node A is the two-input maximum. MA1 sources Iref + 2Is into A, and M2 sinks 2r + 2Is from it.

- **Selector SA** (NMOS, source on A, drain on the diode X) supplies the deficit
  I_X = max(0, 2r - Iref).
- **Catch CA** (PMOS, source on A, drain on VSS) takes the excess.

The two form a class-AB pair. Their gates come from one replica in rg_selbias, built at 10x the
width and 10x the current (I0m = 100 nA). SN and CR are diodes hung above and below VAX, and VAX
is one finger of X at 20x X's floor density. In a cell, each device of the pair therefore
carries I0 = 10 nA when A sits at VAX. The catch stops as the selector starts at every corner,
so A never floats.

The crossing current, read on the cell bench's circuit by `benches/blocks/bitcell_ratios.sp`
(schematic; each device's drain current from the sweep, read at the 10 nA step of r nearest the
crossing, so each figure is within about 10 nA; at commit 92a0f3a):

| corner | r at the crossing | SA, CA there |
|---|---|---|
| tt | 4.99 uA | 9.5, 16.7 nA |
| ss_cold | 5.01 uA | 11.9, 10.3 nA |
| ss_hot | 5.01 uA | 18.3, 13.4 nA |
| ff_hot | 4.93 uA | 27.6, 27.6 nA |

R19 sets 15 nA at every corner: ff_hot misses it (signoff/pending, fold-crossing-current). An
earlier deck of this revision (Is = 1 uA, X at L = 1 um) gave 35 nA at ff 1.08 V 85 C.

At ff 1.08 V 85 C the crossing sits 33 mV above VAX: the replica's diode SN has too little
drain voltage there to be saturated.

The comparator weighs A against VAX with an NMOS pair. Its flip is the fold's own crossing, and
it has no hysteresis (the cell bench's `hysteresis_pct` is 0 at every corner).

## Speed

The node table (`make nodetable`, rastergray/nodetable.py; whole table in doc/nodetable.md,
condensed in the cell's header) gives each node of the residue path its capacitance (devices from
the kit's PSP operating point, plus the drawn cell's wiring), its smallest current during the step
to the centre of code 32, and tau = C / g there, at ss_cold and ss_hot, at word 17 on the
schematic cells. An AC admittance check at three nodes agrees with the device sums within 5 %
(A), 3 % in g (K: RK's body adds 30 fF that the sums miss) and 30 % in C (cell 3's IIN, where
M2c's and M3c's gate capacitance is partly bootstrapped).

| ns, ss_cold / ss_hot | from zero | from full |
|---|---|---|
| sum of the path's 40 taus | 760 / 1061 | 1224 / 929 |
| cascade to 1.6 % | 1251 / 1748 | 2041 / 1558 |
| cell 1's fold crossing (C_A 373 fF x 118 mV / 156 nA) | 282 / 310 | - |
| the architecture's estimate (crossing + cascade) | 1533 / 2058 | 2041 / 1558 |
| the last bit's path: its upstream taus + crossing + comparator | 648 / 689 | 495 / 538 |
| bench step, extracted cell (run Z; signoff sim on the step bench at commit f22d948 read the same) | 630 / 854 | 438 / 547 |

Reading:

- **The architecture's estimate is 2.4 to 4.7 times the measurement.** It takes every tau at the
  start state's floor current, while the settling tail runs at the end state's currents (the same
  cascade at end-state currents: 892 / 1208 ns), and it holds all 40 poles to cell 1's 1.6 %,
  while each cell down the chain tolerates twice the error of the one before.
- **The step is a serial decision.** The words of the bench's steps show the five lower bits
  right by 392 / 454 ns from zero; G5 flips last, after cell 1's crossing and its comparator (K
  slews 133 / 105 ns on its 1 uA tail, KB falls through RL2 in 72 / 56 ns). From full scale only
  G4 flips. The last bit's path matches the bench within 3 % cold from zero and 2 % hot from full;
  hot from zero it is 165 ns short, which the table does not explain.
- **Against the budget.** Crossing plus cascade within 700 ns is missed (1533 to 2058 ns
  by the estimate, 854 ns measured at ss_hot from zero); node A carries 373 fF (190 fF of it
  drawn wiring) against 0.2 pF, and its charge across the zone is 44 / 48.5 fC against 40 fC. The
  locked row (1000 ns) is met. Listed in signoff/pending (speed-budget).
- **Floors past full scale.** At ss_cold, word 17, 10 uA lies 0.23 LSB over full scale: cell 1's Q
  carries 0.93 uA, and the shortfall doubles down the chain (inputs of cells 2 to 6: 1.43, 1.32,
  1.11, 0.68 and 0.50 uA instead of 1.5 uA), so cells 5 and 6 have Q, QD and MD cut off at the
  start from full scale (they return in 125 and 85 ns). Listed in signoff/pending
  (floors-over-range).
- **X** is the slowest node of a cell (3.2 pF at 1 uA: 87 / 121 ns).

## Floors

| node | floor |
|---|---|
| X | Fx = 1 uA (FX, a copy of NF) |
| Q | r_out + 1 uA |
| IIN | r + 1.5 uA |

MX4 copies X's floor into Q as 2Fx = 2 uA. This cancels 2 uA of M3's 2Is = 3 uA, so Q carries
r_out + 1 uA with no floor sink of its own. MISO adds the other 0.5 uA of Is at IOUT.

Past full scale the diode Q runs out of current: that is the over-range clamp. MISO keeps 0.5 uA
in the next cell, so no input collapses and no node of the chain sits at zero current.

## Input and cascodes

M1:M2:M3 = 1:2:2 is a standard cascode mirror. M1c is a diode over the diode M1, and M2c and M3c
share M1c's gate, so N2 and N3 follow N1 at every current.

A low-voltage cascode with a fixed gate (VSEL) was tried first. It left M1c in triode at low
current when hot (N1 0.11 V against N2 0.30 V at ff_hot), and the residue error reached 8 % of
2Is at r = 0.

The cost of the standard cascode is the input voltage: 0.52 to 0.70 V at ss 1.08 V -20 C over
1.5 to 12.5 uA. The conveyor's output cascode C is left with -12 mV at 11 uA there
(`benches/blocks/conveyor_dc.sp`; listed in signoff/pending).

## DC convergence (Newton)

The kit's transistors come as PSP through OSDI, and ngspice applies no voltage limiting to them.
Measured on one cell swept in large steps (`build`-side scans, twelve start offsets a step size):

- **Comparator second stage.** With a current sink as the load of its common-source stage, 5 of
  12 sweeps at tt and 10 of 12 at ff_hot needed gmin stepping at 156 nA steps. With 400 kOhm of
  rhigh instead, none did, at tt, ss_cold, ss_hot and ff_hot.
- **Fold pair at large steps.** At 1.25 uA steps, which is what cell 6 sees when the converter's
  input moves 1/4 LSB, 4 to 6 of 12 sweeps still need stepping where the fold is crossed in one
  step.
  - Loading A with a linear 100 kOhm instead of the pair removes the stepping, and so does a 4x
    crossing current (1 of 12).
  - Source degeneration of SA and CA (5 and 20 kOhm) does not help.
  - The dead zone's small conductance (2 I0 / n UT, about 0.6 uS) is what Newton cannot cross in
    one step without limiting. R19 sets I0 <= 15 nA for the fold's round-off.

So the static sweeps are one pass of 1/32-LSB steps, in which one cell crosses its fold without
stepping.

The comparator chain still trips Newton in the whole converter. A rhigh resistor across the
pair's mirror load gives K a conductance of its own:

- **500 kOhm:** outputs land between the logic levels.
- **2 MOhm:** 1 to 10 points of a 5,400-point ramp still need gmin stepping where cell 5 or 6
  flips (tt 1, ss_cold 10, ss_hot 2, ff_hot 5).

At ss_cold two of them landed on a wrong code, which is what R1 guards against.

**The comparator's loads were chosen for the simulator, not for the circuit.** RK (2 MOhm, 676 um
of rhigh) across the pair's mirror load and RL2 (400 kOhm, 136 um) as the second stage's load
were sized only so that DC sweeps cross the comparator's flip with less gmin stepping; neither is
set by the comparator's gain, offset, speed or power. The static sweeps now cross every point
that DC continuation cannot reach by a window of transient staircase (`rastergray/sweep.py`;
architecture, Benches and figures), so the sweeps no longer depend on these loads. They stay as
they are in this revision (the circuit is unchanged while the measurement changes); the next
revision of the cell may choose both for the circuit again, for example a current-sink load on
the second stage, and a mirror load without RK.

## Accuracy (cell bench, residue error against min(2r, 2 Iref - 2r), % of Iref)

From the whole signoff run at commit 394f5fb. `make crossings` adds the crossings, in
doc/crossings.md.

| corner | residue_err_pct | fold_err_pct | flip_err_pct | hysteresis_pct |
|---|---|---|---|---|
| tt | 0.75 | -0.10 | -0.05 | 0 |
| ss_cold | 0.70 | -0.67 | 0.05 | 0 |
| ss_hot | 0.96 | -0.05 | 0.15 | 0 |
| ff_hot | 1.51 | -0.21 | -0.15 | 0 |
| ff 1.08 V 85 C | 1.23 | -0.51 | 0.26 | 0 |
| ss 1.32 V -20 C | 1.53 | -0.57 | -0.15 | 0 |

The flip figures are read from a 10 nA grid, so their resolution is 0.1 %.

The largest errors are systematic:

- **MX4 against X** at mid-range past the fold. X's VSD is 0.2 to 0.45 V and the Q node's is 0.3
  to 0.6 V, on L = 1 um devices: +1.0 to 1.5 % of 2 I_X.
- **M2 against M1** at the end of the range, where A falls to 0.44 to 0.46 V at ss_cold and
  ss_hot and M2c nears triode: -0.4 %.
- **M2 and M3 against M1 at ff_hot.** The cascodes' drain voltages differ (A and Q near 1 V,
  IIN 0.1 to 0.3 V), N2 and N3 sit 16 to 27 mV above N1, and the mirror gains +0.6 to +3 %.

MA1 (1.2 % wider) and MX4 (2 % wider) are sized to centre these over the corners. The attempts
are in doc/failures.md (Bit cell).
