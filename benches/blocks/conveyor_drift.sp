* conveyor_drift: rg_conveyor's gain and offset over supply and temperature at one process
* The corner header gives the process (run it at tt, ss_cold and ff_hot for the three); the deck
* then sets the supply and the temperature itself: 1.2 V 27 C (the trim's point), 1.08 and
* 1.32 V at 27 C, -20 and 85 C at 1.2 V, and the four corners of 1.08..1.32 V x -20..85 C.
* Load and sources as in conveyor_dc.sp. For each point vNAME_tNAME it prints gain_err_pct_...
* and offset_na_... (endpoint line through 1 and 10 uA, less the 1 uA standing current), and
* gain_drift_pct, the span of the gain error over the nine points.
Vdd VDD 0 {vdd}
Ibc IBC 0 dc 2u
Iph IIN 0 dc 0
Cpd IIN 0 3p
Rpd IIN 0 1G
Xc VDD 0 IIN IIN OUT IBC rg_conveyor
Vm OUT OUTL dc 0
Vsel VSEL 0 0.7
Xt VDD 0 OUTL rg_term
.control
set vl = ( 1.2 1.08 1.32 1.2 1.2 1.08 1.08 1.32 1.32 )
set tl = ( 27 27 27 -20 85 -20 85 -20 85 )
set nl = ( v1p20_t27 v1p08_t27 v1p32_t27 v1p20_tm20 v1p20_t85 v1p08_tm20 v1p08_t85 v1p32_tm20 v1p32_t85 )
let gmax = -100
let gmin = 100
let k = 1
while k <= 9
  set v = $vl[$&k]
  set t = $tl[$&k]
  set n = $nl[$&k]
  alter Vdd dc = $v
  option temp = $t
  dc Iph 0 10u 0.1u
  let iout = i(Vm)
  meas dc i1 find iout at=1u
  meas dc i10 find iout at=10u
  let g = ((i10 - i1)/9u - 1)*100
  let o = (i1 - (i10 - i1)/9 - 1u)*1e9
  echo "gain_err_pct_$n = $&g"
  echo "offset_na_$n = $&o"
  if g > gmax
    let gmax = g
  end
  if g < gmin
    let gmin = g
  end
  let k = k + 1
end
let gain_drift_pct = gmax - gmin
echo "gain_drift_pct = $&gain_drift_pct"
.endc
.end
