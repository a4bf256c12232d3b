bitcell_ratios: development deck of rg_bitcell, the residue error split into its matched ratios
* The circuit of the cell bench (benches/cell.sp): one rg_bitcell with rg_selbias, ideal 10 uA
* reference sinks, IBS 1 uA, the output into rg_term through a 0 V meter; r + Is (Is = 1.5 uA)
* into IIN through the 0 V meter VMI. r runs 0 -> 11 uA in 10 nA steps (each point from the
* last, as in the bench), and a table is printed every 0.5 uA of r.
* The branch currents are the devices' drain currents (PSP's ids, which the sweep saves; the sum
* over a device's units), so the deck needs the schematic cell:
*   python3 -m rastergray.blockrun benches/blocks/bitcell_ratios.sp --corner ff_hot \
*     --cells rg_bitcell,rg_selbias,rg_term --out build/<own folder>
* Table columns (each ratio's error in % of the ideal ratio, then its share of the residue in
* % of Iref):
*   e21   M2 / (2 M1) - 1, M2's four units against M1's two (weight 2 on r_out past the fold)
*   e31   M3 / (2 M1) - 1 (weight 1)
*   ex4   MX4 / (2 X) - 1 (MX4 is drawn a little wider than 2 X: see the cell)
*   eq    MO / Q - 1, the output copy
*   err   the residue error r_out - min(2r, 2Iref - 2r), % of Iref
* 'cur' lines: r, eA = MA1 / (0.65 D) - 1 (%), and the currents of SA, CA, FX, MISO (nA);
* then the node voltages G2 N2 N3 IIN A Q X QD MD VPC IOUT (V) and the VSD of MA1 and of D; then,
* per device, gm/ID, gds/gm and VDS - VDSsat (mV) of M1a, M2a, M3a, M2c, M3c, X, MX4, Q, MO.
* bitcell_ratios.dat (wrdata, in the run folder) holds r, the error and every branch current over
* the sweep, from which the residue splits exactly into its terms: M3 - 2 M1, -2 (M2 - 2 M1),
* 2 (MA1 - 13 uA), -2 CA, -2 (FX - 1 uA), -(MX4 - 2 X), MO - Q and MISO - 0.5 uA.
* Prints: crossing_na and crossing_r_ua (SA's current where SA's and CA's are equal, interpolated,
* and r there), e21_max_pct, e31_max_pct (largest |error| over r = 0..10 uA), ex4_max_pct (over
* r = 5.5..10 uA), resid_max_pct (the cell bench's residue_err_pct), iin_max_v (IIN over
* r = 0..11 uA), m2c_margin_mv and m3c_margin_mv (VDS - VDSsat of the cascodes, least over the
* sweep; 'margin_mv' lines give the same for the PMOS Q, Qc, MO, MOc, MX4, MA1, MA1c) and idd_ua
* (the bench's supply current, mean over the sweep: the cell with rg_selbias).
VDD VDD 0 {vdd}
IBS IBS 0 1u
XS VDD 0 IBS VSEL VSN VSP VAX rg_selbias
IRA RA 0 10u
IRB RB 0 10u
IIN 0 IN0 1.5u
VMI IN0 IIN 0
XC VDD 0 IIN OUT RA RB VSEL VSN VSP VAX G rg_bitcell
VM OUT T 0
XT VDD 0 T rg_term
.options method=gear reltol=1e-4
.control
let iref = 10u
let is = 1.5u
save all
foreach d xm1a xm1b xm2a xm2b xm2d xm2e xm3a xm3b xm3d xm3e xm2c xm3c xsa xfx xnf
  save @n.xc.{$d}.nsg13_lv_nmos[ids] @n.xc.{$d}.nsg13_lv_nmos[gm] @n.xc.{$d}.nsg13_lv_nmos[gds] @n.xc.{$d}.nsg13_lv_nmos[vdss] @n.xc.{$d}.nsg13_lv_nmos[vds]
end
foreach d xx xmx4 xq xmo xca xma1 xd xmiso xmf xqc xmoc xma1c
  save @n.xc.{$d}.nsg13_lv_pmos[ids] @n.xc.{$d}.nsg13_lv_pmos[gm] @n.xc.{$d}.nsg13_lv_pmos[gds] @n.xc.{$d}.nsg13_lv_pmos[vdss] @n.xc.{$d}.nsg13_lv_pmos[vds]
end
dc IIN 1.5u 12.5u 0.01u
let c0 = v(vdd)[0]
echo "vdd = $&c0"
let r = i(VMI) - is
let rout = i(VM) - is
let ideal = (2*r lt iref)*2*r + (2*r ge iref)*(2*iref - 2*r)
let err = rout - ideal
let i1 = @n.xc.xm1a.nsg13_lv_nmos[ids] + @n.xc.xm1b.nsg13_lv_nmos[ids]
let i2 = @n.xc.xm2a.nsg13_lv_nmos[ids] + @n.xc.xm2b.nsg13_lv_nmos[ids] + @n.xc.xm2d.nsg13_lv_nmos[ids] + @n.xc.xm2e.nsg13_lv_nmos[ids]
let i3 = @n.xc.xm3a.nsg13_lv_nmos[ids] + @n.xc.xm3b.nsg13_lv_nmos[ids] + @n.xc.xm3d.nsg13_lv_nmos[ids] + @n.xc.xm3e.nsg13_lv_nmos[ids]
let ix = abs(@n.xc.xx.nsg13_lv_pmos[ids])
let ix4 = abs(@n.xc.xmx4.nsg13_lv_pmos[ids])
let iq = abs(@n.xc.xq.nsg13_lv_pmos[ids])
let imo = abs(@n.xc.xmo.nsg13_lv_pmos[ids])
let e21 = 100*(i2/(2*i1) - 1)
let e31 = 100*(i3/(2*i1) - 1)
let ex4 = 100*(ix4/(2*ix) - 1)
let eq = 100*(imo/iq - 1)
let ein = 100*(i1/i(VMI) - 1)
let errp = 100*err/iref
let inr = (r ge 0) * (r le iref)
let e21_max_pct = vecmax(abs(e21)*inr)
let e31_max_pct = vecmax(abs(e31)*inr)
let ex4_max_pct = vecmax(abs(ex4)*(r ge 5.5u)*inr)
let ea = 100*(abs(@n.xc.xma1.nsg13_lv_pmos[ids])/(0.65*abs(@n.xc.xd.nsg13_lv_pmos[ids])) - 1)
let isa = @n.xc.xsa.nsg13_lv_nmos[ids]
let ica = abs(@n.xc.xca.nsg13_lv_pmos[ids])
let ifx = @n.xc.xfx.nsg13_lv_nmos[ids]
let imiso = abs(@n.xc.xmiso.nsg13_lv_pmos[ids])
let ima1 = abs(@n.xc.xma1.nsg13_lv_pmos[ids])
let iid = abs(@n.xc.xd.nsg13_lv_pmos[ids])
let iin_m = i(VMI)
let iout_m = i(VM)
wrdata bitcell_ratios.dat r err iin_m iout_m i1 i2 i3 ix ix4 iq imo ima1 iid isa ica ifx imiso
* the fold pair's crossing: SA's current where SA and CA carry the same (interpolated), and r there
let dsc = isa - ica
meas dc xing_a find isa when dsc=0 cross=1
meas dc xing_r find r when dsc=0 cross=1
let crossing_na = 1e9*xing_a
let crossing_r_ua = 1e6*xing_r
echo "crossing_na = $&crossing_na"
echo "crossing_r_ua = $&crossing_r_ua"
echo "e21_max_pct = $&e21_max_pct"
echo "e31_max_pct = $&e31_max_pct"
echo "ex4_max_pct = $&ex4_max_pct"
let resid_max_pct = vecmax(abs(errp)*inr)
echo "resid_max_pct = $&resid_max_pct"
let iin_max_v = vecmax(v(iin))
echo "iin_max_v = $&iin_max_v"
let mm2c = @n.xc.xm2c.nsg13_lv_nmos[vds] - @n.xc.xm2c.nsg13_lv_nmos[vdss]
let m2c_margin_mv = 1000*vecmin(mm2c)
echo "m2c_margin_mv = $&m2c_margin_mv"
let mm3c = @n.xc.xm3c.nsg13_lv_nmos[vds] - @n.xc.xm3c.nsg13_lv_nmos[vdss]
let m3c_margin_mv = 1000*vecmin(mm3c)
echo "m3c_margin_mv = $&m3c_margin_mv"
foreach d xq xqc xmo xmoc xmx4 xma1 xma1c
  let mm = abs(@n.xc.{$d}.nsg13_lv_pmos[vds]) - abs(@n.xc.{$d}.nsg13_lv_pmos[vdss])
  let mmin = 1000*vecmin(mm)
  echo "margin_mv $d $&mmin"
end
let idd_ua = -1e6*mean(i(VDD))
echo "idd_ua = $&idd_ua"
echo "  r(uA)  err%   ein%   e21%   e31%   ex4%   eq%    IX(uA) IQ(uA)  G2     N2     N3     IIN    A      Q      X      QD     MD     VPC    IOUT   VSD(MA1) VSD(D)"
let vsdma1 = abs(@n.xc.xma1.nsg13_lv_pmos[vds])
let vsdd = abs(@n.xc.xd.nsg13_lv_pmos[vds])
let k = 0
while k le 1000
  let c0 = r[k]*1e6
  let c1 = errp[k]
  let c2 = ein[k]
  let c3 = e21[k]
  let c4 = e31[k]
  let c5 = ex4[k]
  let c6 = eq[k]
  let c7 = ix[k]*1e6
  let c8 = iq[k]*1e6
  let c9 = v(xc.g2)[k]
  let c10 = v(xc.n2)[k]
  let c11 = v(xc.n3)[k]
  let c12 = v(iin)[k]
  let c13 = v(xc.a)[k]
  let c14 = v(xc.q)[k]
  let c15 = v(xc.x)[k]
  let c16 = v(xc.qd)[k]
  let c17 = v(xc.md)[k]
  let c18 = v(xc.vpc)[k]
  let c19 = v(out)[k]
  let c20 = vsdma1[k]
  let c21 = vsdd[k]
  let d1 = ea[k]
  let d2 = isa[k]*1e9
  let d3 = ica[k]*1e9
  let d4 = ifx[k]*1e9
  let d5 = imiso[k]*1e9
  echo "cur $&c0 $&d1 $&d2 $&d3 $&d4 $&d5"
  echo "row $&c0 $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7 $&c8 $&c9 $&c10 $&c11 $&c12 $&c13 $&c14 $&c15 $&c16 $&c17 $&c18 $&c19 $&c20 $&c21"
  let k = k + 50
end
echo "  device columns: gm/ID  gds/gm(%)  VDS-VDSsat(mV)"
foreach d xm1a xm2a xm3a xm2c xm3c
  let gmid = @n.xc.{$d}.nsg13_lv_nmos[gm]/@n.xc.{$d}.nsg13_lv_nmos[ids]
  let gg = 100*@n.xc.{$d}.nsg13_lv_nmos[gds]/@n.xc.{$d}.nsg13_lv_nmos[gm]
  let mg = 1000*(@n.xc.{$d}.nsg13_lv_nmos[vds] - @n.xc.{$d}.nsg13_lv_nmos[vdss])
  let k = 0
  while k le 1000
    let c0 = r[k]*1e6
    let c1 = gmid[k]
    let c2 = gg[k]
    let c3 = mg[k]
    echo "dev $d $&c0 $&c1 $&c2 $&c3"
    let k = k + 100
  end
end
foreach d xx xmx4 xq xmo
  let gmid = @n.xc.{$d}.nsg13_lv_pmos[gm]/abs(@n.xc.{$d}.nsg13_lv_pmos[ids])
  let gg = 100*@n.xc.{$d}.nsg13_lv_pmos[gds]/@n.xc.{$d}.nsg13_lv_pmos[gm]
  let mg = 1000*(abs(@n.xc.{$d}.nsg13_lv_pmos[vds]) - abs(@n.xc.{$d}.nsg13_lv_pmos[vdss]))
  let k = 0
  while k le 1000
    let c0 = r[k]*1e6
    let c1 = gmid[k]
    let c2 = gg[k]
    let c3 = mg[k]
    echo "dev $d $&c0 $&c1 $&c2 $&c3"
    let k = k + 100
  end
end
.endc
.end
