* dt_analog: the whole analog macro
.subckt dt_analog vdd vss pd d0 d1 d2 d3 d4 d5 clk
Xbias vdd vss pd d0 d1 d2 d3 d4 d5 idrv vbp_vth vbp_ptat dt_bias
Xring vdd vss pd idrv vbp_vth vbp_ptat osc dt_ring
Xbuf vdd vss pd osc clk dt_buf

* top-level wiring as drawn, from Magic's extraction of the macro less the leaves' own
* (make layout-top, layout/top_wiring.py), coupling lumped to vss
* the trim to the ring, 239 um
Cw_idrv idrv vss 16.37f
* the bias core's runs on to the ring, 92 um each, their share by length of 36.95 and 31.75 fF
Cw_vbp_vth vbp_vth vss 8.13f
Cw_vbp_ptat vbp_ptat vss 9.28f
* the ring's lane down to the buffer, 75 um
Cw_osc osc vss 4.99f
* the buffer to the macro's pin, 84 um; the wire on to the calibration logic is the logic's
Cw_clk clk vss 13.96f
.ends
