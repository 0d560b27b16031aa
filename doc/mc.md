# Calibration under mismatch at slow and fast

Written by `make mc` (python3 -m drytick.record mc); not edited by hand. Each sample is
`signoff sim signoff/drytick.toml trim_mc --corner slow,fast --samples 10` on the
extracted bias core: the kit's mismatch with fixed seeds, the six trials at forced codes
in one transient, the logic's count rule replayed on their frequencies, then the codes
31 and 32 for the mid-range carry step in units of its nominal size.

| corner | sample | code | f (kHz) | error (%) | step 31 to 32 (LSB) |
|---|---|---|---|---|---|
| fast | 1 | 12 | 322.421 | +0.76 | 0.514 |
| fast | 2 | 11 | 322.425 | +0.76 | 0.659 |
| fast | 3 | 12 | 319.818 | -0.06 | 0.464 |
| fast | 4 | 12 | 321.492 | +0.47 | 0.354 |
| fast | 5 | 10 | 320.821 | +0.26 | 1.017 |
| fast | 6 | 9 | 322.140 | +0.67 | 0.585 |
| fast | 7 | 9 | 320.367 | +0.11 | 0.565 |
| fast | 8 | 9 | 317.268 | -0.85 | 0.435 |
| fast | 9 | 14 | 320.782 | +0.24 | 0.747 |
| fast | 10 | 9 | 319.726 | -0.09 | 0.616 |
| slow | 1 | 52 | 319.868 | -0.04 | 0.745 |
| slow | 2 | 51 | 322.188 | +0.68 | 0.450 |
| slow | 3 | 52 | 320.272 | +0.08 | 0.570 |
| slow | 4 | 53 | 319.820 | -0.06 | 0.603 |
| slow | 5 | 51 | 322.487 | +0.78 | 0.939 |
| slow | 6 | 47 | 321.727 | +0.54 | 0.651 |
| slow | 7 | 47 | 319.520 | -0.15 | 0.811 |
| slow | 8 | 48 | 320.922 | +0.29 | 0.635 |
| slow | 9 | 55 | 321.898 | +0.59 | 0.845 |
| slow | 10 | 48 | 320.393 | +0.12 | 0.650 |

| corner | samples | error, min to max (%) | codes | step 31 to 32, mean and sigma (LSB) |
|---|---|---|---|---|
| fast | 10 | -0.85 to +0.76 | 9 to 14 | 0.595, 0.187 |
| slow | 10 | -0.15 to +0.78 | 47 to 55 | 0.690, 0.145 |
