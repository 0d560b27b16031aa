* bias_start: start-up of the PTAT beta multiplier (dt_ptat) and the threshold-referenced source (dt_vthref)
*
* The rows ptat_startup and vth_startup (the architecture, "Sign-off map"; the design review, R3 and
* R7). Each generator has its own supply source; each current is read through a bench mirror: the
* unit PMOS (sg13_lv_pmos w=1u l=4u), source at a copy of that generator's supply (its own source,
* so that the generator's supply current excludes it), gate at the line, drain into 0.6 V.
*
* Three cases, one session (alterparam + reset):
*  (a) supply steady at {vdd}, pd high 0..25 us, released at t0 = 25 us, run to 85 us;
*  (b) pd low, supply 0 -> {vdd} in 1 us from t0 = 1 us, run to 61 us;
*  (c) as (b) with a 50 us ramp, run to 111 us.
* Each run lasts 60 us past t0 or past the ramp's end (4x the 15 us limit), so that a slow
* generator's final value is its settled one and its time is measured, not cut off.
* Settling time: from t0 to the last instant at which the current is outside +-5% of its final
* value (the mean over the last 1 us of the run). Printed:
*  ptat_us, vth_us          (a) and (b), each judged
*  ptat_ramp50_us, vth_ramp50_us   (c), from the start of the 50 us ramp
*  ptat_na, vth_na          final currents of (a), nA
*  ptat_pd_na, vth_pd_na    each generator's supply current with pd high, mean over 21-24 us of (a)
*  ptat_kn_mv, vth_s_mv     each start-up state's distance from its "started" rail at the end of (a) and
*                           (b), mV: dt_ptat's kn below vdd, dt_vthref's s above ground. Nets, not device
*                           currents, since an extracted netlist renumbers devices.
* Fixed step limits (20 ns), no wall-clock limit.

.option method=gear reltol=1e-4
.param sfl=1 tsup=1u trmp=1u pdon=1 tpd=25u
Vdp vddp 0 pwl(0 {vdd*sfl} {tsup} {vdd*sfl} {tsup+trmp} {vdd})
Vmp vddpm 0 pwl(0 {vdd*sfl} {tsup} {vdd*sfl} {tsup+trmp} {vdd})
Vdv vddv 0 pwl(0 {vdd*sfl} {tsup} {vdd*sfl} {tsup+trmp} {vdd})
Vmv vddvm 0 pwl(0 {vdd*sfl} {tsup} {vdd*sfl} {tsup+trmp} {vdd})
Vpd pd 0 pwl(0 {vdd*pdon} {tpd} {vdd*pdon} {tpd+10n} 0)

Xptat vddp 0 pd vbp_ptat vbn_ptat dt_ptat
Xvth vddv 0 pd vbp_vth dt_vthref

* operating point at the power-down state
* The gate lines float in power-down, so the operating point is not unique and ngspice fell back
* to a transient one. .ic holds them at a long power-down's state (PMOS lines at the supply, the
* NMOS line and kn at vss, s precharged), and the operating point then converges directly.
.ic v(vbp_ptat)={vdd*sfl} v(vbn_ptat)=0 v(xptat.kn)=0
+ v(vbp_vth)={vdd*sfl} v(xvth.s)={vdd*sfl*pdon} v(xvth.y)=0 v(xvth.cz)=0 v(xvth.x)=0

* bench mirrors (the unit PMOS of each line)
XMp dmp vbp_ptat vddpm vddpm sg13_lv_pmos w=1u l=4u
XMv dmv vbp_vth vddvm vddvm sg13_lv_pmos w=1u l=4u
Vop dmp 0 0.6
Vov dmv 0 0.6

.control
* (a) PD release, supply steady
alterparam sfl=1
alterparam pdon=1
alterparam tpd=25u
reset
save time i(vop) i(vov) i(vdp) i(vdv) v(vddp) v(xptat.kn) v(xvth.s)
tran 20n 85u 0 20n
let ip = i(vop)*1e9
let iv = i(vov)*1e9
let n = length(time)-1
let ipf = mean(ip[n-50,n])
let ivf = mean(iv[n-50,n])
let tp = (vecmax((abs(ip-ipf) gt 0.05*ipf)*time)-25u)*1e6
let tv = (vecmax((abs(iv-ivf) gt 0.05*ivf)*time)-25u)*1e6
let ipd = -i(vdp)*1e9
let ivd = -i(vdv)*1e9
meas tran ptat_pd_na avg ipd from=21u to=24u
meas tran vth_pd_na avg ivd from=21u to=24u
let knd = v(vddp) - v(xptat.kn)
let psu = knd[n]*1e3
let sv = v(xvth.s)
let vsu = sv[n]*1e3
echo "ptat_na = $&ipf"
echo "vth_na = $&ivf"
echo "ptat_us = $&tp"
echo "vth_us = $&tv"
echo "ptat_kn_mv = $&psu"
echo "vth_s_mv = $&vsu"
* (b) 1 us supply ramp, pd low
alterparam sfl=0
alterparam pdon=0
alterparam trmp=1u
* the count restarts at reset: keep this part's analysis time
rusage time > bias_start_1.usage
reset
save time i(vop) i(vov) v(vddp) v(xptat.kn) v(xvth.s)
tran 20n 61u 0 20n
let ip = i(vop)*1e9
let iv = i(vov)*1e9
let n = length(time)-1
let ipf = mean(ip[n-50,n])
let ivf = mean(iv[n-50,n])
let tp = (vecmax((abs(ip-ipf) gt 0.05*ipf)*time)-1u)*1e6
let tv = (vecmax((abs(iv-ivf) gt 0.05*ivf)*time)-1u)*1e6
let knd = v(vddp) - v(xptat.kn)
let psu = knd[n]*1e3
let sv = v(xvth.s)
let vsu = sv[n]*1e3
echo "ptat_us = $&tp"
echo "vth_us = $&tv"
echo "ptat_kn_mv = $&psu"
echo "vth_s_mv = $&vsu"
* (c) 50 us supply ramp, pd low
alterparam trmp=50u
* the count restarts at reset: keep this part's analysis time
rusage time > bias_start_2.usage
reset
save time i(vop) i(vov)
tran 20n 111u 0 20n
let ip = i(vop)*1e9
let iv = i(vov)*1e9
let n = length(time)-1
let ipf = mean(ip[n-50,n])
let ivf = mean(iv[n-50,n])
let tp = (vecmax((abs(ip-ipf) gt 0.05*ipf)*time)-1u)*1e6
let tv = (vecmax((abs(iv-ivf) gt 0.05*ivf)*time)-1u)*1e6
echo "ptat_ramp50_us = $&tp"
echo "vth_ramp50_us = $&tv"
rusage time > bias_start.usage
.endc
.end
