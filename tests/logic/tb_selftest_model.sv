// Self-test controller around the clamp model

`timescale 1ns / 1fs

module tb_selftest_model;

    localparam real CLOCK_NS    = 50.0;
    localparam int  DONE_CLOCKS = 1500;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       sense_out;
    logic       sense_seen;
    logic       rail_low;
    logic       source_high;
    logic       source_seen;
    logic       sense_en;
    logic       keep_off;
    logic       step;
    logic       fire;
    logic [1:0] vref_sel;
    logic       done;
    logic       pass;
    logic [2:0] failed_phase;
    logic [7:0] count;

    string   case_name;
    bit      want_pass;
    bit      stuck_high;
    bit      never_kicks;
    bit      source_stuck;
    bit      source_dead;
    bit      keeper_stuck_on;
    int      want_phase;
    bit      armed = 1'b0;
    bit      risen = 1'b0;
    int      failed = 0;
    int      reset_unknowns = 0;
    realtime kick_at = -1;
    realtime rise_at = -1;
    realtime fall_at = -1;
    real     hold_ns;
    int      hold_clocks;

    // A part whose C_det is open never sees the step, and a keeper stuck on ignores keep_off
    petal_clamp_model clamp (
        .fire        (fire),
        .step        (step && !never_kicks),
        .sense_en    (sense_en),
        .keep_off    (keep_off && !keeper_stuck_on),
        .vref_sel    (vref_sel),
        .sense_out   (sense_out),
        .rail_low    (rail_low),
        .source_high (source_high)
    );

    // A comparator that never falls holds its output once it has risen
    assign sense_seen = stuck_high ? (sense_out || risen) : sense_out;

    // A source check stuck high reads high whenever it is enabled, and a dead one never rises
    assign source_seen = source_stuck ? sense_en : (source_dead ? 1'b0 : source_high);

    selftest_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .sense_out (sense_seen),
        .rail_low  (rail_low),
        .source_high (source_seen),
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

    always #(CLOCK_NS / 2) clk = !clk;

    // Time the model's comparator after the kick, the step's fall
    always @(negedge step) if (rst_n && kick_at < 0) kick_at = $realtime;
    always @(posedge sense_out) if (kick_at >= 0 && rise_at < 0) begin
        rise_at = $realtime;
        risen   = 1'b1;
    end
    always @(negedge sense_out) if (rise_at >= 0 && fall_at < 0) fall_at = $realtime;

    // Count unknown outputs from the first clock after reset is applied
    always @(posedge clk)
        if (armed && (^{sense_en, keep_off, step, fire, vref_sel, done, pass, failed_phase, count}) === 1'bx) begin
            reset_unknowns++;
            if (reset_unknowns <= 4)
                $display("  unknown output at %0.1f ns: sense_en=%b keep_off=%b step=%b fire=%b vref_sel=%b done=%b pass=%b failed_phase=%b count=%b",
                         $realtime, sense_en, keep_off, step, fire, vref_sel, done, pass, failed_phase, count);
        end

    task automatic check(input string name, input bit ok, input string detail);
        if (!ok) failed++;
        $display("case %-24s %s %s", name, ok ? "ok    " : "FAILED", detail);
    endtask

    initial begin
        bit finished;

        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb: +case=NAME is required");
        if (!$value$plusargs("want_pass=%d", want_pass)) $fatal(1, "tb: +want_pass=0|1 is required");
        stuck_high   = $test$plusargs("stuck_high");
        never_kicks  = $test$plusargs("never_kicks");
        source_stuck = $test$plusargs("source_stuck");
        source_dead  = $test$plusargs("source_dead");
        keeper_stuck_on = $test$plusargs("keeper_stuck_on");
        if (!$value$plusargs("want_phase=%d", want_phase)) want_phase = -1;
        $display("selftest_ctrl around the clamp model, case %s", case_name);

        // Hold reset while the tester supply comes up
        rst_n = 1'b0;
        @(posedge clk);
        armed = 1'b1;
        #3000;
        @(negedge clk);
        rst_n = 1'b1;
        #1000;

        // Start one test and wait for done
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        finished = 1'b0;
        for (int clocks = 0; clocks < DONE_CLOCKS; clocks++) begin
            @(posedge clk);
            if (done) begin
                finished = 1'b1;
                break;
            end
        end

        // Judge the verdict, and the count against the model's own high time
        check({case_name, "_done"}, finished, $sformatf("done=%b", done));
        check({case_name, "_verdict"}, pass === want_pass,
              $sformatf("pass=%b, %b expected, count=%0d", pass, want_pass, count));
        if (want_phase >= 0)
            check({case_name, "_failed_phase"}, int'(failed_phase) == want_phase,
                  $sformatf("failed_phase=%0d, %0d expected", failed_phase, want_phase));
        if (want_pass) begin
            hold_ns     = (rise_at >= 0 && fall_at >= 0) ? fall_at - rise_at : -1.0;
            hold_clocks = $rtoi(hold_ns / CLOCK_NS + 0.5);
            check({case_name, "_count"}, hold_ns > 0 && count >= hold_clocks - 1 && count <= hold_clocks + 1,
                  $sformatf("count=%0d, model high for %0.1f ns (%0d clocks)", count, hold_ns, hold_clocks));
        end
        check({case_name, "_reset_unknowns"}, reset_unknowns == 0, $sformatf("%0d", reset_unknowns));

        $display("hold_ns = %0.1f", (rise_at >= 0 && fall_at >= 0) ? fall_at - rise_at : -1.0);
        $display("rail_min_v = %0.4f", clamp.rail_min);
        $display("source_max_v = %0.4f", clamp.source_max);
        $display("failures = %0d", failed);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish(0);
    end

endmodule
