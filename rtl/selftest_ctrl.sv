// Clamp self-test controller

`timescale 1ns / 1ps

module selftest_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       sense_out,
    input  logic       rail_low,
    input  logic       source_high,
    output logic       sense_en,
    output logic       step,
    output logic       fire,
    output logic       done,
    output logic       pass,
    output logic [7:0] count
);

    // The test runs two phases with sense_en held high. The kick phase lifts C_det's far
    // plate for ten clocks and drops it, so the trigger opens through C_det, and counts
    // the comparator's high time. The fire phase then fires the injector and times the
    // hold again. Windows are timed on the synchronised inputs, which trail the pins by
    // two clocks, so the rise window is two clocks longer than the 16 clocks allowed.
    localparam logic [5:0] SETTLE_LAST = 6'd39;
    localparam logic [5:0] STEP_LAST   = 6'd9;
    localparam logic [5:0] RISE_LAST   = 6'd17;
    localparam logic [5:0] GUARD_LAST  = 6'd39;
    localparam logic [7:0] COUNT_MIN   = 8'd20;
    localparam logic [7:0] COUNT_MAX   = 8'd200;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        STEP_UP,
        WAIT_RISE,
        HIGH,
        GUARD,
        FINISHED
    } state_t;

    state_t     state;
    state_t     state_next;
    logic [5:0] timer;
    logic       fire_phase;
    logic [1:0] sense_sync;
    logic       sense;
    logic [1:0] rail_sync;
    logic       rail;
    logic [1:0] source_sync;
    logic       source;
    logic [4:0] launch_age;
    logic       sagged;
    logic       source_bad;
    logic       start_last;
    logic       begin_test;
    logic       launch;
    logic       launch_fire;
    logic       kick_ok;
    logic       phase_ok;
    logic       verdict;
    logic       kick_verdict;
    logic [7:0] held;
    logic       step_q;
    logic       fire_q;
    logic       fire_held;

    // Synchronise comparator, rail-sag flag and source check
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sense_sync  <= 2'b00;
            rail_sync   <= 2'b00;
            source_sync <= 2'b00;
        end else begin
            sense_sync  <= {sense_sync[0], sense_out};
            rail_sync   <= {rail_sync[0], rail_low};
            source_sync <= {source_sync[0], source_high};
        end
    end

    assign sense  = sense_sync[1];
    assign rail   = rail_sync[1];
    assign source = source_sync[1];

    // Note a rail sag in the window after each launch, and a source check tripped while sagged
    // The sag proves that the clamp conducts. The source check compares vssc with vss while
    // the clamp carries the tester's current, so it only counts while the rail is down.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            launch_age <= '0;
            sagged     <= 1'b0;
            source_bad <= 1'b0;
        end else if (launch) begin
            launch_age <= '0;
            sagged     <= 1'b0;
            source_bad <= 1'b0;
        end else begin
            if (launch_age != 5'h1f)
                launch_age <= launch_age + 5'd1;
            if (rail && {1'b0, launch_age} <= RISE_LAST)
                sagged <= 1'b1;
            if (rail && source)
                source_bad <= 1'b1;
        end
    end

    // Detect start edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) start_last <= 1'b0;
        else        start_last <= start;
    end

    assign begin_test = start && !start_last
                        && (state == IDLE || state == FINISHED);

    // Judge one phase at the end of its guard
    assign phase_ok = sagged && !source_bad && (held >= COUNT_MIN) && (held <= COUNT_MAX);

    // Choose next state
    always_comb begin
        state_next  = state;
        launch      = 1'b0;
        launch_fire = 1'b0;
        verdict     = 1'b0;

        case (state)
            IDLE, FINISHED:
                if (begin_test) state_next = SETTLE;

            SETTLE:
                if (timer == SETTLE_LAST) begin
                    if (sense || rail || source) state_next = FINISHED;
                    else                         state_next = STEP_UP;
                end

            STEP_UP:
                if (timer == STEP_LAST) begin
                    launch     = 1'b1;
                    state_next = WAIT_RISE;
                end

            WAIT_RISE:
                if (sense)                   state_next = HIGH;
                else if (timer == RISE_LAST) state_next = FINISHED;

            HIGH:
                if (!sense)                  state_next = GUARD;
                else if (held == 8'hff)      state_next = FINISHED;

            GUARD:
                if (sense) begin
                    state_next = FINISHED;
                end else if (timer == GUARD_LAST) begin
                    if (fire_phase) begin
                        verdict    = kick_verdict && phase_ok;
                        state_next = FINISHED;
                    end else if (phase_ok && !source) begin
                        launch      = 1'b1;
                        launch_fire = 1'b1;
                        state_next  = WAIT_RISE;
                    end else begin
                        state_next = FINISHED;
                    end
                end

            default:
                state_next = IDLE;
        endcase
    end

    // Step state and window timer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
        end else begin
            state <= state_next;
            timer <= (state_next != state) ? '0 : timer + 6'd1;
        end
    end

    // Track the phase and keep the kick phase's verdict
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fire_phase   <= 1'b0;
            kick_verdict <= 1'b0;
        end else if (begin_test) begin
            fire_phase   <= 1'b0;
            kick_verdict <= 1'b0;
        end else if (launch_fire) begin
            fire_phase   <= 1'b1;
            kick_verdict <= phase_ok;
        end
    end

    // Count comparator high time in each phase; count keeps the kick phase's
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            held <= '0;
        else if (begin_test || launch)
            held <= '0;
        else if (sense && (state == WAIT_RISE || state == HIGH) && held != 8'hff)
            held <= held + 8'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (begin_test)
            count <= '0;
        else if (!fire_phase && (launch_fire || (state != FINISHED && state_next == FINISHED)))
            count <= held;
    end

    // Register status outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sense_en <= 1'b0;
            done     <= 1'b0;
            pass     <= 1'b0;
        end else if (begin_test) begin
            sense_en <= 1'b1;
            done     <= 1'b0;
            pass     <= 1'b0;
        end else if (state != FINISHED && state_next == FINISHED) begin
            sense_en <= 1'b0;
            done     <= 1'b1;
            pass     <= verdict;
        end
    end

    // Lift the far plate through the step phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) step_q <= 1'b0;
        else        step_q <= state_next == STEP_UP;
    end

    // Hold fire for two clocks
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fire_q    <= 1'b0;
            fire_held <= 1'b0;
        end else begin
            fire_q    <= launch_fire || (fire_q && !fire_held);
            fire_held <= fire_q && !fire_held;
        end
    end

    // Gate step and fire with reset so that both are off at power-up
    assign step = step_q && rst_n;
    assign fire = fire_q && rst_n;

endmodule
