# Held-code drift of each mismatch sample

Written by `make mc-drift` (python3 -m drytick.record mc_drift); not edited by hand.
`signoff sim signoff/drytick.toml tempco --corner typ --samples 10` on the extracted bias
core: each sample searches at 27 C, then holds its code at -10 and 80 C, one transient
each. Sample k has the kit's mismatch with seed k, the same draw as trim_mc's sample k.

| sample | code | f at 27 C (kHz) | drift at -10 C (%) | drift at 80 C (%) |
|---|---|---|---|---|
| 1 | 33 | 320.022 | -0.58 | +0.58 |
| 2 | 33 | 322.306 | -0.38 | +0.10 |
| 3 | 33 | 321.472 | -0.03 | +0.10 |
| 4 | 31 | 319.392 | -0.41 | +0.14 |
| 5 | 30 | 319.921 | -0.42 | +0.15 |
| 6 | 26 | 320.902 | +0.03 | -0.36 |
| 7 | 29 | 319.617 | -0.14 | +0.12 |
| 8 | 29 | 321.412 | +0.07 | -0.33 |
| 9 | 33 | 318.366 | -0.20 | -0.10 |
| 10 | 30 | 319.474 | -0.36 | -0.10 |

Over the 10 samples the drift lies within -0.58 to +0.58 %.
