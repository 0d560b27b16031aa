* dt_vthref -- threshold-referenced current I_vth = V_GS(Mr)/R_v, about 100 nA at typ, 27 C, 1.2 V
*
* Ports: vdd vss pd vbp_vth   (pd active high, swings vss..vdd)
*
* Copy the current with the unit PMOS  sg13_lv_pmos w=1u l=4u, source and bulk at vdd, gate at vbp_vth:
* it matches xp1/xp2 and carries I_vth 1:1 (their V_DS is 0.6..1.1 V over the corners; a copy at
* 0.6 V is what the loop bench measures).
*
* Loop (the architecture, "Headroom"): one PMOS plus one NMOS or resistor per branch.
*   branch 1: xp1 -> y -> xmr (gate at x) -> vss        compares I_vth with I_Mr(V_X)
*   branch 2: xp2 -> x -> xrv -> vss                    V_X = I_vth * R_v
*   branch 3: xp3 (diode) -> vbp_vth <- xm3 (gate at y)  closes the loop with negative sign
*   x up -> xmr sinks more -> y down -> xm3 less -> vbp_vth up -> less current -> x down.
*   Equilibrium: I_Mr(V_GS = I_vth*R_v) = I_vth, so I_vth = V_GS(Mr)/R_v.
*   Dominant pole at y: xcy (4.1 pF) on node cz, behind the lead resistor xrzy (~280 kOhm), whose
*   zero sits near the pole of node x (R_v with its own parasitic capacitance, ~1 us).
*
* Power-down (pd high): series PMOS switches xs1, xs2, xs3 open the three branches at their drains;
* xs3 opens the diode link of xp3, so vbp_vth floats at its last voltage (not pulled to a rail);
* y is clamped to vss (xcly); x falls to vss through R_v. No resistor is left across the supply.
*
* Start-up: node s is precharged to vdd during pd (xmpre) and rides up with vdd on a supply ramp
* (xcs from vdd), i.e. it holds "not started". While s is high the NMOS follower xmku passes a
* bounded current (~0.5 uA, set by xsku) from vdd into y; xsku is the series switch, off while pd
* is high. Once both x and the capacitor node cz are up, the stack xmsen/xmsen2 discharges s, the
* kick fades as s falls, and the loop takes over. The sense looks at cz, not at y: y jumps with the
* lead drop (kick current x xrzy, ~0.14 V) and with the current burst at release, while cz moves
* only as xcy charges, so the kick lasts until the capacitor holds nearly its final charge. (A
* sense on y stopped the kick with cz at 0.1 V at fast, 80 C, and the loop then needed ~50 us to
* charge xcy from its own small current.) Afterwards s = vss, xmku sits at V_GS = -V_Y and nothing
* in the start-up conducts except leakage (xmku and xmpre, both off).
* Start-up residual current, as ngspice vectors in a flat run with the cell instantiated as Xvth
* (save them before the transient, e.g. "save @n.xvth.xmku.nsg13_lv_nmos[ids]"):
*   @n.xvth.xmku.nsg13_lv_nmos[ids]    kick follower (vdd -> y), the start-up's only path into the loop
*   @n.xvth.xmpre.nsg13_lv_pmos[ids]   precharge of s (off once pd is low); leaks into s -> xmsen
* residual = the sum of the two (sign: take the absolute values).
*
.subckt dt_vthref vdd vss pd vbp_vth
* pdb for the precharge switch. An off sg13_lv_nmos at fast, 80 C leaks nA almost whatever its W
* (4 nA at 0.15u/2u, 1.5 nA at 0.15u/10u, 1.32 V): a stack of two 0.15u/2u leaks 1.8 nA
xmip pdb pd vdd vdd sg13_lv_pmos w=0.3u l=1u
xmin pdb pd n1 vss sg13_lv_nmos w=0.15u l=2u
xmin1 n1 pd vss vss sg13_lv_nmos w=0.15u l=2u
* branch 1: unit PMOS (matches xp2 and the copying unit), pd switch, reference NMOS Mr
xp1 d1 vbp_vth vdd vdd sg13_lv_pmos w=1u l=4u
xs1 y pd d1 vdd sg13_lv_pmos w=0.5u l=1u
* Mr: W/L = 1/16 puts V_GS at ~0.28 V typ (0.20 fast, 0.36 slow) at I_vth; the ring's trip NMOS
* copies this current density (I/(W/L))
xmr y x vss vss sg13_lv_nmos w=0.5u l=8u
* compensation: 4.1 pF MIM from y through a ~280 kOhm lead resistor (zero near x's pole).
* 4.1 pF rather than 5.4 pF: the loop's unity-gain frequency, lowest at fast, 80 C (~41 kHz), sets
* the start-up's last settling (tau ~4 us); the phase margin stays >= 65 deg (slow is lowest).
xrzy y cz vss rppd w=0.5u l=134u b=3
xcy cz vss cap_cmim w=52u l=52u
* y clamp in pd; long so that its off-leakage (an offset at y) stays small against I_vth.
* Its gate tunnelling in pd (~1.5 um^2 at vdd) is the main part of the pd current at fast, 80 C
xcly y pd vss vss sg13_lv_nmos w=0.15u l=10u
* branch 2: unit PMOS, pd switch, R_v = ~10,700 squares of rppd (~2.8 MOhm typ): 20 runs of 271 um
xp2 d2 vbp_vth vdd vdd sg13_lv_pmos w=1u l=4u
xs2 x pd d2 vdd sg13_lv_pmos w=0.5u l=1u
xrv x vss vss rppd w=0.5u l=271u b=19
* branch 3: diode at ~I_vth/4 (W/L 1/16 vs 1/4) to save power; pd switch in the diode link
xp3 d3 vbp_vth vdd vdd sg13_lv_pmos w=0.5u l=8u
xs3 vbp_vth pd d3 vdd sg13_lv_pmos w=0.5u l=1u
* xm3: long, narrow, strong inversion, so its gm/I is low (loop gain and UGF down) and y sits
* at 0.28..0.49 V, which keeps Mr saturated and xp1 >= 0.5 V of V_DS
xm3 vbp_vth y vss vss sg13_lv_nmos w=0.15u l=60u
* start-up
* s: precharged to vdd in pd (xmpre), and pulled up with vdd on a supply ramp by xcs (96 fF
* against a few fF to vss): "not started"
xcs vdd s cap_cmim w=8u l=8u
xmpre s pdb vdd vdd sg13_lv_pmos w=0.3u l=1u
* sense: discharges s only when both x and cz are up (the loop really runs and xcy is charged),
* not on the first overshoot of x or y after release. xmsen2 is weak on purpose: W/L 1.25x that of
* xm3, so near cz's final value (= V_GS of xm3 at I_vth/4) it sinks only a few tens of nA and s
* falls over ~1-2 us; 0.3u/4u stops the kick ~60 mV short of the final cz. 0.15u/38u..52u all keep
* the 95% time within 7.6 us at the three corners.
xmsen s x m vss sg13_lv_nmos w=0.3u l=4u
xmsen2 m cz vss vss sg13_lv_nmos w=0.15u l=48u
* kick: xsku (0.15u/8u, V_SG = vdd once pd is low) bounds the kick to ~0.5 uA, so cz ramps at
* ~0.1 V/us; l=5u overshoots at fast (13 us to 95%), l=14u is slow at slow (10 us); 7u..9u is flat.
* xmku is a small NMOS follower (s -> y): its kick fades as y rises and as s falls; once started,
* s = vss and V_GS = -V_Y (about -0.3 V), so it is off to pA even at fast, 80 C. It is small because
* in pd its gate sits at vdd over a grounded channel: sg13_lv_nmos gate tunnelling is ~7 nA/um^2
* at 1.32 V, 80 C (a 0.15u/14u follower here cost 16 nA of pd current).
xsku f pd vdd vdd sg13_lv_pmos w=0.15u l=8u
xmku f s y vss sg13_lv_nmos w=0.15u l=0.5u
.ends dt_vthref
