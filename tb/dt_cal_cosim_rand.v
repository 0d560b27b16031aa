// dt_cal_cosim_rand: the d_cosim wrapper of dt_cal with every flop started at a seeded random
// value (review finding R4: Verilator is two-state and starts flops at zero, which hides a reset
// that never acts). d_cosim passes no run-time arguments to Verilator, so the random start is
// made here, by an initial block that writes each flop of the instance from a fixed seed.
// Test wrapper only: it is not part of the product. Ports as dt_cal_cosim.
`timescale 1ns/1ps
module dt_cal_cosim_rand (
    input  wire [4:0] in,
    output wire [7:0] out
);
    wire [5:0] code;
    wire       done, busy;
    dt_cal u_cal (
        .clk(in[0]), .rst_n(in[1]), .en(in[2]), .pd(in[3]), .win(in[4]),
        .code(code), .done(done), .busy(busy)
    );
    assign out = {busy, done, code};

    integer seed;
    reg [31:0] r;
    initial begin
        seed = 20261222;                    // fixed seed: the run is repeatable
        r = $random(seed);
        {u_cal.rst_s1, u_cal.rst_ok, u_cal.srch_s1, u_cal.srch_ok} = r[3:0];
        {u_cal.en_s1, u_cal.en_s2, u_cal.en_q, u_cal.win_s1, u_cal.win_s2, u_cal.win_q} = r[9:4];
        u_cal.finish = r[10];
        u_cal.done   = r[11];
        u_cal.bit_idx = r[14:12];
        r = $random(seed);
        u_cal.trial  = r[5:0];
        u_cal.result = r[11:6];
        u_cal.held   = r[17:12];
        u_cal.count  = r[25:18];
        u_cal.state  = r[27] ? u_cal.COUNT : u_cal.WAIT_RISE;
        $display("dt_cal_cosim_rand: flops started at seeded random values (state %0d, held %0d, done %0d)",
                 u_cal.state, u_cal.held, u_cal.done);
    end
endmodule
