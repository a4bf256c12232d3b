* Schmitt trigger of the kit's sg13_lv devices: a known flip for the tests of the transient staircase
* (rastergray.sweep). Written for the tests; the corner header and the kit's OSDI models come from
* the test. An inverting six-transistor trigger: the feedback devices MP3 and MN3 move the input's
* switching point up on a rising input and down on a falling one, so the static transfer has two
* branches over a window of about a third of the supply, and a DC sweep from one branch must jump
* to the other where its branch ends.
.param vdd=1.2
Vdd VDD 0 dc {vdd}
Vin IN 0 dc 0 pwl(0 0 1 0)
XMP1 P1 IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMP2 OUT IN P1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMP3 0 OUT P1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN1 N1 IN 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMN2 OUT IN N1 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMN3 VDD OUT N1 0 sg13_lv_nmos w=1u l=0.13u ng=1
* the output's load: an inverter as the next stage would be
XMP4 Y OUT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN4 Y OUT 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
Cy Y 0 5f
.end
