* dt_vthref: threshold-referenced current I_vth = V_GS(Mr)/R_v

.subckt dt_vthref vdd vss pd vbp_vth
* start-up timer
* pd discharges bt and a long PMOS recharges it in ~2 us once pd falls or the supply ramps, so
* the precharge of s holds through a ramp, which the coupling of s to its wiring would otherwise
* pull below vdd. Both pd gates are minimum area: pd tunnels into them in power-down.
xtr bt pd vss vss sg13_lv_nmos w=0.15u l=0.13u
xtc bt pd vdd vdd sg13_lv_pmos w=0.15u l=40u
xct bt vss cap_cmim w=10u l=10u

* branch 1, compares I_vth with I_Mr(V_X)
xp1 d1 vbp_vth vdd vdd sg13_lv_pmos w=1u l=4u
xs1 y pd d1 vdd sg13_lv_pmos w=0.5u l=1u
* Mr: W/L = 1/16 puts V_GS near 0.28 V at I_vth. The ring's trip sensor copies its current density.
xmr y x vss vss sg13_lv_nmos w=0.5u l=8u

* compensation, dominant pole at y
* The lead resistor's zero sits near the pole of node x. 2.8 pF sets the dominant pole, and the
* loop's lowest unity-gain frequency (ff, wcs passives, 80 C) sets the last settling. A larger
* cap left I_vth's tail at 14.1 us there; a smaller one costs phase at ss, bcs, -10 C.
* The lead resistor is drawn as two halves so that the kick can enter at its midpoint.
xrzy y mid vss rppd w=0.5u l=134u b=1 sw_et=1
xrzc mid cz vss rppd w=0.5u l=134u b=1 sw_et=1
xcy cz vss cap_cmim w=43.5u l=43.5u

* y clamp in power-down
* Minimum area because its gate tunnels from pd. At l=0.13u it also leaks least while running,
* where its off-current is an offset at y.
xcly y pd vss vss sg13_lv_nmos w=0.15u l=0.13u

* branch 2, V_X = I_vth*R_v
* R_v ~2.8 MOhm of rppd, 20 runs of 271 um
xp2 d2 vbp_vth vdd vdd sg13_lv_pmos w=1u l=4u
xs2 x pd d2 vdd sg13_lv_pmos w=0.5u l=1u
xrv x vss vss rppd w=0.5u l=271u b=19 sw_et=1

* branch 3, closes the loop
* The diode runs at the full I_vth, since at a quarter of it the pole of vbp_vth cost the loop its
* phase margin once the ring's sensor loads joined the line. Its pd switch opens the diode link, so
* vbp_vth floats.
xp3 d3 vbp_vth vdd vdd sg13_lv_pmos w=1u l=4u
xs3 vbp_vth pd d3 vdd sg13_lv_pmos w=0.5u l=1u
* narrow for a low gm/I, which sets the loop gain, and so that y sits high enough to keep Mr
* saturated
xm3 vbp_vth y vss vss sg13_lv_nmos w=0.15u l=8u

* start-up state
* s high means not started. It is precharged in power-down and until the timer runs out.
xcs vdd s cap_cmim w=8u l=8u
xmpre s bt vdd vdd sg13_lv_pmos w=0.3u l=1u

* start-up sense
* It discharges s only once both x and cz are up. Sensing y instead ended the kick on y's first
* jump, with xcy still nearly empty. xmsen2 is long enough that s falls near cz's final value,
* and short enough that the kick ends before it drives cz past it at fast.
* Its source is pd, which sits at vdd with s in power-down, so the stack then carries none of the
* off-current that a shorter xmsen2 would add to vss.
xmsen s x m vss sg13_lv_nmos w=0.3u l=4u
xmsen2 m cz pd vss sg13_lv_nmos w=0.15u l=12u

* kick into the lead resistor's midpoint
* Into y, the kick's drop across the whole resistor starts a current burst that pulls cz below
* its final value at fast; into cz, slow ramps too long. Half the drop serves every corner.
* xsku bounds the kick. xmku is a small follower that is off once s = vss. Its gate sits at vdd
* in power-down and tunnels, so it is kept small.
xsku f pd vdd vdd sg13_lv_pmos w=0.15u l=6u
xmku f s mid vss sg13_lv_nmos w=0.15u l=0.5u
.ends dt_vthref
