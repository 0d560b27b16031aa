# Drytick

Drytick is a self-calibrating 320 kHz clock macro for a batteryless UHF sensor tag, on IHP SG13G2
with sg13_lv devices, for 1.08 to 1.32 V and -10 to 80 C. Each time the reader powers the tag, the
macro wakes from the rectified supply, trims out process spread against the reader's 200 us
windows with a six-trial successive-approximation search, and then holds its frequency over
temperature and supply with the code kept in flops through power-down. A threshold-referenced
current with an added PTAT share, scaled by a 6-bit PMOS mirror, starves a five-stage ring whose
period is set by a MIM load and the trip threshold of an NMOS at the reference's current density.
The circuits are hand-written SPICE, the calibration logic is SystemVerilog, and the benches'
measurement and the model are Python.

```
 PD ─────┬───────────────┬────────────────────┬───────────────┬──────────────┐
         ▼               ▼                    ▼               ▼              ▼
   ┌───────────┐  ┌────────────┐  vbp_vth ┌──────────────┐ idrv ┌──────────┐ osc ┌─────────┐
   │ dt_ptat   │  │ dt_vthref  │─────────►│ dt_trim      │◄─────│ dt_ring  │────►│ dt_buf  │──► CLK
   │ beta mult.│  │ VTH/R loop │          │ Iref=Ivth+sIp│ sink │ 5 starved│     │restoring│   │
   │ + start-up│  │ + start-up │  vbp/vbn │ ×(38+code)/63│      │ stages   │     │ buffer  │   │
   └─────┬─────┘  └────────────┘  _ptat ┌►└──────▲───────┘      └──────────┘     └─────────┘   │
         └──────────────────────────────┘        │ d[5:0]                                      │
             dt_bias = ptat + vthref + trim      │          ┌────────────────────────────┐     │
             (all five analog leaves drawn)      └──────────│ dt_cal  (SystemVerilog)    │◄────┘
                                       RST_N, EN, PD, WIN ─►│ sync, 8-bit counter, 6-trial│──► CODE[5:0],
                                                            │ SAR, code held in flops     │    DONE, BUSY
                                                            └────────────────────────────┘
```

dt_ring also takes vbp_vth and vbp_ptat, from which its own load line gives every stage's trip
sensor I_ref at every code. The temperature converter's logic (dt_temp) is built beside dt_cal;
its analog cell, dt_tsense, is not yet.

## Results

Every transistor figure comes from ngspice with the five analog leaves (dt_ptat, dt_vthref,
dt_trim, dt_ring, dt_buf) drawn and extracted by Magic, the bias core's arrays with their parallel
units merged and its capacitor-only nets removed (`make layout-extract`), and the top level's
wiring between the leaves from Magic's extraction of the whole macro (`make layout-top`). The
corners are typ (tt, 1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, -10 C) and fast (ff, bcs
passives, 1.32 V, 80 C). The figures come from the CI run `bash .ci/run` on a clean clone of
commit c3122bd (8 cores), which ended SIGNOFF PASS for signoff/drytick.toml, signoff/dt_bias.toml
and signoff/dt_osc.toml. The rows trim_gain, code_step, clk_drift_corners and those of the
converter's logic are the project's own.

