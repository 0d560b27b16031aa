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
             (drawn core: all three leaves)      └──────────│ dt_cal  (SystemVerilog)    │◄────┘
                                       RST_N, EN, PD, WIN ─►│ sync, 8-bit counter, 6-trial│──► CODE[5:0],
                                                            │ SAR, code held in flops     │    DONE, BUSY
                                                            └────────────────────────────┘
```

## Results

Every transistor figure comes from ngspice with the bias core (dt_ptat, dt_vthref, dt_trim)
drawn, extracted by Magic with each array's parallel units merged and its capacitor-only nets
removed (`make layout-extract`), and the ring and buffer as schematics with estimated wire loads.
The corners are typ (tt, 1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, -10 C) and fast (ff, bcs
passives, 1.32 V, 80 C). The figures come from the CI run `bash .ci/run` on a clean clone of
commit 0cabca5 (8 cores), which ended SIGNOFF OPEN for signoff/drytick.toml (every row met, the
two goals that the tool cannot judge pending) and SIGNOFF PASS for signoff/dt_bias.toml.

| row | bench.figure | typ | slow | fast | limit | state |
|---|---|---|---|---|---|---|
| cal_freq | startup.freq_err_pct (search in the logic, real windows) | +0.81% (code 30) | -0.08% (code 49) | +0.39% (code 10) | ±5% | met |
| cold_start | startup.t_done_us (from a 50 us ramp) | 1,404.6 us | 1,407.3 us | 1,406.5 us | 1,500 us | met |
| cal_freq_mismatch | trim_mc.freq_err_pct, 10 seeded samples at typ | -0.34 .. +0.71% (codes 27-34) | | | ±5% | met |
| temp_drift | tempco.drift_pct at -10 and 80 C | -0.16, +0.02% (code 29) | | | ±6% (stretch ±3%) | met |
| supply_drift | supply.drift_pct over 1.08-1.32 V | -0.91, +1.03% (code 29) | +2.02% (code 49) | -2.60% (code 10) | ±5% | met |
| wake | wake.t_settle_us at codes 4, 59 (lines at their rails) | 11.18, 9.80 us | 9.77, 9.71 us | 11.16, 8.45 us | 15 us | met |
| active_power | power.active_uw | 1.38 uW | | | 3 uW | met |
| pd_current | power.pd_na (every pin) | 0.89 nA | | 16.9 nA | 50 nA at fast | met |
| vth_loop_stability | loop.vth_pm_deg | 71.6 deg | 62.1 deg | 79.0 deg | >= 45 deg | met |
| ptat_startup | bias_start.ptat_us (PD release, 1 us ramp) | 3.38, 3.53 us | 4.70, 4.90 us | 2.26, 2.54 us | 15 us | met |
| vth_startup | bias_start.vth_us (PD release, 1 us ramp) | 5.96, 5.75 us | 7.94, 8.08 us | 7.70, 8.83 us | 15 us | met |
| core_startup | core_start.idrv_us, signoff/dt_bias.toml (PD release, 1 us ramp) | 8.06, 6.65 us | 9.20, 9.75 us | 10.55, 11.69 us | 15 us | met |
| model_agreement | model.freq_err_pct, codes 4, 25, 59 at -10, 27, 80 C | -0.51 .. +0.56% | -0.12 .. +0.97% | -1.23 .. +0.17% | ±2% | met |
| logic_reset | logic.reset_unknowns (Icarus, CLK held at 0) | 0 | | | 0 | met |
| logic_bench | logic.failures (18 cases, the model's clock at typ) | 0 | | | 0 | met |
| flow_violations, flow_setup, flow_hold | flow.* (stock OpenROAD flow, slow and fast libraries, 5% derate) | 0 violations, setup 1560.4 ns, hold 0.114 ns | | | 0, >= 0 ns | met |
| jitter (stretch) | jitter.period_rms_pct (estimate from .noise) | 0.26% | 0.26% | 0.31% | 0.2% | missed |
| logic_leakage (stretch) | flow.leakage_nw (typical library) | 47.8 nW | | | none | printed |

The planted faults were all caught in that run: ptat_kick_gate (the PTAT kick switch's gate on
vdd, drawn and extracted) by ptat_startup (50.3 us at slow), trim_fixed_leg_34 (the trim's fixed
leg drawn with 34 units) by model_agreement (+2.0 to +9.7%), logic_count_ge (the count compared
with >=) by logic_bench (27 failed checks), and trim_gate_strap (a trim unit without its gate
strap) by the LVS of dt_trim. The bias core passes DRC, LVS and PEX; its area is 83,397 um^2
(dt_ptat 8,309, dt_vthref 34,924, dt_trim 40,164) against a 0.05 mm^2 target (pending).

Outside CI: the trim mirror's gain is within -0.99 to +0.86% of (38 + code)/63 (`signoff sim
signoff/drytick.toml trim --corner typ,slow,fast`, goal ±1%), a code step settles within 0.5% in
4.4, 2.9 and 4.2 us at most at typ, slow and fast (`signoff sim signoff/drytick.toml codestep
--corner typ,slow,fast`, goal 15 us). signoff run does not judge these two goals, since their
benches feed no row (signoff/pending, 'tool:'). At the crossings of the specification's ranges
(`make crossings`, doc/crossings.md) the trim's gain misses ±1% at three of seven (-1.97% at ss,
bcs passives, 1.08 V, -10 C; +1.20% and +1.53% at ff, 80 C; pending). `make mc` (doc/mc.md)
calibrates ten mismatch samples at slow and fast to within -0.15 to +0.78% and -0.85 to +0.76%.
`make tempco-codes` (doc/tempco_codes.md) holds codes 10, 30 and 50 within +1.90/-1.31%,
±0.19% and +0.63/-1.53% of their 27 C clocks over -10 to 80 C. `make mc-drift` (doc/mc_drift.md)
holds each of trim_mc's ten samples within -0.53 to +0.38% of its 27 C clock at -10 and 80 C.
`make unit-sigma` gives the trim unit's current sigma, 2.85% at ss and 2.86% at ff, -10 C (review
R1 asks 3%). `make yield` (doc/yield.md) gives a calibrated error within -1.48/+1.85% (typ),
-1.23/+1.82% (slow) and -1.71/+1.97% (fast) at 3 sigma over 1,000 draws a corner, with no miss;
its codes reach 3 at fast and 61 at slow (pending). The datasheet (doc/datasheet.md) holds the
curves.

CI time (review R8, M4): the whole `bash .ci/run` of commit 0cabca5 on a clean clone took 52.7
minutes of wall time and 236.1 core-minutes of user time on 8 cores (`time make test`); the start-up
deck took 122.8 of ngspice's 245.0 core-minutes of analysis time, the model bench 28.9 and its
planted fault 20.0, trim_mc 34.8, supply 14.9, wake 11.1 and tempco 6.1 (`python3 -m
drytick.benchtime`, printed at the end of every CI run). The run of 42d772a (the same circuits,
every deck at reltol 1e-4) took 52.9 minutes and 218.2 core-minutes, the run of 7636e73 (the
smaller trim unit) 47.8 minutes and 199.4. This host's speed varied by up to 1.6x over the day:
a reference deck (the ring and buffer for 13.3 us) took 8.3 s before these runs, 10.3 s during
the last and 13.4 s after it, and the forced-code benches, which did the same work in both of the
last two runs, took 22 to 30% more CPU in the second. So the start-up deck's 1.24x fewer time
points (reltol 2e-4) do not show in the totals. The 200 core-minute budget for a 2-core machine
is not shown to be met, and the specification's 30-minute aim is missed (signoff/pending,
ci_time). A last run on ad59fdb (comments only changed; the same figures) took 45.6 minutes
and 205.5 core-minutes, the start-up deck 105.6 of ngspice's 213.2.

## Set-up and use

The project needs the tools of its machine: ngspice 45 with Verilator (for `ngspice vlnggen`),
Icarus Verilog, KLayout's Python module, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy,
matplotlib and pytest, and **`signoff`**, the project's sign-off tool. Only a last line `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list, signoff/pending, which CI prints.

    make sim CORNER=typ        # build the logic, then the whole macro from supply ramp to clock
    bash .ci/run               # install, then make test: build, pytest, signoff run on each configuration
    make flow                  # the calibration logic through the stock OpenROAD flow, routed and timed
    python -m drytick.model predict --code 40 --temp 80 --vdd 1.08   # frequency, calibrated error, jitter

