power_table: where the supply current goes, block by block, at 1.2 V, full-scale input (10 uA)
* The level above (ip/rastergray.spice) with each block on a supply source of its own, so each
* block's current is read alone; the connections are those of the level above. Nominal word
* (10000), IREF 10 uA from the bench source. One operating point.
* Prints i_conveyor_ua, i_cells_ua (the six cells), i_term_ua, i_selbias_ua, i_refmirror_ua,
* i_trimdac_ua, i_loads_ua (the output loads' kit cells), i_total_ua and p_macro_uw (the
* macro's blocks only, at {vdd}).
* Models, corner, temperature and vdd come from signoff.
.include $ROOT/benches/rg_bench.inc

VDD VDD 0 {vdd}
VCV VDD VCV 0
VCE VDD VCE 0
VTM VDD VTM 0
VSB VDD VSB 0
VRM VDD VRM 0
VDC VDD VDC 0
VLD VDD VLD 0
Ipd IIN 0 10u
Xpd IIN 0 rg_pd cpd=3p
Xiref VDD IREF 0 rg_iref iref=10u
VT4 T4 0 {vdd}
VT3 T3 0 0
VT2 T2 0 0
VT1 T1 0 0
VT0 T0 0 0
Xconv VCV 0 IIN IIN R0 IBC rg_conveyor
Xref VRM 0 IREF IDAC R1A R1B R2A R2B R3A R3B R4A R4B R5A R5B R6A R6B IBC IBS IU rg_refmirror
Xdac VDC 0 IU T4 T3 T2 T1 T0 IDAC rg_trimdac
Xsel VSB 0 IBS VSEL VSN VSP VAX rg_selbias
Xc1 VCE 0 R0 R1 R1A R1B VSEL VSN VSP VAX G5 rg_bitcell
Xc2 VCE 0 R1 R2 R2A R2B VSEL VSN VSP VAX G4 rg_bitcell
Xc3 VCE 0 R2 R3 R3A R3B VSEL VSN VSP VAX G3 rg_bitcell
Xc4 VCE 0 R3 R4 R4A R4B VSEL VSN VSP VAX G2 rg_bitcell
Xc5 VCE 0 R4 R5 R5A R5B VSEL VSN VSP VAX G1 rg_bitcell
Xc6 VCE 0 R5 R6 R6A R6B VSEL VSN VSP VAX G0 rg_bitcell
Xterm VTM 0 R6 rg_term
XL5 G5 VLD 0 rg_gload
XL4 G4 VLD 0 rg_gload
XL3 G3 VLD 0 rg_gload
XL2 G2 VLD 0 rg_gload
XL1 G1 VLD 0 rg_gload
XL0 G0 VLD 0 rg_gload
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4
.control
op
let icv = i(vcv) * 1e6
let ice = i(vce) * 1e6
let itm = i(vtm) * 1e6
let isb = i(vsb) * 1e6
let irm = i(vrm) * 1e6
let idc = i(vdc) * 1e6
let ild = i(vld) * 1e6
let itot = icv + ice + itm + isb + irm + idc
let pw = itot * v(vdd)
echo "i_conveyor_ua = $&icv"
echo "i_cells_ua = $&ice"
echo "i_term_ua = $&itm"
echo "i_selbias_ua = $&isb"
echo "i_refmirror_ua = $&irm"
echo "i_trimdac_ua = $&idc"
echo "i_loads_ua = $&ild"
echo "i_total_ua = $&itot"
echo "p_macro_uw = $&pw"
.endc
.end
