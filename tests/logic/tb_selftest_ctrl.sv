// Self-test controller testbench

`timescale 1ns / 1ps

module tb_selftest_ctrl;

    localparam real CLOCK_NS = 50.0;
    localparam int  DONE_TIMEOUT_CLOCKS = 2000;
    localparam int  WATCHDOG_NS = 4_000_000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       sense_out;
    logic       sense_pulse = 1'b0;
    logic       sense_tail = 1'b0;
    logic       sense_check = 1'b0;
    logic       rail_low = 1'b0;
    logic       source_high;
    logic       source_rail = 1'b0;
    logic       source_check = 1'b0;
    logic       sense_en;
    logic       keep_off;
    logic       step;
    logic       fire;
    logic [1:0] vref_sel;
    logic       vref_low;
    logic       vref_check;
    logic       done;
    logic       pass;
    logic [2:0] failed_phase;
    logic [7:0] count;

    // rail sag after each stimulus; a case may change these before it runs
    real sag_delay_ns = 200.0;
    real sag_high_ns = 3000.0;

    // which phases the comparator answers, and the phase that gets a case's second rise
    bit kick_answered = 1'b1;
    bit fire_answered = 1'b1;
    int extra_phase = 0;

    // source check: 0 stays low, 1 rises while the rail is down, 2 stuck high, 3 pulses with the rail up,
    // 4 never rises
    int source_mode = 0;
    real check_delay_ns = 300.0;

    // gate's tail under the low reference with the keeper off and on; negative for none
    real tail_off_ns = 4000.0;
    real tail_on_ns = -1.0;

    // phase that the test must report when it fails; negative for any
    int expect_phase = -1;

    int passed = 0;
    int failed = 0;
    int reset_unknowns = 0;
    bit reset_seen = 1'b0;

    realtime fire_rise;
    realtime first_fire_rise;
    realtime fire_fall;
    realtime step_rise;
    realtime step_fall;
    int      step_pulses;
    realtime sense_en_rise;
    realtime sense_en_fall;
    realtime done_rise;
    int      fire_pulses;
    realtime check_rise;
    realtime check_fall;
    realtime keep_off_fall;
    int      tail_windows;

    selftest_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .sense_out (sense_out),
        .rail_low  (rail_low),
        .source_high (source_high),
        .sense_en  (sense_en),
        .keep_off  (keep_off),
        .step      (step),
        .fire      (fire),
        .vref_sel  (vref_sel),
        .done      (done),
        .pass      (pass),
        .failed_phase (failed_phase),
        .count     (count)
    );

    assign sense_out   = sense_pulse || sense_tail || sense_check;
    assign source_high = source_rail || source_check;
    assign vref_low    = vref_sel == 2'd1;
    assign vref_check  = vref_sel == 2'd2;

    always #(CLOCK_NS / 2) clk = !clk;

    // Record output edges
    always @(posedge fire) begin
        fire_rise = $realtime;
        fire_pulses++;
        if (fire_pulses == 1) first_fire_rise = $realtime;
    end
    always @(negedge fire)     fire_fall = $realtime;
    always @(posedge step) begin
        step_rise = $realtime;
        step_pulses++;
    end
    always @(negedge step)     step_fall = $realtime;

    // Name each stimulus: the kick is the step's fall, then each of fire's rises
    event stimulus;
    int   phase = -1;
    always @(negedge step) if (rst_n) begin
        phase = 0;
        -> stimulus;
    end
    always @(posedge fire) begin
        phase = (phase >= 1) ? 2 : 1;
        -> stimulus;
    end

    // Answer the low reference with the gate's tail, which the keeper cuts short when on
    always @(posedge vref_low) begin
        real length_ns;
        tail_windows++;
        length_ns = keep_off ? tail_off_ns : tail_on_ns;
        if (length_ns >= 0) begin
            #300 sense_tail = 1'b1;
            #(length_ns) sense_tail = 1'b0;
        end
    end

    // Answer the check's reference: the gate comparator and, unless it is dead, the source check
    always @(posedge vref_check) begin
        check_rise = $realtime;
        #(check_delay_ns);
        if (vref_check) begin
            sense_check  = 1'b1;
            source_check = source_mode != 4;
        end
    end
    always @(negedge vref_check) begin
        check_fall = $realtime;
        #300;
        sense_check  = 1'b0;
        source_check = 1'b0;
    end
    always @(negedge keep_off) keep_off_fall = $realtime;
    always @(posedge sense_en) sense_en_rise = $realtime;
    always @(negedge sense_en) sense_en_fall = $realtime;
    always @(posedge done)     done_rise = $realtime;

    // Flag unknown outputs once reset has been applied
    // Use a reduction XOR, because $isunknown on a concatenation misreported in Icarus 13.
    function automatic bit outputs_unknown();
        return (^{sense_en, keep_off, step, fire, vref_sel, done, pass, failed_phase, count}) === 1'bx;
    endfunction

    // Arm the check one step after reset so the asynchronous clear has landed
    always @(negedge rst_n) #1 reset_seen = 1'b1;

    always @(clk or sense_en or keep_off or step or fire or vref_sel or done or pass or failed_phase or count) begin
        #0;
        if (reset_seen && outputs_unknown()) begin
            reset_unknowns++;
            if (reset_unknowns <= 8)
                $display("  unknown output at %0.1f ns: sense_en=%b keep_off=%b step=%b fire=%b vref_sel=%b done=%b pass=%b failed_phase=%b count=%b",
                         $realtime, sense_en, keep_off, step, fire, vref_sel, done, pass, failed_phase, count);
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

    // Model the comparator after each stimulus that it answers
    task automatic comparator(input real delay_ns, input real high_ns,
                              input real gap_ns, input real again_ns);
        forever begin
            @(stimulus);
            if (delay_ns < 0 || (phase == 0 && !kick_answered) || (phase >= 1 && !fire_answered))
                continue;
            #(delay_ns) sense_pulse = 1'b1;
            if (high_ns < 0) begin
                @(posedge done);
                continue;
            end
            #(high_ns) sense_pulse = 1'b0;
            if (gap_ns >= 0 && phase == extra_phase) begin
                #(gap_ns) sense_pulse = 1'b1;
                #(again_ns) sense_pulse = 1'b0;
            end
        end
    endtask

    // Model the rail-sag flag and the source check after each stimulus
    task automatic rail(input real delay_ns, input real high_ns);
        if (source_mode == 2) source_rail = 1'b1;
        forever begin
            @(stimulus);
            if (delay_ns < 0) continue;
            #(delay_ns) rail_low = 1'b1;
            if (source_mode == 1) source_rail = 1'b1;
            #(high_ns) rail_low = 1'b0;
            if (source_mode == 1) source_rail = 1'b0;
            if (source_mode == 3) begin
                #100 source_rail = 1'b1;
                #500 source_rail = 1'b0;
            end
        end
    endtask

    // Start one test and wait for done
    task automatic run_test(output bit finished);
        fire_pulses = 0;
        step_pulses = 0;
        tail_windows = 0;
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

    // Start a test and pull reset 20 ns into step's or fire's high time
    task automatic reset_while_high(input bit on_step, output bit finished);
        fork
            run_test(finished);
            begin
                if (on_step) @(posedge step);
                else         @(posedge fire);
                #20 rst_n = 1'b0;
                #1;
                if (on_step)
                    report("reset_drops_step", step === 1'b0 && !outputs_unknown(),
                           $sformatf("step=%b sense_en=%b", step, sense_en));
                else
                    report("reset_drops_fire", fire === 1'b0 && !outputs_unknown(),
                           $sformatf("fire=%b sense_en=%b", fire, sense_en));
                #200 rst_n = 1'b1;
            end
        join
    endtask

    // Run one comparator case and check the result
    task automatic check_case(input string name, input real delay_ns,
                              input real high_ns, input real gap_ns,
                              input real again_ns, input bit want_pass,
                              input int want_count);
        bit finished;
        bit ok;
        string detail;

        sense_pulse = 1'b0;
        fork
            comparator(delay_ns, high_ns, gap_ns, again_ns);
            rail(sag_delay_ns, sag_high_ns);
        join_none
        run_test(finished);
        #(gap_ns > 0 ? gap_ns + again_ns + 4500.0 : 0);
        disable fork;
        sense_pulse = 1'b0;
        rail_low = 1'b0;
        source_rail = 1'b0;

        ok = finished && (pass === want_pass);
        if (want_count >= 0)
            ok = ok && (int'(count) >= want_count - 1) && (int'(count) <= want_count + 1);
        if (expect_phase >= 0)
            ok = ok && (int'(failed_phase) == expect_phase);
        detail = $sformatf("done=%b pass=%b count=%0d failed_phase=%0d (expected pass=%b count=%0d failed_phase=%0d)",
                           finished, pass, count, failed_phase, want_pass, want_count, expect_phase);
        report(name, ok, detail);
        repeat (60) @(posedge clk);
    endtask

    initial begin
        bit finished;
        bit ok;
        int expected;
        real high_ns;

        $display("selftest_ctrl testbench");

        // Check fire and step at power-up and during reset
        rst_n = 1'b0;
        #1;
        report("fire_low_at_power_up", fire === 1'b0, $sformatf("fire=%b", fire));
        report("step_low_at_power_up", step === 1'b0, $sformatf("step=%b", step));

        // Force the flops high as a flop can power up, and expect the reset gate to hold both low
        force dut.fire_q = 1'b1;
        force dut.step_q = 1'b1;
        #1;
        report("fire_gated_by_reset", fire === 1'b0, $sformatf("fire=%b", fire));
        report("step_gated_by_reset", step === 1'b0, $sformatf("step=%b", step));
        release dut.fire_q;
        release dut.step_q;

        repeat (3) @(posedge clk);
        #1;
        report("reset_outputs_known", !outputs_unknown() && !fire && !step && !done && !sense_en
                                      && !keep_off && vref_sel == 2'd0 && !pass && failed_phase == 0
                                      && count == 0,
               $sformatf("sense_en=%b keep_off=%b step=%b fire=%b vref_sel=%b done=%b pass=%b failed_phase=%b count=%b",
                         sense_en, keep_off, step, fire, vref_sel, done, pass, failed_phase, count));
        @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(posedge clk);

        // Check healthy part and sequence timing
        fork
            comparator(300.0, 4000.0, -1, 0);
            rail(200.0, 3000.0);
        join_none
        run_test(finished);
        disable fork;
        ok = finished && pass && count >= 79 && count <= 81 && failed_phase == 0;
        report("healthy", ok, $sformatf("done=%b pass=%b count=%0d failed_phase=%0d", finished, pass, count,
                                        failed_phase));
        report("check_40_clocks_after_sense_en",
               check_rise - sense_en_rise == 40 * CLOCK_NS,
               $sformatf("%0.1f ns", check_rise - sense_en_rise));
        report("step_40_clocks_after_check",
               step_rise - check_fall == 40 * CLOCK_NS,
               $sformatf("%0.1f ns", step_rise - check_fall));
        report("step_high_10_clocks", step_fall - step_rise == 10 * CLOCK_NS && step_pulses == 1,
               $sformatf("%0.1f ns, %0d pulse(s)", step_fall - step_rise, step_pulses));
        report("fire_after_kick_guard", first_fire_rise - step_fall > 4000.0 + 40 * CLOCK_NS,
               $sformatf("%0.1f ns after the kick", first_fire_rise - step_fall));
        report("fire_high_2_clocks", fire_fall - fire_rise == 2 * CLOCK_NS && fire_pulses == 2,
               $sformatf("%0.1f ns, %0d pulse(s)", fire_fall - fire_rise, fire_pulses));
        report("keeper_on_20_clocks_before_fire",
               fire_rise - keep_off_fall == 20 * CLOCK_NS && keep_off_fall > first_fire_rise,
               $sformatf("keep_off fell %0.1f ns before the second fire", fire_rise - keep_off_fall));
        report("two_tail_windows", tail_windows == 2, $sformatf("%0d", tail_windows));
        report("sense_en_low_at_done", sense_en_fall == done_rise && !sense_en && !keep_off
                                       && vref_sel == 2'd0,
               $sformatf("sense_en fell at %0.1f ns, done at %0.1f ns, keep_off=%b vref_sel=%0d",
                         sense_en_fall, done_rise, keep_off, vref_sel));
        sense_pulse = 1'b0;
        rail_low = 1'b0;
        repeat (60) @(posedge clk);

        // Check failing comparators
        check_case("never_rises",        -1,     0,      -1, 0,    1'b0, 0);
        check_case("never_falls",        300.0, -1,      -1, 0,    1'b0, 255);
        check_case("saturates",          300.0, 13500.0, -1, 0,    1'b0, 255);
        check_case("too_short",          300.0, 750.0,   -1, 0,    1'b0, 15);
        check_case("too_long",           300.0, 10500.0, -1, 0,    1'b0, 210);
        check_case("late_rise",          1000.0, 4000.0, -1, 0,    1'b0, -1);
        check_case("second_rise",        300.0, 4000.0, 1000.0, 500.0, 1'b0, 80);
        extra_phase = 2;
        check_case("rise_after_guard",   300.0, 4000.0, 4000.0, 500.0, 1'b1, 80);
        expect_phase = 5;
        check_case("second_rise_on_keeper", 300.0, 4000.0, 1500.0, 500.0, 1'b0, 80);
        extra_phase = 1;
        expect_phase = 4;
        check_case("second_rise_on_fire", 300.0, 4000.0, 5500.0, 500.0, 1'b0, 80);
        expect_phase = -1;
        extra_phase = 0;
        check_case("rise_at_window_end", 790.0, 4000.0, -1, 0,    1'b1, 80);
        check_case("count_21",           300.0, 1050.0,  -1, 0,    1'b1, 21);
        check_case("count_199",          300.0, 9950.0,  -1, 0,    1'b1, 199);

        // Check each stimulus on its own
        kick_answered = 1'b0;
        check_case("kick_never_rises",   300.0, 4000.0, -1, 0,    1'b0, 0);
        kick_answered = 1'b1;
        fire_answered = 1'b0;
        check_case("fire_never_rises",   300.0, 4000.0, -1, 0,    1'b0, 80);
        fire_answered = 1'b1;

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

        // Check the source check
        source_mode = 1;
        check_case("source_trips",         300.0, 4000.0, -1, 0, 1'b0, 80);
        source_mode = 3;
        check_case("source_high_rail_up",  300.0, 4000.0, -1, 0, 1'b1, 80);
        source_mode = 0;

        // Check the source check's own trip with the clamp off
        source_mode = 4;
        run_test(finished);
        ok = finished && !pass && failed_phase == 2 && fire_pulses == 0 && step_pulses == 0;
        report("source_check_cannot_trip", ok,
               $sformatf("done=%b pass=%b failed_phase=%0d step pulses=%0d fire pulses=%0d", finished,
                         pass, failed_phase, step_pulses, fire_pulses));
        source_mode = 0;
        repeat (60) @(posedge clk);
        check_delay_ns = 1300.0;
        check_case("source_check_slow",    300.0, 4000.0, -1, 0, 1'b1, 80);
        check_delay_ns = 1700.0;
        expect_phase = 2;
        check_case("source_check_late",    300.0, 4000.0, -1, 0, 1'b0, 0);
        expect_phase = -1;
        check_delay_ns = 300.0;

        // Check the keeper phase's tails
        tail_on_ns = 4000.0;
        expect_phase = 5;
        check_case("keeper_open",          300.0, 4000.0, -1, 0, 1'b0, 80);
        tail_on_ns = 1200.0;
        check_case("keeper_slow",          300.0, 4000.0, -1, 0, 1'b0, 80);
        expect_phase = -1;
        tail_on_ns = 500.0;
        check_case("keeper_short_tail",    300.0, 4000.0, -1, 0, 1'b1, 80);
        tail_on_ns = -1.0;
        tail_off_ns = -1.0;
        expect_phase = 4;
        check_case("keeper_stuck_on",      300.0, 4000.0, -1, 0, 1'b0, 80);
        tail_off_ns = 1500.0;
        check_case("tail_too_short",       300.0, 4000.0, -1, 0, 1'b0, 80);
        tail_off_ns = 13500.0;
        check_case("tail_saturates",       300.0, 4000.0, -1, 0, 1'b0, 80);
        expect_phase = -1;
        tail_off_ns = 2200.0;
        check_case("tail_44",              300.0, 4000.0, -1, 0, 1'b1, 80);
        tail_off_ns = 4000.0;

        // Check settle with the source check stuck high
        source_rail = 1'b1;
        run_test(finished);
        ok = finished && !pass && failed_phase == 1 && fire_pulses == 0 && step_pulses == 0;
        report("source_high_at_settle_end", ok,
               $sformatf("done=%b pass=%b failed_phase=%0d step pulses=%0d fire pulses=%0d", finished,
                         pass, failed_phase, step_pulses, fire_pulses));
        source_rail = 1'b0;
        repeat (60) @(posedge clk);

        // Check settle with the rail-sag flag still high
        rail_low = 1'b1;
        run_test(finished);
        ok = finished && !pass && fire_pulses == 0 && step_pulses == 0;
        report("rail_low_at_settle_end", ok,
               $sformatf("done=%b pass=%b step pulses=%0d fire pulses=%0d", finished, pass,
                         step_pulses, fire_pulses));
        rail_low = 1'b0;
        repeat (60) @(posedge clk);

        // Check a comparator that pulses high after sense_en and settles low in time
        fork
            begin
                @(posedge sense_en);
                #300 sense_pulse = 1'b1;
                #1000 sense_pulse = 1'b0;
            end
            comparator(300.0, 4000.0, -1, 0);
            rail(200.0, 3000.0);
        join_none
        run_test(finished);
        disable fork;
        ok = finished && pass && count >= 79 && count <= 81;
        report("startup_pulse", ok, $sformatf("done=%b pass=%b count=%0d", finished, pass, count));
        sense_pulse = 1'b0;
        rail_low = 1'b0;
        repeat (60) @(posedge clk);

        // Check settle with comparator still high
        sense_pulse = 1'b1;
        run_test(finished);
        ok = finished && !pass && fire_pulses == 0 && step_pulses == 0;
        report("high_at_settle_end", ok,
               $sformatf("done=%b pass=%b step pulses=%0d fire pulses=%0d", finished, pass,
                         step_pulses, fire_pulses));
        sense_pulse = 1'b0;
        repeat (60) @(posedge clk);

        // Check count against stimulus high time
        for (int index = 0; index < 24; index++) begin
            high_ns = 1013.0 + index * 413.0;
            expected = int'(high_ns / CLOCK_NS);
            check_case($sformatf("count_%0.0fns", high_ns), 300.0 + 3.0 * index, high_ns,
                       -1, 0, expected >= 20 && expected <= 200, expected);
        end

        // Check reset during the step and during fire
        fork
            comparator(300.0, 4000.0, -1, 0);
            rail(200.0, 3000.0);
        join_none
        reset_while_high(1'b1, finished);
        repeat (60) @(posedge clk);
        reset_while_high(1'b0, finished);
        disable fork;
        report("reset_unknowns", reset_unknowns == 0, $sformatf("%0d", reset_unknowns));

        $display("failures = %0d", failed);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish(0);
    end

endmodule
