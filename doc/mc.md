# Calibration under mismatch at slow and fast

Written by `make mc` (python3 -m drytick.record mc); not edited by hand. Each sample is
`signoff sim signoff/drytick.toml trim_mc --corner slow,fast --samples 10` on the
extracted bias core: the kit's mismatch with fixed seeds, the six trials at forced codes
in one transient, the logic's count rule replayed on their frequencies, then the codes
31 and 32 for the mid-range carry step in units of its nominal size.

| corner | sample | code | f (kHz) | error (%) | step 31 to 32 (LSB) |
|---|---|---|---|---|---|
| fast | 1 | 12 | 320.110 | +0.03 | 0.432 |
| fast | 2 | 12 | 320.806 | +0.25 | 0.491 |
| fast | 3 | 12 | 318.990 | -0.32 | 0.447 |
| fast | 4 | 11 | 319.980 | -0.01 | 0.822 |
| fast | 5 | 10 | 320.813 | +0.25 | 1.006 |
| fast | 6 | 8 | 322.467 | +0.77 | 0.555 |
| fast | 7 | 9 | 317.158 | -0.89 | 0.453 |
| fast | 8 | 9 | 315.774 | -1.32 | 0.584 |
| fast | 9 | 13 | 316.881 | -0.97 | 0.364 |
| fast | 10 | 10 | 319.872 | -0.04 | 0.740 |
| slow | 1 | 54 | 320.308 | +0.10 | 0.661 |
| slow | 2 | 53 | 321.170 | +0.37 | 0.896 |
| slow | 3 | 53 | 320.647 | +0.20 | 0.484 |
| slow | 4 | 52 | 321.470 | +0.46 | 0.879 |
| slow | 5 | 50 | 320.367 | +0.11 | 0.770 |
| slow | 6 | 45 | 321.375 | +0.43 | 0.520 |
| slow | 7 | 49 | 319.740 | -0.08 | 0.530 |
| slow | 8 | 48 | 320.871 | +0.27 | 0.817 |
| slow | 9 | 54 | 320.952 | +0.30 | 0.640 |
| slow | 10 | 51 | 321.160 | +0.36 | 0.412 |

| corner | samples | error, min to max (%) | codes | step 31 to 32, mean and sigma (LSB) |
|---|---|---|---|---|
| fast | 10 | -1.32 to +0.77 | 8 to 13 | 0.590, 0.204 |
| slow | 10 | -0.08 to +0.46 | 45 to 54 | 0.661, 0.173 |
