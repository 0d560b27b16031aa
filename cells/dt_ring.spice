* dt_ring: five-stage current-starved ring of the Drytick clock macro (IHP SG13G2, sg13_lv).
* Ports: vdd vss pd idrv osc.  pd is active high.
*   idrv: drain of the PMOS drive diode MD (source vdd, gate = drain = idrv). The trim block sinks
*         the drive current I (about 80 nA at the nominal code) out of this node; every current
*         source of the ring mirrors it 1:1.
*   osc:  the output of stage 0, full swing (vss..vdd), fast edges; about 40% high, 60% low.
*         Low while pd is high.
*
* How a stage works (stage k, input x(k-1), output x(k); the ring has five inverting stages):
*   x(k-1) falls -> MR releases r(k) and MW closes: the mirrored source MS charges C_L on r(k) at
*   I/C_L. The trip sensor MN (same size as the threshold reference Mr, w=0.5u l=8u, and the same
*   current I from its load ML, so the same current density) turns on when r(k) reaches
*   V_trip ~ V_GS(Mr) plus a small overdrive; node d(k) falls and x(k) rises. x(k) opens MT (the
*   ramp stops, no current is wasted after the trip) and MLS (the load turns off, so d(k) is held
*   low by MN with no static current). x(k) rising resets the next stage's ramp; d(k) low pulls
*   the next stage's d node high through MU and opens its sensor path through ME at the same time
*   (no fight), so x(k+1) falls and stage k+2 starts to ramp. One stage ramps at a time:
*       T = 5*C_L*(V_trip + u*n*UT)/I  (the architecture, 'How the frequency is set'),
*   with the trip sensor split from the reset device MR, so u stays small.
* Power-down: MP opens every stage's source; clamps hold d0 high, d1 and d3 low, x1 and x3 high
*   and r0 low.
*   That is the state of the running ring just as stage 0 starts its ramp, so the ring restarts
*   with a whole period (first period within 2% of the steady one at typ, slow and fast with
*   idrv held). With idrv unbiased only leakage flows: ~1 nA at typ, ~20 nA at fast, 80 C
*   (lv NMOS off-current; by single-device estimates mostly stage 0's sensor, MIN1 and MIN3).
* Start-up: without help the ring has a DC state with every ramp charged, every d at ~0.47 V and
*   every x low (~6 uA crowbar a stage) that it does not leave. A running ring never has all five
*   x low, so a 5-input NOR of the x outputs resets r0 in that state only and the ring falls into
*   its power-down state, then runs; the NOR is idle while running and in power-down.
.subckt dt_ring vdd vss pd idrv osc
* drive diode: long and 5 um^2 so that the stage sources match it (output resistance, mismatch)
XMD idrv idrv vdd vdd sg13_lv_pmos w=1u l=5u
* pd inverter for the PMOS clamps (digital input, no slow edges)
XMPDP pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XMPDN pdb pd vss vss sg13_lv_nmos w=0.3u l=0.5u

* ---- stage 0: input x4, ramp r0, sense node d0, output osc
* ramp source: 1:1 copy of MD, long L for a flat I over the supply range
XMS0 a0 idrv vdd vdd sg13_lv_pmos w=1u l=5u
* power-down switch, then ramp switch (on while x4 low), then stop switch (off once osc rises);
* small devices so that their channel charge hardly disturbs the ramp
XMP0 b0 pd a0 vdd sg13_lv_pmos w=0.3u l=0.13u
XMW0 c0 x4 b0 vdd sg13_lv_pmos w=0.3u l=0.13u
XMT0 r0 osc c0 vdd sg13_lv_pmos w=0.3u l=0.13u
* ramp reset while x4 is high: resets C_L in a few ns; l=0.3u keeps its leakage off the ramp
XMR0 r0 x4 vss vss sg13_lv_nmos w=0.3u l=0.3u
* load capacitor C_L = 9.6u x 9.6u of cap_cmim, ~0.14 pF: ~305 kHz at code 25 in the whole macro
* at typ (idrv ~76 nA), so the calibrated codes fall near 15 (fast) to 37 (slow)
XC0 r0 vss cap_cmim w=9.6u l=9.6u
* trip sensor MN: Mr's size (w=0.5u l=8u) near Mr's current, so V_trip tracks V_GS(Mr) over
* temperature (at w=1u l=2u it fell 44 mV from 27 to 80 C against Mr's 30 mV). MNC, on the same gate
* and 27x wider in W/L, holds MN's drain at ~3.3 UT whatever vdd is (self-cascode): MN then
* works like Mr (drain low) and its V_trip does not move with vdd through drain-induced lowering
XMN0 h0 r0 vss vss sg13_lv_nmos w=0.5u l=8u
XMNC0 f0 r0 h0 vss sg13_lv_nmos w=0.5u l=0.3u
* sensor enable: off while d4 is low (the previous stage has tripped), together with MU
XME0 d0 d4 f0 vss sg13_lv_nmos w=1u l=0.3u
* sensor load: 1:1 copy of MD, opened by MLS once osc is high
XML0 e0 idrv vdd vdd sg13_lv_pmos w=1u l=5u
XMLS0 d0 osc e0 vdd sg13_lv_pmos w=0.3u l=0.13u
* sense-node pull-up while d4 is low
XMU0 d0 d4 vdd vdd sg13_lv_pmos w=0.3u l=0.3u
* output inverter, its pull-up starved by a small copy of MD (crowbar <= ~I while d0 is slow)
XMIS0 g0 idrv vdd vdd sg13_lv_pmos w=0.3u l=2u
XMIP0 osc d0 g0 vdd sg13_lv_pmos w=0.3u l=0.3u
XMIN0 osc d0 vss vss sg13_lv_nmos w=0.3u l=0.3u
* ---- stage 1: input osc, ramp r1, sense node d1, output x1
* ramp source: 1:1 copy of MD, long L for a flat I over the supply range
XMS1 a1 idrv vdd vdd sg13_lv_pmos w=1u l=5u
* power-down switch, then ramp switch (on while osc low), then stop switch (off once x1 rises);
* small devices so that their channel charge hardly disturbs the ramp
XMP1 b1 pd a1 vdd sg13_lv_pmos w=0.3u l=0.13u
XMW1 c1 osc b1 vdd sg13_lv_pmos w=0.3u l=0.13u
XMT1 r1 x1 c1 vdd sg13_lv_pmos w=0.3u l=0.13u
* ramp reset while osc is high: resets C_L in a few ns; l=0.3u keeps its leakage off the ramp
XMR1 r1 osc vss vss sg13_lv_nmos w=0.3u l=0.3u
* load capacitor C_L = 9.6u x 9.6u of cap_cmim, ~0.14 pF: ~305 kHz at code 25 in the whole macro
* at typ (idrv ~76 nA), so the calibrated codes fall near 15 (fast) to 37 (slow)
XC1 r1 vss cap_cmim w=9.6u l=9.6u
* trip sensor MN: Mr's size (w=0.5u l=8u) near Mr's current, so V_trip tracks V_GS(Mr) over
* temperature (at w=1u l=2u it fell 44 mV from 27 to 80 C against Mr's 30 mV). MNC, on the same gate
* and 27x wider in W/L, holds MN's drain at ~3.3 UT whatever vdd is (self-cascode): MN then
* works like Mr (drain low) and its V_trip does not move with vdd through drain-induced lowering
XMN1 h1 r1 vss vss sg13_lv_nmos w=0.5u l=8u
XMNC1 f1 r1 h1 vss sg13_lv_nmos w=0.5u l=0.3u
* sensor enable: off while d0 is low (the previous stage has tripped), together with MU
XME1 d1 d0 f1 vss sg13_lv_nmos w=1u l=0.3u
* sensor load: 1:1 copy of MD, opened by MLS once x1 is high
XML1 e1 idrv vdd vdd sg13_lv_pmos w=1u l=5u
XMLS1 d1 x1 e1 vdd sg13_lv_pmos w=0.3u l=0.13u
* sense-node pull-up while d0 is low
XMU1 d1 d0 vdd vdd sg13_lv_pmos w=0.3u l=0.3u
* output inverter, its pull-up starved by a small copy of MD (crowbar <= ~I while d1 is slow)
XMIS1 g1 idrv vdd vdd sg13_lv_pmos w=0.3u l=2u
XMIP1 x1 d1 g1 vdd sg13_lv_pmos w=0.3u l=0.3u
XMIN1 x1 d1 vss vss sg13_lv_nmos w=0.3u l=0.3u
* ---- stage 2: input x1, ramp r2, sense node d2, output x2
* ramp source: 1:1 copy of MD, long L for a flat I over the supply range
XMS2 a2 idrv vdd vdd sg13_lv_pmos w=1u l=5u
* power-down switch, then ramp switch (on while x1 low), then stop switch (off once x2 rises);
* small devices so that their channel charge hardly disturbs the ramp
XMP2 b2 pd a2 vdd sg13_lv_pmos w=0.3u l=0.13u
XMW2 c2 x1 b2 vdd sg13_lv_pmos w=0.3u l=0.13u
XMT2 r2 x2 c2 vdd sg13_lv_pmos w=0.3u l=0.13u
* ramp reset while x1 is high: resets C_L in a few ns; l=0.3u keeps its leakage off the ramp
XMR2 r2 x1 vss vss sg13_lv_nmos w=0.3u l=0.3u
* load capacitor C_L = 9.6u x 9.6u of cap_cmim, ~0.14 pF: ~305 kHz at code 25 in the whole macro
* at typ (idrv ~76 nA), so the calibrated codes fall near 15 (fast) to 37 (slow)
XC2 r2 vss cap_cmim w=9.6u l=9.6u
* trip sensor MN: Mr's size (w=0.5u l=8u) near Mr's current, so V_trip tracks V_GS(Mr) over
* temperature (at w=1u l=2u it fell 44 mV from 27 to 80 C against Mr's 30 mV). MNC, on the same gate
* and 27x wider in W/L, holds MN's drain at ~3.3 UT whatever vdd is (self-cascode): MN then
* works like Mr (drain low) and its V_trip does not move with vdd through drain-induced lowering
XMN2 h2 r2 vss vss sg13_lv_nmos w=0.5u l=8u
XMNC2 f2 r2 h2 vss sg13_lv_nmos w=0.5u l=0.3u
* sensor enable: off while d1 is low (the previous stage has tripped), together with MU
XME2 d2 d1 f2 vss sg13_lv_nmos w=1u l=0.3u
* sensor load: 1:1 copy of MD, opened by MLS once x2 is high
XML2 e2 idrv vdd vdd sg13_lv_pmos w=1u l=5u
XMLS2 d2 x2 e2 vdd sg13_lv_pmos w=0.3u l=0.13u
* sense-node pull-up while d1 is low
XMU2 d2 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u
* output inverter, its pull-up starved by a small copy of MD (crowbar <= ~I while d2 is slow)
XMIS2 g2 idrv vdd vdd sg13_lv_pmos w=0.3u l=2u
XMIP2 x2 d2 g2 vdd sg13_lv_pmos w=0.3u l=0.3u
XMIN2 x2 d2 vss vss sg13_lv_nmos w=0.3u l=0.3u
* ---- stage 3: input x2, ramp r3, sense node d3, output x3
* ramp source: 1:1 copy of MD, long L for a flat I over the supply range
XMS3 a3 idrv vdd vdd sg13_lv_pmos w=1u l=5u
* power-down switch, then ramp switch (on while x2 low), then stop switch (off once x3 rises);
* small devices so that their channel charge hardly disturbs the ramp
XMP3 b3 pd a3 vdd sg13_lv_pmos w=0.3u l=0.13u
XMW3 c3 x2 b3 vdd sg13_lv_pmos w=0.3u l=0.13u
XMT3 r3 x3 c3 vdd sg13_lv_pmos w=0.3u l=0.13u
* ramp reset while x2 is high: resets C_L in a few ns; l=0.3u keeps its leakage off the ramp
XMR3 r3 x2 vss vss sg13_lv_nmos w=0.3u l=0.3u
* load capacitor C_L = 9.6u x 9.6u of cap_cmim, ~0.14 pF: ~305 kHz at code 25 in the whole macro
* at typ (idrv ~76 nA), so the calibrated codes fall near 15 (fast) to 37 (slow)
XC3 r3 vss cap_cmim w=9.6u l=9.6u
* trip sensor MN: Mr's size (w=0.5u l=8u) near Mr's current, so V_trip tracks V_GS(Mr) over
* temperature (at w=1u l=2u it fell 44 mV from 27 to 80 C against Mr's 30 mV). MNC, on the same gate
* and 27x wider in W/L, holds MN's drain at ~3.3 UT whatever vdd is (self-cascode): MN then
* works like Mr (drain low) and its V_trip does not move with vdd through drain-induced lowering
XMN3 h3 r3 vss vss sg13_lv_nmos w=0.5u l=8u
XMNC3 f3 r3 h3 vss sg13_lv_nmos w=0.5u l=0.3u
* sensor enable: off while d2 is low (the previous stage has tripped), together with MU
XME3 d3 d2 f3 vss sg13_lv_nmos w=1u l=0.3u
* sensor load: 1:1 copy of MD, opened by MLS once x3 is high
XML3 e3 idrv vdd vdd sg13_lv_pmos w=1u l=5u
XMLS3 d3 x3 e3 vdd sg13_lv_pmos w=0.3u l=0.13u
* sense-node pull-up while d2 is low
XMU3 d3 d2 vdd vdd sg13_lv_pmos w=0.3u l=0.3u
* output inverter, its pull-up starved by a small copy of MD (crowbar <= ~I while d3 is slow)
XMIS3 g3 idrv vdd vdd sg13_lv_pmos w=0.3u l=2u
XMIP3 x3 d3 g3 vdd sg13_lv_pmos w=0.3u l=0.3u
XMIN3 x3 d3 vss vss sg13_lv_nmos w=0.3u l=0.3u
* ---- stage 4: input x3, ramp r4, sense node d4, output x4
* ramp source: 1:1 copy of MD, long L for a flat I over the supply range
XMS4 a4 idrv vdd vdd sg13_lv_pmos w=1u l=5u
* power-down switch, then ramp switch (on while x3 low), then stop switch (off once x4 rises);
* small devices so that their channel charge hardly disturbs the ramp
XMP4 b4 pd a4 vdd sg13_lv_pmos w=0.3u l=0.13u
XMW4 c4 x3 b4 vdd sg13_lv_pmos w=0.3u l=0.13u
XMT4 r4 x4 c4 vdd sg13_lv_pmos w=0.3u l=0.13u
* ramp reset while x3 is high: resets C_L in a few ns; l=0.3u keeps its leakage off the ramp
XMR4 r4 x3 vss vss sg13_lv_nmos w=0.3u l=0.3u
* load capacitor C_L = 9.6u x 9.6u of cap_cmim, ~0.14 pF: ~305 kHz at code 25 in the whole macro
* at typ (idrv ~76 nA), so the calibrated codes fall near 15 (fast) to 37 (slow)
XC4 r4 vss cap_cmim w=9.6u l=9.6u
* trip sensor MN: Mr's size (w=0.5u l=8u) near Mr's current, so V_trip tracks V_GS(Mr) over
* temperature (at w=1u l=2u it fell 44 mV from 27 to 80 C against Mr's 30 mV). MNC, on the same gate
* and 27x wider in W/L, holds MN's drain at ~3.3 UT whatever vdd is (self-cascode): MN then
* works like Mr (drain low) and its V_trip does not move with vdd through drain-induced lowering
XMN4 h4 r4 vss vss sg13_lv_nmos w=0.5u l=8u
XMNC4 f4 r4 h4 vss sg13_lv_nmos w=0.5u l=0.3u
* sensor enable: off while d3 is low (the previous stage has tripped), together with MU
XME4 d4 d3 f4 vss sg13_lv_nmos w=1u l=0.3u
* sensor load: 1:1 copy of MD, opened by MLS once x4 is high
XML4 e4 idrv vdd vdd sg13_lv_pmos w=1u l=5u
XMLS4 d4 x4 e4 vdd sg13_lv_pmos w=0.3u l=0.13u
* sense-node pull-up while d3 is low
XMU4 d4 d3 vdd vdd sg13_lv_pmos w=0.3u l=0.3u
* output inverter, its pull-up starved by a small copy of MD (crowbar <= ~I while d4 is slow)
XMIS4 g4 idrv vdd vdd sg13_lv_pmos w=0.3u l=2u
XMIP4 x4 d4 g4 vdd sg13_lv_pmos w=0.3u l=0.3u
XMIN4 x4 d4 vss vss sg13_lv_nmos w=0.3u l=0.3u
* ---- power-down state: d0 high, d1 and d3 low (d2, d4 follow high through MU2, MU4),
* x1 and x3 high (their starved pull-ups cannot hold them once idrv is unbiased), so osc, x2, x4
* are low; r0 held at vss
XMK0 d0 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.3u
XMK1 d1 pd vss vss sg13_lv_nmos w=0.3u l=0.3u
XMK3 d3 pd vss vss sg13_lv_nmos w=0.3u l=0.3u
XMK2 x1 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.3u
XMK4 x3 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.3u
XMK5 r0 pd vss vss sg13_lv_nmos w=0.3u l=0.3u
* ---- start-up: in a running ring two of the five x outputs are high (three for an instant, never
* fewer than one), so "all x low" only occurs in the stuck state found without this (every ramp
* charged, every d at ~0.47 V, ~6 uA crowbar a stage). A 5-input NOR of the x outputs, from
* minimum devices (~0.2 fF of gate on each x, no static current), then pulls r0 low: MN0 turns off,
* d0 rises and the chain settles d1 and d3 low, x1 and x3 high, which is the power-down state,
* and the NOR is off again. Idle in normal running and in power-down (x1, x3 clamped high).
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
* r0 reset by the NOR: sinks tens of uA against the ramp source's I. Minimum size on purpose: at
* fast, 80 C the kit's lv NMOS off-current at a low drain voltage grows with L (0.15u/0.13u: 0.2 nA,
* 0.15u/0.5u: 3 nA at 0.12 V), and at l=0.5u it slowed stage 0's ramp enough to cost 1.2% of f
XMQR r0 nst vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends dt_ring
