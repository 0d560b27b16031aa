* dt_bias: Drytick's bias core, the level that is drawn (the architecture, "Blocks and ports"):
* the PTAT beta multiplier, the threshold-referenced loop and the 6-bit trim mirror.
* Ports: vdd vss pd d0 d1 d2 d3 d4 d5 idrv
.subckt dt_bias vdd vss pd d0 d1 d2 d3 d4 d5 idrv
Xptat vdd vss pd vbp_ptat vbn_ptat dt_ptat
Xvth vdd vss pd vbp_vth dt_vthref
Xtrim vdd vss pd vbp_vth vbp_ptat vbn_ptat d0 d1 d2 d3 d4 d5 idrv dt_trim
.ends
