* rg_selbias: the bias voltages of rastergray's bit cells (hand-written, sg13_lv only)
*
* Ports: VDD VSS IBS VSEL VSN VSP VAX
*   IBS   the reference mirror sinks 1 uA out of IBS (a PMOS diode).
*   VSEL  cascode gate of the cells' reference inputs and floor sinks (gates only).
*   VSN   gate of the cells' selector SA;  VSP  gate of the cells' catch CA (gates only).
*   VAX   the fold node's crossing level, the comparators' reference (gates only).
*
* Function. A replica of the fold pair at 10x the width and 10x the current (I0m = 100 nA):
*   XR, one finger of the cells' X at 20x X's floor density, sets VAX near X minus 1.3 decades
*   of subthreshold slope; SN (10 x SA, a diode) stacked on VAX gives VSN = VAX + VGS_SA(I0),
*   CR (10 x CA, a diode) hung from VAX gives VSP = VAX - VSG_CA(I0). In a cell, SA and CA
*   then each carry I0 = 10 nA when node A sits at VAX: the catch stops as the selector
*   starts, at every corner, and A never floats. The VSEL leg (PC into Q2 over Q1) is the
*   first cut's, kept for the cascodes of the reference inputs and the floors.
* Current: 8.4 uA (IBS 1, VSEL leg 2, NB 1, XR 2.5, replica legs 0.1 (PR) and 0.13 (NS); the
*   start-up comparator 1.4: tail 1.1, PFD and SNF 0.13 each).
*
* Stacks at ss, 1.08 V, -20 C: VDD - XR (diode) - VAX - SN (diode) ... VSN;
*   VAX - CR (diode) - VSP - NS1..4 (100 nA) - VSS;  VDD - PC - VSEL - Q2 - S1 - Q1 - VSS;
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
* --- I0m = 100 nA (four 2u/10u in series: PD's density / 10) into SN (10 x SA, a diode)
XPR1 SD IBS PR1 VDD sg13_lv_pmos w=2u l=10u ng=1
XPR2 PR1 IBS PR2 VDD sg13_lv_pmos w=2u l=10u ng=1
XPR3 PR2 IBS PR3 VDD sg13_lv_pmos w=2u l=10u ng=1
XPR4 PR3 IBS VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XSN SD VSN VAX VSS sg13_lv_nmos w=1000u l=0.5u ng=100
XRSN SD VSN VSS rhigh w=0.5e-6 l=1000e-6
XSH1 VSN NB SH1 VSS sg13_lv_nmos w=2u l=10u ng=1
XSH2 SH1 NB SH2 VSS sg13_lv_nmos w=2u l=10u ng=1
XSH3 SH2 NB SH3 VSS sg13_lv_nmos w=2u l=10u ng=1
XSH4 SH3 NB SH4 VSS sg13_lv_nmos w=2u l=10u ng=1
XSH5 SH4 NB SH5 VSS sg13_lv_nmos w=2u l=10u ng=1
XSH6 SH5 NB SH6 VSS sg13_lv_nmos w=2u l=10u ng=1
XSH7 SH6 NB SH7 VSS sg13_lv_nmos w=2u l=10u ng=1
XSH8 SH7 NB VSS VSS sg13_lv_nmos w=2u l=10u ng=1
* --- Start-up of VSN (doc/refmirror.md, Start-up). SN's 100 nA alone charges VSN's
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
* --- CR (10 x CA, a diode) from VAX to VSP; 100 nA sunk by four 2u/10u in series (NB / 10)
XCR CD VSP VAX VDD sg13_lv_pmos w=200u l=0.5u ng=20
XRCR VSP CD VSS rhigh w=0.5e-6 l=1000e-6
XPH1 VSP IBS PH1 VDD sg13_lv_pmos w=2u l=10u ng=1
XPH2 PH1 IBS PH2 VDD sg13_lv_pmos w=2u l=10u ng=1
XPH3 PH2 IBS PH3 VDD sg13_lv_pmos w=2u l=10u ng=1
XPH4 PH3 IBS PH4 VDD sg13_lv_pmos w=2u l=10u ng=1
XPH5 PH4 IBS PH5 VDD sg13_lv_pmos w=2u l=10u ng=1
XPH6 PH5 IBS PH6 VDD sg13_lv_pmos w=2u l=10u ng=1
XPH7 PH6 IBS PH7 VDD sg13_lv_pmos w=2u l=10u ng=1
XPH8 PH7 IBS VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XNS1 CD NB NS1 VSS sg13_lv_nmos w=2u l=10u ng=1
XNS2 NS1 NB NS2 VSS sg13_lv_nmos w=2u l=10u ng=1
XNS3 NS2 NB NS3 VSS sg13_lv_nmos w=2u l=10u ng=1
XNS4 NS3 NB VSS VSS sg13_lv_nmos w=2u l=10u ng=1
.ends rg_selbias
