bitcell_stack: development deck of rg_bitcell, the stack margins of its amplifiers and comparator
* The circuit of the cell bench (benches/cell.sp): one rg_bitcell with rg_selbias, ideal 10 uA
* reference sinks, IBS 1 uA, the output into rg_term through a 0 V meter; r + Is (Is = 1.5 uA)
* into IIN. Two operating points, r = 0 and r = 10 uA, each cold; at each, VDS - VDSsat (mV) of
* the regulating amplifiers (PT, PA, PB, NA, NB of both), the comparator (CT, CP1, CP2, CL1, CL2,
* MS2) and the cascodes M2c, M3c, with the PMOS currents (nA);
* lines 'margin_mv DEVICE mV [ids_na nA]', for the cell header's stack table.
*   python3 -m rastergray.blockrun benches/blocks/bitcell_stack.sp --corner ss_cold \
*     --cells rg_bitcell,rg_selbias,rg_term --out build/<own folder>
.include $ROOT/ip/rg_selbias.spice
.include $ROOT/ip/rg_term.spice
VDD VDD 0 {vdd}
IBS IBS 0 1u
XS VDD 0 IBS VSEL VSN VSP VAX rg_selbias
IRA RA 0 10u
IRB RB 0 10u
IIN 0 IIN 1.5u
XC VDD 0 IIN OUT RA RB VSEL VSN VSP VAX G rg_bitcell
VM OUT T 0
XT VDD 0 T rg_term
.options method=gear reltol=1e-4
.control
foreach iin 1.5u 11.5u
alter IIN dc=$iin
op
echo "r + Is = $iin"
foreach d xna2 xnb2 xna3 xnb3 xct xcp1 xcp2 xm2c xm3c
let mm = 1000*(@n.xc.{$d}.nsg13_lv_nmos[vds] - @n.xc.{$d}.nsg13_lv_nmos[vdss])
echo "margin_mv $d $&mm"
end
foreach d xpt2 xpa2 xpb2 xpt3 xpa3 xpb3 xcl1 xcl2 xms2
let mm = 1000*(abs(@n.xc.{$d}.nsg13_lv_pmos[vds]) - abs(@n.xc.{$d}.nsg13_lv_pmos[vdss]))
let ii = 1e9*abs(@n.xc.{$d}.nsg13_lv_pmos[ids])
echo "margin_mv $d $&mm  ids_na $&ii"
end
end
.endc
.end
