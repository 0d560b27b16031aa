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

RESULTS_TABLE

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
