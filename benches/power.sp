Drytick power: analog supply power with the search idle, then the power-down current
* Code 25 is held. drytick.post averages the supply current over whole clock periods, then the
* power-down current over the last 5 us, 55 us after PD rises at 45 us. The power-down current is
* the sum over every source the bench drives (vdd, pd and the code pins), because gates on pd and
* on the code pins tunnel from those pins. The logic's leakage is reported apart.
.include cells/dt_bias.spice
.include cells/dt_analog.spice
* the 1 us supply ramp stopped at dt_ptat's node nr at reltol 2e-4 (fast)
.option method=gear reltol=1e-4 chgtol=1e-16
Vdd vdd 0 PWL(0 0 1u {vdd})
Vpd pd 0 PWL(0 0 45u 0 45.01u {vdd})
Vd0 d0 0 {vdd}
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 {vdd}
Vd4 d4 0 {vdd}
Vd5 d5 0 0
Xa vdd 0 pd d0 d1 d2 d3 d4 d5 clk dt_analog
.save v(clk) v(pd) i(vdd) i(vpd) i(vd0) i(vd1) i(vd2) i(vd3) i(vd4) i(vd5)
.control
tran 20n 105u 0 50n
* current into the macro is positive
let idd = -i(vdd)
let ipin = -(i(vpd) + i(vd0) + i(vd1) + i(vd2) + i(vd3) + i(vd4) + i(vd5))
wrdata power.txt v(clk) idd v(pd) ipin
rusage time > power.usage
.endc
.end
