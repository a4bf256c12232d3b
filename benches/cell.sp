cell: one rg_bitcell with rg_selbias, ideal references, loaded by rg_term; two-way DC sweep
* The cell's input takes r + Is (Is = 1.5 uA, the floor an upstream stage adds; a DC source, so
* its edges do not enter); RA and RB are sunk by ideal 10 uA sources (internal scale k = 1),
* IBS by an ideal 1 uA. The output drives rg_term through a 0 V meter, so r_out + Is = i(VM).
* r runs 0 -> 11 uA and back, each point from the last, in 10 nA steps.
* Prints (all in % of Iref):
*   residue_err_pct  largest |r_out - min(2r, 2 Iref - 2r)| over r = 0..Iref, up sweep
*   fold_err_pct     r_out - Iref at r = Iref/2 (signed)
*   flip_err_pct     where G rises on the up sweep, less Iref/2 (signed)
*   hysteresis_pct   G's rise (up sweep) less its fall (down sweep)
* Models, corner, temperature and vdd come from signoff.
* The bias and the load are bench parts, included from their schematics (the converter's
* configuration lists them as cells too).
.include $ROOT/ip/rg_selbias.spice
.include $ROOT/ip/rg_term.spice
.param iref=10u is=1.5u
VDD VDD 0 {vdd}
IBS IBS 0 1u
XS VDD 0 IBS VSEL VSN VSP VAX rg_selbias
IRA RA 0 {iref}
IRB RB 0 {iref}
IIN 0 IN0 {is}
VMI IN0 IIN 0
XC VDD 0 IIN OUT RA RB VSEL VSN VSP VAX G rg_bitcell
VM OUT T 0
XT VDD 0 T rg_term
.options method=gear reltol=1e-4
.control
let iref = 10u
let is = 1.5u
dc IIN 1.5u 12.5u 0.01u
let r = i(VMI) - is
let rout = i(VM) - is
let ideal = (2*r lt iref)*2*r + (2*r ge iref)*(2*iref - 2*r)
let err = rout - ideal
let inrange = (r ge 0) * (r le iref)
let aerr = abs(err)*inrange
let residue_err_pct = 100*vecmax(aerr)/iref
meas dc efold find err at=6.5u
let fold_err_pct = 100*efold/iref
let half = vdd/2
meas dc gup when v(g)=half rise=1
let flip_err_pct = 100*(gup - is - iref/2)/iref
set res_pct = $&residue_err_pct
set fold_pct = $&fold_err_pct
set flip_pct = $&flip_err_pct
set gup_a = $&gup
dc IIN 12.5u 1.5u -0.01u
let half = vdd/2
meas dc gdn when v(g)=half fall=1
let hysteresis_pct = 100*($gup_a - gdn)/10u
echo "residue_err_pct = $res_pct"
echo "fold_err_pct = $fold_pct"
echo "flip_err_pct = $flip_pct"
echo "hysteresis_pct = $&hysteresis_pct"
.endc
.end
