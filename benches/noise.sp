noise: input-referred noise of the whole converter at cell 1's comparator input (an estimate)
* The macro at the nominal word (10000), the photocurrent at cell 1's fold (5 uA, the transition
* of code 32, where the MSB decides); .noise from the photocurrent source to the voltage between
* cell 1's fold node A and the comparator's reference VAX, 1 Hz to 1 MHz. Devices are silent in a
* transient, so this is the converter's noise figure: an estimate, from the small-signal model at
* one operating point.
* Prints noise_in_na_rms (input-referred, in nA rms over 1 Hz..1 MHz) and noise_lsb_rms (the same in
* LSB, 1 LSB = 10 uA / 64).
* Models, corner, temperature and vdd come from signoff.
.include $ROOT/benches/rg_bench.inc
.include $ROOT/ip/rastergray.spice

VDD VDD 0 {vdd}
Ipd IIN 0 dc 5u ac 1
Xpd IIN 0 rg_pd cpd=3p
Xiref VDD IREF 0 rg_iref iref=10u
VT4 T4 0 {vdd}
VT3 T3 0 0
VT2 T2 0 0
VT1 T1 0 0
VT0 T0 0 0
Xdut VDD 0 IIN IREF T4 T3 T2 T1 T0 G5 G4 G3 G2 G1 G0 rastergray
CG5 G5 0 50f
CG4 G4 0 50f
CG3 G3 0 50f
CG2 G2 0 50f
CG1 G1 0 50f
CG0 G0 0 50f
.options method=gear reltol=1e-4
.control
op
noise v(xdut.xc1.a, xdut.vax) Ipd dec 20 1 1meg 1
setplot noise2
let in_na = inoise_total * 1e9
let in_lsb = inoise_total / (10u / 64)
echo "noise_in_na_rms = $&in_na"
echo "noise_lsb_rms = $&in_lsb"
.endc
.end
