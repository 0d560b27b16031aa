# Drytick datasheet

Drytick is a 320 kHz clock macro for a batteryless UHF sensor tag on IHP SG13G2 (sg13_lv devices,
1.08 to 1.32 V, -10 to 80 C). A threshold-referenced current with an added PTAT share is scaled by
a 6-bit PMOS mirror and starves a five-stage ring. Every time the tag powers up, a
successive-approximation search of six trials trims the mirror so that 64 clock cycles fit one of
the reader's 200 us windows. The code is then held in flops through power-down, and the clock
holds its frequency over temperature and supply.

## Blocks

| block | cell | function |
|---|---|---|
| PTAT generator | dt_ptat | self-biased beta multiplier (1:8 pair, R_p of rppd) with a start-up kick |
| threshold reference | dt_vthref | I_vth = V_GS(Mr) / R_v, loop closed through a PMOS mirror, start-up kick, start-up timer |
| trim mirror | dt_trim | idrv = (I_vth + I_ptat / 2) x (38 + code) / 63, 63-unit PMOS summing diode, cascoded legs, wake boost |
| ring | dt_ring | five current-starved stages, each a 165 fF MIM load tripping an NMOS of the reference's length and 1.4 times its width that carries I_ref = I_vth + I_ptat / 2 from the ring's own load line |
| output buffer | dt_buf | restores the ring's slow edges to a rail-to-rail CLK |
| calibration logic | dt_cal | synchronisers, 8-bit window counter, six-trial search, held code |

The bias core (dt_ptat, dt_vthref, dt_trim) is drawn by layout/dt_bias.py and simulated from its
extracted netlist in every bench. The ring and the buffer are drawn by layout/dt_osc.py and
simulated from Magic's extraction, and the wiring between the leaves comes from the extraction of
the whole macro. The results below come from these extractions. The curves and the yield figure
were made earlier on the schematic ring with estimated wire loads and a 190 fF MIM, which the drawn
ring matches within 2.6% at codes 4 and 59 (`signoff sim signoff/dt_osc.toml osc_start --corner
typ,slow`, against that schematic).

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| pd | input | power-down, active high; opens every current path, holds CLK low |
| d0 .. d5 | input | trim code from dt_cal (CODE[5:0]) |
| clk | output | the clock, 320 kHz after calibration |
| RST_N | input (dt_cal) | power-on reset, asynchronous assertion, released on CLK |
| EN | input (dt_cal) | a rising EN arms a search |
| WIN | input (dt_cal) | the reader's 200 us window, one trial a pulse |
| CODE[5:0], DONE, BUSY | output (dt_cal) | trim code, search completed, search running |

## Operation

After power-up the code is 32. A rising EN arms a search. Each trial sets one bit of the code,
counts rising CLK edges over the next whole WIN pulse and clears the bit again if the count is
above 64. BUSY is high during the search, and DONE rises when its sixth trial has been decided.
PD stops the ring and the bias core within a few nanoseconds and keeps the held code. A search
interrupted by PD is abandoned, and CODE returns to the held code. On PD falling or on a supply
ramp the start-up circuits kick both generators, and a one-shot of about 3 us (the wake boost)
pulls the trim mirror's gate lines to near their final levels.

| timing | value |
|---|---|
| search | six WIN pulses after arming, 1.2 ms plus the gaps |
| cold start, 50 us supply ramp to DONE | 1.41 ms (startup deck, every corner, CI) with the first WIN rise 120 us after the ramp starts and 15 us gaps, which end the sixth pulse at 1.395 ms. DONE rises 11 to 12 us after the sixth pulse ends, and the 1.5 ms limit therefore holds only while that pulse ends within about 1.488 ms of the ramp's start |
| wake from power-down to within 5% of the calibrated frequency | 6.4 to 10.5 us (wake bench, every corner, codes 4 and 59, CI) |
| code step 32 to 16 to 24, settling to 0.5% | 5.1 us at most (codestep bench, every corner, CI) |

## Results

The table lists every row of the specification at every corner that it names. Corners are typ
(tt, 1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, -10 C) and fast (ff, bcs passives, 1.32 V,
80 C). "Extracted" means every analog leaf's extracted netlist with the top level's wiring.
The run of each figure is named in the column "run".

