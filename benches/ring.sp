* ring: dt_ring fed by an ideal V_GS/R drive current; frequency, overdrive share, supply drift
*
* The drive: a replica of the threshold reference Mr (sg13_lv_nmos w=0.5u l=8u, diode) carries
* I = V_GS/R_i from an ideal source, and equal ideal sources sink I from idrv and from a PMOS diode
* of the loop's unit (w=1u l=4u) on vbp_vth; vbp_ptat sits at vdd, so the sensor loads carry I
* too. R_i is ideal and
* flat over temperature (2.8 MOhm, the value of R_v: ~100 nA at typ), so what the bench prints is the ring's own
* behaviour, T*I/V_GS. C_L is measured on a replica cap_cmim of the ring's size, charged by an
* ideal 100 nA, at the same corner.
* Printed (rising crossings of osc at vdd/2, periods 3 to 7 after pd falls, the first two
* periods skipped):
*   ring_f_khz, ring_ov_ratio = T*I/(5*C_L*V_GS) - 1, ring_idd_na (average supply current),
*   ring_istage_na, ring_vgs_mv, ring_cl_ff, ring_vidrv_mv (the drive diode's gate, vdd-referred
*   drop) at the corner's temperature and vdd;
*   ring_supply_drift_pct at vdd_min and at vdd_max (drive current held), with
*   ring_f_khz_vmin/_vmax and ring_ov_ratio_vmin/_vmax;
*   ring_f_khz_tm10/_t27/_t80 and ring_ov_ratio_tm10/_t27/_t80 at the corner's vdd.
.csparam vnom={vdd}
.csparam vmin={vdd_min}
.csparam vmax={vdd_max}
.param ri=2.8e6

Vdd vdd 0 {vdd}
* pd high for 0.2 us, then released: the ring starts from its power-down state
Vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)
XMr gr gr 0 0 sg13_lv_nmos w=0.5u l=8u
* max() only removes the zero-current solution; it is inactive at the operating point
Bmr 0 gr I=max(V(gr),0.05)/ri
.nodeset v(gr)=0.28
Bdrv idrv 0 I=V(gr)/ri
* the trim block's output capacitance, roughly
Cdrv idrv 0 100f
* the load line's input: a diode of the threshold loop's unit at the same current, and the wiring
* of the bias core and of the ring, roughly; the PTAT pair off
XPv vbp_vth vbp_vth vdd vdd sg13_lv_pmos w=1u l=4u
Bvth vbp_vth 0 I=V(gr)/ri
Cvth vbp_vth 0 25f
Xring vdd 0 pd idrv vbp_vth vdd osc dt_ring
* load of the output buffer's input, roughly
Cosc osc 0 5f
* C_L replica: 100 nA from 1 us to 3 us
XCr cr 0 cap_cmim w=10.45u l=10.45u
Icr 0 cr pwl(0 0 1u 0 1.001u 100n 3u 100n 3.001u 0)
Rcr cr 0 1e13

.option method=gear reltol=1e-4 chgtol=1e-16
.save v(osc) v(gr) v(idrv) v(vdd) v(cr) i(Vdd)

.control

* the corner's vdd, kept in a control variable: .csparam is re-evaluated by reset
set vn0 = "$&vnom"

* corner point
tran 20n 40u
let vh = mean(v(vdd))/2
meas tran ta when v(osc)=$&vh rise=3
meas tran tb when v(osc)=$&vh rise=7
meas tran vgs find v(gr) at=$&tb
meas tran idd avg i(Vdd) from=$&ta to=$&tb
meas tran vid find v(idrv) at=$&tb
meas tran vc1 find v(cr) at=1u
meas tran vc2 find v(cr) at=3u
let cl = 100e-9*2e-6/(vc2-vc1)
let ist = vgs/2.8e6
let per = (tb-ta)/4
let fk = 1e-3/per
let ov = per*ist/(5*cl*vgs) - 1
let fnom = fk
let clnom = cl
echo "ring_f_khz = $&fk"
echo "ring_ov_ratio = $&ov"
let iddn = -idd*1e9
echo "ring_idd_na = $&iddn"
let istn = ist*1e9
echo "ring_istage_na = $&istn"
let vgsm = vgs*1e3
echo "ring_vgs_mv = $&vgsm"
let clf = cl*1e15
echo "ring_cl_ff = $&clf"
let vdr = (mean(v(vdd)) - vid)*1e3
echo "ring_vidrv_mv = $&vdr"
setplot const
let fnom_c = tran1.fnom
let cl_c = tran1.clnom

* vdd_min
alterparam vdd = $&vmin
* the count restarts at reset: keep this part's analysis time
rusage time > ring_1.usage
reset
tran 20n 40u
let vh = mean(v(vdd))/2
meas tran ta when v(osc)=$&vh rise=3
meas tran tb when v(osc)=$&vh rise=7
meas tran vgs find v(gr) at=$&tb
let per = (tb-ta)/4
let fk = 1e-3/per
let ov = per*vgs/2.8e6/(5*const.cl_c*vgs) - 1
let dr = 100*(fk/const.fnom_c - 1)
echo "ring_f_khz_vmin = $&fk"
echo "ring_ov_ratio_vmin = $&ov"
echo "ring_supply_drift_pct = $&dr"

* vdd_max
alterparam vdd = $&vmax
* the count restarts at reset: keep this part's analysis time
rusage time > ring_2.usage
reset
tran 20n 40u
let vh = mean(v(vdd))/2
meas tran ta when v(osc)=$&vh rise=3
meas tran tb when v(osc)=$&vh rise=7
meas tran vgs find v(gr) at=$&tb
let per = (tb-ta)/4
let fk = 1e-3/per
let ov = per*vgs/2.8e6/(5*const.cl_c*vgs) - 1
let dr = 100*(fk/const.fnom_c - 1)
echo "ring_f_khz_vmax = $&fk"
echo "ring_ov_ratio_vmax = $&ov"
echo "ring_supply_drift_pct = $&dr"

* temperature at the corner's vdd, C_L flat over temperature
alterparam vdd = $vn0
* the count restarts at reset: keep this part's analysis time
rusage time > ring_3.usage
reset
foreach tc -10 27 80
  option temp = $tc
  tran 20n 40u
  let vh = mean(v(vdd))/2
  meas tran ta when v(osc)=$&vh rise=3
  meas tran tb when v(osc)=$&vh rise=7
  meas tran vgs find v(gr) at=$&tb
  let per = (tb-ta)/4
  let fk = 1e-3/per
  let ov = per*vgs/2.8e6/(5*const.cl_c*vgs) - 1
  if $tc < 0
    echo "ring_f_khz_tm10 = $&fk"
    echo "ring_ov_ratio_tm10 = $&ov"
  else
    echo "ring_f_khz_t$tc = $&fk"
    echo "ring_ov_ratio_t$tc = $&ov"
  end
end
rusage time > ring.usage
.endc
.end
