# Held-code temperature drift across the trim range

Written by `make tempco-codes` (python3 -m drytick.record tempco_codes); not edited by
hand. `signoff sim signoff/drytick.toml tempco_codes --corner typ` on the extracted bias
core: each code held at five temperatures, one transient each from the 1 us supply
ramp, against its own clock at 27 C (typical process, 1.2 V).

## typ

| code | -10 C | 10 C | 27 C | 50 C | 80 C | span |
|---|---|---|---|---|---|---|
| 10 | -1.31 % | -0.59 % | +0.00 % | +0.79 % | +1.90 % | 3.21 % |
| 30 | -0.19 % | -0.05 % | +0.00 % | -0.02 % | -0.14 % | 0.19 % |
| 50 | +0.63 % | +0.34 % | +0.00 % | -0.59 % | -1.53 % | 2.16 % |
