// dt_cal_reset_tb: the reset test of review finding R4, in Icarus Verilog (four-state).
// CLK is held at 0 through the power-on reset and its release, so only the asynchronous reset can
// set the flops. After release every output must be known (no X or Z bit), with code = 32,
// done = 0 and busy = 0. Prints "reset_unknowns = N" (the output bits not 0 or 1) and
// "reset_mismatches = N" (outputs known but not at their reset values).
`timescale 1ns/1ps
module dt_cal_reset_tb;
    logic clk, rst_n, en, pd, win;
    wire [5:0] code;
    wire done, busy;
    dt_cal dut (.clk(clk), .rst_n(rst_n), .en(en), .pd(pd), .win(win),
                .code(code), .done(done), .busy(busy));

    integer unknowns, mismatches, k;
    wire [7:0] outs = {busy, done, code};
    initial begin
        clk = 1'b0; en = 1'b0; pd = 1'b0; win = 1'b0;
        rst_n = 1'bx;              // supply rising: the reset input not yet driven
        #10  rst_n = 1'b0;         // the tag's power-on reset
        #1000 rst_n = 1'b1;        // released while CLK is still stopped
        #1000;
        unknowns = 0;
        for (k = 0; k < 8; k = k + 1)
            if (outs[k] !== 1'b0 && outs[k] !== 1'b1) unknowns = unknowns + 1;
        mismatches = 0;
        if (unknowns == 0) begin
            if (code !== 6'd32) mismatches = mismatches + 1;
            if (done !== 1'b0)  mismatches = mismatches + 1;
            if (busy !== 1'b0)  mismatches = mismatches + 1;
        end
        $display("outputs after reset with CLK stopped: code=%b done=%b busy=%b", code, done, busy);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_mismatches = %0d", mismatches);
        $finish;
    end
endmodule
