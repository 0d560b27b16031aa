# Crossings

The sign-off corners move process, supply, temperature and passives together (slow is ss, wcs
passives, 1.08 V, -10 C; fast is ff, bcs passives, 1.32 V, 80 C). The crossings take them apart
within the specification's ranges. Each block's shortest bench runs once at each crossing, with the
bias core as drawn and extracted (`make layout-extract`, as in the sign-off) and the ring and
buffer as schematics, from a configuration of its own that CI does not run. `make crossings` runs `signoff
sim crossings/drytick_crossings.toml BENCH --corner
ss_hot,ff_hot_low,ff_cold,ss_bcs,ff_wcs,ss_bcs_cold,ff_wcs_hot -j 2` for each bench and leaves the
runs in build/crossings/BENCH, in about 10 minutes with two runs at once. Every figure on this
page comes from it unless its command is named.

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

Run on the w=1.4u l=5.6u trim unit, `make crossings` on commit 42d772a, when the crossings still
simulated the schematic core and did not run wake or core_start. Wake and the core's start-up on
the extracted core follow under their own heading.

| bench | figure | limit | ss_hot | ff_hot_low | ff_cold | ss_bcs | ff_wcs | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|---|---|
| bias_start | ptat_us, PD release / 1 us ramp | 15 us | 1.59 / 2.31 | 1.52 / 2.01 | 1.79 / 2.32 | 1.60 / 2.28 | 1.84 / 2.37 | 1.68 / 2.55 | 1.73 / 2.22 |
| bias_start | vth_us, PD release / 1 us ramp | 15 us | 5.41 / 6.07 | 9.60 / 10.27 | 7.33 / 7.88 | 5.15 / 5.36 | 4.48 / 5.14 | 4.91 / 5.59 | 10.69 / 11.42 |
| bias_start | ptat_ramp50_us / vth_ramp50_us | | 36.0 / 42.0 | 33.0 / 36.5 | 27.2 / 26.5 | 36.0 / 37.8 | 29.4 / 27.7 | 41.9 / 41.9 | 27.4 / 26.8 |
| bias_start | ptat_na / vth_na | | 38.9 / 108.1 | 39.8 / 63.5 | 29.5 / 90.8 | 36.9 / 139.5 | 30.3 / 71.3 | 31.7 / 148.3 | 36.5 / 55.0 |
| loop | vth_pm_deg | >= 45 deg | 77.9 | 83.0 | 73.2 | 67.2 | 81.7 | 60.5 | 85.1 |
| loop | vth_ugf_khz | | 76.9 | 34.0 | 119.9 | 150.8 | 65.3 | 213.1 | 28.2 |
| trim | gain_err_pct, codes 0, 32, 63 | ±1% | -0.65 .. -0.29 | +0.38 .. **+1.20** | -0.54 .. -0.11 | -0.78 .. -0.45 | -0.37 .. +0.18 | **-1.97** .. -0.50 | +0.54 .. **+1.53** |
| trim | largest leg V_SD against the summing diode's (dv_*_mv) | ±10 mV | 1.33 mV | 0.86 mV | 0.77 mV | 1.82 mV | 0.69 mV | 2.07 mV | 0.82 mV |
| trim | summing diode V_SD (vsd_ut) | | 8.19 UT | 4.39 UT | 10.21 UT | 11.96 UT | 7.39 UT | 15.10 UT | 4.23 UT |
| trim | least hr_*_mv (beyond 4 UT) | | 72.1 (outdiode) | 0.3 (outdiode) | 102.4 (outdiode) | -10.7 (refcas) | 57.5 (outdiode) | **-59.3** (refcas) | -6.0 (outdiode) |
| ring | ring_f_khz at the crossing | | 262.4 | 262.4 | 277.7 | 293.3 | 251.0 | 293.0 | 246.9 |
| ring | ring_supply_drift_pct | | 0 .. +1.49 | 0 .. +1.96 | -1.83 .. 0 | -0.78 .. +0.75 | -0.96 .. +0.90 | 0 .. +1.57 | -1.89 .. 0 |
| ring | ring_f_khz at -10 / 80 C | | 267.8 / 262.4 | 272.6 / 262.4 | 277.7 / 267.6 | 295.3 / 288.9 | 253.4 / 244.6 | 293.0 / 286.6 | 255.7 / 246.9 |
| power | active_uw, code 25 | 3 uW at typ | 1.27 | 1.04 | 1.49 | 1.74 | 1.11 | 1.54 | 1.26 |
| power | pd_na | 50 nA at fast | 0.61 | 12.9 | 3.00 | 0.25 | 3.61 | 0.13 | 16.9 |
| power | periods_averaged (clock running) | | 7 | 9 | 8 | 10 | 7 | 9 | 7 |

