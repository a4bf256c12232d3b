trim: cell 1's reference current at RA with a real bit cell as load, words 0, 16 and 31
* Prints i_ra_w0_ua, i_ra_w16_ua and i_ra_w31_ua; the post script (rastergray.span) turns them
* into span_low_pct = 100 (I(w=0) - 10u)/10u, span_high_pct = 100 (I(w=31) - 10u)/10u and
* span_pct = min(-span_low_pct, span_high_pct), each against the ideal 10 uA.
* The cell's biases come from rg_selbias on the reference mirror's IBS, as in the macro; the
* cell's input takes 5 uA + Is and its output drives a terminator.
* Models, corner, temperature and vdd come from signoff.

.param b4=1 b3=0 b2=0 b1=0 b0=0

VDD VDD 0 {vdd}
* IREF: 10 uA sourced into the pin, with the source's 100 MOhm and 1 pF
IIR 0 IREF 10u
RIR IREF 0 100MEG
CIR IREF 0 1p

* trim word, static CMOS levels
VT4 T4 0 {b4*vdd}
VT3 T3 0 {b3*vdd}
VT2 T2 0 {b2*vdd}
VT1 T1 0 {b1*vdd}
VT0 T0 0 {b0*vdd}

XREF VDD 0 IREF IDAC R1A R1B R2A R2B R3A R3B R4A R4B R5A R5B R6A R6B IBC IBS IU rg_refmirror
XDAC VDD 0 IU T4 T3 T2 T1 T0 IDAC rg_trimdac

* cell 1 as the load of R1A and R1B; the measured current flows in VMA
XC1 VDD 0 IIN IOUT RA RB VSEL VSN VSP VAX G rg_bitcell
IIN 0 IIN 6.5u
XSEL VDD 0 IBS VSEL VSN VSP VAX rg_selbias
XT VDD 0 IOUT rg_term
CG G 0 50f
VMA RA R1A 0
VMB RB R1B 0

* the other ten sinks into a bench node at 0.4 V
VHOLD HOLD 0 0.4
VH2A HOLD R2A 0
VH2B HOLD R2B 0
VH3A HOLD R3A 0
VH3B HOLD R3B 0
VH4A HOLD R4A 0
VH4B HOLD R4B 0
VH5A HOLD R5A 0
VH5B HOLD R5B 0
VH6A HOLD R6A 0
VH6B HOLD R6B 0

* the conveyor's bias output into its load's diode voltage (a PMOS diode near VDD - 0.5 V)
VBC IBCS 0 {vdd-0.5}
VBCM IBCS IBC 0

.options method=gear
.control
set noaskquit
alterparam b4=0
reset
op
let itmp = i(vma)
set iw0 = "$&itmp"
alterparam b4=1
reset
op
let itmp = i(vma)
set iw16 = "$&itmp"
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
op
let itmp = i(vma)
set iw31 = "$&itmp"
let i_ra_w0_ua = $iw0 * 1e6
let i_ra_w16_ua = $iw16 * 1e6
let i_ra_w31_ua = $iw31 * 1e6
print i_ra_w0_ua
print i_ra_w16_ua
print i_ra_w31_ua
.endc
.end
