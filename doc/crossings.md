# Crossings

The sign-off corners move process, supply, temperature and passives together (slow is ss, wcs
passives, 1.08 V, -10 C; fast is ff, bcs passives, 1.32 V, 80 C). The crossings take them apart
within the specification's ranges. Each block's shortest bench runs once at each crossing, with the
bias core as drawn and extracted (`make layout-extract`, as in the sign-off) and the ring and
buffer as schematics, from a configuration of its own that CI does not run. `make crossings` runs
`signoff sim crossings/drytick_crossings.toml BENCH --corner
ss_hot,ff_hot_low,ff_cold,ss_bcs,ff_wcs,ss_bcs_cold,ff_wcs_hot -j 2` for each bench and leaves the
runs in build/crossings/BENCH. The configuration holds wake and the core's start-up to 15 us at
ff_wcs_hot and ff_hot_low as rows of its own (wake_hot_fast, core_startup_hot_fast).

| crossing | process | res, cap | supply | temperature |
|---|---|---|---|---|
| ss_hot | ss | typ | 1.08 V | 80 C |
| ff_hot_low | ff | typ | 1.08 V | 80 C |
| ff_cold | ff | typ | 1.32 V | -10 C |
| ss_bcs | ss | bcs | 1.2 V | 27 C |
| ff_wcs | ff | wcs | 1.2 V | 27 C |
| ss_bcs_cold | ss | bcs | 1.08 V | -10 C |
| ff_wcs_hot | ff | wcs | 1.32 V | 80 C |

The HBT models stay typical because the macro contains no HBT. The trim bench measures at the
crossing's supply and again at 1.08 V and 1.32 V, and the ring bench also at 1.08 V and 1.32 V
and at -10, 27 and 80 C, so their ranges below span those points too.

## Results

`make crossings`' benches on commit c3122bd, with every analog leaf drawn and extracted (each run
as `signoff sim crossings/drytick_crossings.toml BENCH --corner ... -j 2`, four benches at a
time). Misses are in bold.

| bench | figure | limit | ss_hot | ff_hot_low | ff_cold | ss_bcs | ff_wcs | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|---|---|
| bias_start | ptat_us, PD release / 1 us ramp | 15 us | 2.86 / 3.33 | 2.37 / 2.76 | 3.57 / 3.62 | 3.32 / 3.48 | 3.45 / 3.54 | 3.75 / 3.88 | 2.84 / 3.10 |
| bias_start | vth_us, PD release / 1 us ramp | 15 us | 3.92 / 4.41 | 7.09 / 7.64 | 3.61 / 4.20 | 2.92 / 3.46 | 5.65 / 6.26 | 3.27 / 3.82 | 8.90 / 9.49 |
| bias_start | ptat_na / vth_na |  | 38.9 / 108.6 | 39.8 / 64.4 | 29.5 / 91.4 | 36.9 / 139.9 | 30.3 / 71.9 | 31.7 / 148.7 | 36.5 / 55.8 |
| loop | vth_pm_deg | >= 45 deg | 67.4 | 75.0 | 61.0 | 57.0 | 70.2 | 52.5 | 77.7 |
| loop | vth_ugf_khz |  | 127.1 | 59.9 | 189.1 | 229.8 | 111.0 | 307.9 | 50.3 |
| trim | gain_err_pct, codes 0, 32, 63 | ±1% | -0.64 .. -0.28 | +0.38 .. **+1.14** | -0.52 .. -0.10 | -0.79 .. -0.44 | -0.34 .. +0.18 | **-2.16** .. -0.49 | +0.53 .. **+1.44** |
| trim | largest leg V_SD against the summing diode's (dv_*_mv) |  | 1.35 mV | 0.87 mV | 0.78 mV | 1.84 mV | 0.70 mV | 2.08 mV | 0.84 mV |
| trim | summing diode V_SD (vsd_ut) |  | 8.19 UT | 4.40 UT | 10.21 UT | 11.96 UT | 7.40 UT | 15.10 UT | 4.24 UT |
| trim | least hr_*_mv (beyond 4 UT) |  | 72.3 (outdiode) | 0.8 (outdiode) | 102.6 (outdiode) | -11.0 (refcas) | 57.8 (outdiode) | -59.4 (refcas) | -5.5 (outdiode) |
| ring | ring_f_khz at the crossing |  | 261.5 | 253.3 | 271.7 | 288.9 | 247.4 | 289.1 | 238.2 |
| ring | ring_supply_drift_pct |  | +0.00 .. +1.65 | +0.00 .. +0.57 | -1.65 .. +0.00 | -0.75 .. +0.83 | -0.79 .. +0.58 | +0.00 .. +1.53 | -0.67 .. +0.00 |
| power | active_uw, code 25 | 3 uW at typ | 1.87 | 1.62 | 2.40 | 2.58 | 1.76 | 2.24 | 2.28 |
| power | pd_na | 50 nA at fast | 1.14 | 15.88 | 3.33 | 0.62 | 4.23 | 0.45 | 19.86 |
| wake | t_settle_us, code 4 / code 59 | 15 us | 7.78 / 7.77 | 13.92 / 12.59 | 7.33 / 7.60 | 4.86 / 6.50 | 12.05 / 10.13 | 9.36 / 9.33 | 12.24 / 13.81 |
| core_start | idrv_us, PD release / 1 us ramp | 15 us | 8.69 / 9.28 | 11.91 / 12.46 | 6.90 / 7.60 | 5.91 / 6.50 | 9.66 / 10.30 | 7.35 / 8.78 | 13.70 / 14.26 |

