# Held-code drift of each mismatch sample

Written by `make mc-drift` (python3 -m drytick.record mc_drift); not edited by hand.
`signoff sim signoff/drytick.toml tempco --corner typ --samples 10` on the extracted bias
core: each sample searches at 27 C, then holds its code at -10 and 80 C, one transient
each. Sample k has the kit's mismatch with seed k, the same draw as trim_mc's sample k.

| sample | code | f at 27 C (kHz) | drift at -10 C (%) | drift at 80 C (%) |
|---|---|---|---|---|
| 1 | 32 | 321.729 | -0.53 | +0.21 |
| 2 | 30 | 319.239 | -0.21 | -0.20 |
| 3 | 32 | 320.917 | -0.22 | -0.26 |
| 4 | 33 | 322.021 | -0.37 | +0.38 |
| 5 | 30 | 319.347 | -0.41 | +0.08 |
| 6 | 27 | 318.920 | -0.06 | -0.17 |
| 7 | 28 | 320.454 | -0.18 | -0.02 |
| 8 | 29 | 322.269 | +0.18 | -0.34 |
| 9 | 34 | 320.494 | -0.42 | -0.21 |
| 10 | 29 | 321.522 | -0.00 | -0.06 |

Over the 10 samples the drift lies within -0.53 to +0.38 %.
