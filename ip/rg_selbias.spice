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
* Current: 7 uA (IBS 1, VSEL leg 2, NB 1, XR 2.5, replica 0.2).
*
* Stacks at ss, 1.08 V, -20 C: VDD - XR (diode) - VAX - SN (diode) ... VSN;
*   VAX - CR (diode) - VSP - NS1..4 (100 nA) - VSS;  VDD - PC - VSEL - Q2 - S1 - Q1 - VSS.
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
XPR1 VSN IBS PR1 VDD sg13_lv_pmos w=2u l=10u ng=1
XPR2 PR1 IBS PR2 VDD sg13_lv_pmos w=2u l=10u ng=1
XPR3 PR2 IBS PR3 VDD sg13_lv_pmos w=2u l=10u ng=1
XPR4 PR3 IBS VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XSN VSN VSN VAX VSS sg13_lv_nmos w=1000u l=0.5u ng=100
* --- CR (10 x CA, a diode) from VAX to VSP; 100 nA sunk by four 2u/10u in series (NB / 10)
XCR VSP VSP VAX VDD sg13_lv_pmos w=200u l=0.5u ng=20
XNS1 VSP NB NS1 VSS sg13_lv_nmos w=2u l=10u ng=1
XNS2 NS1 NB NS2 VSS sg13_lv_nmos w=2u l=10u ng=1
XNS3 NS2 NB NS3 VSS sg13_lv_nmos w=2u l=10u ng=1
XNS4 NS3 NB VSS VSS sg13_lv_nmos w=2u l=10u ng=1
.ends rg_selbias
