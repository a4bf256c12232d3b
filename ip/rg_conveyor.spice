* rg_conveyor: regulated-cascode input current conveyor of rastergray (hand-written, sg13_lv only)
*
* Ports: VDD VSS IIN SNS OUT IBC
*   IIN  photodiode cathode: the photodiode sinks iph = 0..11 uA out of IIN. Source of the
*        common-gate device CG. Held at 0.18..0.33 V over the corners, moving 11..19 mV
*        over 0..10 uA.
*   SNS  input of the regulating amplifier (gate of A). The level above joins SNS to IIN;
*        the stability bench breaks the loop there.
*   OUT  sources iph + Is (Is = 1.5 uA, the bit cells' standing current) into cell 1's input
*        (an NMOS diode with its cascode: 0.36..0.64 V at 1..12 uA slow-cold, 0.72 V at
*        12 uA ss_hot). Room for OUT up to about VDD - 0.35 V.
*   IBC  bias: the reference mirror sinks 2 uA out of IBC, a PMOS diode (VDD-0.45..VDD-0.60 V).
*        Every other current of the block is a copy of it.
*
* Function. B sinks Is = 1.5 uA from IIN, so CG carries iph + Is and stays on at iph = 0. A with
* its load (PA, F, X) holds IIN still: IIN up -> G down -> CG passes less. The loop gain is kept
* low on purpose (about 3 at iph = 10 uA, 5.5 at 0): the loop's two poles (IIN: Cpd/gm_CG; G:
* its small C times 1/gm_F) pass each other as Cpd runs 1..10 pF and iph 0..10 uA, and a
* two-pole loop with a gain below about 6 keeps 45 deg wherever its poles sit. F over X is a
* narrow replica of CG over A, so G sits at V(IIN) + VGS(CG) without a bias of its own.
* The output mirror P1:P2 (1:1) copies CG's current iph + Is into OUT. Both sides are cascoded
* alike (a low-voltage cascode: P1's gate is D, the cascode PC1's drain): PC1 and C are equal,
* carry the same current and share the gate VQ, so P2's drain Y equals P1's drain D1 at every
* current, corner and supply, and the ratio does not depend on the PMOS output resistance. VQ
* follows D down by VGS(NF), which keeps P1 and PC1 both saturated from 1 to 12 uA.
*
* Stacks at ss, 1.08 V, -20 C (benches/blocks/conveyor_dc.sp with Is = 1.5 uA and the cell's new
* input as load, make crossings of 2026-12-25; VDS - VDSsat at iph = 0 / 11 uA; worst -12 mV,
* C at 11 uA, under the 50 mV rule: listed in signoff/pending as conveyor-headroom):
*   IIN 0.330/0.317 - B (222/209 mV) - VSS
*   VDD - P1 (141/106 mV) - D1 0.837/0.811 - PC1 (108/185 mV) - D 0.638/0.510 - CG (215/92 mV) - IIN
*   VDD - P2 (142/102 mV) - Y 0.837/0.815 - C (214/-12 mV) - OUT 0.532/0.708 (rg_term)
*   VDD - NF (593/706 mV) - VQ 0.395/0.282 - NQ (287/174 mV) - VSS
*   VDD - PA (293/235 mV) - G 0.635/0.693 - A (528/590 mV) - VSS;  G - F - X 0.280/0.309 - X
*   VDD - PI (diode, VSG 0.55);  VDD - PB (641 mV) - NB 0.287 - NB1 (diode) - VSS
*   Other corners (not the headroom rule's, same run): the worst margin is -19 mV at ff_hot and
*   -38 mV at ff, 1.08 V, 85 C (P1 and P2 at 11 uA), doc/crossings.md.
*
* Matched ratios (only the zero's offset and the gain's drift matter: the chain's gain is
* trimmed with the reference; sigma from AVT 3.9 / 2.2 mV um at the device's gm/ID, slow-cold):
*   ratio   carries        polarity gm/ID   W*L per side   sigma(ratio)       offset sigma
*   B/NB1   Is 1.5 uA      NMOS     23      120 / 80 um2   1.3 %              19 nA
*   PB/PI   IBC/2 1 uA     PMOS     12      62 / 128 um2   0.42 %             4 nA
*   P2/P1   iph + Is       PMOS     27..12  78 um2         0.94 % at 1 uA,    9 nA
*                                                          0.42 % at 11 uA (the gain)
*   C/PC1 moves Y against D1 by their offset (0.35 mV sigma): under 0.01 %.
*   Root-sum 22 nA (0.14 LSB), estimate. Run at Is = 1 uA (two B units, before this revision):
*   20 fixed-seed samples (seeds 1..20) of the block bench gave offset sigma 17.4 nA at tt and
*   19.8 nA at ss_cold (mean -0.4 / 0.0 nA), gain sigma 0.40 % / 0.44 %; not rerun at 1.5 uA.
*
* Nodes (at Is = 1 uA, before this revision; C from the operating point's Cgg and junctions;
* tau = C / gm at the smallest current, iph = 0, and at 5 uA; slow-cold, ss_hot in brackets):
*   node   C                          smallest current     tau at 0 / 5 uA
*   IIN    Cpd + 2 pF Cin + 0.04 pF   CG at Is = 1 uA      open loop 137 / 27 ns with 3 pF
*                                                          (190 / 37); the loop shortens it
*   D      1.0..1.4 pF (P1, P2, NF)   P1 at 1 uA           38 / 15 ns (48 / 18)
*   D1, Y  0.09..0.19 pF              PC1, C at 1 uA       2.6 / 1.3 ns
*   VQ     0.27..0.44 pF              NF at 1.5 uA         5 / 8 ns; slews down at 3.4 V/us
*   G      ~20..60 fF                 F at 0.18 uA         under 10 ns
*   Step settling (block bench, 3 pF, to 75 nA = 0.5 LSB of the final OUT current, Is = 1.5 uA,
*   make crossings of 2026-12-25), 0 -> 5 uA / 10 -> 5 uA: tt 72 / 67 ns, ss_cold 66 / 62,
*   ss_hot 91 / 82, ff_hot 83 / 75.
*
* Gain error (endpoint 1..10 uA, block bench, Is = 1.5 uA, make crossings of 2026-12-25): tt
* -0.07 %, ss_cold -0.12 %, ss_hot -0.12 %, ff_hot +0.08 %; ff 1.08 V 85 C +0.05 %, ss 1.32 V
* -20 C -0.06 %. Offset (same line, less Is): -1.6..+5.8 nA over the eight corners. The drift
* over supply and temperature (benches/blocks/conveyor_drift.sp) was measured at Is = 1 uA:
* -0.09..+0.08 % from 1.2 V, 27 C; not rerun.
*
.subckt rg_conveyor VDD VSS IIN SNS OUT IBC
* --- bias: IBC diode (2 uA from the reference mirror); 16u/8u (two 8u fingers) keeps VSG
*     0.45..0.60 V, inside the pin's VDD-0.7..VDD-0.2 V window; L = 8 um for a small Early
*     error in its copies PB and PA, whose drains sit 0.2..0.6 V lower
XPI IBC IBC VDD VDD sg13_lv_pmos w=16u l=8u ng=2
* PB: IBC/2 = 1 uA into NB1. 7.8u, not 8u: PB's drain NB sits 0.2..0.6 V below PI's, which
*     (with B's drain 30..40 mV above NB1's) made Is 2.6 % high at every corner; the narrower
*     PB leaves -2..+4 nA of offset over the corners and supplies
XPB NB IBC VDD VDD sg13_lv_pmos w=7.8u l=8u ng=1
* NB1: bias diode of B and NQ, two units 5u/8u at 0.5 uA (long and wide for B's matching)
XNB1a NB NB VSS VSS sg13_lv_nmos w=5u l=8u ng=1
XNB1b NB NB VSS VSS sg13_lv_nmos w=5u l=8u ng=1
* --- standing bias B at IIN: three units = Is = 1.5 uA, the current cell 1 must get on top of
*     iph; CG then stays on at iph = 0. VDSsat about 0.1 V under IIN's 0.18..0.33 V
XB1 IIN NB VSS VSS sg13_lv_nmos w=5u l=8u ng=1
XB2 IIN NB VSS VSS sg13_lv_nmos w=5u l=8u ng=1
XB3 IIN NB VSS VSS sg13_lv_nmos w=5u l=8u ng=1
* --- common-gate device CG: 20u/0.5u, weak inversion up to 12 uA (VDSsat about 0.1 V,
*     gm near ID/(n UT) for the input pole); short for a small Cgs on node G
XCG D G IIN VSS sg13_lv_nmos w=20u l=0.5u ng=2
* --- output mirror, a low-voltage cascode on both sides: P1 (gate D) under PC1, P2 under C.
*     PC1 and C are equal devices with one gate VQ and one current (iph + Is), so Y = D1 and
*     P2 sees P1's drain voltage at every current, corner and supply: the ratio no longer
*     rides on the PMOS output resistance (the first cut's -1.1..-1.8 % came from P2's drain
*     moving 0.26 V against P1's). 28u/2.8u (four 7u fingers, 78 um2): VSG 0.43..0.59 V
*     slow-cold at 1..12 uA leaves CG its drain room; at 160 um2 (40u/4u) the step settled
*     in 118..148 ns instead of 65..98 ns
XP1 D1 D VDD VDD sg13_lv_pmos w=28u l=2.8u ng=4
XP2 Y D VDD VDD sg13_lv_pmos w=28u l=2.8u ng=4
* PC1 and C: 40u/1u, wide for a small VSDsat (C has the least room, above cell 1's input at
*     up to 0.64 V slow-cold), L = 1 um so that C's drain (OUT) and PC1's (D), 0.1..0.8 V
*     apart, move Y against D1 by a few mV only
XPC1 D VQ D1 VDD sg13_lv_pmos w=40u l=1u ng=4
XC OUT VQ Y VDD sg13_lv_pmos w=40u l=1u ng=4
* --- VQ = V(D) - VGS(NF): the cascode gate follows D, so the split of P1's VSG between P1
*     and PC1 holds from 1 to 12 uA (a fixed VQ left no window slow-cold). NF 80u/2u (eight
*     10u fingers) at 1.5 uA: VGS 0.25 V slow-cold with its body effect (40u/1u: 0.28 V,
*     which took 25 mV from PC1 and C)
XNF VDD D VQ VSS sg13_lv_nmos w=80u l=2u ng=8
* NQ: NF's sink, three units of NB1 (1.5 uA): VQ slews down at about 3.5 V/us with the
*     cascodes' 0.26..0.44 pF of gate (one unit, 0.5 uA, slowed the step by 20..30 ns)
XNQa VQ NB VSS VSS sg13_lv_nmos w=5u l=8u ng=1
XNQb VQ NB VSS VSS sg13_lv_nmos w=5u l=8u ng=1
XNQc VQ NB VSS VSS sg13_lv_nmos w=5u l=8u ng=1
* --- regulating amplifier: A (common source, gate SNS) with the current source PA
*     (1.5 uA) and the replica stack F over X as its load. A is short (L = 2 um): its
*     channel delay stays small at the loop's 2..25 MHz crossover (L = 8 um cost
*     about 40 deg of margin). Its VGS sets V(IIN).
XA G SNS VSS VSS sg13_lv_nmos w=3u l=2u ng=1
* PA: 3/4 of PI (12u/8u, two 6u fingers), 1.5 uA
XPA G IBC VDD VDD sg13_lv_pmos w=12u l=8u ng=2
* F: diode from G to X, a narrow replica of CG; its width sets the loop gain (3..5.5)
XF G G X VSS sg13_lv_nmos w=1.5u l=0.5u ng=1
* X: diode under F, the same length as A, so that X follows V(IIN) over the corners
XX X X VSS VSS sg13_lv_nmos w=2.5u l=2u ng=1
* --- Cin: 2 pF MIM on IIN, so that the input pole never rises far above node G's with a
*     1 pF photodiode (phase margin 60 deg at 1 pF, 0 uA, against 48 deg without it);
*     2 x 26u x 26u
XCIa IIN VSS cap_cmim w=26e-6 l=26e-6
XCIb IIN VSS cap_cmim w=26e-6 l=26e-6
.ends rg_conveyor
