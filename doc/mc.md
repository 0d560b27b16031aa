# Calibration under mismatch at slow and fast

Written by `make mc` (python3 -m drytick.record mc); not edited by hand. Each sample is
`signoff sim signoff/drytick.toml trim_mc --corner slow,fast --samples 10` on the
extracted bias core: the kit's mismatch with fixed seeds, the six trials at forced codes
in one transient, the logic's count rule replayed on their frequencies, then the codes
31 and 32 for the mid-range carry step in units of its nominal size.

| corner | sample | code | f (kHz) | error (%) | step 31 to 32 (LSB) |
|---|---|---|---|---|---|
| fast | 1 | 10 | 321.622 | +0.51 | 0.556 |
| fast | 2 | 12 | 320.061 | +0.02 | 0.495 |
| fast | 3 | 13 | 317.338 | -0.83 | 0.464 |
| fast | 4 | 12 | 319.167 | -0.26 | 0.768 |
| fast | 5 | 11 | 321.419 | +0.44 | 0.804 |
| fast | 6 | 10 | 322.353 | +0.74 | 0.633 |
| fast | 7 | 9 | 320.331 | +0.10 | 0.550 |
| fast | 8 | 10 | 320.545 | +0.17 | 0.667 |
| fast | 9 | 13 | 321.216 | +0.38 | 0.584 |
| fast | 10 | 10 | 321.252 | +0.39 | 0.605 |
| slow | 1 | 49 | 319.466 | -0.17 | 0.593 |
| slow | 2 | 54 | 321.696 | +0.53 | 0.820 |
| slow | 3 | 56 | 322.374 | +0.74 | 0.593 |
| slow | 4 | 54 | 322.043 | +0.64 | 1.192 |
| slow | 5 | 52 | 321.257 | +0.39 | 0.425 |
| slow | 6 | 49 | 319.979 | -0.01 | 0.645 |
| slow | 7 | 47 | 320.225 | +0.07 | 0.793 |
| slow | 8 | 49 | 319.391 | -0.19 | 0.776 |
| slow | 9 | 52 | 321.246 | +0.39 | 0.892 |
| slow | 10 | 50 | 321.181 | +0.37 | 0.680 |

| corner | samples | error, min to max (%) | codes | step 31 to 32, mean and sigma (LSB) |
|---|---|---|---|---|
| fast | 10 | -0.83 to +0.74 | 9 to 13 | 0.613, 0.110 |
| slow | 10 | -0.19 to +0.74 | 47 to 56 | 0.741, 0.209 |
