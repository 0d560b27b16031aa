# Yield and energy per wake-up

Written by `make yield` (python3 -m drytick.yieldrun report); not edited by hand.
Block spreads from `signoff sim signoff/drytick.toml blockmc --corner typ,slow,fast --samples N` (schematic blocks, the kit's mismatch, fixed seeds); 1000 draws a corner (seed 20261223) replay the search on the model's f(code) at the corner's temperature and supply. Power from `signoff sim signoff/drytick.toml power --corner typ,slow,fast`.

## typ

10 mismatch samples of the blocks: sigma of the drive current at code 0 3.33 %, of the ring's charge per period 2.45 %, of each bit leg against the fixed leg b0 2.63 %, b1 1.43 %, b2 0.74 %, b3 0.94 %, b4 0.61 %, b5 0.64 %.

| calibrated error (%) | draws |
|---|---|
| -6.0 .. -5.0 | 0 |
| -5.0 .. -4.0 | 0 |
| -4.0 .. -3.0 | 0 |
| -3.0 .. -2.0 | 0 |
| -2.0 .. -1.0 | 41 |
| -1.0 .. +0.0 | 398 |
| +0.0 .. +1.0 | 463 |
| +1.0 .. +2.0 | 98 |
| +2.0 .. +3.0 | 0 |
| +3.0 .. +4.0 | 0 |
| +4.0 .. +5.0 | 0 |
| +5.0 .. +6.0 | 0 |

| code | draws |
|---|---|
| 19 | 1 |
| 20 | 1 |
| 21 | 5 |
| 22 | 9 |
| 23 | 19 |
| 24 | 31 |
| 25 | 50 |
| 26 | 96 |
| 27 | 111 |
| 28 | 126 |
| 29 | 134 |
| 30 | 116 |
| 31 | 100 |
| 32 | 70 |
| 33 | 55 |
| 34 | 31 |
| 35 | 23 |
| 36 | 12 |
| 37 | 8 |
| 40 | 2 |

Misses (outside +-5 % or at an end of the code range): 0.

## slow

10 mismatch samples of the blocks: sigma of the drive current at code 0 3.35 %, of the ring's charge per period 2.37 %, of each bit leg against the fixed leg b0 3.00 %, b1 1.63 %, b2 0.85 %, b3 1.07 %, b4 0.69 %, b5 0.73 %.

| calibrated error (%) | draws |
|---|---|
| -6.0 .. -5.0 | 0 |
| -5.0 .. -4.0 | 0 |
| -4.0 .. -3.0 | 0 |
| -3.0 .. -2.0 | 0 |
| -2.0 .. -1.0 | 6 |
| -1.0 .. +0.0 | 371 |
| +0.0 .. +1.0 | 520 |
| +1.0 .. +2.0 | 103 |
| +2.0 .. +3.0 | 0 |
| +3.0 .. +4.0 | 0 |
| +4.0 .. +5.0 | 0 |
| +5.0 .. +6.0 | 0 |

| code | draws |
|---|---|
| 34 | 1 |
| 35 | 2 |
| 36 | 5 |
| 37 | 11 |
| 38 | 8 |
| 39 | 25 |
| 40 | 35 |
| 41 | 53 |
| 42 | 93 |
| 43 | 86 |
| 44 | 101 |
| 45 | 106 |
| 46 | 110 |
| 47 | 102 |
| 48 | 64 |
| 49 | 62 |
| 50 | 43 |
| 51 | 32 |
| 52 | 26 |
| 53 | 14 |
| 54 | 11 |
| 55 | 5 |
| 56 | 3 |
| 57 | 2 |

Misses (outside +-5 % or at an end of the code range): 0.

## fast

10 mismatch samples of the blocks: sigma of the drive current at code 0 3.50 %, of the ring's charge per period 2.88 %, of each bit leg against the fixed leg b0 2.23 %, b1 1.14 %, b2 0.60 %, b3 0.86 %, b4 0.56 %, b5 0.51 %.

| calibrated error (%) | draws |
|---|---|
| -6.0 .. -5.0 | 0 |
| -5.0 .. -4.0 | 0 |
| -4.0 .. -3.0 | 0 |
| -3.0 .. -2.0 | 0 |
| -2.0 .. -1.0 | 90 |
| -1.0 .. +0.0 | 444 |
| +0.0 .. +1.0 | 408 |
| +1.0 .. +2.0 | 58 |
| +2.0 .. +3.0 | 0 |
| +3.0 .. +4.0 | 0 |
| +4.0 .. +5.0 | 0 |
| +5.0 .. +6.0 | 0 |

| code | draws |
|---|---|
| 7 | 3 |
| 8 | 2 |
| 9 | 15 |
| 10 | 21 |
| 11 | 42 |
| 12 | 95 |
| 13 | 120 |
| 14 | 128 |
| 15 | 163 |
| 16 | 134 |
| 17 | 96 |
| 18 | 78 |
| 19 | 47 |
| 20 | 26 |
| 21 | 18 |
| 22 | 10 |
| 24 | 2 |

Misses (outside +-5 % or at an end of the code range): 0.

## Summary

| corner | block samples | mean (%) | sigma (%) | mean - 3 sigma | mean + 3 sigma | misses |
|---|---|---|---|---|---|---|
| typ | 10 | +0.10 | 0.64 | -1.82 | +2.02 | 0 |
| slow | 10 | +0.22 | 0.58 | -1.50 | +1.95 | 0 |
| fast | 10 | -0.06 | 0.66 | -2.06 | +1.93 | 0 |

## Energy of the read sequence

The reader powers the tag up once in each 100 ms read sequence. The power-up ramps the supply and calibrates (1.45 ms to DONE, one more calibration for each miss), then the clock runs for 1 ms. 9 wake-ups follow with the code held, each a wake of at most 15 us and 1 ms of clock. The macro is powered down for the rest of the sequence. Active power and power-down current (every pin) are measured at the corner's supply. No temperature conversion is counted, because the converter is not built.

| corner | power-up with calibration (nJ) | wake-up, code held (nJ) | power-down, whole sequence (nJ) | sequence (nJ) | mean per power-up or wake-up (nJ) |
|---|---|---|---|---|---|
| typ | 4.333 | 1.795 | 0.127 | 20.62 | 2.062 |
| slow | 3.903 | 1.617 | 0.037 | 18.49 | 1.849 |
| fast | 4.865 | 2.016 | 2.273 | 25.28 | 2.528 |
