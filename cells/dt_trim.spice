* dt_trim: Drytick's 6-bit trim mirror (the architecture, "How the frequency is set" and
* "Power, leakage and area budgets").
*
* Sums I_ref = I_vth - s*I_ptat in one NMOS summing diode of 63 unit devices, and sinks
*   idrv = I_ref * (38 + code) / 63  =  0.603 ... 1.603 x I_ref, steps of 1/(38+code)
* out of the ring's PMOS diode. A fixed leg of 38 units is always on; bit k adds 2^k units.
* Each leg is one multi-finger device of the unit (see below).
*
* Switching is at the drains only: each bit's units steer either to idrv or to a dump node held
* at the same voltage, through two NMOS switches whose gates swing together (they overlap around mid-swing, so a
* leg's drain is never left open while the code changes); the gate line vg never moves on a code
* step. In power-down every drain is opened (input mirrors, summing-diode link, fixed leg, bit
* legs): vg floats at its last voltage and no current flows.
*
* Ports: vdd vss pd vbp_vth vbp_ptat vbn_ptat d0 d1 d2 d3 d4 d5 idrv
* vbp_ptat is not used in this cut: the measured residual needed the subtracting path (vbn_ptat),
* the architecture's reserve; the port stays so that the adding path can come back.

* Trim units: sg13_lv_nmos w=1u l=4u, weak inversion at ~1.3 nA (I_ref/63). A leg of n units is
* one device of n fingers of the unit (w=n*1u, ng=n): the kit's mismatch model draws one threshold
* shift for it with sigma scaled by 1/sqrt(w*l), the same spread as n separate units summed (its
* absolute width term, 4 nm, is negligible at 1u). One device a leg instead of 164 separate unit
* instances makes the whole-macro transient ~1.8x faster, which the 1.4 ms start-up bench needs
* for CI. 4 um^2 a unit gives ~5.8% sigma a unit (kit: 3.9 mV*um); the architecture's 3% needs
* ~4x the area and so ~4x the gate line's capacitance: pending with the wake boost.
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

* One bit's steering pair: on = d & !pd -> leg to the cascoded node ic (port out);
* dump = !d & !pd -> leg to the dump node dc, held at ic's voltage (port dump_node).
* Switches w=0.5u l=0.5u: on-resistance is negligible at nA, l=0.5u cuts leakage.
.subckt dt_trim_steer d pd leg out dump_node vdd vss
Xinv d db vdd vss dt_trim_inv
Xon db pd on vdd vss dt_trim_nor2
Xdump d pd dump vdd vss dt_trim_nor2
XSon out on leg vss sg13_lv_nmos w=0.5u l=0.5u
XSdump dump_node dump leg vss sg13_lv_nmos w=0.5u l=0.5u
.ends

.subckt dt_trim vdd vss pd vbp_vth vbp_ptat vbn_ptat d0 d1 d2 d3 d4 d5 idrv
* power-down inverter
Xpdb pd pdb vdd vss dt_trim_inv

* Input mirrors into the summing node. Pv is a copy of the threshold loop's unit PMOS (w=1u l=4u
* carries I_vth 1:1). The PTAT share is SUBTRACTED (the architecture's reserve NMOS path): with
* the ring's trip sensor at Mr's density, the macro's frequency measured at a held code still
* rose with temperature without any share (-0.4% at -10 C, +8.7% at 80 C, typ), so adding PTAT
* made it worse. Ns, half of dt_ptat's unit NMOS (w=1u l=8u carries I_ptat), takes I_ptat/2 out
* of the summing node: -10/27/80 C then gave +3.0/0/+2.5% (see the failure notes).
XPv pv vbp_vth vdd vdd sg13_lv_pmos w=1u l=4u ng=1
XNs ns vbn_ptat vss vss sg13_lv_nmos w=0.5u l=8u
XSns sc pdb ns vss sg13_lv_nmos w=0.5u l=0.5u
* drain switches, off in power-down (gate at pd): short and wide, never in the way at 1.08 V
XSv sc pd pv vdd sg13_lv_pmos w=0.5u l=0.13u

* Cascode. The units run in deep weak inversion (V_GS ~0.1 V at 2 nA) where a bare unit's
* current rises ~45% from V_DS = 0.1 V to 0.65 V (drain-induced lowering; measured, see the
* failure notes), so idrv would follow the ring diode's voltage and so VDD. Mcd, diode-connected
* on top of the summing diode, makes sc = vg + V_GS(Mcd); Mcas (same size) holds the common
* drain node ic of the selected legs at sc - V_GS(Mcas) ~ vg, the summing diode's own V_DS.
* w=1u l=2u: ~0.2 V of V_GS at 100-130 nA, so sc ~0.3 V leaves the PMOS inputs ~0.3 V of V_SD
* beyond saturation at 1.08 V.
XMcd sc sc sum vss sg13_lv_nmos w=1u l=2u
XMcas idrv sc ic vss sg13_lv_nmos w=1u l=2u
* Dump cascode: the unselected legs sink into dc, which Mcas2 (same gate) holds at ic's voltage.
* Dumping straight to vdd left each off "on" switch with ~0.7 V across it, and its leakage into
* ic raised idrv by ~20% at 80 C (see the failure notes).
XMcas2 vdd sc dc vss sg13_lv_nmos w=1u l=2u

* Summing diode: 63 units (the architecture's denominator), gate-drain link opened in
* power-down so that vg floats at its last voltage rather than falling to vss.
XMd sum vg vss vss sg13_lv_nmos w=63u l=4u ng=63
XSlink vg pdb sum vss sg13_lv_nmos w=0.5u l=0.5u

* Fixed leg: 38 units, to ic (so to idrv) while not in power-down.
XMf lf vg vss vss sg13_lv_nmos w=38u l=4u ng=38
XSf ic pdb lf vss sg13_lv_nmos w=0.5u l=0.5u

* Bit legs: 2^k units each, steered at the drain.
XMl0 l0 vg vss vss sg13_lv_nmos w=1u l=4u ng=1
XMl1 l1 vg vss vss sg13_lv_nmos w=2u l=4u ng=2
XMl2 l2 vg vss vss sg13_lv_nmos w=4u l=4u ng=4
XMl3 l3 vg vss vss sg13_lv_nmos w=8u l=4u ng=8
XMl4 l4 vg vss vss sg13_lv_nmos w=16u l=4u ng=16
XMl5 l5 vg vss vss sg13_lv_nmos w=32u l=4u ng=32
Xs0 d0 pd l0 ic dc vdd vss dt_trim_steer
Xs1 d1 pd l1 ic dc vdd vss dt_trim_steer
Xs2 d2 pd l2 ic dc vdd vss dt_trim_steer
Xs3 d3 pd l3 ic dc vdd vss dt_trim_steer
Xs4 d4 pd l4 ic dc vdd vss dt_trim_steer
Xs5 d5 pd l5 ic dc vdd vss dt_trim_steer
.ends
