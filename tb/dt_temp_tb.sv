// dt_temp_tb: the converter logic against a behavioural dt_tsense. A ramp lasts its block's length,
// except the first after power-up (cold) and one during which SEL changed (the dummy), which have
// lengths of their own. Expected counts come from the bench's own CLK edges and tosc rises.
`timescale 1ns/1ps
module dt_temp_tb;
    localparam int    M = 64;
    localparam int    FULL = 4095;
    localparam real   T_CLK = 3125.0;         // 320 kHz
    localparam real   T_RESET = 400.0;        // trip to the next ramp's start
    localparam real   T_WAKE = 2000.0;        // power-up to the first ramp's start
    localparam real   T_PULSE = 4000.0;       // tosc held past the next CLK edge
    localparam real   COLD = 1.3;             // first ramp after power-up, in ramps of its block
    localparam real   DUMMY = 0.5;            // a ramp that saw sel change, from the change
    localparam int    STDERR = 32'h8000_0002;

    logic clk = 1'b0, rst_n = 1'b0, pd = 1'b0, start = 1'b0, cal_busy = 1'b0, tosc = 1'b0;
    wire        sel, t_done, t_busy;
    wire [11:0] t_a, t_b;
    dt_temp #(.M(M)) dut (.clk(clk), .rst_n(rst_n), .pd(pd), .start(start), .cal_busy(cal_busy),
                          .tosc(tosc), .sel(sel), .t_a(t_a), .t_b(t_b), .t_done(t_done),
                          .t_busy(t_busy));

    // the ring: held low in power-down
    real    clk_half = T_CLK / 2.0;
    real    last_edge_at = -1.0, next_edge_at = 0.0;
    longint clk_edges = 0;
    initial forever begin
        next_edge_at = $realtime + clk_half;
        #(clk_half);
        if (clk || !pd) begin
            clk = ~clk;
            clk_edges++;
            last_edge_at = $realtime;
        end else begin
            wait (!pd);
        end
    end

    // dt_tsense: ramps while powered (its pd is PD or not T_BUSY)
    real    len_a = 90000.0, len_b = 42000.0;  // ramp lengths, ns
    bit     align_trips = 1'b0;                // each trip moved onto the next CLK edge
    bit     stuck = 1'b0;                      // tosc held at stuck_level, no ramps
    logic   stuck_level = 1'b0;
    wire    powered = (pd === 1'b0) && (t_busy === 1'b1);

    localparam int MAX_RISES = 512;
    real    rise_at [0:MAX_RISES-1];
    longint rise_edges [0:MAX_RISES-1];        // CLK edges strictly before the rise
    bit     rise_on_edge [0:MAX_RISES-1];
    int     rises = 0, dummies = 0;

    event tripped;
    always @(tripped) begin
        tosc = 1'b1;
        #(T_PULSE) tosc = 1'b0;
    end

    function automatic real ramp_length(input logic block_b);
        return block_b ? len_b : len_a;
    endfunction

    function automatic bit on_edge(input real t);
        return (last_edge_at >= 0.0 && t - last_edge_at < 0.001) || next_edge_at - t < 0.001;
    endfunction

    task automatic trip;
        real now;
        if (align_trips && !on_edge($realtime)) #(next_edge_at - $realtime);
        now = $realtime;
        if (rises < MAX_RISES) begin
            rise_at[rises] = now;
            rise_on_edge[rises] = on_edge(now);
            rise_edges[rises] = clk_edges - ((last_edge_at >= 0.0 && now - last_edge_at < 0.001) ? 1 : 0);
        end
        rises++;
        -> tripped;
    endtask

    task automatic ramps;
        real    started, length;
        logic   sel_at_start;
        bit     first;
        #(T_WAKE);
        first = 1'b1;
        forever begin
            started = $realtime;
            sel_at_start = sel;
            length = first ? COLD * ramp_length(sel) : ramp_length(sel);
            first = 1'b0;
            fork
                #(length);
                @(sel);
            join_any
            disable fork;
            if (sel !== sel_at_start) begin
                if (sel === 1'b1) dummies++;
                #(DUMMY * ramp_length(sel));
            end
            trip();
            #(T_RESET);
        end
    endtask

    initial forever begin
        wait (powered && !stuck);
        rises = 0;
        dummies = 0;
        fork
            ramps();
            wait (!powered || stuck);
        join_any
        disable fork;
        if (!stuck) tosc = 1'b0;
    end
    always @(stuck, stuck_level) tosc = stuck ? stuck_level : 1'b0;

    // checks
    string case_name = "setup";
    int failures = 0, case_failures = 0, cases_run = 0;

    function automatic void fail(input string what);
        failures++;
        case_failures++;
        $fdisplay(STDERR, "FAIL %s at %0.3f us: %s", case_name, $realtime / 1e3, what);
    endfunction

    task automatic check(input bit ok, input string what);
        if (!ok) fail(what);
    endtask

    task automatic check_outputs(input string when, input int want_a, input int want_b,
                                 input bit want_done, input bit want_busy);
        check(t_a === want_a[11:0] && t_b === want_b[11:0] && t_done === want_done
              && t_busy === want_busy && (want_busy || sel === 1'b0),
              $sformatf("%s: T_A %0d T_B %0d T_DONE %b T_BUSY %b SEL %b, expected %0d %0d %b %b",
                        when, t_a, t_b, t_done, t_busy, sel, want_a, want_b, want_done, want_busy));
    endtask

    bit x_seen = 1'b0;
    always @(posedge clk)
        if (rst_n === 1'b1 && (^{sel, t_a, t_b, t_done, t_busy}) === 1'bx && !x_seen) begin
            x_seen = 1'b1;
            fail($sformatf("outputs unknown: SEL %b T_A %b T_B %b T_DONE %b T_BUSY %b",
                           sel, t_a, t_b, t_done, t_busy));
        end

    task automatic begin_case(input string name);
        case_name = name;
        $display("case %s", name);
        case_failures = 0;
        x_seen = 1'b0;
    endtask

    task automatic end_case;
        cases_run++;
        $display("case %s: %0d failed checks", case_name, case_failures);
    endtask

    // stimulus a quarter period after a CLK edge, so no input moves at an edge
    task automatic off_edge;
        if (!pd) begin
            @(clk);
            #(clk_half / 2.0);
        end
    endtask

    task automatic set_pd(input logic value);
        off_edge();
        pd = value;
    endtask

    task automatic set_cal_busy(input logic value);
        off_edge();
        cal_busy = value;
    endtask

    task automatic set_rst_n(input logic value);
        off_edge();
        rst_n = value;
    endtask

    real start_at = 0.0;
    task automatic pulse_start;
        off_edge();
        start = 1'b1;
        start_at = $realtime;
        #(4.0 * T_CLK);
        start = 1'b0;
    endtask

    task automatic reset_logic;
        stuck = 1'b0;
        align_trips = 1'b0;
        set_pd(1'b0);
        set_cal_busy(1'b0);
        start = 1'b0;
        set_rst_n(1'b0);
        #(10.0 * T_CLK);
        set_rst_n(1'b1);
        #(10.0 * T_CLK);
        check_outputs("after reset", 0, 0, 1'b0, 1'b0);
    endtask

    // T_BUSY's fall, within a time limit; returns 0 if it never came
    task automatic wait_idle(input real limit, output bit ended);
        ended = 1'b0;
        fork
            begin
                wait (t_busy === 1'b0);
                ended = 1'b1;
            end
            #(limit);
        join_any
        disable fork;
        check(ended, $sformatf("T_BUSY still high %0.1f ms on", limit / 1e6));
    endtask

    // the counts the logic must give: a block's CLK edges between its first and (M+1)th rise
    task automatic block_range(input int first, output longint low, output longint high);
        longint edges;
        edges = rise_edges[first + M] - rise_edges[first];
        low = edges - (rise_on_edge[first] ? 1 : 0);
        high = edges + (rise_on_edge[first + M] ? 1 : 0);
    endtask

    real worst_a = 0.0, worst_b = 0.0, worst_ratio = 0.0;
    real sel_rise_at = 0.0;
    always @(posedge sel) sel_rise_at = $realtime;

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // a completed conversion: counts from the bench's own edges, both blocks within one count of
    // 2·M·P/T_CLK, SEL's change inside the ramp after block A's last rise
    task automatic check_counts(input real t_begin, input bit saturate_a = 1'b0);
        int     first, first_b;
        bit     b_known;
        longint low, high;
        real    ideal_a, ideal_b, error_a, error_b, ratio_error, bound;
        first = 0;
        while (first < rises && rise_at[first] <= t_begin) first++;
        first_b = first;
        while (first_b < rises && rise_at[first_b] <= sel_rise_at) first_b++;
        b_known = first_b + M < rises && rises <= MAX_RISES && sel_rise_at > t_begin;
        check(b_known, $sformatf("the conversion ended after %0d tosc rises from block B's first, not %0d",
                                 rises - first_b, M + 1));
        check(dummies == 1, $sformatf("%0d ramps saw SEL rise, expected 1", dummies));

        // against the bench's own CLK edges
        if (saturate_a) begin
            check(t_a == FULL, $sformatf("T_A %0d, expected saturation at 4095", t_a));
            check(first_b <= first + M, "SEL changed after block A's last rise, though A saturated");
        end else begin
            check(first_b == first + M + 1,
                  $sformatf("SEL changed after rise %0d of block A, not inside the ramp after rise %0d",
                            first_b - 1 - first, M));
            if (first + M < rises && rises <= MAX_RISES) begin
                block_range(first, low, high);
                check(t_a >= low && t_a <= high,
                      $sformatf("T_A %0d, the bench's edges give %0d..%0d", t_a, low, high));
            end
        end
        if (b_known) begin
            block_range(first_b, low, high);
            check(t_b >= low && t_b <= high,
                  $sformatf("T_B %0d, the bench's edges give %0d..%0d", t_b, low, high));
        end

        // quantization: one count a block, and the ratio within both
        ideal_a = 2.0 * M * (len_a + T_RESET) / T_CLK;
        ideal_b = 2.0 * M * (len_b + T_RESET) / T_CLK;
        error_a = t_a - ideal_a;
        error_b = t_b - ideal_b;
        check(error_b <= 1.0 && error_b >= -1.0,
              $sformatf("T_B %0d is %.3f counts from 2·M·P_B/T, %.3f", t_b, error_b, ideal_b));
        if (magnitude(error_b) > worst_b) worst_b = magnitude(error_b);
        if (!saturate_a) begin
            ratio_error = (real'(t_a) / real'(t_b)) / (ideal_a / ideal_b) - 1.0;
            bound = 1.0 / ideal_a + 1.0 / ideal_b;
            check(error_a <= 1.0 && error_a >= -1.0,
                  $sformatf("T_A %0d is %.3f counts from 2·M·P_A/T, %.3f", t_a, error_a, ideal_a));
            check(ratio_error <= bound && ratio_error >= -bound,
                  $sformatf("ratio off by %.2e, bound %.2e", ratio_error, bound));
            if (magnitude(error_a) > worst_a) worst_a = magnitude(error_a);
            if (magnitude(ratio_error / bound) > worst_ratio) worst_ratio = magnitude(ratio_error / bound);
        end
        $display("  P_A %.3f us, P_B %.3f us: T_A %0d (%.3f), T_B %0d (%.3f)",
                 (len_a + T_RESET) / 1e3, (len_b + T_RESET) / 1e3, t_a, ideal_a, t_b, ideal_b);
    endtask

    // START, a whole conversion and its checks; returns the counts
    task automatic conversion(output int got_a, output int got_b, input bit saturate_a = 1'b0);
        bit  ended;
        real begin_at;
        pulse_start();
        begin_at = start_at;
        check(t_busy === 1'b1, "T_BUSY did not rise after START");
        check(sel === 1'b0, "SEL not at block A at the start");
        wait_idle(30e6, ended);
        #(T_CLK);
        check(t_done === 1'b1 && sel === 1'b0, "T_DONE low or SEL high after the conversion");
        if (ended) check_counts(begin_at, saturate_a);
        got_a = t_a;
        got_b = t_b;
    endtask

    // cases
    int  got_a, got_b, held_a, held_b, steps;
    bit  ended;
    real busy_at, limit;
    initial begin
        #1;

        // one conversion at typical ramp lengths
        begin_case("conversion");
        reset_logic();
        conversion(got_a, got_b);
        end_case();

        // ramp lengths swept over several CLK periods in both blocks, so t_A + t_B passes
        // whole numbers of CLK periods; each block within one count, the ratio within both
        steps = 24;
        begin_case("quantization_sweep");
        reset_logic();
        worst_a = 0.0;
        worst_b = 0.0;
        worst_ratio = 0.0;
        for (int k = 0; k < steps; k++) begin
            len_a = 86000.0 + k * 531.7;
            len_b = 40000.0 + k * 377.3;
            conversion(got_a, got_b);
        end
        $display("  worst count error: block A %.3f, block B %.3f; worst ratio error %.3f of the bound",
                 worst_a, worst_b, worst_ratio);
        len_a = 90000.0;
        len_b = 42000.0;
        end_case();

        // every tosc rise on a CLK edge, ramps of whole half periods
        begin_case("tosc_at_clk_edge");
        reset_logic();
        len_a = 28.0 * T_CLK - T_RESET;
        len_b = 13.5 * T_CLK - T_RESET;
        align_trips = 1'b1;
        conversion(got_a, got_b);
        align_trips = 1'b0;
        begin
            int on_edges;
            on_edges = 0;
            for (int k = 0; k < rises && k < MAX_RISES; k++) on_edges += rise_on_edge[k];
            check(on_edges == rises, $sformatf("%0d of %0d rises on a CLK edge (bench timing)", on_edges, rises));
        end
        len_a = 90000.0;
        len_b = 42000.0;
        end_case();

        // block A past 4095 counts: T_A saturates, T_B is counted as usual. The lengths put a
        // rise in the synchroniser when SEL changes, which must not start block B.
        begin_case("saturation_4095");
        reset_logic();
        len_a = 110000.0;
        conversion(got_a, got_b, 1'b1);
        begin
            int last;
            last = 0;
            while (last + 1 < rises && rise_at[last + 1] < sel_rise_at) last++;
            $display("  last rise of block A %.3f us before SEL's change", (sel_rise_at - rise_at[last]) / 1e3);
            check(sel_rise_at - rise_at[last] < 2.0 * T_CLK, "no rise in the synchroniser at SEL's change (bench lengths)");
        end
        len_a = 90000.0;
        end_case();

        // tosc stuck high: both blocks end at 4095 in a bounded time
        begin_case("tosc_stuck");
        reset_logic();
        conversion(held_a, held_b);
        stuck_level = 1'b1;
        stuck = 1'b1;
        pulse_start();
        busy_at = $realtime;
        wait_idle(2.0 * (FULL + 16) * T_CLK / 2.0 + 10.0 * T_CLK, ended);
        $display("  T_BUSY for %.3f ms with tosc stuck high", ($realtime - busy_at) / 1e6);
        #(T_CLK);
        check_outputs("tosc stuck high", FULL, FULL, 1'b1, 1'b0);
        stuck = 1'b0;
        end_case();

        // START during a search waits with SEL at block A; the conversion runs once CAL_BUSY falls
        begin_case("start_during_search");
        reset_logic();
        conversion(held_a, held_b);
        set_cal_busy(1'b1);
        #(20.0 * T_CLK);
        pulse_start();
        #(400e3);
        check_outputs("START during the search", held_a, held_b, 1'b1, 1'b1);
        check(sel === 1'b0, "SEL left block A during the search");
        set_cal_busy(1'b0);
        busy_at = $realtime;
        wait_idle(30e6, ended);
        #(T_CLK);
        check(t_done === 1'b1, "T_DONE low after the conversion");
        if (ended) check_counts(busy_at);
        end_case();

        // a search starting in block B aborts: the last result kept, nothing restarts after it
        begin_case("search_aborts");
        reset_logic();
        len_a = 88000.0;
        conversion(held_a, held_b);
        len_a = 91000.0;
        pulse_start();
        wait (sel === 1'b1);
        #(1.5e6);
        set_cal_busy(1'b1);
        #(2.0 * T_CLK);
        check_outputs("search started in block B", held_a, held_b, 1'b1, 1'b0);
        #(300e3);
        set_cal_busy(1'b0);
        #(1e6);
        check_outputs("after the search", held_a, held_b, 1'b1, 1'b0);
        conversion(got_a, got_b);
        check(got_a != held_a, "the conversion after the abort repeats the old T_A (bench lengths)");
        len_a = 90000.0;
        end_case();

        // a search starting in block A aborts as well
        begin_case("search_aborts_block_a");
        reset_logic();
        conversion(held_a, held_b);
        pulse_start();
        #(2e6);
        set_cal_busy(1'b1);
        #(2.0 * T_CLK);
        check_outputs("search started in block A", held_a, held_b, 1'b1, 1'b0);
        set_cal_busy(1'b0);
        #(1e6);
        check_outputs("after the search", held_a, held_b, 1'b1, 1'b0);
        end_case();

        // PD in block B: T_BUSY falls at once with CLK stopped, the last result kept; after PD
        // nothing restarts, and the next START converts as usual
        begin_case("pd_aborts");
        reset_logic();
        conversion(held_a, held_b);
        pulse_start();
        wait (sel === 1'b1);
        #(1.2e6);
        set_pd(1'b1);
        #(1);
        check_outputs("in PD", held_a, held_b, 1'b1, 1'b0);
        #(500e3);
        set_pd(1'b0);
        #(1e6);
        check_outputs("after PD", held_a, held_b, 1'b1, 1'b0);
        conversion(got_a, got_b);
        end_case();

        // START high into PD aborts at PD and starts nothing after it; a second START inside
        // a conversion starts nothing either
        begin_case("start_ignored");
        reset_logic();
        conversion(held_a, held_b);
        off_edge();
        start = 1'b1;
        #(1e6);
        set_pd(1'b1);
        #(200e3);
        set_pd(1'b0);
        #(1e6);
        check_outputs("START high through PD", held_a, held_b, 1'b1, 1'b0);
        start = 1'b0;
        #(20.0 * T_CLK);
        fork
            conversion(got_a, got_b);
            begin
                #(3e6);
                pulse_start();
            end
        join
        end_case();

        // RST_N inside a conversion: every output to its reset value at once
        begin_case("rst_inside_conversion");
        reset_logic();
        conversion(held_a, held_b);
        pulse_start();
        #(3e6);
        set_rst_n(1'b0);
        #(1);
        check_outputs("in RST_N", 0, 0, 1'b0, 1'b0);
        #(100e3);
        set_rst_n(1'b1);
        #(1e6);
        check_outputs("after RST_N", 0, 0, 1'b0, 1'b0);
        conversion(got_a, got_b);
        end_case();

        $display("cases_run = %0d", cases_run);
        $display("failures = %0d", failures);
        $display("end of cases");
        $finish;
    end

    initial begin
        #(2e9);
        $fatal(1, "time-out in case %s", case_name);
    end
endmodule
