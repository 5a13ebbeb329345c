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
    output logic       keep_off,
    output logic       step,
    output logic       fire,
    output logic [1:0] vref_sel,
    output logic       done,
    output logic       pass,
    output logic [2:0] failed_phase,
    output logic [7:0] count
);

    // Windows are timed on the synchronised inputs, which trail the pins by two clocks, so the
    // rise window is two clocks longer than the 16 clocks allowed.
    localparam logic [5:0] SETTLE_LAST  = 6'd39;
    localparam logic [5:0] CHECK_LAST   = 6'd31;
    localparam logic [5:0] RECOVER_LAST = 6'd39;
    localparam logic [5:0] STEP_LAST    = 6'd9;
    localparam logic [5:0] RISE_LAST    = 6'd17;
    localparam logic [5:0] TAIL_WAIT    = 6'd15;
    localparam logic [5:0] GUARD_LAST   = 6'd39;
    localparam logic [5:0] ARM_LAST     = 6'd19;
    localparam logic [7:0] COUNT_MIN    = 8'd20;
    localparam logic [7:0] COUNT_MAX    = 8'd200;
    localparam logic [7:0] TAIL_MIN     = 8'd40;
    localparam logic [7:0] TAIL_ON_MAX  = 8'd16;

    // Reference that the tester applies on vref
    localparam logic [1:0] VREF_NORMAL = 2'd0;
    localparam logic [1:0] VREF_LOW    = 2'd1;
    localparam logic [1:0] VREF_CHECK  = 2'd2;

    // Phase reported when the test fails
    localparam logic [2:0] FAILED_NONE   = 3'd0;
    localparam logic [2:0] FAILED_SETTLE = 3'd1;
    localparam logic [2:0] FAILED_CHECK  = 3'd2;
    localparam logic [2:0] FAILED_KICK   = 3'd3;
    localparam logic [2:0] FAILED_FIRE   = 3'd4;
    localparam logic [2:0] FAILED_KEEPER = 3'd5;

    typedef enum logic [3:0] {
        IDLE,
        SETTLE,
        CHECK,
        RECOVER,
        STEP_UP,
        ARM,
        WAIT_RISE,
        HIGH,
        TAIL,
        GUARD,
        FINISHED
    } state_t;

    typedef enum logic [1:0] {
        KICK_PHASE,
        FIRE_PHASE,
        KEEPER_PHASE
    } phase_t;

    state_t     state;
    state_t     state_next;
    phase_t     phase;
    logic [5:0] timer;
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
    logic       enter_keeper;
    logic       phase_ok;
    logic       tail_ok;
    logic       verdict;
    logic [7:0] held;
    logic [7:0] tail;
    logic       tail_seen;
    logic       any_flag;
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

    assign sense    = sense_sync[1];
    assign rail     = rail_sync[1];
    assign source   = source_sync[1];
    assign any_flag = sense || rail || source;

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

    // Judge a phase's hold, and its tail below the keeper's release
    // With the keeper off the gate bleeds on through the low reference, and with it on the
    // keeper has already drained the gate when the reference drops.
    assign phase_ok = sagged && !source_bad && (held >= COUNT_MIN) && (held <= COUNT_MAX);
    assign tail_ok  = (phase == FIRE_PHASE) ? (tail >= TAIL_MIN) : (tail <= TAIL_ON_MAX);

    // Choose next state
    always_comb begin
        state_next   = state;
        launch       = 1'b0;
        launch_fire  = 1'b0;
        enter_keeper = 1'b0;
        verdict      = 1'b0;

        case (state)
            IDLE, FINISHED:
                if (begin_test) state_next = SETTLE;

            SETTLE:
                if (timer == SETTLE_LAST) begin
                    if (any_flag) state_next = FINISHED;
                    else          state_next = CHECK;
                end

            // Prove that the source check can trip with the clamp off
            CHECK:
                if (source)                   state_next = RECOVER;
                else if (timer == CHECK_LAST) state_next = FINISHED;

            RECOVER:
                if (timer == RECOVER_LAST) begin
                    if (any_flag) state_next = FINISHED;
                    else          state_next = STEP_UP;
                end

            STEP_UP:
                if (timer == STEP_LAST) begin
                    launch     = 1'b1;
                    state_next = WAIT_RISE;
                end

            ARM:
                if (timer == ARM_LAST) begin
                    if (any_flag) begin
                        state_next = FINISHED;
                    end else begin
                        launch      = 1'b1;
                        launch_fire = 1'b1;
                        state_next  = WAIT_RISE;
                    end
                end

            WAIT_RISE:
                if (sense)                   state_next = HIGH;
                else if (timer == RISE_LAST) state_next = FINISHED;

            HIGH:
                if (!sense && phase == KICK_PHASE) state_next = GUARD;
                else if (!sense)                   state_next = TAIL;
                else if (held == 8'hff)            state_next = FINISHED;

            TAIL:
                if (tail == 8'hff)                                   state_next = FINISHED;
                else if (tail_seen && !sense)                        state_next = GUARD;
                else if (!tail_seen && !sense && timer == TAIL_WAIT) state_next = GUARD;

            GUARD:
                if (sense) begin
                    state_next = FINISHED;
                end else if (timer == GUARD_LAST) begin
                    case (phase)
                        KICK_PHASE:
                            if (phase_ok && !source) begin
                                launch      = 1'b1;
                                launch_fire = 1'b1;
                                state_next  = WAIT_RISE;
                            end else begin
                                state_next = FINISHED;
                            end
                        FIRE_PHASE:
                            if (phase_ok && tail_ok && !source) begin
                                enter_keeper = 1'b1;
                                state_next   = ARM;
                            end else begin
                                state_next = FINISHED;
                            end
                        default: begin
                            verdict    = phase_ok && tail_ok;
                            state_next = FINISHED;
                        end
                    endcase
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

    // Track the phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            phase <= KICK_PHASE;
        else if (begin_test)
            phase <= KICK_PHASE;
        else if (enter_keeper)
            phase <= KEEPER_PHASE;
        else if (launch_fire && phase == KICK_PHASE)
            phase <= FIRE_PHASE;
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
        else if (phase == KICK_PHASE && (launch_fire || (state != FINISHED && state_next == FINISHED)))
            count <= held;
    end

    // Count the tail's high time under the low reference
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tail      <= '0;
            tail_seen <= 1'b0;
        end else if (begin_test || launch) begin
            tail      <= '0;
            tail_seen <= 1'b0;
        end else if (state == TAIL && sense) begin
            tail_seen <= 1'b1;
            if (tail != 8'hff) tail <= tail + 8'd1;
        end
    end

    // Register status outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sense_en     <= 1'b0;
            done         <= 1'b0;
            pass         <= 1'b0;
            failed_phase <= FAILED_NONE;
        end else if (begin_test) begin
            sense_en     <= 1'b1;
            done         <= 1'b0;
            pass         <= 1'b0;
            failed_phase <= FAILED_NONE;
        end else if (state != FINISHED && state_next == FINISHED) begin
            sense_en <= 1'b0;
            done     <= 1'b1;
            pass     <= verdict;
            if (verdict)
                failed_phase <= FAILED_NONE;
            else if (state == SETTLE)
                failed_phase <= FAILED_SETTLE;
            else if (state == CHECK || state == RECOVER)
                failed_phase <= FAILED_CHECK;
            else if (state == ARM || phase == KEEPER_PHASE)
                failed_phase <= FAILED_KEEPER;
            else if (phase == FIRE_PHASE)
                failed_phase <= FAILED_FIRE;
            else
                failed_phase <= FAILED_KICK;
        end
    end

    // Keep the keeper off through the test except in the keeper phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            keep_off <= 1'b0;
        else if (begin_test)
            keep_off <= 1'b1;
        else if (enter_keeper || (state != FINISHED && state_next == FINISHED))
            keep_off <= 1'b0;
    end

    // Ask the tester for the reference of the next state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                   vref_sel <= VREF_NORMAL;
        else if (state_next == CHECK) vref_sel <= VREF_CHECK;
        else if (state_next == TAIL)  vref_sel <= VREF_LOW;
        else                          vref_sel <= VREF_NORMAL;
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
