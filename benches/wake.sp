Drytick wake: PD release with the code held and every gate line at its rail, codes 4 and 59
* each gate line on the current path starts at its rail (.ic), because a line's droop over a long
* power-down is not bounded; the settled frequency is that of the last periods of each run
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
* the power-down operating point under these .ic lines needs more than the default 100 DC
* iterations with the drawn core at slow (gmin, source and transient stepping then fail)
.option itl1=500
.save v(clk) v(pd)
.control
* code 4 runs near 170 kHz at slow: long enough for ten edges after a slow wake
tran 20n 72u 0 50n
wrdata wake_c4.txt v(clk) v(pd)
alterparam b0=1
alterparam b1=1
alterparam b2=0
alterparam b3=1
alterparam b4=1
alterparam b5=1
* the count restarts at reset: keep this part's analysis time
rusage time > wake_1.usage
reset
tran 20n 40u 0 50n
wrdata wake_c59.txt v(clk) v(pd)
rusage time > wake.usage
.endc
.end