| row | bench.figure | typ | slow | fast | limit | state |
|---|---|---|---|---|---|---|
| cal_freq | startup.freq_err_pct (search in the logic, real windows) | +1.05% (code 30) | +0.49% (code 46) | +0.25% (code 16) | ±5% | met |
| cold_start | startup.t_done_us (from a 50 us ramp) | 1,406.8 us | 1,406.0 us | 1,406.9 us | 1,500 us | met |
| cal_freq_mismatch | trim_mc.freq_err_pct, 10 seeded samples at typ | -0.57 .. +0.75% (codes 24-32) | | | ±5% | met |
| temp_drift | tempco.drift_pct at -10, 10, 50, 80 C | -0.31 .. +0.03% (code 29) | | | ±6% (stretch ±3%) | met |
| clk_drift_corners | tempco.drift_pct at -10, 10, 50, 80 C, code searched at 27 C | | -0.31 .. -0.04% (code 45) | -0.54 .. -0.04% (code 15) | ±1% | met |
| supply_drift | supply.drift_pct over 1.08-1.32 V | -1.06, +0.90% (code 29) | +2.08% (code 46) | -1.21% (code 16) | ±5% | met |
| wake | wake.t_settle_us at codes 4, 59 (lines at their rails) | 9.99, 7.92 us | 9.23, 6.40 us | 10.49, 9.68 us | 15 us | met |
| osc_start | osc_start.t_settle_us, signoff/dt_osc.toml, codes 4, 59 | 9.99, 7.92 us | 9.23, 6.40 us | 10.49, 9.68 us | 15 us | met |
| active_power | power.active_uw | 2.11 uW | | | 3 uW | met |
| pd_current | power.pd_na (every pin) | 1.27 nA | | 19.9 nA | 50 nA at fast | met |
| vth_loop_stability | loop.vth_pm_deg | 63.2 deg | 56.9 deg | 71.8 deg | >= 45 deg | met |
| ptat_startup | bias_start.ptat_us (PD release, 1 us ramp) | 3.42, 3.54 us | 4.72, 4.89 us | 2.25, 2.55 us | 15 us | met |
| vth_startup | bias_start.vth_us (PD release, 1 us ramp) | 3.80, 4.40 us | 3.44, 3.95 us | 5.23, 5.83 us | 15 us | met |
| core_startup | core_start.idrv_us, signoff/dt_bias.toml (PD release, 1 us ramp) | 7.21, 7.85 us | 4.60, 5.09 us | 9.88, 10.47 us | 15 us | met |
| trim_gain | trim.gain_err_pct, codes 0, 32, 63 at 1.08, 1.2, 1.32 V | -0.59 .. -0.24% | -0.99 .. -0.46% | +0.22 .. +0.87% | ±1% | met |
| code_step | codestep.t_settle_us (32 to 16, 16 to 24, within 0.5%) | 2.50 us | 5.11 us | 2.64 us | 15 us | met |
| model_agreement | model.freq_err_pct, codes 4, 25, 59 at -10, 27, 80 C | +0.14 .. +0.40% | +0.48 .. +0.94% | -1.15 .. +0.20% | ±2% | met |
| logic_reset | logic.reset_unknowns (Icarus, CLK held at 0) | 0 | | | 0 | met |
| logic_bench | logic.failures (18 cases, the model's clock at typ) | 0 | | | 0 | met |
| flow_violations, flow_setup, flow_hold | flow.* (stock OpenROAD flow, slow and fast libraries, 5% derate) | 0 violations, setup 1560.4 ns, hold 0.114 ns | | | 0, >= 0 ns | met |
| temp_logic_reset, temp_logic_bench | temp_logic.* (the converter logic in Icarus, 11 cases) | 0, 0 | | | 0 | met |
| temp_flow_violations, temp_flow_setup, temp_flow_hold | temp_flow.* (the converter logic through the same flow) | 0 violations, setup 781.2 ns, hold 0.114 ns | | | 0, >= 0 ns | met |
| jitter (stretch) | jitter.period_rms_pct (estimate from .noise, 1 kHz up) | 0.202% | 0.181% | 0.237% | 0.2% | missed |
| logic_leakage (stretch) | flow.leakage_nw (typical library) | 47.8 nW | | | none | printed |

The planted faults were all caught in that run: ptat_kick_gate (the PTAT kick switch's gate on
vdd, drawn and extracted) by ptat_startup, trim_fixed_leg_34 (the trim's fixed leg drawn with 34
units) by model_agreement, logic_count_ge (the count compared with >=) by logic_bench,
temp_no_dummy (the converter logic without its dummy ramp) by temp_logic_bench, and
trim_gate_strap (a trim unit without its gate strap) by the LVS of dt_trim. The bias core passes
DRC, LVS and PEX; its area is 80,978 um^2 (dt_ptat 8,309, dt_vthref 32,505, dt_trim 40,164)
against a 0.05 mm^2 target (pending). The ring and the buffer pass DRC, LVS and PEX
(signoff/dt_osc.toml; dt_ring 23,454 um^2, dt_buf 413 um^2), and so does the macro's top level,
whose LEF abstract Magic writes (`make layout-top` on 1020ce1; outline 311.2 x 437.7 um). The
start-up deck at typ on the whole macro extracted flat calibrates to code 30 with +1.04% and ends
its search at 1,407.0 us, beside CI's +1.05% and 1,406.8 us on the leaves' extractions
(`signoff sim layout/drytick_top.toml startup_top --corner typ`, the last step of `make layout`,
on a706616's tree).

At the crossings of the specification's ranges (`make crossings`' benches on c3122bd, every leaf
drawn, doc/crossings.md) the core's start-up meets 15 us everywhere (14.26 us at most) and so
does wake (13.92 us at most; ff, wcs passives, 1.32 V, 80 C, code 4 took 16.88 us on the schematic
ring), and the trim's gain misses ±1% at three of seven (pending).

Outside CI, on commit d837bcc unless named, and with the ring and the buffer still as schematics:
the bench stepbias
(`signoff sim signoff/drytick.toml stepbias --corner typ,slow,fast`, commit 990dc36) shows that a
trial read one period after its code step is up to 0.27% off, two periods after it under 0.06%, so
the forced-code benches leave two periods out. `make tempco-codes` (doc/tempco_codes.md, on e34440d)
holds codes 10, 30 and 50 within spans of 0.63%, 0.21% and 0.60% over -10 to 80 C. `make yield`
(doc/yield.md) gives a calibrated error within -1.82/+2.02% (typ), -1.50/+1.95% (slow) and
-2.06/+1.93% (fast) at 3 sigma over 1,000 draws a corner with no miss, codes 7 to 57, and a read
sequence of one power-up and nine wake-ups of 20.6, 18.5 and 25.3 nJ. On e34440d, `make mc`
(doc/mc.md) gives -0.25 to +0.76% at slow (codes 41-49) and -0.86 to +0.66% at fast (codes 12-16),
and `make mc-drift` (doc/mc_drift.md) holds each of trim_mc's samples within -0.75 to +0.33% over
-10 to 80 C. `make unit-sigma` was last run on the ring before its load line. The datasheet
(doc/datasheet.md) holds the curves.

Clean-clone CI runs on 595c8ed (the last change to code; later commits touch comments and
documents only) and on 4aec37f ended SIGNOFF PASS for all three configurations with the same
figures.

CI time: the run of c3122bd took 56.3 minutes of wall time and 262.1 core-minutes of user time on
8 cores (`time make test`), the start-up deck 123.1 of them, and that of 595c8ed 59.2 minutes and
255.2 core-minutes with one more start-up transient running beside it on the machine. The run of
4aec37f, on the same decks, took 73.3 minutes and 336.0 core-minutes, every bench slower by a
similar factor (the start-up deck 150.8). `python3 -m drytick.benchtime` prints each
bench's time at the end of every run. The 200 core-minutes of a 2-core machine and the
specification's 30-minute aim are missed in every run, and the 60 minutes on 8 cores in that of
4aec37f (signoff/pending, ci_time).

## Set-up and use

The project needs the tools of its machine: ngspice 45 with Verilator (for `ngspice vlnggen`),
Icarus Verilog, KLayout's Python module, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy,
matplotlib and pytest, and **`signoff`**, the project's sign-off tool. Only a last line `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list, signoff/pending, which CI prints.

    make sim CORNER=typ        # build the logic, then the whole macro from supply ramp to clock
    bash .ci/run               # install, then make test: build, pytest, signoff run on each configuration
    make flow                  # the calibration and converter logic through the stock OpenROAD flow
    python -m drytick.model predict --code 40 --temp 80 --vdd 1.08   # frequency, calibrated error, jitter

`make sim CORNER=all` runs every corner and the fixed-seed mismatch run; `make sim-randinit`
runs the whole macro with the logic's flops started at seeded random values. `make layout` draws
the five analog leaves (layout/dt_bias.py, layout/dt_osc.py), extracts them (`make
layout-extract`: Magic's netlists, the bias core's with each array's parallel units merged, which
every bench simulates), runs DRC, LVS and PEX, builds the macro's top level with its LEF (`make
layout-top`: layout/dt_top.py, and DRC, LVS, PEX and LEF through layout/drytick_top.toml), and
reruns the start-up deck at typ on the whole macro extracted flat (the bench startup_top of
layout/drytick_top.toml, its deck written from benches/startup.sp by `make layout-top-deck`); `make layout-png` remakes the pictures
doc/dt_bias_layout.png, doc/dt_osc_layout.png and doc/drytick_layout.png. `make model` writes the model's parameters
(drytick/model_params.json) from the model bench's block simulations at the three corners,
`make yield` records the calibrated error over 1,000 mismatch draws a corner and the energy per
wake-up in doc/yield.md, `make plots` remakes the datasheet's curves, `make mc` runs trim_mc's
ten samples at slow and fast (doc/mc.md), `make tempco-codes` the held-code drift at codes 10, 30
and 50 (doc/tempco_codes.md), `make mc-drift` each mismatch sample's held-code drift
(doc/mc_drift.md), and `make unit-sigma` the trim unit's current mismatch.
`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges, outside CI; doc/crossings.md holds the results.
After the sign-off runs, `make test` prints the wall and CPU time of every run folder
(`python3 -m drytick.benchtime`).

## Layout of the repository

    cells/     one block a file: dt_ptat, dt_vthref, dt_trim, dt_ring, dt_buf; levels dt_bias,
               dt_analog; drytick (the top level's netlist for LVS)
    layout/    dt_bias.py and dt_osc.py (klayout.db scripts drawing the leaves), dt_top.py (the
               macro's top level), top_wiring.py and top_lef.tcl (its wiring and LEF),
               drytick_top.toml (its checks), merge_parallel.py (the project's extraction:
               Magic's netlist with parallel units merged and capacitor-only nets removed)
    flow/      run.sh, config.mk, dt_cal.sdc and dt_temp.sdc: the logic through the kit's OpenROAD flow
    rtl/       dt_cal.sv (calibration logic), dt_cal_cosim.v (its d_cosim wrapper), dt_temp.sv
               (the temperature converter's logic)
    tb/        the logic's testbenches (logic.sh and temp_logic.sh run the benches "logic" and
               "temp_logic") and their test wrappers
    benches/   plain ngspice decks, one for each deck bench of signoff/
    drytick/   measure.py (edges, periods, frequency), post.py (figures from traces),
               forced.py (forced-code benches in one paused transient), model.py (the
               behavioural model and `predict`), modelbench.py (the model's block simulations and
               its comparison with the transistors; the jitter estimate), yieldrun.py (make
               yield), record.py (make mc, mc-drift and tempco-codes), unitsigma.py (make unit-sigma),
               plots.py (the datasheet's curves), benchtime.py (wall and CPU time of the runs)
    signoff/   drytick.toml, dt_bias.toml, dt_osc.toml, the locked limits, pending
    crossings/ the crossings' configuration (not run by CI)
    tests/     pytest; cases/ (the project's own inputs), faults/ (planted bugs)
    doc/       datasheet.md and its curves, failures.md (design failures: cause, fix),
               design_review.rst (review findings, tests, results), crossings.md, yield.md,
               mc.md, mc_drift.md, tempco_codes.md
