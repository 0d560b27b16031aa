* dt_buf: Drytick's restoring output buffer (the architecture, "Blocks and ports").
*
* osc is a ring node: a slow starved ramp up (~1 V/us) and a faster fall. clk is a full-swing
* copy, clk = !osc & !pd: held low in power-down, as the architecture asks.
* Stage 1 is a NOR2 of osc and pd. Its input moves slowly, so it is long-channel to bound the
* crowbar current while osc crosses mid-supply; pd also opens its PMOS stack, so an osc left
* at mid-level in power-down draws nothing. Stages 2 and 3 see stage 1's much faster edge and
* are near minimum size, with l=0.5u to keep the off-leakage low at fast, 80 C.
* Ports: vdd vss pd osc clk
.subckt dt_buf vdd vss pd osc clk
* stage 1: NOR2(osc, pd) -> n1 = !osc & !pd. l=4u: ~0.1 uA peak crowbar at mid-swing.
XP1a m1 pd vdd vdd sg13_lv_pmos w=0.3u l=4u
XP1b n1 osc m1 vdd sg13_lv_pmos w=0.3u l=4u
XN1a n1 osc vss vss sg13_lv_nmos w=0.15u l=4u
* pd pull-down: short, it only has to win when pd is high
XN1b n1 pd vss vss sg13_lv_nmos w=0.15u l=0.5u
* stage 2: n2 = !n1
XP2 n2 n1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XN2 n2 n1 vss vss sg13_lv_nmos w=0.15u l=0.5u
* stage 3: clk = !n2 = n1; drives dt_cal's clock pin and a few fF of wire
XP3 clk n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XN3 clk n2 vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
