// dt_cal_tb: the calibration logic against the search rule of the model (drytick/model.py).
// The clock follows the model's f(code) at typ, scaled by a process factor, and the reader's
// windows are real 200 us pulses with 15 us gaps. Each case computes what the logic must do from
// the clock and the windows it generates.
`timescale 1ps/10fs
module dt_cal_tb;
    localparam real T_WIN = 200e6;            // ps
    localparam real GAP = 15e6;               // ps
    localparam int  TARGET_COUNT = 64;
    localparam int  COUNT_MAX = 255;
    localparam int  STDERR = 32'h8000_0002;

    logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, pd = 1'b0, win = 1'b0;
    wire [5:0] code;
    wire done, busy;
    dt_cal dut (.clk(clk), .rst_n(rst_n), .en(en), .pd(pd), .win(win),
                .code(code), .done(done), .busy(busy));

    // frequency table
    real table_hz [0:63];
    real scale = 1.0;

    task automatic load_table;
        string path;
        integer fd, n, entry;
        real hz;
        bit seen [0:63];
        if (!$value$plusargs("table=%s", path)) $fatal(1, "no +table=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        for (int k = 0; k < 64; k++) seen[k] = 1'b0;
        for (int line = 0; line < 64; line++) begin
            n = $fscanf(fd, "%d %f\n", entry, hz);
            if (n != 2 || entry < 0 || entry > 63 || seen[entry] || !(hz > 0.0))
                $fatal(1, "%s: line %0d is not 'code freq_hz' for a new code 0..63", path, line + 1);
            seen[entry] = 1'b1;
            table_hz[entry] = hz;
        end
        if (!$feof(fd) && $fscanf(fd, "%d", entry) == 1) $fatal(1, "%s: more than 64 lines", path);
        $fclose(fd);
    endtask

    // even periods keep every rising edge on a whole picosecond
    function automatic real period_of(input logic [5:0] c);
        if ((^c) === 1'bx) return 0.0;
        return 2.0 * $floor(1e12 / (2.0 * scale * table_hz[c]) + 0.5);
    endfunction

    // the ring: period from the code after each rising edge, stopped (CLK low) in power-down
    real clk_period = 0.0, last_rise = 0.0;
    real win_period = 0.0;
    bit  win_steady = 1'b0;
    initial begin
        load_table();
        clk_period = period_of(6'd32);
        forever begin
            #(clk_period / 2.0);
            if (pd) begin
                wait (!pd);
                #($ceil($realtime) - $realtime);
            end else begin
                clk = 1'b1;
                last_rise = $realtime;
                #0.01;
                if (period_of(code) == 0.0) begin
                    fail($sformatf("CODE unknown (%b) at a rising CLK edge", code));
                    clk_period = period_of(6'd32);
                end else begin
                    clk_period = period_of(code);
                end
                if (win && clk_period != win_period) win_steady = 1'b0;
                #(clk_period / 2.0 - 0.01) clk = 1'b0;
            end
        end
    end
    always @(posedge pd) win_steady = 1'b0;

    // the logic's count at each decision, and the decisions taken
    int decisions = 0, logic_count = -1, busy_rises = 0;
    always @(posedge clk)
        if (dut.state == 2'd2 && dut.win_fall) begin
            logic_count = dut.count;
            decisions++;
        end
    always @(posedge busy) busy_rises++;

    // checks
    string case_name = "setup";
    int failures = 0, case_failures = 0, cases_run = 0;

    function automatic void fail(input string what);
        failures++;
        case_failures++;
        $fdisplay(STDERR, "FAIL %s at %0.3f us: %s", case_name, $realtime / 1e6, what);
    endfunction

    task automatic check(input bit ok, input string what);
        if (!ok) fail(what);
    endtask

    task automatic check_outputs(input string when, input int want_code, input bit want_done,
                                 input bit want_busy);
        check(code === want_code[5:0] && done === want_done && busy === want_busy,
              $sformatf("%s: CODE %0d DONE %b BUSY %b, expected CODE %0d DONE %b BUSY %b",
                        when, code, done, busy, want_code, want_done, want_busy));
    endtask

    bit x_seen = 1'b0;
    always @(posedge clk)
        if (rst_n === 1'b1 && (^{code, done, busy}) === 1'bx && !x_seen) begin
            x_seen = 1'b1;
            fail($sformatf("outputs unknown: CODE %b DONE %b BUSY %b", code, done, busy));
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

    // stimulus: the clock rises on whole picoseconds, WIN moves half a picosecond off them and
    // the other inputs a quarter, so no input ever changes at a CLK edge
    task automatic align(input real fraction);
        real now, target;
        now = $realtime;
        target = $floor(now) + fraction;
        if (target <= now) target = target + 1.0;
        #(target - now);
    endtask

    task automatic set_en(input logic value);
        align(0.25);
        en = value;
    endtask

    task automatic set_pd(input logic value);
        align(0.25);
        pd = value;
    endtask

    task automatic set_rst_n(input logic value);
        align(0.25);
        rst_n = value;
    endtask

    // the search rule of the model: count = min(255, floor(f * T_WIN + phase))
    function automatic int rule_count(input real f_hz, input real t_win_s, input real phase);
        real edges;
        edges = $floor(f_hz * t_win_s + phase);
        return edges > COUNT_MAX ? COUNT_MAX : $rtoi(edges);
    endfunction

    // one reader window and its gap; the count the rule gives for it, from the clock as it ran
    real win_rise_at = 0.0, window_phase = 0.0;
    task automatic window(output int expected, output bit steady);
        real phase;
        align(0.5);
        win_rise_at = $realtime;
        win_period = clk_period;
        phase = (win_rise_at - last_rise) / clk_period;
        window_phase = phase;
        win_steady = !pd && phase >= 0.0 && phase < 1.0;
        win = 1'b1;
        #(T_WIN);
        win = 1'b0;
        steady = win_steady;
        expected = rule_count(1e12 / win_period, T_WIN * 1e-12, phase);
        #(GAP);
    endtask

    task automatic idle_window;
        int expected;
        bit steady;
        window(expected, steady);
    endtask

    // a window the logic must count for trial bit b; found holds the bits kept so far
    int last_expected = -1;
    task automatic counted_window(inout int found, input int b, input bit done_before);
        int trial, expected, earlier;
        bit steady;
        trial = found | (1 << b);
        earlier = decisions;
        fork
            window(expected, steady);
            begin
                align(0.5);
                #0.01;
                check_outputs($sformatf("bit %0d window start", b), trial, done_before, 1'b1);
            end
        join
        last_expected = expected;
        check(steady, $sformatf("bit %0d window: the clock changed inside it (bench timing)", b));
        check(decisions == earlier + 1,
              $sformatf("bit %0d window: %0d decisions, expected 1", b, decisions - earlier));
        check(logic_count == expected,
              $sformatf("bit %0d window (trial %0d, %.1f kHz): counted %0d, the rule gives %0d",
                        b, trial, 1e9 / win_period, logic_count, expected));
        if (expected <= TARGET_COUNT) found = trial;
        $display("  bit %0d: trial %2d at %7.2f kHz, phase %.3f, counted %0d, rule %0d, %s", b, trial,
                 1e9 / win_period, window_phase, logic_count, expected,
                 expected <= TARGET_COUNT ? "kept" : "cleared");
    endtask

    // six counted windows from an armed search; returns the code the rule finds
    task automatic search(input bit done_before, output int found);
        found = 0;
        for (int b = 5; b >= 0; b--) counted_window(found, b, done_before);
        #(40e6);
        check_outputs("search end", found, 1'b1, 1'b0);
        $display("  search ends at code %0d", found);
    endtask

    task automatic arm;
        if (en) begin
            set_en(1'b0);
            #(30e6);
        end
        set_en(1'b1);
        #(60e6);
    endtask

    task automatic reset_logic(input real process);
        set_pd(1'b0);
        set_en(1'b0);
        win = 1'b0;
        set_rst_n(1'b0);
        scale = process;
        #(20e6);
        set_rst_n(1'b1);
        #(40e6);
        check_outputs("after reset", 32, 1'b0, 1'b0);
    endtask

    // a completed search to start from; returns the held code
    task automatic searched(input real process, output int held);
        reset_logic(process);
        arm();
        search(1'b0, held);
    endtask

    task automatic full_search(input string name, input real process, input int want_code = -1);
        int found;
        begin_case(name);
        searched(process, found);
        if (want_code >= 0)
            check(found == want_code,
                  $sformatf("x%.3f lands at code %0d, not at %0d (bench scale)", process, found, want_code));
        end_case();
    endtask

    // cases
    int found, held, expected, earlier, rises;
    bit steady;
    real fall_at, half;
    initial begin
        #1;
        wait (clk_period > 0.0);

        // searches across the range: process factors, then the two ends
        full_search("search_x0.70", 0.70);
        full_search("search_x0.85", 0.85);
        full_search("search_x1.00", 1.00);
        full_search("search_x1.20", 1.20);
        full_search("search_x1.50", 1.50);
        full_search("search_end_63", 0.95 * 320e3 / table_hz[63], 63);
        full_search("search_end_0", 1.10 * 320e3 / table_hz[0], 0);

        // first trial at exactly 320 kHz: 64 counts at any phase, and the bit is kept
        begin_case("count_64_kept");
        reset_logic(320e3 / table_hz[32]);
        arm();
        found = 0;
        counted_window(found, 5, 1'b0);
        check(last_expected == 64, $sformatf("first trial: the rule gives %0d, not 64 (bench scale)", last_expected));
        check(found == 32, "first trial at 64 counts cleared its bit");
        for (int b = 4; b >= 0; b--) counted_window(found, b, 1'b0);
        #(40e6);
        check_outputs("search end", found, 1'b1, 1'b0);
        end_case();

        // every trial over 255 counts: the counter stops at 255 and never wraps to "slow"
        begin_case("count_saturates");
        reset_logic(1.4e6 / table_hz[0]);
        arm();
        found = 0;
        for (int b = 5; b >= 0; b--) begin
            counted_window(found, b, 1'b0);
            check(last_expected == COUNT_MAX,
                  $sformatf("bit %0d: the rule gives %0d, not 255 (bench scale)", b, last_expected));
        end
        #(40e6);
        check_outputs("search end", 0, 1'b1, 1'b0);
        end_case();

        // WIN high for 30 us when EN rises: that pulse is skipped
        begin_case("win_high_at_arming");
        reset_logic(1.0);
        earlier = decisions;
        fork
            window(expected, steady);
            begin
                #(30e6);
                set_en(1'b1);
            end
        join
        check(decisions == earlier, "the pulse high at arming was counted");
        check_outputs("after the pulse high at arming", 32, 1'b0, 1'b1);
        search(1'b0, found);
        end_case();

        // EN rises halfway through a pulse, after a completed search: the clock moves to the
        // first trial inside that pulse, which must not be counted
        begin_case("en_rise_inside_win");
        searched(1.20, held);
        set_en(1'b0);
        #(30e6);
        earlier = decisions;
        fork
            window(expected, steady);
            begin
                #(100e6);
                set_en(1'b1);
            end
        join
        check(decisions == earlier, "the pulse EN rose in was counted");
        check_outputs("after the pulse EN rose in", 32, 1'b1, 1'b1);
        search(1'b1, found);
        end_case();

        // WIN stuck high in the third trial: no decision, the count stays at 255, BUSY holds
        // until PD aborts; EN high through PD starts nothing afterwards
        begin_case("win_stuck_high");
        reset_logic(1.00);
        arm();
        found = 0;
        counted_window(found, 5, 1'b0);
        counted_window(found, 4, 1'b0);
        earlier = decisions;
        align(0.5);
        win = 1'b1;
        #(3e9);
        check(decisions == earlier, "a decision with WIN stuck high");
        check(dut.count == COUNT_MAX, $sformatf("count %0d after 3 ms of WIN high, expected 255", dut.count));
        check_outputs("WIN stuck high", found | 8, 1'b0, 1'b1);
        set_pd(1'b1);
        #(1);
        check_outputs("PD with WIN stuck high", 32, 1'b0, 1'b0);
        #(100e6);
        set_pd(1'b0);
        #(50e6);
        align(0.5);
        win = 1'b0;
        #(GAP);
        rises = busy_rises;
        repeat (2) idle_window();
        check(busy_rises == rises && decisions == earlier, "a search after PD with EN high");
        check_outputs("after WIN falls", 32, 1'b0, 1'b0);
        end_case();

        // PD 100 us into the third window of a second search: aborted, back to the held code
        begin_case("pd_inside_window");
        searched(0.85, held);
        arm();
        found = 0;
        counted_window(found, 5, 1'b1);
        counted_window(found, 4, 1'b1);
        earlier = decisions;
        fork
            idle_window();
            begin
                #(100e6);
                set_pd(1'b1);
                #(1);
                check_outputs("PD inside the window", held, 1'b1, 1'b0);
                #(150e6);
                set_pd(1'b0);
            end
        join
        rises = busy_rises;
        repeat (3) idle_window();
        check(busy_rises == rises && decisions == earlier, "a search after PD with EN high");
        check_outputs("after PD", held, 1'b1, 1'b0);
        end_case();

        // PD in the last CLK cycle of the sixth window, earlier any search has completed
        begin_case("pd_window_last_cycle");
        reset_logic(1.00);
        arm();
        found = 0;
        for (int b = 5; b >= 1; b--) counted_window(found, b, 1'b0);
        earlier = decisions;
        fork
            idle_window();
            begin
                align(0.5);
                fall_at = $realtime + T_WIN;
                do begin
                    @(posedge clk);
                    #0.02;
                end while (last_rise + clk_period < fall_at);
                #((fall_at - $realtime) / 2.0);
                set_pd(1'b1);
                check(win === 1'b1 && $realtime < last_rise + clk_period,
                      "PD came after the window's last cycle (bench timing)");
                #(1);
                check_outputs("PD in the window's last cycle", 32, 1'b0, 1'b0);
                #(100e6);
                set_pd(1'b0);
            end
        join
        check(decisions == earlier, "the sixth trial was decided through PD");
        #(40e6);
        check_outputs("after PD", 32, 1'b0, 1'b0);
        end_case();

        // PD in the cycle that decides the sixth trial, after a completed search
        begin_case("pd_at_decision");
        searched(1.20, held);
        arm();
        found = 0;
        for (int b = 5; b >= 1; b--) counted_window(found, b, 1'b1);
        earlier = decisions;
        fork
            idle_window();
            begin
                align(0.5);
                #(T_WIN);
                repeat (2) @(posedge clk);
                half = clk_period / 2.0;
                #(half);
                set_pd(1'b1);
                check(decisions == earlier, "the sixth trial was decided earlier PD (bench timing)");
                #(1);
                check_outputs("PD at the decision", held, 1'b1, 1'b0);
                #(100e6);
                set_pd(1'b0);
            end
        join
        check(decisions == earlier, "the sixth trial was decided through PD");
        #(40e6);
        check_outputs("after PD", held, 1'b1, 1'b0);
        end_case();

        // EN toggles with the ring stopped: ending high arms a search once CLK runs, ending
        // low leaves the held code
        begin_case("en_toggle_in_pd");
        searched(1.20, held);
        set_en(1'b0);
        #(30e6);
        set_pd(1'b1);
        repeat (3) begin
            #(20e6);
            set_en(1'b1);
            #(20e6);
            set_en(1'b0);
        end
        #(20e6);
        set_en(1'b1);
        #(20e6);
        set_pd(1'b0);
        #(60e6);
        check_outputs("after PD with EN risen", 32, 1'b1, 1'b1);
        search(1'b1, found);
        held = found;
        set_pd(1'b1);
        repeat (3) begin
            #(20e6);
            set_en(1'b0);
            #(20e6);
            set_en(1'b1);
        end
        #(20e6);
        set_en(1'b0);
        #(20e6);
        set_pd(1'b0);
        rises = busy_rises;
        earlier = decisions;
        repeat (2) idle_window();
        check(busy_rises == rises && decisions == earlier, "a search after PD with EN fallen");
        check_outputs("after PD with EN fallen", held, 1'b1, 1'b0);
        end_case();

        // EN high through PD, pulsed in a gap and inside a window: BUSY never rises
        begin_case("en_high_through_pd");
        searched(0.85, held);
        rises = busy_rises;
        earlier = decisions;
        set_pd(1'b1);
        #(10e6);
        check_outputs("in PD", held, 1'b1, 1'b0);
        set_pd(1'b0);
        #(60e6);
        fork
            idle_window();
            begin
                #(80e6);
                set_pd(1'b1);
                #(50e6);
                set_pd(1'b0);
            end
        join
        repeat (2) idle_window();
        check(busy_rises == rises, $sformatf("BUSY rose %0d times", busy_rises - rises));
        check(decisions == earlier, "a trial was decided");
        check_outputs("after PD pulses with EN high", held, 1'b1, 1'b0);
        end_case();

        // RST_N in the third window of a second search: every output to reset at once
        begin_case("rst_inside_search");
        searched(1.50, held);
        arm();
        found = 0;
        counted_window(found, 5, 1'b1);
        counted_window(found, 4, 1'b1);
        earlier = decisions;
        fork
            idle_window();
            begin
                #(100e6);
                set_rst_n(1'b0);
                #(1);
                check_outputs("in RST_N", 32, 1'b0, 1'b0);
                set_en(1'b0);
                #(50e6);
                set_rst_n(1'b1);
            end
        join
        rises = busy_rises;
        repeat (2) idle_window();
        check(busy_rises == rises && decisions == earlier, "a search after RST_N with EN low");
        check_outputs("after RST_N", 32, 1'b0, 1'b0);
        arm();
        search(1'b0, found);
        end_case();

        $display("cases_run = %0d", cases_run);
        $display("failures = %0d", failures);
        $display("end of cases");
        $finish;
    end

    initial begin
        #(100e9);
        $fatal(1, "time-out in case %s", case_name);
    end
endmodule
