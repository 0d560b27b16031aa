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
from CI's run `bash .ci/run` (that is `make test`, whose `signoff run signoff/drytick.toml`
runs each bench at the corners its rows name: typ = tt, 1.2 V, 27 C; slow = ss, 1.08 V, -10 C,
passives wcs; fast = ff, 1.32 V, 80 C, passives bcs). Single-corner figures can be remade with
`signoff sim signoff/drytick.toml BENCH --corner C`. "pending" rows are on signoff/pending with
their reasons.

| row | bench.figure | typ | slow | fast | limit | state |
|---|---|---|---|---|---|---|
STARTUP_ROWS
| cal_freq_mismatch | trim_mc.freq_err_pct, 10 seeded samples at typ | -0.18 .. +0.65% | | | ±5% | met |
| temp_drift | tempco.drift_pct (held code from 27 C) | TEMPCO | | | ±6% (stretch ±3%) | TEMPCO_STATE |
| supply_drift | supply.drift_pct (held code, 1.08-1.32 V) | SUPPLY_TYP | +1.38% | -4.58% | ±5% | met |
| wake | wake.t_settle_us (lines at their rails) | 7.63 us | 7.84 us | 4.22 us | 15 us | met |
| active_power | power.active_uw | 0.976 uW | | | 3 uW (budget 1.56) | met |
| pd_current | power.pd_na | (1.96 nA) | | 60.7 nA | 50 nA at fast | pending |
| vth_loop_stability | loop.vth_pm_deg | 75.3 deg | 66.1 deg | 81.0 deg | >= 45 deg | met |
| ptat_startup | bias_start.ptat_us (PD release, 1 us ramp) | 1.80, 2.29 us | 1.82, 3.02 us | 1.51, 1.83 us | 15 us | met |
| vth_startup | bias_start.vth_us (PD release, 1 us ramp) | 5.57, 6.37 us | 6.82, 7.54 us | 5.13, 5.27 us | 15 us | met |
| model_agreement | model.freq_err_pct | | | | ±2% | pending: not built |
| logic_bench, logic_reset | logic.failures, logic.reset_unknowns | | | | 0 | pending: not built |
| flow_violations, flow_setup, flow_hold | flow.* | | | | 0, >= 0 ns | pending: not built |
| jitter (stretch) | jitter.period_rms_pct | | | | 0.2% | pending: not built |

Other figures of the same run: start-up residual currents 0.019 nA (PTAT) and 0.0007 nA
(threshold loop) at typ, 0.84 nA and 0.064 nA at fast (bias_start.ptat_su_na, vth_su_na; limit
2 nA); I_vth 101.7 / 116.4 / 74.1 nA and I_ptat 33.3 / 25.5 / 45.5 nA at typ / slow / fast
(bias_start); the 50 us ramp's start-up times 31.1 us (PTAT) and 36.3 us (threshold loop) at typ;
active current 813 nA at typ, 1,091 nA at fast (power.active_na).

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
