* rg_selbias: the bias voltages of rastergray's bit cells (hand-written, sg13_lv only)
*
* Ports: VDD VSS IBS VSEL VSN VSP VAX
*   IBS   the reference mirror sinks 1 uA out of IBS (a PMOS diode).
*   VSEL  cascode gate of the cells' reference inputs and floor sinks (gates only).
*   VSN   gate of the cells' selector SA;  VSP  gate of the cells' catch CA (gates only).
*   VAX   the fold node's crossing level, the comparators' reference (gates only).
*
* Function. A replica of the fold pair at 10x the width and about 10x the current:
*   XR, one finger of the cells' X at 20x X's floor density, sets VAX near X minus 1.3 decades
*   of subthreshold slope; SN (10 x SA) stacked on VAX gives VSN = VAX + VGS_SA(I0), CR (10 x CA)
*   hung from VAX gives VSP = VAX - VSG_CA(I0). In a cell, SA and CA then carry about a tenth of
*   SN's and CR's currents when node A sits at VAX: the catch stops as the selector starts, at
*   every corner, and A never floats.
*   SN is not a plain diode: it is diode-connected through a resistor that carries a current of
*   its own (PX in at its drain SD, SH out at its gate VSN, SH a mirror of a third copy PY), so
*   its drain sits 0.11..0.23 V above its gate. In the cells SA has hundreds of mV of drain; a
*   plain diode SN had only its VGS of drain, which at ff_hot is below zero (SA passes I0 at
*   VGS = -0.06 V there), so it set a higher VGS than a saturated SA needs and the cells'
*   crossing rose to 28 nA at ff_hot. CR stays a plain diode (its VSG is 0.11 V at ff_hot, above
*   3 UT). Measured (op of this block at IBS = 1 uA; SN, CR in nA): ss_cold 63, 135; tt 93, 127;
*   ss_hot 95, 128; ff_hot 95, 122 (SN's shift 0.23 V cold, 0.11 V hot); the start-up boost
*   then leaks 2 nA at ss_cold and 6 nA at ss 1.32 V -20 C into VSN (0.02 to 0.66 nA elsewhere).
*   The cells' crossing current (bench cell's circuit): 7.7 (ss_cold), 11.2 (tt), 11.7 (ss_hot),
*   13.4 (ff_hot), 14.1 (ff 1.08 V 85 C), 7.1 nA (ss 1.32 V -20 C), within R19's 15 nA.
*   Two earlier cuts of the shift failed (doc/failures.md, Bit cell, third revision): with the
*   replica at half the current (crossing 5 nA) node A's conductance at the fold was so small
*   that the converter's DC sweep took four times as long a point; with the shift's current
*   taken out by a sink of another family, SN carried the difference of two currents (13 nA at
*   ss_cold), the start-up boost held VSN in its place, and an operating point of the converter
*   needed source stepping.
*   The VSEL leg (PC into Q2 over Q1) is the first cut's, kept for the cascodes of the reference
*   inputs and the floors.
* Current: 8.3 (ss_cold) .. 8.9 uA (ff_hot) (op): IBS 1, VSEL leg 2, NB 1, XR 2.5, the replica
*   legs (PR, PX, PY, NS) about 0.4; the start-up comparator 1.4: tail 1.1, PFD and SNF 0.13 each.
*
* Stacks at ss, 1.08 V, -20 C: VDD - XR (diode) - VAX; VDD - PR1..4 - SD - SN - VAX, SN's drain
*   SD 0.23 V above its gate VSN;
*   VAX - CR (diode) - VSP - NS1..4 (0.1 uA) - VSS;  VDD - PC - VSEL - Q2 - S1 - Q1 - VSS;
*   start-up: VDD - PF (0.19 V) - VSNF 0.89 - SNF - VAX;  VDD - PL2 - E - MC2 - T 0.56 - MCT - VSS.
*
* Start-up: VSN has its own start-up comparator (below); VAX, VSP and VSEL are diodes fed by
*   microamps and settle during the supply's rise (bench powerup, doc/refmirror.md).
* Convergence: every node has a DC path through a conducting device. The boost was once two PMOS
*   in series; their middle node, held only by two off devices (0.1 pA at ss, -20 C), made every
*   DC point of the converter at ss, 1.32 V, -20 C fail all stepping (Design failures and their
*   fixes, Start-up).
*
.subckt rg_selbias VDD VSS IBS VSEL VSN VSP VAX
* PD: the IBS diode (1 uA, 2u/4u)
XPD IBS IBS VDD VDD sg13_lv_pmos w=2u l=4u ng=1
* --- VSEL leg: PC (2 uA) into Q2 (4u/2u diode) over Q1 (1.5u/10u, gate VSEL): VSEL 0.47..0.53 V
XPC VSEL IBS VDD VDD sg13_lv_pmos w=4u l=4u ng=2
XQ2 VSEL VSEL S1 VSS sg13_lv_nmos w=4u l=2u ng=1
XQ1 S1 VSEL VSS VSS sg13_lv_nmos w=1.5u l=10u ng=1
* --- NMOS bias: PN copies IBS (1 uA) into the diode NB
XPN NB IBS VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XNB NB NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1
* --- XR: one 10u/1u finger of X at 2.5 uA (NX1..3: 2.5 x NB)
XXR VAX VAX VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XNX1 VAX NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XNX2 VAX NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XNX3 VAX NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
* --- SN's leg. PR1..4 (four 2u/10u in series: PD's density / 10, about 0.1 uA) into SD, SN's
*     drain; SN (10 x SA) from SD to VAX, gate VSN. The shift: PX1..4 (a second copy of PR) also
*     feeds SD, and that current leaves through RSN (1.5 MOhm of rhigh) to VSN and out by SH,
*     an NMOS mirror of PY1..4 (a third copy of PR) through the diode NY, both cascoded at VSEL
*     so that SH's drain sits where NY's does. SN thus carries PR's
*     current, less PX - SH (the NY:SH mirror's error), with its drain RSN x I_PX above its gate
XPR1 SD IBS PR1 VDD sg13_lv_pmos w=2u l=10u ng=1
XPR2 PR1 IBS PR2 VDD sg13_lv_pmos w=2u l=10u ng=1
XPR3 PR2 IBS PR3 VDD sg13_lv_pmos w=2u l=10u ng=1
XPR4 PR3 IBS VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XPX1 SD IBS PX1 VDD sg13_lv_pmos w=2u l=10u ng=1
XPX2 PX1 IBS PX2 VDD sg13_lv_pmos w=2u l=10u ng=1
XPX3 PX2 IBS PX3 VDD sg13_lv_pmos w=2u l=10u ng=1
XPX4 PX3 IBS VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XPY1 NY IBS PY1 VDD sg13_lv_pmos w=2u l=10u ng=1
XPY2 PY1 IBS PY2 VDD sg13_lv_pmos w=2u l=10u ng=1
XPY3 PY2 IBS PY3 VDD sg13_lv_pmos w=2u l=10u ng=1
XPY4 PY3 IBS VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XNYc NY VSEL NY1 VSS sg13_lv_nmos w=1u l=1u ng=1
XNY NY1 NY VSS VSS sg13_lv_nmos w=1u l=10u ng=1
XSHc VSN VSEL SH1 VSS sg13_lv_nmos w=1u l=1u ng=1
XSH SH1 NY VSS VSS sg13_lv_nmos w=1u l=10u ng=1
XSN SD VSN VAX VSS sg13_lv_nmos w=1000u l=0.5u ng=100
XRSN SD VSN VSS rhigh w=0.5e-6 l=500e-6
* --- Start-up of VSN (doc/refmirror.md, Start-up). The replica leg's current alone (about 0.1 uA) charges VSN's
*     2 pF (SN and the six SA gates) at 50 mV/us, 15 us from zero at ss_cold. A comparator
*     against a fast replica VSNF sources about 2 uA into VSN while VSN lies below the trip
*     (op with VSN held below its final value: boost 100 nA at VSN_final - 30 mV ss_cold .. -110 mV
*     ff_hot, 1 nA at -22 .. -87 mV) and is off once VSN is up (boost at VSN_final: 0.1 pA
*     ss_cold .. 0.39 nA ff_hot, its leakage).
*     VSN's last millivolts are SN's own settling (tau 0.55..0.8 us).
* NG1..4: NB's copy like NS1..4 (0.13 uA), mirrored by PFD:PF into the replica SNF
XNG1 PFD NB NG1 VSS sg13_lv_nmos w=2u l=10u ng=1
XNG2 NG1 NB NG2 VSS sg13_lv_nmos w=2u l=10u ng=1
XNG3 NG2 NB NG3 VSS sg13_lv_nmos w=2u l=10u ng=1
XNG4 NG3 NB VSS VSS sg13_lv_nmos w=2u l=10u ng=1
* PFD:PF 4u/4u (1:1, 0.55 mV sigma): moderate inversion, so that with 0.19 V between VDD and
*     VSNF at ss_cold PF still gives NF's current to 1.5 % (op)
XPFD PFD PFD VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XPF VSNF PFD VDD VDD sg13_lv_pmos w=4u l=4u ng=1
* SNF: one finger of SN at 0.13 uA (130x SN's density): VSNF = VSN_final + 0.11..0.15 V, a node
*     of about 30 fF (estimated) that follows VAX while VSN still lags
XSNF VSNF VSNF VAX VSS sg13_lv_nmos w=10u l=0.5u ng=1
* NF1..4: the same stack as NG1..4 takes SNF's current back out of VAX, so that XR keeps its
*     2.5 uA (op: VAX and VSN move <= 0.04 mV at every corner; without NF VAX rose 1.8 mV)
XNF1 VAX NB NF1 VSS sg13_lv_nmos w=2u l=10u ng=1
XNF2 NF1 NB NF2 VSS sg13_lv_nmos w=2u l=10u ng=1
XNF3 NF2 NB NF3 VSS sg13_lv_nmos w=2u l=10u ng=1
XNF4 NF3 NB VSS VSS sg13_lv_nmos w=2u l=10u ng=1
* MC1 (VSN, 10 fingers of SN, 50 um2 on VSN) against MC2 (VSNF, 1 finger), tail MCT (NB's copy,
*     1.1 uA); the load PL1:PL2 is 1:30, so the trip lies nUT ln 300 (0.15..0.23 V) below VSNF.
*     Mismatch about 3 mV at the input (estimated from AVT: PL1, MC2) against 22 mV from
*     VSN_final to the 1 nA point at ss_cold
XMC1 M1 VSN T VSS sg13_lv_nmos w=100u l=0.5u ng=10
XMC2 E VSNF T VSS sg13_lv_nmos w=10u l=0.5u ng=1
XMCT T NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XPL1 M1 M1 VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XPL2 E M1 VDD VDD sg13_lv_pmos w=15u l=1u ng=30
* PB: the boost, one device: a node between two off PMOS in series carried 0.1 pA at ss, -20 C
*     and Newton did not settle it (header, Convergence). 2u/1u, the W/L of that pair: 1.8 uA
*     into VSN held 60 mV low at ss_cold, 3.0 uA at 100 mV low (op). With E at VDD - 10 mV
*     (ff_hot) its leakage into VSN is 0.39 nA (0.4 % of SN's; VSN 5 uV above the pair's
*     0.34 nA), 0.1 pA at ss_cold
XPB VSN E VDD VDD sg13_lv_pmos w=2u l=1u ng=1
* --- CR (10 x CA, a diode) from VAX to VSP; about 0.1 uA sunk by four 2u/10u in series (NB / 10).
*     Its drain is its gate; hot its VSG (0.11 V at ff_hot) is still above 3 UT, so it stays a
*     plain diode (a shifted drain as SN's left CR's sink 0.04 V of drain at ss_cold)
XCR VSP VSP VAX VDD sg13_lv_pmos w=200u l=0.5u ng=20
XNS1 VSP NB NS1 VSS sg13_lv_nmos w=2u l=10u ng=1
XNS2 NS1 NB NS2 VSS sg13_lv_nmos w=2u l=10u ng=1
XNS3 NS2 NB NS3 VSS sg13_lv_nmos w=2u l=10u ng=1
XNS4 NS3 NB VSS VSS sg13_lv_nmos w=2u l=10u ng=1
.ends rg_selbias