The ring bench drives dt_ring from an ideal V_GS/R current, so its frequency is the ring's own and
carries no limit. The power limits apply at typ and at fast only and are printed here for
reference. The 50 us ramp's times are counted from the start of the ramp.

## Findings

dt_ptat starts within 2.6 us at every crossing, with the most time from the 1 us ramp at
ss_bcs_cold.

dt_vthref starts within the 15 us limit at every crossing. The slowest is ff_wcs_hot, 10.69 us
from PD release and 11.42 us from the 1 us ramp. Its loop keeps at least 60.5 deg of phase
margin, the least at ss_bcs_cold.

dt_trim misses the ±1% gain goal at three crossings: ss_bcs_cold, -1.97% at code 63 and 1.08 V,
where the reference sink's cascode sits 59.3 mV below 4 UT (hr_refcas_mv) and the code-63 leg's
cascode at 4 UT; ff_hot_low, +1.20% at code 0 and 1.32 V; and ff_wcs_hot, +1.53% at code 0 and
1.32 V, where the output diode sits at 4 UT (hr_outdiode_mv -6.0 mV) and the error grows with the
supply. The slow points at 1.32 V and the fast points at 1.08 V stay within the goal. Two
attempts at the slow end are in doc/failures.md ("Trim gain at the slow, cold, low-supply
crossing"); the case stays on signoff/pending (crossing_trim).

Every leg stays within 2.07 mV of the summing diode's V_SD at every crossing.

dt_ring oscillates at every crossing, between 245 and 298 kHz on its ideal drive, and moves at
most 1.96% over the supply range.

The whole macro (dt_buf's only bench) gives a running clock at code 25 at every crossing. Its
active power is at most 1.74 uW (ss_bcs) and its power-down current at most 16.9 nA (ff_wcs_hot).

## Wake and the core's start-up

Both benches run on the extracted core. The configuration holds both figures to 15 us at
ff_wcs_hot and ff_hot_low as rows of its own (wake_hot_fast, core_startup_hot_fast). The first
table is the core as committed, with the open-loop wake boost. core_start comes from `signoff sim
crossings/drytick_crossings.toml core_start --corner
ss_hot,ff_hot_low,ff_cold,ss_bcs,ff_wcs,ss_bcs_cold,ff_wcs_hot -j 2 --out
build/crossings/core_start_old`, and wake from the same command with wake at ss_hot,ff_hot_low (`--out build/crossings/wake_old`) and at ff_wcs_hot.

| bench | figure | limit | ss_hot | ff_hot_low | ff_cold | ss_bcs | ff_wcs | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|---|---|
| wake | t_settle_us, code 4 / code 59 | 15 us | 9.04 / 9.80 | 14.56 / 13.43 | not run | not run | not run | not run | **18.28** / **15.37** |
| core_start | idrv_us, PD release / 1 us ramp | 15 us | 10.13 / 10.74 | 14.59 / 14.88 | 5.71 / 6.58 | 7.67 / 8.13 | 10.72 / 11.30 | 10.26 / 10.82 | **17.49** / **18.24** |

A wake boost bounded by I_in (commit 8372156: a copy of ~4 I_in into the reference diode, ended
by a timer charged from the summing line) gave the following, from the same commands at all seven
crossings with `--out build/crossings/wake` and `--out build/crossings/core_start`. It was not
kept, because wake at the slow sign-off corner then failed (doc/failures.md, "Wake boost bounded
by the input current, not kept").

| bench | figure | limit | ss_hot | ff_hot_low | ff_cold | ss_bcs | ff_wcs | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|---|---|
| wake | t_settle_us, code 4 / code 59 | 15 us | **15.52** / 14.49 | 14.12 / 13.06 | 10.57 / 11.93 | 7.84 / 8.49 | 11.19 / 7.80 | 12.04 / 8.07 | **17.47** / **15.42** |
| core_start | idrv_us, PD release / 1 us ramp | 15 us | 11.49 / 12.22 | 14.16 / 14.80 | 6.49 / 6.98 | 7.62 / 8.03 | 10.93 / 11.52 | 11.16 / 11.28 | **17.17** / **18.12** |

Both cores miss 15 us at ff_wcs_hot, and ff_hot_low is within 0.4 us of the limit. The boost does
not set the time there. dt_vthref's current settles in 14.10 us from PD release and 14.93 us from
the ramp (`signoff sim crossings/drytick_crossings.toml bias_start --corner ff_wcs_hot`), where
I_vth is least (55 nA), and the trim's lines lag I_in by ~4 us at low frequency, so idrv's error
in that tail is about twice I_in's.

## Threshold loop with the full-current diode

dt_vthref's diode xp3 now runs at the full I_vth, xm3 is 8 um long and the compensation
capacitor is 2.8 pF, which raises the loop's unity gain at ff_wcs_hot from 26.1 to 50.3 kHz (design
failures, "Threshold loop's slow tail at the least I_vth"). The figures below come from commit
8d9dbc3 with the extracted core, from `signoff sim crossings/drytick_crossings.toml BENCH --corner
ss_hot,ff_hot_low,ff_cold,ss_bcs,ff_wcs,ss_bcs_cold,ff_wcs_hot --out build/crossings/BENCH`, with
`-j 2` for loop and core_start and `-j 1` for bias_start and wake.

| bench | figure | limit | ss_hot | ff_hot_low | ff_cold | ss_bcs | ff_wcs | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|---|---|
| loop | vth_pm_deg | >= 45 deg | 69.2 | 76.2 | 63.4 | 59.4 | 72.0 | 55.3 | 78.8 |
| loop | vth_ugf_khz | | 127.4 | 60.0 | 190.0 | 231.0 | 111.3 | 310.1 | 50.3 |
| bias_start | vth_us, PD release / 1 us ramp | 15 us | 3.93 / 4.41 | 7.10 / 7.64 | 3.59 / 4.21 | 2.91 / 3.46 | 5.65 / 6.26 | 3.27 / 3.80 | 8.90 / 9.49 |
| bias_start | ptat_us, PD release / 1 us ramp | 15 us | 2.83 / 3.33 | 2.38 / 2.76 | 3.53 / 3.61 | 3.23 / 3.48 | 3.45 / 3.54 | 3.63 / 3.88 | 2.84 / 3.11 |
| bias_start | vth_na | | 108.6 | 64.4 | 91.4 | 139.9 | 71.9 | 148.7 | 55.8 |
| core_start | idrv_us, PD release / 1 us ramp | 15 us | 8.74 / 9.31 | 11.98 / 12.52 | 6.91 / 7.61 | 5.95 / 6.55 | 9.69 / 10.32 | 7.70 / 8.75 | 13.76 / 14.32 |
| wake | t_settle_us, code 4 / code 59 | 15 us | 7.86 / 8.65 | 13.87 / 10.50 | 7.74 / 6.72 | 7.61 / 6.00 | 12.66 / 9.76 | 8.11 / 8.02 | 13.19 / 12.33 |

Wake and the core's start-up now meet 15 us at every crossing. The least margin is the core's
start-up from the 1 us ramp at ff_wcs_hot, 0.68 us. At the sign-off corners the loop keeps 65.3,
59.7 and 73.1 deg at typ, slow and fast (`signoff sim signoff/drytick.toml loop --corner
typ,slow,fast -j 2`).

## With the ring's load line

The ring's trip sensors now carry I_ref from the ring's own load line (dt_ring_load, one copy on
vbp_vth and a pair on vbp_ptat). The figures below come from commit d837bcc (the load line and the
threshold loop above together), from `signoff sim crossings/drytick_crossings.toml BENCH --corner
ss_hot,ff_hot_low,ff_cold,ss_bcs,ff_wcs,ss_bcs_cold,ff_wcs_hot --out build/crossings/BENCH` with
`-j 2` for core_start and `-j 3` for wake.

| bench | figure | limit | ss_hot | ff_hot_low | ff_cold | ss_bcs | ff_wcs | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|---|---|
| core_start | idrv_us, PD release / 1 us ramp | 15 us | 8.71 / 9.29 | 11.93 / 12.46 | 6.90 / 7.59 | 5.92 / 6.51 | 9.66 / 10.32 | 7.36 / 8.71 | 13.72 / 14.27 |
| wake | t_settle_us, code 4 / code 59 | 15 us | 7.65 / 9.57 | 13.44 / 11.40 | 7.07 / 6.89 | 8.46 / 6.09 | 11.80 / 9.26 | 8.86 / 8.86 | **16.88** / 12.29 |

The core's start-up meets 15 us at every crossing. Wake misses at ff_wcs_hot, code 4, where the
first period runs 218% fast: the load line follows vbp_vth and vbp_ptat as they recover from their
rails, while the trim's wake boost presets idrv alone, so V_trip starts low. Without the load line
the same crossing took 13.19 us (table above). The case stays on signoff/pending (crossing_wake).
