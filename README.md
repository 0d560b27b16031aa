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
drawn, extracted by Magic with each array's parallel units merged (`make layout-extract`), and
the ring and buffer as schematics with estimated wire loads. The corners are typ (tt, 1.2 V,
27 C), slow (ss, wcs passives, 1.08 V, -10 C) and fast (ff, bcs passives, 1.32 V, 80 C). The
figures come from the CI run `bash .ci/run` on a clean clone of commit 9bafd54 (8 cores). That run
ended SIGNOFF FAIL on the faults check alone (see below); every row was met or pending. "pending" rows are on signoff/pending with their
reasons.

| row | bench.figure | typ | slow | fast | limit | state |
|---|---|---|---|---|---|---|
| cal_freq | startup.freq_err_pct (search in the logic, real windows) | -0.39% (code 29) | +0.83% (code 50) | +0.35% (code 10) | ±5% | met |
| cold_start | startup.t_done_us (from a 50 us ramp) | 1,405.7 us | 1,404.9 us | 1,406.1 us | 1,500 us | met |
| cal_freq_mismatch | trim_mc.freq_err_pct, 10 seeded samples at typ | -0.34 .. +0.77% (codes 26-36) | | | ±5% | met |
| temp_drift | tempco.drift_pct at -10 and 80 C | -0.18, -0.64% (code 30) | | | ±6% (stretch ±3%) | met |
| supply_drift | supply.drift_pct over 1.08-1.32 V | -1.22, +0.91% (code 30) | +1.74% (code 49) | -2.79% (code 10) | ±5% | met |
| wake | wake.t_settle_us at codes 4, 59 (lines at their rails) | 10.81, 10.18 us | 11.67, 11.95 us | 13.09, 11.83 us | 15 us | met |
| active_power | power.active_uw | 1.38 uW | | | 3 uW | met |
| pd_current | power.pd_na (every pin) | 1.11 nA | | 17.2 nA | 50 nA at fast | met |
| vth_loop_stability | loop.vth_pm_deg | 53.2 deg | 46.2 deg | 66.7 deg | >= 45 deg | met |
| ptat_startup | bias_start.ptat_us (PD release, 1 us ramp) | 3.00, 3.69 us | 4.34, 5.10 us | 2.17, 2.56 us | 15 us | met |
| vth_startup | bias_start.vth_us (PD release, 1 us ramp) | 11.02, 11.69 us | 12.58, 13.12 us | 16.19, 16.94 us | 15 us | pending (fast) |
| core_startup | core_start.idrv_us, signoff/dt_bias.toml (PD release, 1 us ramp) | 12.84, 13.59 us | 12.38, 12.91 us | 19.72, 19.31 us | 15 us | pending (fast) |
| model_agreement | model.freq_err_pct, codes 4, 25, 59 at -10, 27, 80 C | -0.52 .. +0.77% | -0.11 .. +1.25% | -1.27 .. +0.60% | ±2% | met |
| logic_reset | logic.reset_unknowns (Icarus, CLK held at 0) | 0 | | | 0 | met |
| logic_bench | logic.failures (18 cases, the model's clock at typ) | 0 | | | 0 | met |
| flow_violations, flow_setup, flow_hold | flow.* (stock OpenROAD flow, slow and fast libraries, 5% derate) | 0 violations, setup 1560.4 ns, hold 0.114 ns | | | 0, >= 0 ns | met |
| jitter (stretch) | jitter.period_rms_pct (estimate from .noise) | 0.27% | 0.24% | 0.31% | 0.2% | missed |
| logic_leakage (stretch) | flow.leakage_nw (typical library) | 47.8 nW | | | none | printed |

Planted faults: trim_fixed_leg_34 (the trim's fixed leg drawn with 34 units) and logic_count_ge
(the count compared with >=) were caught in that run by model_agreement and logic_bench. The
other two failed to build there, since the drawn core made their copies inconsistent: the PTAT
kick switch turned NMOS could not be drawn, and the trim's strap fault went through the
extraction, which refuses a layout that fails LVS. They are now ptat_kick_gate (the kick switch's
gate on vdd, drawn and extracted; ptat_startup 50.3 us at slow in a patched copy, `signoff sim
signoff/drytick.toml bias_start --corner slow`) and trim_gate_strap with only the GDS rebuilt
(LVS of dt_trim). The CI run of the next commit, f5bedc3, passed the faults check of both
configurations, all four caught; that run failed on wake's operating point at slow, from a change
to the extraction that was then taken back (doc/failures.md), so its other figures are not used
here. The bias core passes DRC, LVS and PEX; its area is
72,650 um^2 (dt_ptat 8,309, dt_vthref 32,060, dt_trim 32,278), against a 0.05 mm^2 target
(pending).

Goals of the project's own, in signoff/drytick.toml, which signoff run does not judge because
their benches feed no row (signoff/pending, 'tool:'): the trim mirror's gain against (38 +
code)/63 within ±1% (trim.gain_err_pct, `signoff sim signoff/drytick.toml trim --corner typ` on
the extracted core: -0.58 to -0.23%), and review R1's code step settling within 0.5% in under
15 us (codestep.t_settle_us, 4.9, 3.8 and 3.6 us at most on the schematic, the previous cut).
`make yield` (doc/yield.md) gives a calibrated error within -1.50/+1.91% (typ) and -1.30/+1.88%
(slow) at 3 sigma over 1,000 draws, and 62 draws of 1,000 at code 0 at fast (pending). The
datasheet (doc/datasheet.md) holds the curves.

CI time (review R8, M4): The whole `bash .ci/run` of commit 9bafd54 on a clean clone took 53.3 minutes of wall time and 227.3 core-minutes of user time on 8 cores (`time make test`); ngspice's analysis time was 253.5 core-minutes, of which the start-up deck 126.6 at its three corners, trim_mc 36.5, the model bench 28.1 and its planted fault 18.0, supply 17.4, wake 13.5, tempco 7.1 (`python3 -m drytick.benchtime`, printed at the end of every CI run). The specification's 30-minute aim is missed (signoff/pending,
ci_time).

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
