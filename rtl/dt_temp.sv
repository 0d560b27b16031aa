`timescale 1ns/1ps
module dt_temp #(
    parameter int M = 64                  // counted ramps a block
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        start,
    input  logic        cal_busy,
    input  logic        tosc,
    output logic        sel,
    output logic [11:0] t_a,
    output logic [11:0] t_b,
    output logic        t_done,
    output logic        t_busy
);
    localparam int RAMP_BITS = (M > 1) ? $clog2(M) : 1;
    localparam logic [RAMP_BITS-1:0] LAST_RAMP = RAMP_BITS'(M - 1);
    localparam logic [11:0] FULL = 12'd4095;

    // reset synchronisers
    // Each reset asserts at once and releases after two CLK edges, so it acts while CLK is stopped.
    logic rst_s1, rst_ok;            // power-on reset, released
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_ok, rst_s1} <= 2'b00;
        else        {rst_ok, rst_s1} <= {rst_s1, 1'b1};

    logic conv_rst_n;                // conversion reset: RST_N or PD
    assign conv_rst_n = rst_n & ~pd;
    logic conv_s1, conv_ok;
    always_ff @(posedge clk or negedge conv_rst_n)
        if (!conv_rst_n) {conv_ok, conv_s1} <= 2'b00;
        else             {conv_ok, conv_s1} <= {conv_s1, 1'b1};

    // start synchroniser and edge flop
    // RST_N alone resets them: a START held high through power-down must not start a conversion.
    logic start_s1, start_s2, start_q;
    always_ff @(posedge clk or negedge rst_ok)
        if (!rst_ok) {start_q, start_s2, start_s1} <= 3'b000;
        else         {start_q, start_s2, start_s1} <= {start_s2, start_s1, start};
    wire start_rise = start_s2 & ~start_q;

    // tosc synchronisers on both CLK edges
    // The falling-edge pair shows whether a tosc rise came in CLK's high half, which is worth one
    // count, so the block reads both CLK edges with rising-edge flops doing the counting.
    logic rise_s1, rise_s2, rise_q;
    always_ff @(posedge clk or negedge rst_ok)
        if (!rst_ok) {rise_q, rise_s2, rise_s1} <= 3'b000;
        else         {rise_q, rise_s2, rise_s1} <= {rise_s2, rise_s1, tosc};
    logic fall_s1, fall_s2;
    always_ff @(negedge clk or negedge rst_ok)
        if (!rst_ok) {fall_s2, fall_s1} <= 2'b00;
        else         {fall_s2, fall_s1} <= {fall_s1, tosc};
    logic high_half;                 // valid with tosc_rise
    always_ff @(posedge clk or negedge rst_ok)
        if (!rst_ok) high_half <= 1'b0;
        else         high_half <= fall_s2;
    wire tosc_rise = rise_s2 & ~rise_q;

    // conversion state, reset by RST_N or PD
    typedef enum logic [1:0] {IDLE, WAIT_CAL, FIRST, COUNT} state_t;
    state_t               state;
    logic [RAMP_BITS-1:0] ramps;
    logic [11:0]          count;
    logic [11:0]          count_a;

    wire        running    = (state == FIRST) | (state == COUNT);
    wire [12:0] stop_sum   = {1'b0, count} + 13'd2 - {12'd0, high_half};
    wire [11:0] stop_count = stop_sum[12] ? FULL : stop_sum[11:0];
    wire        last_rise  = (state == COUNT) & tosc_rise & (ramps == LAST_RAMP);
    wire        timed_out  = running & (count == FULL);   // tosc stuck or a count past 4095
    wire        block_end  = ~cal_busy & (last_rise | timed_out);
    wire [11:0] block_count = last_rise ? stop_count : FULL;

    always_ff @(posedge clk or negedge conv_ok)
        if (!conv_ok) begin
            state   <= IDLE;
            sel     <= 1'b0;
            ramps   <= '0;
            count   <= 12'd0;
            count_a <= 12'd0;
        end else begin
            unique case (state)
                IDLE: if (start_rise) begin          // START during a search waits
                    if (cal_busy) state <= WAIT_CAL;
                    else          state <= FIRST;
                    count <= 12'd0;
                end
                WAIT_CAL: if (!cal_busy) begin
                    state <= FIRST;
                    count <= 12'd0;
                end
                default: if (cal_busy) begin             // a search aborts the conversion
                    state <= IDLE;
                    sel   <= 1'b0;
                end else if (block_end) begin
                    ramps <= '0;
                    count <= 12'd0;
                    if (!sel) begin
                        count_a <= block_count;
                        sel     <= 1'b1;
                        state   <= FIRST;                // the ramp under way is B's dummy
                    end else begin
                        sel   <= 1'b0;
                        state <= IDLE;
                    end
                end else if (state == FIRST && tosc_rise && count > 12'd2) begin
                    // a rise seen in the first two cycles was on its way before SEL changed
                    state <= COUNT;
                    ramps <= '0;
                    count <= {11'd0, high_half};
                end else begin
                    if (tosc_rise) ramps <= ramps + 1'b1;
                    count <= (count > 12'd4093) ? FULL : count + 12'd2;
                end
            endcase
        end

    // results and T_DONE, kept through power-down and aborts
    always_ff @(posedge clk or negedge rst_ok)
        if (!rst_ok) begin
            t_a    <= 12'd0;
            t_b    <= 12'd0;
            t_done <= 1'b0;
        end else if (block_end && sel) begin
            t_a    <= count_a;
            t_b    <= block_count;
            t_done <= 1'b1;
        end

    assign t_busy = state != IDLE;
endmodule
