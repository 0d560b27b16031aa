# Design failures

Each design failure met while building Drytick: what failed, its cause, and its fix. Figures
name the run that showed them.

## Trim units' current followed their drain voltage (dt_trim)
- Seen: a first trim mirror without a cascode sank 114 nA at code 0 where 78 nA was expected;
  a bare 38-unit leg drew 1.46 times the current at V_DS = 0.65 V that it drew at 0.096 V, the
  summing diode's V_DS (ngspice .op on the unit w=1u l=4u at typ, 27 C, I_ref = 128 nA).
- Cause: the units run in deep weak inversion (V_GS ~0.1 V at 2 nA for the sg13_lv NMOS), where
  the drain still lowers the barrier strongly even at l=4u. idrv would have followed the ring
  diode's voltage, and so VDD (~7% over the supply range).
- Fix: a cascode. Mcd, diode-connected on top of the summing diode, biases Mcas, which holds the
  common drain node of the selected legs at the summing diode's own V_DS. idrv then moves 0.2%
  per 100 mV of its node (dc sweep of the drop from VDD to idrv, 0.3 to 0.9 V, typ).

## Threshold loop (dt_vthref), first cut
Figures from the block's own decks at typ, slow and fast unless named; the loop's phase margin
from `signoff sim signoff/drytick.toml loop --corner C`.
- Relaxation oscillation, phase margin -120 deg with 150 fF at node y. Cause: node x's pole (R_v
  with its own ~0.26 pF, ~180 kHz) and the positive path through the branch-1 PMOS, which gives a
  right-half-plane zero at (gm*R - 1)*f_x. Fix: 5.4 pF at y through a ~277 kOhm lead resistor,
  and the branch-3 NMOS long and in strong inversion to cut the loop gain (margin now 75-86 deg).
- A Miller capacitor between x and y did not help (margin stayed below -60 deg). Cause: through
  it, the resistor branch's current feeds y in the same sense as the positive path. Fix: shunt
  compensation at y.
- A one-shot kick that pulled vbp_vth down, sensed on x alone, collapsed to zero current after
  its overshoot. Cause: the zero-current state holds (a self-start from leakage takes ms), and the
  sense fired on x's overshoot. Fix: kick into y with a bounded current; the sense needs x and y.
- A sense PMOS gated by vbp_vth read "started" right after power-down. Cause: vbp_vth keeps its
  level through power-down. Fix: sense on x AND y.
- The start-up's inverter leaked 4 nA at fast, 80 C (limit 2 nA). Cause: an off sg13_lv NMOS
  leaks nA almost whatever its size. Fix: no inverter; the kick follower sits at V_GS = -V_Y once
  started.
- Power-down current 17.7 nA at fast. Cause: gate tunnelling of a 0.15u/14u follower with its
  gate at vdd (~7 nA/um^2 at 1.32 V, 80 C). Fix: the current limit moved to a PMOS series switch,
  the follower shrank to 0.15u/0.5u: 2.2 nA.
- I_vth would have been ~50 nA with the planned Mr (w=1u l=2u). Cause: its V_GS at 100 nA is
  0.21 V at typ, not ~0.4 V. Fix: Mr W/L = 1/16 (0.5u/8u) and R_v ~2.8 MOhm. The PTAT share that
  cancels the ring's overdrive is then ~40% of I_vth, not 25-30%.
- y sat at 0.08-0.10 V at fast, with Mr in triode (loop gain 14-19 dB). Cause: the branch-3 NMOS
  (0.5u/4u) was too strong. Fix: 0.15u/60u.

## PTAT beta multiplier (dt_ptat), first cut
Figures from the block's own decks, or `signoff sim signoff/drytick.toml bias_start --corner C`.
- A wide NMOS pair (w=4u l=2u) sat at V_GS 0.12 V at typ and leaked 35 nA at V_GS = 0 at fast,
  80 C, more than I_ptat. Cause: the sg13_lv NMOS's low threshold. Fix: units of W/L = 1/8
  (w=1u l=8u): V_GS stays 0.13-0.25 V at every corner.
- NMOS drain switches, an NMOS kicker and a pd inverter leaked ~4 nA at fast, which would break
  the power-down and residual figures. Fix: PMOS drain switches and a PMOS kick; the start-up's
  sense node is held low by two long NMOS in series, so no pdb inverter is needed.
- I_ptat rose 4% from 1.08 to 1.32 V. Cause: the K-side NMOS drain followed vdd, and the lv
  NMOS current rises with V_DS even at l=16u. Fix: an NMOS cascode whose gate sits at a node that
  does not move with vdd: 1.4-1.6% now.
- A first rppd (l=20u, b=20) gave 330 nA. Cause: the effective length is (b+1)*l, ~218 kOhm.
  Fix: l=40u, b=95, ~2.0 MOhm.
- One w=8u device for the K side instead of eight w=1u units moved I_ptat from 37 to 46 nA.
  Cause: the narrow-width effect. Fix: eight identical separate units (matching wants them too).
- The bench lost the start-up's current vectors after `reset`, and without `method=gear` ringing
  gave a false 25 us settling time. Fix: `save` again after each reset; gear integration.

## Threshold loop start-up after power-down release at fast (dt_vthref)
Figures from `signoff sim signoff/drytick.toml bias_start --corner C` and `... loop --corner C`.
- 53 us to 95% of I_vth at fast after PD release (limit 15 us). Cause: the start-up's sense read
  node y, which the release burst and the kick current's drop across the lead resistor raise
  early, so the kick ended with the compensation capacitor nearly empty (0.1 V of ~0.30 V); the
  loop's own 12 nA then took ~50 us to charge it. Fix: sense the capacitor's node cz instead.
- Sensing cz with a strong device (0.3u/4u) still took 14 us at fast. Cause: it stopped the kick
  ~60 mV short, and the loop then settles with tau ~5 us (unity gain at 31 kHz). Fix: a weak
  sense device, 0.15u/48u.
- Kicking into cz instead of y overshot (0.54 V against 0.41 V at typ) and settled from above in
  10-15 us. Fix: keep the kick into y, where the resistor's drop eases the hand-over.
- A stronger kick (series switch l=5u or 3u) gave 12-17 us at fast. Cause: the sense lags and cz
  overshoots. Fix: l=8u.
- A smaller compensation capacitor (42u x 42u) for speed left 45-48 deg at slow, 35u x 35u below
  40 deg. Cause: a parasitic pole near the raised unity-gain frequency at slow. Fix: 52u x 52u
  (4.1 pF): 66 deg at slow, 75 at typ, 81 at fast; 95% times 4.5-7.6 us at every corner.

## Starved ring (dt_ring), first cut
Figures from the block's own decks (ring alone, ideal V_GS/R drive) at typ, slow and fast.
- The stage as first planned (PMOS switch gated by the previous, slow ring node) never reached
  full swing: a node ramped only ~0.8 V, the switches never opened, 596 nA at typ, and at fast
  the peaks (~0.5 V) never reached vdd/2. Fix: each stage split into a ramp with a reset, a trip
  comparator at Mr's size, and an output inverter, so the signals between stages are full swing.
- While a switch was open, the mirror's drain and the switch nodes rose to vdd and dumped that
  charge into C_L at turn-on (+60-90 mV, depending on vdd). Fix: minimum switches, a 1u/5u mirror.
- The sense node's pull-up fought the sensor, the output inverters' crowbar ran while the sense
  node moved slowly, and the sensor load drew current after the trip: 806 nA in all. Fix: a stop
  switch and a load switch on the stage's output, a sensor enable switched with the pull-up, and a
  starved output pull-up: 326 nA.
- Supply drift -5.2% at fast, 80 C. Cause: the sensor's drain at vdd moved V_trip by ~3 mV over
  the supply range (drain-induced barrier lowering), against V_trip of only ~0.1 V at fast. Fix: a
  self-cascode on the sensor: -3.25%.
- In power-down with idrv unbiased, two outputs floated low, so two stages could start at
  release. Fix: PMOS clamps hold them high.
- A power-down switch in the sensor path made ngspice crawl at fast (6 us in over 90 s). Fix:
  removed; the leakage it would cut stays (~20 nA at fast, 80 C).
- The bench's temperature sweep ran at vdd_max (.csparam is evaluated again on `reset`), and
  after `reset` the ideal V_GS/R drive fell to its zero-current solution. Fix: the corner's vdd in
  a control variable; I = max(V, 0.05)/R.

## Frequency at a held code rose with temperature (whole macro)
Figures from forced-code transients of dt_analog at code 25, typ, 1.2 V, PD released at 3 us,
frequency over whole periods from 25 to 60 us (drytick.measure); own decks.
- With the ring's trip sensor at w=1u l=2u and a PTAT share added (0.9 of I_ptat), the frequency
  went -8.1% at -10 C and +23.7% at 80 C. Cause: the sensor's V_GS at ~80 nA fell 44 mV from 27
  to 80 C (236/207/163 mV at -10/27/80 C) while Mr's (w=0.5u l=8u) fell 30 mV (289/269/239 mV):
  the sensor was not at Mr's current density (the threshold loop's Mr had been lengthened to
  W/L = 1/16 after the ring's sensor was sized to the plan's 1u/2u), so I_vth did not follow
  V_trip. Fix: the sensor at Mr's size (w=0.5u l=8u, its self-cascode scaled with it).
- With the sensor matched and no PTAT share the residual was -0.4% at -10 C and +8.7% at 80 C:
  the opposite sign to the plan's estimate, so an added PTAT share only made it worse (+10.5%
  and +11.6% at 80 C with 0.45 and 0.9 of I_ptat). Cause: not pinned down in this cut; the
  curvature (+4% mean of the two ends) points at a high-temperature term in the ring's trip or
  the threshold loop. Fix for now: the architecture's reserve path, I_ptat/2 subtracted through
  an NMOS copy of vbn_ptat: +3.0% at -10 C and +2.5% at 80 C.
- A first try at that sign test used a PMOS of w=0.01u for "no share": below the kit's minimum
  width the model does not mean anything. Fix: the device removed from the netlist instead.

## Ring stuck after a supply ramp with PD low (dt_ring)
- Seen: in the whole macro at typ (trim mirror sinking idrv, 1 us ramp, PD low) the supply drew
  ~30 uA and the clock never ran (own forced-code deck); the ring alone did the same.
- Cause: a DC fixed point with every x low, so every ramp charged to vdd and every sense node
  near 0.47 V, which keeps each stage's sensor enable and pull-up half on (~6 uA a stage);
  nothing left it.
- Fix: a 5-input NOR of the stage outputs (a running ring always has at least one high) resets
  stage 0's ramp in that state only; the ring falls into its power-down state and runs. It starts
  from 1 us, 50 us and 1 ms ramps with PD low at typ, slow and fast, with idrv arriving late.
