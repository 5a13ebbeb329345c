// Clamp self-test controller

`timescale 1ns / 1ps

module selftest_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       sense_out,
    input  logic       rail_low,
    output logic       sense_en,
    output logic       fire,
    output logic       done,
    output logic       pass,
    output logic [7:0] count
);

    // The windows are timed on the synchronised comparator, which trails
    // sense_out by two clocks, so the rise window is two clocks longer than
    // the 16 clocks allowed after fire. The settle is 40 clocks, because the
    // comparator's output can pulse high for up to 1 us after sense_en rises.
    localparam logic [5:0] SETTLE_LAST = 6'd39;
    localparam logic [5:0] RISE_LAST   = 6'd17;
    localparam logic [5:0] GUARD_LAST  = 6'd39;
    localparam logic [7:0] COUNT_MIN   = 8'd20;
    localparam logic [7:0] COUNT_MAX   = 8'd200;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        WAIT_RISE,
        HIGH,
        GUARD,
        FINISHED
    } state_t;

    state_t     state;
    state_t     state_next;
    logic [5:0] timer;
    logic [1:0] sense_sync;
    logic       sense;
    logic [1:0] rail_sync;
    logic       rail;
    logic [4:0] fire_age;
    logic       sagged;
    logic       start_last;
    logic       begin_test;
    logic       launch;
    logic       verdict;
    logic       fire_q;
    logic       fire_held;

    // Synchronise comparator
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sense_sync <= 2'b00;
        else        sense_sync <= {sense_sync[0], sense_out};
    end

    assign sense = sense_sync[1];

    // Synchronise rail-sag flag
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rail_sync <= 2'b00;
        else        rail_sync <= {rail_sync[0], rail_low};
    end

    assign rail = rail_sync[1];

    // Note a rail sag in the window after fire
    // The sag proves that the clamp carries current. A clamp with an open strap still charges
    // and holds its gate, so the comparator alone would pass it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fire_age <= '0;
            sagged   <= 1'b0;
        end else if (launch) begin
            fire_age <= '0;
            sagged   <= 1'b0;
        end else begin
            if (fire_age != 5'h1f)
                fire_age <= fire_age + 5'd1;
            if (rail && {1'b0, fire_age} <= RISE_LAST)
                sagged <= 1'b1;
        end
    end

    // Detect start edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) start_last <= 1'b0;
        else        start_last <= start;
    end

    assign begin_test = start && !start_last
                        && (state == IDLE || state == FINISHED);

    // Choose next state
    always_comb begin
        state_next = state;
        launch     = 1'b0;
        verdict    = 1'b0;

        case (state)
            IDLE, FINISHED:
                if (begin_test) state_next = SETTLE;

            SETTLE:
                if (timer == SETTLE_LAST) begin
                    if (sense || rail) begin
                        state_next = FINISHED;
                    end else begin
                        launch     = 1'b1;
                        state_next = WAIT_RISE;
                    end
                end

            WAIT_RISE:
                if (sense)                   state_next = HIGH;
                else if (timer == RISE_LAST) state_next = FINISHED;

            HIGH:
                if (!sense)                  state_next = GUARD;
                else if (count == 8'hff)     state_next = FINISHED;

            GUARD:
                if (sense) begin
                    state_next = FINISHED;
                end else if (timer == GUARD_LAST) begin
                    verdict    = sagged && (count >= COUNT_MIN) && (count <= COUNT_MAX);
                    state_next = FINISHED;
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

    // Count comparator high time
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (begin_test)
            count <= '0;
        else if (sense && (state == WAIT_RISE || state == HIGH) && count != 8'hff)
            count <= count + 8'd1;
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

    // Hold fire for two clocks
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fire_q    <= 1'b0;
            fire_held <= 1'b0;
        end else begin
            fire_q    <= launch || (fire_q && !fire_held);
            fire_held <= fire_q && !fire_held;
        end
    end

    // Gate fire with reset so the injector is off at power-up
    assign fire = fire_q && rst_n;

endmodule
