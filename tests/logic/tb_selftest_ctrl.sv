// Self-test controller testbench

`timescale 1ns / 1ps

module tb_selftest_ctrl;

    localparam real CLOCK_NS = 50.0;
    localparam int  DONE_TIMEOUT_CLOCKS = 600;
    localparam int  WATCHDOG_NS = 2_000_000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       sense_out = 1'b0;
    logic       rail_low = 1'b0;
    logic       sense_en;
    logic       fire;
    logic       done;
    logic       pass;
    logic [7:0] count;

    // rail sag after fire; a case may change these before it runs
    real sag_delay_ns = 200.0;
    real sag_high_ns = 3000.0;

    int passed = 0;
    int failed = 0;
    int reset_unknowns = 0;
    bit reset_seen = 1'b0;

    realtime fire_rise;
    realtime fire_fall;
    realtime sense_en_rise;
    realtime sense_en_fall;
    realtime done_rise;
    int      fire_pulses;

    selftest_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .sense_out (sense_out),
        .rail_low  (rail_low),
        .sense_en  (sense_en),
        .fire      (fire),
        .done      (done),
        .pass      (pass),
        .count     (count)
    );

    always #(CLOCK_NS / 2) clk = !clk;

    // Record output edges
    always @(posedge fire) begin
        fire_rise = $realtime;
        fire_pulses++;
    end
    always @(negedge fire)     fire_fall = $realtime;
    always @(posedge sense_en) sense_en_rise = $realtime;
    always @(negedge sense_en) sense_en_fall = $realtime;
    always @(posedge done)     done_rise = $realtime;

    // Flag unknown outputs once reset has been applied
    // Use a reduction XOR, because $isunknown on a concatenation misreported in Icarus 13.
    function automatic bit outputs_unknown();
        return (^{sense_en, fire, done, pass, count}) === 1'bx;
    endfunction

    // Arm the check one step after reset so the asynchronous clear has landed
    always @(negedge rst_n) #1 reset_seen = 1'b1;

    always @(clk or sense_en or fire or done or pass or count) begin
        #0;
        if (reset_seen && outputs_unknown()) begin
            reset_unknowns++;
            if (reset_unknowns <= 8) $display("  unknown output at %0.1f ns: sense_en=%b fire=%b done=%b pass=%b count=%b",
                     $realtime, sense_en, fire, done, pass, count);
        end
    end

    // Stop a hung run, because a design that never fires leaves a comparator waiting
    initial begin
        #(WATCHDOG_NS);
        failed++;
        $display("case %-24s FAILED no end after %0d ns", "watchdog", WATCHDOG_NS);
        $display("failures = %0d", failed);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        $fatal(1);
    end

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("case %-24s ok     %s", name, detail);
        end else begin
            failed++;
            $display("case %-24s FAILED %s", name, detail);
        end
    endtask

    // Model the comparator after fire
    task automatic comparator(input real delay_ns, input real high_ns,
                              input real gap_ns, input real again_ns);
        @(posedge fire);
        if (delay_ns < 0) return;
        #(delay_ns) sense_out = 1'b1;
        if (high_ns < 0) return;
        #(high_ns) sense_out = 1'b0;
        if (gap_ns < 0) return;
        #(gap_ns) sense_out = 1'b1;
        #(again_ns) sense_out = 1'b0;
    endtask

    // Model the rail-sag flag after fire
    task automatic rail(input real delay_ns, input real high_ns);
        @(posedge fire);
        if (delay_ns < 0) return;
        #(delay_ns) rail_low = 1'b1;
        #(high_ns) rail_low = 1'b0;
    endtask

    // Start one test and wait for done
    task automatic run_test(output bit finished);
        fire_pulses = 0;
        @(negedge clk);
        #7 start = 1'b1;
        @(negedge clk);
        #7 start = 1'b0;
        finished = 1'b0;
        for (int clocks = 0; clocks < DONE_TIMEOUT_CLOCKS; clocks++) begin
            @(posedge clk);
            #1;
            if (done) begin
                finished = 1'b1;
                break;
            end
        end
    endtask

    // Run one comparator case and check the result
    task automatic check_case(input string name, input real delay_ns,
                              input real high_ns, input real gap_ns,
                              input real again_ns, input bit want_pass,
                              input int want_count);
        bit finished;
        bit ok;
        string detail;

        sense_out = 1'b0;
        fork
            comparator(delay_ns, high_ns, gap_ns, again_ns);
            rail(sag_delay_ns, sag_high_ns);
            run_test(finished);
        join_any
        wait fork;
        #(gap_ns > 0 ? gap_ns + again_ns : 0);
        sense_out = 1'b0;
        rail_low = 1'b0;

        ok = finished && (pass === want_pass);
        if (want_count >= 0)
            ok = ok && (int'(count) >= want_count - 1) && (int'(count) <= want_count + 1);
        detail = $sformatf("done=%b pass=%b count=%0d (expected pass=%b count=%0d)",
                           finished, pass, count, want_pass, want_count);
        report(name, ok, detail);
        repeat (60) @(posedge clk);
    endtask

    initial begin
        bit finished;
        bit ok;
        int expected;
        real high_ns;

        $display("selftest_ctrl testbench");

        // Check fire at power-up and during reset
        rst_n = 1'b0;
        #1;
        report("fire_low_at_power_up", fire === 1'b0, $sformatf("fire=%b", fire));

        // Force the fire flop high as a flop can power up, and expect the reset gate to hold fire low
        force dut.fire_q = 1'b1;
        #1;
        report("fire_gated_by_reset", fire === 1'b0, $sformatf("fire=%b", fire));
        release dut.fire_q;

        repeat (3) @(posedge clk);
        #1;
        report("reset_outputs_known", !outputs_unknown() && !fire && !done && !sense_en
                                      && !pass && count == 0,
               $sformatf("sense_en=%b fire=%b done=%b pass=%b count=%b",
                         sense_en, fire, done, pass, count));
        @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(posedge clk);

        // Check healthy part and sequence timing
        fork
            comparator(300.0, 4000.0, -1, 0);
            rail(200.0, 3000.0);
            run_test(finished);
        join
        ok = finished && pass && count >= 60 && count <= 100;
        report("healthy", ok, $sformatf("done=%b pass=%b count=%0d", finished, pass, count));
        report("fire_40_clocks_after_sense_en",
               fire_rise - sense_en_rise == 40 * CLOCK_NS,
               $sformatf("%0.1f ns", fire_rise - sense_en_rise));
        report("fire_high_2_clocks", fire_fall - fire_rise == 2 * CLOCK_NS && fire_pulses == 1,
               $sformatf("%0.1f ns, %0d pulse(s)", fire_fall - fire_rise, fire_pulses));
        report("sense_en_low_at_done", sense_en_fall == done_rise && !sense_en,
               $sformatf("sense_en fell at %0.1f ns, done at %0.1f ns",
                         sense_en_fall, done_rise));
        repeat (60) @(posedge clk);

        // Check failing comparators
        check_case("never_rises",        -1,     0,      -1, 0,    1'b0, 0);
        check_case("never_falls",        300.0, -1,      -1, 0,    1'b0, 255);
        sense_out = 1'b0;
        repeat (60) @(posedge clk);
        check_case("saturates",          300.0, 13500.0, -1, 0,    1'b0, 255);
        check_case("too_short",          300.0, 750.0,   -1, 0,    1'b0, 15);
        check_case("too_long",           300.0, 10500.0, -1, 0,    1'b0, 210);
        check_case("late_rise",          1000.0, 4000.0, -1, 0,    1'b0, -1);
        check_case("second_rise",        300.0, 4000.0, 1000.0, 500.0, 1'b0, 80);
        check_case("rise_after_guard",   300.0, 4000.0, 3000.0, 500.0, 1'b1, 80);
        check_case("rise_at_window_end", 790.0, 4000.0, -1, 0,    1'b1, 80);
        check_case("count_21",           300.0, 1050.0,  -1, 0,    1'b1, 21);
        check_case("count_199",          300.0, 9950.0,  -1, 0,    1'b1, 199);

        // Check the rail-sag flag
        sag_delay_ns = -1;
        check_case("rail_never_sags",      300.0, 4000.0, -1, 0, 1'b0, 80);
        sag_delay_ns = 200.0;
        check_case("sags_without_rise",    -1,    0,      -1, 0, 1'b0, 0);
        sag_delay_ns = 790.0;
        check_case("sag_at_window_end",    300.0, 4000.0, -1, 0, 1'b1, 80);
        sag_delay_ns = 1000.0;
        check_case("late_sag",             300.0, 4000.0, -1, 0, 1'b0, 80);
        sag_delay_ns = 200.0;
        sag_high_ns = 40.0;
        check_case("short_sag",            300.0, 4000.0, -1, 0, 1'b1, 80);
        sag_high_ns = 3000.0;

        // Check settle with the rail-sag flag still high
        rail_low = 1'b1;
        run_test(finished);
        ok = finished && !pass && fire_pulses == 0;
        report("rail_low_at_settle_end", ok,
               $sformatf("done=%b pass=%b fire pulses=%0d", finished, pass, fire_pulses));
        rail_low = 1'b0;
        repeat (60) @(posedge clk);

        // Check a comparator that pulses high after sense_en and settles low in time
        fork
            begin
                @(posedge sense_en);
                #300 sense_out = 1'b1;
                #1000 sense_out = 1'b0;
            end
            comparator(300.0, 4000.0, -1, 0);
            rail(200.0, 3000.0);
            run_test(finished);
        join
        ok = finished && pass && count >= 79 && count <= 81;
        report("startup_pulse", ok, $sformatf("done=%b pass=%b count=%0d", finished, pass, count));
        repeat (60) @(posedge clk);

        // Check settle with comparator still high
        sense_out = 1'b1;
        run_test(finished);
        ok = finished && !pass && fire_pulses == 0;
        report("high_at_settle_end", ok,
               $sformatf("done=%b pass=%b fire pulses=%0d", finished, pass, fire_pulses));
        sense_out = 1'b0;
        repeat (60) @(posedge clk);

        // Check count against stimulus high time
        for (int step = 0; step < 24; step++) begin
            high_ns = 1013.0 + step * 413.0;
            expected = int'(high_ns / CLOCK_NS);
            check_case($sformatf("count_%0.0fns", high_ns), 300.0 + 3.0 * step, high_ns,
                       -1, 0, expected >= 20 && expected <= 200, expected);
        end

        // Check reset during fire
        fork
            run_test(finished);
            begin
                @(posedge fire);
                #20 rst_n = 1'b0;
                #1;
                report("reset_drops_fire", fire === 1'b0 && !outputs_unknown(),
                       $sformatf("fire=%b sense_en=%b", fire, sense_en));
                #200 rst_n = 1'b1;
            end
        join
        report("reset_unknowns", reset_unknowns == 0, $sformatf("%0d", reset_unknowns));

        $display("failures = %0d", failed);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish(0);
    end

endmodule
