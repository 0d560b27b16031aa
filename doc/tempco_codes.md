# Held-code temperature drift across the trim range

Written by `make tempco-codes` (python3 -m drytick.record tempco_codes); not edited by
hand. `signoff sim signoff/drytick.toml tempco_codes --corner typ` on the extracted bias
core: each code held at five temperatures, one transient each from the 1 us supply
ramp, against its own clock at 27 C (typical process, 1.2 V).

## typ

| code | -10 C | 10 C | 27 C | 50 C | 80 C | span |
|---|---|---|---|---|---|---|
| 10 | -0.44 % | -0.17 % | +0.00 % | +0.13 % | +0.19 % | 0.63 % |
| 30 | -0.19 % | -0.05 % | +0.00 % | -0.05 % | -0.21 % | 0.21 % |
| 50 | +0.02 % | +0.05 % | +0.00 % | -0.19 % | -0.54 % | 0.60 % |
