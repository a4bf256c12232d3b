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

- **Power.** The macro draws 438 uW at tt (bench power_table at commit c4bdf55: the six cells
  296 uA, the conveyor 29, the reference mirror 27, the selector bias 8, the DAC 4 uA). Nearly all
  of it scales with k, so k = 2 would take about 845 uW (estimated), inside the 900 uW budget, and
  k = 3 about 1.26 mW.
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

- **Amplifier.** A PMOS pair (PA sensing N2, PB on IIN; 4u/4u, gm/ID 16), a 1 uA tail from a D
  finger (PT), a 1u/10u NMOS mirror load (NA, NB) and a 10u/5u PMOS gate as its compensation
  capacitor (CC, about 0.5 pF) on the output G. PMOS, because the inputs sit at 0.14 to 0.36 V.
  The load in strong inversion puts H (0.45 V cold) inside G's range (0.54 to 0.74 V cold), so
  the load's drain difference costs a small offset: N2 sits 1 to 6 mV from IIN over the corners
  (a 2u/4u load left it 10 mV off and the residue at 1.1 to 1.25 %).
- **Loops.** Each loop (N2 out, the amplifier's sense gate in) is broken in bench `loops` on
  cell 1 (the cell is generated with its loops brought out, `ip/rg_bitcell_brk.spice` by
  `rastergray/brk.py`), at r = 0, Iref/2 and Iref. Phase margin 80 to 92 deg at tt, 67 to 81 deg
  at ss_cold, unity gain 1.5 to 4.3 MHz (bench loops at tt and ss_cold; the whole run's figures are
  in README). Without CC the loops crossed at 12 to 17 MHz next to the N2 pole with 33 to 55 deg.
- **Ratios.** M2/M1 and M3/M1 within 0.12 to 0.18 % of 2 over r = 0 to 10 uA at tt, ss_cold,
  ss_hot and ss 1.32 V -20 C (bitcell_ratios, e21_max_pct, e31_max_pct); at ff_hot 1.1 % at r = 0
  only, where the amplifiers' gain falls to 13 dB with G at 0.2 V (0.4 % at r = 1 uA, 0.05 % at
  r = 5 uA). The second revision read +0.6 to +3 % at ff_hot.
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
interpolated on the 10 nA sweep; schematic, commit 011a92c):

| corner | tt | ss_cold | ss_hot | ff_hot | ff 1.08 V 85 C | ss 1.32 V -20 C | ss_cold, bcs | ff_hot, wcs |
|---|---|---|---|---|---|---|---|---|
| crossing (nA) | 11.1 | 7.7 | 11.7 | 13.3 | 14.1 | 7.1 | 9.9 | 11.6 |
| r there (uA) | 5.006 | 5.011 | 5.004 | 4.993 | 4.994 | 5.010 | 5.011 | 4.994 |

R19 sets 15 nA at every corner: met. The second revision read 12 to 28 nA.

The comparator weighs A against VAX with an NMOS pair. Its flip is the fold's own crossing, and
it has no hysteresis (the cell bench's `hysteresis_pct` is 0 at every corner).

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
