* dt_buf: restoring output buffer, clk = !osc & !pd

.subckt dt_buf vdd vss pd osc clk
* stage 1, NOR2 of osc and pd
* osc ramps up slowly, so l=4u bounds the crowbar near mid-swing to ~0.1 uA. pd also opens the
* PMOS stack, so an osc left at mid-level in power-down draws nothing.
XP1a m1 pd vdd vdd sg13_lv_pmos w=0.3u l=4u
XP1b n1 osc m1 vdd sg13_lv_pmos w=0.3u l=4u
XN1a n1 osc vss vss sg13_lv_nmos w=0.15u l=4u
* minimum area, its gate tunnels from pd
XN1b n1 pd vss vss sg13_lv_nmos w=0.15u l=0.13u

* stage 2
* n2 is high in power-down; the lv NMOS leaks least at l=0.13u
XP2 n2 n1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XN2 n2 n1 vss vss sg13_lv_nmos w=0.15u l=0.13u

* stage 3, drives the logic's clock pin and a few fF of wire
* the PMOS is off in power-down; l=0.3u leaks a sixth of l=0.13u
XP3 clk n2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u
XN3 clk n2 vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends dt_buf
