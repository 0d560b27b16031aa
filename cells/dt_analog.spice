* dt_analog: the whole analog macro
.subckt dt_analog vdd vss pd d0 d1 d2 d3 d4 d5 clk
Xbias vdd vss pd d0 d1 d2 d3 d4 d5 idrv vbp_vth vbp_ptat dt_bias
Xring vdd vss pd idrv vbp_vth vbp_ptat osc dt_ring
Xbuf vdd vss pd osc clk dt_buf

* wire estimates at ~0.1 fF/um: idrv, vbp_vth and vbp_ptat ~100 um from the bias core to the
* ring, osc ~30 um, clk ~100 um to the calibration logic
Cw_idrv idrv vss 10f
Cw_vbp_vth vbp_vth vss 10f
Cw_vbp_ptat vbp_ptat vss 10f
Cw_osc osc vss 3f
Cw_clk clk vss 10f
.ends
