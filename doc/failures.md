# Design failures and their fixes

Each failure met while designing, with its cause and its fix. Runs are schematic, ngspice, at the
corner named.

## Bit cell, third revision (bench benches/cell.sp, schematic, unless named)

The revision's circuit choices are in the cell's header; these are the attempts on the way, each
with its figure.

### The residue error hot (cell_residue: locked ceiling 1.0 % of Iref, design target 0.3 %)

1. **Regulated drains on M2 and M3, M1 a plain diode, the PMOS side as in the second revision.**
   N2 and N3 held within 0.1 mV of IIN at ss_cold and ff_hot, M2/M1 and M3/M1 within 0.2 %,
   but the residue 0.92 to 1.51 %.
   - Cause: the second revision's widths that had been re-centred against its drain errors
     (MX4 1.5 % wide, MA1 1.2 % wide) were now errors of their own; and at ff_hot the cascoded
     diode Q (80u/1u, VSG 0.18 V at 1 uA) left no room for its cascode: QD sat 93 to 390 mV off
     MD and MO read 1.1 to 1.4 % over Q.
   - Fix: MX4 exactly 2 X (32 fingers of 10 um, which also brings its finger inside the kit's
     range); Q and MO at W/L 5 (20u/4u), which put QD within 0.6 to 2 mV of MD cold and 5 to
     25 mV hot (MO/Q within 0.3 %). Residue 0.60 to 1.50 %.
2. **MA1 at exactly 13 of D's fingers.** Residue 2.7 to 3.6 %, fold error -2.2 to -2.9 %.
   - Cause: MA1 (L = 10 um, VSD,sat 0.19 to 0.23 V) kept 0.27 V of VSD under its cascode
     against D's 0.61 V, and at 0.3 V an L = 10 um PMOS still carries 2 % less than at 0.6 V
     (scratch deck: 0.97 to 1.0 of its current from 0.28 to 0.58 V): MA1 read 12.86 uA for 13.
     A wider cascode (60u/1u) gained 0.05 V and 0.3 %.
   - Fix: D cascoded like its copies (DC, gate VPC, D's gate on DC's drain), every copy of D
     under a cascode of DC's density, so each copy's VSD equals D's: MA1 13.00 uA at ss_cold.
     Hot, DC then had no room (D's VSG 0.49 V at ff_hot): the D family went to W/L 2 fingers
     (10u/5u, VSD,sat 0.13 to 0.15 V). Residue 0.89 to 1.55 %.
3. **The fold's round-off.** The residue's dip at the fold was 1.2 to 1.4 % at ff_hot: SA and CA
   crossed at 19 to 25 nA hot (R19: 15 nA).
   - Cause: the replica's SN and CR were diodes, whose drain hot (VGS under 4 UT) left them
     unsaturated, so they set a higher VGS than a saturated SA needs.
   - Fix: the replica's SN diode-connected through a resistor that carries a current of its
     own, its drain 0.11 to 0.23 V above its gate (rg_selbias; the two failed cuts of it in the
     next section). Crossing 5 to 8 nA at first,
     residue 0.75 to 1.13 %; MF and MISO then under cascodes of DC's density (MF was 1.8 % over
     D's share: its VSD was 0.83 V) gave 0.62 to 0.91 %; Q and MO at W/L 10 (20u/2u, near X's
     VSG, so MX4's drain Q sits near X's) and VPC from a 1.5u/10u diode gave 0.48 to 0.67 %.
4. **Stable amplifiers.** Without compensation the two loops had 33 to 55 deg at ss_cold
   (unity gain 12 to 17 MHz, next to the N2 pole); a 0.5 pF PMOS gate at G2 and G3 made them
   66 to 92 deg at 1 to 5 MHz. A 2u/4u load instead of 1u/10u halved the loop gain's offset
   margin: N2 sat 10 mV below IIN and the residue rose to 1.06 to 1.25 %; the 1u/10u load keeps
   N2 within 1 to 6 mV. Final: 0.51 (tt) to 0.66 % (ss_cold, ff_hot) on the schematic, at the
   four corners and both crossings.
   Not reached: the 0.3 % design target. What is left: MX4's drain (Q) against X's (up to
   0.7 % of 2 I_X past the fold), the amplifiers' offset (0.1 to 0.3 % of M2's current, both
   alike) and the floor copies FX/NF.

### The crossing current and the converter's DC sweep

1. **The replica at half the current** (crossing 5 to 8 nA at every corner). The converter's DC
   sweep at tt took 25 s for 205 points at 1/32 LSB against 7 s with the second revision,
   needed source stepping at 0.55 uA, and the ramp at tt read 12 windows of staircase (297 s)
   against none. Neither the new cell with the old selector bias (8 s) nor the old cell with the
   new bias (9 s) was slow.
   - Cause: node A, which the regulated M2c no longer loads, had only 2 I0 / (n UT) = 0.3 uS at
     the fold, so one 1/32 LSB step moved it 17 mV in cell 1 and across the whole zone in cells
     5 and 6.
   - Fix: the replica back at about 0.1 uA (crossing about 10 nA).
2. **The shift's current taken out by a sink of another family** (SH from NB, the NMOS bias,
   against PR from IBS). Crossing 5.6 to 13.6 nA, but an operating point of the converter at
   ss_hot near full scale failed dynamic and true gmin stepping and needed source stepping (the
   step bench failed there when source stepping failed too, extracted cell).
   - Cause: SN carried PR - SH, the difference of two currents of different families: 13 nA at
     ss_cold. The start-up boost made up the rest (39 nA into VSN), so VSN sat at the boost's
     trip, a high-gain loop that Newton could not start from.
   - Fix: SH a mirror of a third copy of PR (PY into the diode NY, both cascoded at VSEL) and
     the shift's source PX a second copy, so SN carries PR's current less the mirror's error
     (63 to 95 nA; boost 2 nA at ss_cold); CR back to a plain diode. Crossing 7.1 to 14.1 nA
     over the corners and crossings, operating point with dynamic gmin stepping only, and the
     sweep 8 s.

### Cold operating points of the whole converter (measurement)

