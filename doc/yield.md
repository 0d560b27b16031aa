# Yield and energy per wake-up

Written by `make yield` (python3 -m drytick.yieldrun report); not edited by hand.
Block spreads from `signoff sim signoff/drytick.toml blockmc --corner typ,slow,fast --samples N` (schematic blocks, the kit's mismatch, fixed seeds); 1000 draws a corner (seed 20261223) replay the search on the model's f(code) at the corner's temperature and supply. Power from `signoff sim signoff/drytick.toml power --corner typ,slow,fast`.

## typ

10 mismatch samples of the blocks: sigma of the drive current at code 0 3.30 %, of the ring's charge per period 1.44 %, of each bit leg against the fixed leg b0 2.37 %, b1 2.22 %, b2 1.25 %, b3 1.81 %, b4 1.21 %, b5 1.44 %.

| calibrated error (%) | draws |
|---|---|
| -6.0 .. -5.0 | 0 |
| -5.0 .. -4.0 | 0 |
| -4.0 .. -3.0 | 0 |
| -3.0 .. -2.0 | 0 |
| -2.0 .. -1.0 | 12 |
| -1.0 .. +0.0 | 364 |
| +0.0 .. +1.0 | 536 |
| +1.0 .. +2.0 | 88 |
| +2.0 .. +3.0 | 0 |
| +3.0 .. +4.0 | 0 |
| +4.0 .. +5.0 | 0 |
| +5.0 .. +6.0 | 0 |

| code | draws |
|---|---|
| 20 | 1 |
| 21 | 2 |
| 22 | 5 |
| 23 | 15 |
| 24 | 27 |
| 25 | 31 |
| 26 | 76 |
| 27 | 91 |
| 28 | 119 |
| 29 | 120 |
| 30 | 130 |
| 31 | 106 |
| 32 | 89 |
| 33 | 59 |
| 34 | 46 |
| 35 | 37 |
| 36 | 23 |
| 37 | 13 |
| 38 | 5 |
| 39 | 3 |
| 41 | 2 |

Misses (outside +-5 % or at an end of the code range): 0.

## slow

10 mismatch samples of the blocks: sigma of the drive current at code 0 2.94 %, of the ring's charge per period 1.33 %, of each bit leg against the fixed leg b0 2.54 %, b1 2.49 %, b2 2.06 %, b3 2.42 %, b4 1.37 %, b5 2.04 %.

| calibrated error (%) | draws |
|---|---|
| -6.0 .. -5.0 | 0 |
| -5.0 .. -4.0 | 0 |
| -4.0 .. -3.0 | 0 |
| -3.0 .. -2.0 | 0 |
| -2.0 .. -1.0 | 3 |
| -1.0 .. +0.0 | 305 |
| +0.0 .. +1.0 | 596 |
| +1.0 .. +2.0 | 96 |
| +2.0 .. +3.0 | 0 |
| +3.0 .. +4.0 | 0 |
| +4.0 .. +5.0 | 0 |
| +5.0 .. +6.0 | 0 |

| code | draws |
|---|---|
| 39 | 3 |
| 40 | 5 |
| 41 | 11 |
| 42 | 17 |
| 43 | 26 |
| 44 | 52 |
| 45 | 56 |
| 46 | 101 |
| 47 | 106 |
| 48 | 114 |
| 49 | 131 |
| 50 | 109 |
| 51 | 66 |
| 52 | 60 |
| 53 | 54 |
| 54 | 36 |
| 55 | 24 |
| 56 | 15 |
| 57 | 8 |
| 58 | 4 |
| 60 | 1 |
| 61 | 1 |

Misses (outside +-5 % or at an end of the code range): 0.

## fast

10 mismatch samples of the blocks: sigma of the drive current at code 0 10.01 %, of the ring's charge per period 0.68 %, of each bit leg against the fixed leg b0 2.22 %, b1 2.67 %, b2 2.04 %, b3 2.32 %, b4 1.77 %, b5 2.00 %.

| calibrated error (%) | draws |
|---|---|
| -6.0 .. -5.0 | 0 |
| -5.0 .. -4.0 | 0 |
| -4.0 .. -3.0 | 0 |
| -3.0 .. -2.0 | 0 |
| -2.0 .. -1.0 | 31 |
| -1.0 .. +0.0 | 364 |
| +0.0 .. +1.0 | 503 |
| +1.0 .. +2.0 | 72 |
| +2.0 .. +3.0 | 2 |
| +3.0 .. +4.0 | 5 |
| +4.0 .. +5.0 | 6 |
| +5.0 .. +6.0 | 5 |

| code | draws |
|---|---|
| 0 | 62 |
| 1 | 25 |
| 2 | 26 |
| 3 | 41 |
| 4 | 38 |
| 5 | 42 |
| 6 | 47 |
| 7 | 57 |
| 8 | 59 |
| 9 | 57 |
| 10 | 58 |
| 11 | 50 |
| 12 | 46 |
| 13 | 61 |
| 14 | 39 |
| 15 | 38 |
| 16 | 26 |
| 17 | 23 |
| 18 | 24 |
| 19 | 26 |
| 20 | 19 |
| 21 | 19 |
| 22 | 16 |
| 23 | 11 |
| 24 | 12 |
| 25 | 13 |
| 26 | 15 |
| 27 | 12 |
| 28 | 10 |
| 29 | 6 |
| 30 | 3 |
| 31 | 2 |
| 32 | 2 |
| 33 | 2 |
| 34 | 2 |
| 35 | 4 |
| 36 | 2 |
| 37 | 1 |
| 42 | 1 |
| 48 | 1 |
| 49 | 1 |
| 54 | 1 |

Misses (outside +-5 % or at an end of the code range): 62.
- draw with code 0, error +0.77 %
- draw with code 0, error +4.92 %
- draw with code 0, error +10.77 %
- draw with code 0, error +5.09 %
- draw with code 0, error +9.15 %
- draw with code 0, error +10.34 %
- draw with code 0, error +1.66 %
- draw with code 0, error +1.57 %
- draw with code 0, error +4.43 %
- draw with code 0, error -1.18 %
- draw with code 0, error +13.75 %
- draw with code 0, error -0.35 %
- draw with code 0, error +1.69 %
- draw with code 0, error -1.04 %
- draw with code 0, error +0.15 %
- draw with code 0, error +0.32 %
- draw with code 0, error -0.20 %
- draw with code 0, error +1.46 %
- draw with code 0, error +7.42 %
- draw with code 0, error +6.07 %

## Summary

| corner | block samples | mean (%) | sigma (%) | mean - 3 sigma | mean + 3 sigma | misses | energy per wake-up (nJ) |
|---|---|---|---|---|---|---|---|
| typ | 10 | +0.20 | 0.57 | -1.50 | +1.91 | 0 | 1.594 |
| slow | 10 | +0.29 | 0.53 | -1.30 | +1.88 | 0 | 1.397 |
| fast | 10 | +0.31 | 1.27 | -3.49 | +4.11 | 62 | 2.214 |

The energy per wake-up covers one read sequence period of 10 ms: 1 ms of clock at the measured active power, a 1.45 ms calibration at one wake-up in 10 plus one more for each miss, and power-down for the rest at the measured power-down current (every pin) and the corner's supply.
