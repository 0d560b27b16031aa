Drytick startup: the whole macro from a 50 us supply ramp to a calibrated clock, dt_cal in d_cosim
* Rows: cal_freq (startup.freq_err_pct) and cold_start (startup.t_done_us); review findings R5
* and R6 (armed time, its slack to the first WIN, windows used, clock at the first WIN, code).
* Figures are measured by drytick.post from the trace written below (python3 -m drytick.post
* startup). The calibration logic is Verilator's build of rtl/dt_cal.sv (make build).
.include cells/dt_bias.spice
.include cells/dt_analog.spice

* supply: a 50 us ramp from 0; the tag's power-on reset releases at 55 us; EN is high from the
* start (an EN already high at reset release arms a search); PD low throughout.
Vdd vdd 0 PWL(0 0 50u {vdd})
Vrst rst_a 0 PWL(0 0 55u 0 55.1u {vdd})
Ven en_a 0 PWL(0 0 50u {vdd})
Vpd pd_a 0 0
* the reader's windows: first rise at 120 us, six 200 us pulses with 15 us gaps
Vwin win_a 0 PWL(0 0 120u 0 120.01u {vdd} 320u {vdd} 320.01u 0
+ 335u 0 335.01u {vdd} 535u {vdd} 535.01u 0
+ 550u 0 550.01u {vdd} 750u {vdd} 750.01u 0
+ 765u 0 765.01u {vdd} 965u {vdd} 965.01u 0
+ 980u 0 980.01u {vdd} 1180u {vdd} 1180.01u 0
+ 1195u 0 1195.01u {vdd} 1395u {vdd} 1395.01u 0)

Xa vdd 0 pd_a d0 d1 d2 d3 d4 d5 clk dt_analog

* the calibration logic: inputs through threshold bridges at mid-supply, outputs driven to the
* final rails (its flops are powered from the same supply; the bridges' 1 ns delays are
* negligible at 320 kHz). Vectors from the highest bit down.
abr_in [clk rst_a en_a pd_a win_a] [dclk drst den dpd dwin] adc_in
.model adc_in adc_bridge in_low={vdd/2} in_high={vdd/2}
acal [dwin dpd den drst dclk] [dbusy ddone dc5 dc4 dc3 dc2 dc1 dc0] dtcal
.model dtcal d_cosim simulation="$ROOT/build/rtl/dt_cal_cosim.so"
abr_out [dbusy ddone dc5 dc4 dc3 dc2 dc1 dc0] [busy done d5 d4 d3 d2 d1 d0] dac_out
.model dac_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n

.save v(clk) v(busy) v(done) v(win_a) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.control
tran 20n 1450u 0 50n
wrdata startup.txt v(clk) v(busy) v(done) v(win_a) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
rusage time > startup.usage
.endc
.end