With the regulated drains, a cold operating point of the whole converter (the first point of
every DC analysis and window) failed dynamic and true gmin stepping and source stepping at most
inputs, and ngspice found it only by its transient operating point after a minute of stepping:
at ss_cold and 10 uA, 1 to 3 minutes a point, and a mismatch sample's trim alone ran past 20
minutes (the signoff ramp bench has 25). A DC sweep that continues from a found point needs no
stepping (62 points at 1/32 LSB past full scale at ss, 1.2 V, 27 C).
- Not a node that floats: one cell, and a chain of four cells with ideal references, converge by
  dynamic gmin stepping at 1.5 to 12.5 uA at ss_cold and tt; the converter without its conveyor
  still failed; without the amplifiers (the second revision's cascodes) it converged, and so it
  did with the second revision's cell and this revision's selector bias. With an ideal linear
  amplifier (gain 40) in place of each transistor amplifier it still failed: the loops
  themselves, twelve of them beside the reference mirror's thirteen, defeat the homotopy.
- Tried first, in the measurement: each cold point by ngspice's transient operating point with
  the supplies ramped (`optran 1 0 0 100n 10u 5u`), the analysis continuing from it. The point
  came in 20 s, but every analysis after it ran with the supplies at 0 V (VDD read 0 V in the
  trim's phase line; ngspice-45 does not restore the ramped sources), so it was dropped. Set for
  a whole DC sweep, the transient operating point also took every point of it (62 points in 10
  minutes).
- Fix, in the converter's deck (rastergray/adc.py): `.options rshunt=1e9`, 1 GOhm from every
  node to ground. The cold point at ss_cold and 10 uA then converged by source stepping (21 s for
  the whole deck's run instead of 72 s, loading included), and the trims of eight mismatch
  samples at ss_cold needed no transient operating point. 10 GOhm left them failing (10 to 12
  transient operating points in each sample's trim). The shunt leaks up to 1.3 nA into a node;
  on the cell bench (a deck of its own, which signoff's cell row runs without it) it moved
  residue_err_pct from 0.5525 / 0.6082 / 0.6925 % to 0.6934 / 0.5340 / 0.6400 % at ss_cold /
  tt / ff_hot (10 GOhm: 0.5666 / 0.5953 / 0.6794 %). In the converter at tt the
  two-way ramp's transitions with 1 GOhm and with 10 GOhm differ by at most 0.031 LSB, one stair
  (DNL 0.070 and 0.069 LSB, INL 0.236 and 0.250 LSB; `python3 -m rastergray.sim --corner tt`).

### Start-up (bench powerup, ss_cold, extracted cell)

The first cut of this revision read word 42 after power-up against 22 for a step of the same
input (row powerup).
- Cause: the D family's cascodes (DC, MFc) take their gate from VPC, and VPC's diode PV took its
  current from the floor bias NFG, which MF feeds through MFc. With VPC at VDD, DC and MFc are
  off, NFG and PV carry nothing and VPC stays at VDD: a zero-current state. A transient power-up
  at ss_cold stayed there, with node C (D's gate) at 45 uV; a DC operating point found the other
  state.
- Fix: PV's current from two 1.5u/10u NMOS in series at gate VSEL, a bias that the selector
  bias makes outside the cell. Power-up then ends on the step's word (22) at ss_cold, node C at
  0.58 V (schematic transient; signoff sim powerup at ss_cold on the extracted cell: 22 and 22).

### Settling from full scale (bench step, ss_hot, extracted cell)

With the amplifiers at a 1 uA tail and 0.5 pF of compensation (loops at 1.3 to 4.5 MHz, 67 to
92 deg) the step from full scale at ss_hot read 1008.6 ns against the row's 1000 ns (701 ns from
zero; signoff sim step at commit c517e86).
- Cause: from full scale cells 2 to 6 start clamped, and their regulated drains' amplifiers
  start far from their end state (cell 2's G3 at 0.36 V against 0.60 V): at 1 uA into 0.6 pF
  that took 300 to 600 ns, the residue chain carried the drains' error meanwhile, and cell 6's
  bit G0 flipped at 907 ns and back at 1005 ns (word trace of the same step).
- Fix: a 2 uA tail (two D fingers) and a 4u/4u gate (about 0.15 pF) as the capacitor: loops at
  3.6 to 11.5 MHz with 53 to 87 deg (schematic). Step, from zero / from full
  (signoff sim step at commit d75810d, extracted): tt 529 / 458, ss_cold 495 / 400, ss_hot 698 /
  530, ff_hot 811 / 568 ns.

### Limit cycle at a fold (mismatch samples 9 and 12 of run AC)

In the clean-clone CI run at commit 5ebc47e the ramp bench of mismatch samples 9 and 12 at ss_cold
failed with no figure: inside a window of transient staircase, a stair held where cell 6 (sample
9, 3.964844 uA) or cell 5 (sample 12, 0.3125 uA) sits at its fold did not settle in 220 us of
holds. The four corners of the same run, and the second revision's samples, settled in every
window.

Traced on the whole converter of each sample (extracted cell, trim word 18, ss_cold; the stair
reproduced by a step from one grid point below and a hold of 9 to 25 us; scripts outside the
repository):
- **What moves.** Node A swung 11 mV (sample 12) to 33 mV (sample 9) at 3.3 MHz, the comparator's
  K 27 mV and KB 56 mV around the output inverter's threshold, and G rail to rail; in sample 12
  the swing grew from 3.5 to 38 mV over 22 us of hold. Held 0.5 nA to either side, each sample
  settled. At the fold A is held only by the fold pair's crossing conductance (about 2 MOhm at
  ss_cold), so a few fC into A is millivolts.
- **Loop.** The extracted cell coupled G to N2 by 7.8 fF and to A by 2.9 fF (G's Metal4 trunk ran
  beside A's, its Metal3 track near N2's). The charge of each flip of G into N2 passes through the
  cascode M2c into A (about 8 fC, 28 mV): a delayed negative feedback around the comparator.
  Removing G-N2 from the netlist alone ended the cycle in sample 9; removing G-A alone did not.
  Holding VSN ideal, or adding 2 pF on VSN, also ended it (VSN couples to A through SA's gate),
  VAX or VSP ideal did not.
- **First fix, the drawing (kept).** layout/rg_bitcell.py now puts the comparator's swinging nets
  (K, KL, KB, G) at the far edge of each channel behind a supply track, and their trunks
  outermost behind the VSS trunk: G to A and G to N2 fell to 0 fF in the extraction, K to VAX
  from 32 to 0.8 fF, K to VPC from 10.6 fF to 0. Held at the same stairs, both samples still did
  not settle: A moved 1.2 mV and G rail to rail every 1.3 us, a relaxation of the comparator
  itself. Grouped, KB lay beside KL (67 fF, was 44): KB's swing into the mirror load's diode,
  mirrored into K, is a positive loop around the second stage. 2 or 4 pF on VSN no longer
  helped; removing KB-KL from the netlist alone ended it in sample 12, removing K-KL or G-KB did
  not.
- **Second attempt, a hysteresis (not kept).** CH1, a 1/200 copy of D (about 100 nA), into KL
  through a switch CH2 while G is low: 2.8 to 5.7 nA of hysteresis at the cell's input over the
  corners (benches/blocks/bitcell_hysteresis.sp), and the held stairs settled. But every flip of
  a comparator then became a fold of the DC solution that continuation cannot follow, so each of
  the converter's transitions needed a window of staircase (the run allows 40), and its cold
  operating points near full scale needed source stepping (38.7 s against 25.8 s at tt); in the
  clean-clone CI run started on it (commit c6dcdee, stopped) the tt ramp was still in its sweep
  after 25 minutes, with repeated gmin and source stepping at its points. Two more devices in
  each cell also change the order of the kit's mismatch draws, so the row's samples would have
  been new circuits. Removed; the cell has no hysteresis (0.0 nA in 0.2 nA steps at the four
  corners, the same bench).
- **Third fix, KB shielded from KL (kept).** Two empty slots between KL and KB in the group's
  tracks left 15 fF between them; held at the same stairs, with the draws of run AC, both samples
  settled at 15 fF but sample 12 cycled again at 30 fF (the netlist's KB-KL set by hand), a margin
  of two only. A shield track of the row's supply now lies between KL and KB, and VDD's trunk
  between theirs: 2.9 fF in the extraction, a tenth of what cycled.
- **The samples moved with the drawing.** The kit draws mismatch in instance order, and Magic
  numbers the devices by the drawing, so each of these layout changes made the row's fixed-seed
  samples new circuits (the stairs of samples 9 and 12 no longer sat at a flip after the second
  change). layout/merge.py now writes the merged devices in an order of their own nets and sizes,
  so that a change of wiring alone keeps each sample the same circuit (tests/test_merge.py).

- **Still open: slow cycles at a fold (run AD, the clean-clone CI run at commit 91530ba).** With
  the shield, three of the row's 20 samples failed at a stair held at a cell's fold: sample 3
  (cell 1, 4.916992 uA, G5 still moving 71 mV in 250 ns after 225 us), sample 7 (cell 6, 4.946289
  uA, its KB moving 20 mV) and sample 20 (cell 4, 0.5859375 uA, the output of G2's load toggling);
  sample 18 failed at a window's cold operating point (ngspice: timestep too small) and sample 6
  was ended by signoff inside a cold operating point's stepping. In sample 3's ramp bench: a stair at 4.916992 uA, where cell 1
  sits at its fold, did not settle (G5 still moved 71 mV in 250 ns after 225 us). Held there from
  a step (word 18, extracted cell of that commit), G5 swings rail to rail every 5 us with KB in
  the inverter's linear range, K 10 mV and A 1 mV: A ramps at a constant rate, down while G5 is
  low and up while it is high, turning where G5 reaches a rail, so a current into A follows G5's
  level (not its edges) through a path not yet found; the cascode's N2 and its amplifier's G2
  move in step (tens of uV). Excluded so far, each by a hold of 25 us at that stair with the
  extracted netlist changed: every coupling capacitor of A moved to ground (still cycles), and
  10 pF on NFG, 10 pF on VPC, 5 pF on N2 or 2 pF on TL in every cell (still cycle). Three
  recorded attempts at the limit cycle (the drawing of G, a hysteresis, the KB-KL shield): the
  row's samples that fail stand in signoff/pending (stepped_points_samples, mismatch_yield) with
  this analysis.
  Next: find the path from G's level to A (the chain's other cells and the shared bias lines are
  not yet tested at this stair), or a decision stage with hysteresis whose flips the static sweep can cross
  without a window each.

### Matching (the cell's weighted root-sum, budget 0.9 % below and past the fold)

1. **Twice the second revision's mirror area at the same tau** (units 8.5u/4.25u): IIN lost
   640 um2 of L = 2 um cascode gates when M1c went and M2c, M3c took their gates from the
   amplifiers. Weighted root-sum 1.5 % below the fold, 2.3 % above it, 3.2 % at full scale (the
   cell header's table at that size). Step at ss_hot (extracted, signoff sim step, the replica at
   half its current): 727 ns from zero, 519 ns
   from full scale (second revision 854 / 547).
2. **Four times the area** (units 12u/6u): 1.2 / 1.8 / 2.4 % by the same sums, but the step at
   ss_hot (the replica at half its current) settled from full scale in 1178 ns against the row's
   1000 ns (799 ns from zero). Not
   kept.
3. **Three times the area** (units 10u/5.4u, kept; measured as 10.4u/5.2u, the same area and nearly the same W/L, whose 10.4 um finger lay outside the kit's range): 1.3 / 2.0 / 2.7 %; the step at ss_hot
   settled in 712 ns from zero and 562 ns from full scale (extracted, signoff sim step, with the
   selector bias as kept). The budget stays missed by 1.4 to 3 times: the mirror's share past the
   fold needs about 4 times less variance again, which at k = 1 costs more tau than the row allows.
   Standing in signoff/pending (bitcell-matching-budget) with the model's and the transistors'
   yield figures.

## Bit cell, second revision (bench benches/cell.sp unless named)

Each attempt at the cell row (residue error, locked ceiling 1.0 % of Iref), with its figure:

1. **Class-AB fold pair from one replica, with the first cut's low-voltage cascode mirror**
   (2u/10u units, cascode gate VSEL). Residue error 1.2 to 4.3 % over tt, ss_cold, ss_hot and
   ff_hot.
   - Cause: the M units in strong inversion at 22 uA (VDS,sat about 0.4 V), so no fixed cascode
     gate serves 1 and 22 uA.
   - Hot, M1c sat in triode at low current: N1 at 0.11 V against N2 at 0.30 V at ff_hot. A
     replica that shifted VSEL with VGS(M) starved the cascodes at ff_hot (VSEL 0.19 V).
   - Fix: units at W/L 2 (6u/3u), and a standard cascode input (M1c a diode, M2c and M3c on its
     gate).
2. **Standard cascode input, Q and MO cascoded (gate VPC), MA1 cascoded and 1.2 % wider, MX4 2 %
   wider.** 0.77 to 1.51 % (dev bench, then bench cell).
   - Cause of what remains: MX4 against X at L = 1 um (X's drain 0.2 to 0.45 V under VDD, the Q
     node's 0.3 to 0.6 V): +1.0 to 1.5 % of 2 I_X at mid-range past the fold.
   - The Q/MO cascode cannot saturate at ff_hot with a wide Q (VSG 0.18 V), and a wider VPC
     diode starves MA1's cascode (residue -74 %).
   - A narrower Q (20u/1u, 40u/2u) made the rising side worse (1.6 to 2.5 %).
3. **X and MX4 at L = 2 um (160u/2u, MX4 1.5 % wider).** tt 0.75 %, ss_cold 0.70 %, ss_hot 0.96 %,
   ff_hot 1.51 %.
   - ff_hot still misses: M2 and M3 read +0.6 to +3 % against M1 there. Their cascodes' drains
     (A and Q near 1 V) differ from M1c's (IIN 0.1 to 0.3 V), and N2 and N3 sit 16 to 27 mV above
     N1.
   - Longer cascodes (4 um) and longer units (6 um) moved it by under 0.02 uA. The row stays in
     signoff/pending with this figure.

4. **Re-centring by widths, after splitting the error into its ratios.** A
   development deck read each device's drain current (PSP's ids) in the cell bench's circuit
   and split the residue error into its ratios; the split summed to the measured error within
   about 1 nA. Worst points of the committed cell (nA; 100 nA = 1 % of Iref):

   | corner, r | total | M3/M1 | M2/M1 | MA1/D | MX4/X | MO/Q | FX |
   |---|---|---|---|---|---|---|---|
   | ff_hot, 4.6 uA | +151 | +108 | - | - | -40 | +115 | -27 |
   | ss 1.32 V -20 C, 8.8 uA | -153 | +49 | +2 | +28 | -215 | +2 | -15 |
   | ss 1.08 V -20 C, 8.4 uA | -70 | -3 | +125 | +25 | -207 | +1 | -6 |

   - M2 and M3 against M1 hot: N2 and N3 ride 10 to 25 mV above N1. About 20 mV is the
     cascodes' low gain (16 mV of VGS per 0.8 V of VDS at L = 2 um, still 11 mV at L = 8 um, ff,
     85 C: it hardly improves with length), about 4 mV is M1c, a diode with 2.2 UT of VDS. The
     units run at VDS = N1, 4 to 9 UT hot, where gds/ID is 0.8 to 1.1 /V.
   - MO against Q, +1.1 to 1.4 % hot: Qc sits in triode when VSG(Q) is 0.18 to 0.25 V, while VPC
     comes from a strong-inversion diode whose VSG hardly moves with temperature.
   - The growth with supply: at 1.08 V, slow, M2c nears triode past the fold and M2 reads
     -0.33 %, which MX4's extra 1.5 % width cancelled; at 1.32 V A sits 0.24 V higher, M2c is
     saturated, and MX4's extra width shows (-215 nA).
   - MA1 against D swings 0.5 % between cold and hot (MA1 keeps 0.17 to 0.34 V less VSD than D).
   - Re-sized (M2c and M3c 3.5 % and 5.6 % under M1c's density, MX4 1.4 % and MA1 1.3 % wider,
     MOc 23.6u in 3 fingers, PV 1.13u), schematic: 0.78 / 0.70 / 0.92 / **1.28** (tt, ss_cold,
     ss_hot, ff_hot), 1.00 at ff 1.08 V 85 C and **1.53** at ss 1.32 V -20 C; fold error worse
     (-0.41 % ff_hot, -0.73 % at ff 1.08 V), and the ramp at tt on the schematic stepped at 4
     points against 2 for the committed cell. Other tries on the way: cascodes at L = 4 um (1.36 %
     ff_hot), Q and MO at 40u/2u (1.93 %), units 12u/6u (1.42 %; 6u/6u and 4u/3u put IIN over
     0.73 V at ss_cold), Qc and MOc gated from C instead of VPC (MO/Q within 0.2 % everywhere,
     but the fold error reaches -1.16 % at ff_hot: M2 reads 0.6 to 0.8 % over MA1 at the fold
     and MA1c is in triode there; 1.26 % at best after re-sizing).
   - Not kept: it misses the ceiling at two of six points and costs fold error and stepped
     points. What it shows is the structure that is needed: cascode gates that track the
     cascoded devices' VSG hot (the Qc/MOc gate from C), a fold whose MA1c keeps saturation at
     A = VAX, and a doubling mirror whose units keep more than 4 UT of VDS hot. That is a new
     revision of the cell, with its layout.

Other failures and fixes on the way:

- **Comparator on currents (X's copy against a copy of NF)** flipped 0.05 to 0.3 uA off the fold.
  The PMOS and NMOS copies of a 1 uA floor differ by 2 to 5 %, and an L = 1 um copy loses its
  drain voltage. Fix: an NMOS pair weighs A against VAX, the replica's crossing level.
- **Pair output could not reach a logic level at ff_hot.** Its output K cannot fall below its tail
  node, and A reaches 1.2 V there. Fix: a PMOS common-source second stage.
- **DC sweeps needed gmin stepping where a comparator flips.**
  - With a 1 uA sink as the second stage's load, 5 of 12 one-cell sweeps at tt and 10 of 12 at
    ff_hot needed it (156 nA steps). Fix: a 400 kOhm rhigh load, which then needed none.
  - In the whole converter, a 1/32-LSB sweep still stepped at cell 5's flip. Fix: 2 MOhm across
    the pair's mirror load, after which tt was clean at words 0, 16 and 31.
  - Open: with 500 kOhm the pair's gain is too low, and DC points land between the logic levels.
    With 2 MOhm, 1 to 4 points of a 2258-point two-way sweep still need stepping at tt, ss_cold
    and ff_hot (signoff/pending, stepped_points).
  - **A DC path for the cascode nodes of a clamped Q.** The selector bias's
    boost showed that a node held only by off devices stalls Newton (section Start-up). In a cell
    whose Q the clamp cuts off (past full scale, and in cells 2 to 6 when the input of the cell
    before lies below zero), QD and MD sit between an off diode and an off cascode. 2 MOhm of
    rhigh across Qc and across MOc (both ends in one branch, so no copying error) gave them a
    path. The ramp at ss_cold on the schematic (signoff sim ... ramp --corner ss_cold
    --schematic --samples 0, commit 68dbc66) went from 5 stepped points (3.237, 3.242, 8.501,
    9.956 and 3.237 uA on the way back) to 4: the one at 3.242 uA went, the one at 9.956 uA near
    full scale stayed. Not kept (two resistors of 676 um a cell for one point).
  - **No floating node at such a point.** On the schematic at ss_cold, word 17, the whole
    converter was solved at 3.2324 uA (the point before the stepped one at 3.2373 uA) twice:
    at the end of a sweep from zero, and cold at that point alone. Every node agreed within
    40 uV (largest at cell 6's A and K), so nothing there is held by history; the step to the
    next point moves cell 6's input by 156 nA across its fold's dead zone, which is what Newton
    cannot cross without stepping.
  - **Where the stepped points come from (a diagnosis, not a design).** The same two-way sweep
    (schematic, ss_cold, word 17, 0 to 11.02 uA and back) on copies of the cell netlist:
    the cell as committed stepped at 3.237, 3.242 and 8.501 uA up and 9.956 and 3.237 uA down.
    With each comparator (pair, second stage, inverter) replaced by a behavioural tanh of
    V(A) - V(VAX), a development stand-in only, the up sweep needed no stepping and the down
    sweep stepped at 9.975, 9.956 and 1.049 uA. With that stand-in and the 2 MOhm paths across
    Qc and MOc, only 9.956 uA (down) was left. So most points are the comparators' (K, KB and G
    swing rail to rail in one step, with no voltage limiting in the kit's model), a few are the
    clamp that cuts Q off near full scale (floors-over-range), and one near full scale is
    neither. The next cell revision needs a comparator whose nodes move little per step and a
    DC path for Q's cascode nodes.
  - **RK at 500 kOhm again (169 um), with the kit cell's input deciding the bit.** Same sweep,
    schematic, word 17, development copies: ss_cold stepped only at 9.975 and 9.956 uA down
    (the committed cell: five points); ss_hot at 7.187 uA down; tt at 4.653 and 1.372 uA down;
    at ff_hot a DC point put the receiving kit cell's output at 0.843 V, no logic level, and the
    sweep could not be read. Not kept: the pair's gain is too low fast and hot, as it was the
    first time. At 1 MOhm (338 um): ss_cold 4 points (6.953, 6.958, 8.980 up; 9.975 down),
    ff_hot 1 (0.107 uA up): no better than 2 MOhm.
- **A 1/4-LSB coarse pass** crossed the folds of cells 5 and 6 in one DC step (1.25 uA at cell
  6), and about half of such crossings needed gmin stepping. Loading A with 100 kOhm removed it;
  degenerating SA and CA (5 to 20 kOhm), clamping A, or a 1 to 10 MOhm resistor to VAX did not.
  Fix: the static sweeps are one pass of 1/32-LSB steps (R1's own step).
- **Past full scale, cells 2 to 6 lost their input current** (Q clamped, IOUT 0), and a point at
  10.9 uA failed every stepping. Fix: Is = 1.5 uA. Q carries r_out + 1 uA, and MISO keeps 0.5 uA
  in the next cell.
- **ngspice's optran setting** ("optran 0 1 1 ..." and "1 0 1 ...") sent every point of a DC
  sweep through stepping: 62 points took 600 s instead of 8 s. Fix: no optran.
- **RA at 0.13 V at ss_cold** (below the reference sinks' 0.15 V floor) once VSEL fell with the
  new cascodes. Fix: SB and SB2 at 80u/0.5u, Q1 of the VSEL leg at 1.5u/10u; RA is 0.22 to
  0.35 V.

## Bit cell, first cut (tt, bench benches/blocks/bitcell_dc.sp, since removed; then the whole macro)

- **Doubling ratio far from 2 at small inputs** in the first draft (3.2 at 0.5 uA, 1.92 at 10 uA).
  Cause: M2's drain (node A) near 1.19 V while the reference wins, M1's at its VGS; the kit's
  sg13_lv NMOS has a strong drain dependence even at L = 4 um. Fix: every NMOS mirror drain held
  by a cascode at VSEL with equal densities (M1c : M2c : M3c = 1 : 2 : 2).
- **Fold slope -1.87 instead of -2** with the cascodes at 8u/0.5u and VSEL 0.6 V (residue 1.56 uA
  high at full scale). Cause, read from 0 V meters on each branch: the mirror drains N1..N3 sat at
  0.20..0.22 V, at the edge of saturation (VDSsat 0.19 V), so 10 mV between them moved M2 and M3
  by 1.5..2 %; M2c was near triode under node A (0.33 V). Fix: VSEL 0.70 V, cascodes 4u/2u
  fingers (less DIBL between N1 and N3), SA widened to 240u/0.5u so that A sits higher, PMOS
  mirrors at L = 10 um. Full-scale error 0.33 uA after the fix (still the largest error).
- **A self-cascode doubling mirror** (cascode gate at IIN, no VSEL) was tried and was worse
  (+14 % at 1 uA): the top devices' DIBL moved N1 against N2 with their unequal drains.
- **Residue offset at zero input (0.17 uA) cost code 0** in a chain of six cells: the offset
  doubles down the chain (31 times at cell 6). Cause: at Is = 1 uA alone M1's VGS (0.28 V) leaves
  the cascode M1c in triode, so N1 sits 0.16 V under N2 and N3. No VSEL serves both 1 uA and 12 uA
  (needs VSEL < 0.5 V at 1 uA and > 0.71 V at 12 uA). Fix: the mirror at L = 10 um (VGS 0.31 V at
  1 uA, offset 0.12 uA) and one bleed unit (BD) out of IOUT that cancels the rest at tt (0.00 uA).
  Open: the cancellation is sized at tt only.
- **Comparator 0.05 uA early** (0.3 LSB at cell 1) with an inverter on node A (threshold 0.8 V):
  A falls from 1.1 V to 0.8 V before SA conducts. Fix: a current comparator (the catch's copy MK
  against X's copy MXK) that flips where the two currents cross.
- **DC sweeps of the chain fell back on gmin stepping** at 100 to 200 points (a run void by R1), and
  one sweep took 8 minutes. Cause: the diode X at zero current (SA off) and node A floating
  between MA1 in triode and a cut-off SA: exponential and near-infinite-impedance nodes that
  Newton could not follow from one point to the next; finer steps did not help (1/512 LSB still
  failed), nor did itl2, gmin, rshunt or tolerances. Fix: bleeds of about 0.1 uA keep X and Q on
  (cancelled by matched bleeds), and a catch of three stacked NMOS diodes holds A below the fold.
  The whole macro's 0..11 uA sweep then needs no stepping after its first point (55 s).
- **Open: the cell fails at ss_cold by its stack**: X falls to about 0.42 V while A needs about
  0.45 V, so SA and M2c lose saturation (a diode, a selector, a cascode and an output device: one
  more than the headroom rule allows). Listed in signoff/pending.

## Selector bias (block operating point)

- **VSEL does not track the cell's need over the corners**: 0.696 V tt, 0.712 ss_cold, 0.790
  ss_hot, 0.693 ff_hot, where the cell's codes window is about 0.67..0.73 V at tt. Open.

## Input conveyor (tt and ss_cold, block bench)

- **-360 nA of offset** from cancelling the standing current with an NMOS copy at another drain
  voltage than the original. Cause: the kit's NMOS output resistance is very poor (Early voltage
  2 to 5 V at VDS 0.2 to 0.8 V, even at L = 4 to 10 um). Fix: the copy is cascoded so its drain
  sits 5 to 15 mV from IIN.
- **-2 % gain error at ss_cold** with the output cascode's gate tied to the NMOS bias node: the
  output PMOS was left 0.27 V, at the edge of saturation. Fix: the cascode's gate referenced to VDD
  (two PMOS diodes below VDD).
- **-6 deg phase margin** (1 pF, 10 uA) with an 8 um long amplifier device. Cause: long channels add
  delay (about L^2 / (2 mu UT), some 40 ns at 8 um) at a 20 to 50 MHz crossover. Fix: 2 um devices,
  a loop gain of 3 to 5.5 and 2 pF of MIM on IIN.
- **The VQ bias sink in triode at ss_cold** (-65 mV of margin): two PMOS diode drops below 1.08 V
  leave about 0.14 V. Fix: its current cut to 0.25 uA and the two PMOS diodes widened (VQ 0.17 V);
  this cost about 0.6 % of gain error.
- **Open: gain error -1.1 to -1.8 % over the corners** (budget 1 %): the output cascode carries
  the photocurrent alone, so its source rises with the input while the mirror's input side falls.
  The trim absorbs the systematic part at each process; 0.2 to 0.3 % moves over supply and
  temperature. Listed in signoff/pending.

## Reference mirror and trim DAC (tt and ss_cold, block bench)

- **IU 24 % low** from a D0 copy drawn as one 1.44 um wide device: this kit's narrow fingers carry
  much less current a um of width. Fix: one 2 um finger width for every D0 copy, ratios by finger
  count (the unit is 1/112 of IREF, 0.893 %).
- **Single, long and self-cascoded NMOS sinks moved 7 to 50 %** as their drain went from 0.15 to
  0.8 V: the kit's NMOS has a low output resistance at every length. Fix: each sink holds its own
  drain at a fixed low voltage (an amplifier and a cascode), and D1 is the same copy.
- **Sinks 0.3 % below D1** from a 4.5 mV offset of the sink amplifiers, whose NMOS load ran at
  unequal drain voltages. Fix: the load sized so that both its drains sit at one voltage.
- **D0's copies at the edge of triode at ss_cold** (-6 mV of margin) and the PMOS-cascode bias branch
  in triode. Fix: the NMOS cascode bias raised with a two-high diode stack; that branch's cascode
  dropped and its PMOS diode widened.
- **Sinks 1.45 % low at a 0.15 V output at ss_cold** with the held drain at 0.15 to 0.166 V. Fix: the
  held drain lowered to 0.124 V (tt) and 0.134 V (ss_cold), leaving 33 mV instead of 50 mV of margin
  on the copy device (open).

## Static sweeps of the whole macro (measurement, tt unless named)

- **Each cold start took 17 s** (dynamic and true gmin stepping fail, source stepping succeeds).
  Fix: `gminsteps=0` in the bench deck (4 s).
- **The same sweep passed alone and was void after the trim's readings**: ngspice keeps earlier
  solutions as the starting guess of a new analysis, so a sweep's path depended on what ran
  before. Fix: a fresh circuit state (`reset`, then temperature, supply and word again) before
  every analysis.
- **Sweeps with a stepped point ran to the end, and a failing corner to the bench's time-out**
  (ss_cold: 12 minutes a run, 40 minutes of CI). Fix: the sweep runs in ngspice's background
  thread and is halted at the first stepped point; the transient fallback of a cold point is
  100 ns, not 10 us; a point that no stepping reaches ends the analysis and counts as stepped. A
  failing ss_cold ramp now ends in about 100 s.
- **Open: restarts that land on another branch.** Where a point needs stepping, the sweep is
  taken up again in 1/8 steps from an earlier point, and the cold restart must equal the
  continued state within 1 mV at every node. At tt this held for the ramp; at other corners and
  in the step bench's locate restarts landed 9 to 80 mV away (nodes A and X of a cell near its
  fold), and ff_hot shows 6.7 LSB of hysteresis: the macro has more than one DC solution there.
  (First cut; the second revision is below.)

### The transient staircase (second revision, extracted cell, word 17)

The static sweeps cross each point that DC continuation cannot reach by a window of transient
staircase (`rastergray/sweep.py`; architecture, Benches and figures). Met while building it, in
development runs of one sweep direction at a corner (scripts kept outside the repository):

- **A cold start or the whole DC sweep as the start of a window.** A window needs a transient
  whose state agrees with the continued sweep at its start. Measured at ss_cold: a transient's
  cold operating point took 4.4 to 6 s; carrying one transient from the sweep's start to the
  window (0 to 6.93 uA) took 17.4 s as a 10 LSB/us ramp (1,261 time points) and 6.1 s as a 10 ns
  jump held until settled (430 points), and both agreed with the DC sweep within 0.16 mV. A
  transient cannot be kept across a DC analysis: after one, `resume` answered "No job defined".
  Fix: each window starts from its own cold operating point, checked against the sweep.
- **Stairs that did not settle within 11 us.** Held until every saved node moved less than
  0.1 mV in 250 ns, with at most 20 extensions of 0.5 us, stairs failed at ss_cold near full
  scale (10.01 uA: cell 4's MD and QD still moving 0.1 to 3 mV in 250 ns after 30 us; 9.96 uA
  down: cell 6's MD 0.14 mV after 50 us) and at ss_hot at 0.74 uA and 7.04 uA. Cause: over
  range the cells' Q nodes clamp and their output devices carry almost no current, so MD and QD
  settle in tens of microseconds. Fix: the hold ends on settling or at 200 us of simulated
  time, its extensions a quarter of the hold so far (the stairs there took up to 35 us).
- **A window over range that could not end in agreement** (ss_cold, sweep up, failed points at
  10.020 to 10.029 uA). After 250 us of staircase, cell 3's and cell 4's MD lay 13 mV from the
  DC solution (from the continued sweep and from a cold start alike), every other node within
  1 mV: with Q clamped, MD is held only by MO's off current and MOc's subthreshold current, a
  near-floating node (a circuit fault of this revision over range, listed in `signoff/pending`
  as over-range-float for the next revision; floors-over-range is the same cause). Fix in the
  measurement: a window that no end agrees with, within 8 LSB of the sweep's end, carries on to
  the end, where nothing resumes from a DC solution (the ss_cold ramp: 208 stairs, 72 s).
- **A cold first point that came back with the trim pins at 0 V** (ss_cold, sample 2, the down
  sweep's first point at 11.02 uA). Its Newton, gmin and source stepping all failed, and ngspice
  fell back on its transient operating point, which runs on the sources' PWLs: the trim pins'
  and the photocurrent's PWLs held 0, so the point was solved at word 0 and no input, and the
  window after it could not start in agreement (1080 mV at trim0). Fix: before every DC
  analysis each source's PWL is set to its DC value, and the photocurrent's to the analysis's
  first input; sample 2 then needed no stepping there at all.
- **A PWL typed on one `alter` line is cut near 1,024 characters.** Fix: every PWL is sent as a
  vector built one element a command and read back (`NgSpice.set_pwl`; ngspice's number parser
  rounds 0.7 to 0.7000000000000001, so the read-back allows 1e-12 of each value).

## Reference mirror

1. **D0 cascode in triode when hot.** A cascoded NMOS diode with its gate at the pin cannot keep
   both devices saturated in this kit: the room VGS - VDSsat(D0) is 0.19 V at tt and 0.12 V at
   ff_hot, against 0.23 V needed. D0C was in triode at tt, and IREF_eff drifted +0.7 to +1.3 %
   over -20..85 C. Fix: a bleed finger and a resistor that shift the pin above the gate.
2. **VBN not following the cascodes.** VBN came from a strong-inversion stack, which sits near
   its zero-TC point while the cascodes are weakly inverted, so the bottom drains rose when hot.
   Fix: a replica, one cascode finger on a resistor.
3. **Start-up needed source stepping.** VBN's current source took its gate from VP, which depends
   on VBN: a zero-current solution, and source stepping at every operating point. Fix: the gate
   from VBP, driven by an uncascoded device on GN.
4. **Sink loop at 32 deg** with R1A at 0.8 V: the crossing at 10 MHz sat next to the amplifier's
   mirror pole (about 6 MHz). Fix: CC, 0.29 pF MIM at G.
5. **D0 level-shift loop at 52 to 55 deg** from the pin and GN poles. Fix: CS, 0.49 pF across RS.
6. **Open:** a plain operating point from zero still ends with dynamic gmin stepping, for any
   diode fed by a current (the kit's model has no voltage limiting).

## Layout (signoff run signoff/rg_bitcell.toml unless named)

- **Contacts outside poly.** On I3N and I3P (L = 0.13 um), the last finger's gate contact (0.16 um)
  stood 15 nm past the poly bar, which ended at the finger's edge (KLayout Cnt.g, 2 places). Fix:
  the bar runs at least 0.15 um past the last contact's centre (Cnt.d, 0.07 um of poly around it).
- **Off the 5 nm grid.** With the resistors cut into 10 um segments (RK 676 um / 68), each
  segment was 9.941 um long and every resistor layer lay off the grid (about 700 markers). Fix:
  segment counts that divide the length on the grid: RK 52 x 13 um, RL2 16 x 8.5 um.
- **The extracted cell in the converter was too slow.** Magic's netlist has one device per finger
  (200 MOS) and 68 rhigh segments a cell. Each segment is a three-terminal model with its own
  internal nodes. A two-way ramp at tt had not finished after 12 minutes (sim ramp tt), against
  2 minutes on the schematic. Fix: `layout/merge.py` joins parallel fingers (37 devices) and
  series segments (2 resistors); capacitors on inner nodes move to the chain's ends.
- **Floating resistor bodies held the operating point in gmin stepping.** Magic gives each
  resistor segment's body a net of its own, tied to ground only through 1e15 Ohm. With those 408
  nodes in the converter, the first operating point was still in dynamic gmin stepping after
  several minutes. Fix: merge.py moves each such node's capacitors onto the resistor terminals
  that it couples to. The first operating point then took 3.2 s (3.9 s on the schematic; a
  Converter op at tt, word 16, run by hand), and the ramp at tt took 117 s (sim ramp tt).
- **Two layout builds at once removed each other's file.** The clean-clone CI run at commit
  3d4f753 failed in signoff's faults check: it rebuilt two patched copies side by side (make
  layout for doubling_ratio_slip_codes and cell_reference_wired_twice), and the kit's PCell
  library, which writes a preprocessed module of a fixed name in the temporary folder and
  deletes it as it loads, lost its file in one of them (FileNotFoundError on
  via_stack_code_pre.py). Fix: layout/rg_bitcell.py gives each PCell build a temporary folder of
  its own; nine builds, three at a time, then passed.

## Start-up

Row powerup (doc/refmirror.md, Start-up); node figures from build/pu6/probe.py, a
development script around the bench's Converter.power_up (typical passives), unless named.

- **NG slewed on A0's tail.** The sinks' gate (34 pF) rose at 14..34 mV/us from A0's 0.47 uA
  tail and settled 2 us (ff_hot) to over 5 us (ss_cold: 0.2415 V at 15 us against 0.2545 V)
  after VDD. Fix: SU, an NMOS diode from X1 to NG that passes P1's excess into NG while MB1 is
  short and is off in steady state; NG then within 1 mV 1 us after VDD at every corner. Alone it
  left ss_cold failing (words 21 / 22 at 15 us): VSN was still 164 mV low at 15 us.
- **A follower from a fast replica did not track.** An NMOS follower (0.5u/4u) from VDD into VSN,
  gate at VSNF (one SN finger at 100 nA, VSNF = VSN_final + 0.11..0.13 V), stops one threshold
  (0.45..0.6 V with body effect) below its gate: at ss_cold VSN was still 79 mV low at 13 us and
  7.5 mV low at 15 us (words equal from 13 us). A larger gate drive would leave it on at ff_hot,
  where VSN_final - VAX is 8 mV and the follower's steady current is set by that, not by VSN. Also
  SNF's 100 nA into VAX raised VAX by 1.8 mV. Fix: a comparator (gain) instead of a follower, and
  NF1..4 to take SNF's current back out of VAX.
- **A PMOS stack from IBS against an NMOS stack at NB did not cancel.** With SNF fed by four
  2u/10u PMOS at IBS (100 nA) and NF1..4 at NB returning it, VAX and VSN sat 0.5..0.7 mV low at
  every corner (op, build/pu6/sbdc.py): NF (like NS1..4) sinks 130..140 nA, not 100. Fix: PFD:PF
  mirrors a copy of the same NMOS stack (NG1..4) into SNF; VAX and VSN then move <= 0.04 mV.
- **The VSN comparator breaks DC convergence at ss, 1.32 V, -20 C.** With it, powerup is met at
  every corner (22/22, 22/22, 21/21, 22/22). But near full scale at that point, every DC point
  fails dynamic gmin, true gmin and source stepping, and falls back to ngspice's transient
  operating point (about 45 s a point). The bench fullscale's search there then does not end in
  10 minutes (clean-clone CI run at commit 0b95569). The same search, run by hand, took 15 s
  with the earlier rg_selbias and more than 3 minutes with the new one, drawn or schematic cell
  alike.
  - Withdrawing the comparator (commit a87e21d) left powerup missed at ss_cold (21/22). It also
    left the ramp at tt with 3 stepped points, so codes_tt failed (clean-clone CI run at a87e21d).
  - The comparator came back, and the fullscale point stayed pending until the cause was found.
- **The cause: a node held only by two off devices.** It was not the comparator's output E (in
  PL2's triode region, 10 to 40 mV under VDD, well defined) but PB1, the node between the two
  boost PMOS in series (PB1/PB2, 2u/0.5u each). With the comparator off both are off, and PB1 is
  held by their leakage alone (0.12 pA at ss, 1.32 V, -20 C). Measured on the converter at word
  16: a 3-point DC sweep from 9.9 to 10.1 uA took 115 s, both later points failed every stepping,
  and the transient operating point that ngspice fell back to left PB1 at 1.385 V (65 mV above
  VDD) and the word at 2 for a 10 uA input. The same sweep with one boost device took 12.7 s with
  no stepping, word 63. On rg_selbias alone (benches/blocks/selbias_op.sp) the pair needed true
  gmin and source stepping at ss and tt, 1.32 V, -20 C; a 1 GOhm resistor from PB1 to VDD (a
  diagnostic, not kept) was enough for dynamic gmin alone.
  - One PMOS at 2u/0.5u converged but leaked into VSN at ff_hot (+30 uV on VSN) with twice the
    pair's boost.
  - **Fix:** one PMOS, 2u/1u (the pair's W/L): boost 1.8 uA at 60 mV low and 3.0 uA at 100 mV low
    (ss_cold), leakage 0.39 nA at ff_hot (VSN +5 uV against the pair; VSP and VAX within 1 uV at
    every corner and at all twelve fullscale points). Runs (signoff sim on the extracted cell, at
    commit f22d948 with this change): fullscale at ss, 1.32 V, -20 C -0.578 LSB in 1 min 52 s;
    powerup 22/22, 22/22, 21/21, 22/22 (tt, ss_cold, ss_hot, ff_hot); ramp at tt 0 stepped
    points, 64 codes in order, DNL 0.182 LSB.
- **The extracted cell's first netlist stalled the power-up bench.** The first `signoff sim
  signoff/rastergray.toml powerup --corner ss_cold` on the extracted bit cell did not finish in 6
  minutes: it sat in the step's operating point after the power-up. That run used the merged
  netlist of the time, which still held the floating resistor bodies (section Layout). With the
  bodies folded away, the same command read 22 / 22 (met) in under 2 minutes. The other figures
  of this section are on the schematic (--schematic).
