// dt_cal_cosim: dt_cal with one input vector and one output vector, for ngspice's d_cosim
// (the kit notes: `ngspice vlnggen` reorders ports, so the macro's run sees two vectors only).
//   in[4:0]  = {win, pd, en, rst_n, clk}
//   out[7:0] = {busy, done, code[5:0]}
// Built by `ngspice vlnggen rtl/dt_cal_cosim.v rtl/dt_cal.sv` (make build), which names the
// library dt_cal_cosim.so after this file.
`timescale 1ns/1ps
module dt_cal_cosim (
    input  wire [4:0] in,
    output wire [7:0] out
);
    wire [5:0] code;
    wire       done, busy;
    dt_cal u_cal (
        .clk   (in[0]),
        .rst_n (in[1]),
        .en    (in[2]),
        .pd    (in[3]),
        .win   (in[4]),
        .code  (code),
        .done  (done),
        .busy  (busy)
    );
    assign out = {busy, done, code};
endmodule
