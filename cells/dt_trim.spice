* dt_trim: Drytick's 6-bit trim mirror (the architecture, "How the frequency is set" and
* "Power, leakage and area budgets").
*
* Sums I_ref = I_vth + s*I_ptat in one NMOS summing diode of 63 unit devices, and sinks
*   idrv = I_ref * (38 + code) / 63  =  0.603 ... 1.603 x I_ref, steps of 1/(38+code)
* out of the ring's PMOS diode. A fixed leg of 38 units is always on; bit k adds 2^k units.
* Every unit is its own instance (hierarchy below), so each carries its own mismatch draw.
*
* Switching is at the drains only: each bit's units steer either to idrv or to a dump node at
* vdd, through two NMOS switches whose gates swing together (they overlap around mid-swing, so a
* leg's drain is never left open while the code changes); the gate line vg never moves on a code
* step. In power-down every drain is opened (input mirrors, summing-diode link, fixed leg, bit
* legs): vg floats at its last voltage and no current flows.
*
* Ports: vdd vss pd vbp_vth vbp_ptat vbn_ptat d0 d1 d2 d3 d4 d5 idrv
* vbn_ptat is the reserve subtracting path of the architecture (an NMOS mirror of I_ptat); the
* measured residual has not needed it, so it is not connected to a device in this cut.

* One trim unit: weak inversion at ~2 nA (I_ref/63). w/l = 1u/4u: 4 um^2 of gate keeps the
* unit's current spread near the 3% budget (trim_mc measures it), and keeps the whole gate line
* near 6 pF so that the summing current recharges it within the armed-time budget.
.subckt dt_trim_u1 d g s
XM d g s s sg13_lv_nmos w=1u l=4u ng=1
.ends
.subckt dt_trim_u2 d g s
X0 d g s dt_trim_u1
X1 d g s dt_trim_u1
.ends
.subckt dt_trim_u4 d g s
X0 d g s dt_trim_u2
X1 d g s dt_trim_u2
.ends
.subckt dt_trim_u8 d g s
X0 d g s dt_trim_u4
X1 d g s dt_trim_u4
.ends
.subckt dt_trim_u16 d g s
X0 d g s dt_trim_u8
X1 d g s dt_trim_u8
.ends
.subckt dt_trim_u32 d g s
X0 d g s dt_trim_u16
X1 d g s dt_trim_u16
.ends

* NOR2 for the switch drives: long L keeps off-leakage low at fast, 80 C (power-down budget);
* speed is irrelevant (the code changes once per 200 us window).
.subckt dt_trim_nor2 a b y vdd vss
XP1 m a vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XP2 y b m vdd sg13_lv_pmos w=0.3u l=0.5u
XN1 y a vss vss sg13_lv_nmos w=0.3u l=0.5u
XN2 y b vss vss sg13_lv_nmos w=0.3u l=0.5u
.ends
.subckt dt_trim_inv a y vdd vss
XP y a vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XN y a vss vss sg13_lv_nmos w=0.3u l=0.5u
.ends

* One bit's steering pair: on = d & !pd -> leg to the cascoded node ic (port out); dump = !d & !pd -> leg to vdd.
* Switches w=0.5u l=0.5u: on-resistance is negligible at nA, l=0.5u cuts leakage.
.subckt dt_trim_steer d pd leg out vdd vss
Xinv d db vdd vss dt_trim_inv
Xon db pd on vdd vss dt_trim_nor2
Xdump d pd dump vdd vss dt_trim_nor2
XSon out on leg vss sg13_lv_nmos w=0.5u l=0.5u
XSdump vdd dump leg vss sg13_lv_nmos w=0.5u l=0.5u
.ends

.subckt dt_trim vdd vss pd vbp_vth vbp_ptat vbn_ptat d0 d1 d2 d3 d4 d5 idrv
* power-down inverter
Xpdb pd pdb vdd vss dt_trim_inv

* Input mirrors into the summing node. Pv is the threshold loop's unit PMOS (w=1u l=4u carries
* I_vth 1:1). Pp copies a share s of I_ptat: w=0.8u of the PTAT unit PMOS (1u/4u) gives
* s*I_ptat ~ 0.4 I_vth (the overdrive share at V_GS(Mr) ~0.28 V), set by tempco at typ.
XPv pv vbp_vth vdd vdd sg13_lv_pmos w=1u l=4u ng=1
XPp pp vbp_ptat vdd vdd sg13_lv_pmos w=1.2u l=4u ng=1
* drain switches, off in power-down (gate at pd): short and wide, never in the way at 1.08 V
XSv sc pd pv vdd sg13_lv_pmos w=0.5u l=0.13u
XSp sc pd pp vdd sg13_lv_pmos w=0.5u l=0.13u

* Cascode. The units run in deep weak inversion (V_GS ~0.1 V at 2 nA) where a bare unit's
* current rises ~45% from V_DS = 0.1 V to 0.65 V (drain-induced lowering; measured, see the
* failure notes), so idrv would follow the ring diode's voltage and so VDD. Mcd, diode-connected
* on top of the summing diode, makes sc = vg + V_GS(Mcd); Mcas (same size) holds the common
* drain node ic of the selected legs at sc - V_GS(Mcas) ~ vg, the summing diode's own V_DS.
* w=1u l=2u: ~0.2 V of V_GS at 100-130 nA, so sc ~0.3 V leaves the PMOS inputs ~0.3 V of V_SD
* beyond saturation at 1.08 V.
XMcd sc sc sum vss sg13_lv_nmos w=1u l=2u
XMcas idrv sc ic vss sg13_lv_nmos w=1u l=2u

* Summing diode: 63 units (the architecture's denominator), gate-drain link opened in
* power-down so that vg floats at its last voltage rather than falling to vss.
Xd sum vg vss dt_trim_u32
Xd16 sum vg vss dt_trim_u16
Xd8 sum vg vss dt_trim_u8
Xd4 sum vg vss dt_trim_u4
Xd2 sum vg vss dt_trim_u2
Xd1 sum vg vss dt_trim_u1
XSlink vg pdb sum vss sg13_lv_nmos w=0.5u l=0.5u

* Fixed leg: 38 units, to ic (so to idrv) while not in power-down.
Xf32 lf vg vss dt_trim_u32
Xf4 lf vg vss dt_trim_u4
Xf2 lf vg vss dt_trim_u2
XSf ic pdb lf vss sg13_lv_nmos w=0.5u l=0.5u

* Bit legs: 2^k units each, steered at the drain.
Xl0 l0 vg vss dt_trim_u1
Xl1 l1 vg vss dt_trim_u2
Xl2 l2 vg vss dt_trim_u4
Xl3 l3 vg vss dt_trim_u8
Xl4 l4 vg vss dt_trim_u16
Xl5 l5 vg vss dt_trim_u32
Xs0 d0 pd l0 ic vdd vss dt_trim_steer
Xs1 d1 pd l1 ic vdd vss dt_trim_steer
Xs2 d2 pd l2 ic vdd vss dt_trim_steer
Xs3 d3 pd l3 ic vdd vss dt_trim_steer
Xs4 d4 pd l4 ic vdd vss dt_trim_steer
Xs5 d5 pd l5 ic vdd vss dt_trim_steer
.ends
