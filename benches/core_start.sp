Drytick core_start: the drawn bias core at a held code, from PD release and from a 1 us supply ramp
* Row core_startup (core_start.idrv_us). idrv sinks out of the ring's drive diode, a
* sg13_lv_pmos w=1u l=5u diode at vdd, through Vmeas. The held code is 25 (011001), as in wake.
* Two cases, one session (alterparam + reset):
*  (a) supply steady at {vdd}, pd high until t0 = 5 us, run to 65 us;
*  (b) pd low, supply 0 -> {vdd} in 1 us from t0 = 1 us, run to 61 us.
* Settling: from t0 to the last instant at which idrv is outside +-5% of its final value (the mean
* over the last 1 us). Printed: idrv_us once for each case, idrv_na for each final value.
.include cells/dt_bias.spice
.option method=gear reltol=1e-4
.param sfl=1 tsup=1u trmp=1u pdon=1 tpd=5u
Vdd vdd 0 pwl(0 {vdd*sfl} {tsup} {vdd*sfl} {tsup+trmp} {vdd})
Vpd pd 0 pwl(0 {vdd*pdon} {tpd} {vdd*pdon} {tpd+10n} 0)
* code bits follow the supply
Ed0 d0 0 vdd 0 1
Ed1 d1 0 vdd 0 0
Ed2 d2 0 vdd 0 0
Ed3 d3 0 vdd 0 1
Ed4 d4 0 vdd 0 1
Ed5 d5 0 vdd 0 0
Xbias vdd 0 pd d0 d1 d2 d3 d4 d5 idrv vbp_vth vbp_ptat dt_bias
XMdrv ndrv ndrv vdd vdd sg13_lv_pmos w=1u l=5u
Vmeas ndrv idrv 0
* the ring's load-line copies on vbp_vth and vbp_ptat, and their wires
XRLV rlv vbp_vth vdd vdd sg13_lv_pmos w=1u l=4u
XRLP1 rlp vbp_ptat vdd vdd sg13_lv_pmos w=1u l=4u
XRLP2 rlv vbp_ptat rlp vdd sg13_lv_pmos w=1u l=4u
Vrl rlv 0 0.4
Cw_ring_vth vbp_vth 0 10f
Cw_ring_ptat vbp_ptat 0 10f

.control
* (a) pd release, supply steady
alterparam sfl=1
alterparam pdon=1
alterparam tpd=5u
reset
save time i(vmeas)
tran 20n 65u 0 20n
let id = i(vmeas)*1e9
let n = length(time)-1
let idf = mean(id[n-50,n])
let ts = (vecmax((abs(id-idf) gt 0.05*abs(idf))*time)-5u)*1e6
echo "idrv_na = $&idf"
echo "idrv_us = $&ts"

* (b) 1 us supply ramp, pd low
alterparam sfl=0
alterparam pdon=0
* the count restarts at reset: keep this part's analysis time
rusage time > core_start_1.usage
reset
save time i(vmeas)
tran 20n 61u 0 20n
let id = i(vmeas)*1e9
let n = length(time)-1
let idf = mean(id[n-50,n])
let ts = (vecmax((abs(id-idf) gt 0.05*abs(idf))*time)-1u)*1e6
echo "idrv_na = $&idf"
echo "idrv_us = $&ts"
rusage time > core_start.usage
.endc
.end
