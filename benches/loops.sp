loops: loop gains of rg_refmirror's regulation loops by Tian's method, a bit cell as the load
* The mirror is instantiated as rg_refmirror_brk (the same devices as rg_refmirror, with three
* loops brought out on probe ports; rg_refmirror joins each pair). Loops broken here:
*   s1a  sink 1A: MB's drain X (loop output) against its amplifier's input SNS (PA's gate).
*        The twelve sinks are one circuit repeated on one shared NG, so sink 1A stands for all
*        twelve; its load is cell 1's RA (a real rg_bitcell), the others' loads as noted below.
*   d1   the loop that holds D1: MB1's drain X1 (the pin IDAC) against A0's input (SNSD).
*   d0   D0's level-shifted diode: RS's lower end RSB (loop output) against the bottoms' gate GN.
*   c2   cell 1's regulated drain of M2: N2 (loop output) against amplifier 2's sense gate SNS2.
*   c3   the same for M3 (N3, SNS3). Run at R1A's own level and at cell inputs r = 0, Iref / 2
*        and Iref (pm_c2_r0_deg ... pm_c3_rfull_deg).
* Each loop runs at R1A = 0.15 V (RA's lowest) and at R1A = vra_hi = 0.8 V (the highest RA voltage
* the sink is specified for, as in benches/blocks/refdac_dc.sp): a DC source VSH between the
* cell's RA and R1A shifts R1A's voltage and is an AC short, so the sink keeps the cell's
* impedance as its load. Probe per loop: Vprb in series (SNS side +), Iprb into the loop's
* output node; run 1 drives Vprb, run 2 drives Iprb; Tv = -V(out)/V(sns), Ti = (1 - Is)/Is,
* T = (Tv Ti - 1)/(Tv + Ti + 2) (Tian et al., "Striving for small-signal stability", as in
* benches/stability.sp). The margin is 180 deg plus the phase of T where |T| first falls
* through 1.
* Prints phase_margin_deg (the worst loop) and that loop's loop_ugf_hz; each loop's margin and
* unity-gain frequency as pm_<loop>_<lo|hi>_deg and ugf_<loop>_<lo|hi>_hz; ra_cell_v (cell
* 1's RA before the shift), r1a_lo_v and r1a_hi_v (R1A's targets). A measure that fails leaves its vector undefined and the run fails.
* Models, corner, temperature and vdd come from signoff.

.param vsh=0 iin=6.5u

.include $ROOT/benches/rg_bench.inc
* rg_refmirror_brk lives in the mirror's own file; signoff lists cells by the names a deck
* instantiates, so the file is included here
.include $ROOT/ip/rg_refmirror.spice
* cell 1 is rg_bitcell_brk (generated from the cell's schematic by rastergray/brk.py, its two
* regulated-drain loops brought out), so the cell's loops run on the schematic cell
.include $ROOT/ip/rg_bitcell_brk.spice

VDD VDD 0 {vdd}
XIR VDD IREF 0 rg_iref
* trim word 16 (nominal): T4 high
VT4 T4 0 {vdd}
VT3 T3 0 0
VT2 T2 0 0
VT1 T1 0 0
VT0 T0 0 0
XDAC VDD 0 IU T4 T3 T2 T1 T0 IDAC rg_trimdac

XREF VDD 0 IREF IDAC R1A R1B R2A R2B R3A R3B R4A R4B R5A R5B R6A R6B IBC IBS IU
+ X1A SNS1A SNSD RSB GN rg_refmirror_brk

* cell 1 and its selector bias: the loads of R1A (through VSH) and R1B. The cell's input takes
* 5 uA + Is, its output drives a terminator. Keep these lines few: the cell may gain ports.
XC1 VDD 0 IIN IOUT RAC R1B VSEL VSN VSP VAX G N2 SNS2 N3 SNS3 rg_bitcell_brk
XSEL VDD 0 IBS VSEL VSN VSP VAX rg_selbias
XT VDD 0 IOUT rg_term
IIN 0 IIN {iin}
CG G 0 50f
VSH RAC R1A dc {vsh}

* the other ten sinks into a bench node at 0.4 V (their own loops are sink 1A's)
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

* probes: Vprb_L from the loop's output node to its sense node, Iprb_L into the output node
Vprb_s1a SNS1A X1A dc 0 ac 0
Iprb_s1a 0 X1A dc 0 ac 0
Vprb_d1 SNSD IDAC dc 0 ac 0
Iprb_d1 0 IDAC dc 0 ac 0
Vprb_d0 GN RSB dc 0 ac 0
Iprb_d0 0 RSB dc 0 ac 0
Vprb_c2 SNS2 N2 dc 0 ac 0
Iprb_c2 0 N2 dc 0 ac 0
Vprb_c3 SNS3 N3 dc 0 ac 0
Iprb_c3 0 N3 dc 0 ac 0

.options method=gear
.control
set noaskquit
* the highest RA voltage checked (refdac_dc qualifies the sinks to 0.8 V)
let vra_hi = 0.8
op
let ra0 = v(rac)
set ra_cell = "$&ra0"
set worst = 1000
set worst_ugf = 0
* case 1: R1A at 0.15 V (lo); case 2: R1A at vra_hi (hi)
foreach case 1 2
  if $case = 1
    let vt = 0.15
    set cn = lo
  else
    let vt = vra_hi
    set cn = hi
  end
  echo "r1a_{$cn}_v = $&vt"
  let shv = $ra_cell - vt
  alterparam vsh = $&shv
  reset
* loop 1: sink 1A; loop 2: D1 (A0); loop 3: D0's diode
  foreach lp 1 2 3
    if $lp = 1
      set ln = s1a
      set outn = x1a
      set snsn = sns1a
    end
    if $lp = 2
      set ln = d1
      set outn = idac
      set snsn = snsd
    end
    if $lp = 3
      set ln = d0
      set outn = rsb
      set snsn = gn
    end
    alter vprb_$ln acmag=1
    alter iprb_$ln acmag=0
    ac dec 40 10 10g
    set p1 = $curplot
    let va1 = v($outn)
    let vb1 = v($snsn)
    alter vprb_$ln acmag=0
    alter iprb_$ln acmag=1
    ac dec 40 10 10g
    let is2 = -i(vprb_$ln)
    let tv = -{$p1}.va1/{$p1}.vb1
    let ti = (1 - is2)/is2
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tph = cph(t)*180/pi
    meas ac ugf_x when vdb(t)=0 fall=1
    meas ac ph_x find tph at=ugf_x
    let pm_x = 180 + ph_x
    echo "pm_{$ln}_{$cn}_deg = $&pm_x"
    echo "ugf_{$ln}_{$cn}_hz = $&ugf_x"
    let wcur = $worst
    if pm_x < wcur
      set worst = "$&pm_x"
      set worst_ugf = "$&ugf_x"
    end
    alter iprb_$ln acmag=0
  end
end
* cell 1's regulated drains (M2 held to IIN by amplifier 2, M3 by amplifier 3), R1A at the cell's
* own level (no shift), the cell's input at r = 0, Iref / 2 and Iref (Is = 1.5 uA added)
alterparam vsh = 0
foreach k 1 2 3
  if $k = 1
    alterparam iin = 1.5u
    set cn = r0
  end
  if $k = 2
    alterparam iin = 6.5u
    set cn = rhalf
  end
  if $k = 3
    alterparam iin = 11.5u
    set cn = rfull
  end
  reset
  foreach lp 2 3
    set ln = c$lp
    set outn = n$lp
    set snsn = sns$lp
    alter vprb_$ln acmag=1
    alter iprb_$ln acmag=0
    ac dec 40 10 10g
    set p1 = $curplot
    let va1 = v($outn)
    let vb1 = v($snsn)
    alter vprb_$ln acmag=0
    alter iprb_$ln acmag=1
    ac dec 40 10 10g
    let is2 = -i(vprb_$ln)
    let tv = -{$p1}.va1/{$p1}.vb1
    let ti = (1 - is2)/is2
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tph = cph(t)*180/pi
    meas ac ugf_x when vdb(t)=0 fall=1
    meas ac ph_x find tph at=ugf_x
    let pm_x = 180 + ph_x
    echo "pm_{$ln}_{$cn}_deg = $&pm_x"
    echo "ugf_{$ln}_{$cn}_hz = $&ugf_x"
    let wcur = $worst
    if pm_x < wcur
      set worst = "$&pm_x"
      set worst_ugf = "$&ugf_x"
    end
    alter iprb_$ln acmag=0
  end
end
let phase_margin_deg = $worst
let loop_ugf_hz = $worst_ugf
echo "phase_margin_deg = $&phase_margin_deg"
echo "loop_ugf_hz = $&loop_ugf_hz"
echo "ra_cell_v = $ra_cell"
.endc
.end
