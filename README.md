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

Every figure comes from ngspice on the schematics (the generators are drawn, and their extracted
netlists are simulated in signoff/dt_bias.toml only). The corners are typ (tt, 1.2 V, 27 C), slow
(ss, wcs passives, 1.08 V, -10 C) and fast (ff, bcs passives, 1.32 V, 80 C). The figures of the
rows come from the last complete CI run, `bash .ci/run` on a clean clone of commit 06b3917 (the circuits are those
of this commit), core_startup from the same run's signoff/dt_bias.toml, and the power-down
current at typ from `signoff sim signoff/drytick.toml power --corner typ`. "pending" rows are on signoff/pending
with their reasons.

| row | bench.figure | typ | slow | fast | limit | state |
|---|---|---|---|---|---|---|
| cal_freq | startup.freq_err_pct (search in the logic, real windows) | -0.43% (code 29) | +0.80% (code 50) | -0.15% (code 10) | ±5% | met |
| cold_start | startup.t_done_us (from a 50 us ramp) | 1,404.5 us | 1,405.7 us | 1,405.0 us | 1,500 us | met |
| cal_freq_mismatch | trim_mc.freq_err_pct, 10 seeded samples at typ | -0.15 .. +0.75% (codes 27-33) | | | ±5% | met |
| temp_drift | tempco.drift_pct at -10 and 80 C, code 30 | -0.30, -0.18% | | | ±6% (stretch ±3%) | met |
| supply_drift | supply.drift_pct over 1.08-1.32 V | -0.99, +0.94% (code 30) | +1.98% (code 49) | -2.27% (code 10) | ±5% | met |
| wake | wake.t_settle_us at codes 4, 59 (lines at their rails) | 10.97, 8.64 us | 14.69, 12.59 us | 7.20, 5.41 us | 15 us | met |
| active_power | power.active_uw | 1.38 uW | | | 3 uW | met |
| pd_current | power.pd_na (every pin) | 0.83 nA | | 14.7 nA | 50 nA at fast | met |
| vth_loop_stability | loop.vth_pm_deg | 75.3 deg | 66.1 deg | 80.9 deg | >= 45 deg | met |
| ptat_startup | bias_start.ptat_us (PD release, 1 us ramp) | 1.74, 2.28 us | 1.80, 2.88 us | 1.46, 1.84 us | 15 us | met |
| vth_startup | bias_start.vth_us (PD release, 1 us ramp) | 5.54, 6.37 us | 6.79, 7.60 us | 4.56, 5.28 us | 15 us | met |
| core_startup | core_start.idrv_us (signoff/dt_bias.toml, drawn generators) | 8.2, 12.8 us | 11.4, 27.0 us | 15.6, 18.0 us | 15 us | pending |
| model_agreement | model.freq_err_pct | | | | ±2% | pending: not built |
| logic_reset | logic.reset_unknowns (Icarus, CLK held at 0) | 0 | | | 0 | met |
| logic_bench | logic.failures | | | | 0 | pending: not built |
| flow_violations, flow_setup, flow_hold | flow.* | | | | 0, >= 0 ns | pending: not built |
| jitter (stretch) | jitter.period_rms_pct | | | | 0.2% | not built |

Goals of the project's own, in signoff/drytick.toml, from `signoff sim signoff/drytick.toml
trim --corner typ,slow,fast` and `... codestep ...` (signoff run measures no figure of a bench
that feeds no row, so both stand on signoff/pending under a 'tool:' reason): the trim mirror's gain against
(38 + code)/63 within ±1% at codes 0, 32 and 63 and at 1.08, 1.2 and 1.32 V (trim.gain_err_pct:
-0.46 to -0.21% at typ, -0.55 to -0.36% at slow, -0.31 to +0.28% at fast), and review R1's code
step settling within 0.5% in under 15 us (codestep.t_settle_us: 4.9, 3.8 and 3.6 us at most).
Each sample of trim_mc also prints its 31 to 32 step in units of the nominal step
(trim_mc.step_31_32_lsb, 0.49 to 0.96 over the ten samples). The start-up deck arms the search
at 68.4, 73.8 and 66.4 us (typ, slow, fast), at least 46 us before the first window, and uses
six windows at every corner (CI run). The drawn generators pass DRC and LVS (`make layout`; dt_ptat
9,966 um^2, dt_vthref 37,172 um^2).

CI time (review R8, M4): the whole `bash .ci/run` of commit c8c3f0b on a clean clone took 36.4
minutes of wall time and 140.6 core-minutes of user time on 8 cores (`time make test`), and ended
SIGNOFF OPEN for both configurations. ngspice's analysis time in that run was 99.2 core-minutes
for the start-up deck at its three corners, 21.6 for trim_mc's ten samples and 6.1 for wake,
7.5 for supply, 2.8 for tempco and 2.1 for power (`python3 -m drytick.benchtime`, printed at
the end of every CI run). The specification's 30-minute aim is missed (signoff/pending, ci_time).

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
wake-up in doc/yield.md, `make plots` remakes the datasheet's curves, and `make mc` runs
trim_mc's ten samples at slow and fast. `make crossings` runs each block's shortest bench once
at the crossings of the specification's ranges, outside CI; doc/crossings.md holds the results.
After the sign-off runs, `make test` prints the wall and CPU time of every run folder
(`python3 -m drytick.benchtime`).

## Layout of the repository

    cells/     one block a file: dt_ptat, dt_vthref, dt_trim, dt_ring, dt_buf; levels dt_bias, dt_analog
    layout/    dt_bias.py (klayout.db script drawing the bias core's leaves), merge_parallel.py
               (the project's extraction: Magic's netlist with parallel units merged)
    flow/      run.sh, config.mk and dt_cal.sdc: the logic through the kit's OpenROAD flow
    rtl/       dt_cal.sv (calibration logic), dt_cal_cosim.v (its d_cosim wrapper)
    tb/        the logic's testbenches (logic.sh runs the bench "logic") and its test wrappers
    benches/   plain ngspice decks, one for each deck bench of signoff/
    drytick/   measure.py (edges, periods, frequency), post.py (figures from traces),
               forced.py (forced-code benches in one paused transient), model.py (the
               behavioural model and `predict`), modelbench.py (the model's block simulations and
               its comparison with the transistors; the jitter estimate), yieldrun.py (make
               yield), plots.py (the datasheet's curves), benchtime.py (wall and CPU time of the
               runs)
    signoff/   drytick.toml, dt_bias.toml, the locked limits, pending
    crossings/ the crossings' configuration (not run by CI)
    tests/     pytest; cases/ (the project's own inputs), faults/ (planted bugs)
    doc/       datasheet.md and its curves, failures.md (design failures: cause, fix),
               design_review.rst (review findings, tests, results), crossings.md, yield.md
