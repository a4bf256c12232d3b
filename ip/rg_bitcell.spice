* rg_bitcell: one folding bit cell of rastergray (hand-written, sg13_lv only)
*
* Ports: VDD VSS IIN IOUT RA RB VSEL VSN VSP VAX G
*   IIN   input: r + Is flows in (Is = 1.5 uA, the floor that the stage before adds). A cascoded
*         NMOS diode pair (M1c over M1), 0.52..0.73 V at ss 1.08 V -20 C, 0.12..0.27 V at ff_hot.
*   IOUT  sources r_out + Is into the next cell's IIN (or rg_term); r_out = min(2r, 2Iref - 2r).
*         Past full scale the diode Q runs out of current (the clamp) and IOUT keeps 0.5 uA.
*   RA RB the reference mirror sinks Iref_eff (10 uA) out of each.
*   VSEL  cascode gate of the reference inputs and the floor sinks (rg_selbias).
*   VSN VSP VAX  the fold pair's gates and its crossing level, from rg_selbias's replica.
*   G     the Gray bit: high when 2r >= Iref.
*
* Function (currents; details and the reasons in doc/bitcell.md):
*   M1:M2:M3 = 1:2:2, a standard cascode mirror (M1c a diode over M1), so N1 = N2 = N3 at
*   every current. M2 sinks 2r + 2Is from node A; MA1 (cascoded) sources Iref + 2Is into A.
*   Node A is the fold: SA (NMOS, gate VSN) sources the deficit I_X = max(0, 2r - Iref) from
*   the diode X; the catch CA (PMOS, gate VSP) takes the excess to VSS. The replica in
*   rg_selbias biases both so that each carries I0 = 10 nA at the crossing: one conducts as
*   the other stops, and A never floats.
*   Node Q: M3 sinks 2r + 2Is, MX4 sources 2(I_X + Fx), so the diode Q carries
*   2r - 2I_X + 2Is - 2Fx = r_out + 1 uA (Is = 1.5 uA, Fx = 1 uA); MO copies it to IOUT and MISO
*   adds the other 0.5 uA of Is. Q and MO are cascoded alike (gate VPC).
*   Floors (10 % of Iref): X carries I_X + Fx (FX, a copy of NF: 1 uA from D), Q carries
*   r_out + 1 uA. Past full scale Q clamps at zero and MISO keeps 0.5 uA in the next cell.
*   Bit: a comparator weighs A against VAX, the replica's crossing level; a second stage and
*   the output inverter make G.
*
* Stacks at ss, 1.08 V, -20 C (cell bench's circuit, r = 0 / 5 / 10 uA; V):
*   VDD - X (diode, 160u/2u) - X 0.717/0.717/0.641 - SA - A 0.775/0.615/0.442 - M2c - N2
*       0.285/0.341/0.367 - M2 - VSS      (M2c keeps 0.08 V at r = 10 uA: under 50 mV of margin,
*       the tight spot; SA has 0.20 V)
*   VDD - MA1 - AD - MA1c (gate VPC) - A;  A - CA - VSS
*   IIN 0.53/0.64/0.70 - M1c (diode) - N1 0.28/0.34/0.38 - M1 (diode) - VSS
*   VDD - Q - QD - Qc - Q 0.71/0.63/0.71 - M3c - N3 - M3 - VSS; IOUT into rg_term 0.53/0.70/0.53
*   VDD - D (diode, 20 uA) - C 0.47 - SB, SB2 (gate VSEL) - RA, RB 0.22
*
* Matched ratios (sigma = gm/ID AVT sqrt(1/A1 + 1/A2); gm/ID from the operating point;
* estimates; weight = its share of r_out):
*   ratio      pol.  weight          gm/ID  W*L (um2)      sigma
*   M2/M1      NMOS  2 (past fold)   18     72 / 36        1.43 %
*   M3/M1      NMOS  1               18     72 / 36        1.43 %
*   MA1/D      PMOS  1 (Iref)        10     658 / 1000     0.11 %
*   MX4/X      PMOS  2 (past fold)   25     650 / 320      0.38 %
*   MO/Q       PMOS  1               20     80 / 80        0.70 %
*   FX/NF      NMOS  2 of Fx         15     20 / 20        1.85 % of 1 uA (0.37 % of Iref)
*   MISO/D     PMOS  1 of 0.5 uA     10     100 / 1000     0.1 % of 0.5 uA
*   Weighted root-sum 1.6 % below the fold and 3.4 % past it, against the 0.9 % budget
*   (estimates; the mismatch run is the ramp's 20 samples; doc/bitcell.md).
*
* Nodes (rastergray.nodetable: schematic operating points at word 17, ss 1.08 V, -20 C / 85 C;
* C = the devices' capacitance on the node + the drawn cell's wiring; tau = C / g at the
* smallest current of the step to the centre of code 32, from zero and from full scale).
*   node          C (fF)  I_min (uA)  tau (ns) -20 C / 85 C
*   cell 6 IIN      1321       0.50     147 /   58
*   cell 4 Q         945       0.19     133 /   27
*   cell 5 Q        1134       0.00     125 /   20  cut off from full: C dV / I
*   cells 1-6 X     3157       1.01      87 /  121
*   cell 5 IIN      1347       0.68     112 /   68
*   cell 1 KB        169       0.00     104 /   81  at its end state
*   cell 6 Q        1211       0.00      85 /   14  cut off from full: C dV / I
*   cells 2-3 IIN   1473       1.43      64 /   83
*   cell 1 IIN      1416       1.58      56 /   80
*   path: conveyor IIN, D; per cell IIN, N1, then N2, A, X above the fold (cells 1, 2) or
*   N3 below it, Q, QD, MD; cell 6 to A: 40 poles
*   from zero: sum of taus 760 / 1061, cascade to 1.6 % 1251 / 1748
*   from full: sum of taus 1224 / 929, cascade to 1.6 % 2041 / 1558
*   fold crossing (cell 1 A 373 fF x 118 mV / 156 nA): 282 / 310
*   estimate (crossing + cascade): from zero 1533 / 2058, from full 2041 / 1558
*   bench step (extracted): from zero 630 / 854, from full 438 / 547
*   last bit's path (its upstream taus + crossing + comparator: K slews 133 / 105,
*   KB falls through RL2 72 / 56): from zero 648 / 689, from full 495 / 538
*   (whole table: doc/nodetable.md; reading: doc/bitcell.md, Speed)
*
* Layout: layout/rg_bitcell.py draws this cell from the kit's PCells, with the sizes read from this
*   file (doc/layout.md): the doubling mirror's units in one common-centroid row with dummies;
*   RK and RL2 as 52 x 13 um and 16 x 8.5 um rhigh segments in series.
*
.subckt rg_bitcell VDD VSS IIN IOUT RA RB VSEL VSN VSP VAX G
* --- doubling mirror 1:2:2, units 6u/3u (W/L 2: VGS 0.27..0.38 V and VDS,sat about 0.15 V at
*     ss_cold over 0.5..5.5 uA a unit, so N stays low enough under node A)
XM1a N1 N1 VSS VSS sg13_lv_nmos w=6u l=3u ng=1
XM1b N1 N1 VSS VSS sg13_lv_nmos w=6u l=3u ng=1
XM2a N2 N1 VSS VSS sg13_lv_nmos w=6u l=3u ng=1
XM2b N2 N1 VSS VSS sg13_lv_nmos w=6u l=3u ng=1
XM2d N2 N1 VSS VSS sg13_lv_nmos w=6u l=3u ng=1
XM2e N2 N1 VSS VSS sg13_lv_nmos w=6u l=3u ng=1
XM3a N3 N1 VSS VSS sg13_lv_nmos w=6u l=3u ng=1
XM3b N3 N1 VSS VSS sg13_lv_nmos w=6u l=3u ng=1
XM3d N3 N1 VSS VSS sg13_lv_nmos w=6u l=3u ng=1
XM3e N3 N1 VSS VSS sg13_lv_nmos w=6u l=3u ng=1
* cascodes at the same density 1:2:2; M1c is a diode, so its gate (IIN) sets N2 = N3 = N1 at
* every current and corner (a fixed cascode gate left M1c in triode at low current, hot)
XM1c IIN IIN N1 VSS sg13_lv_nmos w=64u l=2u ng=8
XM2c A IIN N2 VSS sg13_lv_nmos w=128u l=2u ng=16
XM3c Q IIN N3 VSS sg13_lv_nmos w=128u l=2u ng=16
* --- reference: D carries RA + RB = 2 Iref (1 uA a 5u/10u finger); SB, SB2 (80u/0.5u, weak
*     inversion) hold RA, RB at 0.22..0.35 V, above the reference sinks' 0.15 V floor
XD C C VDD VDD sg13_lv_pmos w=100u l=10u ng=20
XSB C VSEL RA VSS sg13_lv_nmos w=80u l=0.5u ng=8
XSB2 C VSEL RB VSS sg13_lv_nmos w=80u l=0.5u ng=8
* MA1: Iref + 2 Is = 13 uA into A (13 of D's fingers, 1.2 % wider: its cascode leaves it less VSD
* than the diode D); MA1c keeps MA1's drain still while A moves 0.4 V
XMA1 AD C VDD VDD sg13_lv_pmos w=65.78u l=10u ng=13
XMA1c A VPC AD VDD sg13_lv_pmos w=20u l=1u ng=2
* --- floors: MF (1 uA, one finger of D) into the NMOS diode NF (cascoded at VSEL); FX, the
*     comparator tail CT and the VPC bias PVn copy it
XMF NFG C VDD VDD sg13_lv_pmos w=5u l=10u ng=1
XNFc NFG VSEL NF1 VSS sg13_lv_nmos w=4u l=2u ng=1
XNF NF1 NFG VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XFXc X VSEL FX1 VSS sg13_lv_nmos w=4u l=2u ng=1
XFX FX1 NFG VSS VSS sg13_lv_nmos w=2u l=10u ng=1
* --- the fold pair at node A; the replica in rg_selbias is 10x of each at 10x the current
* SA: 100u/0.5u, weak inversion up to 10 uA, so A drops only 0.18 V from the crossing to
* I_X = Iref; CA: 20u/0.5u, the catch, drain on VSS
XSA X VSN A VSS sg13_lv_nmos w=100u l=0.5u ng=10
XCA VSS VSP A VDD sg13_lv_pmos w=20u l=0.5u ng=2
* --- X: diode of I_X + Fx, 160u/2u (W/L 80: VSG 0.37..0.45 V at ss_cold, so X stays above A;
*     L = 2 um halves the drain-voltage error against MX4, whose drain is the Q node);
*     MX4 = 2 X, 1.5 % wider (it makes up the I_X that M2 loses as A falls), sources 2 (I_X + Fx)
XX X X VDD VDD sg13_lv_pmos w=160u l=2u ng=16
XMX4 Q X VDD VDD sg13_lv_pmos w=324.8u l=2u ng=32
* --- output: the diode Q (cascoded by Qc, gate on Q below the cascode) carries r_out + Is;
*     MO with MOc copies it 1:1, both drains at VPC + VSG(cascode)
XQ QD Q VDD VDD sg13_lv_pmos w=80u l=1u ng=8
XQc Q VPC QD VDD sg13_lv_pmos w=20u l=1u ng=2
XMO MD Q VDD VDD sg13_lv_pmos w=80u l=1u ng=8
XMOc IOUT VPC MD VDD sg13_lv_pmos w=20u l=1u ng=2
* MISO: the other 0.5 uA of Is (one D finger at twice its length), the output's keeper
XMISO IOUT C VDD VDD sg13_lv_pmos w=5u l=20u ng=1
* VPC: a narrow PMOS diode at 1 uA (VSG 0.8 V), which leaves Q, MO, MA1 about 0.4 V of VSD
XPV VPC VPC VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XPVc VPC VSEL PV1 VSS sg13_lv_nmos w=4u l=2u ng=1
XPVn PV1 NFG VSS VSS sg13_lv_nmos w=2u l=10u ng=1
* --- comparator: NMOS pair, A against VAX (the crossing level), 1 uA tail; K high past the fold
XCP1 K A TL VSS sg13_lv_nmos w=2u l=2u ng=1
XCP2 KL VAX TL VSS sg13_lv_nmos w=2u l=2u ng=1
XCL1 K KL VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XCL2 KL KL VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XCT TL NFG VSS VSS sg13_lv_nmos w=2u l=10u ng=1
* RK across the mirror load: 2 MOhm of rhigh (676 um) sets the pair's gain near 20 and gives K a
* conductance of its own (no current flows in it at the balance, so the flip does not move)
XRK K KL VSS rhigh w=0.5e-6 l=676e-6
* second stage: the pair's output cannot fall below its tail node (A up to 1.2 V when fast and
* hot), so a PMOS common source restores full levels. Its load is 400 kOhm of rhigh (136 um), not a
* current sink: KB then never sits between two current sources, and a DC sweep crosses the flip
* without gmin stepping (a 1 uA sink there made about half the crossings need it)
XMS2 KB K VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XRL2 KB VSS VSS rhigh w=0.5e-6 l=136e-6
* output inverter: drives a kit cell input and 50 fF (G high when KB is low, past the fold)
XI3N G KB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XI3P G KB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends rg_bitcell
