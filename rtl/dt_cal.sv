`timescale 1ns/1ps
module dt_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       pd,
    input  logic       win,
    output logic [5:0] code,
    output logic       done,
    output logic       busy
);
    localparam logic [7:0] TARGET = 8'd64;   // counts in a 200 us window at 320 kHz
    localparam logic [5:0] RESET_CODE = 6'd32;

    // reset synchronisers
    // Each reset asserts at once and releases after two CLK edges, so it acts while CLK is stopped.
    logic rst_s1, rst_ok;            // power-on reset, released
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_ok, rst_s1} <= 2'b00;
        else        {rst_ok, rst_s1} <= {rst_s1, 1'b1};

    logic srch_rst_n;                // search-state reset: RST_N or PD
    assign srch_rst_n = rst_n & ~pd;
    logic srch_s1, srch_ok;
    always_ff @(posedge clk or negedge srch_rst_n)
        if (!srch_rst_n) {srch_ok, srch_s1} <= 2'b00;
        else             {srch_ok, srch_s1} <= {srch_s1, 1'b1};

    // input synchronisers and edge flops
    // RST_N alone resets them: an EN held high through power-down must not arm a new search.
    logic en_s1, en_s2, en_q, win_s1, win_s2, win_q;
    always_ff @(posedge clk or negedge rst_ok)
        if (!rst_ok) begin
            {en_s1, en_s2, en_q}    <= 3'b000;
            {win_s1, win_s2, win_q} <= 3'b000;
        end else begin
            {en_q, en_s2, en_s1}    <= {en_s2, en_s1, en};
            {win_q, win_s2, win_s1} <= {win_s2, win_s1, win};
        end
    wire en_rise  = en_s2 & ~en_q;
    wire win_rise = win_s2 & ~win_q;
    wire win_fall = ~win_s2 & win_q;

    // search state, reset by RST_N or PD
    typedef enum logic [1:0] {IDLE, WAIT_RISE, COUNT} state_t;
    state_t     state;
    logic [5:0] trial;
    logic [2:0] bit_idx;
    logic [7:0] count;
    logic       finish;                       // one-cycle strobe: the sixth trial is decided
    logic [5:0] result;                       // the completed code, valid with finish

    wire        too_fast  = count > TARGET;
    wire [5:0]  bit_mask  = 6'b1 << bit_idx;
    wire [5:0]  decided   = too_fast ? (trial & ~bit_mask) : trial;

    always_ff @(posedge clk or negedge srch_ok)
        if (!srch_ok) begin
            state   <= IDLE;
            trial   <= RESET_CODE;
            bit_idx <= 3'd5;
            count   <= 8'd0;
            finish  <= 1'b0;
            result  <= RESET_CODE;
        end else begin
            finish <= 1'b0;
            unique case (state)
                IDLE: if (en_rise) begin          // arm: trial bit 5 set, wait for a fresh WIN rise
                    state   <= WAIT_RISE;
                    trial   <= 6'b100000;
                    bit_idx <= 3'd5;
                    count   <= 8'd0;
                end
                WAIT_RISE: if (win_rise) begin    // a pulse already high at arming is skipped
                    state <= COUNT;
                    count <= 8'd1;
                end
                COUNT: if (win_fall) begin
                    count <= 8'd0;
                    if (bit_idx == 3'd0) begin
                        state  <= IDLE;
                        trial  <= decided;
                        result <= decided;
                        finish <= 1'b1;
                    end else begin
                        state   <= WAIT_RISE;
                        trial   <= decided | (bit_mask >> 1);
                        bit_idx <= bit_idx - 3'd1;
                    end
                end else if (count != 8'hFF) begin  // saturating: a wrap would read "slow"
                    count <= count + 8'd1;
                end
                default: state <= IDLE;
            endcase
        end

    // held code and DONE, kept through power-down
    logic [5:0] held;
    always_ff @(posedge clk or negedge rst_ok)
        if (!rst_ok) begin
            held <= RESET_CODE;
            done <= 1'b0;
        end else if (finish) begin
            held <= result;
            done <= 1'b1;
        end

    assign busy = (state != IDLE) | finish;
    assign code = busy ? (finish ? result : trial) : held;
endmodule
