# Yield and energy per wake-up

Written by `make yield` (python3 -m drytick.yieldrun report); not edited by hand.
Block spreads from `signoff sim signoff/drytick.toml blockmc --corner typ,slow,fast --samples N` (schematic blocks, the kit's mismatch, fixed seeds); 1000 draws a corner (seed 20261223) replay the search on the model's f(code) at the corner's temperature and supply. Power from `signoff sim signoff/drytick.toml power --corner typ,slow,fast`.

## typ

10 mismatch samples of the blocks: sigma of the drive current at code 0 3.57 %, of the ring's charge per period 1.35 %, of each bit leg against the fixed leg b0 2.73 %, b1 1.63 %, b2 1.27 %, b3 1.28 %, b4 0.57 %, b5 0.57 %.

| calibrated error (%) | draws |
|---|---|
| -6.0 .. -5.0 | 0 |
| -5.0 .. -4.0 | 0 |
| -4.0 .. -3.0 | 0 |
| -3.0 .. -2.0 | 0 |
| -2.0 .. -1.0 | 12 |
| -1.0 .. +0.0 | 363 |
| +0.0 .. +1.0 | 524 |
| +1.0 .. +2.0 | 101 |
| +2.0 .. +3.0 | 0 |
| +3.0 .. +4.0 | 0 |
| +4.0 .. +5.0 | 0 |
| +5.0 .. +6.0 | 0 |

| code | draws |
|---|---|
| 20 | 3 |
| 21 | 2 |
| 22 | 5 |
| 23 | 20 |
| 24 | 27 |
| 25 | 37 |
| 26 | 79 |
| 27 | 97 |
| 28 | 98 |
| 29 | 121 |
| 30 | 125 |
| 31 | 104 |
| 32 | 85 |
| 33 | 54 |
| 34 | 48 |
| 35 | 37 |
| 36 | 25 |
| 37 | 17 |
| 38 | 8 |
| 39 | 4 |
| 40 | 2 |
| 42 | 2 |

Misses (outside +-5 % or at an end of the code range): 0.

## slow

10 mismatch samples of the blocks: sigma of the drive current at code 0 3.67 %, of the ring's charge per period 1.45 %, of each bit leg against the fixed leg b0 3.11 %, b1 1.88 %, b2 1.45 %, b3 1.46 %, b4 0.65 %, b5 0.65 %.

| calibrated error (%) | draws |
|---|---|
| -6.0 .. -5.0 | 0 |
| -5.0 .. -4.0 | 0 |
| -4.0 .. -3.0 | 0 |
| -3.0 .. -2.0 | 0 |
| -2.0 .. -1.0 | 0 |
| -1.0 .. +0.0 | 279 |
| +0.0 .. +1.0 | 614 |
| +1.0 .. +2.0 | 107 |
| +2.0 .. +3.0 | 0 |
| +3.0 .. +4.0 | 0 |
| +4.0 .. +5.0 | 0 |
| +5.0 .. +6.0 | 0 |

| code | draws |
|---|---|
| 37 | 2 |
| 38 | 3 |
| 39 | 2 |
| 40 | 10 |
| 41 | 22 |
| 42 | 20 |
| 43 | 34 |
| 44 | 60 |
| 45 | 62 |
| 46 | 94 |
| 47 | 79 |
| 48 | 101 |
| 49 | 116 |
| 50 | 86 |
| 51 | 69 |
| 52 | 62 |
| 53 | 45 |
| 54 | 35 |
| 55 | 34 |
| 56 | 24 |
| 57 | 16 |
| 58 | 11 |
| 59 | 5 |
| 60 | 6 |
| 63 | 2 |

Misses (outside +-5 % or at an end of the code range): 2.
- draw with code 63, error +0.12 %
- draw with code 63, error -1.00 %

## fast

10 mismatch samples of the blocks: sigma of the drive current at code 0 3.57 %, of the ring's charge per period 1.39 %, of each bit leg against the fixed leg b0 2.27 %, b1 1.42 %, b2 0.99 %, b3 1.00 %, b4 0.47 %, b5 0.46 %.

| calibrated error (%) | draws |
|---|---|
| -6.0 .. -5.0 | 0 |
| -5.0 .. -4.0 | 0 |
| -4.0 .. -3.0 | 0 |
| -3.0 .. -2.0 | 0 |
| -2.0 .. -1.0 | 24 |
| -1.0 .. +0.0 | 395 |
| +0.0 .. +1.0 | 498 |
| +1.0 .. +2.0 | 83 |
| +2.0 .. +3.0 | 0 |
| +3.0 .. +4.0 | 0 |
| +4.0 .. +5.0 | 0 |
| +5.0 .. +6.0 | 0 |

| code | draws |
|---|---|
| 2 | 3 |
| 3 | 3 |
| 4 | 9 |
| 5 | 29 |
| 6 | 33 |
| 7 | 71 |
| 8 | 107 |
| 9 | 111 |
| 10 | 144 |
| 11 | 143 |
| 12 | 110 |
| 13 | 73 |
| 14 | 55 |
| 15 | 55 |
| 16 | 24 |
| 17 | 14 |
| 18 | 10 |
| 19 | 4 |
| 21 | 2 |

Misses (outside +-5 % or at an end of the code range): 0.

## Summary

| corner | block samples | mean (%) | sigma (%) | mean - 3 sigma | mean + 3 sigma | misses | energy per wake-up (nJ) |
|---|---|---|---|---|---|---|---|
| typ | 10 | +0.21 | 0.58 | -1.52 | +1.94 | 0 | 1.591 |
| slow | 10 | +0.32 | 0.53 | -1.27 | +1.90 | 2 | 1.393 |
| fast | 10 | +0.13 | 0.59 | -1.66 | +1.91 | 0 | 2.081 |

The energy per wake-up covers one read sequence period of 10 ms: 1 ms of clock at the measured active power, a 1.45 ms calibration at one wake-up in 10 plus one more for each miss, and power-down for the rest at the measured power-down current (every pin) and the corner's supply.