`make sim CORNER=all` runs every corner and the fixed-seed mismatch run; `make sim-randinit`
runs the whole macro with the logic's flops started at seeded random values. `make layout` draws
the bias core's three leaves (layout/dt_bias.py), extracts them (`make layout-extract`: Magic's
netlists with each array's parallel units merged, which every bench simulates), runs DRC, LVS and
PEX, and reruns the start-up deck at typ on the extracted core; `make layout-png` remakes the
picture doc/dt_bias_layout.png. `make model` writes the model's parameters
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

    cells/     one block a file: dt_ptat, dt_vthref, dt_trim, dt_ring, dt_buf; levels dt_bias, dt_analog
    layout/    dt_bias.py (klayout.db script drawing the bias core's leaves), merge_parallel.py
               (the project's extraction: Magic's netlist with parallel units merged and
               capacitor-only nets removed)
    flow/      run.sh, config.mk and dt_cal.sdc: the logic through the kit's OpenROAD flow
    rtl/       dt_cal.sv (calibration logic), dt_cal_cosim.v (its d_cosim wrapper)
    tb/        the logic's testbenches (logic.sh runs the bench "logic") and its test wrappers
    benches/   plain ngspice decks, one for each deck bench of signoff/
    drytick/   measure.py (edges, periods, frequency), post.py (figures from traces),
               forced.py (forced-code benches in one paused transient), model.py (the
               behavioural model and `predict`), modelbench.py (the model's block simulations and
               its comparison with the transistors; the jitter estimate), yieldrun.py (make
               yield), record.py (make mc, mc-drift and tempco-codes), unitsigma.py (make unit-sigma),
               plots.py (the datasheet's curves), benchtime.py (wall and CPU time of the runs)
    signoff/   drytick.toml, dt_bias.toml, the locked limits, pending
    crossings/ the crossings' configuration (not run by CI)
    tests/     pytest; cases/ (the project's own inputs), faults/ (planted bugs)
    doc/       datasheet.md and its curves, failures.md (design failures: cause, fix),
               design_review.rst (review findings, tests, results), crossings.md, yield.md,
               mc.md, mc_drift.md, tempco_codes.md