The ring bench drives dt_ring from an ideal V_GS/R current, so its frequency is the ring's own and
carries no limit. The power limits apply at typ and at fast only and are printed here for
reference. On commit 64de7c4, with the ring and buffer as schematics, wake took 16.88 us at
ff_wcs_hot, code 4, and the loop kept 53.6 deg at ss_bcs_cold.

## Findings

dt_ptat starts within 3.9 us and dt_vthref within 9.5 us at every crossing, the threshold loop
slowest at ff_wcs_hot, where I_vth is least (55.8 nA). The loop keeps at least 52.5 deg of phase
margin, the least at ss_bcs_cold, with the top level's 37 fF on vbp_vth.

dt_trim misses the ±1% gain goal at three crossings: ss_bcs_cold, -2.16% at code 63 and 1.08 V,
where the reference sink's cascode sits 59.4 mV below 4 UT (hr_refcas_mv); ff_hot_low, +1.14% at
code 0 and 1.32 V; and ff_wcs_hot, +1.44% at code 0 and 1.32 V, where the output diode sits at 4 UT.
Two attempts at the slow end are in doc/failures.md ("Trim gain at the slow, cold, low-supply
crossing"); the case stays on signoff/pending (crossing_trim). Every leg stays within 2.08 mV of the
summing diode's V_SD.

The drawn ring oscillates at every crossing, between 237 and 294 kHz on its ideal drive, and moves
at most 1.65% over the supply range.

The whole macro gives a running clock at code 25 at every crossing, with at most 2.58 uW of active
power (ss_bcs) and 19.9 nA in power-down (ff_wcs_hot).

The core's start-up meets 15 us at every crossing, with 0.74 us to spare from the 1 us ramp at
ff_wcs_hot. Wake meets 15 us at every crossing, the least margin 1.08 us at ff_hot_low, code 4.
At ff_wcs_hot, code 4, wake fell from 16.88 us (schematic ring, 64de7c4) to 12.24 us. The cause
there is unchanged: the ring's error follows idrv's own tail, the trim's lag behind I_in with the
wake boost's overshoot on top. A code-4 period lasts about 5.4 us, so the figure moves by up to a
period with where the periods fall, and the drawn ring's periods fall earlier. The fix for the tail
belongs in the drawn trim (doc/failures.md, the three attempts under W1).
