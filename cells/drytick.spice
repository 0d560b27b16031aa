* drytick: the clock macro as one hard block, the leaves of dt_analog joined with no wire capacitors
.subckt drytick vdd vss pd d0 d1 d2 d3 d4 d5 clk
Xptat vdd vss pd vbp_ptat vbn_ptat dt_ptat
Xvth vdd vss pd vbp_vth dt_vthref
Xtrim vdd vss pd vbp_vth vbp_ptat vbn_ptat d0 d1 d2 d3 d4 d5 idrv dt_trim
Xring vdd vss pd idrv vbp_vth vbp_ptat osc dt_ring
Xbuf vdd vss pd osc clk dt_buf
.ends
