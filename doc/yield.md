# Yield and energy per wake-up

Written by `make yield` (python3 -m drytick.yieldrun report); not edited by hand.
Block spreads from `signoff sim signoff/drytick.toml blockmc --corner typ,slow,fast --samples N` (schematic blocks, the kit's mismatch, fixed seeds); 1000 draws a corner (seed 20261223) replay the search on the model's f(code) at the corner's temperature and supply. Power from `signoff sim signoff/drytick.toml power --corner typ,slow,fast`.

## typ

10 mismatch samples of the blocks: sigma of the drive current at code 0 3.09 %, of the ring's charge per period 1.35 %, of each bit leg against the fixed leg b0 2.63 %, b1 1.43 %, b2 0.74 %, b3 0.94 %, b4 0.60 %, b5 0.64 %.

| calibrated error (%) | draws |
|---|---|
| -6.0 .. -5.0 | 0 |
| -5.0 .. -4.0 | 0 |
| -4.0 .. -3.0 | 0 |
| -3.0 .. -2.0 | 0 |
| -2.0 .. -1.0 | 7 |
| -1.0 .. +0.0 | 375 |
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
| 25 | 31 |
| 26 | 75 |
| 27 | 93 |
| 28 | 126 |
| 29 | 124 |
| 30 | 135 |
| 31 | 119 |
| 32 | 81 |
| 33 | 65 |
| 34 | 45 |
| 35 | 33 |
| 36 | 15 |
| 37 | 13 |
| 38 | 3 |
| 40 | 2 |

Misses (outside +-5 % or at an end of the code range): 0.

## slow

10 mismatch samples of the blocks: sigma of the drive current at code 0 3.15 %, of the ring's charge per period 1.45 %, of each bit leg against the fixed leg b0 3.00 %, b1 1.64 %, b2 0.85 %, b3 1.07 %, b4 0.69 %, b5 0.73 %.

| calibrated error (%) | draws |
|---|---|
| -6.0 .. -5.0 | 0 |
| -5.0 .. -4.0 | 0 |
| -4.0 .. -3.0 | 0 |
| -3.0 .. -2.0 | 0 |
| -2.0 .. -1.0 | 1 |
| -1.0 .. +0.0 | 297 |
| +0.0 .. +1.0 | 605 |
| +1.0 .. +2.0 | 97 |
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
| 42 | 17 |
| 43 | 28 |
| 44 | 55 |
| 45 | 66 |
| 46 | 92 |
| 47 | 97 |
| 48 | 118 |
| 49 | 127 |
| 50 | 82 |
| 51 | 78 |
| 52 | 65 |
| 53 | 51 |
| 54 | 35 |
| 55 | 28 |
| 56 | 14 |
| 57 | 14 |
| 58 | 7 |
| 59 | 1 |
| 61 | 2 |

Misses (outside +-5 % or at an end of the code range): 0.

## fast

10 mismatch samples of the blocks: sigma of the drive current at code 0 3.21 %, of the ring's charge per period 1.39 %, of each bit leg against the fixed leg b0 2.21 %, b1 1.16 %, b2 0.61 %, b3 0.85 %, b4 0.54 %, b5 0.51 %.

| calibrated error (%) | draws |
|---|---|
| -6.0 .. -5.0 | 0 |
| -5.0 .. -4.0 | 0 |
| -4.0 .. -3.0 | 0 |
| -3.0 .. -2.0 | 0 |
| -2.0 .. -1.0 | 28 |
| -1.0 .. +0.0 | 392 |
| +0.0 .. +1.0 | 486 |
| +1.0 .. +2.0 | 94 |
| +2.0 .. +3.0 | 0 |
| +3.0 .. +4.0 | 0 |
| +4.0 .. +5.0 | 0 |
| +5.0 .. +6.0 | 0 |

| code | draws |
|---|---|
| 3 | 4 |
| 4 | 5 |
| 5 | 20 |
| 6 | 32 |
| 7 | 64 |
| 8 | 110 |
| 9 | 128 |
| 10 | 147 |
| 11 | 159 |
| 12 | 115 |
| 13 | 71 |
| 14 | 58 |
| 15 | 43 |
| 16 | 22 |
| 17 | 16 |
| 18 | 4 |
| 20 | 2 |

Misses (outside +-5 % or at an end of the code range): 0.

## Summary

| corner | block samples | mean (%) | sigma (%) | mean - 3 sigma | mean + 3 sigma | misses | energy per wake-up (nJ) |
|---|---|---|---|---|---|---|---|
| typ | 10 | +0.18 | 0.56 | -1.48 | +1.85 | 0 | 1.591 |
| slow | 10 | +0.30 | 0.51 | -1.23 | +1.82 | 0 | 1.390 |
| fast | 10 | +0.13 | 0.61 | -1.71 | +1.97 | 0 | 2.081 |

The energy per wake-up covers one read sequence period of 10 ms: 1 ms of clock at the measured active power, a 1.45 ms calibration at one wake-up in 10 plus one more for each miss, and power-down for the rest at the measured power-down current (every pin) and the corner's supply.
