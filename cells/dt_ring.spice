* dt_ring: five-stage current-starved ring

.subckt dt_ring_stage vdd vss pd idrv vbl xin din r dout xout
* ramp source, 1:1 copy of the drive diode
XMS a idrv vdd vdd sg13_lv_pmos w=1u l=5u

* power-down switch
* never switches while running, so it can be long: stage 0 leaks through it in power-down
XMP b pd a vdd sg13_lv_pmos w=0.3u l=0.5u

* ramp and stop switches
* small, so that their channel charge hardly disturbs the ramp
XMW c xin b vdd sg13_lv_pmos w=0.3u l=0.13u
XMT r xout c vdd sg13_lv_pmos w=0.3u l=0.13u

* ramp reset
* minimum length on purpose: this kit's lv NMOS leaks least at l=0.13u (reverse short-channel
* effect), so the off reset steals least from the ramp
XMR r xin vss vss sg13_lv_nmos w=0.3u l=0.13u

* load capacitor, ~0.165 pF: sized with the drawn stage's own wiring for a typical code near 30
XC r vss cap_cmim w=10.45u l=10.45u

* trip sensor
* MN carries I_ref at every code, at Mr's length and 1.4 times its width, so V_trip is V_GS(Mr)
* plus n*UT*ln((1 + I_ptat/(2*I_vth))/1.4). That term grows with the PTAT share, which keeps the
* PTAT share's over- and under-compensation at fast and slow small.
* MN is wider than Mr because the drawn sense node's wiring adds a delay that grows with UT, and
* -n*UT*ln(1.4) offsets it.
* MNC is a self-cascode 27x wider in W/L that holds MN's drain near 3 UT, so V_trip does not
* follow vdd through drain-induced barrier lowering.
XMN h r vss vss sg13_lv_nmos w=0.7u l=8u
XMNC f r h vss sg13_lv_nmos w=0.7u l=0.3u

* sensor enable, off while the previous stage has tripped
* Its gate tunnels ~1.4 nA from din in power-down at fast, 80 C, but a smaller one shifts f by
* +5% and doubles the ring's supply drift through its coupling into dout. A MIM load on dout
* did not restore it.
XME dout din f vss sg13_lv_nmos w=1u l=0.3u

* sensor load, I_ref from the ring's load line, opened once xout is high
* Loaded from idrv, V_trip moved with ln(idrv) and the held-code drift with the code.
* XMLS at l=0.3u: an off switch at l=0.13u passes ~1 nA from a conducting XML.
XML e vbl vdd vdd sg13_lv_pmos w=1u l=4u
XMLS dout xout e vdd sg13_lv_pmos w=0.3u l=0.3u

* sense-node pull-up
XMU dout din vdd vdd sg13_lv_pmos w=0.3u l=0.3u

* output inverter
* the pull-up is starved by a small copy of the drive diode, so the crowbar stays below ~I while
* dout moves slowly. XMIN at l=0.13u leaks a quarter of what it did at l=0.3u.
XMIS g idrv vdd vdd sg13_lv_pmos w=0.3u l=2u
XMIP xout dout g vdd sg13_lv_pmos w=0.3u l=0.3u
XMIN xout dout vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends dt_ring_stage

.subckt dt_ring_load vdd vss pd vbp_vth vbp_ptat vbl
* XLV and the pair XLP1, XLP2 are the trim's input copies again, the generators' w=1u l=4u units.
* XLN and XLM mirror their sum into the line's own diode XLD, so each generator's gate line carries
* one copy more, not five, and recovers from power-down as fast as before.
* XLN and XLM are long and narrow, so their V_GS stays above 4 UT at fast, 80 C.
XLV la vbp_vth vdd vdd sg13_lv_pmos w=1u l=4u
XLP1 lp vbp_ptat vdd vdd sg13_lv_pmos w=1u l=4u
XLP2 la vbp_ptat lp vdd sg13_lv_pmos w=1u l=4u
XLS ln pd la vdd sg13_lv_pmos w=0.5u l=1u
XLN ln ln vss vss sg13_lv_nmos w=0.5u l=16u
XLM vbl ln vss vss sg13_lv_nmos w=0.5u l=16u
XLD vbl vbl vdd vdd sg13_lv_pmos w=1u l=4u
.ends dt_ring_load

.subckt dt_ring vdd vss pd idrv vbp_vth vbp_ptat osc
* drive diode
* long and 5 um^2 so that the stage sources match it
XMD idrv idrv vdd vdd sg13_lv_pmos w=1u l=5u

* sensor load line, I_ref = I_vth + I_ptat/2
Xload vdd vss pd vbp_vth vbp_ptat vbl dt_ring_load

* pd inverter for the PMOS clamps
XMPDP pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XMPDN pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u

* stages
Xstage0 vdd vss pd idrv vbl x4 d4 r0 d0 osc dt_ring_stage
Xstage1 vdd vss pd idrv vbl osc d0 r1 d1 x1 dt_ring_stage
Xstage2 vdd vss pd idrv vbl x1 d1 r2 d2 x2 dt_ring_stage
Xstage3 vdd vss pd idrv vbl x2 d2 r3 d3 x3 dt_ring_stage
Xstage4 vdd vss pd idrv vbl x3 d3 r4 d4 x4 dt_ring_stage

* power-down state
* d0 high, d1 and d3 low, x1 and x3 high, r0 low: the running ring just as stage 0 starts its
* ramp, so the ring restarts with a whole period. The starved pull-ups cannot hold x1 and x3 once
* idrv is unbiased, hence the PMOS clamps. The NMOS clamps have minimum area because their gates
* tunnel from pd.
XMK0 d0 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.3u
XMK1 d1 pd vss vss sg13_lv_nmos w=0.15u l=0.13u
XMK3 d3 pd vss vss sg13_lv_nmos w=0.15u l=0.13u
XMK2 x1 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.3u
XMK4 x3 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.3u
XMK5 r0 pd vss vss sg13_lv_nmos w=0.15u l=0.13u

* start-up
* Without help the ring can sit with every ramp charged, every d near 0.47 V and every x low,
* drawing ~6 uA a stage. A running ring never has all five x low, so a NOR of the x outputs
* resets r0 in that state only and the ring falls into its power-down state, then runs.
XMQ0 q1 osc vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMQ1 q2 x1 q1 vdd sg13_lv_pmos w=0.15u l=0.13u
XMQ2 q3 x2 q2 vdd sg13_lv_pmos w=0.15u l=0.13u
XMQ3 q4 x3 q3 vdd sg13_lv_pmos w=0.15u l=0.13u
XMQ4 nst x4 q4 vdd sg13_lv_pmos w=0.15u l=0.13u
XMQN0 nst osc vss vss sg13_lv_nmos w=0.15u l=0.13u
XMQN1 nst x1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMQN2 nst x2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMQN3 nst x3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMQN4 nst x4 vss vss sg13_lv_nmos w=0.15u l=0.13u

* r0 reset by the NOR
* minimum size on purpose: a longer device leaks more at fast, 80 C and slows stage 0's ramp
XMQR r0 nst vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends dt_ring
