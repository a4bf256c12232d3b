* rg_term: the terminator of rastergray (hand-written, sg13_lv only)
*
* Ports: VDD VSS IIN. A copy of a bit cell's input (the diode M1 under its diode-connected
* cascode M1c, the same devices as in rg_bitcell: two 6u/3u units, 64u/2u), so that cell 6's
* output MO sees the load voltage that cells 1..5 see. It carries r6 + Is and nothing else.
.subckt rg_term VDD VSS IIN
XM1a N1 N1 VSS VSS sg13_lv_nmos w=6u l=3u ng=1
XM1b N1 N1 VSS VSS sg13_lv_nmos w=6u l=3u ng=1
XM1c IIN IIN N1 VSS sg13_lv_nmos w=64u l=2u ng=8
.ends rg_term
