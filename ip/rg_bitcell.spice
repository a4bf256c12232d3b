* rg_bitcell: one folding bit cell of rastergray, third revision (hand-written, sg13_lv only)
*
* Ports: VDD VSS IIN IOUT RA RB VSEL VSN VSP VAX G
*   IIN   input: r + Is flows in (Is = 1.5 uA, the floor that the stage before adds), into the
*         plain NMOS diode M1: 0.25..0.35 V at ss 1.08 V -20 C, 0.14..0.27 V at ff_hot.
*   IOUT  sources r_out + Is into the next cell's IIN (or rg_term); r_out = min(2r, 2Iref - 2r).
*         Past full scale the diode Q runs out of current (the clamp); MISO keeps 0.5 uA in MO's
*         cascode MOc and so in IOUT.
*   RA RB the reference mirror sinks Iref_eff (10 uA) out of each.
*   VSEL  cascode gate of the reference inputs and the floor sinks (rg_selbias).
*   VSN VSP VAX  the fold pair's gates and its crossing level, from rg_selbias's replica.
*   G     the Gray bit: high when 2r >= Iref.
*
* Function (currents; reasons and measurements in doc/bitcell.md):
*   M1:M2:M3 = 1:2:2. M1 is a plain diode; M2's and M3's drains N2 and N3 are held at IIN (M1's
*   drain) by two small amplifiers that drive the gates of the cascodes M2c and M3c (regulated
*   drains), so the three see the same VGS and the same VDS at every current and corner.
*   M2 sinks 2r + 2Is from node A; MA1 (cascoded) sources Iref + 2Is into A.
*   Node A is the fold: SA (NMOS, gate VSN) sources the deficit I_X = max(0, 2r - Iref) from
*   the diode X; the catch CA (PMOS, gate VSP) takes the excess to VSS. The replica in
*   rg_selbias biases both so that each carries I0 = 7 to 14 nA at the crossing: one conducts as
*   the other stops, and A never floats.
*   Node Q: M3 sinks 2r + 2Is, MX4 sources 2(I_X + Fx), so the diode Q carries
*   2r - 2I_X + 2Is - 2Fx = r_out + 1 uA (Is = 1.5 uA, Fx = 1 uA); MO copies it to IOUT and MISO
*   adds the other 0.5 uA of Is. Q and MO are cascoded alike (gate VPC).
*   Every PMOS ratio of the D family has matched drains: D is a cascoded diode (DC, gate VPC) and
*   its copies MA1 and MF sit under cascodes of the same density, so each copy's VSD equals D's.
*   Bit: a comparator weighs A against VAX, the replica's crossing level; a second stage and
*   the output inverter make G.
*
* Scale and polarity (chosen before the blocks were changed): internal scale k = 1 and the NMOS
*   doubling mirror, so the conveyor, the reference mirror and the trim DAC stay as they are.
*   Power against k at tt (bench power_table, this cell: 452 uW at k = 1, of which the six cells
*   308 uA, conveyor 29, reference mirror 27, selector bias 8, DAC 4 uA; everything but the
*   selector bias and the DAC scales about with k):
*     k                     1      2      3
*     macro power (uW)    452    870   1300      (k = 1 measured, 2 and 3 estimated; budget 900)
*     ratio sigmas        x1     x0.71  x0.58    (at the same tau: twice the current buys twice
*                                                 the area; tau sigma^2 = N (2/3) Cox (gm/ID) AVT^2 / I)
*   k = 2 fits the power budget but leaves the past-fold sum near 2.3 %, still 2.5 times the
*   0.9 % budget (table below), and needs the conveyor's output gain 1:2 and the reference mirror
*   and trim DAC at twice the current; the mirror image (PMOS doubling mirror) gains about 1.5
*   on M2/M1 but turns X and Q into NMOS mirrors and reverses every block's port directions.
*   Neither reaches 0.9 % (R27); this revision spends the speed that the regulated drains free
*   on the input node (IIN lost 640 um2 of L = 2 um cascode gates) on three times the doubling
*   mirror's area (the step at ss_hot still settles in 712 ns; four times took 1178 ns from full
*   scale), and the matching budget stays open (signoff/pending).
*
* Matched ratios (sigma = gm/ID AVT sqrt(1/A1 + 1/A2), AVT 3.9 / 2.2 mV um for NMOS / PMOS, the
* beta term (0.5 / 0.33 % um) adds under 0.1 %; gm/ID from the operating point at ss_cold, bench
* cell's circuit). The weight is the ratio's coefficient in the residue error e (share of Iref)
* at the branch's worst point: the fold from below (x = r/Iref = 1/2), the fold from above, and
* full scale (x = 1). Is = 0.15 Iref rides on the mirror's currents, hence 1.3 and 2.3.
*   ratio        pol.  gm/ID  W*L (um2)    sigma   weight: below / above fold / x = 1
*   M3/M1        NMOS  18     216 / 108      0.84 %        1.3  /  1.3  /  2.3
*   M2/M1        NMOS  18     216 / 108      0.84 %        -    /  2.6  /  4.6
*   MA1/D        PMOS  16     650 / 1000     0.18 %        -    /  2.6  /  2.6
*   RA+RB        NMOS  27     (reference mirror's sinks, 0.40 % each)   0.28 %   - / 2.6 / 2.6
*   MX4/X        PMOS  25     640 / 320      0.37 %        0.2  /  0.2  /  2.2
*   MO/Q         PMOS  12     40 / 40        0.58 %        1.1  /  1.1  /  0.1
*   FX/NF        NMOS  12     20 / 20        1.47 % of Fx  0.2  /  0.2  /  0.2
*   MF/D         PMOS  16     50 / 1000      0.52 % of Fx  0.2  /  0.2  /  0.2
*   MISO/D       PMOS  16     100 / 1000     0.37 % of Is/3  0.05 each
*   amplifiers   PMOS pair 16 / 16 um2: 0.8 mV on N2, N3, under 0.06 % of M2's current
*   M2/M1 and M3/M1 share M1, so past the fold (e = 2.3 (M3/M1) - 4.6 (M2/M1) at x = 1) the
*   device errors add as 2.3 sM3 (+) 4.6 sM2 (+) 2.3 sM1, with sM = gm/ID AVT / sqrt(W L):
*   weighted root-sum   below the fold 1.3 %, above it 2.0 %, at full scale 2.7 %
*   against the 0.9 % budget (the second revision by the same sums: 2.0, 3.1 and 4.4 %).
*   What the yield needs most is the fold's neighbourhood (cell 1's flip is the fold's own
*   crossing, so the residue is continuous there); make modelyield200 and the mismatch_yield
*   row measure it (doc/bitcell.md, Yield).
*
* Stacks at ss, 1.08 V, -20 C, VDS - VDSsat in mV (bench cell's circuit, op at r = 0 and 10 uA):
*   IIN 0.25 / 0.35 V - M1 (diode) 154 / 213 - VSS
*   VDD - X (diode) 275 / 339 - X 0.72 / 0.64 - SA (off / 125) - A 0.77 / 0.42 - M2c 429 / -28
*       - N2 (= IIN) - M2 152 / 208 - VSS. At r = 10 uA M2c sits 28 mV inside triode: A is only
*       69 mV above N2 (X's VSG plus SA's VGS take the rest of 1.08 V); the amplifier drives
*       M2c's gate to 0.73 V and holds N2 within 1 mV of IIN there (regulated, not saturated).
*   VDD - D 139 - DD - DC 127 - C 0.58 - SB, SB2 (263) - RA, RB 0.22
*   VDD - MA1 127 / 140 - AD - MA1c -63 / 283 - A. Below the fold the catch lifts A to 0.77 V and
*       MA1c leaves saturation; MA1's current is then the catch's and enters no output.
*   VDD - Q 217 / 215 - QD - Qc 20 / 24 - Q 0.65 / 0.65 - M3c 308 / 203 - N3 - M3 152 / 208
*   VDD - MO 207 / 205 - MD - MOc 427 / 426 - IOUT (rg_term) 0.25 / 0.26
*   VDD - MX4 340 / 329 - Q;  VDD - MF 142 - MFc 291 - NFG - NFc 118 - NF1 - NF 29 - VSS
*   VDD - PV (diode) - VPC 0.31 - PVc 11 - PVn, PVm (a series pair at gate VSEL, one 20 um long
*       device; the upper one in triode) - VSS
*   amplifiers (2 uA tail; benches/blocks/bitcell_stack.sp): VDD - PT2 111 / 28 - T2 - PA2 146 / 39,
*       PB2 208 / 296 - G2, H2 - NA2 341 / 533, NB2 280 / 279 - VSS (PT3, PA3, PB3 alike)
*   comparator (same bench): VDD - CL1 688 / -127 (K at its rail), CL2 375 / 391 - K, KL - CP1,
*       CP2 - TL - CT 97 / 62 - VSS
*   Under 50 mV: M2c past the fold (regulated), MA1c below it (no output), Qc 20 / 24 (Q at
*   1 uA), the floor family's L = 10 um NMOS (NF 29, FX 35 mV, strong inversion at 1 uA), PVc
*   (11 mV), and at r = 10 uA the amplifiers' tails PT2, PT3 (28 mV) and PA2 (39 mV), where the
*   amplifier drives M2c's gate high to hold N2 with M2c in triode: signoff/pending,
*   bitcell-stack-cold.
*
* Nodes (rastergray.nodetable: schematic operating points at word 17, ss 1.08 V, -20 C / 85 C;
* C = the devices' capacitance on the node + the drawn cell's wiring; tau = C / g at the
* smallest current of the step to the centre of code 32, from zero and from full scale).
*   node          C (fF)  I_min (uA)  tau (ns) -20 C / 85 C
*   cells 1-6 X     3110       1.01      86 /  119
*   cell 6 Q         608       0.18      96 /   19
*   cell 1 KB        149       0.00      91 /   72  at its end state
*   cells 1-4 IIN   2530       1.49      61 /   82
*   cell 6 IIN      2334       1.10      72 /   65
*   cell 1 A         301       0.14      47 /   62
*   cell 5 Q         704       0.59      40 /   24
*   conveyor D      1231       1.58      31 /   38
*   cells 1-2 Q      759       0.98      27 /   36
*   path: conveyor IIN, D; per cell IIN, then N2, A, X above the fold (cells 1, 2) or
*   N3 below it, Q, QD, MD; cell 6 to A: 34 poles
*   from zero: sum of taus 713 / 1010, cascade to 1.6 % 1198 / 1693
*   from full: sum of taus 793 / 930, cascade to 1.6 % 1312 / 1575
*   fold crossing (cell 1 A 301 fF x 138 mV / 156 nA): 267 / 320
*   estimate (crossing + cascade): from zero 1465 / 2013, from full 1312 / 1575
*   last bit's path (its upstream taus + crossing + comparator: K slews 120 / 97,
*   KB falls through RL2 63 / 50): from zero 601 / 671, from full 460 / 507
*   bench step (extracted, signoff sim step at commit d75810d): from zero 495 / 698, from full
*   400 / 530 (ss_cold / ss_hot);
*   second revision: estimate 1533 / 2058 and 2041 / 1558, bench 630 / 854 and 438 / 547
*   (whole table: doc/nodetable.md; reading: doc/bitcell.md, Speed)
*
* Layout: layout/rg_bitcell.py draws this cell from the kit's PCells, with the sizes read from this
*   file (doc/layout.md): the doubling mirror's units in one common-centroid row with dummies;
*   the amplifiers' pairs side by side; RK and RL2 as 52 x 13 um and 16 x 8.5 um rhigh segments
*   in series.
*
.subckt rg_bitcell VDD VSS IIN IOUT RA RB VSEL VSN VSP VAX G
* --- doubling mirror 1:2:2, units 10u/5.4u (54 um2 at W/L 1.85: gm/ID 15..28 over 0.75..5.75 uA a
*     unit at ss_cold, VGS 0.25..0.35 V; three times the second revision's area for 0.58 of its
*     sigma, paid for by the cascode gates that IIN no longer carries). Common centroid, dummies.
XM1a IIN IIN VSS VSS sg13_lv_nmos w=10u l=5.4u ng=1
XM1b IIN IIN VSS VSS sg13_lv_nmos w=10u l=5.4u ng=1
XM2a N2 IIN VSS VSS sg13_lv_nmos w=10u l=5.4u ng=1
XM2b N2 IIN VSS VSS sg13_lv_nmos w=10u l=5.4u ng=1
XM2d N2 IIN VSS VSS sg13_lv_nmos w=10u l=5.4u ng=1
XM2e N2 IIN VSS VSS sg13_lv_nmos w=10u l=5.4u ng=1
XM3a N3 IIN VSS VSS sg13_lv_nmos w=10u l=5.4u ng=1
XM3b N3 IIN VSS VSS sg13_lv_nmos w=10u l=5.4u ng=1
XM3d N3 IIN VSS VSS sg13_lv_nmos w=10u l=5.4u ng=1
XM3e N3 IIN VSS VSS sg13_lv_nmos w=10u l=5.4u ng=1
* --- regulated drains. M2c, M3c: 40u/0.5u (weak inversion up to 25 uA: VGS about 0.35 V at
*     ss_cold, so their gates stay inside the amplifiers' range; 40 um wide keeps A's share small)
XM2c A G2 N2 VSS sg13_lv_nmos w=40u l=0.5u ng=4
XM3c Q G3 N3 VSS sg13_lv_nmos w=40u l=0.5u ng=4
* amplifier 2 (and 3 alike): PMOS pair PA (sense, N2) / PB (IIN), tail PT 2 uA (two D fingers);
*   PMOS because its inputs sit at 0.14..0.36 V. PA/PB 4u/4u: 0.8 mV sigma against VDS of M2;
*   load NA/NB 1u/10u in strong inversion, so H (0.45 V cold) lies inside G's 0.54..0.74 V and
*   the load's drain difference costs little offset (N2 within 1..6 mV of IIN, all corners).
*   CC (4u/4u PMOS gate, about 0.15 pF at G) sets the dominant pole: loops 53..87 deg at 3.6 to
*   11.5 MHz (schematic, ss_cold, ss_hot, ff_hot). The loops must be fast: they settle M2's and
*   M3's drains after every step, and after the over-range clamp (cells 2..6 start clamped in
*   the step from full scale) G swings 0.24 V. At 1 uA and 0.5 pF (1.3 to 4.5 MHz) the step from
*   full scale at ss_hot read 1009 ns: G0 flipped at 907 ns while cell 2's G3 still settled.
*   Without CC the loops crossed at 12 to 17 MHz next to the N2 pole with 33 to 55 deg.
XPT2 T2 C VDD VDD sg13_lv_pmos w=20u l=5u ng=2
XPA2 G2 N2 T2 VDD sg13_lv_pmos w=4u l=4u ng=1
XPB2 H2 IIN T2 VDD sg13_lv_pmos w=4u l=4u ng=1
XNA2 G2 H2 VSS VSS sg13_lv_nmos w=1u l=10u ng=1
XNB2 H2 H2 VSS VSS sg13_lv_nmos w=1u l=10u ng=1
XCC2 VDD G2 VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XPT3 T3 C VDD VDD sg13_lv_pmos w=20u l=5u ng=2
XPA3 G3 N3 T3 VDD sg13_lv_pmos w=4u l=4u ng=1
XPB3 H3 IIN T3 VDD sg13_lv_pmos w=4u l=4u ng=1
XNA3 G3 H3 VSS VSS sg13_lv_nmos w=1u l=10u ng=1
XNB3 H3 H3 VSS VSS sg13_lv_nmos w=1u l=10u ng=1
XCC3 VDD G3 VDD VDD sg13_lv_pmos w=4u l=4u ng=1
* --- reference: D carries RA + RB = 2 Iref (1 uA a 10u/5u finger, W/L 2: VSD,sat 0.13..0.15 V,
*     so that D and MA1 fit above A at ff_hot); DC (gate VPC) cascodes it with D's gate on C,
*     DC's drain, and every copy of D sits under a cascode of DC's density (4.6 um a uA), so each
*     copy's VSD is D's. SB, SB2 (80u/0.5u, weak inversion) hold RA, RB at 0.22..0.35 V, above
*     the reference sinks' 0.15 V floor
XD DD C VDD VDD sg13_lv_pmos w=200u l=5u ng=20
XDc C VPC DD VDD sg13_lv_pmos w=92.3u l=1u ng=10
XSB C VSEL RA VSS sg13_lv_nmos w=80u l=0.5u ng=8
XSB2 C VSEL RB VSS sg13_lv_nmos w=80u l=0.5u ng=8
* MA1: Iref + 2 Is = 13 uA into A, 13 of D's fingers exactly; MA1c (60u/1u, DC's density) keeps
* MA1's drain at DD's level while A moves 0.4 V (the second revision drew MA1 1.2 % wide instead)
XMA1 AD C VDD VDD sg13_lv_pmos w=130u l=5u ng=13
XMA1c A VPC AD VDD sg13_lv_pmos w=60u l=1u ng=6
* --- floors: MF (1 uA, one finger of D, cascoded like it) into the NMOS diode NF (cascoded at
*     VSEL); FX and the comparator tail CT copy it
XMF MFD C VDD VDD sg13_lv_pmos w=10u l=5u ng=1
XMFc NFG VPC MFD VDD sg13_lv_pmos w=4.6u l=1u ng=1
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
*     MX4 = 2 X exactly (32 fingers of 10 um), sources 2 (I_X + Fx)
XX X X VDD VDD sg13_lv_pmos w=160u l=2u ng=16
XMX4 Q X VDD VDD sg13_lv_pmos w=320u l=2u ng=32
* --- output: the diode Q (cascoded by Qc, gate on Q below the cascode) carries r_out + 1 uA;
*     MO with MOc copies it 1:1, both drains at VPC + VSG(cascode). Q, MO 20u/2u (W/L 10, gm/ID
*     12 at 11 uA): VSG 0.45..0.6 V cold leaves Qc room hot, where a W/L 80 diode (VSG 0.2 V at
*     1 uA) left Qc in triode and MO 1.4 % off Q at ff_hot; its VSG also sits near X's, so MX4's
*     drain (Q) stays near X's (MX4/X within 0.7 %)
XQ QD Q VDD VDD sg13_lv_pmos w=20u l=2u ng=2
XQc Q VPC QD VDD sg13_lv_pmos w=20u l=1u ng=2
XMO MD Q VDD VDD sg13_lv_pmos w=20u l=2u ng=2
XMOc IOUT VPC MD VDD sg13_lv_pmos w=20u l=1u ng=2
* MISO: the other 0.5 uA of Is (a D finger at twice its length, 10u/10u), the output's keeper.
* Its drain is MD, so MOc carries at least 0.5 uA and MD never floats when Q clamps over range
XMISO MD C VDD VDD sg13_lv_pmos w=10u l=10u ng=1
* VPC: a narrow PMOS diode at 1 uA (1.5u/10u, VSG 0.77 V at ss_cold, 0.6 V at ff_hot), which
* leaves D, MA1, Q and MO 0.13..0.2 V over VSD,sat and their cascodes room
XPV VPC VPC VDD VDD sg13_lv_pmos w=1.5u l=10u ng=1
* PV's current (about 1 uA) from two 1.5u/10u in series at gate VSEL, a bias from outside the cell:
* from NFG (the cell's floor bias) it closed a loop VPC -> DC, MFc -> C, NFG -> PV -> VPC with a
* zero-current state, and a power-up at ss_cold stayed there (C at 0 V; doc/failures.md, Start-up)
XPVc VPC VSEL PV1 VSS sg13_lv_nmos w=4u l=2u ng=1
XPVn PV1 VSEL PV2 VSS sg13_lv_nmos w=1.5u l=10u ng=1
XPVm PV2 VSEL VSS VSS sg13_lv_nmos w=1.5u l=10u ng=1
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
