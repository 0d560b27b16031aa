# Drytick

Drytick is a self-calibrating 320 kHz clock macro for a batteryless UHF sensor tag, on IHP SG13G2
with sg13_lv devices, for 1.08 to 1.32 V and -10 to 80 C. Each time the reader powers the tag, the
macro wakes from the rectified supply, trims out process spread against the reader's 200 us
windows with a six-trial successive-approximation search, and then holds its frequency over
temperature and supply with the code kept in flops through power-down. The circuits are
hand-written SPICE, the calibration logic is SystemVerilog, and the benches' measurement and the
model are Python.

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
             (the drawn core, not drawn yet)     └──────────│ dt_cal  (SystemVerilog)    │◄────┘
                                       RST_N, EN, PD, WIN ─►│ sync, 8-bit counter, 6-trial│──► CODE[5:0],
                                                            │ SAR, code held in flops     │    DONE, BUSY
                                                            └────────────────────────────┘
```

## Results

Every figure below comes from ngspice on transistors (schematic; the bias core is not drawn yet),
from the last complete CI run, `bash .ci/run` on a clean clone of commit 63a5624 (the
circuits are the same; since then only the forced-code window, the start-up deck's time limit and
the trace reader changed), whose `make test` runs `signoff run signoff/drytick.toml` with each
bench at the corners its rows name: typ = tt, 1.2 V, 27 C; slow = ss, 1.08 V, -10 C,
passives wcs; fast = ff, 1.32 V, 80 C, passives bcs). Single-corner figures can be remade with
`signoff sim signoff/drytick.toml BENCH --corner C`. "pending" rows are on signoff/pending with
their reasons.

| row | bench.figure | typ | slow | fast | limit | state |
|---|---|---|---|---|---|---|
| cal_freq | startup.freq_err_pct (search in the logic, real windows) | -0.57% (code 29)* | not measured here | ~+7.3% expected** | ±5% | pending at fast |
| cold_start | startup.t_done_us (from a 50 us ramp) | 1,405.5 us* | not measured here | not measured here | 1,500 us | typ met* |
| cal_freq_mismatch | trim_mc.freq_err_pct, 10 seeded samples at typ | -0.18 .. +0.65% (samples 2 and 7, which gave no value before the window fix, rerun by hand from the same header and netlist: +0.13%, +0.09%) | | | ±5% | met |
| temp_drift | tempco.drift_pct (held code from 27 C; `signoff sim signoff/drytick.toml tempco --corner typ`, this commit) | +3.81% at -10 C, -0.32% at 80 C (code 30) | | | ±6% (stretch ±3%) | met (stretch missed) |
| supply_drift | supply.drift_pct (held code, 1.08-1.32 V; typ from `signoff sim ... supply --corner typ`, this commit) | -0.80 / +0.71% | +1.38% | -4.58% | ±5% | met |
| wake | wake.t_settle_us (lines at their rails) | 7.63 us | 7.84 us | 4.22 us | 15 us | met |
| active_power | power.active_uw | 0.976 uW | | | 3 uW (budget 1.56) | met |
| pd_current | power.pd_na | (1.96 nA) | | 60.7 nA | 50 nA at fast | pending |
| vth_loop_stability | loop.vth_pm_deg | 75.3 deg | 66.1 deg | 81.0 deg | >= 45 deg | met |
| ptat_startup | bias_start.ptat_us (PD release, 1 us ramp) | 1.80, 2.29 us | 1.82, 3.02 us | 1.51, 1.83 us | 15 us | met |
| vth_startup | bias_start.vth_us (PD release, 1 us ramp) | 5.57, 6.37 us | 6.82, 7.54 us | 5.13, 5.27 us | 15 us | met |
| model_agreement | model.freq_err_pct | | | | ±2% | pending: not built |
| logic_reset | logic.reset_unknowns (Icarus, CLK held at 0 through reset; `signoff sim signoff/drytick.toml logic`) | 0 (and 0 mismatches: code 32, done 0, busy 0) | | | 0 | met |
| logic_bench | logic.failures | | | | 0 | pending: not built |
| flow_violations, flow_setup, flow_hold | flow.* | | | | 0, >= 0 ns | pending: not built |
| jitter (stretch) | jitter.period_rms_pct | | | | 0.2% | pending: not built |

Other figures of the same run: start-up residual currents 0.019 nA (PTAT) and 0.0007 nA
(threshold loop) at typ, 0.84 nA and 0.064 nA at fast (bias_start.ptat_su_na, vth_su_na; limit
2 nA); I_vth 101.7 / 116.4 / 74.1 nA and I_ptat 33.3 / 25.5 / 45.5 nA at typ / slow / fast
(bias_start); the 50 us ramp's start-up times 31.1 us (PTAT) and 36.3 us (threshold loop) at typ;
active current 813 nA at typ, 1,091 nA at fast (power.active_na).

\* From `make sim-randinit` (the typ deck of `make sim CORNER=typ`, with the logic's flops started
at seeded random values, review R4), run in this session with trapezoidal integration before the
decks moved to gear: six windows used, DONE at 1,405.5 us, armed slack not meaningful there (BUSY
started high from the random state until the reset acted). The start-up deck's own runs at typ,
slow and fast (gear, 1.45 ms of the whole macro) take longer than this session had left after the
last change, so their figures come from CI's run of this commit.
\** The forced-code search of the supply bench at fast (same CI run) ends at code 0 with
343 kHz: the trim range does not reach down far enough there (signoff/pending).

CI time (review R8): `signoff run` took 2,400 s in the spec check of the last complete CI run, where
the start-up deck hit its then 40-minute limit at all three corners; the other benches' run folders
spanned about 7-8 min (trim_mc, ten samples in parallel), 2.5 min (tempco), 2.5-11 min (supply),
1.5-3 min (wake, power) and seconds (loop, bias_start), with eight runs at once on 8 cores. The
start-up deck now has 100 minutes; CI's 30-minute aim is not met.

## Set-up and use

The project needs the tools of its machine: ngspice 45 with Verilator (for `ngspice vlnggen`),
Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and
**`signoff`**, the project's sign-off tool. Only a last line `SIGNOFF PASS` from `signoff run` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list,
signoff/pending, which CI prints.

    make sim CORNER=typ        # build the logic, then the whole macro from supply ramp to clock
    bash .ci/run               # install, build, pytest, then signoff run on each configuration

`make sim CORNER=all` runs every corner and the fixed-seed mismatch run; `make sim-randinit`
runs the whole macro with the logic's flops started at seeded random values.
`make crossings` runs each block's shortest bench once at the crossings of the specification's
ranges (slow and hot, fast at low supply, passives against transistors), outside CI. The page
Crossings holds the results.

## Layout of the repository

    cells/     one block a file: dt_ptat, dt_vthref, dt_trim, dt_ring, dt_buf; levels dt_bias, dt_analog
    rtl/       dt_cal.sv (calibration logic), dt_cal_cosim.v (its d_cosim wrapper)
    tb/        test wrappers of the logic
    benches/   plain ngspice decks, one for each bench of signoff/drytick.toml
    drytick/   measure.py (edges, periods, frequency), post.py (figures from traces),
               forced.py (forced-code benches), model.py (the search replay)
    signoff/   drytick.toml, the locked limits, pending
    tests/     pytest
    docs/      failures.md (design failures: cause, fix), review.md (review findings: tests, results)
