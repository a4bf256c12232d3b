* rg_term: the terminator of rastergray (hand-written, sg13_lv only)
*
* Ports: VDD VSS IIN. A copy of a bit cell's input diode M1 (the same devices as in rg_bitcell:
* two 10u/5.4u units), so that cell 6's output MO sees the load voltage that cells 1..5 see. It
* carries r6 + Is and nothing else.
.subckt rg_term VDD VSS IIN
XM1a IIN IIN VSS VSS sg13_lv_nmos w=10u l=5.4u ng=1
XM1b IIN IIN VSS VSS sg13_lv_nmos w=10u l=5.4u ng=1
.ends rg_term
