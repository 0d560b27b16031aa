* dt_ptat: Drytick's PTAT current, a self-biased subthreshold beta multiplier with its start-up
* (the architecture, "How the frequency is set" and "Power, leakage and area budgets").
*
*   I_ptat = n*UT*ln(K)/R_p,  K = 8,  R_p = rppd (its TC tracks the threshold loop's R_v)
*
* Ports: vdd vss pd vbp_ptat vbn_ptat   (pd active high)
*
* Figures in these comments come from the designer's ngspice transients of this cell alone (pd
* released, bench mirror drain at 0.6 V) at typ, slow and fast, not from a project bench; the
* start-up, power-down and residual figures are printed by the bias_start bench.
*
* Branch A: Pa (PMOS mirror) -> Sa (PMOS drain switch, gate pd) -> Na (unit NMOS diode, vbn_ptat).
* Branch B: Pb (PMOS diode, vbp_ptat) -> Sb (PMOS drain switch) -> Cb (NMOS cascode) ->
*           Nb1..Nb8 (K = 8 unit NMOS, gates at vbn_ptat) -> R_p to vss.
* Each branch carries I_ptat: about 33 nA at typ, 27 C, 1.2 V (25 nA slow, 45 nA fast).
*
* Lines for the neighbours:
*   vbp_ptat: a PMOS sg13_lv_pmos w=1u l=4u, source at vdd, carries I_ptat (the unit PMOS; Pa and
*             Pb are that device). Its drain should sit below vdd - 0.25 V (the mirror's saturation).
*   vbn_ptat: an NMOS sg13_lv_nmos w=1u l=8u, source at vss, carries I_ptat (the unit NMOS; Na is
*             that device, a diode at V_DS = V_GS = 0.13-0.25 V). These long-L lv NMOS have a poor
*             output conductance in weak inversion (the current rises ~30%/V of V_DS), so a copy
*             should run at a V_DS near Na's, or be cascoded.
*
* Supply: the lv NMOS's drain-induced current gain made I_ptat follow VDD (+4% over 1.08-1.32 V)
* when Nb's drain followed vbp_ptat. Cb holds Nb's drain near da - V_GS(Cb), which does not move
* with VDD: da is set by Sa, whose gate sits at pd = 0 and whose drain is vbn_ptat, so
* da = V_SG(Sa) at I_ptat. That leaves +1.4..1.6% over the supply range (typ, slow, fast).
*
* Headroom at 1.08 V, ss, -10 C: no branch stacks two V_GS. Branch A: V_SD(Pa) = 0.57 V, V_SD(Sa) = 0.25 V.
* Branch B: V_DS(Nb) = 0.23 V (weak inversion saturates at ~4 UT = 0.09 V), V_DS(Cb) = 0.38 V.
*
* Power-down (pd high): PMOS drain switches Sa and Sb open both branches (PMOS: the lv NMOS leaks
* ~4 nA at fast, 80 C, the PMOS ~0.1 nA). No resistor sits across the supply, and no gate line is
* pulled to a rail: vbp_ptat and vbn_ptat float and drift by leakage towards vdd and vss.
*
* Start-up: kn low means "not started". Kick is a PMOS from vdd into vbn_ptat through its own
* drain switch Ksw (off in power-down). Sense is a copy of Pb (gate vbp_ptat) that charges kn high
* once the core conducts, through its drain switch Ssw (off in power-down), which turns Kick off.
* Hold1/Hold2 pull kn low while pd is high, so the kick fires on pd release; on a supply ramp kn
* starts at 0 and Ck holds it there, so the kick fires on the ramp too. Once started, kn sits at
* vdd; the only start-up current is the off leakage of the Hold stack through Sense: about 0.02 nA
* at typ, 0.8 nA at fast, 80 C (two long NMOS in series). Nothing flows in power-down: Ssw and
* Ksw are open.

.subckt dt_ptat vdd vss pd vbp_ptat vbn_ptat
* ---- core ----------------------------------------------------------------------------------
* PMOS 1:1 mirror, the unit PMOS of vbp_ptat: l=4u for output resistance, w=1u puts ~33 nA in
* moderate inversion (V_SG 0.28-0.41 V over corners), leaving headroom at 1.08 V.
XPa da vbp_ptat vdd vdd sg13_lv_pmos w=1u l=4u
XPb vbp_ptat vbp_ptat vdd vdd sg13_lv_pmos w=1u l=4u
* drain switches, off while pd is high. Sa is narrow and long so that its V_SG (0.41-0.51 V)
* gives da, the cascode gate bias; Sb is wide and short: it drops < 1 mV.
XSa da pd vbn_ptat vdd sg13_lv_pmos w=0.3u l=1u
XSb vbp_ptat pd dc vdd sg13_lv_pmos w=1u l=0.5u
* cascode for Nb, gate at da: keeps V_DS(Nb) at 0.23-0.27 V over the three corners. Wide, so
* its V_GS is small (0.05-0.23 V) and Nb keeps its headroom at slow.
XCb dc da db vss sg13_lv_nmos w=4u l=1u
* the 1:K pair, K = 8, each a separate unit instance (common-centroid in layout).
* Unit w=1u l=8u: W/L = 1/8 keeps V_GS(Na) above zero at fast, 80 C (a wide lv NMOS leaks more
* than I_ptat at V_GS = 0 there); 8 um^2 of gate per unit for matching. Weak to moderate
* inversion (inversion level ~0.3 at typ).
XNa vbn_ptat vbn_ptat vss vss sg13_lv_nmos w=1u l=8u
XNb1 db vbn_ptat nr vss sg13_lv_nmos w=1u l=8u
XNb2 db vbn_ptat nr vss sg13_lv_nmos w=1u l=8u
XNb3 db vbn_ptat nr vss sg13_lv_nmos w=1u l=8u
XNb4 db vbn_ptat nr vss sg13_lv_nmos w=1u l=8u
XNb5 db vbn_ptat nr vss sg13_lv_nmos w=1u l=8u
XNb6 db vbn_ptat nr vss sg13_lv_nmos w=1u l=8u
XNb7 db vbn_ptat nr vss sg13_lv_nmos w=1u l=8u
XNb8 db vbn_ptat nr vss sg13_lv_nmos w=1u l=8u
* R_p: rppd serpentine, w=0.5u, 96 legs of 40u (b = 95 bends), ~2.0 MOhm at typ:
* n*UT*ln(8) = 65 mV across it at 33 nA.
XRp nr vss vss rppd w=0.5u l=40u b=95
* ---- start-up ------------------------------------------------------------------------------
* Kick: min width, l=4u limits the kick to 1.1-1.9 uA into vbn_ptat; it ends (kn past vdd/2)
* 0.1-0.8 us after pd release. The mirror lines overshoot to 11-16x I_ptat meanwhile.
XKick dk kn vdd vdd sg13_lv_pmos w=0.15u l=4u
XKsw dk pd vbn_ptat vdd sg13_lv_pmos w=0.15u l=0.5u
* Sense: a copy of the unit PMOS, charges kn with ~I_ptat once the core runs.
XSense ds vbp_ptat vdd vdd sg13_lv_pmos w=1u l=4u
XSsw ds pd kn vdd sg13_lv_pmos w=0.15u l=0.5u
* Hold: two min-width l=8u NMOS in series, gates at pd: pull kn low in power-down; in operation
* their off leakage (the stack keeps it under 1 nA at fast, 80 C) is the start-up residual.
XHold1 kn pd xh vss sg13_lv_nmos w=0.15u l=8u
XHold2 xh pd vss vss sg13_lv_nmos w=0.15u l=8u
* Ck: 54 fF holds kn near vss while the supply ramps (sense drain and well coupling).
XCk kn vss cap_cmim w=6u l=6u
.ends
