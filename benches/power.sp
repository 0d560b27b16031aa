Drytick power: analog supply power with the search idle, then the power-down current
* Rows: active_power (power.active_uw, typical, 1.2 V, 27 C) and pd_current (power.pd_na, fast,
* 80 C). Code 25 held (the search idle); the current is averaged over whole clock periods of the
* transient by drytick.post, then PD rises at 45 us and the current is averaged over the last
* 5 us, 55 us after PD. Taken from a transient, never from .op. The logic's leakage is
* reported apart, from its library (flow row).
.include cells/dt_bias.spice
.include cells/dt_analog.spice
Vdd vdd 0 PWL(0 0 1u {vdd})
Vpd pd 0 PWL(0 0 45u 0 45.01u {vdd})
Vd0 d0 0 {vdd}
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 {vdd}
Vd4 d4 0 {vdd}
Vd5 d5 0 0
Xa vdd 0 pd d0 d1 d2 d3 d4 d5 clk dt_analog
.save v(clk) v(pd) i(vdd)
.control
tran 20n 105u 0 50n
let idd = -i(vdd)
wrdata power.txt v(clk) idd v(pd)
.endc
.end