- The NOR's reset device at l=0.5u cost 1.2% of frequency at fast, 80 C. Cause: at a low drain
  voltage the lv NMOS's off-current grows with L (3 nA at 0.15u/0.5u, 0.19 nA at 0.15u/0.13u at
  0.12 V). Fix: w=0.15u l=0.13u (-0.2%).
- The first start-up decks: an ideal current sink on idrv with no compliance dragged the node far
  below ground while vdd was low. Fix: a smooth 0.1 V compliance on the bench's sink.

## PMOS trim array, first cut (dt_trim)
Figures from `signoff sim signoff/drytick.toml trim --corner C` (codes 0, 32 and 63 at the
corner's vdd, vdd_min and vdd_max) unless named; the intermediate sizes were tried in copies of
that deck with the cell's sizes changed.
- A separate cascode-bias replica (8 PMOS units as a diode, a PMOS cascode diode, an NMOS sink
  from the reference diode's gate) put every leg's V_SD 33-35 mV above the summing diode's at fast
  and 14-56 mV below it at slow; the gain error reached +4.2% (fast) and -6.0% (slow, code 63,
  1.08 V). Cause: the replica's NMOS sink ran at a V_DS near 1 V against the reference diode's
  0.16 V and carried about 1.6x its share at fast (drain-induced lowering of the lv NMOS), and at
  slow its PMOS power-down switch, at a source voltage of 0.46 V, starved the replica. Fix: the
  summing branch's own cascode, diode-connected and scaled to 63 units, biases the leg cascodes,
  so the bias sits at the legs' current density by construction (legs within 1.3 mV of the diode).
- With cascode units of w=1u l=1u the legs carried 1.1% more than their share at fast, 80 C,
  and the error grew with the cascodes' width (0.7% at w=0.5u, 2.1% at w=2u). Cause: gate-drain
  tunnelling of the PMOS cascodes, whose gate line sits ~0.8 V above their drains at fast; the
  current leaves the summing branch and enters the legs. A wide cascode diode also fell below
  4 UT at fast. Fix: cascode units of w=0.3u l=1.2u (W/L 1/4, 0.36 um^2).
- The output copy carried 1.3% more than its diode at fast, code 0. Causes: the output cascode,
  at ~0.9 V of V_DS against the diode-connected input cascode's ~0.1 V, needs ~13 mV less V_GS,
  so the output device ran at a higher V_DS than the output diode (~4.4 UT there); and 0.18 nA of
  gate tunnelling in a w=4u output power-down switch flowed from idrv into pd. Fix: the input
  cascode 1.4x wider than the output one (w=2.8u against 2u, l=8u), the switch w=1u.
- A w=0.5u output power-down switch gave -5.7% at slow, 1.08 V, code 63. Cause: its source, the
  ring diode's node, sits at ~0.55 V there, too little V_SG to pass 160 nA. Fix: w=1u.
- Power-down current at fast, 80 C, from a designer's transient of dt_ptat, dt_vthref and dt_trim
  (the trim block on its own vdd and pd sources, pd high from 20 us, averaged over 60-70 us), and
  from `signoff sim signoff/drytick.toml power --corner fast`. With a PMOS power-down switch in every leg and in the summing branch (w=0.5u l=0.13u
  a unit, 82 um in all) the block drew 61 nA from vdd, and the power bench at fast gave pd_na
  82.1 nA against 60.7 nA with the previous dt_trim. Cause: off-current of short, wide lv PMOS.
  At w=0.15u l=1u a unit it was still 6.8 nA. With common drain switches instead it rose to
  12.1 nA: the reference sink, its gate line floating at its last voltage, pulled the cascode
  gate line low, and the cascodes' gate tunnelling (channel near vdd, gate ~1 V lower) flowed
  through it. Fix: common drain switches (l=0.3u) and a sink opened by a minimum NMOS (gate pdb):
  2.7 nA from vdd, 0.04 nA from pd and ~0.1 nA from the code pins. A PMOS there starved I_ref to
  24-30 nA at slow, 1.08 V, because the cascode gate line sits at ~0.35 V.
- Not met yet: at slow, 1.08 V the reference sink's cascode has ~59 mV of V_DS (4 UT is 90 mV),
  and at code 63 the leg cascodes have ~107 mV. The stack from vdd (PMOS diode, PMOS cascode
  diode held at 4 UT at fast, NMOS cascode, NMOS unit at W/L 1/16) does not fit in 1.08 V at ss,
  -10 C. The gain stays within 0.5% there because the units below the cascodes stay saturated.
- With the PMOS array the subtracted PTAT share makes the held-code drift worse. Forced-code
  transients at typ, 1.2 V (drytick.forced.frequency_at on the typical supply run's header and
  netlist) gave at codes 10, 30 and 50, from 27 C: -6.6%, -8.3% and -9.6% at 80 C and +3.3%,
  +4.5% and +5.3% at -10 C with I_ptat/2 subtracted, and -1.8%, -3.7% and -5.0% at 80 C and
  +0.7%, +1.9% and +2.7% at -10 C with the share device removed. Likely cause: the old sign offset
  the NMOS array's own hot-end error, which the PMOS array no longer has. Fix (pending): an added
  share through a PMOS copy of vbp_ptat, about I_ptat/2 by a linear estimate from these runs.

## Whole-macro transients too slow for CI
- Seen: 60 us of the whole macro took ~165 s (typ, 8 cores loaded), so the 1.45 ms start-up deck
  would take ~65 min a corner.
- Cause: 164 separate trim-unit instances of the PSP model, and gear integration.
- Fix: each trim leg one multi-finger device of the unit (the kit's mismatch model scales the
  draw with the whole area, so the spread equals that of separate units; the absolute width term
  is negligible at 1u): 92 s for the same 60 us, the same frequency.
- Trapezoidal integration was faster still (67 s), but in CI's first run it stopped forced-code
  transients at several codes and samples with "timestep too small" at the PTAT core's node da
  (and the power deck at typ). Fix: gear integration with chgtol=1e-16 kept for every deck.

## CI's first whole runs (bash .ci/run on a clean clone, 8 cores)
- The start-up deck had not finished after its 40 minutes at any corner (the 1.45 ms whole-macro
  transient with eight other runs on the machine). Fix: the bench's limit raised to 100 minutes;
  the deck itself is the next thing to make faster (CI's 30-minute aim is not met).
- Forced-code transients at low codes measured only 5 rising edges between 15 and 35 us (about
  250 kHz), fewer than the 5 whole periods asked for, so trim_mc (2 of 10 samples), tempco and
  supply at typ gave no value. Fix: 25 us measured (15 to 40 us) and 3 whole periods at least
  (4 at code 1 at slow).
- `make sim-randinit`'s trace, written at ngspice's default print precision, held equal time
  stamps 1.4 ms into the run, which drytick.measure refused as time not increasing. Fix: equal
  printed times are collapsed to the later row; a time that goes backwards is still refused
  (pytest case).

## Bias core layout, first cut (dt_ptat, dt_vthref)
Each item was found by `signoff run signoff/dt_bias.toml --only drc,lvs` on the layout of
`make layout-gds`; LVS matched from the first run.
- The end dummies of R_v and R_p, placed at the serpentine's own leg spacing (0.18 um), broke the
  salicide block rules (Sal.e, Rppd.a, Rppd.c, Rppd.e). Cause: a dummy's contact head lay within
  0.2 um of the body's salicide block, and the blocks merged into slivers. Fix: the dummies stand
  0.4 um off the end legs.
- The dummies then left notches in pSD and EXTBlock between themselves and the body (pSD.b, EXTB.b,
  EXTB.c). Fix: one pSD and one EXTBlock rectangle over the body and both dummies.
- The kit's single-cut via stacks carry metal pads under the minimum metal area (M1.d to M4.d).
  Fix: each pad is lengthened to 0.5 um along its wire. Lengthened both ways, the gate pad and the
  source pad of a narrow short device (0.15u x 0.5u) came within 0.1 um on Metal2 (M2.b); the pads
  now grow away from the device, gate pads down and source and drain pads up.
- Rows longer than 20 um with one tap at their start broke the latch-up rules (LU.a, LU.b), and dt_vthref's
  xm3 (l=60u) is longer than that on its own. Fix: a tap strip (ptap1, or ntap1 in the PMOS rows'
  well) along the top of every MOS row.

## Power-down current from every pin (dt_ptat, dt_vthref, dt_ring, dt_buf)
Figures from `signoff sim signoff/drytick.toml power --corner fast` unless named.
- Counted at vdd alone the first cut drew 60.7 nA; counted from every source the bench drives
  (vdd, pd and the code pins) it drew 114.4 nA, 53.7 nA of it at the pins. Cause: gates on pd
  and on the code pins tunnel from those pins (~7.8 nA/um^2 for an lv NMOS at 1.32 V, 80 C).
  Fix: power.pd_na sums every pin; pd-gated NMOS of minimum area.
- Long off NMOS, chosen for low leakage, leaked more: at fast, 80 C, 1.32 V a 0.15u device
  leaks 0.43 nA at l=0.13u, 2.9 nA at l=0.3u, 5.1 nA at l=1u and 1.7 nA at l=8u (single-device
  deck). Cause: this kit's reverse short-channel effect. Fix: pd clamps and static-state pull-downs
  at l=0.13u; the ring and buffer went from 24.7 to 5.3 nA in power-down (block deck).
- A smaller sensor enable in the ring stage (to cut its ~1.4 nA of gate tunnelling) moved f by
  +4.5 to +5% and doubled the ring's supply drift. Cause: its coupling into the sense node. Fix:
  none; the enable stays 1u x 0.3u and its tunnelling stays in the figure.
- bias_start's power-down state had no unique operating point (floating gate lines), and ngspice
  fell back to gmin stepping. Fix: .ic at the state of a long power-down.
- With the PMOS trim mirror the power-down current is 14.7 nA at fast.

## PTAT share and re-centring after the PMOS array (dt_trim, dt_ring)
Figures from `signoff sim signoff/drytick.toml tempco --corner typ` and `... trim --corner C`.
- The PTAT share had the wrong sign after the PMOS array (see the PMOS trim array notes). Fix:
  I_ptat/2 added at the reference diode's drain through two of dt_ptat's PMOS units in series:
  -0.28% at -10 C and -0.17% at 80 C at code 30 (typ), within the stretch row's 3%.
- The larger reference (118 nA at typ instead of 86 nA) moved the typical code to the range's low
  end. Fix: C_L from 9.6u x 9.6u to 11.2u x 11.2u; codes 30, 49 and 10 at typ, slow and fast
  (supply bench's searches).
- With the larger current the gain fell to -3.3% at slow, 1.08 V, code 63. Cause: the PMOS output
  switch (w=1u) at V_SG ~0.5 V, near its threshold at ss, -10 C, starved the 200 nA of idrv. Fix:
  w=3u (-0.55% there).
- Doubling the output pair (5u x 40u) for the legs' headroom put wake at 16.9 us (slow, code 4):
  the pair's gate line charges from idrv alone. Back at 2.5u x 40u, code 59 took 24.5 us at slow
  because the legs' cascodes lost saturation at 1.08 V. Fix: W/L 1/8 at 100 um^2 (3.5u x 28u):
  14.7 and 12.6 us (`signoff sim signoff/drytick.toml wake --corner slow`), 30 mV of leg headroom.

## CI time levers (whole-macro transients)
- reltol 3e-4 (and chgtol 1e-15) stopped the start-up deck with "timestep too small" at dt_ptat's
  node da, at 35.8 to 172 us (typ, 250 us runs by hand). A 37 fF MIM on da made it stop earlier
  (59.7 and 87.7 us), and Sa's bulk tied to its source moved the stop to the first WIN edge. At the
  failing instant every node of dt_ptat was static. Not mended; reltol 2e-4 ran the 250 us at
  1.15x the speed of 1e-4, too little for the risk, and is not used.
- On the drawn core (150 us of the start-up deck at typ, runs side by side, 8 cores; each row a
  run by hand): reltol 3e-4 ran 1.37x faster than 1e-4 and moved the clock's period by -0.13%,
  but the whole deck then stopped with "timestep too small" at 49.6 us at slow. reltol 1e-3,
  5e-4 with itl4=50, chgtol left at its default, trtol 15 and trtol 30 each stopped in the supply
  ramp (29.6 to 47.2 us, at dt_ptat's node nr or the trim's d0b). `option reltol` given while
  the run is paused is not taken up on `resume`. Coupling capacitors of the three leaves folded
  to ground, all or those under 0.1 fF, and a 200 ns maximum step changed nothing. The ring and
  buffer alone take 292 time points per us, the whole macro 280: about 150 points at each
  stage's trip, where the ramp reset and the output inverter switch in a few ns, so the ring
  sets the step and the bias core's 122 devices add their cost at every point. Not mended; the
  start-up deck stays at reltol 1e-4 (signoff/pending, ci_time).
- The first forced search in one paused transient looked stuck. Cause: its log was not flushed
  between commands, so the log showed no progress while ngspice ran. Fix: the log is flushed at
  every answer. A paused run also stored every node at every step until `save v(clk)` was given
  before `tran`.
- Per simulated microsecond a paused and resumed transient costs the same as a fresh one; the gain
  is in the ramps and settling that a search no longer repeats: the nominal trim_mc search at typ
  computes 48,000 time points instead of 75,000. Seconds per run moved by up to 25% with the
  machine's load, so only runs made side by side compare.
- Wake at code 4 runs near 175 kHz at slow, and 46 us after PD release held only 6 edges: code 4
  runs 72 us, code 59 40 us.
- The layout script named dt_vthref's xmin1 after the generators' clean-up had removed it, which
  stopped the first whole run at `make layout-gds`. Fix: the placement table follows the netlist.
- The ring bench's C_L replica stayed at 9.6u x 9.6u after the ring's load grew to 11.2u x 11.2u,
  so ring_ov_ratio read 0.89 at 27 C. Fix: the replica follows the load (0.39).

## Trim mirror's drawn wiring (dt_trim layout)
- Seen: core_startup at typ went from 12.8 us on the trim's schematic to 15.6 us on its first
  extracted layout, with 3.2 pF of wiring, 455 fF of it on the gate line vg (`signoff run
  signoff/dt_bias.toml --only drc,lvs,pex`, then `signoff sim signoff/dt_bias.toml core_start
  --corner typ`).
- Cause: every net that crosses rows ran its lanes out to a trunk at the cell's right edge, so
  most lanes spanned the whole 170 um array width. The schematic's estimate on vg was 15 fF.
- Fix: the trunks run over the rows, each on a free column near the middle of its net's stubs.
  Wiring fell to 1.8 pF (vg 394 fF) and core_startup at typ to 15.3 us. The rest waits for the
  wake boost.

## Trim bench read the input current high (benches/trim.sp)
- Seen: with the ammeter inside dt_trim replaced by bench replicas of the input copies, their
  drains held at the reference diode's node na, gain_err_pct read -1.17% at typ, 1.08 V, code 63
  (goal +-1%).
- Cause: XPv's drain sits at pv, a cascode V_GS above na, so its replica saw a larger V_SD and
  carried 0.6% more current.
- Fix: each replica's drain follows its own copy's drain node (pv, ps2). gain_err_pct is then
  -0.61% to -0.26% at typ (`signoff sim signoff/drytick.toml trim --corner typ`).

## Threshold loop's start-up on the drawn generator (dt_vthref)
- Seen: with the drawn generators, core_start settled in 27.0 us (then 35.7 us with the drawn
  trim) from a 1 us supply ramp at slow (`signoff sim signoff/dt_bias.toml core_start --corner
  slow`). The start-up state s rose to only 0.70 V with the supply at 1.08 V.
- Cause: s followed the ramp through its 8 um x 8 um MIM alone, and the drawn wiring of s adds
  ~180 fF, half of it to ground and pd, so s settled at ~65% of vdd. The kick follower then passed
  little current, and the loop crept up from its low-current state.
- Fix: a start-up timer (pd discharges a 10 um x 10 um MIM, a w=0.15u l=40u PMOS recharges it)
  now gates the precharge switch, so s is held at vdd through a ramp for ~2 us. Slow from a 1 us
  ramp: 12.9 us (same bench, extracted core).
- Seen next: at fast the loop still missed (vth_startup 16.2 us from PD release and 16.9 us from a
  1 us ramp, `signoff sim signoff/drytick.toml bias_start --corner fast`; core_start 19.7 and
  19.3 us). A kick bound of half the current (xsku l=16u) gave 16.7 and 16.5 us at fast but 15.8
  and 16.2 us at slow, twice the current (l=4u) 18.2 and 18.7 us at fast and 10.5 and 11.1 us at
  slow, and a stronger start-up sense (xmsen2 l=24u or 16u) 25.8 to 28.2 us at fast.
- Cause: not the loop's small-signal settling. The waveforms at fast (ngspice decks of the
  extracted core, PD release and 1 us ramp) show the kick's drop across the whole lead resistor
  lifting y ~0.15 V above cz, so xm3 pulled vbp_vth down and I_vth reached 270 nA (3.6x) with x
  at 0.53 V. Once the kick ended, Mr pulled cz ~25 mV below its final 0.30 V, and from below the
  loop only charges xcy with its own small current (~6 mV/us). In the same decks with the netlist
  edited, ending the kick exactly at cz = 0.29 V (an ideal switch in place of the sense) made it
  worse (27 us at fast), as did a 40u x 40u xcy (15.6 and 16.3 us at fast, 18.2 and 18.6 us at
  slow) or no xcs (18.2 and 18.9 us at fast). Kicking into cz avoids the burst (9.0 and 10.7 us
  at fast) but lets slow ramp without the lead (14.2 and 14.6 us).
- Fix: the lead resistor is split into two halves (xrzy, xrzc, same total) and the kick enters at
  the midpoint, so y leads cz by half the drop. xsku is l=6u, since l=5u gave 10.3 and 11.5 us
  at fast in the edited decks.
  vth_startup on the drawn core (`signoff sim signoff/drytick.toml bias_start --corner
  typ,slow,fast`): 6.9 and 7.6 us at typ, 11.1 and 11.6 us at slow, 10.3 and 11.8 us at fast.
  core_start (`signoff sim signoff/dt_bias.toml core_start --corner typ,slow,fast`): 9.4 and 10.3
  us at typ, 13.8 and 14.2 us at slow, 10.2 and 10.5 us at fast. Phase margin unchanged
  (53.3/46.2/66.9 deg, `... loop --corner typ,slow,fast`). The halves take a row of their own, so
  dt_vthref grew from 32,060 to 34,376 um2.
- Still open: core_start at slow lost 1.4 us, because the loop's ring at slow (46 deg) now ends
  later and the trim mirror follows it with ~2 us of lag. At fast the current from PD release
  dips to within 0.02 nA of the 5% band's lower edge 10 us after release, so that figure can move
  by ~2 us with small changes.

## Threshold loop's wiring and start-up sense (dt_vthref)
- Seen: core_startup passed with little margin, 9.7 and 10.5 us at typ, 13.9 and 14.4 us at
  slow, 14.9 and 10.5 us at fast (from PD release and from a 1 us ramp, `signoff sim
  signoff/dt_bias.toml core_start --corner typ,slow,fast`). At fast, idrv overshot by 390%, then
  fell 5.4% under its final value 13 us after release and came back over ~15 us. The loop's phase
  margin was 53.3, 46.2 and 66.9 deg (`signoff sim signoff/drytick.toml loop --corner
  typ,slow,fast`). Wake took 12.9 and 12.2 us at typ, 13.7 and 13.8 us at slow (codes 4 and 59,
  `signoff sim signoff/drytick.toml wake --corner slow,typ`).
- Cause: waveforms of the extracted core at fast (ngspice deck from core_start's run, PD
  release) show y, cz and x 20 mV under their final values 9 us after release, recovering
  together with the loop, while the PTAT lines had settled and the trim's lines only followed
  vbp_vth. The undershoot was the loop's ringing after the kick. dt_vthref drew every trunk at its
  right edge, so vbp_vth and x each ran ~250 um lanes, x and y in neighbouring lanes (71 fF
  between them, Miller capacitance across Mr), pd and s beside vbp_vth. These put the poles of x
  and vbp_vth near the unity-gain frequency at slow.
- Fix: vbp_vth and x have their trunks beside their stubs and xrv is turned with its heads to the
  left, below Mr. The two nodes went from ~360 fF to ~45 fF of wiring, x to y from 71 fF to 0.6 fF.
  Phase margin 71.6, 62.1 and 79.0 deg, and the loop no longer undershoots. Fast then settled from
  above in 13.1 and 13.5 us, because s fell slowly and the kick drove cz ~0.25 V past its final
  value. xmsen2 went from l=48u to l=12u (l=24u: 12.0 and 12.4 us at fast; l=8u: 10.2 us at typ,
  in edited decks). Its source is now pd, which holds the sense stack at vdd with s in
  power-down, since the shorter device at vss had raised vth_pd_na at fast from 1.4 to 1.8 nA.
- Results, extracted core:

| Figure | typ | slow | fast | Command |
|---|---|---|---|---|
| core_startup, PD release / ramp (us) | 8.28 / 8.67 | 8.83 / 9.37 | 8.79 / 10.47 | `signoff sim signoff/dt_bias.toml core_start --corner typ,slow,fast` |
| vth_startup, PD release / ramp (us) | 5.75 / 5.96 | 7.94 / 8.08 | 7.70 / 8.83 | `signoff sim signoff/drytick.toml bias_start --corner typ,slow,fast` |
| ptat_startup, worst (us) | 3.53 | 4.90 | 2.54 | same |
| vth_pd_na (nA) | 0.088 | 0.010 | 1.05 | same |
| Loop phase margin (deg) | 71.6 | 62.1 | 79.0 | `signoff sim signoff/drytick.toml loop --corner typ,slow,fast` |
| I_vth (nA) | 101.7 | 116.4 | 74.7 | same |
| wake t_settle, code 4 / 59 (us) | 4.84 / 10.61 | 12.81 / 10.04 | 6.98 / 7.66 | `signoff sim signoff/drytick.toml wake --corner typ,slow,fast` |

- Note: with every trunk of dt_vthref beside its stubs, the cell held 237 fF of wiring against
  819 fF in Magic's netlist, most of the rest being the resistor bodies that the project's
  extraction removes, and the sign-off refused it as not an extraction of the cell. The other
  trunks stay at the right edge (777 of 1360 fF). vth_pd_na is taken 21-24 us into power-down,
  while the floating vbp_vth still droops; with less wiring it droops sooner, which alone read
  1.29 to 1.40 nA at fast.

## Wake boost overshoot at fast (dt_trim)
- Seen: the first wake boost (sources w=0.3u l=4u and w=0.15u l=6u) pulled 2.8 uA of idrv at
  fast and the lines then took ~6 us to come back (ngspice deck of the bias core, schematic, fast,
  PD release).
- Cause: the boost sources are strong-inversion devices at 1.32 V, so their current spreads ~10x
  over the corners.
- Fix: four times longer sources (l=16u, l=24u): 1.1 uA at fast, 0.2 uA at slow; the settling
  from a 1 us ramp at slow went from ~12.5 us without the boost to 9.2 us (schematic).

## Wake boost bounded by the input current, not kept (dt_trim, review W1)
- Seen: at the crossing ff_wcs_hot on the extracted core, core_start settled in 17.49 us from PD
  release and 18.24 us from the 1 us ramp, and wake in 18.28 us at code 4 (`signoff sim
  crossings/drytick_crossings.toml core_start --corner ff_wcs_hot`, likewise wake). The open-loop
  boost drives idrv to ~12 times its final value there.
- Tried (commit 8372156): a copy of ~4 I_in (short PMOS copies of vbp_vth and vbp_ptat) switched
  into the reference diode's node na, and a one-shot whose cap is charged by four units on vg, so
  the shot ends when vg nears its level. DRC, LVS and PEX passed. Trim gain stayed within -0.98
  to +0.18% (`signoff sim signoff/drytick.toml trim --corner typ,slow,fast`) and core_start met
  at 7.17 to 11.67 us (`signoff sim signoff/dt_bias.toml core_start --corner typ,slow,fast`). But
  wake at typ rose to 13.27 us (from 11.18), its slow run stopped with 'timestep too small' at
  dt_ptat's node nr, and the crossings still missed: wake 17.47 us at ff_wcs_hot and 15.52 us at
  ss_hot (code 4), core_start 17.17 and 18.12 us at ff_wcs_hot (doc/crossings.md). Without the
  vbp_ptat copy the slow run finished but missed, 15.33 and 18.99 us (`signoff sim
  signoff/drytick.toml wake --corner slow,typ`; typ 9.56 us). The open-loop boost is back.
- Side findings: the open-loop boost's sink switch on vcp (NMOS, w=0.15u l=24u, off) leaks ~0.7
  nA into the summing branch at ff, 80 C, +0.9% of idrv at ff_wcs_hot, code 25 (74.35 against
  73.68 nA with no NMOS on vcp). An lv NMOS with its gate at 0 and 1.05 V across it leaks 0.4 nA
  at w=0.15u l=0.13u and 2.6 nA at w=0.15u l=4u there (ngspice .op of single devices, ff, 80 C).
  A copy taken into nac instead of na stalls at slow, since nacg cannot follow nac above
  vdd - V_TH through its pass switch.
- Cause at ff_wcs_hot: the boost is not what sets the time. With no boost at all the same deck
  settled in 16.15 us, as with the open-loop one (ngspice deck of the bias core, schematic trim,
  extracted generators, PD release). dt_vthref's own current settles late there (bias_start
  vth_us 14.10 and 14.93 us, `signoff sim crossings/drytick_crossings.toml bias_start --corner
  ff_wcs_hot`), I_in reaches 5% at 12.2 us and then decays with tau ~4.6 us, and the trim lags it
  by 4.1 us at low frequency (nag 1.1 us, vg 2.3 us, ndg 0.4 us; ngspice .ac of the drawn
  dt_trim, boost off, ff_wcs_hot, code 25). idrv's error in the tail is then ~2.3 times I_in's.
- Open: a fix needs dt_vthref to settle faster at the least I_vth, or less gate area on vg per
  unit of I_in; a bounded boost alone does not reach 15 us at ff_wcs_hot.

## Threshold loop's slow tail at the least I_vth (dt_vthref, review W1)
Loop figures from `signoff sim crossings/drytick_crossings.toml loop --corner C` and `signoff sim
signoff/drytick.toml loop --corner C`; the attempts from the same loop deck on the extracted
dt_vthref with its devices edited, at the ten corners and crossings.
- Seen: at ff_wcs_hot the loop's unity gain was 26.1 kHz (83.5 deg), against 187.7 kHz (57.3
  deg) at ss_bcs_cold, and I_vth settled with tau ~4.6 us after the kick had left cz ~0.07 V high
  (bias_start vth_us 14.10 and 14.93 us). Five more w=1u l=4u PMOS on vbp_vth, as the ring's
  sensor loads will add, left 47.9 deg at ss_bcs_cold before any change.
- Attempt 1, the compensation alone: xcy at 0.7 and 0.5 times its area raised ff_wcs_hot's unity
  gain to 35 and 46 kHz, but left 42.5 and 28.5 deg at ss_bcs_cold (32.4 and 18.0 deg with the
  five loads). A lead resistor of 0.5 or 1.5 times its length lost margin at ss_bcs_cold either
  way. Cause: the pole of vbp_vth, set by the diode xp3 at a quarter of I_vth against the gates
  on the line, sits near the crossover at the slow, cold end, so margin there limits C_y.
- Fix: xp3 at the full I_vth (w=1u l=4u, the unit of xp1 and xp2) moves that pole up four times;
  xm3 at l=8u instead of 60u restores the loop gain, and xcy is 43.5u x 43.5u (2.8 pF, from 4.1
  pF). The unity gain is 50.3 kHz at ff_wcs_hot and the phase margin at least 55.3 deg (ss_bcs_cold)
  over the crossings and 59.7 deg over the sign-off corners; with the five loads it is at least
  49.4 deg (ss_bcs_cold). bias_start vth_us is 8.90 and 9.49 us at ff_wcs_hot. The diode's extra
  current costs 0.09 uW at typ (active 1.47 uW), and the shorter xm3 leaks more from the floating
  vbp_vth in power-down (dt_vthref 2.13 nA at fast, from 1.05; power pd_na 18.0 nA).
- The power deck at fast then stopped at 1.9 us of its 1 us ramp with "timestep too small" at
  dt_ptat's node nr, where every node was smooth, at reltol 2e-4; it passes at 1e-4. Fix: the
  power deck keeps reltol 1e-4 on a line of its own, as the forced-code decks do.
- Not kept: a shorter start-up sense (xmsen2 at l=8u or 6u) ends the kick earlier and gained 0.4
  to 0.7 us at ff_wcs_hot and ff_hot_low; the tail is the loop's own.

## Extracted trim array made every bench four times slower
- Seen: a 35 us transient of the bias core took 16.1 s on the extracted netlist and 3.9 s on the
  schematic, with the same number of time points; the wake bench's first part took 237 s.
- Cause: Magic lists every unit of the common-centroid array as its own device (406 MOS in
  dt_trim against 66), and each PSP instance is evaluated at every time step.
- Fix: the project's own extraction (layout/merge_parallel.py, `make layout-extract`) merges
  parallel units with equal gate, bulk, length and drain/source pair, sums their widths, junction
  areas and perimeters and sets ng, and keeps every capacitor. 4.06 s for the same run, with the
  same settling time and final current to the printed digits.

## Operating point of the extracted generators (model bench)
- Seen: with the extracted core, the model's block simulation read I_vth as 92.6 nA at typ,
  27 C, 1.2 V against 101.7 nA settled in a transient, and the model missed the transistors by
  -3 to -13% (`make model`).
- Cause: floating nets of the drawn dummy resistors make the matrix singular, and the gmin
  stepping that follows lands the threshold loop off its started state despite the nodesets.
- Fix: the block simulation now settles the core from a 1 us ramp for 60 us and reads the
  currents at the end; the noise deck and the trim-leg deck of blockmc take a .nodeset of the
  generators' nets from such a transient.

## Model's ring fit at two currents
- Seen: the model missed the transistors by -1.99% at fast, code 25, 80 C (`make model`, schematic).
- Cause: the ring's overdrive term is curved in ln(I); a line through the currents of codes 0
  and 63 is furthest off in the middle.
- Fix: three currents (codes 0, 25 and 63) and a parabola for the overdrive term: -1.27 to
  +1.02% over the three corners (schematic).

## Floating dummy nets tied to ground (project's extraction)
- Seen: signoff noted that the operating points of startup, wake, power, loop and bias_start
  converged only by ngspice's transient fallback on the extracted core (CI run of 9bafd54). The
  shorted dummy resistors leave nets with no DC path. Tying each such net to ground through
  1e15 Ohm in layout/merge_parallel.py removed the fallback in loop (I_vth 74.67 nA at fast, as
  in the transient benches), but in the next CI run (commit f5bedc3) wake's operating point at
  slow then failed outright ("Transient op failed, timestep too small").
- Not fixed then: the ties were taken out again, so the benches ran as in 9bafd54, with the
  fallback noted by the sign-off tool.
- Seen next: in the CI run of 6f8f001 the planted fault ptat_kick_gate was no catch. In the
  patched copy ptat_startup passed, since the operating point that the fallback left on the
  floating nets started the PTAT core without its kick. The same copy gives 50.3 us at slow once
  the nets are gone (`signoff sim signoff/drytick.toml bias_start --corner typ,slow,fast` on a
  patched copy).
- Cause: two kinds of net that reach no device terminal. The end dummies of each resistor had
  their heads strapped to each other only, and Magic splits the poly of every resistor's body
  from its terminals, so those bodies are nets of capacitors alone. signoff's own extraction ties
  each to ground through 1e15 Ohm, which the operating point could not resolve.
- Fix: the dummies' straps go to vss in the layout (layout/dt_bias.py), and the project's
  extraction removes each capacitor-only net by the star-mesh transform (layout/merge_parallel.py),
  which is exact for a node that carries no DC current. The loop bench's operating point then
  converges without the fallback and reads I_vth 74.67 nA at fast, the settled value of
  bias_start (`signoff sim signoff/drytick.toml loop --corner typ,slow,fast`).

## Forced searches measured before the drawn core had settled
- Seen: with the extracted core, the model bench's first code of each transient (code 4) read
  285.97 kHz at fast, 80 C, where the model gave +2.35% (`make model`); the code's frequency
  settled later was 291.9 kHz.
- Cause: the forced benches measured from 15 us after the supply ramp, and the drawn core at
  fast settles in ~20 us (core_start 19.3 us from the ramp).
- Fix: 25 us before the first measured period (drytick/forced.py): -1.28 to +0.36% at fast.

## Planted faults that the drawn core could not rebuild
- Seen: in the CI run of 9bafd54 two faults were no catch. The PTAT kick switch turned NMOS
  ("ptat_kick_polarity") left the merged extraction of the clean layout against a patched
  schematic ("not an extraction of this cell"); rebuilt, the script drew the NMOS in the PMOS
  row and shorted vdd to vbn_ptat. The trim's strap fault failed in its build, because the
  extraction step runs the LVS match and refuses the faulty layout.
- Fix: the PTAT fault is now the kick switch's gate on vdd (ptat_kick_gate), drawn and extracted
  with `make layout-extract`; the strap fault rebuilds only the GDS, so LVS catches it. The CI run
  of f5bedc3 caught all four faults.

## Trim unit for 3% current sigma (dt_trim)
- Seen: the w=1u l=4u unit has 3.99% current sigma at ss, -10 C (`make unit-sigma`, 1,000
  separate units at 2 nA, the kit's mismatch, seed 1), against review R1's 3%.
- Fix, first step: w=1.3u l=5.2u, the same W/L at 1.69x the area: 3.07% at ss and 3.08% at ff,
  -10 C, 2.27% at 80 C. Wake, core_start, trim and trim_mc stay met on the extracted core.
- Tried: w=1.4u l=5.6u gives 2.85% and 2.86%, and core_start (11.7 us at fast) and the trim
  bench (-0.99 to +0.86%) stay met, but wake's operating point at slow then fails ("Transient op
  failed, timestep too small", `signoff sim signoff/drytick.toml wake --corner typ,slow,fast` on
  that branch), as it did once before with the 1e15 Ohm ties.
- Fix, second step: the wake deck's power-down operating point converges directly with 500 DC
  iterations (`.option itl1=500`; gmin stepping, source stepping and the transient operating point
  all failed at slow with the default 100, and no other option tried helped: gminsteps and
  srcsteps 50, noopiter, gmin 1e-14, a slower transient ramp). The unit is now w=1.4u l=5.6u
  (2.85% at ss, 2.86% at ff, -10 C); wake 11.2 us at most on that branch (by hand, runs listed in
  doc/design_review.rst).

## Planted fault out of step with the trim unit
- Seen: after the trim unit grew to w=1.3u l=5.2u, the patch of trim_fixed_leg_34 no longer
  applied (`patch -p1 --dry-run` in a clean copy), so its fault run would have failed to build.
  Found before the CI run of d517c12 started.
- Cause: the patch carries the fixed leg's netlist line and the array's placement line, and both
  changed with the unit.
- Fix: the patch was made again against the new unit (34 units of w=1.3u l=5.2u); CI's faults
  check caught it (+2.0 to +9.7%). It was made once more for the w=1.4u l=5.6u unit (34 units,
  w=47.6u), and builds and extracts in a clean copy.

## Layout builds running side by side (faults check)
- Seen: in the whole CI run of 80a7d71 the faults ptat_kick_gate and trim_fixed_leg_34 failed to
  build: `make layout-gds` stopped in the kit's PCell library with "FileNotFoundError:
  .../sg13g2_pycell_lib/ihp/via_stack_code.py", a file that exists.
- Cause: the PCell library preprocesses each module into `<tempdir>/<module>_pre.py`, one name for
  every process, loads it and deletes it; its error message prints the module's own path in place
  of that file's. The two fault builds run at once, and one deleted the other's file. Three copies
  of layout/dt_bias.py run side by side four times failed once in twelve runs.
- Fix: layout/dt_bias.py points Python's temporary directory at one of its own before it imports
  the library, and removes it at exit. Eighteen runs, three at a time, all built.

## Trapezoidal integration (CI time)
- Tried: method=trap in place of gear at reltol 1e-4, to cut the ring's time points (hand runs,
  then `signoff sim signoff/drytick.toml startup|wake --corner typ|slow|fast -j 1`). The ring and
  buffer alone took 4,317 time points for 13.3 us instead of 6,225 (period 3.27452 against
  3.27448 us), and the first 150 us of the start-up deck at typ ran in 140 s instead of 184 s
  (periods within 0.02%).
