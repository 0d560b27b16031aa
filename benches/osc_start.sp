Drytick osc_start: the drawn ring and buffer from PD release, idrv from the drawn bias core, codes 4 and 59
* The ring and the buffer are their extraction, the bias core its merged extraction (the
* configuration's spice includes). Each gate line on the current path starts at its rail (.ic),
* because a line's droop over a long power-down is not bounded; the settled frequency is that of
* the last periods of each run.
.include cells/dt_bias.spice
.include cells/dt_analog.spice
Vdd vdd 0 {vdd}
Vpd pd 0 PWL(0 {vdd} 2u {vdd} 2.01u 0)

* code 4 first, then 59
.param b0=0 b1=0 b2=1 b3=0 b4=0 b5=0
Vd0 d0 0 {b0*vdd}
Vd1 d1 0 {b1*vdd}
Vd2 d2 0 {b2*vdd}
Vd3 d3 0 {b3*vdd}
Vd4 d4 0 {b4*vdd}
Vd5 d5 0 {b5*vdd}
Xa vdd 0 pd d0 d1 d2 d3 d4 d5 clk dt_analog

* gate lines at their rails: PMOS lines at vdd, NMOS lines at vss
.ic v(xa.vbp_vth)={vdd} v(xa.vbp_ptat)={vdd} v(xa.xbias.vbn_ptat)=0 v(xa.xring.vbl)={vdd}
+ v(xa.idrv)={vdd} v(xa.xbias.xtrim.vg)={vdd} v(xa.xbias.xtrim.vcp)={vdd}
+ v(xa.xbias.xtrim.nag)=0 v(xa.xbias.xtrim.nacg)=0 v(xa.xbias.xtrim.ndg)=0 v(xa.xbias.xtrim.busg)=0
* the power-down operating point under these .ic lines needs more than 100 DC iterations at slow
.option itl1=500
.save v(clk) v(pd)
.control
tran 20n 72u 0 50n
wrdata osc_start_c4.txt v(clk) v(pd)
alterparam b0=1
alterparam b1=1
alterparam b2=0
alterparam b3=1
alterparam b4=1
alterparam b5=1
* the count restarts at reset: keep this part's analysis time
rusage time > osc_start_1.usage
reset
tran 20n 40u 0 50n
wrdata osc_start_c59.txt v(clk) v(pd)
rusage time > osc_start.usage
.endc
.end
