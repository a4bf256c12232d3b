bitcell_hysteresis: development deck of rg_bitcell, the comparator's flip both ways in fine steps
* The circuit of the cell bench (benches/cell.sp): one rg_bitcell with rg_selbias, ideal 10 uA
* reference sinks, IBS 1 uA, the output into rg_term through a 0 V meter; r + Is (Is = 1.5 uA)
* into IIN. The input runs 6.2 -> 6.8 uA (r = 4.7 .. 5.3 uA, across the fold at r = 5 uA) and
* back in 0.2 nA steps, each point from the last, so that the comparator's flip and any hysteresis
* read to 0.2 nA (the cell bench's own steps are 10 nA).
*   python3 -m rastergray.blockrun benches/blocks/bitcell_hysteresis.sp --corner ss_cold \
*     --cells rg_bitcell,rg_selbias,rg_term --out build/<own folder>
* Prints: flip_up_na (r where G rises on the way up, less Iref/2, nA) and hysteresis_na (that
* rise less G's fall on the way down, nA, at the cell's input; the budget is 16 nA, 0.1 LSB at
* cell 1).
.include $ROOT/ip/rg_selbias.spice
.include $ROOT/ip/rg_term.spice
VDD VDD 0 {vdd}
IBS IBS 0 1u
XS VDD 0 IBS VSEL VSN VSP VAX rg_selbias
IRA RA 0 10u
IRB RB 0 10u
IIN 0 IIN 6.2u
XC VDD 0 IIN OUT RA RB VSEL VSN VSP VAX G rg_bitcell
VM OUT T 0
XT VDD 0 T rg_term
.options method=gear reltol=1e-4
.control
dc IIN 6.2u 6.8u 0.2n
let half = vdd/2
meas dc gup when v(g)=half rise=1
set gup_a = $&gup
dc IIN 6.8u 6.2u -0.2n
let half = vdd/2
meas dc gdn when v(g)=half fall=1
let flip_up_na = 1e9*($gup_a - 6.5u)
let hysteresis_na = 1e9*($gup_a - gdn)
echo "flip_up_na = $&flip_up_na"
echo "hysteresis_na = $&hysteresis_na"
.endc
.end