| row | figure | typ | slow | fast | limit | state | from | run |
|---|---|---|---|---|---|---|---|---|
| calibrated frequency | startup.freq_err_pct | +1.05% (code 30) | +0.49% (code 46) | +0.25% (code 16) | ±5% | met | extracted, logic in d_cosim | CI |
| cold start (WIN schedule and bound: the timing table under Operation) | startup.t_done_us | 1,406.8 us | 1,406.0 us | 1,406.9 us | 1,500 us | met | extracted | CI |
| calibrated frequency under mismatch | trim_mc.freq_err_pct, 10 samples | -0.57 .. +0.75% (codes 24-32) | | | ±5% | met | extracted, search replayed by the model | CI |
| temperature drift | tempco.drift_pct, -10, 10, 50, 80 C | -0.31 .. +0.03% (code 29) | -0.31 .. -0.04% (code 45) | -0.54 .. -0.04% (code 15) | ±6% (typ), ±1% (slow, fast, project's row) | met | extracted | CI |
| supply drift | supply.drift_pct | -1.06, +0.90% (code 29) | +2.08% (code 46) | -1.21% (code 16) | ±5% | met | extracted | CI |
| wake, codes 4 and 59 | wake.t_settle_us | 9.99, 7.92 us | 9.23, 6.40 us | 10.49, 9.68 us | 15 us | met | extracted | CI |
| ring start, codes 4 and 59 | osc_start.t_settle_us | 9.99, 7.92 us | 9.23, 6.40 us | 10.49, 9.68 us | 15 us | met | extracted | CI (signoff/dt_osc.toml) |
| active power | power.active_uw | 2.11 uW | | | 3 uW | met | extracted | CI |
| power-down current | power.pd_na | 1.27 nA | | 19.9 nA | 50 nA (fast) | met | extracted | CI |
| loop phase margin | loop.vth_pm_deg | 63.2 deg | 56.9 deg | 71.8 deg | >= 45 deg | met | extracted | CI |
| PTAT start-up (PD, ramp) | bias_start.ptat_us | 3.42, 3.54 us | 4.72, 4.89 us | 2.25, 2.55 us | 15 us | met | extracted core | CI |
| threshold start-up (PD, ramp) | bias_start.vth_us | 3.80, 4.40 us | 3.44, 3.95 us | 5.23, 5.83 us | 15 us | met | extracted core | CI |
| bias core start-up (PD, ramp) | core_start.idrv_us | 7.21, 7.85 us | 4.60, 5.09 us | 9.88, 10.47 us | 15 us | met | extracted core | CI (signoff/dt_bias.toml) |
| trim gain (project's row) | trim.gain_err_pct | -0.59 .. -0.24% | -0.99 .. -0.46% | +0.22 .. +0.87% | ±1% | met | extracted | CI |
| code step (project's row) | codestep.t_settle_us | 2.50 us | 5.11 us | 2.64 us | 15 us | met | extracted | CI |
| model against transistors | model.freq_err_pct | +0.14 .. +0.40% | +0.48 .. +0.94% | -1.15 .. +0.20% | ±2% | met | model and extracted | CI |
| logic bench | logic.failures | 0 | | | 0 | met | Icarus, the model's clock | CI |
| logic reset | logic.reset_unknowns | 0 | | | 0 | met | Icarus | CI |
| OpenROAD flow | flow.violations, setup, hold | 0 violations, setup 1560.4 ns, hold 0.114 ns | | | 0, >= 0 ns | met | routed logic, slow and fast libraries | CI |
| converter logic | temp_logic.failures, reset_unknowns | 0, 0 | | | 0 | met | Icarus, behavioural sensor | CI |
| converter logic flow | temp_flow.violations, setup, hold | 0 violations, setup 781.2 ns, hold 0.114 ns | | | 0, >= 0 ns | met | routed logic, slow and fast libraries | CI |
| period jitter (stretch) | jitter.period_rms_pct | 0.202% | 0.181% | 0.237% | 0.2% | missed | model, from .noise | CI |
| logic leakage (stretch) | flow.leakage_nw | 47.8 nW | | | none | printed | typical library | CI |
| calibrated error at 3 sigma | make yield | -1.82 .. +2.02% (codes 19-40) | -1.50 .. +1.95% (codes 34-57) | -2.06 .. +1.93% (codes 7-24) | ±5% | met | model with block mismatch spreads | `make yield` on d837bcc |

CI is `bash .ci/run` on a clean clone of commit c3122bd; a row with several figures in one cell lists its points.

## Curves

Frequency against temperature at the code that the search finds at each corner (model):

![frequency against temperature](plot_freq_temp.png)

Frequency against code, model against the transistors at the codes compared by the model bench:

![frequency against code](plot_freq_code.png)

Cold start at typ: the trim code, WIN, BUSY and DONE from the start of the 50 us supply ramp:

![cold start](plot_cold_start.png)

The drawn bias core (dt_ptat, dt_vthref, dt_trim):

![layout](dt_bias_layout.png)

The curves are made by `make plots` (python3 -m drytick.plots) from the model bench's runs at
the three corners (`make model` on d837bcc) and the start-up deck's trace at typ from the CI run of
d837bcc; the layout picture by `make layout-png`.

## Hard block

The macro is delivered as one hard block, the cell drytick, drawn by layout/dt_top.py from the
five leaves' own GDS. The threshold reference lies along the top edge, the PTAT generator beside
the trim mirror below it, and the ring under both, with the output buffer under the ring's osc
port. Every net between leaves runs straight on Metal3 from a leaf's port to a Metal4 column in a
channel along the left edge, and osc drops from the ring's lane to the buffer on Metal5. The
bias lines' columns stand 2 um apart, the others 0.8 um. The top cell passes the kit's KLayout
DRC deck and LVS against cells/drytick.spice, and Magic writes its LEF abstract to
build/lef/drytick.lef (`signoff run layout/drytick_top.toml --only drc,lvs,pex,lef`, run by
`make layout-top` on 1020ce1).

![whole macro](drytick_layout.png)

The picture is drawn by `make layout-png` (layout/dt_top.py --png) on 1020ce1.

| cell | width x height | area |
|---|---|---|
| dt_ptat | 87.2 x 95.3 um | 8,309 um2 |
| dt_vthref | 284.5 x 114.2 um | 32,505 um2 |
| dt_trim | 197.2 x 203.6 um | 40,164 um2 |
| dt_ring | 281.3 x 83.4 um | 23,454 um2 |
| dt_buf | 21.2 x 19.4 um | 413 um2 |
| drytick (outline) | 311.2 x 437.7 um | 136,203 um2 |

The leaves take 104,845 um2, 77% of the outline. Sizes are the bounding boxes printed by
`make layout-top` (layout/dt_bias.py, layout/dt_osc.py, layout/dt_top.py) on 1020ce1.

Every pin is a 0.3 um Metal4 column that ends on the outline's bottom edge, with the origin at the
outline's lower left corner.

| pin | x (um) | layer | direction | use |
|---|---|---|---|---|
| d5 | 2.0 | Metal4 | input | signal |
| d4 | 2.8 | Metal4 | input | signal |
| d3 | 3.6 | Metal4 | input | signal |
| d2 | 4.4 | Metal4 | input | signal |
| d1 | 5.2 | Metal4 | input | signal |
| d0 | 6.0 | Metal4 | input | signal |
| clk | 6.8 | Metal4 | output | signal |
| pd | 7.6 | Metal4 | input | signal |
| vss | 8.4 | Metal4 | inout | ground |
| vdd | 9.2 | Metal4 | inout | power |

The wiring that the top level adds to each inter-leaf net is the top cell's capacitance in Magic's
extraction less that of the leaves' own extractions, coupling included (layout/top_wiring.py, run by
`make layout-top` on 1020ce1). It replaces the wire estimates in dt_bias and dt_analog. The runs of
vbp_vth and vbp_ptat that go on from the bias core to the ring are given to dt_analog in
proportion to their drawn length.

| net | drawn run | wiring | in dt_bias | in dt_analog |
|---|---|---|---|---|
| vbp_vth | 419 um | 36.95 fF | 28.83 fF | 8.13 fF |
| vbp_ptat | 315 um | 31.75 fF | 22.47 fF | 9.28 fF |
| vbn_ptat | 267 um | 18.06 fF | 18.06 fF | |
| idrv | 239 um | 16.37 fF | | 16.37 fF |
| osc | 74 um | 4.99 fF | | 4.99 fF |
| clk | 84 um | 13.96 fF | | 13.96 fF |

The clk figure ends at the pin, since the wire on to the calibration logic belongs to the logic's
floorplan. The results above were simulated with these figures. The start-up deck at typ on the
whole macro extracted flat gives code 30 and +1.04%, done at 1,407.0 us, against +1.05% and
1,406.8 us on the leaves' extractions in CI (`signoff sim layout/drytick_top.toml startup_top
--corner typ`, the last step of `make layout`, on a706616's tree).

## Model

`python -m drytick.model predict --code 40 --temp 80 --vdd 1.08` prints the frequency at a code,
the code that the search finds at that temperature and supply with its error, and a jitter
estimate, with the corner it assumes (`--corner`, default typ). Its parameters come from block
simulations of the generators and of the ring at each corner, written by `make model` to
drytick/model_params.json. The jitter figure is an estimate from .noise, since ngspice has no
periodic noise analysis. It adds the drive line's noise integrated once over the period, each
stage's own source over its slot and the trip sensors' input noise on V_trip, from 1 kHz up,
and predict prints the three parts.

## Yield and energy

`make yield` replays the search on 1,000 mismatch draws a corner and computes the energy of a
duty-cycled read sequence. Its results are in the yield report (doc/yield.md).