- Seen: wake stopped with "timestep too small" at dt_ptat's node nr 1.2 to 33 us after PD release
  at every corner, and the start-up deck stopped at 67 us at slow ("cause unrecorded").
  Trapezoidal damping (xmu 0.4) let wake run at fast, but moved the ring's period by -0.18%
  (xmu 0.3: -0.33%), an error of the integration itself.
- Not used: the benches stay on gear at reltol 1e-4.

## Trim gain at the slow, cold, low-supply crossing (crossing_trim)
- Seen: the trim bench's gain error at slow, 1.08 V is -0.94 to -0.99% at every code, and
  -1.25% at the crossing ss_bcs_cold (`make crossings`); the reference sink's cascode sits 44 mV
  (slow) and 59 mV (ss_bcs_cold) below 4 UT. The stack from vdd (summing diode, its switch and
  cascode diode, the sink's switch, cascode and mirror) leaves too little at 1.08 V, -10 C.
- Attempt 1, on the schematic (`signoff sim signoff/drytick.toml trim --schematic --corner
  typ,slow,fast` and `signoff sim crossings/drytick_crossings.toml trim --schematic --corner
  ss_bcs_cold`): the reference diode and the sink self-cascoded (cascode w=8u l=2u on the mirror's
  gate, both inputs into the cascode's drain). The sink cascode's headroom went to +144 mV at slow,
  but the mirror then sits at ~4.5 UT, where the short cascode's drain-induced shift moves its
  current: gain error +1.72 to +2.53% at fast, -0.43 to +0.98% at slow, -1.67 to +0.75% at
  ss_bcs_cold (before: +0.24 to +0.93, -0.98 to -0.47, -1.97 to -0.49%). Not used.
- Attempt 2, same runs: every PMOS cascode unit at w=0.6u l=0.6u (4x W/L, same area) to lift vcp.
  It gained 23 mV at slow (moderate inversion), slow -0.83% at worst and ss_bcs_cold -1.76%, but
  fast rose to +1.08%, past the goal. Not used.
- Open: the row stays in signoff/pending; a fix needs a lower stack (a sink biased without the
  summing branch's cascode diode in series), with the trim array redrawn.

## Looser tolerance on the sign-off decks (CI time)
- Seen: the whole CI run of 42d772a (clean clone, idle machine, 8 cores) took 52.9 minutes and
  218.2 core-minutes, past the 200 core-minutes of a 2-core machine; every bench took about 10%
  more than in the run of 7636e73 (199.4), with the same circuits but for the trim unit's size.
- Tried: reltol 2e-4 in place of 1e-4. The first 150 us of the start-up deck at typ took 48,211
  time points instead of 59,765 and its clock moved by -0.06% (hand runs). The whole start-up deck
  at 2e-4 (hand runs of the CI's decks, three at once) ended at codes 30, 49 and 10 with
  +0.81%, -0.08% and +0.39% (the CI run at 1e-4: 30, 49, 9 with +0.74%, -0.12%, -1.05%; fast's
  trial counted one edge more, the count's phase) and wake met at every corner within 5 ns of 1e-4.
  The supply bench at 2e-4 stopped at typ: its held run's 1 us ramp hit "timestep too small" at
  dt_ptat's node nr at 5.8 us.
- Fix: reltol 2e-4 in the sign-off's [spice] options, which the start-up, wake and power decks
  take; the forced-code and model decks keep 1e-4 on lines of their own.

## Period jitter counted the drive line five times (model, review J1)
- Seen: the estimate gave 0.26%, 0.26% and 0.31% at typ, slow and fast (CI run of 0cabca5) from
  N * S_common + S_own at 320 kHz alone, against the 0.2% stretch limit.
- Cause: one stage ramps at a time, so the drive line's noise, common to the five stages, is
  integrated once over the period and not once a stage. The line is also low-pass with 1/f noise
  below ~200 kHz, which one frequency cannot represent, and the trip sensor's noise was left out.
- Fix: swept .noise from 1 kHz to 1 GHz, the line integrated over the period with the kernel
  sin^2(pi f P) / (pi f)^2, each stage's own source over its slot, and the sensor's input noise
  on V_trip averaged over its aperture at each trip. `signoff sim signoff/drytick.toml jitter
  --corner typ,slow,fast -j 2` on 8a30746: 0.209%, 0.184% and 0.248% (line 0.194, 0.172 and
  0.224%, own sources 0.069, 0.057 and 0.090%, sensors 0.037, 0.029 and 0.055%).
- Open: the stretch limit is missed at typ and fast. The line also reaches each trip through the
  sensor's load, which follows idrv and raises V_trip with the current, against the ramp. This
  path is not counted, so the estimate errs high. The model's ring fit (drytick/model_params.json)
  gives dlnP/dlnI of -0.77, -0.83 and -0.66 at code 25 at the three corners instead of -1.

## Operating points of the swept noise deck (model bench)
- Seen: the first swept noise deck took 13.3 s of analysis against 2.2 s for the one-frequency
  deck, and every dc, ac and .noise analysis in it began with gmin stepping (`signoff sim
  signoff/drytick.toml jitter --corner typ`, first cut).
- Cause: ngspice solves the operating point afresh for each analysis, and the .nodeset of the
  generators' nets leaves the ring stages' nodes to the solver.
- Fix: a first deck solves the operating point once and prints every node, and the swept deck
  takes all of them as a .nodeset: 2.6 s plus 1.3 s at typ. At slow the sensor's nodes still
  step once an analysis at the trip point (5.4 s), as the trip is found only in the second deck.

## Swept .noise in a control block (ngspice)
- Seen: after a swept .noise, onoise_spectrum was not found, and a .meas result could not be
  used by a .meas of the next dc sweep.
- Cause: a swept .noise leaves the integrated noise as the current plot, and a .meas result is a
  vector of the plot that was current when it ran.
- Fix: `setplot previous` before wrdata, and each result carried into a string variable
  (`set v_inv = "$&vinv"`).

## Forced codes measured one period after a code step (review F1)
- Seen: the bench stepbias (`signoff sim signoff/drytick.toml stepbias --corner typ,slow,fast`)
  runs the search's trials in one transient and compares each trial's clock, measured over the
  period after the first whole period that follows its code step, with the clock five periods
  later. The first period read up to 0.098%, 0.063% and 0.274% off at typ, slow and fast, two
  periods averaged up to 0.16% off at fast.
- Cause: the largest errors follow steps that change several bits (12 to 10 at fast), so the
  steering switches' charge and the legs' drain nodes settle for about one period after a step.
- Fix: two whole periods are left out after a code step, after which the trial reads within
  0.009%, 0.002% and 0.055% (the same run).

## Shorter settling for the forced-code decks (CI time)
- Tried: reltol 2e-4 with a 5 us supply ramp in place of 1e-4 with 1 us, on the forced-code decks
  (hand runs of codestep and the model bench from a scratch copy). codestep took 0.75x the time
  points at every corner with its clock within 0.06%, but the model bench at fast stopped with
  "timestep too small" at dt_ptat's node nr at 4.5 us. `.option cshunt=1e-17` did not stop it
  (the same failure at 2.1 us, -10 C).
- Tried: starting each forced-code transient from the operating point of the macro, with the bias
  core's nets set (.nodeset) from a short transient of the bias core alone at the same code and
  the ring held in its power-down pattern (.ic), so that 10 us replace the 25 us of settling. At
  typ and fast every trial read the same clock as from the ramp (to 0.01%) and the first trial was
  settled within 0.001% after 10 us, but at slow the run stopped with "timestep too small" at nr at
  39.6 us, 2 ns after a resume; itl4=40 did not change it. The cause was not found.
- Not used: the forced-code decks keep the 1 us ramp at reltol 1e-4 and 25 us of settling.

## Held-code drift that moved with the code (dt_ring, review D1)
- Seen: `make tempco-codes` at typ gave spans of 3.21%, 0.19% and 2.16% over -10 to 80 C at codes
  10, 30 and 50, while fast calibrates near code 10 and slow near 49.
- Cause: each stage's sensor MN was loaded by XML, a copy of idrv, so it ran at idrv and V_trip
  carried n*UT*ln(idrv/I_vth). The size of that PTAT term followed the code, and the PTAT share
  of I_ref cancelled it at one code only.
- First fix: XML became a unit of the threshold loop (w=1u l=4u on vbp_vth, a new port of dt_ring
  and of the level dt_bias), so MN carries I_vth at every code. With MN at Mr's own density the
  clock at typ then rose from -1.11% at -10 C to +1.92% at 80 C at code 27 (`signoff sim
  signoff/drytick.toml tempco --corner typ`), since the PTAT term that idrv had given the sensor
  at typ's code was gone. A buffered copy of vbp_vth on the loads gave the same drift (+1.90% at
  80 C, hand runs of the forced-code deck), so the loads' switching into the loop's gate line is
  not the cause.
- Second step: MN at 5/3 of Mr's density (w=0.3u, Mr's l=8u). Its n*UT*ln(5/3) restores the PTAT
  term at a fixed size. Ring-alone runs (ideal V_GS/R drive at 1.2 I_vth, typ) moved the ring's
  own drift by +0.66/-1.37% (-10/80 C) at w=0.35u and +1.23/-2.47% at w=0.25u against w=0.5u.
  tempco then gives -0.07 to +0.17% at typ (code 31) and -0.64 to +0.14% at slow (code 49).
- Seen next: fast (code 14) gave -1.01% at -10 C and +1.57% at 80 C (`signoff sim
  signoff/drytick.toml tempco --corner fast`). Cause: the PTAT share's ratio to I_vth scales with
  1/V_GS(Mr) (0.16 to 0.30 at fast, 0.11 to 0.18 at slow over -10 to 80 C, from the model's block
  runs), while the overdrive it cancels is nearly the same fraction of the period at every corner
  (0.38 to 0.43), so fast was over-compensated and slow under-compensated. A tilt of MN's density
  alone met both corners only at the edge of the limits (estimate).
- Seen as well: wake took 16.7 to 23.2 us (`signoff sim signoff/drytick.toml wake --corner
  typ,slow,fast`, limit 15 us), and the threshold loop's phase margin fell from 71.6, 62.1 and
  79.0 deg to 63.2, 52.7 and 74.1 deg (`... loop --corner typ,slow,fast`). Cause: the five loads'
  gates on vbp_vth slowed the loop's recovery from its rail. With the loads on a buffered copy of
  vbp_vth the same wake deck (typ, code 4) had vbp_vth within 1 mV of its final value by 8 us
  after release, against 58 mV high at 6 us and a tail past 20 us without it (hand runs).
- Fix: the sensor loads carry I_ref = I_vth + I_ptat/2 from a load line of the ring's own. One
  unit on vbp_vth and a series pair on vbp_ptat (the trim's input copies again, a new port vbp_ptat
  on dt_ring and dt_bias) feed an NMOS mirror into the line's diode XLD, so each generator's line
  carries one copy more. MN is back at Mr's size, and V_trip gains n*UT*ln(I_ref/I_vth), which
  follows the share at each corner.
  tempco then holds the searched code within -0.25 to +0.02% at typ (code 29), -0.43 to -0.06% at
  slow (code 46) and -0.28 to +0.03% at fast (code 15) at -10, 10, 50 and 80 C (`signoff sim
  signoff/drytick.toml tempco --corner typ|slow|fast`).

## Wake at typ, code 4, with the ring's load line (dt_ring)
- Seen: with the load line of I_ref, wake at typ took 16.04 us at code 4 and 12.92 us at code 59
  (`signoff sim signoff/drytick.toml wake --corner typ,slow,fast`, limit 15 us); slow took 9.49
  and 12.35 us, fast 10.28 and 8.59 us. The first period at typ, code 4 ran 64% fast.
- Cause, first read: the deck starts every gate line at its rail, and the load line follows
  vbp_vth and vbp_ptat as they recover. A later run at ff_wcs_hot (next note) found idrv's tail
  to be most of the error and the line near its final level.
- Fix: the threshold loop's faster tail (its closing diode at the full I_vth, 2.8 pF; review W1)
  brings vbp_vth back sooner, and wake at typ then took 9.83 and 7.40 us (CI of d837bcc, with
  rshunt, next note). The same start from the rails still sets wake at ff, wcs passives, 1.32 V,
  80 C, code 4 (16.88 us, signoff/pending crossing_wake). The next note shows that the cause
  there is idrv's own tail, not the load line.

## Load line preset at wake, not kept (dt_ring, review W1)
Runs: the wake deck of `signoff sim crossings/drytick_crossings.toml wake --corner ff_wcs_hot`
(extracted core) run by hand with more nodes saved and the ring edited, code 4 unless named.
Errors are averages over each clock period against the last four periods.
- Seen: wake at ff_wcs_hot took 16.88 us at code 4 and 12.29 us at code 59, at ff_hot_low 13.44
  and 11.40 us (`signoff sim crossings/drytick_crossings.toml wake --corner ff_wcs_hot,ff_hot_low`).
  At code 4 the period from 11.67 us ran +5.04% fast while idrv was +5.45% high and the load line
  +0.48% high. From 7.28 us it ran +24.85% fast, idrv +27.81%, the line +3.50%.
- Cause: the ring's error is idrv's, less about 0.7 times the load line's. The line is never
  weak after release. The threshold loop's kick leaves vbp_vth low, so the line runs high and
  already takes a little off idrv's error. idrv's tail is the trim's lag behind I_in, which the
  wake boost's overshoot adds to. With the boost's gates tied off, idrv was still +7.36% high
  from 9.21 us and wake took 14.35 us. The per-period error falls through 5% near 11.7 us at
  code 4 and 12.3 us at code 59. The next period at code 4 starts 5.2 us later, so the figure
  lands anywhere from about 11.7 to 17 us, depending on where the periods fall.
- Tried: a 1:1 copy of idrv switched into the line's NMOS diode in place of the generators'
  copies, for 3 or 6 us after release, from an ideal one-shot. Wake took 12.85 and 13.57 us
  (code 59, 3 us: 12.32 us, +4.79% in its first counted period). The ring's error still followed
  idrv's (+3.34% against +3.61% from 12.85 us), so only the period boundaries moved, because the
  stronger loads slowed the first periods. The off switch also leaked into the line (settled
  clock -0.04%). Settled, the copy carries 0.60 of the line's current at code 4 and 1.39 at code
  59, so the preset's level follows the code. Not kept, because the pass comes from where the
  periods fall.
- Seen as well: the line fed from idrv's copy after the one-shot (the loads before review D1)
  removed about 30% of idrv's error (+3.39% against +4.84%), but its V_trip follows the code.
- Open: the ring cannot follow idrv's error without the code. The fix is in the drawn core: idrv
  within 5% by about 9.5 us at ff_wcs_hot, from less gate area on vg per unit of I_in or a boost
  that does not overshoot.

## Wake at typ stopped at dt_ptat's node nr (all decks)
- Seen: with the ring's load line and the faster threshold loop together, wake at typ stopped at
  4.09 us with "timestep too small" at dt_ptat's node nr (reltol 2e-4, `signoff sim
  signoff/drytick.toml wake --corner typ`). Each change alone had run.
- Tried on a copy of that run's deck, its first 12 us: itl4=50 stopped at the same instant;
  gmin=1e-11, rshunt=1e12 and a 100 fF capacitor on nr each ran through, with the clock's period
  within 0.1% of each other.
- Fix: `rshunt=1e12` in the [spice] options of every configuration, because it changes no device
  and passes ~1 pA a node. wake then ran at every corner (9.83, 8.74 and 10.07 us at most). The
  node itself is not mended; the same stop had come and gone with earlier changes of tolerance.

## The resistors' floating thermal node (all decks)
- Seen: the forced-code search at slow stopped with "timestep too small" at dt_ptat's node nr at
  3.76 us at reltol 2e-4 (`signoff sim signoff/drytick.toml tempco --corner slow` with the decks'
  reltol raised), and the start-up deck at slow stopped there at 61.1 us at reltol 3e-4, both with
  rshunt=1e12 in place.
- Cause: the kit's rppd and rhigh leave their model's self-heating off (sw_et=0), and the model's
  thermal node is then a node of the circuit with no conductance of its own. rshunt=1e11 moved the
  start-up deck's stop to 107 us; a 1 MOhm resistor from each resistor's thermal node to ground, on
  a copy of each deck, ran both through (12 us and 120 us).
- Fix: every resistor carries sw_et=1, in the schematics and in the merged extraction
  (layout/merge_parallel.py adds it). The thermal network is then the model's own, and the
  self-heating it computes is below 0.1 K at the nanoamps these resistors carry. The 12 us deck
  ran through at reltol 2e-4; LVS is unchanged (`signoff run signoff/dt_bias.toml --only
  drc,lvs,pex`).

## Looser tolerances once more (CI time)
- Tried: with the resistors' thermal node tied (previous note), reltol 3e-4 on the forced-code
  decks still stopped at dt_ptat's node nr (tempco at slow, the 50 C hold, 3.38 us). On that
  deck's first 6 us, abstol 1e-13 or 1e-14 and vntol 1e-7 ran through, and so did a plain 2 MOhm
  resistor in place of the rppd; abstol 1e-11 and vntol 1e-5 stopped. reltol 5e-4 with abstol
  1e-14 stopped there at 4.46 us (the -10 C hold).
- Not kept: the forced-code decks at reltol 3e-4 with abstol 1e-13. tempco at slow took 330 s of
  analysis against 444 s in the CI of d837bcc, every trial's clock 0.04 to 0.05% above that
  run's, with the same code and drift (`signoff sim signoff/drytick.toml tempco --corner slow`),
  but trim_mc's sample 1, supply at fast and tempco's 50 C hold at typ then stopped at nr.
- Kept: the forced-code decks at reltol 2e-4 with abstol 1e-13. trim_mc, supply and tempco at
  every corner ran through with the codes of the CI of d837bcc and its figures within 0.03%, in
  0.74x, 0.85x and 0.70x of its analysis time (`signoff sim signoff/drytick.toml trim_mc
  --corner typ`, `... supply --corner typ,slow,fast`, `... tempco --corner typ,slow,fast`, on a
  loaded machine).
- Not kept: the model's block decks at 3e-4 with abstol 1e-13, where the ring alone stopped at
  idrv at typ and slow; they stay at 1e-4. The start-up deck at 3e-4: without abstol it stopped at
  nr at slow (356 us), with abstol 1e-14 it ran 400 us at slow in 0.95x the time of 2e-4, and
  with abstol 1e-13 it stopped at 34.6 us at fast. vntol 1e-7 stopped it at 55 us at slow. It
  stays at 2e-4.
- Also tried: 0.3 fF on each internal node of the ring's stage and 1 fF on dout and xout, on the
  first 200 us of the start-up deck at typ: 48,240 time points against 48,415, and 333 s against
  319 s of analysis. The ring's time points are set by its transitions, not by its nodes' speed.
- Seen, on the ring and buffer alone (the model bench's ring deck at typ, code 25's current,
  reltol 2e-4, 30 us): 865 time points a period, 516 of them steps under 1 ns, in eleven bursts,
  about 60 steps where a stage trips and 28 some 45 ns later. Without the start-up NOR the run took
  0.6% fewer points, without the power-down clamps 0.4%, with XMP shorted 2.8% and with XMLS
  shorted 1.7%; without MN's self-cascode 11% more. No part of the stage sets the cost alone; the
  ten transitions a period do.

## The ring bench too short at wcs passives (crossings)
- Seen: `make crossings` could not measure the ring at ff_wcs and ff_wcs_hot: its seventh rising
  edge came after the 26 us run. The ring on its ideal drive ran at 251 and 247 kHz there in an
  earlier run (42d772a), so seven periods take about 28 us.
- Fix: the ring bench runs 40 us at each point.

## The drawn ring ran 14 to 21% slower than its schematic (dt_ring layout)
- Seen: the first drawing of dt_ring, in the bias core's manner (a channel of Metal3 lanes under
  each row, the stage's MIM in a row of its own above the MOS rows, its ports taken down to the
  stage's bottom edge), settled at 170.7 kHz (code 4) and 355.9 kHz (code 59) at typ, against
  209.4 and 451.0 kHz for the schematic ring on the same drawn bias core (`signoff sim
  signoff/dt_osc.toml osc_start --corner typ`, with and without `--schematic`, layout of 32bb7e3).
  The schematic ring had already lost its 2 fF ramp-node estimate, which lvs refuses, so the gap
  is the drawn wiring alone.
- Cause: Magic's extraction put ~20 fF of wiring on each ramp node r, 20 to 26 fF on each sense
  node d, 23 to 40 fF on each output x, and ~50 fF on d4 and x4, whose lanes ran back from stage 4
  to stage 0. The sense nodes and the outputs are moved by the sensor's and the starved
  inverter's nA currents, so their wiring lengthens the period as the ramp's does. With the
  wiring capacitors of d, r or x taken out of that netlist, the ring on benches/ring.sp's ideal
  drive ran 12.6, 10.3 and 5.5% faster at typ.
- Fix, in part: the MIM under the NMOS row and the PMOS row drawn mirrored, so that both rows'
  drains share one channel and r reaches the MIM across the NMOS row alone; ports taken up to
  the stage's top edge; one lane for a net that both rows of a channel reach; no lane for a lone
  terminal; the way back from stage 4 to stage 0 on TopMetal1, its two bridges 12 um apart (at
  TopMetal1's own spacing d4 and x4 coupled 20 fF). r then carries 13.4 fF (2.7 fF of it the MIM's
  own plate edges), d 16.5 to 21.6 fF (d4 43.3), x 21.7 to 26.1 fF (x4 50.2), and the ring
  settles at 180.1 and 376.4 kHz at typ, 14.0 and 16.5% below the schematic (`signoff run
  signoff/dt_osc.toml`, 817aebf). Not kept: lanes at twice the pitch (every node gained 2 to
  7 fF through the longer stubs and trunks) and short lanes sharing a track (d gained 2 to 3 fF).
- Open: at slow the drawn ring settles at 147.2 and 314.4 kHz, 12.5 and 14.7% below the
  schematic's 168.2 and 368.7 kHz (the same runs at slow). The schematic ring calibrates to code
  47 there, so the drawn one would need a code near 61 of 63, with little room left for
  mismatch. Next: a narrower stage (its PMOS row in two) to shorten the x and d lanes, or C_L
  re-centred on the drawn wiring.

## The drawn ring against the schematic ring: within 2.8%, not 2% (dt_ring layout)
- Seen: after the changes below, with the stage's MIM cut from 11.2 to 10.25 um, the drawn ring
  settles at 208.41 and 434.52 kHz (codes 4 and 59) at typ and 170.78 and 364.02 kHz at slow,
  against 207.47, 446.95, 166.73 and 365.61 kHz for the schematic ring of main at e34440d (MIM
  11.2 um, 2 fF on r): +0.45, -2.78, +2.43 and -0.43% (`signoff sim signoff/dt_osc.toml osc_start
  --corner typ,slow -j 2` on bb44995, drawn and with `--schematic` on main's cells/dt_ring.spice). On the
  wiring of the earlier steps below, 10.3 um gave -0.82, -4.08, +1.19 and -1.73% and 10.2 um
  +0.88, -2.46, +2.94 and -0.02%, so no single MIM brings all four within 2%; about ±2.6% is the
  best. The schematic of 10.25 um, without wiring, settles at 244.1, 523.4, 196.5 and 429.4 kHz.
- Cause: the sense nodes' wiring (15 to 19 fF, d4 31 fF) is discharged by the sensor's current,
  which does not follow the code, so it adds a nearly fixed delay: the drawn ring's ratio of code
  59 to code 4 is 2.085 at typ against 2.154 for the schematic. And the ramp node's 13.5 fF of
  wiring does not follow the MIM's wcs corner (+10%), while d and x weigh less at slow, so the
  drawn ring runs about 2% faster against the schematic at slow than at typ.
- Kept: the way back from stage 4 on Metal5 (0.3 um) 1.5 um above its lanes, the two wires 4 um
  apart: d4 43.3 to 31.2 fF, x4 50.2 to 35.0 fF (TopMetal1 is 1.64 um wide and thick). The ring's
  NMOS row next to the stages with both rows' gates facing down, so that the NOR's inputs need no
  trunk across both rows (x 1 to 2 fF less). The power-down clamps on d and x turned over
  (d0, d1, d3 and x1, x3 2 to 3 fF less). XMIS before XML and XMIN at 26.4 um (d 1 fF less each).
  At XMIN 26.0 um two stubs landed 0.15 um apart and drc failed (M2.b, M3.b); the lanes' own
  check only looks at stubs of one net.
- Not kept: the stage in three rows (the current sources in a PMOS row of their own, 22 um wide
  instead of 37): r gained 1.6, d 6 and x 9 fF each through the longer trunks and port columns,
  though d4 and x4 shrank. Every other combination of mirrored stage rows, the inputs' port
  columns innermost, and XMU first or XML and XMIS first moved d by at most 1 fF or made it worse.
- Open: the sense node's wiring is the main remainder. The channel-per-row drawing leaves d on
  three channels joined by a trunk; a stage whose gates and drains meet in one channel (a part with
  its gate contact beside the channel) would be the next step.

## The drawn ring's held-code drift (dt_ring layout, tempco)
- Seen: with dt_ring and dt_buf from their extraction in signoff/drytick.toml, tempco at typ holds
  code 30 with a drift of -1.54 to +0.54% (321.17, 320.39, 317.72 and 314.54 kHz at -10, 10, 50
  and 80 C, 319.46 kHz at 27 C), against -0.20 to -0.03% (code 29) on the schematic ring
  (`signoff sim signoff/drytick.toml tempco --corner typ` on 5f1c8af). temp_drift and its
  stretch are met. That run also judged clk_drift_corners, a row of slow and fast, at typ and
  missed it there.
- Cause: the sense nodes' wiring. On the ring bench's ideal drive the drawn ring falls 5.4% from
  -10 to 80 C and main's schematic ring 3.5% (`signoff sim signoff/drytick.toml ring --corner
  typ`, and with `--schematic` on main's cells/dt_ring.spice and benches/ring.sp). With the
  extracted capacitors on d taken out of that deck's netlist it falls 3.6%, with those on x
  taken out 4.9% (ngspice on copies of the deck). d is discharged by the sensor's current, whose
  temperature law is not the ramp's, so its wiring adds a delay that grows with temperature.
- Also seen: the drawn ring draws 870 nA on that bench against 642 nA for the schematic ring; the
  wiring on x accounts for 170 nA of it and that on d for 73 nA.
- Open: clk_drift_corners (±1% at slow and fast) was not run and may well miss. Less wiring on d
  is the fix. Turning XMIN and XMIP over on their own puts dout on one channel: 1.6 fF less on
  each d and 2 fF more on each r, from the extraction alone (not simulated).
- Measured at slow and fast (`signoff sim signoff/drytick.toml tempco --corner slow,fast -j 2` on
  afb517b): code 47 at slow with a drift of -1.58 to +0.49%, code 16 at fast with -2.24 to +0.83%,
  so clk_drift_corners missed. Main's schematic ring holds -0.35 to -0.06% and -0.37 to +0.12%
  there. The same run at typ repeated -1.54 to +0.54% (code 30).
- Kept, drawing: XMIN and XMIP turned over on their own, so that dout takes one lane in the
  drains' channel. d0 to d3 went from 18.7, 19.0, 15.4 and 18.6 fF to 17.1, 17.4, 13.8 and 17.0
  fF, d4 from 31.2 to 29.7 fF, and r1 to r4 from 13.5 to 15.5 fF. drc, lvs and pex pass. On the
  ring bench the ring then falls 5.1% from -10 to 80 C instead of 5.4% (`signoff sim
  signoff/drytick.toml ring --corner typ`), so the drawing alone leaves most of the drift.
- Not kept, drawing (extraction alone): XMIS and XML ahead of XMU and XMLS in the PMOS row (d 1.1
  fF more), XMIP ahead of XMIS and XML (d 0.1 fF less, x 0.4 fF more), and the ring's clamps and
  NOR inputs 8 um further left over each stage (d 0.4 to 1.3 fF more). Over the gap itself their
  wiring shorted nets (lvs mismatch). The clamps' wiring puts 3.4 fF more on d0, d1 and d3 than
  on d2.
- Kept, sizing: MN at Mr's length and 1.4 times its width (w=0.7u l=8u), MNC at w=0.7u to keep
  its 27x W/L, and the MIM at 10.45 um for the lower V_trip. The sense node's delay grows with
  UT, and the wider MN takes n*UT*ln(1.4) off V_trip, which offsets it at every corner. Fall of
  the ring bench from -10 to 80 C, ngspice on copies of that bench's deck with the flipped
  inverter and the stage's devices edited (-10 and 80 C only):

| MN | MNC | MIM | Fall (%) | f at -10 C (kHz) |
|---|---|---|---|---|
| w=0.5u l=8u | w=0.5u | 10.25 um | 5.06 | 269.2 |
| w=0.6u l=7.5u | w=0.5u | 10.25 um | 3.75 | 275.3 |
| w=0.5u l=8u | w=1u | 10.25 um | 4.80 | 277.9 |
| w=0.7u l=8u | w=0.7u | 10.25 um | 3.07 | 278.2 |
| w=0.7u l=8u | w=0.7u | 10.45 um | 2.99 | 270.4 |
| w=0.75u l=8u | w=0.75u | 10.25 um | 2.62 | 279.9 |
| w=0.85u l=8u | w=0.85u | 10.25 um | 1.78 | 282.7 |
| w=0.7u l=5.6u | w=1u | 10.25 um | 0.68 | 304.9 |

  Main's schematic ring falls 3.5% on that bench. The fast corner needed about 1.5 times the
  correction of slow and typ, so the kept size sits a little past typ's need.
- Results, drawn ring and buffer from their extraction:

| Figure | typ | slow | fast | Command |
|---|---|---|---|---|
| Held code | 29 | 45 | 15 | `signoff sim signoff/drytick.toml tempco --corner slow,fast,typ -j 2` |
| tempco.drift_pct (%) | -0.32 .. +0.05 | -0.30 .. -0.04 | -0.53 .. -0.03 | same |
| osc_start t_settle, code 4 / 59 (us) | 9.96 / 7.89 | 9.07 / 6.31 | 10.46 / 9.66 | `signoff sim signoff/dt_osc.toml osc_start --corner typ,slow,fast -j 3` |
| Settled f, code 4 / 59 (kHz) | 210.69 / 440.29 | 171.00 / 365.68 | 258.56 / 523.68 | same |
| Ring bench fall, -10 to 80 C (%) | 2.99 | | | `signoff sim signoff/drytick.toml ring --corner typ` |
| supply.drift_pct (%) | -1.07, +0.94 (code 29) | +2.08 (code 46) | -1.20 (code 16) | `signoff sim signoff/drytick.toml supply --corner slow,fast,typ -j 2` |

  clk_drift_corners, temp_drift and its stretch are met, and supply_drift too (main's schematic
  ring: -0.75, +0.74, +1.73 and -1.81%). Against main's schematic ring at
  e34440d the settled frequencies are +1.55 and -1.49% at typ and +2.56 and +0.02% at slow.

## Forced-code runs from an operating point (CI time)
Hand runs and `signoff sim signoff/drytick.toml tempco supply codestep --corner typ,slow,fast`,
`... trim_mc --corner typ`, on caaf5c3's tree with forced.py changed; each change was dropped.
- Aim: the 25 us that every forced-code session spends settling from its 1 us supply ramp, about
  a third of a search and three quarters of a held-code run.
- The macro's operating point at a held code holds every ring stage part-way, with no clock for
  30 us (typ, 80 C). With .ic on the ring's power-down state (d0 high, d1 and d3 low, x1 and x3
  high, r0 low) the ring starts with a whole period from a settled bias core: periods 3.13733 to
  3.13747 us against 3.13728 us at 25 us from the ramp, and a held-code run of 8 us instead of
  31 us. tempco at typ gave the same drifts (-0.20..-0.03%) in 0.53x its analysis time.
- Seen: with that .ic a run stopped with "timestep too small" at the first step after a code was
  altered and the run resumed (trim_mc 3 and 4 of 10 samples; supply at slow), at nr and, with
  the code pins behind 10 ns RC edges, at the pin d0, whose source had not changed. The same run
  without the .ic passed. The held runs at slow, -10 C also stopped at nr 0.64 us from the start.
- Without .ic, 0.2 pC drawn from r0 for 20 ns starts the ring, and trim_mc's ten samples ran
  through with CI's figures (-0.42..+0.44%), but the operating point failed at fast, 27 C (gmin
  and source stepping), and the first periods were 0.22% (slow) and 0.45% (fast) off the third:
  the drive line resettles once the stuck stages let go, as in a wake.
- Also tried: xtrtol 14 for the start-up deck (the only deck with XSPICE devices): 0.83x the time
  on its first 150 us at typ, but the clock's period -0.2% and the whole deck stopped at 150, 57
  and 33 us at typ, slow and fast. trapezoidal integration at reltol 2e-4 stopped at 22 to 50 us.
- Left as it was: ramp starts and T_SETTLE 25 us. The 2 MOhm R_p as an ideal resistor ran every
  one of 36 held-code decks (three corners, four temperatures, abstol 1e-12 to 1e-14) where the
  rppd stopped one; the stops follow the rppd model at nr, not the circuit.

## Block B started on a rise that came before SEL changed (dt_temp)
- Seen: `bash tb/temp_logic.sh`, case saturation_4095 (ramps of 110.4 us in block A, so A reaches
  4095 and ends without its last rise). A tosc rise came 4.9 us before SEL changed, and the logic
  took it as block B's first rise: B then counted the ramp that had started on block A's current.
- Cause: a rise needs three CLK edges to pass the synchroniser and reach the state machine. After
  a normal block end SEL changes on a rise, so none is on its way, but a block that ends on
  saturation changes SEL at any time.
- Fix: block B's first rise is taken only from the third CLK edge after SEL changed, and the case
  stays in with the same lengths, which put a rise in the synchroniser at that moment.

## The flow's clock tree for dt_temp (flow/run.sh dt_temp)
- Seen: the first routed dt_temp had one fanout violation, clkbuf_0_clk driving 16 leaf buffers
  against the limit of 8, and -0.14 ns of setup slack at fast on tosc into its falling-edge
  synchroniser.
- Cause: CTS built an H-tree of 16 leaves for 71 flops and buffered none of its upper levels,
  whose segments are shorter than the 100 um between buffers. `-num_static_layers 2` changed
  nothing. tosc had dt_cal's input delay of half a period, which leaves no time for a flop on the
  falling edge.
- Fix: for dt_temp every segment is buffered (10 um between buffers), with buf_2 and buf_4 in
  place of buf_8 and buf_16, and tosc has a quarter period of input delay. The tree's 31 buffers
  with buf_8 and buf_16 had raised the leakage from 83.3 to 114.1 nW; with the small ones it is
  82.3 nW (typical library).

## The bias lines coupled in the top level's channel (drytick layout)
`make layout-top` on the first cut (ac44b82's tree), figures from layout/top_wiring.py.
- Seen: with every channel column at 0.8 um pitch, the top level added 50.5 fF to vbp_vth and
  56.0 fF to vbp_ptat, where the estimates had been 25 fF each. Of the 63.9 fF between the two
  lines in the top cell's extraction, the ring's own lanes held 30.4 fF. The rest was the two
  columns side by side over 300 um.
- Fix: the four bias-line columns (vbp_vth, vbp_ptat, vbn_ptat, idrv) at 2 um pitch. The wiring
  fell to 37.0 and 31.8 fF (idrv 30.1 to 16.4 fF, vbn_ptat 35.1 to 18.1 fF) for 4.8 um more width.
  The threshold loop keeps 54.6 deg of phase margin at slow with 91 fF on vbp_vth (the loop bench's
  ring-wire capacitor set to 37 and 91 fF by hand, `signoff sim signoff/drytick.toml loop --corner
  typ,slow,fast`; 56.9 and 54.6 deg at slow, not kept in the bench).

## Pin shapes outside their metal (drytick layout)
- Seen: the kit's deck reported Pin.f_M4 at each of the ten pins (`signoff run
  layout/drytick_top.toml --only drc`).
- Cause: the pin's column started at half its width above the edge, so the Metal4.pin box below
  it had no Metal4 under it.
- Fix: each pin's column runs down to the outline's bottom edge.

## A runt on osc at slow, -10 C (model bench, drawn ring)
- Seen: `make model` on the merged drawn ring gave model_agreement +738.6% at slow (code 59,
  -10 C) and a search at code 32. The ring deck's highest current (207 nA) timed osc's second and
  third rising edges 2 ns apart.
- Cause: at that point stage 0's output rises, falls back for 2 ns and rises again on every cycle
  (3.3718, 3.3741 and 3.3743 us, a hand run of that deck); the buffer's output has no runt.
- Fix: the model's ring decks time the buffer's output (its falls follow osc's rises). The runt
  itself stays, filtered by the buffer.

## The top level's osc drop (drytick layout)
- Seen: after the ring's last redraw layout/dt_top.py stopped: a Metal4 trunk of the ring ran
  0.15 um beside the osc drop, under the port.
- Fix: osc drops to the buffer on Metal5, which the ring leaves free there; `make layout-top` then
  passed drc, lvs, pex and lef.

## The top level's configuration among the sign-off's (drytick layout)
- Seen: the first cut kept the top level's configuration in signoff/ and ran it with `--only
  drc,lvs,pex,lef`, since a whole `signoff run` fails a configuration with no row; CI runs every
  configuration in signoff/ whole.
- Fix: the configuration is layout/drytick_top.toml, run by `make layout-top` and `make layout`
  outside CI.
