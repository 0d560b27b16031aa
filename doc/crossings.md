# Crossings

The sign-off corners move process, supply, temperature and passives together (slow is ss, wcs
passives, 1.08 V, -10 C; fast is ff, bcs passives, 1.32 V, 80 C). The crossings take them apart
within the specification's ranges. Each block's shortest bench runs once at each crossing, on the
schematics, from a configuration of its own that CI does not run. `make crossings` runs `signoff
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

| bench | figure | limit | ss_hot | ff_hot_low | ff_cold | ss_bcs | ff_wcs | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|---|---|
| bias_start | ptat_us, PD release / 1 us ramp | 15 us | 1.59 / 2.30 | 1.53 / 2.01 | 1.80 / 2.32 | 1.60 / 2.28 | 1.85 / 2.37 | 1.69 / 2.56 | 1.74 / 2.22 |
| bias_start | vth_us, PD release / 1 us ramp | 15 us | 7.61 / 8.30 | 7.55 / 7.69 | 5.99 / 6.67 | 5.70 / 6.35 | 6.15 / 6.79 | 5.73 / 6.46 | 10.12 / 10.64 |
| bias_start | ptat_ramp50_us / vth_ramp50_us | | 36.1 / 44.5 | 33.0 / 38.7 | 27.2 / 29.4 | 36.0 / 39.7 | 29.4 / 32.2 | 41.9 / 43.3 | 27.4 / 27.3 |
| bias_start | ptat_na / vth_na | | 38.9 / 108.1 | 39.8 / 63.5 | 29.5 / 90.8 | 36.9 / 139.5 | 30.3 / 71.3 | 31.7 / 148.3 | 36.5 / 55.0 |
| loop | vth_pm_deg | >= 45 deg | 78.5 | 83.4 | 73.9 | 67.9 | 82.2 | 61.1 | 85.4 |
| loop | vth_ugf_khz | | 76.0 | 33.4 | 118.6 | 149.3 | 64.4 | 211.7 | 27.7 |
| trim | gain_err_pct, codes 0, 32, 63 | ±1% | -0.50 .. -0.24 | -0.29 .. +0.43 | -0.41 .. -0.08 | -0.54 .. -0.34 | -0.37 .. +0.08 | **-1.25** .. -0.37 | -0.27 .. +0.61 |
| trim | largest leg V_SD against the summing diode's (dv_*_mv) | ±10 mV | 1.33 mV | 0.85 mV | 0.76 mV | 1.82 mV | 0.67 mV | 2.07 mV | 0.81 mV |
| trim | summing diode V_SD (vsd_ut) | | 8.18 UT | 4.31 UT | 10.12 UT | 11.96 UT | 7.31 UT | 15.10 UT | 4.14 UT |
| trim | least hr_*_mv (beyond 4 UT) | | 72.1 (outdiode) | -0.1 (outdiode) | 102.4 (outdiode) | -10.7 (refcas) | 57.4 (outdiode) | **-59.3** (refcas) | -6.5 (outdiode) |
| ring | ring_f_khz at the crossing | | 343.1 | 342.3 | 365.3 | 384.2 | 329.8 | 384.1 | 323.1 |
| ring | ring_supply_drift_pct | | 0 .. +1.71 | 0 .. +2.10 | -2.06 .. 0 | -0.88 .. +0.87 | -1.06 .. +0.98 | 0 .. +1.76 | -2.01 .. 0 |
| ring | ring_f_khz at -10 / 80 C | | 351.9 / 343.1 | 357.8 / 342.3 | 365.3 / 349.5 | 387.5 / 377.2 | 333.7 / 320.0 | 384.1 / 373.8 | 337.0 / 323.1 |
| power | active_uw, code 25 | 3 uW at typ | 1.27 | 1.03 | 1.49 | 1.74 | 1.11 | 1.54 | 1.25 |
| power | pd_na | 50 nA at fast | 0.59 | 10.97 | 2.90 | 0.25 | 3.28 | 0.31 | 14.7 |
| power | periods_averaged (clock running) | | 8 | 8 | 8 | 10 | 7 | 10 | 7 |

The ring bench drives dt_ring from an ideal V_GS/R current, so its frequency is the ring's own and
carries no limit. The power limits apply at typ and at fast only and are printed here for
reference. The 50 us ramp's times are counted from the start of the ramp.

## Findings

dt_ptat starts within 2.6 us at every crossing, with the most time from the 1 us ramp at
ss_bcs_cold.

dt_vthref starts within the 15 us limit at every crossing. The slowest is ff_wcs_hot, 10.12 us
from PD release and 10.64 us from the 1 us ramp. Its loop keeps
at least 61.1 deg of phase margin, the least at ss_bcs_cold.

dt_trim misses the ±1% gain goal at one crossing, ss_bcs_cold: -1.25% at code 63 and 1.08 V.
The reference sink's cascode sits 59.3 mV below 4 UT there (hr_refcas_mv), and the code-63 leg's
cascode at 4 UT. The same point at 1.32 V stays within the goal. The trim rows above come from
`signoff sim crossings/drytick_crossings.toml trim --corner` with all seven crossings, rerun after
the mirror's output pair and output switch were resized.

Every leg stays within 2.07 mV of the summing diode's V_SD at every crossing.

dt_ring oscillates at every crossing, between 320 and 388 kHz on its ideal drive, and moves at
most 2.10% over the supply range.

The whole macro (dt_buf's only bench) gives a running clock at code 25 at every crossing. Its
active power is at most 1.74 uW (ss_bcs) and its power-down current at most 14.7 nA (ff_wcs_hot).
The power rows were rerun with the trim rows.
