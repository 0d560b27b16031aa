Drytick wake: PD release with the code held and every gate line at its rail
* Row: wake (wake.t_settle_us): from the end of power-down to within 5% of the calibrated
* frequency. Review finding R1: the bench starts from the long power-down state, each gate line
* on the current path leaked to its rail (.ic), since a line's droop over a long PD is not
* bounded. The held code is 25 (011001), near the typical calibrated code; the reference
* frequency is the settled one at that code, the last periods of the run. drytick.post measures
* the clock period by period.
.include cells/dt_bias.spice
.include cells/dt_analog.spice
Vdd vdd 0 {vdd}
* PD high, released at 2 us
Vpd pd 0 PWL(0 {vdd} 2u {vdd} 2.01u 0)
Vd0 d0 0 {vdd}
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 {vdd}
Vd4 d4 0 {vdd}
Vd5 d5 0 0
Xa vdd 0 pd d0 d1 d2 d3 d4 d5 clk dt_analog
* the gate lines at their rails: PMOS lines at vdd, NMOS lines at vss
.ic v(xa.xbias.vbp_vth)={vdd} v(xa.xbias.vbp_ptat)={vdd} v(xa.xbias.vbn_ptat)=0
+ v(xa.idrv)={vdd} v(xa.xbias.xtrim.vg)={vdd} v(xa.xbias.xtrim.vcp)={vdd}
+ v(xa.xbias.xtrim.nag)=0 v(xa.xbias.xtrim.nacg)=0 v(xa.xbias.xtrim.ndg)=0 v(xa.xbias.xtrim.busg)=0
.save v(clk) v(pd)
.control
tran 20n 60u 0 50n
wrdata wake.txt v(clk) v(pd)
.endc
.end
