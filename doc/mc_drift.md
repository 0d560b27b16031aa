# Held-code drift of each mismatch sample

Written by `make mc-drift` (python3 -m drytick.record mc_drift); not edited by hand.
`signoff sim signoff/drytick.toml tempco --corner typ --samples 10` on the extracted bias
core: each sample searches at 27 C, then holds its code at -10, 10, 50 and 80 C, one transient
each. Sample k has the kit's mismatch with seed k, the same draw as trim_mc's sample k.

| sample | code | f at 27 C (kHz) | drift at -10 C (%) | drift at 10 C (%) | drift at 50 C (%) | drift at 80 C (%) |
|---|---|---|---|---|---|---|
| 1 | 30 | 318.711 | -0.63 | -0.24 | +0.20 | +0.33 |
| 2 | 28 | 318.650 | +0.23 | +0.14 | -0.28 | -0.75 |
| 3 | 31 | 321.397 | -0.09 | +0.01 | -0.14 | -0.44 |
| 4 | 31 | 320.052 | -0.31 | -0.09 | +0.01 | -0.09 |
| 5 | 31 | 321.074 | -0.25 | -0.07 | -0.01 | -0.12 |
| 6 | 28 | 319.606 | -0.20 | -0.06 | -0.00 | -0.08 |
| 7 | 29 | 318.695 | -0.34 | -0.11 | +0.05 | +0.03 |
| 8 | 25 | 319.088 | +0.27 | +0.16 | -0.25 | -0.66 |
| 9 | 31 | 318.871 | -0.33 | -0.11 | +0.02 | -0.08 |
| 10 | 28 | 319.620 | -0.20 | -0.05 | -0.03 | -0.17 |

Over the 10 samples the drift lies within -0.75 to +0.33 %.
