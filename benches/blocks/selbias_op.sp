* selbias_op: block bench of rg_selbias alone, one operating point from zero
* IBS is an ideal 1 uA sink (the reference mirror's in the macro). Prints the four bias voltages,
* the comparator's output E (near VDD once VSN is up) and the block's supply current. ngspice's
* notes in run.log show what the operating point needed: dynamic gmin stepping alone is the
* healthy case; true gmin or source stepping at any corner (the boost's old two-PMOS stack did
* so at ss_highv_cold and at tt, 1.32 V, -20 C) is a circuit fault.
* Run: python3 -m rastergray.blockrun benches/blocks/selbias_op.sp --cells rg_selbias --corner ss_highv_cold
Vdd VDD 0 {vdd}
Ibs IBS 0 dc 1u
Xs VDD 0 IBS VSEL VSN VSP VAX rg_selbias
.control
op
let vsn_v = v(vsn)
let vsp_v = v(vsp)
let vax_v = v(vax)
let vsel_v = v(vsel)
let e_v = v(xs.e)
let idd_ua = -i(vdd) * 1e6
echo "vsn_v = $&vsn_v"
echo "vsp_v = $&vsp_v"
echo "vax_v = $&vax_v"
echo "vsel_v = $&vsel_v"
echo "e_v = $&e_v"
echo "idd_ua = $&idd_ua"
.endc
.end
