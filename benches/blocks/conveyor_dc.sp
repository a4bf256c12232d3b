* conveyor_dc: block bench of rg_conveyor (DC transfer, headroom, current, step settling)
* The photodiode is a current source from IIN to ground with 3 pF and 1 GOhm (10 ns edges in
* the transient); IBC is an ideal 2 uA sink; OUT drives cell 1's input as the macro has it, an
* rg_term (the bit cell's input: the plain diode M1). VSEL is still an ideal 0.70 V source, now
* unused by the load (OUT = VGS(M1), 0.25..0.35 V at 1..11 uA slow-cold). IIN and SNS are joined
* here, as at the level above.
* Prints: headroom_min_mv (VDS - VDSsat, worst non-diode device, at iph = 0 and at 11 uA; each
* device's margin on a 'margin IPH DEVICE VALUE' line), diode_min_mv (the same for the diodes
* PI, NB1, F and X, whose drain is their gate), idd_ua (10 uA), iin_move_mv (0..10 uA),
* gain_err_pct and offset_na (endpoint line through 1 and 10 uA, less the 1 uA standing current
* Is), inl_na (largest distance from that line over 0..10 uA), settle_up_ns (0 -> 5 uA) and
* settle_down_ns (10 -> 5 uA), each the time after the step's edge after which OUT stays within
* 75 nA (0.5 LSB) of its final value.
* Mismatch: the same deck with --seed N (python3 -m rastergray.blockrun ... --seed N).
Vdd VDD 0 {vdd}
Ibc IBC 0 dc 2u
Iph IIN 0 dc 0 pwl(0 0 100n 0 110n 5u 1100n 5u 1110n 10u 2100n 10u 2110n 5u 3100n 5u)
Cpd IIN 0 3p
Rpd IIN 0 1G
Xc VDD 0 IIN IIN OUT IBC rg_conveyor
Vm OUT OUTL dc 0
Vsel VSEL 0 0.7
Xt VDD 0 OUTL rg_term
.control
* --- headroom at iph = 0 and at 11 uA (over-range)
let hmin = 10
let dmin = 10
foreach ip 0 11u
  alter Iph dc = $ip
  op
  foreach dev xcg xb1 xb2 xa xnqa xnqb xnqc xnf
    let m = abs(@n.xc.{$dev}.nsg13_lv_nmos[vds]) - @n.xc.{$dev}.nsg13_lv_nmos[vdss]
    echo "margin $ip $dev $&m"
    if m < hmin
      let hmin = m
    end
  end
  foreach dev xpb xp1 xpc1 xp2 xc xpa
    let m = abs(@n.xc.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xc.{$dev}.nsg13_lv_pmos[vdss])
    echo "margin $ip $dev $&m"
    if m < hmin
      let hmin = m
    end
  end
  foreach dev xnb1a xnb1b xf xx
    let m = abs(@n.xc.{$dev}.nsg13_lv_nmos[vds]) - @n.xc.{$dev}.nsg13_lv_nmos[vdss]
    echo "margin $ip $dev $&m (diode)"
    if m < dmin
      let dmin = m
    end
  end
  let m = abs(@n.xc.xpi.nsg13_lv_pmos[vds]) - abs(@n.xc.xpi.nsg13_lv_pmos[vdss])
  echo "margin $ip xpi $&m (diode)"
  if m < dmin
    let dmin = m
  end
  let vsgi = v(vdd) - v(ibc)
  echo "nodes $ip IIN=$&v(iin) D=$&v(xc.d) D1=$&v(xc.d1) Y=$&v(xc.y) VQ=$&v(xc.vq) OUT=$&v(out) G=$&v(xc.g) X=$&v(xc.x) NB=$&v(xc.nb) VDD-IBC=$&vsgi"
end
let headroom_min_mv = hmin*1000
let diode_min_mv = dmin*1000
echo "headroom_min_mv = $&headroom_min_mv"
echo "diode_min_mv = $&diode_min_mv"
* --- current at 10 uA
alter Iph dc = 10u
op
let idd_ua = -i(Vdd)*1e6
echo "idd_ua = $&idd_ua"
* --- DC transfer 0..10 uA
dc Iph 0 10u 0.1u
let vin = v(iin)
meas dc iin_min_v min vin
meas dc iin_max_v max vin
let iin_move_mv = (iin_max_v - iin_min_v)*1000
let iout = i(Vm)
meas dc i1 find iout at=1u
meas dc i10 find iout at=10u
let gain_err_pct = ((i10 - i1)/9u - 1)*100
let offset_na = (i1 - (i10 - i1)/9 - 1.5u)*1e9
* the sweep's own axis, 0..10 uA in 0.1 uA steps
let sw = vector(length(iout))*0.1u
let adev = abs(iout - (i1 + (i10 - i1)/9u*(sw - 1u)))
meas dc inl_max max adev
let inl_na = inl_max*1e9
echo "iin_min_v = $&iin_min_v"
echo "iin_max_v = $&iin_max_v"
echo "iin_move_mv = $&iin_move_mv"
echo "gain_err_pct = $&gain_err_pct"
echo "offset_na = $&offset_na"
echo "inl_na = $&inl_na"
* --- steps 0 -> 5 uA (at 100 ns) and 10 -> 5 uA (at 2100 ns)
tran 1n 3100n
let io = i(Vm)
meas tran iup avg io from=1000n to=1100n
meas tran idn avg io from=3000n to=3100n
let eup = abs(io - iup)
let edn = abs(io - idn)
meas tran tup when eup=75n fall=last from=100n to=1100n
meas tran tdn when edn=75n fall=last from=2100n to=3100n
let settle_up_ns = (tup - 100n)*1e9
let settle_down_ns = (tdn - 2100n)*1e9
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
.endc
.end
