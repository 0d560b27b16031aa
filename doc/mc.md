# Calibration under mismatch at slow and fast

Written by `make mc` (python3 -m drytick.record mc); not edited by hand. Each sample is
`signoff sim signoff/drytick.toml trim_mc --corner slow,fast --samples 10` on the
extracted bias core: the kit's mismatch with fixed seeds, the six trials at forced codes
in one transient, the logic's count rule replayed on their frequencies, then the codes
31 and 32 for the mid-range carry step in units of its nominal size.

| corner | sample | code | f (kHz) | error (%) | step 31 to 32 (LSB) |
|---|---|---|---|---|---|
| fast | 1 | 15 | 319.141 | -0.27 | 0.965 |
| fast | 2 | 15 | 322.102 | +0.66 | 0.675 |
| fast | 3 | 16 | 319.104 | -0.28 | 0.762 |
| fast | 4 | 16 | 318.661 | -0.42 | 0.686 |
| fast | 5 | 16 | 320.923 | +0.29 | 1.058 |
| fast | 6 | 13 | 317.238 | -0.86 | 0.800 |
| fast | 7 | 15 | 321.956 | +0.61 | 0.883 |
| fast | 8 | 12 | 321.950 | +0.61 | 0.629 |
| fast | 9 | 16 | 318.698 | -0.41 | 0.857 |
| fast | 10 | 14 | 322.060 | +0.64 | 0.946 |
| slow | 1 | 48 | 321.994 | +0.62 | 1.047 |
| slow | 2 | 45 | 322.383 | +0.74 | 0.617 |
| slow | 3 | 48 | 320.870 | +0.27 | 0.856 |
| slow | 4 | 49 | 322.134 | +0.67 | 0.701 |
| slow | 5 | 48 | 320.708 | +0.22 | 1.221 |
| slow | 6 | 45 | 319.921 | -0.02 | 0.992 |
| slow | 7 | 46 | 319.195 | -0.25 | 0.928 |
| slow | 8 | 41 | 319.551 | -0.14 | 0.724 |
| slow | 9 | 49 | 322.447 | +0.76 | 0.963 |
| slow | 10 | 45 | 322.094 | +0.65 | 0.962 |

| corner | samples | error, min to max (%) | codes | step 31 to 32, mean and sigma (LSB) |
|---|---|---|---|---|
| fast | 10 | -0.86 to +0.66 | 12 to 16 | 0.826, 0.140 |
| slow | 10 | -0.25 to +0.76 | 41 to 49 | 0.901, 0.181 |
