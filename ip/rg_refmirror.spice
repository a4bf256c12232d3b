* rg_refmirror: the reference mirror of rastergray (hand-written, sg13_lv only)
*
* Ports: VDD VSS IREF IDAC R1A R1B ... R6A R6B IBC IBS IU (rg_refmirror; rg_refmirror_brk, below,
*   is the same circuit with three loops brought out for bench loops)
* Function (currents in A; IREF = 10 uA sourced into pin IREF by the bench):
*   The pin current splits 6:1 between D0 (6 fingers, cascoded by D0C) and NL (1 finger, a
*   diode at the bottoms' gate GN, fed through RS: GN sits 0.17..0.19 V below the pin). All
*   bottoms are NMOS copies with the same 2 um fingers at gate GN, so one finger = IREF/7:
*     IU  = IREF/7 = 16u sunk from the DAC's PMOS diode (pin IU); the DAC divides it by 16,
*           so u = IREF/112 = 0.893 % of IREF
*     NP  = 6/7 IREF = IREF - 16u (the replica of D0), mirrored by P0:P1 into D1 (pin IDAC)
*     IBC = 2 uA and IBS = 1 uA sunk from the conveyor's and the selector bias's diodes
*   D1 sums IREF - 16u + IDAC (IDAC = w u from rg_trimdac), so IREF_eff = IREF (1 + (w-16) u);
*   words 0 / 16 / 31 give -14.5 % / -0.2 % / +13.2 % at tt (bench refdac_dc).
*   Twelve regulated NMOS sinks copy D1 and SINK IREF_eff out of R1A..R6B.
*   Why D0's level shift and the VBN replica: doc/refmirror.md.
*
* Why regulated sinks: in this kit an sg13_lv NMOS copy gains 15 to 50 % of its current as its
* drain goes from 0.15 to 0.8 V, at every L up to 10 um and every density (measured: L = 10 um,
* 0.25 uA/sq: +30 %; a self-cascode: +7 %). A plain cascode needs about 0.3 V. So each sink is
* MB (the copy, drain X) under MC, whose gate a PMOS-pair amplifier drives so that X = XREF
* (0.12 V at tt, 0.13 V at ss_cold). D1 is MB1 with its own drain held at XREF by amplifier A0
* driving the shared gate NG: every MB then sees the same VGS and the same VDS as MB1.
* Measured (bench refdac_dc, word 16 / 31): sink current moves 0.05 / 0.06 % of IREF over
* 0.15..0.8 V at tt and ss_cold, 0.13 / 0.17 % at ss_hot and ff_hot (MB leaves saturation hot).
*
* Stacks at ss, 1.08 V, -20 C, word 31 (11.3 uA), sink output at 0.15 V (op point of a scratch
* deck like refdac_dc, VDS-VDSsat):
*   sink:   OUT 0.15 - MC (switch-like) - X 0.133 - MB (32 mV) - VSS
*           MB keeps 32 mV, not 50: at an output of 0.15 V nothing can sit above a 0.10 V
*           VDSsat with 50 mV to spare; XREF is the compromise (open item).
*   D1:     VDD - P1 (80 mV) - P1C (562 mV) - X1 0.134 - MB1 (33 mV) - VSS
*   D0:     IREF pin 0.631 - D0C (222 mV) - XD0 0.302 - D0 (122 mV) - VSS;  GN 0.442 (NL diode)
*   P side: VDD - P0 (79 mV) - P0C (239 mV) - VP 0.458 - NPC (53 mV) - XNP 0.296 - NP (115 mV)
*   biases: VDD - PBN (73 mV) - VBN 0.700 - MBN (diode) - 0.305 - RBN;  VDD - MBP - VBP - NB (114 mV)
*   amps:   VDD - PT - T - PA/PB (>= 40 mV) - G/H - NA/NB
*   D0C over temperature (same deck, VDS - VDSsat): tt 159, ss_hot 171, ff_hot 96,
*   ff 1.08 V 85 C 107, ss 1.32 V -20 C 204 mV (it was -48 mV at tt before the level shift).
*   Hot, below 50 mV (no rule there, listed as open): D0 33 mV and NP 45 at ff_hot (23 / 25 at
*   ff 1.08 V 85 C), NPC 27 at ss_hot, P0C 17 at ff_hot; MB and MB1 -27 mV at ff_hot.
*
* Matched ratios (sigma from AVT 3.9 / 2.2 mV um and beta 0.5 / 0.33 % um at the op gm/ID):
*   ratio            role                       gm/ID  W*L per device   sigma (est.)
*   MB_k / MB1       each sink against D1       27     700 um2          0.40 %
*   MB_j / MB_k      two sinks (RA vs RB)        27     700 um2          0.57 %
*   amp offset       X_k vs X1 (1.0 mV sigma)   -      PA/PB 32, NA/NB 5 um2  0.03 %
*   NP / D0          IREF - 16u (centre word)    10     120 / 120 um2    0.37 % (trimmed)
*   NL / D0          the bleed (scale 1/7)       10     20 / 120 um2     0.9 %, 0.13 % of IREF
*   NU / D0          u (DAC range)               10     20 / 120 um2     0.9 % of u
*   P1 / P0          IREF - 16u into D1          9      400 um2          0.10 % (trimmed)
*   Measured at tt, 5 fixed seeds x 12 sinks: sigma(sink - D1) = 0.44 % of IREF (before this
*   revision; the sinks are unchanged but for CC, not re-run).
*   Halving the MB sigma takes 4x the gate (2800 um2 per sink, 36,000 um2 in all).
*
* Loops (bench loops, phase margin, worst of R1A at 0.15 V and 0.8 V; the twelve sinks by sink
* 1A; sim loops --schematic with SU): sink 73.7 / D1 75.7 / D0 78.5 deg at tt; 74.6 / 69.3 / 82.8
* ss_cold; 75.5 / 80.0 / 79.6 ss_hot; 73.6 / 88.3 / 73.9 ff_hot; crossings (before SU, not re-run)
* ff 1.08 V 85 C 73.8 / 85.6 / 73.2 and ss 1.32 V -20 C 74.4 / 69.4 / 82.5. Unity gain 0.2..2.1 MHz.
* Nodes (tt): NG 34 pF (13 MB gates, 2.6 pF each), low impedance only through A0's loop (and SU at start-up);
*   G 0.29 pF (CC) + 0.1 pF; X, X1 about 0.2 pF at 10 uA; pin IREF 1 pF (bench) with CS 0.49 pF
*   to RSB; GN about 1.7 pF. The sink's step response (0.15 -> 0.6 V on its drain) was 0.2 us
*   to 0.1 % before CC slowed the sink loop to 0.9..1.9 MHz; not re-run.
* Current of its own (from VDD, sinks excluded): 31.4 uA at tt with the DAC (bench refdac_dc).
* Start-up (bench powerup): SU diode-connects D1 while NG is low, so NG is within 1 mV of its
*   value 1 us after VDD settles at every corner (2 to over 5 us with A0's slewing alone).
* Open: a plain op from zero still needs dynamic gmin stepping (no source stepping, at every
*   corner): in this kit even a lone PMOS diode on an ideal current sink does (doc/refmirror.md).
*
.subckt rg_refmirror_sink VDD VSS OUT NG XREF VP X SNS
* one regulated sink; OUT is the cell's reference node. X (MB's drain, the loop's output) and
* SNS (the amplifier's input) are joined one level up; bench loops breaks the loop there
* MB: 140u/5u (28 sq, 0.36 uA/sq at 10 uA): weak inversion for a 0.10 V VDSsat at ss_cold;
*     700 um2 for 0.40 % sigma; same 10 um fingers as MB1 (this kit's width effect is strong)
XMB X NG VSS VSS sg13_lv_nmos w=140u l=5u ng=14
* MC: 40u/0.5u, wide and short so that at OUT = 0.15 V, with its gate driven up to 0.63 V,
*     it drops only 16 mV at 11.3 uA (the loop then holds X to within 1 mV)
XMC OUT G X VSS sg13_lv_nmos w=40u l=0.5u ng=4
* PT: tail 0.47 uA from VP (P0's gate), long L so it needs no cascode
XPT T VP VDD VDD sg13_lv_pmos w=2u l=10u ng=1
* PA/PB: PMOS pair, X against XREF; 8u/4u (32 um2, 0.4 mV sigma), weak inversion (gm/ID 25)
*     for gain; input near 0.13 V suits a PMOS pair
XPA G SNS T VDD sg13_lv_pmos w=8u l=4u ng=1
XPB H XREF T VDD sg13_lv_pmos w=8u l=4u ng=1
* NA/NB: mirror load 0.5u/10u: strong inversion puts H (0.42 V) next to G (0.41 V), so the
*     load's drain dependence adds no systematic offset (X matches X1 to 0.5 mV at tt)
XNA G H VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1
XNB H H VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1
* CC: 0.29 pF MIM at G, the dominant pole: without it the loop crossed at 10 MHz next to the
*     NA/NB mirror pole (about 6 MHz) with 32 deg at 0.8 V; with it 0.9..2 MHz, >= 73 deg
*     (bench loops). MIM, not a MOS cap: G runs 0.28..0.50 V over the corners
XCC G VSS cap_cmim w=14u l=14u
.ends rg_refmirror_sink

.subckt rg_refmirror VDD VSS IREF IDAC R1A R1B R2A R2B R3A R3B R4A R4B R5A R5B R6A R6B IBC IBS IU
* the mirror with its three probe points joined (see rg_refmirror_brk)
XM VDD VSS IREF IDAC R1A R1B R2A R2B R3A R3B R4A R4B R5A R5B R6A R6B IBC IBS IU
+ X1A X1A IDAC GN GN rg_refmirror_brk
.ends rg_refmirror

* rg_refmirror_brk: the whole mirror, with the three kinds of loop brought out for bench loops:
*   X1A, SNS1A  sink 1A's loop (MB's drain and its amplifier's input PA)
*   SNSD        D1's loop (MB1's drain X1 is the pin IDAC; SNSD is A0's input A0B)
*   GN, RSB     D0's level-shifted diode loop (the bottoms' gate, and RS's lower end)
.subckt rg_refmirror_brk VDD VSS IREF IDAC R1A R1B R2A R2B R3A R3B R4A R4B R5A R5B R6A R6B IBC IBS IU
+ X1A SNS1A SNSD RSB GN
* --- D0 family: IREF only. All bottoms L = 10 um with 2 um fingers (ratios by finger count;
*     this kit's narrow-width effect makes a 1 um finger carry 1/5 of a 10 um one per um).
*     The pin current splits 6:1 between D0 (6 fingers, under its cascode D0C) and the bleed
*     finger NL, a diode at the bottoms' gate GN; NL's 1/7 IREF flows through RS, so GN sits
*     I_NL RS (0.17 V) below the pin. D0C's drain (the pin) is thus above D0's gate: with the
*     gate at the pin (no shift) D0 and D0C cannot both stay saturated at ff, 85 C (the pin
*     is 0.36 V there, D0 and D0C need 0.24 + 0.14 V of VDSsat).
*     D0 at 7 uA/sq (gm/ID 10), GN 0.44 V at ss_cold, the pin 0.63 V (<= VDD - 0.3 V).
XD0 XD0 GN VSS VSS sg13_lv_nmos w=12u l=10u ng=6
* D0C: the copies' cascode (same fingers, L = 1 um, gm/ID 22), gate VBN; its drain is the pin
XD0C IREF VBN XD0 VSS sg13_lv_nmos w=12u l=1u ng=6
* NL: the bleed finger (1/7 of IREF, a diode at GN) and RS (4 x 58 um rppd, 119 kOhm):
*     the shift I_NL RS (0.17 V, +6 % hot with rppd's tc) keeps D0C >= 50 mV saturated hot.
*     NL's drain sits 0.1 V above the cascoded bottoms' (a systematic scale error, trimmed)
XNL GN GN VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XRS1 IREF RS1 VSS rppd w=0.5e-6 l=58e-6
XRS2 RS1 RS2 VSS rppd w=0.5e-6 l=58e-6
XRS3 RS2 RS3 VSS rppd w=0.5e-6 l=58e-6
XRS4 RS3 RSB VSS rppd w=0.5e-6 l=58e-6
* CS: 0.49 pF MIM across RS, a zero for D0's diode loop (pin -> RS -> GN -> D0 -> pin):
*     RS with GN's 1.7 pF left it 52..55 deg, with CS 73..83 deg (bench loops)
XCS IREF RSB cap_cmim w=18u l=18u
* NP: 6 fingers, the replica of D0 with D0C = IREF - 16u into P0
XNP XNP GN VSS VSS sg13_lv_nmos w=12u l=10u ng=6
XNPC VP VBN XNP VSS sg13_lv_nmos w=12u l=1u ng=6
* NU: 1 of 7 fingers = 16u = IU, sunk from the DAC's diode
XNU XNU GN VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XNUC IU VBN XNU VSS sg13_lv_nmos w=2u l=1u ng=1
* NC, NS: bias outputs 2 uA and 1 uA (single fingers sized from the op: 2.08 / 0.98 uA at tt)
XNC XNC GN VSS VSS sg13_lv_nmos w=2.8u l=10u ng=1
XNCC IBC VBN XNC VSS sg13_lv_nmos w=2.8u l=1u ng=1
XNS XNS GN VSS VSS sg13_lv_nmos w=1.4u l=10u ng=1
XNSC IBS VBN XNS VSS sg13_lv_nmos w=1.4u l=1u ng=1
* NB: 1.4 uA for the PMOS cascode bias VBP; uncascoded, VBP (0.29 V at ss_cold) is its drain.
*     Driven by GN alone (no cascode), it also starts the VBN branch from the pin (start-up)
XNB VBP GN VSS VSS sg13_lv_nmos w=2u l=10u ng=1
* --- PMOS side, L = 10 um with cascodes at L = 1 um (gate VBP): P0 takes IREF - 16u,
*     P1 sources it into X1 with its drain 0.9 V away from P0's and still matched
*     40u/10u: 2.1 uA/sq, VSG 0.62 V at ss_cold
XP0 YP0 VP VDD VDD sg13_lv_pmos w=40u l=10u ng=4
XP0C VP VBP YP0 VDD sg13_lv_pmos w=40u l=1u ng=4
XP1 YP1 VP VDD VDD sg13_lv_pmos w=40u l=10u ng=4
XP1C IDAC VBP YP1 VDD sg13_lv_pmos w=40u l=1u ng=4
* MBP: diode for VBP = VDD - 0.79 V (ss_cold): 2u/10u at 1.4 uA (strong inversion)
XMBP VBP VBP VDD VDD sg13_lv_pmos w=2u l=10u ng=1
* VBN: PBN copies MBP (1.45 uA at tt) into MBN, one finger of the cascodes' kind (2u/1u, the
*     same 1.43 uA a finger as D0C, NPC, NUC), on RBN (6 x 65 um rppd, 200 kOhm). So
*     VBN = VGS(cascode) + I RBN and every bottom drain (XD0, XNP, ...) sits at I RBN = 0.29 V,
*     tracking the cascodes' VGS over temperature; 0.29 V keeps D0 >= 50 mV above its VDSsat
*     hot (0.24 V at ff, 85 C) and leaves D0C >= 50 mV under the pin.
*     PBN copies MBP (gate VBP), not P0: VBN from VP made a loop VBN -> D0C/NPC -> VP -> VBN
*     with a zero-current solution (the op from zero needed source stepping).
XPBN VBN VBP VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XMBN VBN VBN XMBN VSS sg13_lv_nmos w=2u l=1u ng=1
XRB1 XMBN RB1 VSS rppd w=0.5e-6 l=65e-6
XRB2 RB1 RB2 VSS rppd w=0.5e-6 l=65e-6
XRB3 RB2 RB3 VSS rppd w=0.5e-6 l=65e-6
XRB4 RB3 RB4 VSS rppd w=0.5e-6 l=65e-6
XRB5 RB4 RB5 VSS rppd w=0.5e-6 l=65e-6
XRB6 RB5 VSS VSS rppd w=0.5e-6 l=65e-6
* XREF: 1.04 uA from VP into 4 x 58 um of rppd (0.5 um wide, 119 kOhm; rppd chosen for its
*     170 ppm/K and +-10 % corners): 0.124 V at tt, 0.134 V at ss_cold
XPX XREF VP VDD VDD sg13_lv_pmos w=4.67u l=10u ng=1
XRX1 XREF XR1 VSS rppd w=0.5e-6 l=58e-6
XRX2 XR1 XR2 VSS rppd w=0.5e-6 l=58e-6
XRX3 XR2 XR3 VSS rppd w=0.5e-6 l=58e-6
XRX4 XR3 VSS VSS rppd w=0.5e-6 l=58e-6
* --- D1: MB1 (= MB) takes IREF - 16u + IDAC at its drain X1 (pin IDAC); A0 drives NG until
*     X1 = XREF. A0 is the sinks' amplifier with its inputs swapped (X1 up -> NG up).
XMB1 IDAC NG VSS VSS sg13_lv_nmos w=140u l=5u ng=14
XA0T T0 VP VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XA0A NG XREF T0 VDD sg13_lv_pmos w=8u l=4u ng=1
XA0B H0 SNSD T0 VDD sg13_lv_pmos w=8u l=4u ng=1
* A0's load 4u/8u (weak inversion): H0 (0.21 V) next to NG (0.19 V) for a small offset;
*     NG's 34 pF is the loop's dominant pole
XA0NA NG H0 VSS VSS sg13_lv_nmos w=4u l=8u ng=1
XA0NB H0 H0 VSS VSS sg13_lv_nmos w=4u l=8u ng=1
* SU: start-up of NG (doc/refmirror.md, Start-up). A0's tail (0.47 uA) alone slews
*     NG's 34 pF at 14..34 mV/us: NG settled 2 us (ff_hot) to over 5 us (ss_cold) after VDD
*     in bench powerup. While MB1 sinks less
*     than P1 gives, X1 rises and SU, an NMOS diode from X1 into NG, passes the difference
*     (up to 10 uA) into NG: D1 is diode-connected through one VGS until NG is within a few mV,
*     with no overshoot; A0 then holds X1 at XREF. In steady state X1 lies 0..0.12 V below NG,
*     so SU is off: 0.35 nA at ss_hot and ff_hot (op), which moves the sinks by -0.01 %.
*     2u/1u keeps X1 = NG + VGS(SU) under P1C's drain limit at ss_cold
XSU IDAC IDAC NG VSS sg13_lv_nmos w=2u l=1u ng=1
* --- twelve regulated sinks, one instance each (no m=)
XS1A VDD VSS R1A NG XREF VP X1A SNS1A rg_refmirror_sink
XS1B VDD VSS R1B NG XREF VP XS1B XS1B rg_refmirror_sink
XS2A VDD VSS R2A NG XREF VP XS2A XS2A rg_refmirror_sink
XS2B VDD VSS R2B NG XREF VP XS2B XS2B rg_refmirror_sink
XS3A VDD VSS R3A NG XREF VP XS3A XS3A rg_refmirror_sink
XS3B VDD VSS R3B NG XREF VP XS3B XS3B rg_refmirror_sink
XS4A VDD VSS R4A NG XREF VP XS4A XS4A rg_refmirror_sink
XS4B VDD VSS R4B NG XREF VP XS4B XS4B rg_refmirror_sink
XS5A VDD VSS R5A NG XREF VP XS5A XS5A rg_refmirror_sink
XS5B VDD VSS R5B NG XREF VP XS5B XS5B rg_refmirror_sink
XS6A VDD VSS R6A NG XREF VP XS6A XS6A rg_refmirror_sink
XS6B VDD VSS R6B NG XREF VP XS6B XS6B rg_refmirror_sink
.ends rg_refmirror_brk
