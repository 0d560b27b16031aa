# Held-code temperature drift across the trim range

Written by `make tempco-codes` (python3 -m drytick.record tempco_codes); not edited by
hand. `signoff sim signoff/drytick.toml tempco_codes --corner typ` on the extracted bias
core: each code held at five temperatures, one transient each from the 1 us supply
ramp, against its own clock at 27 C (typical process, 1.2 V).

## typ

| code | -10 C | 10 C | 27 C | 50 C | 80 C | span |
|---|---|---|---|---|---|---|
| 10 | -0.38 % | -0.13 % | +0.00 % | +0.09 % | +0.08 % | 0.47 % |
| 30 | -0.13 % | -0.02 % | +0.00 % | -0.09 % | -0.30 % | 0.30 % |
| 50 | +0.08 % | +0.09 % | +0.00 % | -0.23 % | -0.66 % | 0.75 % |
