* dt_bias: the bias core, the level that is drawn
.subckt dt_bias vdd vss pd d0 d1 d2 d3 d4 d5 idrv vbp_vth vbp_ptat
Xptat vdd vss pd vbp_ptat vbn_ptat dt_ptat
Xvth vdd vss pd vbp_vth dt_vthref
Xtrim vdd vss pd vbp_vth vbp_ptat vbn_ptat d0 d1 d2 d3 d4 d5 idrv dt_trim

* wire estimates, ~150 um of Metal2 at ~0.1 fF/um from each generator to the trim array
Cw_vbp_vth vbp_vth vss 15f
Cw_vbp_ptat vbp_ptat vss 15f
Cw_vbn_ptat vbn_ptat vss 15f
.ends
