trim -- dt_trim on its own generators: summing diode, leg V_SD and gain at codes 0, 32, 63
* The gain is taken end to end, from the trim's input current to idrv. The input current I_in is
* read on replicas of the trim's input copies (XPv on vbp_vth, XPs1 and XPs2 in series on
* vbp_ptat), each drain held by a VCVS at its copy's own drain node (pv, ps2) through Vrv and Vrs.
* Holding both at na instead read I_in 0.6% high, because pv sits a cascode V_GS above na. No
* ammeter is needed inside dt_trim, so the deck also runs on the extracted cell. idrv is read
* through Vo in the testbench's own wiring. The hr_ figures are each cascode's or diode's V_DS
* beyond 4 UT.
.csparam vnom={vdd}
.csparam vmin={vdd_min}
.csparam vmax={vdd_max}

Vdd vdd 0 pwl(0 0 1u {vdd})
* dt_trim's own supply, for its current
Vdt vddt 0 pwl(0 0 1u {vdd})
Vpd pd 0 0
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Xptat vdd 0 pd vbp_ptat vbn_ptat dt_ptat
Xvth vdd 0 pd vbp_vth dt_vthref
Xtrim vddt 0 pd vbp_vth vbp_ptat vbn_ptat d0 d1 d2 d3 d4 d5 idrv dt_trim

* input copies' replicas
Epv npv 0 xtrim.pv 0 1
Eps nps 0 xtrim.ps2 0 1
Vrv npv rv 0
Vrs nps rs 0
XRv rv vbp_vth vdd vdd sg13_lv_pmos w=1u l=4u
XRs1 rs1 vbp_ptat vdd vdd sg13_lv_pmos w=1u l=4u
XRs2 rs vbp_ptat rs1 vdd sg13_lv_pmos w=1u l=4u

* the ring's drive diode
Vo idrv ring 0
XMD ring ring vdd vdd sg13_lv_pmos w=1u l=5u

* the run's temperature, for UT
Bt temp 0 V=temper
Rt temp 0 1meg

* Each point is the end of a 40 us run from a 1 us supply ramp. An operating point of the
* extracted generators lands off their started state (gmin stepping on the drawn dummies' floating
* nets), and nodesets do not hold it.

.option method=gear reltol=1e-4 chgtol=1e-16

.control
foreach vs $&vnom $&vmin $&vmax
  alter @vdd[pwl] = [ 0 0 1u $vs ]
  alter @vdt[pwl] = [ 0 0 1u $vs ]
  foreach c 0 32 63
    let lo = 0
    let hi = 0
    if $c > 0
      let hi = $vs
    end
    if $c > 32
      let lo = $vs
    end
    alter vd0 dc = $&lo
    alter vd1 dc = $&lo
    alter vd2 dc = $&lo
    alter vd3 dc = $&lo
    alter vd4 dc = $&lo
    alter vd5 dc = $&hi
    tran 20n 40u 0 50n
    let k = length(time) - 1
    let ut = 8.617333e-5*(v(temp)[k]+273.15)
    let vsd = v(vdd)[k] - v(xtrim.sd)[k]
    let vsd_ut = vsd/ut
    let dv_fixed_mv = 1e3*(v(vdd)[k] - v(xtrim.xf)[k] - vsd)
    let dv_b0_mv = 1e3*(v(vdd)[k] - v(xtrim.x0)[k] - vsd)
    let dv_b1_mv = 1e3*(v(vdd)[k] - v(xtrim.x1)[k] - vsd)
    let dv_b2_mv = 1e3*(v(vdd)[k] - v(xtrim.x2)[k] - vsd)
    let dv_b3_mv = 1e3*(v(vdd)[k] - v(xtrim.x3)[k] - vsd)
    let dv_b4_mv = 1e3*(v(vdd)[k] - v(xtrim.x4)[k] - vsd)
    let dv_b5_mv = 1e3*(v(vdd)[k] - v(xtrim.x5)[k] - vsd)
    let iin_na = -1e9*(i(vrv)[k] + i(vrs)[k])
    let idrv_na = -1e9*i(vo)[k]
    let idd_na = -1e9*i(vdt)[k]
    let gain_err_pct = 100*(idrv_na/iin_na/((38 + $c)/63) - 1)
    let hr_legcas_mv = 1e3*(v(xtrim.x5)[k] - v(xtrim.y5)[k] - 4*ut)
    let hr_fixcas_mv = 1e3*(v(xtrim.xf)[k] - v(xtrim.bus)[k] - 4*ut)
    let hr_refcas_mv = 1e3*(v(xtrim.nbc)[k] - v(xtrim.nb)[k] - 4*ut)
    let hr_outcas_mv = 1e3*(v(idrv)[k] - v(xtrim.no)[k] - 4*ut)
    let hr_vth_mv = 1e3*(v(vdd)[k] - v(xtrim.pv)[k] - 4*ut)
    let hr_refdiode_mv = 1e3*(v(xtrim.na)[k] - 4*ut)
    let hr_outdiode_mv = 1e3*(v(xtrim.nd)[k] - 4*ut)
    echo "point: vdd $vs code $c"
    echo "vsd_ut = $&vsd_ut"
    echo "dv_fixed_mv = $&dv_fixed_mv"
    echo "dv_b0_mv = $&dv_b0_mv"
    echo "dv_b1_mv = $&dv_b1_mv"
    echo "dv_b2_mv = $&dv_b2_mv"
    echo "dv_b3_mv = $&dv_b3_mv"
    echo "dv_b4_mv = $&dv_b4_mv"
    echo "dv_b5_mv = $&dv_b5_mv"
    echo "iin_na = $&iin_na"
    echo "idrv_na = $&idrv_na"
    echo "idd_na = $&idd_na"
    echo "gain_err_pct = $&gain_err_pct"
    echo "hr_legcas_mv = $&hr_legcas_mv"
    echo "hr_fixcas_mv = $&hr_fixcas_mv"
    echo "hr_refcas_mv = $&hr_refcas_mv"
    echo "hr_outcas_mv = $&hr_outcas_mv"
    echo "hr_vth_mv = $&hr_vth_mv"
    echo "hr_refdiode_mv = $&hr_refdiode_mv"
    echo "hr_outdiode_mv = $&hr_outdiode_mv"
  end
end
.endc
.end
