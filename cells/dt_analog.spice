* dt_analog: Drytick's whole analog macro (the architecture, "Blocks and ports"):
* the bias core, the starved ring and the restoring buffer.
* Ports: vdd vss pd d0 d1 d2 d3 d4 d5 clk
.subckt dt_analog vdd vss pd d0 d1 d2 d3 d4 d5 clk
Xbias vdd vss pd d0 d1 d2 d3 d4 d5 idrv dt_bias
Xring vdd vss pd idrv osc dt_ring
Xbuf vdd vss pd osc clk dt_buf
.ends
