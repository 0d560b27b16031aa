* dt_bias: the bias core, the level that is drawn
.subckt dt_bias vdd vss pd d0 d1 d2 d3 d4 d5 idrv vbp_vth vbp_ptat
Xptat vdd vss pd vbp_ptat vbn_ptat dt_ptat
Xvth vdd vss pd vbp_vth dt_vthref
Xtrim vdd vss pd vbp_vth vbp_ptat vbn_ptat d0 d1 d2 d3 d4 d5 idrv dt_trim

* top-level wiring as drawn, from Magic's extraction of the macro less the leaves' own
* (make layout-top, layout/top_wiring.py), coupling lumped to vss. The runs of vbp_vth and
* vbp_ptat on to the ring are in dt_analog, split by drawn length.
* vthref to the trim, 327 of 419 um of 36.95 fF
Cw_vbp_vth vbp_vth vss 28.83f
* ptat to the trim, 223 of 315 um of 31.75 fF
Cw_vbp_ptat vbp_ptat vss 22.47f
* ptat to the trim, 267 um
Cw_vbn_ptat vbn_ptat vss 18.06f
.ends
