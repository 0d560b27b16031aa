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

`make crossings` on commit 64de7c4 (the design of this release; its later commits change decks of
the sign-off corners, documents and the ring bench's length). Misses are in bold.

| bench | figure | limit | ss_hot | ff_hot_low | ff_cold | ss_bcs | ff_wcs | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|---|---|
| bias_start | ptat_us, PD release / 1 us ramp | 15 us | 2.86 / 3.33 | 2.37 / 2.76 | 3.57 / 3.62 | 3.32 / 3.48 | 3.45 / 3.54 | 3.75 / 3.88 | 2.84 / 3.10 |
| bias_start | vth_us, PD release / 1 us ramp | 15 us | 3.92 / 4.41 | 7.09 / 7.64 | 3.61 / 4.20 | 2.92 / 3.46 | 5.65 / 6.26 | 3.27 / 3.82 | 8.90 / 9.49 |
| bias_start | ptat_na / vth_na |  | 38.9 / 108.6 | 39.8 / 64.4 | 29.5 / 91.4 | 36.9 / 139.9 | 30.3 / 71.9 | 31.7 / 148.7 | 36.5 / 55.8 |
| loop | vth_pm_deg | >= 45 deg | 68.1 | 75.6 | 62.0 | 58.0 | 71.0 | 53.6 | 78.2 |
| loop | vth_ugf_khz |  | 127.2 | 59.9 | 189.5 | 230.4 | 111.2 | 308.9 | 50.3 |
| trim | gain_err_pct, codes 0, 32, 63 | ±1% | -0.64 .. -0.28 | +0.38 .. **+1.14** | -0.52 .. -0.10 | -0.79 .. -0.44 | -0.34 .. +0.18 | **-2.16** .. -0.49 | +0.53 .. **+1.44** |
| trim | largest leg V_SD against the summing diode's (dv_*_mv) |  | 1.35 mV | 0.87 mV | 0.78 mV | 1.83 mV | 0.70 mV | 2.08 mV | 0.84 mV |
| trim | summing diode V_SD (vsd_ut) |  | 8.19 UT | 4.40 UT | 10.21 UT | 11.96 UT | 7.40 UT | 15.10 UT | 4.24 UT |
| trim | least hr_*_mv (beyond 4 UT) |  | 72.3 (outdiode) | 0.8 (outdiode) | 102.6 (outdiode) | -11.0 (refcas) | 57.8 (outdiode) | -59.4 (refcas) | -5.5 (outdiode) |
| ring | ring_f_khz at the crossing |  | 260.4 | 255.0 | 272.6 | 291.4 | 245.9 | 292.2 | 237.4 |
| ring | ring_supply_drift_pct |  | +0.00 .. +0.94 | +0.00 .. +0.88 | -1.24 .. +0.00 | -0.55 .. +0.52 | -0.59 .. +0.53 | +0.00 .. +1.14 | -0.85 .. +0.00 |
| ring | ring_f_khz at -10 / 80 C |  | 267.1 / 260.4 | 269.2 / 255.0 | 272.6 / 257.3 | 293.9 / 285.9 | 249.6 / 236.5 | 292.2 / 284.4 | 251.1 / 237.4 |
| power | active_uw, code 25 | 3 uW at typ | 1.65 | 1.28 | 1.87 | 2.25 | 1.39 | 2.03 | 1.51 |
| power | pd_na | 50 nA at fast | 1.01 | 15.43 | 3.31 | 0.55 | 4.16 | 0.39 | 19.46 |
| wake | t_settle_us, code 4 / code 59 | 15 us | 7.65 / 9.57 | 13.44 / 11.40 | 7.07 / 6.89 | 8.46 / 6.09 | 11.80 / 9.26 | 8.86 / 8.86 | **16.88** / 12.29 |
| core_start | idrv_us, PD release / 1 us ramp | 15 us | 8.71 / 9.29 | 11.93 / 12.46 | 6.90 / 7.59 | 5.93 / 6.51 | 9.68 / 10.31 | 7.36 / 8.71 | 13.71 / 14.28 |

The ring bench drives dt_ring from an ideal V_GS/R current, so its frequency is the ring's own and
carries no limit. At ff_wcs and ff_wcs_hot it found no seventh rising edge in its 26 us run (design
failures, "The ring bench too short at wcs passives"), so those two columns come from the bench's
40 us runs (`signoff sim crossings/drytick_crossings.toml ring --corner ff_wcs,ff_wcs_hot -j 2`,
commit ff2e596). The power limits apply at typ and at fast only and are printed here for reference.

## Findings

dt_ptat starts within 3.9 us and dt_vthref within 9.5 us at every crossing, the threshold loop
slowest at ff_wcs_hot, where I_vth is least (55.8 nA). The loop keeps at least 53.6 deg of phase
margin, the least at ss_bcs_cold.

dt_trim misses the ±1% gain goal at three crossings: ss_bcs_cold, -2.16% at code 63 and 1.08 V,
where the reference sink's cascode sits 59.4 mV below 4 UT (hr_refcas_mv); ff_hot_low, +1.14% at
code 0 and 1.32 V; and ff_wcs_hot, +1.44% at code 0 and 1.32 V, where the output diode sits at 4 UT.
Two attempts at the slow end are in doc/failures.md ("Trim gain at the slow, cold, low-supply
crossing"); the case stays on signoff/pending (crossing_trim). Every leg stays within 2.08 mV of the
summing diode's V_SD.

dt_ring oscillates at every crossing, between 236 and 294 kHz on its ideal drive, and moves at most
1.24% over the supply range.

The whole macro gives a running clock at code 25 at every crossing, with at most 2.25 uW of active
power (ss_bcs) and 19.5 nA in power-down (ff_wcs_hot).

The core's start-up meets 15 us at every crossing, with 0.72 us to spare from the 1 us ramp at
ff_wcs_hot. Wake misses at ff_wcs_hot, code 4 (16.88 us). There the ring's error follows idrv's
own tail, the trim's lag behind I_in with the wake boost's overshoot on top, while the ring's
load line is already near its final level. Because a code-4 period lasts about 5.2 us, the figure
lands between about 11.7 and 17 us, depending on where the periods fall. Three attempts are in
doc/failures.md (a boost bounded by I_in, the threshold loop's faster tail, a preset of the load
line); the fix belongs in the drawn trim, and the case stays on signoff/pending (crossing_wake).
