// dt_temp_reset_tb: the converter logic's reset with CLK held at 0 through the power-on reset and
// its release, so only the asynchronous reset can set the flops. After release every output must
// be known, with t_a = t_b = 0, t_done = 0, t_busy = 0 and sel = 0. Prints "reset_unknowns = N"
// (output bits not 0 or 1) and "reset_mismatches = N" (outputs known but not at their reset values).
`timescale 1ns/1ps
module dt_temp_reset_tb;
    logic clk, rst_n, pd, start, cal_busy, tosc;
    wire        sel, t_done, t_busy;
    wire [11:0] t_a, t_b;
    dt_temp dut (.clk(clk), .rst_n(rst_n), .pd(pd), .start(start), .cal_busy(cal_busy),
                 .tosc(tosc), .sel(sel), .t_a(t_a), .t_b(t_b), .t_done(t_done), .t_busy(t_busy));

    integer unknowns, mismatches, k;
    wire [26:0] outs = {sel, t_busy, t_done, t_b, t_a};
    initial begin
        clk = 1'b0; pd = 1'b0; start = 1'b0; cal_busy = 1'b0; tosc = 1'b0;
        rst_n = 1'bx;              // supply rising: the reset input not yet driven
        #10  rst_n = 1'b0;         // the tag's power-on reset
        #1000 rst_n = 1'b1;        // released while CLK is still stopped
        #1000;
        unknowns = 0;
        for (k = 0; k < 27; k = k + 1)
            if (outs[k] !== 1'b0 && outs[k] !== 1'b1) unknowns = unknowns + 1;
        mismatches = 0;
        if (unknowns == 0) begin
            if (t_a !== 12'd0)   mismatches = mismatches + 1;
            if (t_b !== 12'd0)   mismatches = mismatches + 1;
            if (t_done !== 1'b0) mismatches = mismatches + 1;
            if (t_busy !== 1'b0) mismatches = mismatches + 1;
            if (sel !== 1'b0)    mismatches = mismatches + 1;
        end
        $display("outputs after reset with CLK stopped: t_a=%b t_b=%b t_done=%b t_busy=%b sel=%b",
                 t_a, t_b, t_done, t_busy, sel);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_mismatches = %0d", mismatches);
        $finish;
    end
endmodule
