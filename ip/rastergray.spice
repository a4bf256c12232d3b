* rastergray: 6-bit current-input Gray-code algorithmic ADC, the level above the blocks
* (hand-written, sg13_lv only). Instances, the terminator and estimated wire loads only.
*
* Pins: VDD VSS; IIN photodiode cathode (the photodiode sinks 0..10 uA, over-range to 11 uA);
* IREF 10 uA sourced into the reference mirror's NMOS diode; TRIM4..TRIM0 static CMOS trim word
* (10000 nominal); G5..G0 static CMOS Gray word, G5 the MSB from cell 1.
*
* Signal path: IIN -> rg_conveyor (regulated cascode; IIN and SNS joined here) -> OUT = r0 into
* cell 1 -> r1 -> ... -> cell 6 -> r6 into rg_term (a dummy cell input, so that cell 6 sees the same
* load as the others). Each cell k sinks its reference from RkA and RkB into the reference mirror.
*
* The drawn bit cell (344 x 80 um) brings its own wiring with its extraction (signoff's layout
* key for rg_bitcell); the loads below are the wires between blocks, none of them inside a cell.
* Wire loads are estimates for a 6-cell column of about 100 um x 600 um (ideal C for wiring only,
* about 0.2 fF/um on Metal2 to Metal4): residue nets between cells 20 fF (about 100 um each);
* reference nets RkA, RkB 60 fF (up to 300 um from the mirror); VSEL 120 fF (a 600 um spine);
* bias nets IBC, IBS, IU, IDAC 40 fF; the input net from the pin to the conveyor 50 fF.
*
.subckt rastergray VDD VSS IIN IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 G5 G4 G3 G2 G1 G0
* --- input conveyor: IIN and SNS are joined here (the stability bench breaks the loop at this point)
Xconv VDD VSS IIN IIN R0 IBC rg_conveyor
* --- reference mirror and trim DAC
Xref VDD VSS IREF IDAC R1A R1B R2A R2B R3A R3B R4A R4B R5A R5B R6A R6B IBC IBS IU rg_refmirror
Xdac VDD VSS IU TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IDAC rg_trimdac
* --- the selectors' shared gate, one for all six cells
Xsel VDD VSS IBS VSEL VSN VSP VAX rg_selbias
* --- six identical folding cells; cell k gives Gray bit 6-k
Xc1 VDD VSS R0 R1 R1A R1B VSEL VSN VSP VAX G5 rg_bitcell
Xc2 VDD VSS R1 R2 R2A R2B VSEL VSN VSP VAX G4 rg_bitcell
Xc3 VDD VSS R2 R3 R3A R3B VSEL VSN VSP VAX G3 rg_bitcell
Xc4 VDD VSS R3 R4 R4A R4B VSEL VSN VSP VAX G2 rg_bitcell
Xc5 VDD VSS R4 R5 R5A R5B VSEL VSN VSP VAX G1 rg_bitcell
Xc6 VDD VSS R5 R6 R6A R6B VSEL VSN VSP VAX G0 rg_bitcell
* --- terminator: the same input as a cell, so cell 6's output sees what cells 1..5 see
Xterm VDD VSS R6 rg_term
* --- estimated wire loads (ideal C, wiring only)
Cw_iin IIN VSS 50f
Cw_r0 R0 VSS 20f
Cw_r1 R1 VSS 20f
Cw_r2 R2 VSS 20f
Cw_r3 R3 VSS 20f
Cw_r4 R4 VSS 20f
Cw_r5 R5 VSS 20f
Cw_r6 R6 VSS 20f
Cw_r1a R1A VSS 60f
Cw_r1b R1B VSS 60f
Cw_r2a R2A VSS 60f
Cw_r2b R2B VSS 60f
Cw_r3a R3A VSS 60f
Cw_r3b R3B VSS 60f
Cw_r4a R4A VSS 60f
Cw_r4b R4B VSS 60f
Cw_r5a R5A VSS 60f
Cw_r5b R5B VSS 60f
Cw_r6a R6A VSS 60f
Cw_r6b R6B VSS 60f
Cw_vsel VSEL VSS 120f
Cw_vsn VSN VSS 120f
Cw_vsp VSP VSS 120f
Cw_vax VAX VSS 120f
Cw_ibc IBC VSS 40f
Cw_ibs IBS VSS 40f
Cw_iu IU VSS 40f
Cw_idac IDAC VSS 40f
.ends rastergray
