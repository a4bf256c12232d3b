* rastergray: the bench-side include, shared by every bench of the macro.
* The photocurrent source itself is a line of each bench (its DC value is swept, or its PWL has
* 10 ns edges); this file holds what surrounds it, the reference source and the output loads.
* A deck that uses rg_gload also includes the kit's standard-cell netlist (sg13g2_inv_1).

* Photodiode junction between cathode K and anode A: 3 pF and a 1 GOhm shunt.
.subckt rg_pd K A cpd=3p
Cpd K A {cpd}
Rpd K A 1G
.ends rg_pd

* Reference: 10 uA sourced from VDD into the pin IREF, with 100 MOhm and 1 pF to ground.
.subckt rg_iref VDD IREF VSS iref=10u
Iref VDD IREF dc {iref} pwl(0 {iref} 1 {iref})
Rref IREF VSS 100Meg
Cref IREF VSS 1p
.ends rg_iref

* Load on each Gray output: a kit cell input plus 50 fF of wire.
.subckt rg_gload G VDD VSS
Xinv Y G VDD VSS sg13g2_inv_1
Cw G VSS 50f
.ends rg_gload
