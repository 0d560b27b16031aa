# Yield and energy per wake-up

Written by `make yield` (python3 -m drytick.yieldrun report); not edited by hand.
Block spreads from `signoff sim signoff/drytick.toml blockmc --corner typ,slow,fast --samples N` (schematic blocks, the kit's mismatch, fixed seeds); 1000 draws a corner (seed 20261223) replay the search on the model's f(code) at the corner's temperature and supply. Power from `signoff sim signoff/drytick.toml power --corner typ,slow,fast`.

## typ

10 mismatch samples of the blocks: sigma of the drive current at code 0 3.11 %, of the ring's charge per period 1.35 %, of each bit leg against the fixed leg b0 4.80 %, b1 2.47 %, b2 1.64 %, b3 0.99 %, b4 0.55 %, b5 0.81 %.

| calibrated error (%) | draws |
|---|---|
| -6.0 .. -5.0 | 0 |
| -5.0 .. -4.0 | 0 |
| -4.0 .. -3.0 | 0 |
| -3.0 .. -2.0 | 0 |
| -2.0 .. -1.0 | 6 |
| -1.0 .. +0.0 | 376 |
| +0.0 .. +1.0 | 533 |
| +1.0 .. +2.0 | 85 |
| +2.0 .. +3.0 | 0 |
| +3.0 .. +4.0 | 0 |
| +4.0 .. +5.0 | 0 |
| +5.0 .. +6.0 | 0 |

| code | draws |
|---|---|
| 21 | 3 |
| 22 | 3 |
| 23 | 9 |
| 24 | 25 |
| 25 | 33 |
| 26 | 73 |
| 27 | 95 |
| 28 | 124 |
| 29 | 121 |
| 30 | 137 |
| 31 | 117 |
| 32 | 80 |
| 33 | 69 |
| 34 | 45 |
| 35 | 32 |
| 36 | 18 |
| 37 | 9 |
| 38 | 5 |
| 40 | 1 |
| 41 | 1 |

Misses (outside +-5 % or at an end of the code range): 0.

## slow

10 mismatch samples of the blocks: sigma of the drive current at code 0 3.20 %, of the ring's charge per period 1.45 %, of each bit leg against the fixed leg b0 5.47 %, b1 2.80 %, b2 1.86 %, b3 1.13 %, b4 0.63 %, b5 0.92 %.

| calibrated error (%) | draws |
|---|---|
| -6.0 .. -5.0 | 0 |
| -5.0 .. -4.0 | 0 |
| -4.0 .. -3.0 | 0 |
| -3.0 .. -2.0 | 0 |
| -2.0 .. -1.0 | 0 |
| -1.0 .. +0.0 | 321 |
| +0.0 .. +1.0 | 586 |
| +1.0 .. +2.0 | 93 |
| +2.0 .. +3.0 | 0 |
| +3.0 .. +4.0 | 0 |
| +4.0 .. +5.0 | 0 |
| +5.0 .. +6.0 | 0 |

| code | draws |
|---|---|
| 38 | 2 |
| 39 | 3 |
| 40 | 7 |
| 41 | 11 |
| 42 | 19 |
| 43 | 33 |
| 44 | 53 |
| 45 | 65 |
| 46 | 96 |
| 47 | 91 |
| 48 | 116 |
| 49 | 124 |
| 50 | 89 |
| 51 | 75 |
| 52 | 63 |
| 53 | 50 |
| 54 | 37 |
| 55 | 26 |
| 56 | 14 |
| 57 | 14 |
| 58 | 6 |
| 59 | 4 |
| 61 | 1 |
| 62 | 1 |

Misses (outside +-5 % or at an end of the code range): 0.

## fast

10 mismatch samples of the blocks: sigma of the drive current at code 0 3.04 %, of the ring's charge per period 1.39 %, of each bit leg against the fixed leg b0 3.98 %, b1 2.23 %, b2 1.42 %, b3 0.81 %, b4 0.41 %, b5 0.67 %.

| calibrated error (%) | draws |
|---|---|
| -6.0 .. -5.0 | 0 |
| -5.0 .. -4.0 | 0 |
| -4.0 .. -3.0 | 0 |
| -3.0 .. -2.0 | 0 |
| -2.0 .. -1.0 | 34 |
| -1.0 .. +0.0 | 396 |
| +0.0 .. +1.0 | 486 |
| +1.0 .. +2.0 | 84 |
| +2.0 .. +3.0 | 0 |
| +3.0 .. +4.0 | 0 |
| +4.0 .. +5.0 | 0 |
| +5.0 .. +6.0 | 0 |

| code | draws |
|---|---|
| 3 | 4 |
| 4 | 3 |
| 5 | 15 |
| 6 | 31 |
| 7 | 60 |
| 8 | 117 |
| 9 | 129 |
| 10 | 155 |
| 11 | 164 |
| 12 | 110 |
| 13 | 82 |
| 14 | 58 |
| 15 | 35 |
| 16 | 19 |
| 17 | 15 |
| 18 | 1 |
| 19 | 1 |
| 20 | 1 |

Misses (outside +-5 % or at an end of the code range): 0.

## Summary

| corner | block samples | mean (%) | sigma (%) | mean - 3 sigma | mean + 3 sigma | misses | energy per wake-up (nJ) |
|---|---|---|---|---|---|---|---|
| typ | 10 | +0.18 | 0.56 | -1.48 | +1.85 | 0 | 1.591 |
| slow | 10 | +0.28 | 0.51 | -1.26 | +1.81 | 0 | 1.390 |
| fast | 10 | +0.10 | 0.62 | -1.75 | +1.95 | 0 | 2.080 |

The energy per wake-up covers one read sequence period of 10 ms: 1 ms of clock at the measured active power, a 1.45 ms calibration at one wake-up in 10 plus one more for each miss, and power-down for the rest at the measured power-down current (every pin) and the corner's supply.
